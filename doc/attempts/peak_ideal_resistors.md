# Band-pass peak, attempt: ideal resistors on both plates

Change: an ideal resistor between each plate driver's output (v2, v3) and its VDBA's cb pin, 150 and 300 ohm, to find the window that a MOS device has to stay in.

Run: the bandpass bench at the five corners, as signoff wrote it for circuits/section.sp of ddfc21e, with the resistors added in a copy of the deck (ngspice with signoff's start-up file); the thd bench in the same way with 190 ohm at ss_cold and ss_hot.

| corner | gain low, none (dB) | gain high, none (dB) | gain low, 150 ohm (dB) | gain high, 150 ohm (dB) | gain low, 300 ohm (dB) | gain high, 300 ohm (dB) | Q high, 300 ohm | f0 ratio, 300 ohm |
|---|---|---|---|---|---|---|---|---|
| tt | +0.27 | +0.96 | -0.09 | +0.19 | -0.44 | -0.51 | 0.991 | 1.990 |
| ss_cold | +0.18 | +0.74 | -0.15 | +0.06 | -0.46 | -0.57 | 0.984 | 1.988 |
| ss_hot | +0.09 | +0.66 | -0.22 | +0.01 | -0.51 | -0.58 | 0.984 | 1.988 |
| ff_cold | +0.34 | +1.16 | -0.08 | +0.28 | -0.47 | -0.51 | 0.988 | 1.991 |
| ff_hot | +0.31 | +1.11 | -0.07 | +0.28 | -0.44 | -0.46 | 0.995 | 1.992 |

THD with 190 ohm on both plates: -44.92 dB at ss_cold and -46.52 dB at ss_hot, against -44.38 and -45.97 dB with none.

Result: each plate's resistance can lie anywhere from about 100 to 300 ohm at every corner and keep both ranges within +-0.55 dB, so a device may spread by more than 2:1 over the corners. The fast corners want the most resistance and the slow ones the least. Not kept, because the filter is to stay resistorless.
