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

## Pins

| pin | direction | function |
|---|---|---|
| vin | input | signal, about 0.6 V common mode, gate load only |
| vout | output | filter output, drives 1 pF |
| vcm | input | 0.6 V mid-rail from the system, gate load only |
| mode0, mode1 | input | 00 band-pass, 01 low-pass, 10 high-pass, 11 notch (mode1 is the high bit) |
| range | input | 0 for 2.3 MHz, 1 for 4.6 MHz |
| en | input | low mutes the filter (all three inputs at vcm, low range) |
| vdd, vss | supply | 1.08 to 1.32 V |

Each block is a hand-written SPICE subcircuit in circuits/ (vdba, buffer, bias, tgate, decoder), and the top is circuits/nosvdba.sp. The benches in benches/ are plain ngspice decks, and tools/biquad_fit.py fits f0, Q and peak gain to their AC data. doc/design_review.rst keeps the design review's findings with the tests that cover them, and doc/design_failures.rst the failures met on the way.

## Results

Every figure below comes from the schematic, with estimated wire loads and no layout extracted yet, and from one whole run of `signoff run signoff/nosvdba.toml` on the committed sources. The table is that run's build/signoff/nosvdba/spec/table.md, unchanged. Worst is taken over tt, ss_cold and ff_hot, and over 40 mismatch samples at tt for the mismatch row. Rows that are not measured yet are open in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| band-pass f0, low range (2.3 MHz +-30%) | at least 1.61, at most 2.99 | 1.6898 | MHz | ss_cold | 1.6898 | 2.851 | met on the schematic |
| band-pass f0, high range (4.6 MHz +-30%) | at least 3.22, at most 5.98 | 3.38 | MHz | ss_cold | 3.38 | 5.7028 | met on the schematic |
| f0 high range over f0 low range (2.00 +-5%) | at least 1.9, at most 2.1 | 1.9995 |  | tt | 1.9995 | 2.0003 | met on the schematic |
| f0 ratio over 40 mismatch samples, every sample | at least 1.9, at most 2.1 | 2.0332 |  | tt sample 7 | 1.9687 | 2.0332 | met on the schematic |
| band-pass Q, low range | at least 0.7, at most 1.4 | 1.0184 |  | ss_cold | 1.0184 | 1.0272 | met on the schematic |
| band-pass Q, high range | at least 0.7, at most 1.4 | 1.093 |  | ff_hot | 1.0728 | 1.093 | met on the schematic |
| band-pass peak gain, low range | at least -1.5, at most 1.5 | -0.090522 | dB | ss_cold | -0.090522 | -0.017823 | met on the schematic |
| band-pass peak gain, high range | at least -1.5, at most 1.5 | 0.42268 | dB | ff_hot | 0.26616 | 0.42268 | met on the schematic |
| THD at 100 mVpp input at f0, band-pass, low range | at most -40 | -42.745 | dB | ss_cold | -45.171 | -42.745 | met on the schematic |
| supply power, high range, idle | at most 1.2 | 1.0899 | mW | tt | 1.0899 | 1.0899 | met on the schematic |
| 2.3 MHz tone gain from a transient that starts at the supply ramp (typical) | at least -3, at most 1.5 | -0.041659 | dB | tt | -0.041659 | -0.041659 | met on the schematic |
| 2.3 MHz tone gain from a transient that starts at the supply ramp | at least -3, at most 1.5 | -1.5855 | dB | ss_cold | -1.5855 | -0.041659 | met on the schematic |
| phase margin, buffer of the first VDBA | at least 45 | 63.395 | deg | ff_hot | 63.395 | 97.197 | met on the schematic |
| phase margin, buffer of the second VDBA (filter output) | at least 45 | 51.701 | deg | ff_hot | 51.701 | 74.228 | met on the schematic |
| phase margin, driver of the C1 plate (input V2) | at least 45 | 66.252 | deg | ff_hot | 66.252 | 93.026 | met on the schematic |
| phase margin, driver of the C2 plate (input V3) | at least 45 | 48.747 | deg | ff_hot | 48.747 | 83.022 | met on the schematic |
| current in the bias core's rppd branch 20 us after a 10 ns supply ramp | at least 2 | 8.4754 | uA | ss_cold vdd=1.08 | 8.4754 | 17.685 | met on the schematic |
| current in the bias core's rppd branch 20 us after a 100 us supply ramp | at least 2 | 8.4754 | uA | ss_cold vdd=1.08 | 8.4754 | 17.685 | met on the schematic |
| band-pass f0 of the Verilog-A model against the transistors, low range | at most 5 |  | % |  |  |  | not measured |
| self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| unknown outputs in the reset test | at most 0 |  |  |  |  |  | not measured |
| routing violations after detailed route | at most 0 |  |  |  |  |  | not measured |
| setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| band-pass f0 drift from 27 C over 0 to 85 C, low range | at most 10 | 4.4167 | % | tt | 4.4167 | 4.4167 | met on the schematic (stretch) |
| integrated output noise, 1 to 10 MHz, band-pass, low range | at most 200 | 138.56 | uV | ff_hot | 112.23 | 138.56 | met on the schematic (stretch) |
| start-up injector current 20 us after a 10 ns ramp | at most 10 | 2.3322 | nA | ff_hot vdd=1.32 | 0.0030613 | 2.3322 | met on the schematic |
| start-up injector current 20 us after a 100 us ramp | at most 10 | 2.3322 | nA | ff_hot vdd=1.32 | 0.0030613 | 2.3322 | met on the schematic |
| bias core current window after a 10 ns ramp | at least 5, at most 20 | 17.685 | uA | ff_hot vdd=1.32 | 8.4754 | 17.685 | met on the schematic |
| bias core current window after a 100 us ramp | at least 5, at most 20 | 17.685 | uA | ff_hot vdd=1.32 | 8.4754 | 17.685 | met on the schematic |
| transmission gate on-resistance, worst over 0.55 to 0.65 V | at most 1 | 0.75687 | kohm | ss_cold | 0.21874 | 0.75687 | met on the schematic |
| decoder outputs that miss the mode table, over all 16 input states | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| low-pass gain at 100 kHz, low range | at least -1.5, at most 1.5 | -0.11898 | dB | ff_hot | -0.11898 | -0.11417 | met on the schematic |
| high-pass gain at ten times f0, low range | at least -1.5, at most 1.5 | -0.58633 | dB | ff_hot | -0.58633 | -0.49299 | met on the schematic |
| notch depth against the 100 kHz gain, low range | at most -20 | -35.442 | dB | ff_hot | -44.915 | -35.442 | met on the schematic |
| notch frequency, low range | at least 1.61, at most 2.99 | 1.6823 | MHz | ss_cold | 1.6823 | 2.837 | met on the schematic |
| C1 plate driver output impedance at 4.6 MHz, in the filter | at most 50 | 45.655 | ohm | ss_cold | 25.554 | 45.655 | met on the schematic |
| C2 plate driver output impedance at 4.6 MHz, in the filter | at most 50 | 45.69 | ohm | ss_cold | 25.645 | 45.69 | met on the schematic |
| buffer DC loop gain, 1.2 pF load | at least 46 | 52.947 | dB | tt | 52.947 | 52.947 | met on the schematic |
| buffer closed-loop bandwidth, 1.2 pF load | at least 100 | 298.94 | MHz | tt | 298.94 | 298.94 | met on the schematic |
| buffer phase margin, 1.2 pF load | at least 60 | 64.046 | deg | tt | 64.046 | 64.046 | met on the schematic |
| OTA gm times its z-node resistance | at least 50 | 62.269 |  | ss_cold | 62.269 | 68.105 | met on the schematic |
| OTA tail Vds at rest, 0.6 V common mode | at least 0.18 | 0.18937 | V | ss_cold | 0.18937 | 0.18937 | met on the schematic |
| OTA pair Vgs with body effect, 0.6 V common mode | at most 0.42 | 0.41063 | V | ss_cold | 0.41063 | 0.41063 | met on the schematic |
| OTA gm change at 0.53 V common mode against 0.6 V | at least -5 | -2.3472 | % | ss_cold | -2.3472 | -2.3472 | met on the schematic |
| OTA HD3 at 50 mV peak differential, 0.53 to 0.67 V common mode | at most -45 | -46.874 | dB | ss_cold | -46.874 | -46.874 | met on the schematic |
| OTA HD2 at 50 mV peak differential, 0.53 to 0.67 V common mode | at most -50 | -51.937 | dB | ss_cold | -51.937 | -51.937 | met on the schematic |

## Running it

On a fresh machine with the IHP SG13G2 kit under PDK_ROOT, ngspice and signoff:

    make setup && make main     # installs the Python packages, then the band-pass response at typical
    make test                   # pytest, signoff run on every configuration, and the open items

The project needs the sign-off command `signoff`. Its last line is the verdict, and only SIGNOFF PASS is signed off. While items in signoff/pending are open, the verdict is SIGNOFF OPEN.
