nosvdba band-pass response in both ranges, transistors against the Verilog-A model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../circuits/nosvdba.sp

.param high=0

* SUPPLY AND MID-RAIL
Vdd vdd 0 {vdd}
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
* The code is set by the sources, which alter changes without a reset.
Vcode5 code5 0 {vdd}
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Xbt5 trim5 code5 vdd 0 sg13g2_buf_1
Xbt4 trim4 code4 vdd 0 sg13g2_buf_1
Xbt3 trim3 code3 vdd 0 sg13g2_buf_1
Xbt2 trim2 code2 vdd 0 sg13g2_buf_1
Xbt1 trim1 code1 vdd 0 sg13g2_buf_1
Xbt0 trim0 code0 vdd 0 sg13g2_buf_1

* FILTER AND CONVERTER LOAD
Xdut vin vout vcm mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 nosvdba
Cload vout 0 1p

.control
save v(vout)
* The range and the code are switched by their sources and not by alterparam, because a reset
* re-reads the netlist and costs as much as the operating point. Code 32 writes bp_low.dat and
* bp_high.dat, codes 0 and 63 bp_low_code0.dat and so on.
let supply = @vdd[dc]
foreach range 0 1
  let level = $range*supply
  alter vrange dc = $&level
  if $range eq 0
    set name = low
  else
    set name = high
  end
  foreach code 32 0 63
    foreach k 0 1 2 3 4 5
      let level = (floor($code/2^$k) - 2*floor($code/2^($k + 1)))*supply
      alter vcode$k dc = $&level
    end
    ac dec 200 100k 100meg
    if $code eq 32
      wrdata bp_{$name}.dat v(vout)
    else
      wrdata bp_{$name}_code{$code}.dat v(vout)
    end
  end
end
.endc
.end
