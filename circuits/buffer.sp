.subckt buffer in out sense vbn vdd vss

* INPUT PAIR
XM1 d1 sense tail vss sg13_lv_nmos w=40u l=1u ng=8 $ wide, weak inversion, low Vgs keeps the tail saturated at ss_cold
XM2 x in tail vss sg13_lv_nmos w=40u l=1u ng=8 $ matches XM1
XM5 tail vbn vss vss sg13_lv_nmos w=16u l=2u ng=4 $ two bias units, about 23 uA at typical

* MIRROR
XM3 d1 d1 vdd vdd sg13_lv_pmos w=8.7u l=0.2u ng=2 $ short for a low Vsg, holds the pair drains high
XM4 x d1 vdd vdd sg13_lv_pmos w=8.7u l=0.2u ng=2 $ matches XM3

* OUTPUT STAGE
XM6 out x vdd vdd sg13_lv_pmos w=95.7u l=0.2u ng=22 $ eleven copies of XM3 for about 130 uA, short to keep the gate node light
XM7 out vbn vss vss sg13_lv_nmos w=88u l=2u ng=22 $ eleven bias units, enough for 50 ohm at 4.6 MHz with the cold bias

* COMPENSATION
XR1 x rc vss rppd w=1u l=10u b=0 $ about 2.6 kohm, zero near the unity-gain frequency
XC1 rc out cap_cmim w=14.5u l=14.5u $ about 0.32 pF, 50 deg with 0.35 pF on the far Z node

.ends buffer
