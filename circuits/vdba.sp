.subckt vdba p n z w ws cb rng rng_n vbn vdd vss

* OTA A, ALWAYS ON
* Each pair device runs at the current density of the bias unit, so gm tracks 1/R.
* L of 2 um has a lower threshold on this kit than 1 um, which leaves room for a stronger inversion
* level (HD3 under -45 dB at 50 mV peak) at 0.53 V common mode at ss_cold.
XPA dpa p sa vss sg13_lv_nmos w=6u l=2u ng=1 $ gm about 140 uA/V at 15 uA, Vgs 0.41 V at ss_cold
XNA dna n sa vss sg13_lv_nmos w=6u l=2u ng=1
XTA1 sa vbn vss vss sg13_lv_nmos w=9.6u l=2u ng=2 $ each carries one pair current, as the bias leg does, at low Vdsat for the 0.53 V trough
XTA2 sa vbn vss vss sg13_lv_nmos w=9.6u l=2u ng=2
XLPA dpa dpa vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ weak inversion, short L keeps the mirror pole near 300 MHz
XLNA dna dna vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XOPA z dpa vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ sources the p-side current into z
XONA casa dna vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
* The kit's NMOS output conductance barely falls with length, so the sink into z is cascoded.
* The stacked diodes give the bottom pair equal Vds and leave z 0.1 V above one Vgs.
XMCA casa casa dma vss sg13_lv_nmos w=8u l=0.5u ng=2 $ cascode diode, stacked on the mirror input
XMDA dma dma vss vss sg13_lv_nmos w=4u l=1u ng=1 $ NMOS mirror, ratio 1, short for a mirror pole near 500 MHz
XMKA z casa zca vss sg13_lv_nmos w=8u l=0.5u ng=2 $ output cascode
XMOA zca dma vss vss sg13_lv_nmos w=4u l=1u ng=1 $ sinks the n-side current from z

* OTA B, HIGH RANGE
* A copy of OTA A with its own loads and mirrors. Shared loads would see twice the pair
* conductance at twice the current and give only 1.91 times the gm.
XPB dpb p sb vss sg13_lv_nmos w=6u l=2u ng=1
XNB dnb n sb vss sg13_lv_nmos w=6u l=2u ng=1
XTB1 sb tg vss vss sg13_lv_nmos w=9.6u l=2u ng=2
XTB2 sb tg vss vss sg13_lv_nmos w=9.6u l=2u ng=2
XLPB dpb dpb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XLNB dnb dnb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XOPB z dpb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XONB casb dnb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XMCB casb casb dmb vss sg13_lv_nmos w=8u l=0.5u ng=2
XMDB dmb dmb vss vss sg13_lv_nmos w=4u l=1u ng=1
XMKB z casb zcb vss sg13_lv_nmos w=8u l=0.5u ng=2
XMOB zcb dmb vss vss sg13_lv_nmos w=4u l=1u ng=1

* RANGE SWITCH ON THE SECOND TAIL GATE
* Only the gate is switched, so nothing sits in the signal or tail path.
XSN vbn rng tg vss sg13_lv_nmos w=1u l=0.5u ng=1 $ passes vbn (0.32 to 0.37 V)
XSP vbn rng_n tg vdd sg13_lv_pmos w=1u l=0.5u ng=1
XSG tg rng_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ holds the off tail at vss

* The off tail still leaks tens of nA at ff_hot, which would leave OTA B a weak-inversion gm of a
* few percent in the low range. Its loads are therefore pulled to vdd, which turns its mirrors off.
XKP dpb rng vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ on in the low range only
XKN dnb rng vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1

* BUFFER Z TO W
XBUF z w ws vbn vdd vss buffer

* INTEGRATING CAPACITOR, 10 PF
* Four equal plates of 2.5 pF each, for a layout that can interleave them.
XC1 z cb cap_cmim w=40.8u l=40.8u
XC2 z cb cap_cmim w=40.8u l=40.8u
XC3 z cb cap_cmim w=40.8u l=40.8u
XC4 z cb cap_cmim w=40.8u l=40.8u

.ends vdba
