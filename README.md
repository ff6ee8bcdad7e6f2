# nosvdba

nosvdba is a resistorless band-select biquad for the receive channel of a wearable ultrasound patch on IHP SG13G2. Two voltage differencing buffered amplifiers (VDBA) and two 10 pF MIM capacitors form a two-integrator loop with band-pass at 2.3 MHz, and a range pin doubles both transconductances for 4.6 MHz. Both gm values come from one constant-gm bias on an rppd resistor, so f0 follows 1/(R C) rather than the transistors. It runs from one supply of 1.08 to 1.32 V over 0 to 85 C, with a system mid-rail vcm of 0.6 V.

```
 vin  ---+------------+------------+
 vcm  ---|--+---------|--+---------|--+
       [tg][tg]     [tg][tg]     [tg][tg]   each pair selects vin or vcm
          x1           x2           x3
          |         [drive2]     [drive3]   unity buffers
          |            | v2         | v3
          |           ==C1         ==C2     bottom plate on v2, v3
          |            | z1         | z2
        +-P-----------Z+            |
        |    vdba1     W---- w1 ----|------+
        +-N------------+            |      |
          |                         |    +-P-----------Z+
          +------------ z2 ---------+----|    vdba2     W---+--- vout
                                         +-N------------+   |
                                           +----------------+
 bias: vbn to every tail       decoder: mode0 mode1 range en -> sel1..3, rng
```

## Results

All figures are from the schematic (no layout is extracted yet), from one whole `signoff run signoff/nosvdba.toml` (build/signoff/nosvdba/spec/table.md). Worst is over tt, ss_cold and ff_hot unless the row says otherwise.

RESULTS_TABLE

## Running it

On a fresh machine with the IHP SG13G2 kit under PDK_ROOT, ngspice and signoff:

    make setup && make main     # installs the Python packages, then the band-pass response at typical
    make test                   # pytest, signoff run on every configuration, and the open items

The project needs the sign-off command `signoff`. Its last line is the verdict, and only SIGNOFF PASS is signed off. While items in signoff/pending are open, the verdict is SIGNOFF OPEN.
