# Band-pass peak, attempt: always-on transmission gates

Change: on each plate, an NMOS of w=20u l=0.5u (gate at vdd) beside a PMOS of w=20u l=0.3u (gate at vss, well at vdd), about 210 ohm at tt.

Run: the channel resistance of single devices at 0.6 V (and at 0.55 and 0.65 V) from an AC run at each corner; then the bandpass bench at the five corners and the thd bench at ss_cold from the decks that signoff wrote for ddfc21e, with the gates added in a copy (ngspice with signoff's start-up file).

| device at 0.6 V (w=10u) | tt (ohm) | ss_cold (ohm) | ss_hot (ohm) | ff_cold (ohm) | ff_hot (ohm) |
|---|---|---|---|---|---|
| NMOS l=0.13u, gate at vdd | 726 | 33455 | 7473 | 215 | 207 |
| NMOS l=0.5u, gate at vdd | 575 | 1991 | 1702 | 295 | 405 |
| PMOS l=0.13u, gate at vss, well at vdd | 1890 | 4551 | 2430 | 1337 | 1017 |

| corner | gain low (dB) | gain high (dB) | Q high |
|---|---|---|---|
| tt | -0.31 | -0.25 | 1.018 |
| ss_cold | -1.19 | -1.93 | 0.823 |
| ss_hot | -1.02 | -1.55 | 0.877 |
| ff_cold | -0.03 | +0.38 | 1.086 |
| ff_hot | -0.13 | +0.17 | 1.064 |

THD at ss_cold: -41.05 dB, against -44.38 dB without the gates.

Result: the NMOS carries the gate at the fast corners and is nearly off at the slow ones (its Vgs is vdd - 0.6 V, 0.48 V at 1.08 V), so the resistance spreads by about 4:1 and the slow corners fall to -1.9 dB. The resistance also swings by about 2:1 over the signal at ss_cold, which costs 3 dB of THD. Not kept.
