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

.control
* CORNER SUPPLY
* The core is read across the rppd resistor itself. Each operating point must land in the running
* state, so a core current outside 5 to 20 uA stops the run.
op
let icore_ua = 1e6*v(xbias.nr)/@n.xbias.xr1.nr1[r_dc]
if icore_ua < 5 or icore_ua > 20
  echo "Error: bias core at $&icore_ua uA at the corner supply"
end
let itail_ua = -1e6*i(vtail)
let idd_ua = -1e6*i(vdd)
set icore_ua = "$&icore_ua"
set itail_ua = "$&itail_ua"
set idd_ua = "$&idd_ua"

* LOW SUPPLY, WITH THE HEADROOM
* Every device of the core, its cascode bias and the leg counts. The start-up devices are switches
* and are left out.
alter vdd dc=1.08
op
let icore_low = 1e6*v(xbias.nr)/@n.xbias.xr1.nr1[r_dc]
if icore_low < 5 or icore_low > 20
  echo "Error: bias core at $&icore_low uA with 1.08 V"
end
let itail_low = -1e6*i(vtail)
set itail_low = "$&itail_low"
let sat_margin_mv = 1000
foreach device xm1 xm2a xm2b xm2c xm2d xm2e xm2f xm2g xm2h xm2i xm2j xm2k xm2l xm2m xm2n xm2o xm2p xm7 xm8 xm10 xm11 xm6t xm14
  let margin = 1e3*(abs(@n.xbias.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xbias.{$device}.nsg13_lv_nmos[vdss]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
  end
end
foreach device xm3 xm3c xm4 xm4c xm5 xm5c xm13 xm13c xm9
  let margin = 1e3*(abs(@n.xbias.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xbias.{$device}.nsg13_lv_pmos[vdss]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
  end
end
set sat_margin_mv = "$&sat_margin_mv"

* HIGH SUPPLY
alter vdd dc=1.32
op
let icore_high = 1e6*v(xbias.nr)/@n.xbias.xr1.nr1[r_dc]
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
print icore_ua itail_ua itail_supply_pct sat_margin_mv idd_ua
.endc
.end
