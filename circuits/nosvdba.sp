.include section.sp

.subckt nosvdba vin vout vcm mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
* Every buffer loop closes here, so that a testbench can open it at its sense input.
Xcore vin vout vcm mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 w1 w1 vout v2 v2 v3 v3 vdd vss nosvdba_core
.ends nosvdba

.subckt nosvdba_core vin vout vcm mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 w1 sense1 sense2 v2 sense3 v3 sense4 vdd vss

* MODE DECODE
Xdecoder mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 sel1 sel1_n sel2 sel2_n sel3 sel3_n rng rng_n
+ t5 t4 t3 t2 t1 t0 t5_n t4_n t3_n t2_n t1_n t0_n vdd vss decoder

* THE BIQUAD SECTION
Xsection vin vout vcm sel1 sel1_n sel2 sel2_n sel3 sel3_n rng rng_n t5 t4 t3 t2 t1 t0 t5_n t4_n t3_n t2_n t1_n t0_n
+ vbn vbb w1 sense1 sense2 v2 sense3 v3 sense4 vdd vss section

* BIAS
Xbias vbn vbb vdd vss bias

.ends nosvdba_core
