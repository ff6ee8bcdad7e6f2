# THD, attempt: a vbn filter per section

Change: each section's vbn taken from the bias cell's vbn through 100 kohm (ideal, to bound what a MOS pseudo-resistor would give), with one copy of the vbn gate capacitor on each section's side. The total capacitance equals that of one copy per section on a shared vbn.

Run: the thd bench of signoff/nosvdba.toml and of signoff/nosvdba4.toml at ss_cold without mismatch, as `signoff sim` wrote their decks on commit ddfc21e, edited by hand and run by ngspice.

| vbn | biquad THD (dB) | cascade THD (dB) | mid HD2 (dB) |
|---|---|---|---|
| shared, one copy per section | -44.83 | -41.81 | -44.80 |
| filtered per section, one copy each | -44.41 | -41.54 | -44.53 |

Result: both sections' tails couple the same phase into vbn, so a shared line spreads each section's coupling over all the capacitance, and a filter only takes the bias cell's capacitor away from each section. Not kept.
