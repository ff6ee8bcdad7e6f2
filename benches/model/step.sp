nosvdba Verilog-A model, 50 mV input step in band-pass and low-pass, low range
.include $MODEL_PARAMS
.include core.sp

Vsig sig 0 pwl(0 {vcm} 1u {vcm} 1.001u {vcm+0.05})

.control
pre_osdi ../../build/model/vdba.osdi
pre_osdi ../../build/model/driver.osdi
pre_osdi ../../build/model/tgate.osdi
save v(vout)
tran 2n 6u 0 2n
linearize v(vout)
wrdata step_bp.dat v(vout)
alterparam s1=1
alterparam s2=0
reset
tran 2n 6u 0 2n
linearize v(vout)
wrdata step_lp.dat v(vout)
.endc
.end
