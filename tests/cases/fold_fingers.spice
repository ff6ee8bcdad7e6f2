* mirror, extracted by Magic
.subckt mirror in out vbn vdd vss
X0 a g vss vss sg13_lv_nmos ad=0.912p pd=5.18u as=1.632p ps=10.28u w=4.8u l=2u pre_layout=0
X1 a g vss vss sg13_lv_nmos ad=0.912p pd=5.18u as=0.912p ps=5.18u w=4.8u l=2u pre_layout=0
X2 vss g a vss sg13_lv_nmos ad=0.912p pd=5.18u as=0.912p ps=5.18u w=4.8u l=2u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=0.912p pd=5.18u as=0.912p ps=5.18u w=4.8u l=2u pre_layout=0
X4 out g vss vss sg13_lv_nmos ad=0.912p pd=5.18u as=0.912p ps=5.18u w=4.8u l=2u pre_layout=0
X5 out vbn vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u pre_layout=0
X6 out vbn vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p
+ ps=3u w=2u l=1u pre_layout=0
X7 out in cap_cmim l=8.3u w=8.3u
X8 out in cap_cmim l=8.3u w=8.3u
X9 out a cap_cmim l=8.3u w=8.3u
X10 a in rppd l=10u w=1u b=0
X11 a in rppd l=10u w=1u b=0
Cw0 a vss 1.5f
Cw1 out vss 2.25f
.ends mirror
