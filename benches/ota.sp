nosvdba OTA transconductance against differential and common-mode input
.include ../circuits/vdba.sp

.param cm=0.6 high=0 vota={vdd}

* SUPPLY AND BIAS
* The OTA has a supply of its own, so that its gm can be read against supply at a fixed bias.
Vdd vdd 0 {vdd}
Vdd_ota vdd_ota 0 {vota}
Xbias vbn vbb vdd 0 bias

* INPUTS AROUND THE COMMON MODE
Vdiff d 0 0
Vcm c 0 {cm}
Ep p c d 0 0.5
En n c d 0 -0.5

* RANGE GATES FROM KIT CELLS
Vrange rsel 0 {high*vdd}
Xrng rng rsel vdd_ota 0 sg13g2_buf_1
Xrng_n rng_n rsel vdd_ota 0 sg13g2_inv_1

* OTA WITH Z HELD AT MID-RAIL
* The buffer follows z into its real gate load, and the plate goes to the held node.
Xdut p n z w w z rng rng_n vdd_ota 0 0 0 0 0 0 vdd_ota vdd_ota vdd_ota vdd_ota vdd_ota vbn vbb vdd_ota 0 vdba
Vz z 0 0.6

* TAIL SATURATION VOLTAGE
* The self-cascode's margin is its top device's own Vds against its own vdss. The drawn cell's
* devices are renumbered in extraction, so vdss is read from a copy of one top device whose
* terminals are held at the voltages of the cell's sa and mta1.
Edrain rep_d 0 xdut.sa 0 1
Esource rep_s 0 xdut.mta1 0 1
XTrep rep_d vbn rep_s 0 sg13_lv_nmos w=76.8u l=2u ng=16

.control
let amplitude = 0.05
set index = 0
foreach level 0.53 0.6 0.67
  let index = $index + 1
  set index = "$&index"
  alterparam cm=$level
  reset
  op
  let tail = v(xdut.sa)
  let tail_top_vds = v(xdut.sa) - v(xdut.mta1)
  let tail_sat = @n.xtrep.nsg13_lv_nmos[vdss]
  set tail_top_vds$index = "$&tail_top_vds"
  set tail_sat$index = "$&tail_sat"
  set tail$index = "$&tail"

  * samples at -50, -25, 0, +25, +50 mV
  dc vdiff -0.1 0.1 0.0125
  let iz = i(vz)
  let odd50 = (iz[12] - iz[4])/2
  let odd25 = (iz[10] - iz[6])/2
  let g3 = (odd50 - 2*odd25)/(0.75*amplitude^3)
  let g1 = odd50/amplitude - g3*amplitude^2
  let g2 = (iz[12] + iz[4] - 2*iz[8])/(2*amplitude^2)
  let gm = 1e6*g1
  let hd3 = 20*log10(abs(g3)*amplitude^2/(4*g1) + 1e-9)
  let hd2 = 20*log10(abs(g2)*amplitude/(2*g1) + 1e-9)
  set gm$index = "$&gm"
  set hd2$index = "$&hd2"
  set hd3$index = "$&hd3"
end

* gm at a fixed bias while the OTA's own supply goes from 1.08 to 1.32 V
set index = 0
foreach supply 1.08 1.32
  let index = $index + 1
  set index = "$&index"
  alterparam vota=$supply
  reset
  dc vdiff -0.01 0.01 0.01
  let gm_supply = (i(vz)[2] - i(vz)[0])/0.02
  set gm_supply$index = "$&gm_supply"
end

* z output conductance at mid-rail, from a 100 mV step of the held node
alterparam cm=0.6
reset
dc vz 0.55 0.65 0.05
let gz = (i(vz)[2] - i(vz)[0])/0.1
let gm_rz = 1e-6*$gm2/abs(gz)

* 1 is the 0.53 V trough, 2 mid-rail, 3 the 0.67 V crest
let gm_us = $gm2
let gm_dev_053_pct = 100*($gm1/$gm2 - 1)
let gm_dev_067_pct = 100*($gm3/$gm2 - 1)
let hd2_worst_db = max(max($hd21, $hd22), $hd23)
let hd3_worst_db = max(max($hd31, $hd32), $hd33)
let tail_vds_v = $tail2
let tail_vds_053_v = $tail1
let pair_vgs_v = 0.6 - $tail2
let tail_margin_053_mv = 1000*($tail_top_vds1 - $tail_sat1)
let gm_supply_pct = 100*($gm_supply2/$gm_supply1 - 1)
print gm_rz gm_us gm_dev_053_pct gm_dev_067_pct hd2_worst_db hd3_worst_db tail_vds_v tail_vds_053_v pair_vgs_v
print tail_margin_053_mv gm_supply_pct
.endc
.end
