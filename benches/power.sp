nosvdba supply power, high range, idle
.include ../circuits/nosvdba.sp

.param vcm=0.6 ramp=10n

* SUPPLY AND MID-RAIL
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vmid mid 0 pwl(0 0 {ramp} {vcm})
Rmid mid vcm 1k

* IDLE INPUT AT MID-RAIL
Rsig mid vin 1k

* CONTROL PINS THROUGH KIT BUFFERS
* band-pass, high range, enabled; the buffers' own supply is kept apart
Vlogic vlogic 0 pwl(0 0 {ramp} {vdd})
Xbm0 mode0 0 vlogic 0 sg13g2_buf_1
Xbm1 mode1 0 vlogic 0 sg13g2_buf_1
Xbr range vlogic vlogic 0 sg13g2_buf_1
Xben en vlogic vlogic 0 sg13g2_buf_1

* FILTER AND CONVERTER LOAD
Xdut vin vout vcm mode0 mode1 range en vdd 0 nosvdba
Cload vout 0 1p

.tran 5n 10u 0 20n
.meas tran idd_avg avg i(Vdd) from=8u to=10u
.meas tran power_high_mw param='-idd_avg*vdd*1e3'
.end
