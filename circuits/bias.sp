.subckt bias vbn vbb vdd vss

* UNIT DEVICE
* The unit is a copy of one OTA input-pair device, fingers included, because the kit's threshold
* depends on the finger width. The core runs it at the pair's current, so the pairs' gm follows 1/R of xr1.
.param pair_w=10u pair_l=3u pair_ng=2
.param unit_w={pair_w}

* BETA MULTIPLIER, K = 16
XM1 n1 n1 vss vss sg13_lv_nmos w={unit_w} l={pair_l} ng={pair_ng} $ unit diode, about 11.7 uA at typical
XM2A d2 n1 nr vss sg13_lv_nmos w={unit_w} l={pair_l} ng={pair_ng} $ sixteen unit copies, about 130 mV across xr1 at typical
XM2B d2 n1 nr vss sg13_lv_nmos w={unit_w} l={pair_l} ng={pair_ng}
XM2C d2 n1 nr vss sg13_lv_nmos w={unit_w} l={pair_l} ng={pair_ng}
XM2D d2 n1 nr vss sg13_lv_nmos w={unit_w} l={pair_l} ng={pair_ng}
XM2E d2 n1 nr vss sg13_lv_nmos w={unit_w} l={pair_l} ng={pair_ng}
XM2F d2 n1 nr vss sg13_lv_nmos w={unit_w} l={pair_l} ng={pair_ng}
XM2G d2 n1 nr vss sg13_lv_nmos w={unit_w} l={pair_l} ng={pair_ng}
XM2H d2 n1 nr vss sg13_lv_nmos w={unit_w} l={pair_l} ng={pair_ng}
XM2I d2 n1 nr vss sg13_lv_nmos w={unit_w} l={pair_l} ng={pair_ng}
XM2J d2 n1 nr vss sg13_lv_nmos w={unit_w} l={pair_l} ng={pair_ng}
XM2K d2 n1 nr vss sg13_lv_nmos w={unit_w} l={pair_l} ng={pair_ng}
XM2L d2 n1 nr vss sg13_lv_nmos w={unit_w} l={pair_l} ng={pair_ng}
XM2M d2 n1 nr vss sg13_lv_nmos w={unit_w} l={pair_l} ng={pair_ng}
XM2N d2 n1 nr vss sg13_lv_nmos w={unit_w} l={pair_l} ng={pair_ng}
XM2O d2 n1 nr vss sg13_lv_nmos w={unit_w} l={pair_l} ng={pair_ng}
XM2P d2 n1 nr vss sg13_lv_nmos w={unit_w} l={pair_l} ng={pair_ng}
XR1 nr vss vss rppd w=2u l=87u b=0 $ about 11.4 kohm, centres f0 between ss_hot and ff_cold; 2 um wide halves its mismatch
XM3 p3 n2 vdd vdd sg13_lv_pmos w=64u l=4u ng=8 $ 256 um2 per side keeps the mirror error near 0.15% of the core current
XM3C n1 vcp p3 vdd sg13_lv_pmos w=64u l=0.5u ng=8
XM4 p4 n2 vdd vdd sg13_lv_pmos w=64u l=4u ng=8
XM4C n2 vcp p4 vdd sg13_lv_pmos w=64u l=0.5u ng=8 $ low-voltage cascode, n2 sits one Vsg below vdd

* CASCODE OF THE SIXTEEN UNITS
* The units' current moves about 0.3% for each 10 mV on their drains, and a plain cascode still passes
* 8 mV of the 0.24 V supply range down to d2. xm8 regulates d2 instead. It runs at 5/6 of the unit
* density, which holds d2 within 20 mV of n1, so the units keep about their own Vgs as Vds.
XM7 n2 vcn d2 vss sg13_lv_nmos w=64u l=0.5u ng=8 $ wide for a low Vdsat under n2
XM8 vcn d2 vss vss sg13_lv_nmos w={0.15*unit_w} l={pair_l} ng=1 $ gain boost, sets d2
XM9 vcn n2 vdd vdd sg13_lv_pmos w=8u l=4u ng=1 $ load of xm8, 1/8 of the core current

* PMOS CASCODE BIAS
* vcp follows n2 down by one weak-inversion Vgs of a long NMOS. That tracks the mirror's Vsg over
* process and temperature, and the mirror devices and their cascodes keep 35 to 140 mV over Vdsat.
XM10 vdd n2 vcp vss sg13_lv_nmos w=40u l=10u ng=4 $ follower
XM11 vcp n1 vss vss sg13_lv_nmos w={unit_w/8} l=4u ng=1 $ its sink, about 0.7 uA

* OUTPUT LEGS
* The vbn leg carries one pair current into a copy of one OTA tail, and the vbb leg 1.25 times as
* much into the first cut's denser diode, which the buffers' tails and sinks mirror.
XM5 p5 n2 vdd vdd sg13_lv_pmos w=64u l=4u ng=8 $ one core current, the pair's
XM5C vbn vcp p5 vdd sg13_lv_pmos w=64u l=0.5u ng=8
XM6T vbn vbn m6 vss sg13_lv_nmos w=76.8u l=2u ng=16
XM6 m6 vbn vss vss sg13_lv_nmos w=76.8u l=4u ng=16
XM13 p13 n2 vdd vdd sg13_lv_pmos w=80u l=4u ng=10
XM13C vbb vcp p13 vdd sg13_lv_pmos w=80u l=0.5u ng=10
XM14 vbb vbb vss vss sg13_lv_nmos w=9.6u l=2u ng=2

* START-UP
* Once the injector pulls n2 down, xm12 charges n1 past the cascodes, whose bias is still off. The
* switch opens with the injector, so nothing flows there once the core runs.
XM12 kick n2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 $ kick, 3 to 5 uA with n2 pulled to vss
XS4 kick s n1 vss sg13_lv_nmos w=0.5u l=1u ng=1 $ switch, gated with the injector
* The sense device watches the core's own gate n1, not the supply, so it fires from any ramp and
* releases only once the core carries current. Its pull-up is weak enough that the running n1
* (0.35 V or more at every corner) holds s near vss, which leaves the injector with zero Vgs.
XS1 s vss vdd vdd sg13_lv_pmos w=0.3u l=30u ng=1 $ weak pull-up, tens of nA
XS2 s n1 vss vss sg13_lv_nmos w=4u l=1u ng=1 $ sense, sinks uA at the running n1
XS3 n2 s vss vss sg13_lv_nmos w=0.5u l=5u ng=1 $ injector, long to keep its hot leakage near 1 nA once released

* VBN DECOUPLING
* The common-mode swing of the second VDBA's tail node reaches vbn through the tails' drain-gate
* capacitance, and the tails, in weak inversion, turn a millivolt there into about 3% of current, which
* the second OTA turns into HD2 at vout. The gate capacitor holds vbn down at f0 with 55 to 59 pF at
* vbn's own level, well short of its 80 pF gate area, because its gate sits near threshold there. NMOS,
* because a PMOS gate leaks about 0.3 uA into vbn at ff_hot and moves f0 by 2%.
XCD vss vbn vss vss sg13_lv_nmos w=640u l=10u ng=64

.ends bias
