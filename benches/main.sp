nosvdba main function: power-up, band-pass, low range, 2.3 MHz tone
.include ../circuits/nosvdba.sp

.param vcm=0.6 ramp=10n fin=2.3meg ain=20m

* SUPPLY AND MID-RAIL
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vmid mid 0 pwl(0 0 {ramp} {vcm})
Rmid mid vcm 1k

* INPUT TONE, 40 MVPP
Vsig sig 0 sin({vcm} {ain} {fin} 1u)
Rsig sig vin 1k

* CONTROL PINS THROUGH KIT BUFFERS
* mode 00 band-pass, low range, enabled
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

* FILTER AND CONVERTER LOAD
Xdut vin vout vcm mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 nosvdba
Cload vout 0 1p

.save v(vin) v(vout)
.tran 2n 12u 0 5n
.meas tran vin_pp pp v(vin) from=8u to=12u
.meas tran vout_pp pp v(vout) from=8u to=12u
.meas tran vout_avg avg v(vout) from=8u to=12u
.meas tran gain_db param='20*log10(vout_pp/vin_pp)'
.end
