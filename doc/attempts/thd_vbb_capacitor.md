# THD, attempt: vbb decoupling

Change: an ideal 1 uF capacitor on vbb, the buffers' bias line, alone and together with one on vbn.

Run: the thd bench of signoff/nosvdba.toml at ss_cold without mismatch, as `signoff sim` wrote its deck on commit ddfc21e, edited by hand and run by ngspice.

| added | THD (dB) | HD2 (dB) |
|---|---|---|
| none | -44.38 | -44.71 |
| 1 uF on vbb | -44.42 | -44.76 |
| 1 uF on vbn | -45.43 | -45.86 |
| 1 uF on each | -45.28 | -45.70 |

Result: vbb carries no measurable part of the HD2, and a capacitor there takes a little of what vbn's gives. Not kept.
