.subckt decoder mode0 mode1 range en sel1 sel1_n sel2 sel2_n sel3 sel3_n rng rng_n vdd vss
* NODE 1, LOW-PASS AND NOTCH
Xsel1 sel1 en mode0 vdd vss sg13g2_and2_1
Xsel1_n sel1_n en mode0 vdd vss sg13g2_nand2_1

* NODE 2, BAND-PASS
Xen_n en_n en vdd vss sg13g2_inv_1
Xsel2 sel2 en_n mode0 mode1 vdd vss sg13g2_nor3_1
Xsel2_n sel2_n en_n mode0 mode1 vdd vss sg13g2_or3_1

* NODE 3, HIGH-PASS AND NOTCH
Xsel3 sel3 en mode1 vdd vss sg13g2_and2_1
Xsel3_n sel3_n en mode1 vdd vss sg13g2_nand2_1

* RANGE
Xrng rng en range vdd vss sg13g2_and2_1
Xrng_n rng_n en range vdd vss sg13g2_nand2_1
.ends
