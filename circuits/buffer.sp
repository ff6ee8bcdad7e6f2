.subckt buffer in out sense vbn vdd vss

* INPUT STAGE
XM1 d1 sense tail vss sg13_lv_nmos w=20u l=1u ng=4 $ wide and 1 um long for a low threshold at ss_cold
XM2 x in tail vss sg13_lv_nmos w=20u l=1u ng=4 $ matches XM1
XM3 d1 d1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ short for a low Vsg, keeps the pair drains high
XM4 x d1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ matches XM3
XM5 tail vbn vss vss sg13_lv_nmos w=8u l=2u ng=2 $ two bias units, 20 uA

* OUTPUT STAGE
XM6 out x vdd vdd sg13_lv_pmos w=80u l=0.5u ng=20 $ ten copies of XM3 for 100 uA at zero offset
XM7 out vbn vss vss sg13_lv_nmos w=40u l=2u ng=10 $ ten bias units

* COMPENSATION
XR1 x rc vss rppd w=1u l=6u b=0 $ nulling resistor, about 1.5 kohm
XC1 rc out cap_cmim w=14u l=14u $ about 0.3 pF

.ends buffer
