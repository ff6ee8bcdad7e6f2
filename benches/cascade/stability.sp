nosvdba4 loop gain of the first section's output buffer in every mode, by Tian's method
.include ../../circuits/nosvdba4.sp

.param vcm=0.6 inject_v=0 inject_i=0

* SUPPLY, MID-RAIL AND INPUT
Vdd vdd 0 {vdd}
Vmid mid_rail 0 {vcm}
Rmid mid_rail vcm 1k
Rsig mid_rail vin 1k

* CONTROL PINS THROUGH KIT BUFFERS
* high range, where the integrators carry the most gm; the mode is stepped by its sources
Vmode0 mode0_in 0 0
Vmode1 mode1_in 0 0
Xbm0 mode0 mode0_in vdd 0 sg13g2_buf_1
Xbm1 mode1 mode1_in vdd 0 sg13g2_buf_1
Xbr range vdd vdd 0 sg13g2_buf_1
Xben en vdd vdd 0 sg13g2_buf_1

* TRIM WORD, DEFAULT CODE 32
Xbt5 trim5 vdd vdd 0 sg13g2_buf_1
Xbt4 trim4 0 vdd 0 sg13g2_buf_1
Xbt3 trim3 0 vdd 0 sg13g2_buf_1
Xbt2 trim2 0 vdd 0 sg13g2_buf_1
Xbt1 trim1 0 vdd 0 sg13g2_buf_1
Xbt0 trim0 0 vdd 0 sg13g2_buf_1

* THE CASCADE, OPENED AT THE FIRST SECTION'S OUTPUT BUFFER
* The buffer drives the second section's closed input gates and its first VDBA's input.
Xdut vin vout vcm mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 mid sense vdd 0 nosvdba4_core
Cload vout 0 1p

* TIAN PROBE
Vprobe mid sense dc 0 ac {inject_v}
Iprobe 0 mid dc 0 ac {inject_i}

.control
* T = (Tv Ti - 1)/(Tv + Ti + 2), with the phase margin read where |T| last falls through 0 dB,
* because below f0 the filter's own loop closes around the same buffer and shapes T.
let supply = @vdd[dc]
set supply = "$&supply"
set modes = ( bp lp hp notch )
set bits0 = ( 0 $supply 0 $supply )
set bits1 = ( 0 0 $supply $supply )
set index = 0
foreach mode $modes
  let index = $index + 1
  set index = "$&index"
  alter vmode0 dc = $bits0[$index]
  alter vmode1 dc = $bits1[$index]

  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 40 100k 2g
  let tv = -v(mid)/v(sense)
  set voltage_plot = $curplot

  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 100k 2g
  let ti = 1/i(vprobe) - 1
  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180 + cph(loop)*180/pi
  meas ac ugf when loop_db=0 fall=last
  meas ac pm_unwrapped find loop_phase at=ugf
  let pm = pm_unwrapped - 360*floor((pm_unwrapped + 180)/360)
  set pm_$mode = "$&pm"
  set ugf_$mode = "$&ugf"
end

let pm_bp_deg = $pm_bp
let pm_lp_deg = $pm_lp
let pm_hp_deg = $pm_hp
let pm_notch_deg = $pm_notch
let ugf_bp_mhz = $ugf_bp/1e6
let ugf_lp_mhz = $ugf_lp/1e6
let ugf_hp_mhz = $ugf_hp/1e6
let ugf_notch_mhz = $ugf_notch/1e6
print pm_bp_deg pm_lp_deg pm_hp_deg pm_notch_deg
print ugf_bp_mhz ugf_lp_mhz ugf_hp_mhz ugf_notch_mhz
.endc
.end
