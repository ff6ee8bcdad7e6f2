transmission gate resistance, closed and open, over 0.55 to 0.65 V
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../circuits/tgate.sp

* SUPPLY AND CONTROL
Vdd vdd 0 PWL(0 0 10n {vdd})
Vss vss 0 0
Vctl ctl 0 PWL(0 0 20n 0 21n {vdd})
Xbuf ctl_buf ctl vdd vss sg13g2_buf_1
Xinv ctl_inv ctl vdd vss sg13g2_inv_1

* CLOSED GATE
* The 10 uA test current flows back through the gate into the source resistor, and the ammeter
* sits between the load and pin b so that the load's ramp current does not enter the reading.
Vin_on vin_on 0 PWL(0 {vcm-0.07} 1u {vcm-0.07} 11u {vcm+0.07})
Rin_on vin_on a_on 1k
Xclosed a_on b_on ctl_buf ctl_inv vdd vss tgate
Vsense_on load_on b_on 0
Cload_on load_on vss 0.3p
Itest vss load_on 10u

* OPEN GATE
Vin_off vin_off 0 {vcm}
Rin_off vin_off a_off 1k
Xopen a_off b_off ctl_inv ctl_buf vdd vss tgate
Vsense_off load_off b_off 0
Cload_off load_off vss 0.3p
Rvcm vcm_src load_off 1k
Vvcm vcm_src 0 {vcm}

.control
set num_threads=1
save v(vdd) v(a_on) v(b_on) v(a_off) v(b_off) i(vsense_on) i(vsense_off)
tran 10n 11u

* CLOSED
let signal = (v(a_on) + v(b_on)) / 2
let ron_kohm = (v(b_on) - v(a_on)) / i(vsense_on) / 1k
meas tran t_low when signal=0.55 td=1u
meas tran t_high when signal=0.65 td=1u
meas tran ron_max_kohm max ron_kohm from=$&t_low to=$&t_high
meas tran ron_mid_kohm find ron_kohm when signal=0.6 td=1u
let supply = v(vdd)[length(v(vdd)) - 1]

* OPEN
* Leakage is read from a DC sweep at the final supply, because a transient resolves currents
* only to about 0.1 pA. All current into pin b, junction leakage included, is charged to the
* channel, so the figure is a lower bound.
alter vdd dc = $&supply
alter vctl dc = $&supply
dc vin_off 0.55 0.65 0.05
let dv = v(b_off) - v(a_off)
let ileak = i(vsense_off)
let roff_low = abs(dv[0] / ileak[0])
let roff_high = abs(dv[2] / ileak[2])
let roff_min_mohm = min(roff_low, roff_high) / 1meg
echo roff_min_mohm = $&roff_min_mohm
.endc
.end
