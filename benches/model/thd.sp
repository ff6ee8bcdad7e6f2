nosvdba Verilog-A model, THD of a tone at f0, band-pass, low range
.include $MODEL_PARAMS
.include $RECORD_PARAMS
.include core.sp

Vsig sig 0 sin({vcm} {amplitude} {fsig})

.control
pre_osdi ../../build/model/vdba.osdi
pre_osdi ../../build/model/driver.osdi
pre_osdi ../../build/model/tgate.osdi
save v(vout)

* tone settled over 30 periods, Fourier over the last 10
let fsig = @vsig[sin][2]
let period = 1/fsig
let tstep = period/200
let tstop = 40*period
tran $&tstep $&tstop 0 $&tstep
linearize v(vout)
let points = length(time)
let first = points - 2000
let t = time[first,points-1]
let vo = v(vout)[first,points-1]
let w = 2*pi*fsig
let h1 = sqrt(mean(vo*sin(w*t))^2 + mean(vo*cos(w*t))^2)
let h2 = sqrt(mean(vo*sin(2*w*t))^2 + mean(vo*cos(2*w*t))^2)
let h3 = sqrt(mean(vo*sin(3*w*t))^2 + mean(vo*cos(3*w*t))^2)
let h4 = sqrt(mean(vo*sin(4*w*t))^2 + mean(vo*cos(4*w*t))^2)
let h5 = sqrt(mean(vo*sin(5*w*t))^2 + mean(vo*cos(5*w*t))^2)
let thd_db = 10*log10((h2^2 + h3^2 + h4^2 + h5^2)/h1^2)
let vout_peak_mv = 2000*h1
print thd_db vout_peak_mv
.endc
.end
