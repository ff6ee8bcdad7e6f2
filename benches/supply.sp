nosvdba band-pass response at both supply ends, both ranges
.include ../circuits/nosvdba.sp

.param vcm=0.6 high=0 supply=1.08

* SUPPLY AND MID-RAIL
* The corner's process and temperature stay, and the supply is stepped inside the deck.
Vdd vdd 0 {supply}
Vmid mid 0 {vcm}
Rmid mid vcm 1k

* INPUT
Vsig sig 0 dc {vcm} ac 1
Rsig sig vin 1k

* CONTROL PINS THROUGH KIT BUFFERS
Vrange rsel 0 {high*supply}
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
set num_threads=1
save v(vout)

* Supply and range are switched by their sources and not by alterparam, because a reset
* re-reads the netlist and costs as much as the operating point.
ac dec 200 100k 100meg
wrdata sup_low_108.dat v(vout)
alter vrange dc = 1.08
ac dec 200 100k 100meg
wrdata sup_high_108.dat v(vout)
alter vdd dc = 1.32
alter vrange dc = 1.32
ac dec 200 100k 100meg
wrdata sup_high_132.dat v(vout)
alter vrange dc = 0
ac dec 200 100k 100meg
wrdata sup_low_132.dat v(vout)
.endc
.end
