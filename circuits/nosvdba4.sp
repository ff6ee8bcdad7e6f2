.include section.sp

.subckt nosvdba4 vin vout vcm mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
* Every buffer loop closes here; the core opens only the first section's output buffer, the one
* whose load the cascade changes, so that a testbench can measure it at its sense input.
Xcore vin vout vcm mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 mid mid vdd vss nosvdba4_core
.ends nosvdba4

.subckt nosvdba4_core vin vout vcm mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 mid sense_mid vdd vss

* MODE DECODE
* One decoder drives both sections, so that they take the same mode, range and trim code.
Xdecoder mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 sel1 sel1_n sel2 sel2_n sel3 sel3_n rng rng_n
+ t5 t4 t3 t2 t1 t0 t5_n t4_n t3_n t2_n t1_n t0_n vdd vss decoder

* FIRST SECTION
* Its output mid drives, through the isolation resistor, the second section's closed input gates.
Xsection1 vin mid vcm sel1 sel1_n sel2 sel2_n sel3 sel3_n rng rng_n t5 t4 t3 t2 t1 t0 t5_n t4_n t3_n t2_n t1_n t0_n
+ vbn vbb w1a w1a sense_mid v2a v2a v3a v3a vdd vss section

* INTER-STAGE ISOLATION
* The first section's output buffer sees the second section's closed gates and their inputs as a
* load that took it to 39.6 deg in notch at ff_cold. About 1 kohm in series hides that load above
* the buffer's unity-gain frequency, outside the second section's loops, so the peak holds. A poly
* resistor, because a narrow always-on MOS gate reaches several kohm at ss_cold, where it took the
* high-pass band at ten times f0 to -2.3 dB.
XRI mid mid2 vss rppd w=2u l=8u b=0 $ about 1 kohm: 64 deg or more in every mode, high-pass band within 0.93 dB

* SECOND SECTION
Xsection2 mid2 vout vcm sel1 sel1_n sel2 sel2_n sel3 sel3_n rng rng_n t5 t4 t3 t2 t1 t0 t5_n t4_n t3_n t2_n t1_n t0_n
+ vbn vbb w1b w1b vout v2b v2b v3b v3b vdd vss section

* BIAS
* One bias serves both sections, so that their f0 track.
Xbias vbn vbb vdd vss bias

.ends nosvdba4_core
