# Band-pass peak, attempt: an ideal resistor on one plate

Change: an ideal resistor on C1's plate alone (v2 to cb of the first VDBA) or on C2's plate alone (v3 to cb of the second), to see which plate the stability of the buffers allows.

Run: the bandpass bench at ff_cold and ss_cold and the stability bench at ff_cold, from decks that signoff wrote, with the resistor put in place of any lead device in a copy (ngspice with signoff's start-up file).

| resistor | gain low ff_cold (dB) | gain high ff_cold (dB) | gain high ss_cold (dB) | f0 ratio ff_cold | pm_w2 ff_cold (deg) | pm_drive2 ff_cold (deg) | pm_drive3 ff_cold (deg) |
|---|---|---|---|---|---|---|---|
| none | +0.34 | +1.16 | +0.74 | 2.014 | 49.30 | 72.61 | 54.45 |
| 300 ohm on C1 | -0.08 | +0.30 | +0.07 | 2.025 | not run | not run | not run |
| 300 ohm on C2 | -0.07 | +0.29 | +0.07 | 1.985 | not run | not run | not run |
| 600 ohm on C1 | -0.47 | -0.49 | -0.56 | 2.036 | not run | not run | not run |
| 138 ohm on C1 | not run | not run | not run | not run | 49.28 | 73.38 | 54.46 |
| 138 ohm on C2 | not run | not run | not run | not run | 45.73 | 72.58 | 56.77 |
| 138 ohm on both | not run | not run | not run | not run | 45.72 | 73.32 | 56.77 |

Result: per ohm, either plate lowers the peak by the same amount. A resistance on C2's plate lowers f0_high and the range ratio, one on C1's plate raises them a little. Only C2's costs the second VDBA's buffer its margin (3.6 deg at 138 ohm), because above f0 vout then reaches z2 through the second OTA's N input and the resistance instead of a driven plate. Without it pm_w2 has 4.3 deg of margin at ff_cold and 3.6 deg at code 63, so C2's plate cannot take a lead element.
