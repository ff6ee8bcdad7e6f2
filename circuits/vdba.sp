.subckt vdba p n z w ws cb rng rng_n vbn vbb vdd vss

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

* INTEGRATING CAPACITOR, 10 PF
* Four equal plates of 2.5 pF each, for a layout that can interleave them.
XC1 z cb cap_cmim w=40.8u l=40.8u
XC2 z cb cap_cmim w=40.8u l=40.8u
XC3 z cb cap_cmim w=40.8u l=40.8u
XC4 z cb cap_cmim w=40.8u l=40.8u

.ends vdba
