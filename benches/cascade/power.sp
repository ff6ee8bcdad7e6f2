nosvdba4 supply power, both ranges, idle
.include ../../circuits/nosvdba4.sp

.param vcm=0.6 ramp=10n

* SUPPLY AND MID-RAIL
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vmid mid 0 pwl(0 0 {ramp} {vcm})
Rmid mid vcm 1k

* IDLE INPUT AT MID-RAIL
Rsig mid vin 1k

* CONTROL PINS THROUGH KIT BUFFERS
* band-pass, enabled, high range until 10 us and low range after; the buffers' own supply is kept apart
Vlogic vlogic 0 pwl(0 0 {ramp} {vdd})
Vrange rsel 0 pwl(0 0 {ramp} {vdd} 10u {vdd} 10.001u 0)
Xbm0 mode0 0 vlogic 0 sg13g2_buf_1
Xbm1 mode1 0 vlogic 0 sg13g2_buf_1
Xbr range rsel vlogic 0 sg13g2_buf_1
Xben en vlogic vlogic 0 sg13g2_buf_1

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

.save i(vdd)
.tran 5n 20u 0 20n
.meas tran idd_high avg i(Vdd) from=8u to=10u
.meas tran idd_low avg i(Vdd) from=18u to=20u
.meas tran power_high_mw param='-idd_high*vdd*1e3'
.meas tran power_low_mw param='-idd_low*vdd*1e3'
.end
