# Band-pass peak, attempt: most of the lead on C1's plate

Change: the triode PMOS of peak_pmos_both_plates.md, w=64.4u l=0.3u (about 260 ohm at tt) on C1's plate and w=165.6u l=0.3u (about 100 ohm) on C2's plate, so that the lower resistance on C2 costs pm_w2 less while the range ratio stays near 2.00.

Run: the bandpass bench at the five corners and the stability bench at ff_cold (codes 32 and 63) and ff_hot (code 63), from the decks that signoff wrote with the w=92u devices, those devices replaced in a copy (ngspice with signoff's start-up file).

| corner | gain low (dB) | gain high (dB) | Q high | f0 ratio |
|---|---|---|---|---|
| tt | -0.16 | +0.05 | 1.043 | 2.007 |
| ss_cold | -0.34 | -0.33 | 1.002 | 2.002 |
| ss_hot | -0.37 | -0.29 | 1.007 | 2.002 |
| ff_cold | -0.04 | +0.36 | 1.077 | 2.010 |
| ff_hot | -0.04 | +0.35 | 1.077 | 2.011 |

| stability | pm_w2 (deg) | pm_drive2 (deg) | pm_drive3 (deg) |
|---|---|---|---|
| ff_cold | 45.47 | 68.77 | 48.43 |
| ff_cold, code 63 | 44.77 | 67.17 | 47.29 |
| ff_hot, code 63 | 47.13 | 68.41 | 49.82 |

Result: the wider device on C2's plate puts its capacitance on v3 and cb, which takes back most of what the lower resistance saves, so pm_w2 still misses at ff_cold code 63 and drive3 loses 6 deg. Not kept.
