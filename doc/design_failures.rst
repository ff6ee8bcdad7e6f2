Design failures
===============

Each failure below was met while the first cut was brought up. Figures are from the schematic, from ``signoff sim`` runs of the bench named, and the fixes stand in the circuits as committed.

Shared diode loads compressed the high-range gm
-----------------------------------------------
With the second pair sharing the first pair's diode loads, the ota bench gave 133 uA/V in the low range and 254 uA/V in the high range at tt, a ratio of 1.91 against the 2.00 that f0_ratio needs. The cause is the pairs' own output conductance on the diode node: both pairs load it in the high range, and the load's gm rises less than twice with twice the current. OTA B now has its own loads and mirrors, and the gm ratio is 1.999 at tt, ss_cold and ff_hot.

Z-node resistance too low for the gain budget
---------------------------------------------
The kit's NMOS output conductance barely falls with length (5.2, 4.2 and 3.4 uS at 9 uA for L of 1, 2 and 4 um), so the plain NMOS sink gave gm times the z-node resistance of about 27 against the budget of 50. The sink is now cascoded, with the cascode gate taken from a diode stacked on the mirror input, which also gives both bottom devices the same Vds. The ota bench gives 62 at ss_cold and 70 to 78 elsewhere.

Start-up injector leakage at ff_hot
-----------------------------------
A released injector of w=1u l=1u still carried 9.4 nA at ff_hot and 1.32 V, against the 10 nA project row, from subthreshold leakage at zero Vgs. It is now w=0.5u l=5u and carries 2.3 nA there.

The f0 window at the corners
----------------------------
The OTA's gm times R moved from 0.86 at ss_cold to 1.06 at ff_hot, because the input pair works in moderate inversion, where the beta multiplier holds gm R between its strong- and weak-inversion values, and because the pair sits on 0.2 V of body bias that the bias unit does not. With the passives' spread this left f0_low at 1.614 MHz at ss_cold. The pairs were lengthened (see below), which moved the spread of f0 from 1.75 to 1.70, and rppd was re-centred so that both ends keep about 5% of margin. The typical f0 is 2.28 MHz in place of the plan's 2.2 MHz design centre.

OTA HD3 at ss_cold
------------------
The first pair (w=5u l=1u, gm/Id near 14) gave -41.7 dB HD3 at 50 mV peak at ss_cold against the -45 dB budget. Three attempts were made on the ota bench at ss_cold:

- w=4u l=1u: -44.3 dB, pair Vgs 0.415 V.
- w=3u l=1u: -46.5 dB, but pair Vgs 0.44 V and tail Vds 0.16 V, which break the headroom rows.
- w=6u l=2u: -46.9 dB with pair Vgs 0.41 V, because the kit's threshold is lower at 2 um than at 1 um.

The third is in the design.

Power after the longer pairs
----------------------------
The stronger inversion level of the longer pairs needs more current for the same gm, and power_high rose to 1.23 mW against 1.2 mW. The bias core now runs at 0.8 of a pair current with a leg of 1.25 times the core current, and the buffer output stage went from 13 to 11 units. power_high is 1.09 mW.

Common-mode sensitivity of gm at ff_hot
---------------------------------------
With w=4.8u tails the OTA's gm fell by 5.1% at 0.53 V common mode at ff_hot, where the tails carry the most current, and thd_low came to -40.6 dB there, because the second OTA's common mode swings with the signal. The tails (and the vbn diode with them) are now w=9.6u, which brings the fall to 3.2% and thd_low at ff_hot to -44.4 dB.

Off tail leakage in the low range
---------------------------------
With the wider tails, the off tail of OTA B leaked enough at ff_hot to leave OTA B a weak-inversion gm of a few percent in the low range, and f0_ratio fell to 1.991 with q_low rising. OTA B's loads are now pulled to vdd in the low range, which turns its mirrors off, and the ratio is 2.000 at ff_hot.

Plate-driver output impedance at ss_cold
----------------------------------------
The first buffer gave 55 ohm at 4.6 MHz in the filter at ss_cold, because the constant-gm bias lowers the current in the cold and the output impedance of a Miller follower falls with the square of its current. The output stage was widened and the bias re-centred, and the stability bench gives 45.7 ohm there.

THD at ss_cold, run outside CI
------------------------------
``signoff sim signoff/nosvdba.toml thd --corner ss_cold`` gives -42.7 dB (HD2 -42.8 dB, HD3 -59.1 dB) at f0 = 1.69 MHz with 49.4 mV peak at vout. HD2 dominates. A transmission gate ten times wider gained only 0.6 dB, so most of it comes from the OTAs' gm following their common mode (2.3% lower at 0.53 V), which the second OTA's input swing of 56 mV peak turns into a second harmonic.

Corner closing
==============

The failures below were met while the rows were brought to the five locked corners. Figures are from the schematic, from ``signoff sim`` runs of the bench named on copies of the circuits as they stood at each step.

OTA gm followed its own supply
------------------------------
With the first cut's plain PMOS output mirrors (w=16u l=0.5u), an OTA fed from a bias cell on a fixed supply gained 4.3 to 6.1% of gm from 1.08 to 1.32 V at the five corners, because each output device's Vsd follows the supply while its diode sits at one Vsg. Longer mirrors were tried first on the ota bench at ss_cold and ff_hot: L = 1 um gave 4.1 and 3.0%, L = 2 um gave 2.9 and 2.2%, neither inside 1%. The mirrors are now wide-swing cascodes, which hold every mirror device at the same Vsd, and the NMOS mirror into z became a wide-swing cascode too so that its input node sits one Vgs above ground and leaves room for the PMOS cascode above it. The change is 0.6 to 0.8% at every corner (row ota_gm_supply).

Plain diodes for the cascode gates
----------------------------------
The first cascode gates came from a long PMOS diode and a long NMOS diode in strong inversion. Their Vov tracks neither the mirrors' saturation voltage nor temperature, and at ff_hot the diode-side PMOS cascode sat 250 mV inside triode while the NMOS cascodes lost up to 460 mV. Each gate now comes from a stack of a cascode replica over a long device in triode at the same current density, whose Vds follows the mirror's own. A first version with the cascode-bias sink left at its old width starved the stacks once the tails were widened, and the mirrors fell 40 to 130 mV into triode. The sink is now a quarter of one tail device.

Stronger-inversion PMOS mirrors
-------------------------------
PMOS mirrors of w=8u l=1u were tried for matching. Their saturation voltage (about 0.2 V) did not fit under the cascode, every mirror device sat 120 to 150 mV inside triode, and gm rose 6.7 to 12% with supply. The mirrors went back to weak inversion at w=32u l=0.5u (16 um2).

Tails out of saturation at the common-mode trough
-------------------------------------------------
At ss_hot the first cut's tails (w=9.6u l=2u, two per OTA) sat 35 mV below their own saturation voltage at the 0.53 V trough. Wider tails lower the saturation voltage and a longer pair lowers its threshold. On the ota bench at ss_hot, with two tails of w=38.4u l=2u, the margin was -35 mV for a w=6u l=2u pair, -20 mV for w=9u l=3u and +11 mV for w=10u l=3u. A w=12u l=3u pair gave +37 mV but an HD3 of -43.8 dB at ss_cold. The pair was then w=10u l=3u. The final pair has the same size in two fingers, on self-cascode tails (see below), and keeps 9.6 mV at ss_hot on the drawn cell (whole run), on the bench's old figure, read from ground (see Tail margin read from ground).

Buffers starved by the sparser tails
------------------------------------
The wider tails moved the vbn diode to the same lower current density, and the buffers, whose tail and sink devices mirror vbn, fell to a quarter of their current: power_high read 0.53 mW and the plate drivers' output impedance 190 to 310 ohm. The bias cell now has a second output leg, vbb, at the first cut's density, and the buffers sit on it.

HD2 from the tail
-----------------
After the cascodes, thd at ss_cold was -40.5 dB, almost all HD2, while the OTA's own HD2 at 50 mV peak was below -66 dB. The gm still fell 3.0% at the 0.53 V common mode. Tying the pairs' bulk to their source in simulation changed neither figure, so body effect is not the cause. The tail current itself fell 4.9% over the 70 mV trough, from the kit's high NMOS output conductance, and the second OTA's common mode swings with the signal. A cascode on the tail does not fit above the trough. The attempts, each on the thd and ota benches at ss_cold:

- Tails of L = 4 um (w=76.8u), on the schematic: the gm fall went from 3.0 to 2.5% and thd from -40.5 to -41.8 dB.
- Self-cascode tails, a w=76.8u l=1u device over each long one, on the schematic: 1.8% and -42.9 dB. A top device of twice the width gave 1.4% and the same -42.9 dB. On the drawn cell this gave -41.15 dB, and 5 of 80 mismatch samples at ss_cold and ss_hot above -40 dB (-39.18 dB worst).
- Ideal current sources for the tails of OTA A, as a diagnostic only: -54.1 dB, HD2 -62.9 dB. The tail still sets the HD2.
- The top device's length, with the drawn cell's wiring loads added to the schematic: l=0.5u gave -38.8 dB (w=38.4u) and -38.4 dB (w=19.2u), l=1.5u -42.5 dB, l=2u -43.0 dB, and w=153.6u l=2u -42.4 dB.

The tails are now w=76.8u l=2u over w=76.8u l=4u. On the drawn cell thd_low is -42.10 dB worst (ss_cold) and thd_mismatch -40.28 dB worst over 80 samples (ss_cold, whole run with the hand-instanced decoder), so both were met, with 0.28 dB of margin under mismatch. The draw changed with the synthesised decoder (see THD under mismatch with the new draw). The longer top device costs trough margin, which is 9.6 mV at ss_hot, on the bench's old figure, read from ground (see Tail margin read from ground).

Buffer phase margin with the full Z-node allowance
--------------------------------------------------
With 0.35 pF on each Z node, pm_w2 was 48.6 deg at ff_cold. A compensation capacitor of w=16u gave 59 deg but 53 ohm at 4.6 MHz from the plate drivers at ss_hot, and w=12u gave 36 deg. A longer zero resistor (l=24u) lost up to 50 deg. The buffer now has w=14.5u and a zero resistor of l=10u. The stability bench on the final schematic with 0.35 pF on both Z nodes, run at the five corners outside CI, gives 54.2 deg worst (pm_w2, ff_cold), and on the drawn cell pm_w2 is 49.7 deg worst (ff_cold, whole run), against the 45 deg row.

Bias core followed the supply
-----------------------------
The first cut's beta multiplier (K = 4, plain mirrors) raised its core current by 12.3% from 1.08 to 1.32 V at ss_cold. The core's PMOS mirror now has low-voltage cascodes, the sixteen units of K = 16 sit under a cascode whose gate is driven by a one-device gain boost, and both output legs are cascoded. A plain cascode over the units still let 8 mV of the supply range reach their drains (0.28% of current). On the bias bench the tail current moves 0.03 to 0.05% from 1.08 to 1.32 V at the five corners, and the band-pass f0 moves 0.57 to 0.86% (supply bench, whole run). With the cascodes, the cascode bias is still off when the injector first fires, so a small kick device charges n1 through a switch gated with the injector.

Bias cell mismatch
------------------
The bias cell's own share of the tail current's sigma was budgeted at 0.7% (row bias_mismatch, 40 samples at tt). Four attempts were made on the bias bench:

- K = 16 with the unit at 0.8 of a w=6u l=2u pair and rppd of w=1u l=49u: 1.33%.
- rppd of w=2u l=98u: 1.30%.
- The unit at 8/9 of the pair with a 9:8 leg: 1.26%, but 44.6 uA at tt and the ff_hot core near 18.6 uA, so it was not kept.
- The unit a copy of the final w=10u l=3u pair and the vbn diode a copy of one self-cascode tail: 0.88%, and 0.82% with the final tails (whole run).

Rerun with the kit's per-device mismatch switch, the unit diode XM1 alone gave about 0.9% of the 1.1% core share in the second attempt. Its area is tied to the core current by the density rule, and that current is capped by the 20 uA window and the bias cell's power. The row stays pending: 0.82% in that whole run, 0.79% with the drawn bias cell, and 0.84% since the filter simulates the extracted cells folded (CI time of the whole filter), whose fingers share one draw of their width and length errors. The f0 rows over 40 samples at ss_hot and ff_cold, which carry the whole mismatch budget, are met.

The drawn pair's narrow fingers
-------------------------------
The first drawn cell split each w=10u single-finger pair device into two halves of 5 um for the common centroid. On the extracted cell the pair Vgs at ss_hot read 0.41 V against 0.395 V on the schematic, because the kit's threshold rises on narrow fingers, and the tail margin at the trough fell from -1 to -16 mV. The schematic now has the drawn fingers (w=10u ng=2), and the bias unit is an exact copy of one pair device, fingers included.

Excess phase on the drawn cell
------------------------------
The first extracted cell gave gain_high of 1.56 dB at tt against the 1.5 dB row. Its wiring put about 100 fF on each mirror gate node, and the OTA's lag at 4.9 MHz in the high range rose from 3.5 deg on the schematic to 4.4 deg, with the buffer adding 2.6 deg. Centring f0 does not help, because the mirror poles move with the current. Three mirror sets were tried on the bandpass bench at ff_cold, with the extracted wiring loads added to the schematic:

- PMOS w=16u l=0.5u and NMOS w=8u l=1u: gain_high 1.55 dB.
- PMOS w=16u l=0.35u and NMOS w=8u l=0.5u: 1.19 dB, but gm moved 1.0 to 1.1% with supply.
- PMOS w=24u l=0.4u and NMOS w=8u l=0.5u: 1.31 dB, with gm within 0.94% over supply.

The third is in the design. Under 40 samples at tt the f0 sigma was the same (1.3%) with the large and the small mirrors, so the mirrors do not dominate the mismatch budget. On the drawn cell gain_high is 1.32 dB worst (ff_cold, whole run).

Linearity after centring
------------------------
Centring f0 lowers every current, and the pairs' HD3 follows their overdrive. With the self-cascode tails and f0 near its centre, the ota bench gave at ss_cold and ss_hot, for pairs of L = 3 um with two fingers: w=8u -47.3 dB HD3 and a trough margin of -14 mV, w=9u -46.1 dB and +3 mV, w=10u -45.0 dB and +18 mV, w=11u -44.5 dB and +26 mV. The pair is w=10u. With the final tails it meets both rows on the drawn cell (HD3 -45.3 dB, margin 9.6 mV, whole run), on the bench's old figure, read from ground (see Tail margin read from ground).

Buffer bench window
-------------------
The buffer bench first read its distortion from 2 us after the supply ramp. With the cascoded bias, which settles to 1% in 1.9 us at ss_cold, that window gave HD2 of -45 dB and a wrong supply current. The window now starts at 10 us.

Model and decoder
=================

The failures below were met while the Verilog-A model and the synthesised decoder were brought in. Figures are from ``signoff sim`` runs of the bench named, at tt, with both VDBAs extracted.

Model without the lags
----------------------
The first model held only gm, the z-node conductance and capacitances, a and the driver. It read f0 2.3% low in the low range and 4.0% low in the high range against the transistors, because the lag of the OTA's mirrors and of the second buffer sits in the damping path and raises f0. The vdba block deck now reads the mirror pole from the phase of the z current and a pole pair for each buffer in its own load, and the model is within 0.06% in both ranges at every corner (model bench).

Model THD without common-mode gm
--------------------------------
With the tanh limit alone the model gave THD of -52.8 dB at 100 mVpp at f0 at tt, against -43.1 dB from the thd bench on the transistors (whole run of commit 8ab1130), because the transistors' distortion is mostly HD2 from the second OTA, whose gm follows its input common mode. The vdba block deck now also reads gm with both inputs at 0.53 V, and the model scales its z current by 1 + kcm times the input common mode's distance from vcm (kcm is 0.18 per volt at tt). The model then reads -47.4 dB at tt and -45.4 dB at ss_cold, still 3 to 4 dB below the transistors (-43.1 and -42.1 dB), so part of the HD2 is not in the static gm dependence, and the THD records against amplitude are upper estimates of the 1% point.

Mode-change kick with the synthesised decoder
---------------------------------------------
The hand-instanced decoder made each select and its complement from gates in parallel (and2 beside nand2), so the two gates of every transmission gate switched together and their channel charge largely cancelled. Synthesis makes each complement with an inverter on the true select, about 1 ns later into 0.37 pF, and the peak kick on vin through its 1 kohm source rose from 58.6 mV to 102.7 mV at tt (kick bench). No fix was taken, because the filter simulates the synthesised netlist and the mode pins are static. The kick rows of the datasheet hold the figure at every corner.

THD under mismatch with the new draw
------------------------------------
The synthesised decoder has other cells than the hand-instanced one, and it is instanced ahead of the analog blocks, so every mismatch sample draws different values for the VDBAs. With the new draw, thd_mismatch gave -39.80 dB in sample 17 of 40 at ss_cold, against -40 dB, where the draw before had given -40.28 dB worst (whole run of commit 8ab1130). The other 79 samples at ss_cold and ss_hot lie from -45.68 to -40.08 dB. The miss is HD2 (-39.9 dB in that sample, HD3 -54.9 dB). Four runs were made on it at ss_cold, nominal, and the samples of the whole run were compared:

- The thd bench at 1.08, 1.2 and 1.32 V gave HD2 of -42.3, -42.1 and -42.0 dB, so it does not come from headroom.
- The second harmonic read at the inner nodes was -46.4 dB at z1 and -42.4 dB at z2 against their fundamentals, so it comes mostly from the second OTA, whose inputs carry the larger common-mode swing.
- With the schematic vdba in place of the extracted cell the bench gave HD2 of -44.1 dB, so the drawn cell's wiring adds about 1.8 dB.
- On the schematic, 150 fF and 400 fF added from each OTA A tail node (sa) to ground raised HD2 from -44.1 to -43.6 and -42.4 dB. The common-mode swing drives current into the tail node's capacitance, which the pair takes from its own current at f0, so the pair's gm moves with the signal. The extracted cell of that run carries about 110 fF of wiring capacitance on each tail node, couplings included.
- Over the 40 samples of that run, HD2 at ss_cold and at ss_hot correlate at 0.98, and with the output offset of the same samples at tt at only -0.40, so the spread follows the draw but not mainly through the output's DC level. The pairs (60 um2 a device) and tails are too large for their own offsets to explain a 2 dB spread, and which devices set it was not found.

A fix has to take capacitance off the tail node (shorter sa wiring in the drawn cell, or fewer and longer tail fingers) while the tail keeps its saturation margin at the trough, and the pair width, which sets that margin, is bounded by the OTA's HD3 row (Linearity after centring). No change was made in this step, and the row stands in signoff/pending with its figure.

Sign-off
========

The failures below were met while the design was brought to sign-off. Figures are from ``signoff sim`` runs of the bench named, with both VDBAs and the bias cell extracted unless the note says schematic.

Tail margin read from ground
----------------------------
The ota bench subtracted the saturation voltage of the tail's top device, which the model refers to that device's own source, from v(sa), which is referred to ground. The bottom device of the self-cascode takes 29 to 51 mV, so that much of the figure was not margin. The bench now reads the top device's own Vds from the cell's labelled nets sa and mta1, and its vdss from a copy of the device held at the same terminal voltages. At the 0.53 V trough the corrected margin is -33.3 mV at ss_hot, +2.7 mV at ff_hot, +13.8 mV at ss_cold, +23.0 mV at tt and +60.4 mV at ff_cold, where the old figure read +9.6 to +95.9 mV. At the ss_bcs crossing (85 C, 1.08 V) it is -62.9 mV.

Tail margin at the hot corners
------------------------------
At 85 C the top device runs in weak inversion, where its saturation voltage is about 4.5 UT (0.138 V at ss_hot) whatever its width, and the bottom device needs 25 to 45 mV below it to give the tail its output resistance. The trough therefore needs v(sa) of about 0.17 to 0.18 V, which means a pair Vgs of at most 0.35 to 0.36 V at ss_hot, against 0.395 V. The pair's inversion level is fixed by its HD3 at ss_cold (row ota_hd3), so only its threshold can move. Each attempt was run on the ota bench on the schematic at ss_hot, ss_cold, ff_hot and the ss_bcs crossing, with the bias cell's tail copy changed to match:

- Longer pairs at the same W/L, with wider fingers, since the kit's threshold falls with length and with finger width. A w=13.3u l=4u pair gave -22.5 mV at ss_hot and a w=20u l=6u pair -5.5 mV, but the larger gate area loads z2 and vout: on the thd and stability benches the w=20u pair gave pm_w2 and pm_drive3 of 41 deg at ff_cold and THD 1.4 dB worse at ss_cold. The w=13.3u pair gave pm_w2 of 50.0 deg on the schematic, which leaves the drawn cell at the 45 deg row.
- A wider bottom device (w=153.6u l=4u under w=76.8u l=2u), which lowers its drop from 43 to 25 mV: -15.1 mV at ss_hot, but the gm change at the ss_cold trough went from -1.5% to -2.1% and the OTA's HD2 from -67 to -54 dB.
- A short top device (l=1u) over the wider bottom, with the w=13.3u l=4u pair: +0.2 mV at ss_hot and -28.7 mV at ss_bcs, with gm falling 2.75% at the ss_cold trough and the pair's larger gate area.
- A single-device tail (w=76.8u l=4u): +1.2 mV at ss_hot and -28.5 mV at ss_bcs, but the gm change at the trough doubled and the OTA's HD2 rose to -48 dB, past its -50 dB row.
- Pairs with their bulk on their source, which would need an isolated p-well under them: -16.6 mV at ss_hot, and the well's junction capacitance would sit on the tail node.

No attempt keeps the row and the linearity and stability rows together, so the pair and tail are unchanged and ota_tail_margin stands in signoff/pending with its records. The ss_bcs crossing, 30 mV further out, stays listed with the crossing runs.

OTA HD3 margin
--------------
The OTA's HD3 is -45.28 dB at ss_cold against the -45 dB row, which is 0.28 dB of margin and not the 0.5 dB aimed for. A narrower or longer pair buys it (w=9.6u l=3u gives -45.70 dB, w=10u l=3.2u -45.92 dB on the schematic) but raises the pair's Vgs by 6 to 7 mV, which takes the tail margin at ff_hot from +2.7 to -4.1 and -6.4 mV. A longer pair at a slightly lower W/L (w=11.6u l=3.6u) gave -45.55 dB and kept every corner's margin (+2.0 mV at ff_hot, -31.2 mV at ss_hot), but its larger gate area raised gain_high at ff_cold from 1.29 to 1.44 dB against the 1.5 dB row and took pm_w2 from 50.1 to 48.0 deg (thd, stability and bandpass benches on the extracted cells). The pair is kept.

Distortion through the tail gate line
-------------------------------------
vbn is the gate line of every running tail of both VDBAs. The second VDBA's tail node follows its input common mode (49 mV peak at f0), and reaches vbn through the tail devices' drain-gate capacitance and the cell's wiring (39.9 fF from sa to vbn in the extraction). The tails run in weak inversion, so the 0.3 to 0.5 mV that this leaves on vbn moves every tail current by about 1%, and the second OTA turns that into HD2 at vout. Added to the schematic one net at a time, the sa-vbn coupling alone cost 1.0 dB of HD2 at ss_cold and 0.7 dB at ss_hot, the most of any net. The attempts, on the thd bench:

- A filtered gate line for the top devices (1 Mohm and 2 pF from vbn, schematic): THD fell from -43.8 to -41.6 dB at ss_cold, because the small filtered node moved more than vbn did.
- A PMOS gate capacitor of 40 pF on vbn: THD -43.66 dB at ss_cold and -45.17 dB at ss_hot, from -42.11 and -43.70, but its gate leakage (0.3 uA at ff_hot) raised f0 by 2% at ff_hot and ff_cold.
- An NMOS gate capacitor, whose leakage leaves vbn: 40 pF of gate area gave -43.40 and -44.97 dB and left f0 unchanged, and 80 pF of gate area gave -44.04 and -45.47 dB.

The bias cell now carries the NMOS capacitor (XCD, w=640u l=10u, 80 pF of gate area but 55.3 to 58.5 pF at vbn's own level over the five corners, from the bias bench's vbn_decoupling_pf), drawn as four rows of two eight-finger parts. With it, 40 samples at ss_cold and 40 at ss_hot gave -41.68 dB worst (ss_cold, sample 17) against -39.80 dB before. The drawn vdba then moved its tail node's strap and tracks away from the tail gate line and OTA A's n-side mirror tracks beside quiet nets, which took the sa-vbn coupling from 39.9 to 11.9 fF and HD2 0.5 dB lower at ss_cold and ss_hot. In the whole run of commit 56bc78c thd_low is -44.50 dB worst (ss_cold) and thd_mismatch -41.73 dB worst (ss_cold, sample 40), so every sample is at or below -41 dB.

Bias probes by instance name
----------------------------
The bias, start-up and ota benches read the rppd current, the injector current and each bias device's saturation margin by instance name, which the extraction renumbers. The drawn bias cell now labels its inner nets, and the benches read each device through a copy held at the cell's own node voltages, with its own mismatch off, on a supply copy so that the bias cell's supply current is still its own.

Digitally tuned range
=====================

The failures below were met while the six-bit capacitor trim was added. Figures are from ``signoff sim`` runs of the bench named, on the schematic cell where the note says so and on the extracted cells otherwise.

Open-plate keepers that could not hold
---------------------------------------
An open plate's bottom node floats to 0.70 V (ss_cold) to 0.96 V (ff_hot, ss_hot) on the switch junctions' leakage, in an operating point of the 32-unit plate with its switch alone. Two back-to-back diode-connected devices, the usual pseudo-resistor, held it no better: 0.70 to 0.81 V with PMOS and 0.61 to 0.70 V with NMOS, because the subthreshold current at zero Vgs, under 0.6 V of body bias, is no larger than the junction leakage. A long PMOS in triode with its gate on vss (w=0.15u l=50u, 12 to 26 Mohm) held the node within 2.7 mV, but its 7.5 um2 of gate would have put about 55 fF on each open bottom node and as much again on cb, which the Z-node allowance at code 0 cannot carry. Each keeper is now a w=0.15u l=2u PMOS in weak inversion whose gate comes from a replica diode on cb, fed from the tail line, so its conductance follows the replica current and its gate is a few fF.

Keeper loss at the fast corners
-------------------------------
With the replica ten keepers wide and its sink w=0.15u l=10u, the six open keepers put 1.5 uS (ff_hot) and 2.0 uS (ff_cold) on z at code 0 (schematic, z driven with cb held), against the 0.7 uS that keeps the loss at 0.5% of the low-range gm. The replica is now sixty keepers wide and its sink l=20u, which gives 20 nS (ss_cold) to 425 nS (ff_cold), while the largest open plate stays within 19 mV of cb at ss_hot.

Trim search on the phase at the target
--------------------------------------
The first trim bench kept a bit when the band-pass phase at 2.3 MHz was positive, as it is below f0 in the ideal filter. The excess lag of the mirrors and buffers moves the zero of the phase about 4% below f0, and at tt the search stopped at code 23, where f0 is 2.41 MHz. The comparison is now on the magnitude, which is symmetric about f0 on a log scale: the search took code 27 and f0 2.306 MHz (schematic).

Trim search time on the extracted cells
---------------------------------------
Every operating point of the filter with both extracted VDBAs, the routed decoder and the trim takes about 8 s, in dynamic gmin stepping, while a 200-point sweep adds under a second. A binary search of six AC runs in each range, with the trim at test run first, took about 8 minutes a corner. The search now reads f0 at codes 0 and 63 from their -3 dB points and takes the code where 1/f0, which is linear in the code for equal units, meets the target. The codes on either side are swept as well, and they must bracket the target. A corner now takes 2 to 4 minutes.

f0 at code 32 on the extracted cell
-----------------------------------
With the fixed part at 6.67 pF (33.28 um plates) the extracted filter gave 2.154 MHz at tt, 1.4% under the untrimmed filter's 2.1845 MHz, from the fringe of the z sheet to the units' bottom plates and the wiring of the open plates' bottom nodes, about 0.14 pF on z that the schematic does not carry. The fixed part is now four 32.92 um plates (6.52 pF), and the extracted filter gives 2.1846 MHz at tt, 1.7284 at ss_hot and 2.7551 at ff_cold (bandpass bench), as before the trim.

CI time of the whole filter
---------------------------
With the trim the whole run of commit bda6a5b took 43.5 minutes and 269 CPU-minutes on 8 cores, over the 30 minutes and 200 CPU-minutes that CI has, and about 2.2 hours on 2 cores. Every operating point of the whole filter took 6 to 8 s in dynamic gmin stepping, and a bandpass run with its three operating points 26.5 s at tt. Three cheaper operating points were tried on that run (bandpass bench at tt, ss_cold and four mismatch samples at each corner):

- Source stepping alone (noopiter gminsteps=0): 471 iterations against 1151 at tt, but the operating point failed at ss_cold and at all four of its samples. gminsteps=10 had failed the THD bench's operating point at ss_cold before.
- Nodesets of every node from the tt operating point: 5 iterations at tt, but dynamic gmin stepping again at ss_cold, with the digital nodes set to the corner's supply as well. The decoder's and the cells' inner nodes both had to be set.
- A larger gmin step (gminfactor 100 and 1000): more iterations, not fewer.

Magic writes every finger and every unit plate as a device of its own: 640 transistors and 68 unit plates in one extracted VDBA and the bias cell, where the schematics hold the same devices as 303 calls with their fingers in ng. The filter now simulates Magic's extraction with each set of identical parallel fingers (the same four nets, sizes, diffusion areas and perimeters) and of unit plates on the same nets folded into one instance with m (make folded, tools/fold_fingers.py): 173 transistors and 8 plates, and signoff matches the folded netlist against the schematic and Magic's wiring. Run by ngspice alone on the deck that signoff wrote at tt, the bandpass run fell from 26.5 to 10.5 s, with the same offset to 1 uV and f0, Q and peak gain within 0.01%. The kit draws a transistor's threshold and mobility mismatch with the sigma of its whole area, m included, so a folded set keeps the statistics of its fingers; its width and length errors (4 nm and 2 nm) are drawn once for the set instead of for each finger, which is pessimistic, most for the l=0.5u devices of the bias cell. The new draw gives bias_mismatch 0.84% where Magic's netlist gave 0.79%, and f0_ratio_mismatch 1.937 worst (ff_cold, sample 40) where its worst was 2.051 (ff_cold, sample 14); both rows of 40 samples keep their verdicts. signoff run of signoff/nosvdba.toml on the folded cells took 16.7 minutes and 108 CPU-minutes on 8 cores, against 41 minutes before.

The cascade
===========

The failures below were met while the biquad was split into a section and the fourth-order cascade was built from two sections on one bias and one decoder. Figures are from ``signoff sim`` runs of the bench named at the five locked corners without mismatch, with both VDBAs and the bias extracted, on the commits named.

Peak gain of a section in series
--------------------------------
Two sections of the signed-off biquad in series (cascade bandpass bench on commit ddfc21e) peaked at +0.19 to +0.68 dB in the low range and +1.34 to +2.33 dB in the high range (ff_cold), over the cascade's 1.5 dB, because each section's Q was 1.04 to 1.07 and 1.12 to 1.18 from the lag of the mirror poles and buffers. The cure is lead in the damping loop, a resistance in series with a driven plate. The attempts, each recorded under doc/attempts with its figures:

- Ideal resistors of 150 and 300 ohm on both plates: either plate lowers the peak by the same amount per ohm, and 100 to 300 ohm a plate keeps both ranges within 0.55 dB at every corner.
- A resistance on C2's plate lets vout reach z2 through the second OTA's N input above f0, and costs the second VDBA's buffer 3.6 deg at 138 ohm, where pm_w2 has 4.3 deg of margin at ff_cold.
- An always-on transmission gate on each plate: its resistance near threshold at the slow corners took their peak to -1.9 dB and THD 3 dB worse.
- A triode PMOS on each plate (gate at vss, well on the driven plate): peaks within 0.40 dB, but pm_w2 44.84 deg at ff_cold and 44.15 deg at code 63. A split between the plates missed in the same way (44.77 deg at code 63).

One PMOS of w=46u l=0.3u on C1's plate alone (XML2 in circuits/section.sp, 276 to 485 ohm over the corners) is in the design. Each section's peak is -0.37 to +0.36 dB in both ranges at every corner, Q is 0.99 to 1.07, pm_w2 is 48.6 deg worst (ff_cold, code 63) and THD at ss_cold improved from -44.4 to -46.0 dB (bandpass, stability and thd benches on commit 60af5e6). The range ratio rose by about 0.01, to 2.018 to 2.024.

The first section's buffer in notch
-----------------------------------
In the cascade the first section's output buffer drives the second section's closed input gates, two of them in notch, and its first VDBA's input. The cascade stability bench on commit 06c994f gave 39.6 deg at ff_cold and 41.3 deg at ff_hot in notch, against 45 deg, and 47.1 to 66.4 deg in the other modes. An always-on gate of w=4u l=1u between the sections took every mode to 65 deg or more at every corner, but it reaches several kohm at ss_cold, where its pole with the second section's input took the high-pass band at ten times f0 to -2.33 dB against the 1.5 dB row (modes bench on commit 49d0c21). Shorter gates were worse (-4.53 dB at w=2u l=0.3u), because their threshold is higher. A 1 kohm rppd resistor (XRI in circuits/nosvdba4.sp) is in the design: the buffer keeps 64.4 deg or more in every mode at every corner and the high-pass band is -0.82 to -0.93 dB (commit 3033e8c). Its pole lies outside the second section's loops, so the cascade's peak did not move.

Linearity of a section
----------------------
The cascade adds the first section's HD2, passed by the second section's band-pass at 2 f0, to the second section's own, so each section aims for -46 dB THD nominal at every corner. The signed-off biquad gave -44.4 dB at ss_cold and the cascade -40.9 dB there (thd benches on commit ddfc21e). The attempts on vbn and vbb, recorded under doc/attempts:

- More gate capacitance on vbn gives less and less: an ideal 1 uF there gives -45.4 dB for the biquad and -42.5 dB for the cascade.
- At equal area a gate of l=10u gives the most capacitance at vbn's level.
- A filtered vbn of its own for each section is worse than one shared vbn with the same capacitance, because both sections couple into it in the same phase.
- vbb carries no measurable part of the HD2.
- Feeding the second OTA's input common mode forward into vbn reached -49.2 to -54.9 dB for the biquad, but it adds about 15 uA, 180 fF on w1 and vout and a new path from the supply into vbn, so it was not taken up.

Each section now carries its own copy of the bias cell's vbn capacitor (XCD in circuits/section.sp), and with C1's plate lead (above) the biquad gives -45.93 dB at ss_cold and -48.9 to -49.8 dB at the other corners, the first section in the cascade -46.03 dB at ss_cold, and the cascade -43.59 dB at ss_cold (thd benches on commit 6d75ac7). The biquad stays 0.07 dB short of the aim at ss_cold, which signoff/pending lists. Over 40 samples at ss_cold and ss_hot the biquad's worst is -43.69 dB.

Faster select edges
-------------------
With the decoder timed for the cascade's 0.8 pF a select line, the flow put sg13g2_buf_4 on each select output, and the select edges at ss_cold fell from 0.77 to 0.39 ns. The biquad's kick into vin rose with them, from 166.2 to 218.1 mV at ff_cold against the 250 mV row (kick bench, commit 7821206), because each gate pair's two edges still come one inverter apart and the faster edges couple more charge into vin. The row is met, and no change was made.

A drawn cell inside a library cell
----------------------------------
With circuits/section.sp listed as a library cell, signoff wrote the section's schematic with the VDBA's schematic inside it, and the bandpass bench at tt simulated the schematic VDBA (gain_high 0.73 dB against 0.96 dB extracted). signoff substitutes an extracted cell only where a deck instances it, and it walks the decks' own files for that, not the library's. The section is therefore not a library cell: both tops include circuits/section.sp, so the deck holds the section and every VDBA inside it is the extracted cell.

The sections' tracking under mismatch
-------------------------------------
make records on commit efd5f10 reads the second section's f0 from vout over mid against the first section's, over 40 samples at tt, ss_hot and ff_cold, with a bound of 3% taken from the biquad's range-ratio spread. The spread is 1.7 to 2.1% (one sigma) in the low range and 1.1 to 1.5% in the high range, and 11 and 5 of 120 samples miss (-6.96% worst, ff_cold sample 20). The two ranges of one section share their mirrors, and two sections do not, so their detuning is wider than the range ratio's. The cascade's peak, bandwidth and attenuation held over the same samples (-0.78 to +0.77 dB, 61.6 to 66.7%, 22.9 dB or more), so no change was made, and the miss stands in signoff/pending.
