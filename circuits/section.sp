.subckt section vin vout vcm sel1 sel1_n sel2 sel2_n sel3 sel3_n rng rng_n t5 t4 t3 t2 t1 t0 t5_n t4_n t3_n t2_n t1_n t0_n
+ vbn vbb w1 sense1 sense2 v2 sense3 v3 sense4 vdd vss
* One biquad section: the two VDBAs, the two plate drivers, C1's lead device, the six input gates and the
* routes between them.
* The decoder and the bias are the top's, so that two sections in series share both. Every buffer loop
* closes in the top, so that a testbench can open it at its sense input.

* INPUT STEERING
* Each node x1..x3 is a gate load only, so vin and vcm never see a capacitor plate.
Xsw1i vin x1 sel1 sel1_n vdd vss tgate
Xsw1c vcm x1 sel1_n sel1 vdd vss tgate
Xsw2i vin x2 sel2 sel2_n vdd vss tgate
Xsw2c vcm x2 sel2_n sel2 vdd vss tgate
Xsw3i vin x3 sel3 sel3_n vdd vss tgate
Xsw3c vcm x3 sel3_n sel3 vdd vss tgate

* PLATE DRIVERS
Xdrive2 x2 v2 sense3 vbb vdd vss buffer
Xdrive3 x3 v3 sense4 vbb vdd vss buffer

* PLATE LEAD
* A PMOS in triode between drive2 and C1's plate leads by about as much as the mirror poles and buffers
* lag, which brings Q and the band-pass peak back near their ideal values. Its gate is at vss and its
* well on v2, so Vsg is the plate's own 0.6 V and does not follow the supply. C2's plate is left direct,
* because a resistance there lets vout reach z2 above f0 and takes the second VDBA's buffer below 45 deg.
XML2 v2 vss cb1 v2 sg13_lv_pmos w=46u l=0.3u ng=5 $ 276 to 485 ohm over the corners, less spread than at 0.13 um

* INTEGRATORS
Xvdba1 x1 z2 z1 w1 sense1 cb1 rng rng_n t5 t4 t3 t2 t1 t0 t5_n t4_n t3_n t2_n t1_n t0_n vbn vbb vdd vss vdba
Xvdba2 w1 vout z2 vout sense2 v3 rng rng_n t5 t4 t3 t2 t1 t0 t5_n t4_n t3_n t2_n t1_n t0_n vbn vbb vdd vss vdba

* VBN DECOUPLING
* The second VDBA's tail node follows its inputs' common-mode swing and couples it into vbn through the
* tails' drain-gate capacitance. Each section brings its own gate capacitor, as large as the bias cell's
* (55 to 59 pF at vbn's level), so that the capacitance on vbn grows with the number of tails that
* couple into it.
XCD vss vbn vss vss sg13_lv_nmos w=640u l=10u ng=64

* ESTIMATED WIRE LOADS
* The drawn vdba carries its own wiring and its plates' Metal5 area, so what is left here are the
* routes between cells. The VDBAs sit side by side, about 250 um of Metal3 apart (about 0.2 fF/um).
XCw_x1 x1 vss cparasitic c=20f $ switches to the first VDBA's P input
XCw_x2 x2 vss cparasitic c=20f
XCw_x3 x3 vss cparasitic c=20f
XCw_z2 z2 vss cparasitic c=50f $ second VDBA's Z to the first VDBA's N input
XCw_w1 w1 vss cparasitic c=50f $ first VDBA's W to the second VDBA's P input
XCw_vout vout vss cparasitic c=60f $ to the output pin
XCw_v2 v2 vss cparasitic c=20f $ plate driver to the lead device, which sits at the cell's cb pin
XCw_v3 v3 vss cparasitic c=20f $ plate driver to the cell's bottom plate
XCw_vbn vbn vss cparasitic c=80f $ bias lines across both cells and the drivers
XCw_vbb vbb vss cparasitic c=80f
XCw_vin vin vss cparasitic c=30f
XCw_vcm vcm vss cparasitic c=30f

.ends section
