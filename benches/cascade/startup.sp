nosvdba4 bias start-up from 10 ns and 100 us supply ramps, two sections on the bias
.include ../../circuits/nosvdba4.sp

.param vcm=0.6 ramp=10n

* SUPPLY AND MID-RAIL
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vmid mid 0 pwl(0 0 {ramp} {vcm})
Rmid mid vcm 1k
Rsig mid vin 1k

* CONTROL PINS THROUGH KIT BUFFERS
Vhigh hi 0 pwl(0 0 {ramp} {vdd})
Xbm0 mode0 0 vdd 0 sg13g2_buf_1
Xbm1 mode1 0 vdd 0 sg13g2_buf_1
Xbr range 0 vdd 0 sg13g2_buf_1
Xben en hi vdd 0 sg13g2_buf_1

* TRIM WORD, DEFAULT CODE 32
Xbt5 trim5 vdd vdd 0 sg13g2_buf_1
Xbt4 trim4 0 vdd 0 sg13g2_buf_1
Xbt3 trim3 0 vdd 0 sg13g2_buf_1
Xbt2 trim2 0 vdd 0 sg13g2_buf_1
Xbt1 trim1 0 vdd 0 sg13g2_buf_1
Xbt0 trim0 0 vdd 0 sg13g2_buf_1

* WHOLE CASCADE AS THE BIAS LOAD
Xdut vin vout vcm mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 nosvdba4
Cload vout 0 1p

* CORE CURRENT AND INJECTOR
* The drawn bias cell's devices are renumbered in extraction, so its rppd and its injector are read
* through copies whose terminals follow the cell's own nets.
Ecore core_top 0 xdut.xcore.xbias.nr 0 1
Vcore core_top core 0
XRcore core 0 0 rppd w=2u l=87u b=0 mm_ok=0
Einject_d inject_top 0 xdut.xcore.xbias.n2 0 1
Einject_g inject_g 0 xdut.xcore.xbias.s 0 1
Vinject inject_top inject_d 0
XSinject inject_d inject_g 0 0 sg13_lv_nmos w=0.5u l=5u ng=1 mm_ok=0

.control
* The core current is read across the rppd resistor itself, so a dead core cannot pass on the
* start-up's own current.
tran 5n 20.01u 0 20n
let icore = i(vcore)
wrdata startup_10n.dat icore v(vdd)
let last = length(time) - 1
let icore_10n_ua = 1e6*icore[last]
let inject_10n_na = 1e9*abs(i(vinject)[last])
print icore_10n_ua inject_10n_na

alterparam ramp=100u
reset
tran 50n 120u 0 200n
let icore = i(vcore)
wrdata startup_100u.dat icore v(vdd)
let last = length(time) - 1
let icore_100u_ua = 1e6*icore[last]
let inject_100u_na = 1e9*abs(i(vinject)[last])
print icore_100u_ua inject_100u_na
.endc
.end
