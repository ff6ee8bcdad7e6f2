# Bias cell mismatch, attempt: a wider rppd

Change: rppd of w=2u l=98u in place of w=1u l=49u, which halves the resistor's own mismatch.

Run: the bias bench with 40 mismatch samples at tt, on the schematic.

Result: 1.30% sigma over mean against 0.7%. With the kit's per-device mismatch switch, the unit diode XM1 alone gave about 0.9% of the core's 1.1% share. Not kept alone, the wider resistor stays in the design.
