nosvdba4 band-pass response in both ranges, transistors against the Verilog-A model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../circuits/nosvdba4.sp

* SUPPLY AND MID-RAIL
Vdd vdd 0 {vdd}
Vmid mid 0 {vcm}
Rmid mid vcm 1k

* INPUT
Vsig sig 0 dc {vcm} ac 1
Rsig sig vin 1k

* CONTROL PINS THROUGH KIT BUFFERS
Vrange rsel 0 0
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

* CASCADE AND CONVERTER LOAD
Xdut vin vout vcm mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 nosvdba4
Cload vout 0 1p

.control
save v(vout)
let supply = @vdd[dc]
ac dec 200 100k 100meg
wrdata cascade_bp_low.dat v(vout)
alter vrange dc = $&supply
ac dec 200 100k 100meg
wrdata cascade_bp_high.dat v(vout)
.endc
.end
