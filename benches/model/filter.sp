nosvdba Verilog-A model, band-pass response in both ranges
.include $MODEL_PARAMS
.include core.sp

Vsig sig 0 dc {vcm} ac 1

.control
pre_osdi ../../build/model/vdba.osdi
pre_osdi ../../build/model/driver.osdi
pre_osdi ../../build/model/tgate.osdi
ac dec 200 100k 100meg
wrdata model_low.dat v(vout)
alterparam high=1
reset
ac dec 200 100k 100meg
wrdata model_high.dat v(vout)
.endc
.end
