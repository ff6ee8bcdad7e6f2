* Temporary hand-written decoder with the trim outputs, until the routed netlist is written by tools/decoder_spice.py.
.subckt decoder mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 sel1 sel1_n sel2 sel2_n sel3 sel3_n rng rng_n t5 t4 t3 t2 t1 t0 t5_n t4_n t3_n t2_n t1_n t0_n vdd vss
X_1_ sel1 en mode0 vdd vss sg13g2_and2_1
X_2_ sel1_n sel1 vdd vss sg13g2_inv_1
X_3_ _0_ mode0 mode1 vdd vss sg13g2_nor2_2
X_4_ sel2 en _0_ vdd vss sg13g2_and2_1
X_5_ sel2_n en _0_ vdd vss sg13g2_nand2_1
X_6_ sel3 en mode1 vdd vss sg13g2_and2_1
X_7_ sel3_n sel3 vdd vss sg13g2_inv_1
X_8_ rng en range vdd vss sg13g2_and2_1
X_9_ rng_n rng vdd vss sg13g2_inv_1
X_10_ t5 trim5 en vdd vss sg13g2_nand2b_1
X_11_ t5_n t5 vdd vss sg13g2_inv_1
X_12_ t4 en trim4 vdd vss sg13g2_and2_1
X_13_ t4_n t4 vdd vss sg13g2_inv_1
X_14_ t3 en trim3 vdd vss sg13g2_and2_1
X_15_ t3_n t3 vdd vss sg13g2_inv_1
X_16_ t2 en trim2 vdd vss sg13g2_and2_1
X_17_ t2_n t2 vdd vss sg13g2_inv_1
X_18_ t1 en trim1 vdd vss sg13g2_and2_1
X_19_ t1_n t1 vdd vss sg13g2_inv_1
X_20_ t0 en trim0 vdd vss sg13g2_and2_1
X_21_ t0_n t0 vdd vss sg13g2_inv_1
.ends
