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
set fields = ( "$&field_low" "$&field_high" )
set index = 0
foreach range low high
  let index = $index + 1
  set index = "$&index"
  let level = ($index - 1)*$supply
  alter vrange dc = $&level
  set target = $targets[$index]
  set field = $fields[$index]

  * ENDS OF THE RANGE
  * Each operating point costs far more than its sweep, so the search spends as few as it can. The
  * band-pass magnitude is symmetric about f0 on a log scale, so f0 is the geometric mean of the two
  * -3 dB frequencies, and with equal units 1/f0 is linear in the code.
  foreach value 0 63
    foreach k 0 1 2 3 4 5
      let level = (floor($value/2^$k) - 2*floor($value/2^($k + 1)))*$supply
      alter vcode$k dc = $&level
    end
    ac dec 100 300k 30meg
    wrdata trim_{$range}_{$value}.dat v(vout)
    let response = mag(v(vout))
    let half = vecmax(response)/sqrt(2)
    meas ac lower when response=$&half rise=1
    meas ac upper when response=$&half fall=1
    let inverse = 1/sqrt(lower*upper)
    set inverse_$value = "$&inverse"
  end

  * SEARCH
  let code = floor(63*(1/$target - $inverse_0)/($inverse_63 - $inverse_0) + 0.5)
  let code = max(0, min(63, code))
  set code = "$&code"
  echo code_$range = $code
  let previous = $code - 1
  set previous = "$&previous"
  let next = $code + 1
  set next = "$&next"
  set sweeps = ( $previous $code $next )
  set labels = ( previous found next )
  if $full gt 0
    set sweeps = ( $previous $code $next 31 32 $field )
    set labels = ( previous found next 31 32 field )
  end

  * RESPONSES AROUND THE FOUND CODE AND AT THE FIXED CODES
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
