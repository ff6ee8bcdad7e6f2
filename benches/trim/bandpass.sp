nosvdba trim code search and the band-pass at the codes that the trim bench judges
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../circuits/nosvdba.sp
.include $TRIM_CODES
.csparam target_low=2.3meg target_high=4.6meg

* SUPPLY AND MID-RAIL
Vdd vdd 0 {vdd}
Vmid mid 0 {vcm}
Rmid mid vcm 1k

* INPUT
Vsig sig 0 dc {vcm} ac 1
Rsig sig vin 1k

* CONTROL PINS THROUGH KIT BUFFERS
* The range and the code are set by their sources, which alter changes without a reset.
Vrange rsel 0 0
Xbm0 mode0 0 vdd 0 sg13g2_buf_1
Xbm1 mode1 0 vdd 0 sg13g2_buf_1
Xbr range rsel vdd 0 sg13g2_buf_1
Xben en vdd vdd 0 sg13g2_buf_1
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
set num_threads=1
save v(vout)
let supply = @vdd[dc]
set supply = "$&supply"
set full = "$&full"
set targets = ( "$&target_low" "$&target_high" )
set field_low = "$&field_low"
set field_high = "$&field_high"
set index = 0
foreach range low high
  let index = $index + 1
  set index = "$&index"
  let level = ($index - 1)*$supply
  alter vrange dc = $&level
  set target = $targets[$index]

  * BINARY SEARCH
  * The band-pass magnitude is symmetric about f0 on a log scale, so a larger response 10% above the
  * target than 10% below it means that f0 is still above the target and the bit stays set. The
  * phase at the target would not do, because the excess lag moves its zero by about 4% of f0.
  set code = 0
  foreach bit 5 4 3 2 1 0
    let trial = $code + 2^$bit
    set trial = "$&trial"
    foreach k 0 1 2 3 4 5
      let level = (floor($trial/2^$k) - 2*floor($trial/2^($k + 1)))*$supply
      alter vcode$k dc = $&level
    end
    let below = $target/1.1
    let above = $target*1.1
    ac lin 3 $&below $&above
    let response = mag(v(vout))
    if response[2] gt response[0]
      set code = "$trial"
    end
  end
  echo code_$range = $code

  * RESPONSES AROUND THE FOUND CODE AND AT THE FIXED CODES
  let next = $code + 1
  set next = "$&next"
  let previous = $code - 1
  set previous = "$&previous"
  set sweeps = ( $previous $code $next )
  set labels = ( previous found next )
  if $full gt 0
    if $index eq 1
      set sweeps = ( $previous $code $next 0 63 31 32 $field_low )
    else
      set sweeps = ( $previous $code $next 0 63 31 32 $field_high )
    end
    set labels = ( previous found next 0 63 31 32 field )
  end
  set position = 0
  foreach value $sweeps
    let position = $position + 1
    set position = "$&position"
    set label = $labels[$position]
    if $value ge 0
      if $value le 63
        foreach k 0 1 2 3 4 5
          let level = (floor($value/2^$k) - 2*floor($value/2^($k + 1)))*$supply
          alter vcode$k dc = $&level
        end
        ac dec 100 300k 30meg
        wrdata trim_{$range}_{$label}.dat v(vout)
      end
    end
  end
end
.endc
.end
