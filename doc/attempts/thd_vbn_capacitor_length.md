# THD, attempt: shorter vbn decoupling device

Change: the vbn gate capacitor's length at the same gate area (6400 um2), from l=10u down to l=1u.

Run: AC of the device alone at 2 MHz with its gate at vbn's level from the thd bench (0.302 V at ss_cold, 0.26 V at tt, 0.211 V at ff_hot), source, drain and bulk at ground.

| w/l (um) | ss, 0 C (pF) | tt, 27 C (pF) | ff, 85 C (pF) |
|---|---|---|---|
| 640/10 | 55.2 | 56.3 | 58.5 |
| 1280/5 | 52.4 | 54.3 | 57.3 |
| 2133/3 | 52.3 | 54.6 | 57.8 |
| 3200/2 | 50.9 | 53.7 | 57.4 |
| 6400/1 | 45.8 | 50.1 | 55.3 |

Result: at vbn's level the long device gives the most capacitance per area at every corner. Not kept. The section's capacitor stays at w=640u l=10u.
