# Tail margin, attempt: another self-cascode ratio

Change: the bottom device of each self-cascode tail (and of the bias cell's vbn diode) widened from w=76.8u l=4u to w=153.6u l=4u under the w=76.8u l=2u top device, which lowers the bottom device's drop at the trough from about 43 to 25 mV. Variants with a shorter bottom (l=3u) and with narrower top fingers (ng=32) were run beside it.

Run: the ota bench on the schematic at ss_hot, ss_cold and ff_hot.

| tail (top over bottom) | margin ss_hot (mV) | margin ss_cold (mV) | gm change at the ss_cold trough (%) | OTA HD2 ss_cold (dB) |
|---|---|---|---|---|
| 76.8/2 over 76.8/4 (design) | -33.3 | +13.8 | -1.51 | -67.0 |
| 76.8/2 over 153.6/4 | -15.1 | +27.4 | -2.14 | -53.6 |
| 76.8/2 over 76.8/3 | -27.9 | +16.8 | -1.61 | -63.3 |
| 76.8/2 (ng=32) over 76.8/4 | -28.1 | +19.1 | not read | -77.6 |

Result: a smaller bottom drop gives margin only by taking output resistance from the tail, and the gm change at the trough, which sets the filter's HD2, grows by 40%. Not kept.
