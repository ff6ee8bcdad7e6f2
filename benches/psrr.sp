nosvdba supply rejection at f0, band-pass, both ranges
.include ../circuits/nosvdba.sp

.param vcm=0.6 high=0

* SUPPLY AND MID-RAIL
Vdd vdd 0 dc {vdd} ac 0
Vmid mid 0 {vcm}
Rmid mid vcm 1k

* INPUT
Vsig sig 0 dc {vcm} ac 1
Rsig sig vin 1k

* CONTROL PINS THROUGH KIT BUFFERS
Vrange rsel 0 {high*vdd}
Xbm0 mode0 0 vdd 0 sg13g2_buf_1
Xbm1 mode1 0 vdd 0 sg13g2_buf_1
Xbr range rsel vdd 0 sg13g2_buf_1
Xben en vdd vdd 0 sg13g2_buf_1

* TRIM WORD, DEFAULT CODE 32
Xbt5 trim5 vdd vdd 0 sg13g2_buf_1
Xbt4 trim4 0 vdd 0 sg13g2_buf_1
Xbt3 trim3 0 vdd 0 sg13g2_buf_1
Xbt2 trim2 0 vdd 0 sg13g2_buf_1
Xbt1 trim1 0 vdd 0 sg13g2_buf_1
Xbt0 trim0 0 vdd 0 sg13g2_buf_1

* FILTER AND CONVERTER LOAD
Xdut vin vout vcm mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 nosvdba
Cload vout 0 1p

.control
save v(vout)

* LOW RANGE
* The signal gain is taken at its own peak, then the supply gain at that frequency.
ac dec 100 500k 20meg
meas ac sig_low_db max vdb(vout)
meas ac f0_low_hz max_at vdb(vout)
set sig_low = "$&sig_low_db"
set f0_low = "$&f0_low_hz"
alter vsig ac = 0
alter vdd ac = 1
ac dec 100 500k 20meg
meas ac sup_low_db find vdb(vout) at=$f0_low
let psrr_low_db = $sig_low - sup_low_db
set psrr_low = "$&psrr_low_db"

* HIGH RANGE
let supply = @vdd[dc]
alter vrange dc = $&supply
alter vsig ac = 1
alter vdd ac = 0
ac dec 100 500k 20meg
meas ac sig_high_db max vdb(vout)
meas ac f0_high_hz max_at vdb(vout)
set sig_high = "$&sig_high_db"
set f0_high = "$&f0_high_hz"
alter vsig ac = 0
alter vdd ac = 1
ac dec 100 500k 20meg
meas ac sup_high_db find vdb(vout) at=$f0_high
let psrr_high_db = $sig_high - sup_high_db
let psrr_low_db = $psrr_low
print psrr_low_db psrr_high_db
.endc
.end
