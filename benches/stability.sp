nosvdba loop gain of every buffer in the whole filter, by Tian's method
.include ../circuits/nosvdba.sp

.param vcm=0.6
.param inject_v1=0 inject_i1=0 inject_v2=0 inject_i2=0 inject_v3=0 inject_i3=0 inject_v4=0 inject_i4=0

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

* TRIM WORD THROUGH KIT BUFFERS
* The locked rows run at the default code 32, and rows at codes 0 and 63 set code.
.param code=32
Vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
Xbt5 trim5 code5 vdd 0 sg13g2_buf_1
Xbt4 trim4 code4 vdd 0 sg13g2_buf_1
Xbt3 trim3 code3 vdd 0 sg13g2_buf_1
Xbt2 trim2 code2 vdd 0 sg13g2_buf_1
Xbt1 trim1 code1 vdd 0 sg13g2_buf_1
Xbt0 trim0 code0 vdd 0 sg13g2_buf_1

* THE FILTER, OPENED AT EVERY SENSE INPUT
* A Tian probe (a voltage source in the loop and a current source at the output) sits between
* each buffer output and its sense input.
Xdut vin vout vcm mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 w1 s1 s2 v2 s3 v3 s4 vdd 0 nosvdba_core
Cload vout 0 1p

* TIAN PROBES
Vprobe1 w1 s1 dc 0 ac {inject_v1}
Iprobe1 0 w1 dc 0 ac {inject_i1}
Vprobe2 vout s2 dc 0 ac {inject_v2}
Iprobe2 0 vout dc 0 ac {inject_i2}
Vprobe3 v2 s3 dc 0 ac {inject_v3}
Iprobe3 0 v2 dc 0 ac {inject_i3}
Vprobe4 v3 s4 dc 0 ac {inject_v4}
Iprobe4 0 v3 dc 0 ac {inject_i4}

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

  alter vprobe$index ac = 1
  ac dec 40 100k 2g
  let tv = -v($out)/v($sense)
  set voltage_plot = $curplot

  alter vprobe$index ac = 0
  alter iprobe$index ac = 1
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
  alter iprobe$index ac = 0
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
