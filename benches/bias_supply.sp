nosvdba bias cell alone, OTA tail current at both supply ends
.include ../circuits/bias.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vbn vbb vdd 0 bias

* MEASURED TAIL DEVICE
* One OTA tail, a self-cascode on vbn with its drain held at the tail's working point.
Vtail tail 0 0.2
Xtail_top tail vbn tail_mid 0 sg13_lv_nmos w=76.8u l=2u ng=16
Xtail tail_mid vbn 0 0 sg13_lv_nmos w=76.8u l=4u ng=16

.control
set num_threads=1

* BOTH SUPPLY ENDS
* Only the cell's ports are probed, because the extracted netlist renumbers its devices. The sweep
* starts from a full operating point at 1.08 V. A tail current outside the core's 5 to 20 uA window
* means that it missed the running state, and then no figure is printed.
dc vdd 1.08 1.32 0.12
let last = length(v(vdd)) - 1
let itail_low = -1e6*i(vtail)[0]
let itail_high = -1e6*i(vtail)[last]
if abs(v(vdd)[0] - 1.08) > 1e-6 or abs(v(vdd)[last] - 1.32) > 1e-6
  echo "Error: the sweep missed the supply ends"
else
  if itail_low < 5 or itail_low > 20 or itail_high < 5 or itail_high > 20
    echo "Error: tail current $&itail_low uA at 1.08 V and $&itail_high uA at 1.32 V, outside the core window"
  else
    let itail_supply_pct = 100*(itail_high/itail_low - 1)
    print itail_low itail_high itail_supply_pct
  end
end
.endc
.end
