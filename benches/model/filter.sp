nosvdba Verilog-A model, band-pass response in both ranges at codes 32, 0 and 63
.include $MODEL_PARAMS
.include core.sp

Vsig sig 0 dc {vcm} ac 1

.control
pre_osdi ../../build/model/vdba.osdi
pre_osdi ../../build/model/driver.osdi
pre_osdi ../../build/model/tgate.osdi
* The code is changed on the model cards, the range by a reset that re-reads them at code 32.
ac dec 200 100k 100meg
wrdata model_low.dat v(vout)
foreach code 0 63
  altermod ota1 code = $code
  altermod ota2 code = $code
  ac dec 200 100k 100meg
  wrdata model_low_code{$code}.dat v(vout)
end
alterparam high=1
reset
ac dec 200 100k 100meg
wrdata model_high.dat v(vout)
foreach code 0 63
  altermod ota1 code = $code
  altermod ota2 code = $code
  ac dec 200 100k 100meg
  wrdata model_high_code{$code}.dat v(vout)
end
.endc
.end
