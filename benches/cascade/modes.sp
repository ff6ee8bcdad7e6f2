nosvdba4 low-pass, high-pass and notch responses, low range
.include ../../circuits/nosvdba4.sp

.param vcm=0.6 bit0=1 bit1=0

* SUPPLY AND MID-RAIL
Vdd vdd 0 {vdd}
Vmid mid 0 {vcm}
Rmid mid vcm 1k

* INPUT
Vsig sig 0 dc {vcm} ac 1
Rsig sig vin 1k

* CONTROL PINS THROUGH KIT BUFFERS
Vmode0 mode0_in 0 {bit0*vdd}
Vmode1 mode1_in 0 {bit1*vdd}
Xbm0 mode0 mode0_in vdd 0 sg13g2_buf_1
Xbm1 mode1 mode1_in vdd 0 sg13g2_buf_1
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
save v(vout)

* LOW-PASS, MODE 01
ac dec 200 100k 100meg
wrdata mode_lp.dat v(vout)
meas ac lp_dc_gain_db find vdb(vout) at=100k
let lp_edge = lp_dc_gain_db - 3
meas ac lp_f3db_hz when vdb(vout)=lp_edge fall=1
let lp_f3db_mhz = lp_f3db_hz/1e6
print lp_f3db_mhz

* HIGH-PASS, MODE 10
* f0 is taken where the phase has turned by 180 deg from its low-frequency value, 90 deg in each
* section, and the pass band is read at ten times that.
let supply = @vdd[dc]
set supply = "$&supply"
alter vmode0 dc = 0
alter vmode1 dc = $supply
ac dec 200 100k 100meg
wrdata mode_hp.dat v(vout)
let hp_phase = cph(v(vout)) - cph(v(vout))[0]
meas ac hp_f0_hz when hp_phase=-3.14159
let hp_pass_hz = 10*hp_f0_hz
meas ac hp_gain_db find vdb(vout) at=hp_pass_hz
let hp_edge = hp_gain_db - 3
meas ac hp_f3db_hz when vdb(vout)=hp_edge rise=1
let hp_f3db_mhz = hp_f3db_hz/1e6
print hp_f3db_mhz

* NOTCH, MODE 11
* The coarse sweep steps past the zero. The minimum is located where the slope of the magnitude
* changes sign, then resolved by a linear sweep in 0.02% steps.
alter vmode0 dc = $supply
ac dec 200 100k 100meg
wrdata mode_notch.dat v(vout)
meas ac notch_ref_db find vdb(vout) at=100k
let notch_slope = deriv(vdb(vout))
meas ac notch_coarse_hz when notch_slope=0 cross=1

* Vectors stay in the plot of their own analysis, so the 100 kHz level goes to the fine sweep as a variable.
set notch_ref = "$&notch_ref_db"
let notch_start = 0.97*notch_coarse_hz
let notch_stop = 1.03*notch_coarse_hz
ac lin 301 $&notch_start $&notch_stop
let notch_db = vdb(vout)
meas ac notch_min_db min notch_db
meas ac notch_f_hz min_at notch_db
let notch_depth_db = notch_min_db - $notch_ref
let notch_f_mhz = notch_f_hz/1e6
print notch_depth_db notch_f_mhz
.endc
.end
