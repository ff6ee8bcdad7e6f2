nosvdba4 distortion at f0, band-pass, low range, 100 mVpp, at the output and between the sections
.include ../../circuits/nosvdba4.sp

.param vcm=0.6

* SUPPLY AND MID-RAIL
Vdd vdd 0 {vdd}
Vmid mid_rail 0 {vcm}
Rmid mid_rail vcm 1k

* INPUT
Vsig sig 0 dc {vcm} ac 1 sin({vcm} 50m 2.2meg)
Rsig sig vin 1k

* CONTROL PINS THROUGH KIT BUFFERS
Xbm0 mode0 0 vdd 0 sg13g2_buf_1
Xbm1 mode1 0 vdd 0 sg13g2_buf_1
Xbr range 0 vdd 0 sg13g2_buf_1
Xben en vdd vdd 0 sg13g2_buf_1

* TRIM WORD, DEFAULT CODE 32
Xbt5 trim5 vdd vdd 0 sg13g2_buf_1
Xbt4 trim4 0 vdd 0 sg13g2_buf_1
Xbt3 trim3 0 vdd 0 sg13g2_buf_1
Xbt2 trim2 0 vdd 0 sg13g2_buf_1
Xbt1 trim1 0 vdd 0 sg13g2_buf_1
Xbt0 trim0 0 vdd 0 sg13g2_buf_1

* CASCADE AND CONVERTER LOAD
Xdut vin vout vcm mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 nosvdba4
Cload vout 0 1p

.control
save v(vout) v(xdut.mid)

* f0 from the half-power points of the cascade's AC response
ac dec 100 200k 20meg
meas ac peak max vm(vout)
let edge = peak/sqrt(2)
meas ac f_lower when vm(vout)=edge rise=1
meas ac f_upper when vm(vout)=edge fall=1
let f0 = sqrt(f_lower*f_upper)
print f0
set fsig = $&f0

* TONE AT F0, SETTLED OVER 4 PERIODS, FOURIER OVER THE NEXT 2
* The cascade's poles are the biquad's twice over. Against a 12-period run at ss_cold, four periods
* of settling leave THD, HD2 and HD3 within 0.01 dB.
let vmid = @vmid[dc]
let amplitude = 0.05
alter @vsig[sin] = [ $&vmid $&amplitude $&f0 0 0 0 ]
let period = 1/f0
let tstep = period/200
let tstop = 6*period
tran $&tstep $&tstop 0 $&tstep
linearize v(vout) v(xdut.mid)
let points = length(time)
let window = 400
let first = points - window
let t = time[first,points-1]

* OUTPUT
let vo = v(vout)[first,points-1]
let h1 = sqrt(mean(vo*sin(2*pi*$fsig*t))^2 + mean(vo*cos(2*pi*$fsig*t))^2)
let h2 = sqrt(mean(vo*sin(4*pi*$fsig*t))^2 + mean(vo*cos(4*pi*$fsig*t))^2)
let h3 = sqrt(mean(vo*sin(6*pi*$fsig*t))^2 + mean(vo*cos(6*pi*$fsig*t))^2)
let h4 = sqrt(mean(vo*sin(8*pi*$fsig*t))^2 + mean(vo*cos(8*pi*$fsig*t))^2)
let h5 = sqrt(mean(vo*sin(10*pi*$fsig*t))^2 + mean(vo*cos(10*pi*$fsig*t))^2)
let hd2_db = 20*log10(h2/h1)
let hd3_db = 20*log10(h3/h1)
let thd_db = 10*log10((h2^2 + h3^2 + h4^2 + h5^2)/h1^2)
let vout_peak_mv = 2000*h1
print hd2_db hd3_db thd_db vout_peak_mv

* FIRST SECTION'S OUTPUT
let vm = v(xdut.mid)[first,points-1]
let m1 = sqrt(mean(vm*sin(2*pi*$fsig*t))^2 + mean(vm*cos(2*pi*$fsig*t))^2)
let m2 = sqrt(mean(vm*sin(4*pi*$fsig*t))^2 + mean(vm*cos(4*pi*$fsig*t))^2)
let m3 = sqrt(mean(vm*sin(6*pi*$fsig*t))^2 + mean(vm*cos(6*pi*$fsig*t))^2)
let m4 = sqrt(mean(vm*sin(8*pi*$fsig*t))^2 + mean(vm*cos(8*pi*$fsig*t))^2)
let m5 = sqrt(mean(vm*sin(10*pi*$fsig*t))^2 + mean(vm*cos(10*pi*$fsig*t))^2)
let mid_hd2_db = 20*log10(m2/m1)
let mid_hd3_db = 20*log10(m3/m1)
let mid_thd_db = 10*log10((m2^2 + m3^2 + m4^2 + m5^2)/m1^2)
let mid_peak_mv = 2000*m1
print mid_hd2_db mid_hd3_db mid_thd_db mid_peak_mv
.endc
.end
