# Bias cell mismatch, attempt: K = 16 with a small unit

Change: K = 16, the unit at 0.8 of a w=6u l=2u pair device, rppd of w=1u l=49u.

Run: the bias bench with 40 mismatch samples at tt, on the schematic of the first cut.

Result: the OTA tail current's sigma over mean was 1.33% against 0.7%. Not kept.
