# Tail margin, attempt: longer pairs at the same W/L

Change: input pairs (and the bias unit that copies them) of w=13.3u l=4u and w=20u l=6u in two fingers, against w=10u l=3u, keeping W/L at 3.33 so that the inversion level, and with it HD3 at ss_cold, stays. The kit's threshold falls with length and with finger width.

Run: the ota bench on the schematic at ss_hot, ss_cold and the ss_bcs crossing (85 C, 1.08 V); thd at ss_cold and ss_hot and stability at ff_cold and tt on the schematic (``signoff sim`` of a schematic-only copy of signoff/nosvdba.toml).

| pair | margin ss_hot (mV) | margin ss_bcs 85 C (mV) | HD3 ss_cold (dB) | pm_w2 ff_cold (deg) | pm_drive3 ff_cold (deg) | THD ss_cold (dB) |
|---|---|---|---|---|---|---|
| w=10u l=3u (design) | -33.3 | -62.9 | -45.28 | 54.9 | 61.3 | -43.82 |
| w=13.3u l=4u | -22.5 | -53.3 | -45.19 | 50.0 | 53.5 | -43.44 |
| w=20u l=6u | -5.5 | -37.8 | -45.04 | 41.1 | 41.1 | -42.38 |

Result: the margin stays negative, and the larger gate area on z2 and vout takes the second buffer and the C2 plate driver below the 45 deg rows. Not kept.
