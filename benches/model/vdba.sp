vdba parameters for the Verilog-A model, both ranges
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vbn vbb vdd 0 bias

* RANGE GATES FROM KIT CELLS
Vrange rsel 0 0
Xrng rng rsel vdd 0 sg13g2_buf_1
Xrng_n rng_n rsel vdd 0 sg13g2_inv_1

* BOTH VDBAS WITH THEIR Z NODES HELD
* The cells are wired as in the filter, except that the first one's N input has a source of its
* own. The z currents are read through the sources that hold them.
Vx1 x1 0 dc {vcm} ac 0
Vn1 n1 0 {vcm}
Vz1 z1 0 dc {vcm} ac 0
Vv2 v2 0 {vcm}
Xvdba1 x1 n1 z1 w1 w1 v2 rng rng_n vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vbn vbb vdd 0 vdba
Cwire_w1 w1 0 50f

Vz2 z2 0 dc {vcm} ac 0
Vv3 v3 0 {vcm}
Xvdba2 w1 vout z2 vout vout v3 rng rng_n vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vbn vbb vdd 0 vdba
Cwire_vout vout 0 60f
Cload vout 0 1p

.control
set wr_singlescale
let supply = @vdd[dc]

* Every operating point here needs gmin stepping, which costs seconds, so the runs are few: in
* each range a DC sweep for the tail current, an AC run driven at x1 and one driven at both z nodes.
foreach range 0 1
  alter @vrange[dc] = $range*supply

  * With 0.3 V across the pair the tail is fully steered, so half the z current swing is the tail.
  dc vx1 0.3 0.9 0.05
  let imax_$range = (i(vz1)[12] - i(vz1)[0])/2
  print imax_$range

  alter @vx1[acmag] = 1
  ac dec 10 10k 1g
  wrdata vdba_p_{$range}.dat i(vz1) i(vx1)
  alter @vx1[acmag] = 0

  * Driving z2 as well moves vout, whose only path back to w1 is the second cell's gate capacitance
  * into the first buffer's low output impedance.
  alter @vz1[acmag] = 1
  alter @vz2[acmag] = 1
  ac dec 10 10k 1g
  wrdata vdba_z_{$range}.dat i(vz1) i(vv2) v(w1) v(vout)
  alter @vz1[acmag] = 0
  alter @vz2[acmag] = 0
end

* GM AT THE 0.53 V COMMON-MODE TROUGH, LOW RANGE
* The second OTA's inputs swing in common mode with the signal, and its gm follows them.
alter @vrange[dc] = 0
alter @vx1[dc] = 0.53
alter @vn1[dc] = 0.53
alter @vx1[acmag] = 1
ac lin 2 1k 2k
wrdata vdba_cm.dat i(vz1) i(vx1)
.endc
.end
