nosvdba band-pass f0 at 0, 27 and 85 C, low range
.include ../circuits/nosvdba.sp

.param vcm=0.6

* SUPPLY AND MID-RAIL
Vdd vdd 0 {vdd}
Vmid mid 0 {vcm}
Rmid mid vcm 1k

* INPUT
Vsig sig 0 dc {vcm} ac 1
Rsig sig vin 1k

* CONTROL PINS THROUGH KIT BUFFERS
Xbm0 mode0 0 vdd 0 sg13g2_buf_1
Xbm1 mode1 0 vdd 0 sg13g2_buf_1
Xbr range 0 vdd 0 sg13g2_buf_1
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

* TEMPERATURE STEPS
* Each step sets its own temperature, which overrides the corner's, and solves a fresh operating point.
option temp=0
ac dec 200 100k 100meg
wrdata bp_t0.dat v(vout)

option temp=27
ac dec 200 100k 100meg
wrdata bp_t27.dat v(vout)

option temp=85
ac dec 200 100k 100meg
wrdata bp_t85.dat v(vout)
.endc
.end
