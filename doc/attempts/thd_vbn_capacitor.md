# THD, attempt: vbn decoupling size

Change: copies of the bias cell's vbn gate capacitor (NMOS w=640u l=10u ng=64, 55 to 59 pF at vbn's level) added on vbn beside the bias cell's own, and for comparison an ideal 1 uF capacitor.

Run: the thd bench of signoff/nosvdba.toml and of signoff/nosvdba4.toml at ss_cold without mismatch, as `signoff sim` wrote their decks on commit ddfc21e (drawn vdba and bias cells, extracted), with the capacitors added to the top by hand and run by ngspice.

| added on vbn | biquad THD (dB) | biquad HD2 (dB) | cascade THD (dB) | cascade HD2 (dB) | mid HD2 (dB) |
|---|---|---|---|---|---|
| none | -44.38 | -44.71 | -40.93 | -41.15 | -43.85 |
| 1 copy | -44.83 | -45.20 | -41.51 | -41.75 | -44.47 |
| 2 copies | -45.03 | -45.42 | -41.81 | -42.07 | -44.80 |
| 3 copies | -45.11 | -45.51 | | | |
| 4 copies | | | -42.15 | -42.45 | -45.17 |
| 5 copies | -45.18 | -45.59 | | | |
| 6 copies | | | -42.25 | -42.55 | -45.28 |
| ideal 1 uF | -45.43 | -45.86 | -42.53 | -42.83 | -45.57 |

Result: the first copy gives most of what decoupling can give, and even an ideal vbn leaves the biquad at -45.4 dB at ss_cold, short of -46 dB. Kept: one copy in each section (circuits/section.sp), so that the biquad carries two and the cascade three. Each copy takes about as much area as it does in the bias cell, about half of that cell's 36,054 um2.
