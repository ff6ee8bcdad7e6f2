plate driver gain and output impedance for the Verilog-A model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vbn vbb vdd 0 bias

* DRIVER AS A FOLLOWER
* Only its wire loads the output, so the current probe reads the driver's own output impedance.
Vin in 0 dc {vcm} ac 0
Xdrive in out out vbb vdd 0 buffer
Xwire out 0 cparasitic c=20f
Iprobe 0 out dc 0 ac 0

* C1'S PLATE LEAD
* A copy of the section's device, held at vcm on both sides as the plate is.
Vlead_s ls 0 dc {vcm}
XML2 ls 0 ld ls sg13_lv_pmos w=46u l=0.3u ng=5
Vlead ld 0 dc {vcm} ac 0

.control
set wr_singlescale
alter @vin[acmag] = 1
ac dec 10 10k 1g
wrdata driver_gain.dat v(out)

alter @vin[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 10 10k 1g
wrdata driver_zout.dat v(out)

alter @iprobe[acmag] = 0
alter @vlead[acmag] = 1
ac dec 10 10k 1g
wrdata driver_lead.dat i(vlead)
.endc
.end
