# Tail margin, attempt: short top device and single-device tail

Change: a top device of l=1u (vdss 0.133 V against 0.138 V at ss_hot) over the wider bottom device, with the w=13.3u l=4u pair; and, separately, a single-device tail of w=76.8u l=4u with the bias cell's vbn diode changed to match.

Run: the ota bench on the schematic at ss_hot, ss_cold, ff_hot and the ss_bcs crossing (85 C, 1.08 V).

| tail | pair | margin ss_hot (mV) | margin ss_bcs 85 C (mV) | gm change at the ss_cold trough (%) | OTA HD2 worst (dB) |
|---|---|---|---|---|---|
| 76.8/1 over 153.6/4 | 13.3/4 | +0.2 | -28.7 | -2.75 | -54.3 |
| single 76.8/4 | 10/3 | +1.2 | -28.5 | -2.66 | -48.2 |

Result: the short top device just reaches the row at ss_hot with the larger pair of the first attempt, which loads z2 and vout, and doubles the gm change at the trough. The single-device tail breaks the OTA's -50 dB HD2 row. Neither reaches the ss_bcs crossing. Not kept.
