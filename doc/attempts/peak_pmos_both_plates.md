# Band-pass peak, attempt: a triode PMOS on each plate

Change: on each plate a PMOS of l=0.3u with its gate at vss and its well on the driven plate (v2, v3), so that Vsg is the plate's 0.6 V whatever the supply. Tying the well to the plate halves the resistance against a well at vdd and narrows its spread (at w=92u, 138 to 242 ohm over the corners against 262 to 481 ohm). Widths of 86u and 92u were run.

Run: the bandpass bench at the five corners from the decks that signoff wrote for ddfc21e with the devices added in a copy (both widths); then, with w=92u in circuits/section.sp, signoff sim of signoff/nosvdba.toml, benches bandpass, stability (codes 32, 0 and 63), modes and thd at the five corners.

| corner | gain low, 86u (dB) | gain high, 86u (dB) | gain low, 92u (dB) | gain high, 92u (dB) | Q high, 92u | f0 ratio, 92u | pm_w2, 92u (deg) | pm_drive3, 92u (deg) | THD, 92u (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.19 | -0.01 | -0.16 | +0.04 | 1.049 | 1.998 | 51.53 | 60.10 | -47.89 |
| ss_cold | -0.38 | -0.40 | -0.34 | -0.33 | 1.008 | 1.992 | 56.95 | 67.11 | -46.60 |
| ss_hot | -0.40 | -0.36 | -0.37 | -0.30 | 1.014 | 1.993 | 57.90 | 67.61 | -48.51 |
| ff_cold | -0.07 | +0.29 | -0.04 | +0.35 | 1.082 | 2.002 | 44.84 | 52.32 | -47.51 |
| ff_hot | -0.07 | +0.29 | -0.05 | +0.34 | 1.083 | 2.002 | 47.09 | 54.90 | -48.92 |

At code 63, ff_cold: pm_w2 44.15 deg and pm_drive3 51.12 deg. pm_drive2 fell from 72.61 to 66.33 deg at ff_cold, from the device's channel and well capacitance on v2. Notch depth -30.6 dB or deeper, hp_gain -0.42 to -0.56 dB.

Result: the peak is within +-0.40 dB in both ranges at every corner and THD improves by about 2 dB, but pm_w2 misses its 45 deg row at ff_cold (44.84 deg) and at ff_cold code 63 (44.15 deg). The resistance on C2's plate costs most of that (see peak_ideal_one_plate.md) and the device's capacitance the rest. Not kept.
