nosvdba4 Verilog-A model cascade, band-pass response in both ranges at code 32
.include $MODEL_PARAMS
.param high=0 s1=0 s2=1 s3=0 code=32
.include section_model.sp

* SUPPLY AND MID-RAIL
Vdd vdd 0 {vdd}
Vmid mid_rail 0 {vcm}
Rmid mid_rail vcm 1k
Vsig sig 0 dc {vcm} ac 1
Rsig sig vin 1k

* INPUT STEERING
Vs1 s1 0 {s1*vdd}
Vs1n s1n 0 {(1-s1)*vdd}
Vs2 s2 0 {s2*vdd}
Vs2n s2n 0 {(1-s2)*vdd}
Vs3 s3 0 {s3*vdd}
Vs3n s3n 0 {(1-s3)*vdd}

* TWO SECTIONS AND THE CONVERTER LOAD
Xsection1 vin mid vcm s1 s1n s2 s2n s3 s3n model_section
Xsection2 mid vout vcm s1 s1n s2 s2n s3 s3n model_section
Cload vout 0 1p

.control
pre_osdi ../../build/model/vdba.osdi
pre_osdi ../../build/model/driver.osdi
pre_osdi ../../build/model/tgate.osdi
ac dec 200 100k 100meg
wrdata model_cascade_low.dat v(vout)
alterparam high=1
reset
ac dec 200 100k 100meg
wrdata model_cascade_high.dat v(vout)
.endc
.end
