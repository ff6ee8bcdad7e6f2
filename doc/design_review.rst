Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete cases through it by hand (findings 1 to 7). The first whole filter was then simulated at the locked corners and at the crossings, and the revised plan was reviewed again against its figures (findings 8 to 15). The built design, with the drawn VDBA, the model and the decoder's flow, was then rerun and probed at the corners and crossings (findings 16 to 21). Trials of the plan's next steps, a six-bit capacitor trim and a fourth-order cascade, and a review of the signed-off biquad found findings 22 to 34, of which those that bear on the trim, the cascade and the signed-off design are kept here (22, 23 and 25 to 34). The table keeps each finding with the fix that was taken and the test or run that covers it. Unless a row says otherwise, the figures of findings 1 to 21 are from the whole runs that closed them (the last on commit 56bc78c) and those of findings 22 to 34 from the whole run of commit bda6a5b, except that the buffer margins of finding 22 and the figures of findings 23, 28, 32 and 33 are from the whole run of commit ed64e4d recorded in the README, with the cascade's section, with both VDBAs and the bias simulated from their extracted drawn cells and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 36 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - ss_cold, band-pass, 100 mVpp at f0. The second OTA's inputs carry a 56 mV peak common mode, so a tail budgeted at 0.12 V leaves saturation at the trough and gives HD2 near -34 dB.
     - blocks thd_low
     - Headroom budgeted at 0.53 V common mode. The pairs are w=10u l=3u in two fingers on wide self-cascode tails. At ss_cold the tail keeps 0.207 V at rest and the pair Vgs is 0.393 V. Met.
     - ota rows ota_tail_vds, ota_pair_vgs (ss_cold), ota_tail_margin, ota_gm_trough (every corner); thd_low
   * - 2
     - ss_cold, band-pass. A minimum-length transmission gate ahead of drive2 swings from 1.7 to 23 kohm over 100 mVpp and adds about -40 dB HD2.
     - blocks thd_low
     - Long-channel gates (w=32u l=1u, 8 um fingers), 0.757 kohm worst from 0.55 to 0.65 V at ss_cold. Met.
     - switch row switch_ron; thd_low
   * - 3
     - ss_cold. The OTA's HD3 from the real gm/Id is -37 to -41 dB, not the square-law -45 dB.
     - degrades the thd_low margin
     - Longer pairs at a lower threshold. OTA HD3 is -45.3 dB worst (ss_cold) and HD2 -67.0 dB. Met, with 0.3 dB of margin on HD3.
     - ota rows ota_hd3, ota_hd2 at every corner; thd_low
   * - 4
     - tt, high range. A buffer driving vout at 150 MHz needs 200 uA for 60 deg, and the OTAs need 90 uA each.
     - risk to pm_w2, power margin
     - One two-stage Miller buffer serves all four places, 200 MHz closed loop and 65.1 deg in 1.2 pF at tt. The worst margin in the filter is 50.1 deg (pm_w2, ff_cold). Power is 1.091 mW. Met.
     - stability rows pm_w1, pm_w2, pm_drive2, pm_drive3; buffer rows; power_high
   * - 5
     - Any corner. The plate drivers' inductive output impedance lowers the range ratio by 2.2% at 100 ohm.
     - degrades the f0_ratio margin
     - Drivers under 50 ohm at 4.6 MHz, 43.0 ohm worst (ss_hot). Met.
     - stability rows drive2_zout, drive3_zout; f0_ratio, f0_ratio_mismatch
   * - 6
     - ff_hot. A start-up sensing at a logic level never releases, and rows read from the supply pass a dead core.
     - a start-up row that can pass a broken start-up
     - The sense device watches the core gate n1 against a weak pull-up, and the rows read the rppd branch current. The injector carries 2.66 nA worst after 20 us, and the core 9.3 to 16.8 uA. Met.
     - startup rows at both supply ends; planted fault dead_startup
   * - 7
     - Worst corner, band-pass peak gain. The Z1 divider and finite OTA output resistance bring the worst case near -1.2 dB.
     - degrades the gain margin
     - The z-node sink is cascoded, and gm times the z-node resistance is 183 worst (ss_hot). The excess phase of the drawn cell raises the peak instead: gain_high, the sampled peak, is 1.29 dB worst (ff_cold). Met.
     - bandpass rows gain_low, gain_high; ota row ota_gm_rz
   * - 8
     - ff, 0 C, 1.32 V, bcs passives: f0 is 3.09 MHz (low range), 6.18 MHz (high) and the notch 3.08 MHz, outside their windows, and ss_hot sits 0.9% inside.
     - blocks bp_f0_low, bp_f0_high
     - Two more locked corners, ss_hot and ff_cold. The supply-independent bias and OTAs narrowed the spread of f0 from 1.90 to 1.60, and rppd centres it at the window's geometric middle from the measured ends: f0_low 1.728 to 2.758 MHz, f0_high 3.473 to 5.553 MHz, notch 1.721 to 2.744 MHz. Met.
     - every row at five corners; bp_f0_low, bp_f0_high, notch_f
   * - 9
     - ss_cold: f0 rises 13.6% from 1.08 to 1.32 V. The bias core current rises 12.3%, and the OTAs' uncascoded PMOS output mirrors add about half of the shift.
     - blocks the f0 budget
     - Cascoded bias core with K = 16 and cascoded legs (tail current within 0.05% over supply), wide-swing cascoded OTA mirrors (gm within 0.79%). f0 moves 0.86% worst (high range, ff_cold). Met.
     - supply rows f0_supply_low, f0_supply_high; ota row ota_gm_supply; bias row bias_supply
   * - 10
     - ss_hot, 100 mVpp at f0: the tails sit 5 mV inside triode at rest and 60 mV at the 0.53 V trough, and gm times Z-node resistance is 51.9.
     - degrades the thd_low margin, risks the OTA rows
     - Self-cascode tails four times sparser than the first cut's, and gm times Z-node resistance is 183. Measured correctly (finding 16), the tail's top device is still 33.3 mV short of its own saturation voltage at the ss_hot trough, where gm falls 1.9%. Not met at ss_hot, pending with its records.
     - ota rows ota_tail_margin, ota_gm_rz, ota_gm_trough at every corner; thd_mismatch at ss_hot
   * - 11
     - ss_cold, THD under mismatch: 16 samples give -45.3 to -41.3 dB against -40 dB.
     - risks thd_low under mismatch
     - HD2 comes from the tail current following the common-mode trough. Self-cascode tails (w=76.8u l=2u over l=4u) lower it: that and the quiet vbn line of finding 20 bring thd_low to -44.50 dB (ss_cold), and every sample of 80 stays at or below -41.73 dB. Met.
     - thd_mismatch (40 samples at ss_cold and ss_hot); thd_low
   * - 12
     - f0 under mismatch: sigma 1.7% at tt and 2.2% at ss_cold, so at ss_hot one sigma leaves the window.
     - blocks f0 at the window's ends under mismatch
     - K = 16 raises the core's I R drop to about 130 mV, the vbn diode is a copy of one tail, and f0 sits near the window's middle. Over 40 samples f0_low stays within 1.676 to 2.826 MHz at ss_hot and ff_cold. Met. The bias cell's own share of the tail current's sigma is 0.84% on the folded netlist (0.79% on Magic's unfolded one) against a 0.7% budget, which is pending with its records.
     - bp_f0_low_mismatch, bp_f0_high_mismatch (40 samples at ss_hot and ff_cold); f0_ratio_mismatch; bias_mismatch
   * - 13
     - The budget's room left out rppd's own drift, and the power table counted two OTAs where four run in the high range.
     - wrong budgets
     - Both tables redone from measured figures in the plan. power_high is 1.091 mW at tt. Met.
     - power_high; f0 rows at five corners
   * - 14
     - A core sized for 0.7 mV of offset by area carries 47 uA at tt, outside its 5 to 20 uA window.
     - blocks the core window row and power
     - The I R drop raised through K = 16, with the unit an exact copy of one pair device. The core carries 9.3 to 16.8 uA and the bias cell draws 52.7 uA at tt. Met.
     - startup_core rows; bias rows; power_high
   * - 15
     - ff_hot, 1.32 V: drive3 drives z2's parasitic through C2 near its unity-gain frequency, 48.7 deg with 0.3 pF and about 36 deg with 0.5 pF.
     - risks pm_drive3 once extracted
     - Each Z node at most 0.35 pF besides its capacitor. On the schematic with 0.35 pF on both Z nodes every buffer keeps 54.2 deg or more at the five corners (stability bench, run outside CI). The drawn cell carries 87 fF of wiring on z, and pm_drive3 is 58.8 deg worst on the extracted cell (ff_cold). Met.
     - stability row pm_drive3 at five corners on the extracted cell
   * - 16
     - ss_hot, 0.53 V trough: the tail-margin figure subtracted the top device's vdss, which is referred to its own source, from v(sa), which is referred to ground, so the bottom device's 29 to 51 mV read as margin. True margins were -33.3 mV (ss_hot), +2.7 (ff_hot), +13.8 (ss_cold), +23.0 (tt) and +60.4 (ff_cold).
     - a row that passed a tail in triode at a locked corner
     - The ota bench reads the top device's own Vds from the labelled nets sa and mta1 and its vdss from a copy held at the same terminal voltages. The figure is -33.3 mV at ss_hot and positive at the other four corners. Four attempts to restore it (longer and wider-fingered pairs, another self-cascode ratio, a short top device, a single-device tail) each broke the buffers' phase margin, the OTA's HD2 row or the linearity, so the row is pending with its records (Design failures, Tail margin at the hot corners). Not met at ss_hot.
     - ota_tail_margin at every corner (out_of_reach records); make crossings
   * - 17
     - ss_bcs (slow devices, low rppd and cmim), 85 C, 1.08 V: the OTA tail is out of saturation and neither thd nor stability ran there. The pending claim that pm_* hold 45 deg at ff, 0 C, 1.08 V had no run behind it.
     - unproven rows at legal operating points
     - make crossings runs thd and stability too. THD is -43.4 dB worst over the crossings (ss_bcs, 85 C, 1.32 V) and every buffer in the filter keeps 49.9 deg or more (pm_w2 at ff, 0 C, 1.08 V). The tail margin at ss_bcs, 85 C, 1.08 V is -62.9 mV and stays listed. Met for THD and stability, not met for the tail.
     - make crossings (doc/crossings.rst); crossing rows in signoff/pending
   * - 18
     - Peak gain was printed from the fitted K, which only has to land within 0.5 dB of the sampled maximum, on a row with 0.18 dB of margin at ff_cold.
     - a row read from a fit instead of the response
     - gain_low_db and gain_high_db are the sampled maximum of the response. The fit still gives f0 and Q and still checks its K against the peak. A test case with added peaking (tests/cases/rlc_peaked.sp) has K 0.39 dB under the sampled peak, and the printed gain is the sampled one. Met.
     - gain_low, gain_high; tests/test_biquad_fit.py
   * - 19
     - f0_ratio under mismatch was locked at tt alone, while 40 samples at ss_hot and ff_cold were already drawn and printed the ratio (1.972 to 2.085 at ff_cold).
     - the specification's "including under mismatch" judged at one corner
     - The locked row runs at tt, ss_hot and ff_cold on the samples that the band-pass runs already draw, 1.967 to 2.055 over the 120 samples. Met.
     - f0_ratio_mismatch
   * - 20
     - ss_cold, THD under mismatch: one sample of 80 (-39.80 dB) missed the row that an earlier draw met, and the extracted cell was about 2 dB worse than the schematic.
     - blocks thd_mismatch
     - Added one net at a time to the schematic, the sa-vbn coupling cost most (1.0 dB of HD2 at ss_cold), because every tail in weak inversion follows vbn. An 80 pF NMOS gate capacitor on vbn in the bias cell and a tail row that keeps sa away from vbn (39.9 to 11.9 fF) bring thd_low to -44.50 dB at ss_cold, and thd_mismatch is -41.73 dB worst over 40 samples at ss_cold and 40 at ss_hot. Met, with every sample at or below -41 dB.
     - thd_low; thd_mismatch (40 samples at ss_cold and ss_hot); thd in make crossings
   * - 21
     - vdba gm_ratio was met on the extracted cell but held open, because its bench took vbn and vbb from the undrawn bias cell.
     - blocked the last locked row
     - The bias cell is drawn (layout/bias.py), checked on its own by signoff/bias.toml, and simulated extracted in every bench of nosvdba and vdba. gm_ratio is 1.992 to 2.006 over the five corners. Met.
     - gm_ratio in signoff/vdba.toml; tail_supply in signoff/bias.toml
   * - 22
     - Trim, ff_cold: a closed transmission gate of L = 1 um puts its channel capacitance on the driven bottom plate (1.94 pF for the largest plate's switch, about 3.8 pF at code 63), which took drive3 to 40.2 deg at code 32 and 36.1 deg at code 63 in a trial.
     - broke the locked 45 deg rows at the default code
     - The switches are L = 0.3 um, which gives the least Ron times channel capacitance on this kit, scaled with their plates (0.5 kohm against 3.35 pF at ss_cold). Their gates reach their level through keepers of about 1 Mohm and follow cb through the channel above a few hundred kHz, so the drivers carry only the junctions (0.21 to 0.27 pF on cb at code 63 at 100 MHz, cell alone at ss_cold and ff_hot, schematic). At code 32 every buffer keeps 49.3 deg or more (pm_w2, ff_cold), and at codes 0 and 63 48.6 deg or more (pm_w2, ff_cold, code 63). drive3 keeps 54.8 deg at code 32 and 52.5 deg at codes 0 and 63, its code-0 load on z included, with C1's plate lead in place (finding 28). Met.
     - pm_w1, pm_w2, pm_drive2, pm_drive3 at code 32; pm_*_codes at codes 0 and 63, every corner
   * - 23
     - Cascade, notch mode: the first section's output drives two closed input gates of the second section besides vdba1's input, and its buffer fell to 43.8 deg in a trial (39.6 deg at ff_cold on the built cascade, cascade stability bench on commit 06c994f).
     - broke the 45 deg row in the cascade
     - A 1 kohm rppd resistor between the sections (XRI in circuits/nosvdba4.sp) hides the second section's load above the buffer's unity-gain frequency. A narrow always-on gate did the same but took the high-pass band to -2.33 dB at ss_cold (Design failures, The first section's buffer in notch). The buffer keeps 64.3 deg or more in all four modes at every corner, and the high-pass band is -0.78 to -0.90 dB. Met.
     - pm_mid_bp, pm_mid_lp, pm_mid_hp, pm_mid_notch and hp_gain in signoff/nosvdba4.toml
   * - 25
     - Trim at code 0: the open plates leave about 0.21 pF in series on z, so z would carry 0.38 to 0.39 pF against the 0.35 pF allowance, and the range would be thinner than the arithmetic gives.
     - broke the Z-node budget; thin trim range
     - Cu of 0.105 pF in equal units, no Metal5 routing of the bottom nodes, and the allowance at code 0 is 0.45 pF. The range is stated from simulated f0 at codes 0 and 63. At code 0 f0 lies at least 11.9% above its target and at code 63 at least 8.3% below it at the five corners, and at least 8.1% and 5.4% over 80 mismatch samples at ss_hot and ff_cold (make trim). From the drawn cell's terminals z carries 306 to 323 fF besides its capacitor at code 0 (row z_load_code0), so 373 fF at most with the 50 fF route, against 0.45 pF. Met.
     - trim rows trim_range_top_*, trim_range_bottom_* (tt, ss_hot, ff_cold); make trim over 40 samples; pm_drive3_codes at code 0
   * - 26
     - An open bottom plate floats to 0.70 V (ss_cold) to 0.96 V (ff_hot) on leakage, so closing the largest plate would step z by about 0.1 V, past the 100 mV kick row.
     - broke kick_vout on a code change
     - Each bottom node has a weak-inversion PMOS keeper to cb, biased by a replica diode on cb from the tail line. The largest open plate sits within 19 mV of cb at ss_hot (schematic, code 0). A change from code 0 to 63 and back while a 40 mVpp tone runs moves vout by 21.8 mV at most, the tone included, and every switch gate is in the state of its code in the last 2 us of each code. Met.
     - kick_trim, kick_trim_gates
   * - 27
     - The vbn decoupling device (w=640u l=10u NMOS) was described as about 80 pF, its gate area times Cox, while at vbn's operating point (0.20 to 0.31 V) it gives 56 to 57 pF.
     - a size comment and documents that claimed more than the device gives
     - The bias bench prints the copy's capacitance at vbn's own level, vbn_decoupling_pf: 55.3 to 58.5 pF over the five corners (signoff sim of the bias bench on commit 9abdae1). The comment in circuits/bias.sp, the README and the datasheet state it. The THD figures were measured with the device as drawn and stand. Each section now carries a copy of the device as well (XCD in circuits/section.sp), so that the biquad's vbn holds two and the cascade's three (Design failures, Linearity of a section). Met.
     - bias bench, vbn_decoupling_pf
   * - 28
     - The ideal equations give Q = 1.00 at every corner, while the transistors give 1.05 to 1.08 and 1.13 to 1.19 and peaks of +0.22 to +1.29 dB from the excess phase of the mirror poles and buffers. One section meets its rows, but two in series would reach +1.73 to +2.59 dB in the high range.
     - blocks the cascade's peak gain
     - A triode PMOS of w=46u l=0.3u between drive2 and C1's bottom plate (XML2 in circuits/section.sp, gate at vss, well on the driven side, 276 to 485 ohm over the corners) gives the lead. A resistance on C2's plate costs the output buffer its margin, and a transmission gate is too resistive at the slow corners (Design failures, Peak gain of a section in series, with five recorded attempts). One section peaks at -0.37 to +0.36 dB in both ranges at every corner, with Q 0.99 to 1.07, and the cascade at -0.74 to +0.72 dB. Met.
     - section_peak_low, section_peak_high, gain_low, gain_high in signoff/nosvdba.toml; gain_low, gain_high in signoff/nosvdba4.toml
   * - 29
     - ss_hot, 0.53 V trough: the tail's top device stays 33.3 mV short of its saturation voltage (62.9 mV at the ss_bcs crossing), and five recorded attempts each break linearity, stability or the gain row.
     - a budget row out of reach
     - Accepted as out of reach with its records, and printed in every run. -33.3 mV at ss_hot. Not met.
     - ota_tail_margin (out_of_reach); thd at the crossings
   * - 30
     - Bootstrapped switch gates with 100 Mohm keepers still sat near 0.6 V 12 us after a 10 ns supply ramp, so every plate was open (code 0) for 0.1 to 1 ms, and main would read -3.62 dB at ff_cold.
     - broke the locked main row once the trim landed
     - The gate keepers are about 1 Mohm, which gives a time constant of a fraction of a microsecond with the largest switch's gate. main and the kick bench read every switch gate inside their own windows. The main row reads -1.28 to +0.21 dB over the five corners, and no switch gate is off the state of code 32 from 8 to 12 us after the ramp at any corner (main_trim_gates). Met.
     - main, main_tt, main_trim_gates; kick_trim_gates
   * - 31
     - Keepers at ten times the plate's reactance (206 kohm for the largest plate) put about 4.8 uS on z, which took Q_low from 1.064 to 0.944 at code 32 and broke the band-pass fit at code 0.
     - broke the fit and the cascade's attenuation
     - Keepers sized by their loss: all six together put 20 nS (ss_cold) to 425 nS (ff_cold) on each z at code 0, against 0.7 uS (schematic, z driven with cb held). The trim bench fits the band-pass at codes 0, 31, 32 and 63 and at the codes around the one it finds, and fails on any fit that it rejects. Every fit held in the whole run and in the 104 runs of make trim, where Q at the code found is 1.04 to 1.08 in the low range and 1.12 to 1.19 in the high range at the corners and crossings. Met.
     - trim bench at every code it sweeps; q_low, q_high; trim_q_*
   * - 32
     - CI cost: about 150 CPU-minutes before the trim, to which the trim search and the stability runs at codes 0 and 63 add about 11, and a cascade with 40 tracking samples in CI about 55.
     - broke the CI budget
     - The trim runs at tt, ss_hot and ff_cold in CI and at every corner, crossing and 40 samples in make trim. The filter simulates the extracted cells with their identical fingers folded (Design failures, CI time of the whole filter), the cascade runs in CI at the five corners without mismatch, and its tracking and THD under mismatch run in make records. The cascade's stability bench measures only the first section's output buffer. The whole run of commit ed64e4d on a clean clone, the cascade included, took 21.5 minutes and 134 CPU-minutes on 8 cores, against 43.5 minutes and 269 CPU-minutes for commit bda6a5b. Met.
     - CI time and CPU on a clean clone (README)
   * - 33
     - The filter simulated the decoder as synthesised, while the routed block has the port buffers that the flow inserts (in a trial the kick on vout fell from 43.4 to 15.7 mV with the routed netlist).
     - a block simulated as it is not built
     - make decoder runs the flow to its end and tools/decoder_spice.py writes circuits/decoder.sp from the routed netlist, antenna diodes and tie cells included, with fill and decap left out and counted. signoff's rebuilt check holds the committed file to a fresh build. The decoder is timed with the cascade's loads (0.8 pF a select line), for which the flow puts sg13g2_buf_4 on each select output, and its routed block has 52 cells with signal pins and 262 fill and decap cells left out. The kick on vout after a mode, range or en change is 16.8 mV worst (ff_hot), against 64.4 mV with the synthesised netlist, and the faster select edges raise the kick on vin to 218.0 mV worst (ff_cold) against the 250 mV row (Design failures, Faster select edges). Met.
     - kick, modes and main on the routed decoder; rebuilt check
   * - 34
     - On a fresh clone with an empty HOME, the README's first command, make setup && make main, stopped with "there is no file build/gds/vdba.gds", because main did not build the drawn cells that its bench simulates, and CI ran only the test command.
     - the project's main job failed for a new user
     - main depends on the layout, and .ci/run runs make setup and make main on the clean clone before make test. The whole run in the README, on a fresh clone with an empty HOME, ran both commands and exited 0. Met.
     - .ci/run on a clean clone
