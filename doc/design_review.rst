Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete cases through it by hand (findings 1 to 7). The first whole filter was then simulated at the locked corners and at the crossings, and the revised plan was reviewed again against its figures (findings 8 to 15). The built design, with the drawn VDBA, the model and the decoder's flow, was then rerun and probed at the corners and crossings (findings 16 to 21). The table keeps each finding with the fix that was taken and the test or run that covers it. Unless a row says otherwise, figures are from the whole ``signoff run signoff/nosvdba.toml`` recorded in the README, with both VDBAs and the bias simulated from their extracted drawn cells and the other blocks from their schematics.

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
     - K = 16 raises the core's I R drop to about 130 mV, the vbn diode is a copy of one tail, and f0 sits near the window's middle. Over 40 samples f0_low stays within 1.676 to 2.826 MHz at ss_hot and ff_cold. Met. The bias cell's own share of the tail current's sigma is 0.79% against a 0.7% budget, which is pending with its records.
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
