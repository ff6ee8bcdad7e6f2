# Band-pass peak, attempt: one triode PMOS on C1's plate (kept)

Change: circuits/section.sp puts a PMOS of w=46u l=0.3u ng=5 between drive2's output (v2, still its sense point) and the first VDBA's cb pin, gate at vss and well on v2. It is 360 ohm at tt and 276 to 485 ohm over the corners at 0.6 V, the sum that the two plates took in peak_pmos_both_plates.md. C2's plate stays on drive3's output, because a resistance there costs pm_w2 its margin (peak_ideal_one_plate.md).

Run: signoff sim of signoff/nosvdba.toml at the five corners without mismatch, benches bandpass, stability (codes 32, 0 and 63), modes, thd and main, before (ddfc21e) and after; trim and tempco at tt, ss_hot and ff_cold, before and after; model at the five corners after.

| corner | gain low (dB) | gain high (dB) | Q low | Q high | f0 low (MHz) | f0 high (MHz) | f0 ratio |
|---|---|---|---|---|---|---|---|
| tt, before | +0.27 | +0.96 | 1.060 | 1.150 | 2.185 | 4.396 | 2.012 |
| tt | -0.16 | +0.06 | 1.007 | 1.031 | 2.188 | 4.425 | 2.023 |
| ss_cold, before | +0.18 | +0.74 | 1.050 | 1.125 | 1.807 | 3.631 | 2.010 |
| ss_cold | -0.34 | -0.33 | 0.987 | 0.989 | 1.810 | 3.656 | 2.020 |
| ss_hot, before | +0.09 | +0.66 | 1.042 | 1.116 | 1.728 | 3.473 | 2.009 |
| ss_hot | -0.37 | -0.29 | 0.987 | 0.995 | 1.731 | 3.493 | 2.018 |
| ff_cold, before | +0.34 | +1.16 | 1.066 | 1.175 | 2.755 | 5.548 | 2.014 |
| ff_cold | -0.04 | +0.36 | 1.019 | 1.066 | 2.759 | 5.585 | 2.024 |
| ff_hot, before | +0.31 | +1.11 | 1.066 | 1.170 | 2.573 | 5.180 | 2.013 |
| ff_hot | -0.05 | +0.36 | 1.022 | 1.068 | 2.577 | 5.213 | 2.023 |

| corner | pm_w1 (deg) | pm_w2 (deg) | pm_drive2 (deg) | pm_drive3 (deg) | drive2_zout (ohm) | drive3_zout (ohm) | notch depth (dB) | THD before (dB) | THD (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 75.46 | 56.49 | 76.27 | 62.30 | 32.89 | 32.90 | -45.02 | -45.97 | -48.38 |
| ss_cold | 79.53 | 62.39 | 80.48 | 69.78 | 41.77 | 41.73 | -31.14 | -44.38 | -46.00 |
| ss_hot | 79.94 | 62.87 | 80.79 | 69.81 | 43.08 | 42.95 | -32.04 | -45.97 | -49.44 |
| ff_cold | 70.20 | 49.27 | 70.70 | 54.59 | 24.99 | 25.02 | -40.96 | -45.68 | -48.44 |
| ff_hot | 71.04 | 50.76 | 71.68 | 56.73 | 26.77 | 26.78 | -39.43 | -47.91 | -49.44 |

At codes 0 and 63 the least margins are pm_w2 48.58 deg and pm_drive3 52.31 deg (ff_cold, code 63), against 48.61 and 52.09 deg before. lp_gain stays at -0.04 to -0.06 dB, hp_gain at -0.31 to -0.36 dB, and the notch lies at 1.73 to 2.76 MHz. main reads -0.21, -1.26, -1.61, -0.60 and -0.27 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot (before +0.21, -0.86, -1.27, -0.26 and +0.08 dB) against -3 dB, with no trim gate off its state. The 2.3 MHz tone sits off f0 at the untrimmed corners, so the lower peak shows there.

The trim bench meets every row at tt, ss_hot and ff_cold, with Q 1.007 to 1.048 and peaks of -0.25 to +0.14 dB at the codes found (before, up to 1.186 and +1.08 dB). The field error at ss_hot moved from 3.04 to 4.07% (low range) and from 3.67 to 4.19% (high range) against the 5% row, because the code found at 27 C moved by one step (10 to 11, 11 to 12). The tempco bench shows that the drift itself did not change (3.15 and 3.17% at ss_hot, 4.08 and 4.10% at tt). The model rows are met (f0 within 0.71%), but the Verilog-A model carries no lead device, so its Q_high of 1.117 to 1.184 stays where the transistors were before.

Result: each section's peak is within -0.37 to +0.36 dB in both ranges at every corner, 0.38 dB inside +-0.75 dB, and THD improves by 1.6 dB at ss_cold. The range ratio rises by about 0.01. Kept.
