* nosvdba Verilog-A model filter with selectable inputs, range and trim code, band-pass, low range and
* code 32 unless altered
.param high=0 s1=0 s2=1 s3=0 code=32
.include section_model.sp

* SUPPLY AND MID-RAIL
Vdd vdd 0 {vdd}
Vmid mid 0 {vcm}
Rmid mid vcm 1k
Rsig sig vin 1k

* INPUT STEERING
* s1 to s3 stand for sel1 to sel3 of the mode table.
Vs1 s1 0 {s1*vdd}
Vs1n s1n 0 {(1-s1)*vdd}
Vs2 s2 0 {s2*vdd}
Vs2n s2n 0 {(1-s2)*vdd}
Vs3 s3 0 {s3*vdd}
Vs3n s3n 0 {(1-s3)*vdd}

* FILTER AND CONVERTER LOAD
Xsection vin vout vcm s1 s1n s2 s2n s3 s3n model_section
Cload vout 0 1p
