Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete cases through it by hand. The table keeps each finding with the fix that the plan took and the test or run that covers it in the project. Figures quoted here are from the schematic, from the whole ``signoff run signoff/nosvdba.toml`` recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 34 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - ss_cold, band-pass, 100 mVpp at f0. The second OTA's inputs carry a 56 mV peak common mode, so a tail budgeted at 0.12 V leaves saturation at the trough and gives HD2 near -34 dB.
     - blocks thd_low
     - Headroom budgeted at 0.53 V common mode. The pairs are w=6u l=2u, whose threshold is lower than at 1 um, at the bias unit's density, on wide (w=9.6u l=2u) tails. At ss_cold the tail keeps 0.19 V at rest, the pair Vgs is 0.41 V, and gm falls by 2.3% at 0.53 V.
     - ota bench rows ota_tail_vds, ota_pair_vgs, ota_gm_trough at ss_cold; thd_low at every corner
   * - 2
     - ss_cold, band-pass. A minimum-length transmission gate ahead of drive2 swings from 1.7 to 23 kohm over 100 mVpp and adds about -40 dB HD2.
     - blocks thd_low
     - Long-channel gates (w=32u l=1u, 8 um fingers), 0.76 kohm worst from 0.55 to 0.65 V at ss_cold.
     - switch bench, row switch_ron; thd_low at every corner
   * - 3
     - ss_cold. The OTA's HD3 from the real gm/Id is -37 to -41 dB, not the square-law -45 dB.
     - degrades the thd_low margin
     - The first pair (w=5u l=1u) gave -41.7 dB. The longer pair gives -46.9 dB HD3 and -51.9 dB HD2 at ss_cold, and thd_low is -42.7 dB worst (ss_cold), where HD2 from the OTAs' common-mode sensitivity dominates.
     - ota bench rows ota_hd3, ota_hd2 at ss_cold; thd_low at every corner
   * - 4
     - tt, high range. A buffer driving vout at 150 MHz needs 200 uA for 60 deg, and the OTAs need 90 uA each.
     - risk to pm_w2, power margin
     - One two-stage Miller buffer serves all four places, with 13 tail units (about 160 uA at tt), 300 MHz closed loop and 64 deg in 1.2 pF at tt. The worst phase margin in the filter is 48.7 deg (drive3, ff_hot). Power is 1.09 mW against 1.2 mW.
     - stability rows pm_w1, pm_w2, pm_drive2, pm_drive3; buffer bench rows; power_high
   * - 5
     - Any corner. The plate drivers' inductive output impedance lowers the range ratio by 2.2% at 100 ohm.
     - degrades the f0_ratio margin
     - Drivers under 50 ohm at 4.6 MHz, 45.7 ohm worst (ss_cold, where the constant-gm bias runs lowest).
     - stability rows drive2_zout, drive3_zout at every corner; f0_ratio, f0_ratio_mismatch
   * - 6
     - ff_hot. A start-up sensing at a logic level never releases, and rows read from the supply pass a dead core.
     - a start-up row that can pass a broken start-up
     - The sense device watches the core gate n1 against a weak pull-up, and the rows read the rppd branch current. The injector carries 2.3 nA worst after 20 us, and the core 8.5 to 17.7 uA.
     - startup rows startup_10n, startup_100u, startup_core_10n, startup_core_100u, startup_inject_10n, startup_inject_100u at both supply ends; planted fault dead_startup
   * - 7
     - Worst corner, band-pass peak gain. The Z1 divider and finite OTA output resistance bring the worst case near -1.2 dB.
     - degrades the gain margin
     - Z1 carries an estimated 0.1 pF of wiring. The kit's NMOS output conductance barely falls with length, so the z-node sink is cascoded, and gm times the z-node resistance is 62 worst (ss_cold). The peak gain sits within -0.09 to +0.42 dB at every corner.
     - bandpass rows gain_low, gain_high at every corner; ota bench row ota_gm_rz
