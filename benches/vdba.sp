vdba alone in its real loads, transconductance in both ranges
.include ../circuits/vdba.sp

.param vcm=0.6 high=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vbn vbb vdd 0 bias

* RANGE GATES FROM KIT CELLS
Vrange rsel 0 {high*vdd}
Xrng rng rsel vdd 0 sg13g2_buf_1
Xrng_n rng_n rsel vdd 0 sg13g2_inv_1

* CELL AS A UNITY-FEEDBACK INTEGRATOR
* w closes onto n, so z settles at its working point and the cell's own 10 pF sets a first-order
* corner at gm a / (2 pi C). The ratio of the two corners is the gm ratio, free of C.
Vsig sig 0 dc {vcm} ac 1
Rsig sig p 1k
Vplate cb 0 {vcm}
Xdut p w z w w cb rng rng_n vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vbn vbb vdd 0 vdba

* NEXT-STAGE LOAD ON W
* w drives the other VDBA's P input, two pair devices with their source near its working point.
Vsource s_load 0 0.2
XLA d_load w s_load 0 sg13_lv_nmos w=10u l=3u ng=2
XLB d_load w s_load 0 sg13_lv_nmos w=10u l=3u ng=2
Vdrain d_load 0 0.8

.control
set num_threads=1
save v(w)

* The corner is read from the phase well below it, where the mirror and buffer poles add almost
* nothing, as corner = f / tan(-phase).
ac lin 3 90k 110k
let lag = -cph(v(w)[1])
let corner_low = 100k/tan(lag)
set corner_low = "$&corner_low"

alterparam high=1
reset
ac lin 3 90k 110k
let lag = -cph(v(w)[1])
let corner_high = 100k/tan(lag)

* gm from the corner with the nominal 10 pF, so only the ratio is exact
let gm_low_us = 1e6*2*pi*$corner_low*10p
let gm_high_us = 1e6*2*pi*corner_high*10p
let gm_ratio = corner_high/$corner_low
print gm_low_us gm_high_us gm_ratio
.endc
.end
