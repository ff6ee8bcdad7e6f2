nosvdba Verilog-A model, band-pass response at every trim code in both ranges
.include $MODEL_PARAMS
.include core.sp

Vsig sig 0 dc {vcm} ac 1

.control
pre_osdi ../../build/model/vdba.osdi
pre_osdi ../../build/model/driver.osdi
pre_osdi ../../build/model/tgate.osdi
save v(vout)

* The code is changed on the model cards, the range by a reset that re-reads them. Each code writes
* code_low_CODE.dat and code_high_CODE.dat.
foreach range 0 1
  if $range eq 1
    alterparam high=1
    reset
    set name = high
  else
    set name = low
  end
  let code = 0
  while code le 63
    set value = "$&code"
    altermod ota1 code = $value
    altermod ota2 code = $value
    ac dec 100 300k 30meg
    wrdata code_{$name}_{$value}.dat v(vout)
    destroy all
    let code = code + 1
  end
end
.endc
.end
