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

* TRIM WORD FROM KIT CELLS, DEFAULT CODE 32
* Each bit's line and its complement come from a buffer and an inverter on the source Vcode<k>, as the
* decoder drives them in the filter. Both cells share the lines, as they do there.
Vcode5 code5 0 {vdd}
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Xt5 t5 code5 vdd 0 sg13g2_buf_1
Xt4 t4 code4 vdd 0 sg13g2_buf_1
Xt3 t3 code3 vdd 0 sg13g2_buf_1
Xt2 t2 code2 vdd 0 sg13g2_buf_1
Xt1 t1 code1 vdd 0 sg13g2_buf_1
Xt0 t0 code0 vdd 0 sg13g2_buf_1
Xt5_n t5_n code5 vdd 0 sg13g2_inv_1
Xt4_n t4_n code4 vdd 0 sg13g2_inv_1
Xt3_n t3_n code3 vdd 0 sg13g2_inv_1
Xt2_n t2_n code2 vdd 0 sg13g2_inv_1
Xt1_n t1_n code1 vdd 0 sg13g2_inv_1
Xt0_n t0_n code0 vdd 0 sg13g2_inv_1

* BOTH VDBAS WITH THEIR Z NODES HELD
* The cells are wired as in the filter, except that the first one's N input has a source of its
* own. The z currents are read through the sources that hold them.
Vx1 x1 0 dc {vcm} ac 0
Vn1 n1 0 {vcm}
Vz1 z1 0 dc {vcm} ac 0
Vv2 v2 0 {vcm}
Xvdba1 x1 n1 z1 w1 w1 v2 rng rng_n t5 t4 t3 t2 t1 t0 t5_n t4_n t3_n t2_n t1_n t0_n vbn vbb vdd 0 vdba
Cwire_w1 w1 0 50f

Vz2 z2 0 dc {vcm} ac 0
Vv3 v3 0 {vcm}
Xvdba2 w1 vout z2 vout vout v3 rng rng_n t5 t4 t3 t2 t1 t0 t5_n t4_n t3_n t2_n t1_n t0_n vbn vbb vdd 0 vdba
Cwire_vout vout 0 60f
Cload vout 0 1p

.control
set wr_singlescale
let supply = @vdd[dc]

* Every operating point here needs gmin stepping, which costs seconds, so the runs are few: in
* each range a DC sweep for the tail current, an AC run driven at x1 and one driven at both z nodes,
* all at code 32, and in the low range two more runs driven at z, at codes 0 and 63.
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

* TRIM ARRAY, LOW RANGE
* With z driven and cb held, the cb source carries the plates switched onto cb and the keepers' loss
* of the open groups, and the z source besides that the open groups' bottom nodes in series with
* their plates. Codes 0 and 63 with the run at 32 above give the fixed part, the unit, the switches'
* Ron C, the open groups' bottom capacitance a unit and a group, and their keepers.
alter @vrange[dc] = 0
alter @vz1[acmag] = 1
alter @vz2[acmag] = 1
foreach code 0 63
  foreach k 0 1 2 3 4 5
    let level = (floor($code/2^$k) - 2*floor($code/2^($k + 1)))*supply
    alter vcode$k dc = $&level
  end
  ac dec 10 10k 1g
  wrdata vdba_trim_{$code}.dat i(vz1) i(vv2)
end
alter @vz1[acmag] = 0
alter @vz2[acmag] = 0
alter vcode5 dc = $&supply
foreach k 0 1 2 3 4
  alter vcode$k dc = 0
end

* GM AT THE 0.53 V COMMON-MODE TROUGH, LOW RANGE
* The second OTA's inputs swing in common mode with the signal, and its gm follows them.
alter @vx1[dc] = 0.53
alter @vn1[dc] = 0.53
alter @vx1[acmag] = 1
ac lin 2 1k 2k
wrdata vdba_cm.dat i(vz1) i(vx1)
.endc
.end
