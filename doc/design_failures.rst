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
