.subckt vdba p n z w ws cb rng rng_n t5 t4 t3 t2 t1 t0 t5_n t4_n t3_n t2_n t1_n t0_n vbn vbb vdd vss

* CASCODE BIAS
* Each gate line comes from a stack of a cascode replica over a device in triode, both at a
* quarter of the mirror current. The triode device sets the mirror Vds and tracks the mirror's
* own saturation voltage over corners, which a plain diode would not.
XBST vcp vbn mbs vss sg13_lv_nmos w=19.2u l=2u ng=4 $ a quarter of one tail
XBS mbs vbn vss vss sg13_lv_nmos w=19.2u l=4u ng=4
XBPT vcp vcp ypc vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ a quarter of one PMOS cascode
XBPB ypc vcp vdd vdd sg13_lv_pmos w=4u l=4u ng=1 $ sets the PMOS mirror Vsd near 0.2 V
XBQT vcn vcp yqc vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ copies the vcp stack into the vcn stack
XBQB yqc vcp vdd vdd sg13_lv_pmos w=4u l=4u ng=1
XBNT vcn vcn ync vss sg13_lv_nmos w=2u l=0.5u ng=1 $ a quarter of one NMOS cascode
XBNB ync vcn vss vss sg13_lv_nmos w=2u l=8u ng=1 $ sets the NMOS mirror Vds

* OTA A, ALWAYS ON
* The pairs are copies of the bias unit at its current density, so gm tracks 1/R. L = 3 um has a
* lower threshold than 2 um on this kit, and the 5 um fingers are the drawn halves of each device.
XPA dpa p sa vss sg13_lv_nmos w=10u l=3u ng=2 $ gm about 140 uA/V at tt, Vgs 0.39 V at ss_cold
XNA dna n sa vss sg13_lv_nmos w=10u l=3u ng=2
* The tail current follows the common-mode trough through the kit's high NMOS output conductance,
* and the second OTA turns that gm change into most of the HD2 at vout. Each tail device is a
* self-cascode, a short device over a long one on the same gate, which needs no more headroom.
XTA1T sa vbn mta1 vss sg13_lv_nmos w=76.8u l=2u ng=16 $ wide for a low Vdsat at the 0.53 V trough
XTA1 mta1 vbn vss vss sg13_lv_nmos w=76.8u l=4u ng=16 $ one pair current
XTA2T sa vbn mta2 vss sg13_lv_nmos w=76.8u l=2u ng=16
XTA2 mta2 vbn vss vss sg13_lv_nmos w=76.8u l=4u ng=16
* The PMOS mirrors are wide-swing cascodes, so every mirror device sees the same Vsd whatever
* the supply and gm holds within 1% from 1.08 to 1.32 V.
XLPA mpa dpa vdd vdd sg13_lv_pmos w=24u l=0.4u ng=6 $ weak inversion, small against the lag at 4.6 MHz
XCLPA dpa vcp mpa vdd sg13_lv_pmos w=16u l=0.5u ng=4
XOPA mopa dpa vdd vdd sg13_lv_pmos w=24u l=0.4u ng=6 $ sources the p-side current into z
XCOPA z vcp mopa vdd sg13_lv_pmos w=16u l=0.5u ng=4
XLNA mna dna vdd vdd sg13_lv_pmos w=24u l=0.4u ng=6
XCLNA dna vcp mna vdd sg13_lv_pmos w=16u l=0.5u ng=4
XONA mona dna vdd vdd sg13_lv_pmos w=24u l=0.4u ng=6
XCONA casa vcp mona vdd sg13_lv_pmos w=16u l=0.5u ng=4
* The kit's NMOS output conductance barely falls with length, so the sink into z is cascoded too.
XMCA casa vcn dma vss sg13_lv_nmos w=8u l=0.5u ng=2
XMDA dma casa vss vss sg13_lv_nmos w=8u l=0.5u ng=2 $ NMOS mirror, ratio 1, short for its pole
XMKA z vcn zca vss sg13_lv_nmos w=8u l=0.5u ng=2 $ output cascode
XMOA zca casa vss vss sg13_lv_nmos w=8u l=0.5u ng=2 $ sinks the n-side current from z

* OTA B, HIGH RANGE
* A copy of OTA A with its own loads and mirrors. Shared loads would see twice the pair
* conductance at twice the current and give only 1.91 times the gm.
XPB dpb p sb vss sg13_lv_nmos w=10u l=3u ng=2
XNB dnb n sb vss sg13_lv_nmos w=10u l=3u ng=2
XTB1T sb tg mtb1 vss sg13_lv_nmos w=76.8u l=2u ng=16
XTB1 mtb1 tg vss vss sg13_lv_nmos w=76.8u l=4u ng=16
XTB2T sb tg mtb2 vss sg13_lv_nmos w=76.8u l=2u ng=16
XTB2 mtb2 tg vss vss sg13_lv_nmos w=76.8u l=4u ng=16
XLPB mpb dpb vdd vdd sg13_lv_pmos w=24u l=0.4u ng=6
XCLPB dpb vcp mpb vdd sg13_lv_pmos w=16u l=0.5u ng=4
XOPB mopb dpb vdd vdd sg13_lv_pmos w=24u l=0.4u ng=6
XCOPB z vcp mopb vdd sg13_lv_pmos w=16u l=0.5u ng=4
XLNB mnb dnb vdd vdd sg13_lv_pmos w=24u l=0.4u ng=6
XCLNB dnb vcp mnb vdd sg13_lv_pmos w=16u l=0.5u ng=4
XONB monb dnb vdd vdd sg13_lv_pmos w=24u l=0.4u ng=6
XCONB casb vcp monb vdd sg13_lv_pmos w=16u l=0.5u ng=4
XMCB casb vcn dmb vss sg13_lv_nmos w=8u l=0.5u ng=2
XMDB dmb casb vss vss sg13_lv_nmos w=8u l=0.5u ng=2
XMKB z vcn zcb vss sg13_lv_nmos w=8u l=0.5u ng=2
XMOB zcb casb vss vss sg13_lv_nmos w=8u l=0.5u ng=2

* RANGE SWITCH ON THE SECOND TAIL GATE
* Only the gate is switched, so nothing sits in the signal or tail path.
XSN vbn rng tg vss sg13_lv_nmos w=1u l=0.5u ng=1 $ passes vbn
XSP vbn rng_n tg vdd sg13_lv_pmos w=1u l=0.5u ng=1
XSG tg rng_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ holds the off tail at vss

* The off tail still leaks tens of nA at ff_hot, which would leave OTA B a weak-inversion gm of a
* few percent in the low range. Its loads are therefore pulled to vdd, which turns its mirrors off.
XKP dpb rng vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ on in the low range only
XKN dnb rng vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1

* BUFFER Z TO W
* The buffers take their own bias line at the first cut's current density, because the
* OTA tails now run four times sparser on vbn.
XBUF z w ws vbb vdd vss buffer

* INTEGRATING CAPACITOR, 6.52 TO 13.11 PF
* A fixed part and six binary plates that switch onto cb. Code 32 gives the untrimmed 10 pF, less the
* 0.14 pF that the unit plates' fringe and bottom-plate wiring add on z, so the untrimmed f0 stays centred.
XCF1 z cb cap_cmim w=32.92u l=32.92u
XCF2 z cb cap_cmim w=32.92u l=32.92u
XCF3 z cb cap_cmim w=32.92u l=32.92u
XCF4 z cb cap_cmim w=32.92u l=32.92u

* TRIM PLATES
* Every bit is built from equal 0.105 pF units, so that the 31 to 32 step keeps its size.
XCU5_01 z b5 cap_cmim w=8.3u l=8.3u
XCU5_02 z b5 cap_cmim w=8.3u l=8.3u
XCU5_03 z b5 cap_cmim w=8.3u l=8.3u
XCU5_04 z b5 cap_cmim w=8.3u l=8.3u
XCU5_05 z b5 cap_cmim w=8.3u l=8.3u
XCU5_06 z b5 cap_cmim w=8.3u l=8.3u
XCU5_07 z b5 cap_cmim w=8.3u l=8.3u
XCU5_08 z b5 cap_cmim w=8.3u l=8.3u
XCU5_09 z b5 cap_cmim w=8.3u l=8.3u
XCU5_10 z b5 cap_cmim w=8.3u l=8.3u
XCU5_11 z b5 cap_cmim w=8.3u l=8.3u
XCU5_12 z b5 cap_cmim w=8.3u l=8.3u
XCU5_13 z b5 cap_cmim w=8.3u l=8.3u
XCU5_14 z b5 cap_cmim w=8.3u l=8.3u
XCU5_15 z b5 cap_cmim w=8.3u l=8.3u
XCU5_16 z b5 cap_cmim w=8.3u l=8.3u
XCU5_17 z b5 cap_cmim w=8.3u l=8.3u
XCU5_18 z b5 cap_cmim w=8.3u l=8.3u
XCU5_19 z b5 cap_cmim w=8.3u l=8.3u
XCU5_20 z b5 cap_cmim w=8.3u l=8.3u
XCU5_21 z b5 cap_cmim w=8.3u l=8.3u
XCU5_22 z b5 cap_cmim w=8.3u l=8.3u
XCU5_23 z b5 cap_cmim w=8.3u l=8.3u
XCU5_24 z b5 cap_cmim w=8.3u l=8.3u
XCU5_25 z b5 cap_cmim w=8.3u l=8.3u
XCU5_26 z b5 cap_cmim w=8.3u l=8.3u
XCU5_27 z b5 cap_cmim w=8.3u l=8.3u
XCU5_28 z b5 cap_cmim w=8.3u l=8.3u
XCU5_29 z b5 cap_cmim w=8.3u l=8.3u
XCU5_30 z b5 cap_cmim w=8.3u l=8.3u
XCU5_31 z b5 cap_cmim w=8.3u l=8.3u
XCU5_32 z b5 cap_cmim w=8.3u l=8.3u
XCU4_01 z b4 cap_cmim w=8.3u l=8.3u
XCU4_02 z b4 cap_cmim w=8.3u l=8.3u
XCU4_03 z b4 cap_cmim w=8.3u l=8.3u
XCU4_04 z b4 cap_cmim w=8.3u l=8.3u
XCU4_05 z b4 cap_cmim w=8.3u l=8.3u
XCU4_06 z b4 cap_cmim w=8.3u l=8.3u
XCU4_07 z b4 cap_cmim w=8.3u l=8.3u
XCU4_08 z b4 cap_cmim w=8.3u l=8.3u
XCU4_09 z b4 cap_cmim w=8.3u l=8.3u
XCU4_10 z b4 cap_cmim w=8.3u l=8.3u
XCU4_11 z b4 cap_cmim w=8.3u l=8.3u
XCU4_12 z b4 cap_cmim w=8.3u l=8.3u
XCU4_13 z b4 cap_cmim w=8.3u l=8.3u
XCU4_14 z b4 cap_cmim w=8.3u l=8.3u
XCU4_15 z b4 cap_cmim w=8.3u l=8.3u
XCU4_16 z b4 cap_cmim w=8.3u l=8.3u
XCU3_1 z b3 cap_cmim w=8.3u l=8.3u
XCU3_2 z b3 cap_cmim w=8.3u l=8.3u
XCU3_3 z b3 cap_cmim w=8.3u l=8.3u
XCU3_4 z b3 cap_cmim w=8.3u l=8.3u
XCU3_5 z b3 cap_cmim w=8.3u l=8.3u
XCU3_6 z b3 cap_cmim w=8.3u l=8.3u
XCU3_7 z b3 cap_cmim w=8.3u l=8.3u
XCU3_8 z b3 cap_cmim w=8.3u l=8.3u
XCU2_1 z b2 cap_cmim w=8.3u l=8.3u
XCU2_2 z b2 cap_cmim w=8.3u l=8.3u
XCU2_3 z b2 cap_cmim w=8.3u l=8.3u
XCU2_4 z b2 cap_cmim w=8.3u l=8.3u
XCU1_1 z b1 cap_cmim w=8.3u l=8.3u
XCU1_2 z b1 cap_cmim w=8.3u l=8.3u
XCU0_1 z b0 cap_cmim w=8.3u l=8.3u

* PLATE SWITCHES
* Each switch is scaled with its plate, so that Ron Cbit stays under 2 ns at ss_cold for every bit.
* L = 0.3 um gives the least Ron times channel capacitance on this kit.
XSN5 b5 gn5 cb vss sg13_lv_nmos w=44u l=0.3u ng=8 $ about 0.5 kohm at ss_cold against 3.35 pF
XSP5 b5 gp5 cb vdd sg13_lv_pmos w=44u l=0.3u ng=8
XSN4 b4 gn4 cb vss sg13_lv_nmos w=22u l=0.3u ng=4
XSP4 b4 gp4 cb vdd sg13_lv_pmos w=22u l=0.3u ng=4
XSN3 b3 gn3 cb vss sg13_lv_nmos w=11u l=0.3u ng=2
XSP3 b3 gp3 cb vdd sg13_lv_pmos w=11u l=0.3u ng=2
XSN2 b2 gn2 cb vss sg13_lv_nmos w=5.5u l=0.3u ng=1
XSP2 b2 gp2 cb vdd sg13_lv_pmos w=5.5u l=0.3u ng=1
XSN1 b1 gn1 cb vss sg13_lv_nmos w=2.75u l=0.3u ng=1
XSP1 b1 gp1 cb vdd sg13_lv_pmos w=2.75u l=0.3u ng=1
XSN0 b0 gn0 cb vss sg13_lv_nmos w=1.4u l=0.3u ng=1
XSP0 b0 gp0 cb vdd sg13_lv_pmos w=1.4u l=0.3u ng=1

* SWITCH GATE KEEPERS
* A closed switch's gates reach their level through these long devices, and above a few hundred kHz
* they follow cb through the switch's own channel capacitance, so the driver sees no channel load and
* Ron holds over the signal. An open switch's gates stop one threshold short of the rail.
XGN5 gn5 vss t5 vdd sg13_lv_pmos w=0.15u l=20u ng=1
XGP5 gp5 vdd t5_n vss sg13_lv_nmos w=0.15u l=40u ng=1
XGN4 gn4 vss t4 vdd sg13_lv_pmos w=0.15u l=20u ng=1
XGP4 gp4 vdd t4_n vss sg13_lv_nmos w=0.15u l=40u ng=1
XGN3 gn3 vss t3 vdd sg13_lv_pmos w=0.15u l=20u ng=1
XGP3 gp3 vdd t3_n vss sg13_lv_nmos w=0.15u l=40u ng=1
XGN2 gn2 vss t2 vdd sg13_lv_pmos w=0.15u l=20u ng=1
XGP2 gp2 vdd t2_n vss sg13_lv_nmos w=0.15u l=40u ng=1
XGN1 gn1 vss t1 vdd sg13_lv_pmos w=0.15u l=20u ng=1
XGP1 gp1 vdd t1_n vss sg13_lv_nmos w=0.15u l=40u ng=1
XGN0 gn0 vss t0 vdd sg13_lv_pmos w=0.15u l=20u ng=1
XGP0 gp0 vdd t0_n vss sg13_lv_nmos w=0.15u l=40u ng=1

* OPEN PLATE KEEPERS
* Junction leakage would float an open plate to 0.7 to 0.96 V. Each keeper is a small PMOS in weak
* inversion at the gate level of a replica diode, so its channel conductance is the replica current
* scaled by W/L over UT, tens of Mohm, with only a few fF of gate on the plate.
XKR vk vk cb vdd sg13_lv_pmos w=9u l=2u ng=2 $ replica, sixty keepers wide
XKI vk vbn vss vss sg13_lv_nmos w=0.15u l=20u ng=1 $ tens of nA from the tail line
XK5 b5 vk cb vdd sg13_lv_pmos w=0.15u l=2u ng=1
XK4 b4 vk cb vdd sg13_lv_pmos w=0.15u l=2u ng=1
XK3 b3 vk cb vdd sg13_lv_pmos w=0.15u l=2u ng=1
XK2 b2 vk cb vdd sg13_lv_pmos w=0.15u l=2u ng=1
XK1 b1 vk cb vdd sg13_lv_pmos w=0.15u l=2u ng=1
XK0 b0 vk cb vdd sg13_lv_pmos w=0.15u l=2u ng=1

.ends vdba
