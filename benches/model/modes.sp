nosvdba Verilog-A model, the four modes and the high-range band-pass
.include $MODEL_PARAMS
.include core.sp

Vsig sig 0 dc {vcm} ac 1

.control
pre_osdi ../../build/model/vdba.osdi
pre_osdi ../../build/model/driver.osdi
pre_osdi ../../build/model/tgate.osdi
save v(vout)

* BAND-PASS, LOW-PASS, HIGH-PASS, NOTCH, LOW RANGE
ac dec 200 100k 100meg
wrdata mode_bp.dat v(vout)
alterparam s1=1
alterparam s2=0
reset
ac dec 200 100k 100meg
wrdata mode_lp.dat v(vout)
alterparam s1=0
alterparam s3=1
reset
ac dec 200 100k 100meg
wrdata mode_hp.dat v(vout)
alterparam s1=1
reset
ac dec 200 100k 100meg
wrdata mode_notch.dat v(vout)

* BAND-PASS, HIGH RANGE
alterparam s1=0
alterparam s2=1
alterparam s3=0
alterparam high=1
reset
ac dec 200 100k 100meg
wrdata mode_bp_high.dat v(vout)
.endc
.end
