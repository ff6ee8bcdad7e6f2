nosvdba loop gain of every buffer in the whole filter, by Tian's method
.include ../circuits/nosvdba.sp

.param vcm=0.6
.param v1=0 i1=0 v2=0 i2=0 v3=0 i3=0 v4=0 i4=0

* SUPPLY, MID-RAIL AND INPUT
Vdd vdd 0 {vdd}
Vmid mid 0 {vcm}
Rmid mid vcm 1k
Rsig mid vin 1k

* CONTROL PINS THROUGH KIT BUFFERS
* band-pass, high range, where the integrators carry the most gm
Xbm0 mode0 0 vdd 0 sg13g2_buf_1
Xbm1 mode1 0 vdd 0 sg13g2_buf_1
Xbr range vdd vdd 0 sg13g2_buf_1
Xben en vdd vdd 0 sg13g2_buf_1

* THE FILTER, OPENED AT EVERY SENSE INPUT
* Same blocks and wire loads as the nosvdba top, with a Tian probe (a voltage source in the loop
* and a current source at the output) between each buffer output and its sense input.
Xdecoder mode0 mode1 range en sel1 sel1_n sel2 sel2_n sel3 sel3_n rng rng_n vdd 0 decoder
Xsw1i vin x1 sel1 sel1_n vdd 0 tgate
Xsw1c vcm x1 sel1_n sel1 vdd 0 tgate
Xsw2i vin x2 sel2 sel2_n vdd 0 tgate
Xsw2c vcm x2 sel2_n sel2 vdd 0 tgate
Xsw3i vin x3 sel3 sel3_n vdd 0 tgate
Xsw3c vcm x3 sel3_n sel3 vdd 0 tgate
Xdrive2 x2 v2 s3 vbn vdd 0 buffer
Xdrive3 x3 v3 s4 vbn vdd 0 buffer
Xvdba1 x1 z2 z1 w1 s1 v2 rng rng_n vbn vdd 0 vdba
Xvdba2 w1 vout z2 vout s2 v3 rng rng_n vbn vdd 0 vdba
Xbias vbn vdd 0 bias
XCw_x1 x1 0 cparasitic c=20f
XCw_x2 x2 0 cparasitic c=20f
XCw_x3 x3 0 cparasitic c=20f
XCw_z1 z1 0 cparasitic c=100f
XCw_z2 z2 0 cparasitic c=150f
XCw_w1 w1 0 cparasitic c=60f
XCw_vout vout 0 cparasitic c=60f
XCw_v2 v2 0 cparasitic c=50f
XCw_v3 v3 0 cparasitic c=50f
XCw_vbn vbn 0 cparasitic c=80f
XCw_vin vin 0 cparasitic c=30f
XCw_vcm vcm 0 cparasitic c=30f
Cload vout 0 1p

* TIAN PROBES
Vprobe1 w1 s1 dc 0 ac {v1}
Iprobe1 0 w1 dc 0 ac {i1}
Vprobe2 vout s2 dc 0 ac {v2}
Iprobe2 0 vout dc 0 ac {i2}
Vprobe3 v2 s3 dc 0 ac {v3}
Iprobe3 0 v2 dc 0 ac {i3}
Vprobe4 v3 s4 dc 0 ac {v4}
Iprobe4 0 v3 dc 0 ac {i4}

.control
* Each loop is measured with a voltage and then a current injection, and the two are combined as
* T = (Tv Ti - 1)/(Tv + Ti + 2). The phase margin is read where |T| last falls through 0 dB,
* because below f0 the filter's own loop closes around the same buffer and shapes T.
set names = ( w1 w2 drive2 drive3 )
set outs = ( w1 vout v2 v3 )
set senses = ( s1 s2 s3 s4 )
set index = 0
foreach name $names
  let index = $index + 1
  set index = "$&index"
  set out = $outs[$index]
  set sense = $senses[$index]

  alterparam v$index=1
  reset
  ac dec 40 100k 2g
  let tv = -v($out)/v($sense)
  set voltage_plot = $curplot

  alterparam v$index=0
  alterparam i$index=1
  reset
  ac dec 40 100k 2g
  let ti = 1/i(vprobe$index) - 1
  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180 + cph(loop)*180/pi
  meas ac ugf when loop_db=0 fall=last
  meas ac pm_unwrapped find loop_phase at=ugf
  let pm = pm_unwrapped - 360*floor((pm_unwrapped + 180)/360)
  let zout = mag(v($out))
  meas ac z_low find zout at=2.3meg
  meas ac z_high find zout at=4.6meg
  set pm_$name = "$&pm"
  set ugf_$name = "$&ugf"
  set zlow_$name = "$&z_low"
  set zhigh_$name = "$&z_high"
  alterparam i$index=0
end

let pm_w1_deg = $pm_w1
let pm_w2_deg = $pm_w2
let pm_drive2_deg = $pm_drive2
let pm_drive3_deg = $pm_drive3
let ugf_w1_mhz = $ugf_w1/1e6
let ugf_w2_mhz = $ugf_w2/1e6
let ugf_drive2_mhz = $ugf_drive2/1e6
let ugf_drive3_mhz = $ugf_drive3/1e6
let zout_drive2_low_ohm = $zlow_drive2
let zout_drive2_high_ohm = $zhigh_drive2
let zout_drive3_low_ohm = $zlow_drive3
let zout_drive3_high_ohm = $zhigh_drive3
print pm_w1_deg pm_w2_deg pm_drive2_deg pm_drive3_deg
print ugf_w1_mhz ugf_w2_mhz ugf_drive2_mhz ugf_drive3_mhz
print zout_drive2_low_ohm zout_drive2_high_ohm zout_drive3_low_ohm zout_drive3_high_ohm
.endc
.end
