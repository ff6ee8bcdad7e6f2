# Bias cell mismatch, attempt: the unit a copy of the pair device

Change: the unit at 8/9 of the pair with a 9:8 leg first (1.26%, but 44.6 uA at tt and the ff_hot core near 18.6 uA, so not kept), then the unit an exact copy of the w=10u l=3u pair device and the vbn diode a copy of one self-cascode tail.

Run: the bias bench with 40 mismatch samples at tt, on the schematic and then on the drawn bias cell (signoff sim of signoff/nosvdba.toml, bias bench, 40 samples at tt).

Result: 0.88% on the schematic, 0.82% with the final tails, and 0.79% on the drawn cell, against 0.7%. The unit's area is tied to the core current by the density rule, and that current is capped by the 5 to 20 uA window. This is the design.
