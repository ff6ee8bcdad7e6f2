nosvdba bias cell, tail current against supply, headroom and supply current
.include ../circuits/bias.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vbn vbb vdd 0 bias

* MEASURED TAIL DEVICE
* Its own mismatch is left out, so that a mismatch run sees only what the bias cell gives every tail.
Vtail tail 0 0.2
Xtail_top tail vbn tail_mid 0 sg13_lv_nmos w=76.8u l=2u ng=16 mm_ok=0
Xtail tail_mid vbn 0 0 sg13_lv_nmos w=76.8u l=4u ng=16 mm_ok=0

* GATE LOAD OF THE FILTER
* Seven more OTA tail devices on vbn, and the tail and sink of each of the four buffers on vbb.
Vload load 0 0.2
Xota1t load vbn mid1 0 sg13_lv_nmos w=76.8u l=2u ng=16
Xota1 mid1 vbn 0 0 sg13_lv_nmos w=76.8u l=4u ng=16
Xota2t load vbn mid2 0 sg13_lv_nmos w=76.8u l=2u ng=16
Xota2 mid2 vbn 0 0 sg13_lv_nmos w=76.8u l=4u ng=16
Xota3t load vbn mid3 0 sg13_lv_nmos w=76.8u l=2u ng=16
Xota3 mid3 vbn 0 0 sg13_lv_nmos w=76.8u l=4u ng=16
Xota4t load vbn mid4 0 sg13_lv_nmos w=76.8u l=2u ng=16
Xota4 mid4 vbn 0 0 sg13_lv_nmos w=76.8u l=4u ng=16
Xota5t load vbn mid5 0 sg13_lv_nmos w=76.8u l=2u ng=16
Xota5 mid5 vbn 0 0 sg13_lv_nmos w=76.8u l=4u ng=16
Xota6t load vbn mid6 0 sg13_lv_nmos w=76.8u l=2u ng=16
Xota6 mid6 vbn 0 0 sg13_lv_nmos w=76.8u l=4u ng=16
Xota7t load vbn mid7 0 sg13_lv_nmos w=76.8u l=2u ng=16
Xota7 mid7 vbn 0 0 sg13_lv_nmos w=76.8u l=4u ng=16
Xbuf1 load vbb 0 0 sg13_lv_nmos w=16u l=2u ng=4
Xbuf2 load vbb 0 0 sg13_lv_nmos w=16u l=2u ng=4
Xbuf3 load vbb 0 0 sg13_lv_nmos w=16u l=2u ng=4
Xbuf4 load vbb 0 0 sg13_lv_nmos w=16u l=2u ng=4
Xsink1 load vbb 0 0 sg13_lv_nmos w=88u l=2u ng=22
Xsink2 load vbb 0 0 sg13_lv_nmos w=88u l=2u ng=22
Xsink3 load vbb 0 0 sg13_lv_nmos w=88u l=2u ng=22
Xsink4 load vbb 0 0 sg13_lv_nmos w=88u l=2u ng=22

* COPIES OF THE BIAS CELL'S DEVICES
* The drawn cell's devices are renumbered in extraction, so the core current and each device's
* saturation margin are read from copies whose terminals follow the cell's own nets. The sixteen
* units share their nets, so one copy stands for them.
Evdd c_vdd 0 vdd 0 1
En1 c_n1 0 xbias.n1 0 1
En2 c_n2 0 xbias.n2 0 1
Enr c_nr 0 xbias.nr 0 1
Ed2 c_d2 0 xbias.d2 0 1
Evcn c_vcn 0 xbias.vcn 0 1
Evcp c_vcp 0 xbias.vcp 0 1
Ep3 c_p3 0 xbias.p3 0 1
Ep4 c_p4 0 xbias.p4 0 1
Ep5 c_p5 0 xbias.p5 0 1
Ep13 c_p13 0 xbias.p13 0 1
Em6 c_m6 0 xbias.m6 0 1
Evbn c_vbn 0 vbn 0 1
Evbb c_vbb 0 vbb 0 1
Vcore c_nr core 0
XRcore core 0 0 rppd w=2u l=87u b=0 mm_ok=0
Xcm1 c_n1 c_n1 0 0 sg13_lv_nmos w=10u l=3u ng=2 mm_ok=0
Xcm2 c_d2 c_n1 c_nr 0 sg13_lv_nmos w=10u l=3u ng=2 mm_ok=0
Xcm7 c_n2 c_vcn c_d2 0 sg13_lv_nmos w=64u l=0.5u ng=8 mm_ok=0
Xcm8 c_vcn c_d2 0 0 sg13_lv_nmos w=1.5u l=3u ng=1 mm_ok=0
Xcm10 c_vdd c_n2 c_vcp 0 sg13_lv_nmos w=40u l=10u ng=4 mm_ok=0
Xcm11 c_vcp c_n1 0 0 sg13_lv_nmos w=1.25u l=4u ng=1 mm_ok=0
Xcm6t c_vbn c_vbn c_m6 0 sg13_lv_nmos w=76.8u l=2u ng=16 mm_ok=0
Xcm14 c_vbb c_vbb 0 0 sg13_lv_nmos w=9.6u l=2u ng=2 mm_ok=0
Xcm3 c_p3 c_n2 c_vdd c_vdd sg13_lv_pmos w=64u l=4u ng=8 mm_ok=0
Xcm3c c_n1 c_vcp c_p3 c_vdd sg13_lv_pmos w=64u l=0.5u ng=8 mm_ok=0
Xcm4 c_p4 c_n2 c_vdd c_vdd sg13_lv_pmos w=64u l=4u ng=8 mm_ok=0
Xcm4c c_n2 c_vcp c_p4 c_vdd sg13_lv_pmos w=64u l=0.5u ng=8 mm_ok=0
Xcm5 c_p5 c_n2 c_vdd c_vdd sg13_lv_pmos w=64u l=4u ng=8 mm_ok=0
Xcm5c c_vbn c_vcp c_p5 c_vdd sg13_lv_pmos w=64u l=0.5u ng=8 mm_ok=0
Xcm13 c_p13 c_n2 c_vdd c_vdd sg13_lv_pmos w=80u l=4u ng=10 mm_ok=0
Xcm13c c_vbb c_vcp c_p13 c_vdd sg13_lv_pmos w=80u l=0.5u ng=10 mm_ok=0
Xcm9 c_vcn c_n2 c_vdd c_vdd sg13_lv_pmos w=8u l=4u ng=1 mm_ok=0
* The decoupling device's copy has its gate at vbn's own level, and its AC current gives its
* capacitance there.
Vcd c_vbn c_cd 0 ac 0
Xcmcd 0 c_cd 0 0 sg13_lv_nmos w=640u l=10u ng=64 mm_ok=0

.control
* CORNER SUPPLY
* The core current is the rppd branch's, read through its copy. Each operating point must land in the running
* state, so a core current outside 5 to 20 uA stops the run.
op
let icore_ua = 1e6*i(vcore)
if icore_ua < 5 or icore_ua > 20
  echo "Error: bias core at $&icore_ua uA at the corner supply"
end
let itail_ua = -1e6*i(vtail)
let idd_ua = -1e6*i(vdd)
set icore_ua = "$&icore_ua"
set itail_ua = "$&itail_ua"
set idd_ua = "$&idd_ua"

* DECOUPLING CAPACITANCE AT VBN
alter vcd ac = 1
ac lin 1 2.3meg 2.3meg
let vbn_decoupling_pf = abs(imag(i(vcd)))/(2*pi*2.3e6)*1e12
set vbn_decoupling_pf = "$&vbn_decoupling_pf"
alter vcd ac = 0

* LOW SUPPLY, WITH THE HEADROOM
* Every device of the core, its cascode bias and the leg counts. The start-up devices are switches
* and are left out.
alter vdd dc=1.08
op
let icore_low = 1e6*i(vcore)
if icore_low < 5 or icore_low > 20
  echo "Error: bias core at $&icore_low uA with 1.08 V"
end
let itail_low = -1e6*i(vtail)
set itail_low = "$&itail_low"
let sat_margin_mv = 1000
foreach device xcm1 xcm2 xcm7 xcm8 xcm10 xcm11 xcm6t xcm14
  let margin = 1e3*(abs(@n.{$device}.nsg13_lv_nmos[vds]) - abs(@n.{$device}.nsg13_lv_nmos[vdss]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
  end
end
foreach device xcm3 xcm3c xcm4 xcm4c xcm5 xcm5c xcm13 xcm13c xcm9
  let margin = 1e3*(abs(@n.{$device}.nsg13_lv_pmos[vds]) - abs(@n.{$device}.nsg13_lv_pmos[vdss]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
  end
end
set sat_margin_mv = "$&sat_margin_mv"

* HIGH SUPPLY
alter vdd dc=1.32
op
let icore_high = 1e6*i(vcore)
if icore_high < 5 or icore_high > 20
  echo "Error: bias core at $&icore_high uA with 1.32 V"
end
let itail_high = -1e6*i(vtail)

* FIGURES
let icore_ua = $icore_ua
let itail_ua = $itail_ua
let itail_supply_pct = 100*(itail_high/$itail_low - 1)
let sat_margin_mv = $sat_margin_mv
let idd_ua = $idd_ua
let vbn_decoupling_pf = $vbn_decoupling_pf
print icore_ua itail_ua itail_supply_pct sat_margin_mv idd_ua vbn_decoupling_pf
.endc
.end
