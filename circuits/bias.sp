.subckt bias vbn vbb vdd vss

* BETA MULTIPLIER, K = 4
* The unit device runs at the current density of an OTA input-pair device, so the pairs' gm follows
* 1/R of xr1 across process and temperature. At 0.8 of the pair size it keeps the core current
* inside 5 to 20 uA at every corner.
XM1 n1 n1 vss vss sg13_lv_nmos w=8u l=3u ng=1 $ unit, 0.8 of an OTA pair device at the same density
XM2A n2 n1 nr vss sg13_lv_nmos w=8u l=3u ng=1 $ four unit copies make K = 4
XM2B n2 n1 nr vss sg13_lv_nmos w=8u l=3u ng=1
XM2C n2 n1 nr vss sg13_lv_nmos w=8u l=3u ng=1
XM2D n2 n1 nr vss sg13_lv_nmos w=8u l=3u ng=1
XR1 nr vss vss rppd w=1u l=30.4u b=0 $ about 8 kohm, centres f0 in its window from ss_cold to ff_hot
XM3 n1 n2 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ long PMOS mirror, low Vds sensitivity
XM4 n2 n2 vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* OUTPUT LEG
* The leg carries one pair current into a w=9.6u diode. An OTA tail device of the same size carries
* it again, and the tail unit of the buffers (w=8u l=2u) carries 5/6 of it, about 12 uA at typical.
XM5 vbn n2 vdd vdd sg13_lv_pmos w=5u l=2u ng=1 $ 1.25 times the core current, one pair current
XM6 vbn vbn vss vss sg13_lv_nmos w=76.8u l=4u ng=16 $ long for tail output resistance, wide for a low tail Vdsat

* START-UP
* The sense device watches the core's own gate n1, not the supply, so it fires from any ramp and
* releases only once the core carries current. Its pull-up is weak enough that the running n1
* (0.25 V at ff_hot) holds s near vss, which leaves the injector with zero Vgs.
XS1 s vss vdd vdd sg13_lv_pmos w=0.3u l=30u ng=1 $ weak pull-up, tens of nA
XS2 s n1 vss vss sg13_lv_nmos w=4u l=1u ng=1 $ sense, sinks uA at the running n1
XS3 n2 s vss vss sg13_lv_nmos w=0.5u l=5u ng=1 $ injector, long to keep its hot leakage near 1 nA once released

XM5B vbb n2 vdd vdd sg13_lv_pmos w=5u l=2u ng=1
XM6B vbb vbb vss vss sg13_lv_nmos w=9.6u l=2u ng=2
.ends bias
