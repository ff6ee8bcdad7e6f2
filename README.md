# nosvdba

nosvdba is a resistorless band-select biquad for the receive channel of a wearable ultrasound patch on IHP SG13G2. Two voltage differencing buffered amplifiers (VDBA) and two MIM capacitors, 10 pF each at the default code of a six-bit trim, form a two-integrator loop with band-pass at 2.3 MHz, and a range pin doubles both transconductances for 4.6 MHz. Both gm values come from one constant-gm bias on an rppd resistor, so f0 follows 1/(R C) rather than the transistors. It runs from one supply of 1.08 to 1.32 V over 0 to 85 C, with a system mid-rail vcm of 0.6 V.

```
 vin  ---+------------+------------+
 vcm  ---|--+---------|--+---------|--+
       [tg][tg]     [tg][tg]     [tg][tg]   each pair selects vin or vcm
          x1           x2           x3
          |         [drive2]     [drive3]   unity buffers
          |            | v2         | v3
          |          [lead]         |       triode PMOS on C1's plate
          |           ==C1         ==C2     bottom plates on the drivers
          |            | z1         | z2
        +-P-----------Z+            |
        |    vdba1     W---- w1 ----|------+
        +-N------------+            |      |
          |                         |    +-P-----------Z+
          +------------ z2 ---------+----|    vdba2     W---+--- vout
                                         +-N------------+   |
                                           +----------------+
 bias: vbn to every tail       decoder: mode0 mode1 range en trim[5:0] -> sel1..3, rng, t[5:0]
```

Beside the biquad stands nosvdba4, a fourth-order band-select of two such sections in series on one bias and one decoder, with the same pins (see The fourth-order cascade). The biquad stays the product that the specification judges.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Pins

| pin | direction | function |
|---|---|---|
| vin | input | signal, about 0.6 V common mode, gate load only |
| vout | output | filter output, drives 1 pF |
| vcm | input | 0.6 V mid-rail from the system, gate load only |
| mode0, mode1 | input | 00 band-pass, 01 low-pass, 10 high-pass, 11 notch (mode1 is the high bit) |
| range | input | 0 for 2.3 MHz, 1 for 4.6 MHz |
| en | input | low mutes the filter (all three inputs at vcm, low range, trim code 32) |
| trim5 to trim0 | input | six-bit capacitor trim, code 32 (100000) by default, higher codes lower f0 |
| vdd, vss | supply | 1.08 to 1.32 V |

Each analog block is a hand-written SPICE subcircuit in circuits/ (vdba, buffer, bias, tgate). circuits/section.sp holds one biquad section (both VDBAs, both plate drivers with C1's plate lead, the six input gates, a vbn capacitor and the routes between them), and the two tops include it: circuits/nosvdba.sp (the decoder, the bias and one section) and circuits/nosvdba4.sp (the decoder, the bias and two sections). The decoder's subcircuit, circuits/decoder.sp, is generated from the routed block of its flow (see below). Each VDBA holds two identical OTAs (the second switched in by the range pin) with wide-swing cascoded mirrors into z and self-cascode tails, its buffer from z to w, and its trimmed capacitor (see below). The bias cell is a cascoded beta multiplier with K = 16 on one rppd resistor, whose vbn line feeds the OTA tails and whose vbb line feeds the buffers. The benches in benches/ are plain ngspice decks, and tools/biquad_fit.py fits f0 and Q to their AC data and reads the peak gain from the sampled response. The decoder is also written in SystemVerilog (rtl/decoder.sv), and tb/ holds its Icarus testbench against the mode table and a power-up test from unknown inputs. doc/design_review.rst keeps the design review's findings with the tests that cover them, doc/design_failures.rst the failures met on the way, and doc/crossings.rst the crossing runs outside CI.

## The digitally tuned range

The untrimmed f0 spans 1.73 to 2.76 MHz over the locked corners, almost all of it from rppd and cmim, so a six-bit trim of both integrating capacitors removes it with a one-time trim at test. Each VDBA's capacitor is a fixed part of 6.52 pF between z and cb and six binary plates of 1 to 32 units of 0.105 pF, each with its top plate on z and its bottom plate switched onto cb when its bit is 1. Code 32 is the untrimmed filter, at which every row of the specification is judged. Both VDBAs take the same code, so the range ratio does not move with it.

- Each plate switch is a transmission gate of L = 0.3 um, scaled with its plate so that Ron times the plate stays under 2 ns at ss_cold (0.5 kohm for the 32-unit plate). L = 0.3 um gives the least Ron times channel capacitance on this kit.
- The switch gates take their level from the decoder through long keeper devices of about 1 Mohm. Above a few hundred kHz each closed gate follows cb through the switch's own channel capacitance, so the plate drivers do not carry the channel and Ron holds over the signal. The gates settle within about 2 us of the supply ramp or of a code change. main and the kick bench read every gate inside their own windows and count any switch off the state of its code (rows main_trim_gates, kick_trim_gates).
- An open plate would float to 0.7 to 0.96 V on junction leakage. Each bottom node has a small PMOS keeper to cb in weak inversion, biased by a replica diode that carries tens of nA from the tail line, so its conductance is a scaled replica current over UT. All six keepers together put 20 to 430 nS on each z over the corners (0.7 uS allowed), and the largest open plate sits within 19 mV of cb at ss_hot (schematic, code 0).
- The decoder passes trim[5:0] with en high and forces code 32 with en low, so a muted part with unknown trim inputs has a known code.

tools/trim_bench.py is the `trim` bench. Its deck, benches/trim/bandpass.sp, runs through signoff's header and netlist, reads f0 at codes 0 and 63 from the -3 dB points, takes the code where 1/f0, which is linear in the code for equal units, meets the target, and fits the band-pass at that code and the codes on either side, which must bracket the target. It prints the code, the f0 error against 2.3 and 4.6 MHz, Q and the sampled peak at that code, f0 at codes 0 and 63, the step from code 31 to 32 over the step of an ideal unit array between the measured ends, and the error in the field, which is the f0 error at the corner's temperature and supply of the code found at 27 C and 1.2 V on the corner's own process and passives. CI runs it at tt, ss_hot and ff_cold, and `make trim` runs it at every corner and crossing and over 40 mismatch samples at ss_hot and ff_cold (doc/trim.rst). A planted fault crosses the two highest trim lines in circuits/section.sp and is caught by the step row.

## The fourth-order cascade

```
              +-----------+  mid           mid2  +-----------+
 vin ---------| section 1 |------+--/\/\/--------| section 2 |-------- vout (1 pF)
 vcm ----+----|           |         1 kohm   +---|           |
         |    +-----------+                  |   +-----------+
         +-----------------------------------+
   bias:    vbn, vbb to both sections
   decoder: mode0 mode1 range en trim[5:0] -> sel1..3, rng, t[5:0] to both sections
```

nosvdba4 is two biquad sections in series, both on one bias and one decoder, so their f0 track and they take the same mode, range and trim code. Two band-pass sections at one f0 give a fourth-order band-pass whose -3 dB bandwidth is 61 to 65% of f0, for a probe of about 60% fractional bandwidth, with 40 dB a decade skirts. Its pins are the biquad's, and only the second section drives the 1 pF load.

- Peak gain. The excess phase of the mirror poles and buffers raised each section's Q to 1.04 to 1.18, and two sections in series peaked at up to +2.33 dB (high range, ff_cold). A triode PMOS of w=46u l=0.3u between drive2 and C1's bottom plate, gate at vss and well on the driven side, gives back about as much lead as the lag (276 to 485 ohm over the corners). C2's plate stays direct, because a resistance there costs the output buffer its phase margin. Each section's peak is now -0.37 to +0.36 dB in both ranges at every corner (rows section_peak_low and section_peak_high, +-0.75 dB), and the cascade's -0.74 to +0.72 dB (Design failures, Peak gain of a section in series).
- The shared bias line. Each section brings its own copy of the bias cell's vbn gate capacitor (55 to 59 pF at vbn's level), because each section's tails couple their common-mode swing into vbn. With C1's plate lead, the biquad's THD at ss_cold is -45.93 dB and the cascade's -43.59 dB, the worst of the five corners (Design failures, Linearity of a section).
- The inter-stage load. The first section's output buffer drives the second section's closed gates, and in notch two of them, which took it to 39.6 deg at ff_cold. A 1 kohm rppd resistor between the sections hides that load above the buffer's unity-gain frequency, and the buffer keeps 64 deg or more in every mode (Design failures, The first section's buffer in notch).
- The decoder. Each select line drives four gates in the cascade, so the flow times the decoder with the cascade's loads, and one decoder netlist serves both tops (see The decoder).

signoff/nosvdba4.toml (kind models, the locked corners) judges the cascade at the five corners without mismatch, at code 32, with both sections' VDBAs and the bias extracted, on benches of their own in benches/cascade: f0 in both ranges in the specification's windows and their ratio, the peak within 1.5 dB, the -3 dB bandwidth (45 to 75% of f0) and the attenuation at f0/4 and 4 f0 (22 dB or more, low range), THD at 100 mVpp at f0 (-40 dB or less), the first section's output buffer in its four modes (45 deg), start-up from both ramps at both supply ends, the main function and power (2.4 mW, high range) at tt, the low-pass, high-pass and notch rows, and the echo pulse at tt. The echo is a 2.3 MHz Gaussian burst of 60% fractional bandwidth and 100 mVpp, and tools/biquad_fit.py reads the -6 dB width of each envelope from the analytic signal; the output's must stay within 1.3 times the input's. The model bench with --cascade fits the model from the biquad's block decks and runs two model sections in series against the transistors' cascade, within 5% on f0 in both ranges. A planted fault crosses sel1 and sel3 at the second section in circuits/nosvdba4.sp, and the low-pass gain row catches it.

make records runs the cascade's band-pass over 40 mismatch samples at tt, ss_hot and ff_cold, with the sections' tracking (the second section's f0, read as vout over mid, against the first's), and its THD over 40 samples at ss_cold, through signoff/records/nosvdba4.toml, and writes doc/records_cascade.rst with every miss. CI runs the cascade without mismatch. In make records on commit efd5f10 every cascade row held over its samples: the peak at -0.78 to +0.77 dB, the bandwidth at 61.6 to 66.7% of f0, the attenuation at f0/4 and 4 f0 at 22.9 dB or more, the range ratio at 1.995 to 2.056, and THD at -42.08 dB or lower at ss_cold. The sections' tracking missed its bound of 3%, which was set from the biquad's range-ratio spread: the second section's f0 lies -6.96 to +2.75% from the first's in the low range and -4.05 to +1.45% in the high range, with 11 and 5 of 120 samples outside (ff_cold sample 20 worst), and signoff/pending lists both. Two sections that draw their mismatch apart detune by 1.7 to 2.1% (one sigma over 40 samples at each corner) in the low range and 1.1 to 1.5% in the high range, more than one section's two ranges, which share their mirrors, and the cascade's rows above take that detuning.

## The drawn VDBA

One VDBA with its capacitor is drawn by layout/vdba.py, a klayout.db script that places the kit's PCells and wires them (`make layout` writes build/gds/vdba.gds, which is not committed). Both VDBAs in every bench of signoff/nosvdba.toml are the netlist that signoff extracts from it, with capacitance only, in which `make folded` (tools/fold_fingers.py) writes each set of identical parallel fingers, and of unit plates on the same nets, as one instance with m; signoff matches that netlist against the schematic and Magic's wiring before any bench runs it (Design failures, CI time of the whole filter). The cell measures 220.1 by 203.9 um (44,870 um2) and is clean in the kit's KLayout DRC deck and matched in LVS by signoff/vdba.toml. tools/layout_rules.py measures the kit's LU.b and wide-metal spacing rules on the GDS as well, and CI fails on any violation.

- OTA A and OTA B sit in common-centroid rows with dummies at both ends: the pairs as A B B A with each device in two halves, the mirrors and cascodes interleaved, and the eight tail devices in two 4 by 4 arrays.
- The capacitor lies above the rows: the fixed part as a 2 by 2 square on the left, the 63 trim units in an 8 column array on the right (bit 5 in four rows, bit 4 in two, bit 3 in one, and bits 0, 1 and 2 in the top row with one slot empty), and the switches and keepers between them. The units of a bit abut in Metal5 and the bits keep 0.8 um apart. One TopMetal1 sheet covers each part, and a strip along their bottom joins both to the z spine, which rises between them. In the rows z keeps the track farthest from rng and rng_n.
- Each bit's two switches stand side by side along the array's edge, their drain straps joined on the plate node and tapped into the bit's Metal5 margin through a Via4 (bits 1 and 2 on Metal4 under the units on their left), with no Metal5 routing. Each plate keeper lies beside its pair, the replica below the lowest pair and its sink under the gate keepers. The gate keepers stand in two banks further left, their drains reaching the switch gates on Metal4 and their sources leaving as the t and t_n pins at the top of the cell, away from the z strip. cb reaches the switches on a Metal5 strip from the fixed part, and vbn runs under the switches between the vss and vdd lines.
- In the upper tail rows the tail node's strap and tracks keep away from the tail gate line, and the tail gate takes the first via column. The extracted coupling from sa to vbn fell from 39.9 to 11.9 fF, and about 9 fF of what is left sits inside the devices. OTA A's n-side mirror tracks run beside quiet nets, so dna carries no more wiring than dpa.
- The inner nets sa, mta1 and mta2 are labelled, so that the ota bench can read the tail's top device at its own terminals, and so are the trim's plate nodes b0 to b5, switch gates gn0 to gn5 and gp0 to gp5, and keeper gate vk.

The extracted wiring (`signoff extract signoff/vdba.toml vdba` on commit 9abdae1, summed over every capacitor on the net) is:

| net | wiring capacitance |
|---|---|
| z | 166 fF, of which 64 fF to b0 to b5, alongside the plates, and 12 fF to cb |
| b5 | 72 fF, of which 29 fF to z and 25 fF to the substrate |
| b4 | 45 fF, of which 16 fF to z |
| b3 | 31 fF, of which 9 fF to z |
| b2 | 22 fF |
| b1 | 14 fF |
| b0 | 9 fF |
| cb | 94 fF, most of it the fixed part's Metal5 to the substrate |

At code 0 the z node's allowance is 0.45 pF besides its capacitor, the route to the other VDBA's N input included, which circuits/section.sp estimates at 50 fF. The model bench measures the rest at the drawn cell's terminals, its wiring, devices and open plates together, and the row z_load_code0 holds it to 400 fF: 306 to 323 fF over the five corners in the whole run of the Results. On the first cut the unit plates' fringe and the open plates' bottom-node wiring put 0.14 pF more on z at code 32 than the schematic carries, and f0 sat 1.4% low. The fixed part is therefore 0.14 pF smaller, so that the extracted f0 at code 32 stays where the untrimmed filter had it (Design failures, f0 at code 32 on the extracted cell).

![The drawn vdba](doc/vdba_layout.png)

## The drawn bias cell

The bias cell is drawn by layout/bias.py in the same manner, and both scripts take their rows, elements and kit set-up from layout/cells.py (`make layout` writes build/gds/bias.gds as well). The cell measures 36,054 um2, of which the vbn decoupling capacitor takes about half. signoff/bias.toml checks it in the kit's KLayout DRC deck, matches it in LVS, extracts it with capacitance only and judges one row on the extracted cell, and tools/layout_rules.py checks it as vdba. Every bench of signoff/nosvdba.toml and of signoff/vdba.toml simulates the extracted bias cell, folded in signoff/nosvdba.toml as the VDBA is.

- The sixteen units and the two halves of the unit diode form a common centroid over two rows, with the diode halves in the centre column and a dummy finger at each end.
- The rppd resistor lies between two dummy strips of the same size, which are tied to the substrate tie of their row.
- The core mirror and its cascodes are interleaved as XM3 XM4 XM4 XM3, and the two output legs as XM13 XM5 XM13 and so on, each with dummies at both ends.
- An NMOS gate capacitor (XCD, w=640u l=10u) holds vbn against the common-mode swing of the tail nodes, which reaches it through the tails' drain-gate capacitance. Its gate area would give 80 pF, but at vbn's own level it gives 55.3 to 58.5 pF over the five corners (vbn_decoupling_pf of the bias bench, `signoff sim signoff/nosvdba.toml bias --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` on commit 9abdae1, drawn bias cell extracted), because its gate sits near threshold there. It sits in four rows of two eight-finger parts below the resistor.
- Every NMOS row has its own substrate tie and every PMOS row its own well tie.

The extracted wiring (`signoff extract signoff/bias.toml bias`, summed over every capacitor on the net) is:

| net | wiring capacitance |
|---|---|
| vbn | 1,249 fF, most of it over the decoupling capacitor |
| vbb | 74 fF |
| n1 | 266 fF |
| n2 | 413 fF |
| d2 | 131 fF |

The inner nets that the bias, start-up and ota benches read (nr, n1, n2, s and the legs' nets) are labelled, so they keep their names in extraction. The benches read a device's current or saturation margin through a copy of it held at the cell's own node voltages.

![The drawn bias cell](doc/bias_layout.png)

doc/bias_layout.png is made by layout/plot.py from the GDS as well.

## The decoder

The decoder is combinational logic in rtl/decoder.sv. Besides the mode and range selects it takes the six-bit capacitor trim word trim[5:0] from six static pins and drives the true and complement lines t[5:0] and t_n[5:0] to the plate switches of both VDBAs. With en high t follows trim, and with en low t holds the default code 32 (100000), so that a muted part with unknown trim pins still has a known code; t_n is the complement of t. The decoder goes through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) by flow/run.sh, with flow/config.mk and flow/constraint.sdc, and the transistor netlist that the filter simulates is written from the routed block of the same flow, with the port buffers that the flow inserts.

- A virtual clock of 20 ns times it pin to pin. Each input and output has a late budget of 4 ns and an early budget of 0, each input (the trim pins among them) is driven by sg13g2_buf_1, and the derate is 5% (0.95 early, 1.05 late).
- The ports carry the cascade's load, because one decoder netlist serves both tops. Each select line carries 0.8 pF (four 32 um x 1 um gates, one of them inverted in each section at about 0.37 pF, and a route), each range line 0.1 pF (the range switches of four VDBAs and a route), and each trim line t and t_n 0.15 pF (the gate keepers of four VDBAs, up to 0.1 pF on a t_n line, and a route across both sections).
- The flow repairs at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, with a hold margin of 0.1 ns. It runs in build/flow on two cores with a fixed detailed-route seed and takes under a minute.
- flow/run.sh prints the routing violations after detailed route from the flow's metrics, and the worst setup and hold slack from OpenSTA on the routed netlist and its parasitics, with one corner loaded at a time and the same SDC (tools/flow_figures.py, flow/timing.tcl). The flow's own make lvs is not run, because it fails as installed.
- The Icarus bench tb/decoder_tb.sv checks every output against a written-out table, over all 16 mode, range and en states with each of eleven trim codes (0, 63, 32, 31, 21, 42 and the other one-hot codes), 3,520 checks. The power-up test tb/decoder_reset_tb.sv starts with every input unknown, the trim pins included, and then holds en low with known mode and range while the trim pins stay unknown: every output must be known and muted, t at 100000 and t_n at 011111.

`make decoder` runs the flow to its end in build/decoder and writes build/decoder/decoder.sp with tools/decoder_spice.py from the routed netlist. The flow's 6_final.v leaves out every physical-only cell, antenna diodes among them, so the tool reads 6_final.odb.v, which the flow's own target writes from the final database with every instance. It instances each kit cell in the pin order of the kit's SPICE, antenna diodes and tie cells included, and leaves out only the cells whose pins are all supplies (fill and decap), which a comment line of the netlist counts by cell name. It stops on any cell, port or line that it does not know, and on a cell with a signal pin that the kit's SPICE does not hold. The bus bits trim[0], t[5] and t_n[5] (or the escaped `\trim[0] ` and so on) become trim0, t5 and t5_n. The committed circuits/decoder.sp is that file, and signoff checks that the two are equal.

The routed decoder has 52 cells with signal pins: the logic, a buffer on each input, an sg13g2_buf_4 on each select line and an sg13g2_buf_1 on each range and trim line, and one buffer that the flow adds on en at placement. It has no antenna diodes or tie cells, and 262 fill and decap cells are left out. The decoder testbench loads each select line with its transmission gates, and each trim line with 10 fF, steps through the 16 mode states twice with four trim codes (21, 42, 49 and 7, so that each bit is at 0 and at 1 and no two bits move alike), and checks all 20 outputs at each step, 320 checks. It prints the slowest 10 to 90% edge of the select lines (edge_ns). `signoff sim signoff/nosvdba.toml decoder --samples 0` at tt, ss_cold and ff_hot gave 0 failures and an edge of 0.39, 0.44 and 0.35 ns, well inside the 50 ns between its input steps.

flow/run.sh gave:

| figure | slow | fast |
|---|---|---|
| setup slack | 10.41 ns | 11.34 ns |
| hold slack | 0.68 ns | 0.28 ns |
| routing violations | 0 | |

## Verilog-A model

The filter has a behavioural model in model/, compiled by OpenVAF (`make model` writes build/model/*.osdi, which is not committed). It keeps the transistor netlist's topology, with one module for each kind of block.

| module | ports | equations |
|---|---|---|
| vdba | p n z w cb | Iz = imax tanh(gm Vd / imax) (1 + kcm (Vcm,in - vcm)), where Vd is V(p, n) behind a single mirror pole fg and Vcm,in the mean of V(p) and V(n). z has a conductance gz to vcm and a capacitance cz besides the trim array, and p and n carry cin each. W follows a (Vz - vcm) + vcm through a pole pair (fb, qb). The array takes the trim as the parameter code (0 to 63): C(code) = cfix + cu code from z to cb, the closed plates through their switches' resistance tsw / (cu code); the open plates, cu (63 - code), end on a node with cbu (63 - code) + cbg m to ground and gk m to cb, m being the number of open groups (clear bits) |
| driver | in out | Vout = gain Vin - (rout + s lout) Iout, the plate driver's output impedance below its unity-gain frequency |
| tgate | a b on | ron while on is above vth, roff below |

The array's parameters are the fixed part cfix, the unit plate cu, the Ron C of a closed group tsw (the switches are scaled with their plates, so it is the same for every group), the open groups' bottom-node capacitance to ground, cbu a unit and cbg a group, and the keeper conductance of an open group gk. An open group's plates and its bottom node in series load z, and its keeper's loss reaches z through its plates, so both follow the code. The model stays continuous in time: the code is a parameter, set on the model card.

The `model` bench of signoff/nosvdba.toml fits the model at each corner. tools/model_bench.py runs three block decks in benches/model on the extracted vdba and bias and the schematic buffer and switch, writes what they give to model_params.sp in the run folder, and then fits the band-pass of the model (benches/model/filter.sp) and of the transistors (benches/model/bandpass.sp) with tools/biquad_fit.py, at codes 32, 0 and 63 in both ranges.

- vdba.sp holds both cells as they are wired in the filter, with z1 and z2 held by sources, so each buffer is measured in its real load. The trim lines come from a kit buffer and inverter on each of the sources Vcode5..Vcode0, at code 32 unless altered. A DC sweep at x1 gives the tail current (imax). An AC run driven at x1 gives gm, the mirror pole and cin, and one driven at both z nodes gives gz, cz, a and the two buffers' pole pairs. In the low range two more runs driven at z at codes 0 and 63 give, with the one at 32, the trim array from the cell's own terminals: the capacitance into cb at codes 0 and 63 gives cfix and cu; the real part of cb's current, fitted as G + K w^2 from 1 to 10 MHz, gives the keepers (G at codes 0 and 32, with six and five groups open) and tsw (K at codes 32 and 63); and z's shunt beyond its code-63 value gives the open groups' series parasitic at codes 0 and 32, from which cbu and cbg follow. gz is z's shunt conductance at 10 kHz, without the keepers, which reach cb, and cz its shunt capacitance without the open groups, which the model adds at its own code. A last AC run with both inputs of the first cell at 0.53 V gives gm at the common-mode trough, and kcm from it.
- driver.sp reads the plate driver's gain and its output impedance at 4.6 MHz, as rout plus the inductance lout.
- driver.sp also reads a copy of C1's plate lead, held at vcm on both sides, as the resistance rlead, which the model puts between the driver and C1's plate.
- switch.sp reads the transmission gate's on-resistance at vcm.
- bandpass.sp sets the code as benches/trim/bandpass.sp does, through kit buffers from sources that alter changes without a reset; filter.sp changes it with altermod on both model cards.

A buffer whose response from 1 to 50 MHz has no second-order lag (the lightly loaded first buffer on the schematic, which is a pole near 100 MHz with a zero above it) is fitted as two real poles 100 times apart that keep its first-order lag, where the bench used to stop.

The lags matter. Without the mirror pole and the buffer poles the model reads f0 2.3% low in the low range and 4.0% low in the high range at tt, because lag in the damping path raises f0.

The model against the transistors, from the model bench at the five corners in the steps of `make records` (`signoff sim -j 1 signoff/nosvdba.toml model --samples 0`, one corner at a time) on commit 459518b, branch model-trim with main (3c3f0a5) merged: both VDBAs are the drawn cell with its trim array, extracted, as is the bias; the rest is simulated from schematics. Separate runs of tt, ss_hot and ff_cold gave the same figures. At code 32:

| corner | transistors f0 low (MHz) | model f0 low (MHz) | error (%) | transistors f0 high (MHz) | model f0 high (MHz) | error (%) |
|---|---|---|---|---|---|---|
| tt | 2.1846 | 2.1853 | 0.031 | 4.3961 | 4.3966 | 0.011 |
| ss_cold | 1.8069 | 1.8088 | 0.107 | 3.6313 | 3.6345 | 0.089 |
| ss_hot | 1.7284 | 1.7287 | 0.017 | 3.4726 | 3.4752 | 0.077 |
| ff_cold | 2.7551 | 2.7553 | 0.008 | 5.5476 | 5.5454 | 0.039 |
| ff_hot | 2.5729 | 2.5753 | 0.091 | 5.1803 | 5.1843 | 0.078 |

At codes 0 and 63 (rows model_f0_code0, model_f0_code63, model_f0_code0_high and model_f0_code63_high, at most 5% at every corner):

| corner | code | transistors f0 low (MHz) | model f0 low (MHz) | error (%) | transistors f0 high (MHz) | model f0 high (MHz) | error (%) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 3.2459 | 3.2444 | 0.045 | 6.5444 | 6.5356 | 0.135 |
| tt | 63 | 1.6615 | 1.6617 | 0.016 | 3.3387 | 3.3394 | 0.019 |
| ss_cold | 0 | 2.6932 | 2.6931 | 0.002 | 5.4286 | 5.4259 | 0.049 |
| ss_cold | 63 | 1.3726 | 1.3742 | 0.114 | 2.7534 | 2.7565 | 0.112 |
| ss_hot | 0 | 2.5728 | 2.5706 | 0.088 | 5.1816 | 5.1808 | 0.016 |
| ss_hot | 63 | 1.3135 | 1.3140 | 0.034 | 2.6349 | 2.6371 | 0.083 |
| ff_cold | 0 | 4.0866 | 4.0822 | 0.106 | 8.2394 | 8.2171 | 0.271 |
| ff_cold | 63 | 2.0967 | 2.0965 | 0.009 | 4.2167 | 4.2162 | 0.011 |
| ff_hot | 0 | 3.8127 | 3.8129 | 0.006 | 7.6846 | 7.6773 | 0.095 |
| ff_hot | 63 | 1.9591 | 1.9606 | 0.075 | 3.9400 | 3.9430 | 0.077 |

| corner | gm low (uA/V) | gm high (uA/V) | imax low (uA) | Rz low (Mohm) | cz (fF) | cin (fF) | mirror pole (MHz) | a | output buffer fb (MHz) | driver Zout at 4.6 MHz (ohm) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 139.0 | 278.1 | 23.8 | 1.68 | 187 | 212 | 79 | 0.9988 | 151 | 33.0 |
| ss_cold | 126.3 | 252.6 | 18.6 | 1.94 | 189 | 206 | 72 | 0.9984 | 134 | 41.9 |
| ss_hot | 120.8 | 241.7 | 24.7 | 1.41 | 196 | 213 | 73 | 0.9980 | 145 | 43.3 |
| ff_cold | 158.2 | 316.5 | 24.9 | 1.78 | 185 | 215 | 86 | 0.9993 | 166 | 25.0 |
| ff_hot | 148.1 | 296.2 | 32.8 | 1.28 | 191 | 226 | 80 | 0.9991 | 175 | 26.8 |

The trim array as the bench reads it (C at code 32 is the capacitor measured there; the open groups' parasitic is their shunt on z):

| corner | cfix (pF) | cu (fF) | C at code 32 (pF) | tsw (ps) | cbu (fF) | cbg (fF) | 1/gk (Mohm) | open groups on z, code 0 (fF) | code 32 (fF) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.574 | 105.1 | 9.939 | 316 | 1.62 | 3.92 | 68 | 124 | 68 |
| ss_cold | 7.223 | 115.2 | 10.912 | 1356 | 1.64 | 3.97 | 179 | 125 | 69 |
| ss_hot | 7.225 | 115.3 | 10.918 | 951 | 1.68 | 3.99 | 156 | 127 | 70 |
| ff_cold | 5.924 | 94.7 | 8.958 | 145 | 1.59 | 3.91 | 13 | 121 | 67 |
| ff_hot | 5.925 | 94.8 | 8.960 | 180 | 1.61 | 3.92 | 21 | 122 | 68 |

On the same extracted cells, the bench before the trim entered the model (main at 3c3f0a5, which carried the measured code-32 capacitor as c) reads f0 0.065% and 0.098% off at tt, 0.139% and 0.315% at ss_hot and 0.027% and 0.039% at ff_cold (low and high range). With `--schematic` (the vdba from circuits/vdba.sp, commit 4b6b6c2) the bench reads at most 0.16% at code 32 and 0.19% at codes 0 and 63 over tt, ss_hot and ff_cold.

The bench runs six band-pass operating points of the whole filter (two ranges at three codes) and nine of the two VDBAs, each with gmin stepping, so it costs more than it did. Wall time a corner with `signoff sim -j 1` (ngspice's two threads), on a machine shared with other work:

| vdba | bench | tt (s) | ss_hot (s) | ff_cold (s) |
|---|---|---|---|---|
| extracted | before (main 3c3f0a5) | 55 | 49 | 59 |
| extracted | with the trim (459518b) | 105 | 93 | 110 |
| schematic | before (339c993: main's bench with the buffer fit above, without which tt and ss_hot stop) | 16 | 15 | 14 |
| schematic | with the trim (4b6b6c2) | 23 | 23 | 26 |

make records adds f0 at every code from 0 to 63 in both ranges at the five corners (benches/model/codes.sp, from each corner's fitted parameters), a table of the trim at each corner against the trim rows, and trim_f0.csv, which tools/datasheet_plots.py draws as doc/trim_f0.png.

The planted fault that halves OTA A's PMOS output mirror moves the model's low-range f0 to 1.295 MHz at ss_hot (signoff sim on a patched copy of commit 459518b, extracted), below the specification's 1.61 MHz, and its [[fault]] entry holds the model's f0 to that window. The patch needs no change for the trim model.

## Results

The tables below are build/signoff/nosvdba/spec/table.md, build/signoff/nosvdba4/spec/table.md, build/signoff/vdba/spec/table.md and build/signoff/bias/spec/table.md of one whole run of .ci/run (make setup, make main, then make test) on a fresh clone of commit ed64e4d with an empty HOME and shared/ beside it, unchanged. The run exited 0 after 21.5 minutes of wall time and 134 CPU-minutes (user and system time of the whole run) on 8 cores, with 338 pytest cases passing. It ended SIGNOFF PASS for nosvdba4, bias and vdba and SIGNOFF OPEN for nosvdba, open only on the two rows with recorded attempts in signoff/pending, and signoff's fault check caught all six planted faults. Later commits change documents, and then comments in circuits/nosvdba4.sp, one unused data file that the cascade's band-pass bench wrote, and the structure of tools/biquad_fit.py, tools/datasheet_plots.py and tools/datasheet_table.py with the same outputs. For those, pytest, the cascade's bandpass bench at tt, the pulse figure and the cascade's datasheet table and plot were rerun and matched, and the whole CI was not. In nosvdba both VDBAs, with their trim arrays, and the bias cell are the extracted drawn cells, with identical parallel fingers folded (make folded), the plate drivers' buffers and the switches are simulated from their schematics, and the decoder from the netlist of its routed block, which signoff reports as "met on the schematic" for every row of a configuration of kind models. Every row is at the default trim code 32 unless it names a code. The model rows compare the Verilog-A model with those transistors, and the logic and flow rows come from Icarus and the ORFS flow. Worst is taken over the five locked corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), at both supply ends where a row sweeps them, at both codes where a row sweeps them, and over the mismatch samples of the rows that draw them. The trim rows run at tt, ss_hot and ff_cold in CI, and at every corner, crossing and 40 mismatch samples in make trim (doc/trim.rst).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| band-pass f0, low range (2.3 MHz +-30%) | at least 1.61, at most 2.99 | 1.7307 | MHz | ss_hot | 1.7307 | 2.7589 | met on the schematic |
| band-pass f0, high range (4.6 MHz +-30%) | at least 3.22, at most 5.98 | 3.4928 | MHz | ss_hot | 3.4928 | 5.5846 | met on the schematic |
| f0 high range over f0 low range (2.00 +-5%) | at least 1.9, at most 2.1 | 2.0242 |  | ff_cold | 2.0182 | 2.0242 | met on the schematic |
| f0 ratio over 40 mismatch samples, every sample | at least 1.9, at most 2.1 | 2.0609 |  | ff_cold sample 12 | 1.9853 | 2.0609 | met on the schematic |
| band-pass Q, low range | at least 0.7, at most 1.4 | 0.98685 |  | ss_hot | 0.98685 | 1.022 | met on the schematic |
| band-pass Q, high range | at least 0.7, at most 1.4 | 0.98904 |  | ss_cold | 0.98904 | 1.067 | met on the schematic |
| band-pass peak gain, low range | at least -1.5, at most 1.5 | -0.37188 | dB | ss_hot | -0.37188 | -0.043098 | met on the schematic |
| band-pass peak gain, high range | at least -1.5, at most 1.5 | 0.36373 | dB | ff_cold | -0.32457 | 0.36373 | met on the schematic |
| THD at 100 mVpp input at f0, band-pass, low range | at most -40 | -45.934 | dB | ss_cold | -49.828 | -45.934 | met on the schematic |
| supply power, high range, idle | at most 1.2 | 1.0914 | mW | tt | 1.0914 | 1.0914 | met on the schematic |
| 2.3 MHz tone gain from a transient that starts at the supply ramp (typical) | at least -3, at most 1.5 | -0.21512 | dB | tt | -0.21512 | -0.21512 | met on the schematic |
| 2.3 MHz tone gain from a transient that starts at the supply ramp | at least -3, at most 1.5 | -1.6074 | dB | ss_hot | -1.6074 | -0.21512 | met on the schematic |
| phase margin, buffer of the first VDBA | at least 45 | 70.206 | deg | ff_cold | 70.206 | 79.943 | met on the schematic |
| phase margin, buffer of the second VDBA (filter output) | at least 45 | 49.271 | deg | ff_cold | 49.271 | 62.853 | met on the schematic |
| phase margin, driver of the C1 plate (input V2) | at least 45 | 70.763 | deg | ff_cold | 70.763 | 80.811 | met on the schematic |
| phase margin, driver of the C2 plate (input V3) | at least 45 | 54.767 | deg | ff_cold | 54.767 | 69.951 | met on the schematic |
| current in the bias core's rppd branch 20 us after a 10 ns supply ramp | at least 2 | 9.3127 | uA | ss_cold vdd=1.08 | 9.3127 | 16.8 | met on the schematic |
| current in the bias core's rppd branch 20 us after a 100 us supply ramp | at least 2 | 9.3127 | uA | ss_cold vdd=1.08 | 9.3127 | 16.8 | met on the schematic |
| band-pass f0 of the Verilog-A model against the transistors, low range | at most 5 | 0.11815 | % | ff_hot | 0.019511 | 0.11815 | met on the schematic |
| self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs in the reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing violations after detailed route | at most 0 | 0 |  | tt | 0 | 0 | met |
| setup slack, slow corner, 5% derate | at least 0 | 10.406 | ns | tt | 10.406 | 10.406 | met |
| hold slack, slow corner, 5% derate | at least 0 | 0.6798 | ns | tt | 0.6798 | 0.6798 | met |
| setup slack, fast corner, 5% derate | at least 0 | 11.336 | ns | tt | 11.336 | 11.336 | met |
| hold slack, fast corner, 5% derate | at least 0 | 0.2806 | ns | tt | 0.2806 | 0.2806 | met |
| band-pass f0 drift from 27 C over 0 to 85 C, low range | at most 10 | 4.099 | % | tt | 4.099 | 4.099 | met on the schematic (stretch) |
| integrated output noise, 1 to 10 MHz, band-pass, low range | at most 200 | 142.02 | uV | ff_hot | 112.54 | 142.02 | met on the schematic (stretch) |
| band-pass peak gain of one section, low range, within half the cascade's window | at least -0.75, at most 0.75 | -0.37188 | dB | ss_hot | -0.37188 | -0.043098 | met on the schematic |
| band-pass peak gain of one section, high range, within half the cascade's window | at least -0.75, at most 0.75 | 0.36373 | dB | ff_cold | -0.32457 | 0.36373 | met on the schematic |
| start-up injector current 20 us after a 10 ns ramp | at most 10 | 2.6614 | nA | ff_hot vdd=1.32 | 0.0034784 | 2.6614 | met on the schematic |
| start-up injector current 20 us after a 100 us ramp | at most 10 | 2.6614 | nA | ff_hot vdd=1.32 | 0.0034784 | 2.6614 | met on the schematic |
| bias core current window after a 10 ns ramp | at least 5, at most 20 | 16.8 | uA | ff_hot vdd=1.32 | 9.3127 | 16.8 | met on the schematic |
| bias core current window after a 100 us ramp | at least 5, at most 20 | 16.8 | uA | ff_hot vdd=1.32 | 9.3127 | 16.8 | met on the schematic |
| transmission gate on-resistance, worst over 0.55 to 0.65 V | at most 1 | 0.75687 | kohm | ss_cold | 0.15771 | 0.75687 | met on the schematic |
| decoder outputs that miss the mode table, over all 16 input states | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| decoder outputs off their muted value with en low, after power-up with unknown inputs | at most 0 | 0 |  | tt | 0 | 0 | met |
| low-pass gain at 100 kHz, low range | at least -1.5, at most 1.5 | -0.055605 | dB | ss_hot | -0.055605 | -0.039196 | met on the schematic |
| high-pass gain at ten times f0, low range | at least -1.5, at most 1.5 | -0.34871 | dB | ss_hot | -0.34871 | -0.28744 | met on the schematic |
| notch depth against the 100 kHz gain, low range | at most -20 | -31.135 | dB | ss_cold | -45.015 | -31.135 | met on the schematic |
| notch frequency, low range | at least 1.61, at most 2.99 | 1.7325 | MHz | ss_hot | 1.7325 | 2.7556 | met on the schematic |
| C1 plate driver output impedance at 4.6 MHz, in the filter | at most 50 | 43.077 | ohm | ss_hot | 24.987 | 43.077 | met on the schematic |
| C2 plate driver output impedance at 4.6 MHz, in the filter | at most 50 | 42.946 | ohm | ss_hot | 25.024 | 42.946 | met on the schematic |
| buffer DC loop gain, 1.2 pF load | at least 46 | 52.929 | dB | tt | 52.929 | 52.929 | met on the schematic |
| buffer closed-loop bandwidth, 1.2 pF load | at least 100 | 200.4 | MHz | tt | 200.4 | 200.4 | met on the schematic |
| buffer phase margin, 1.2 pF load | at least 60 | 65.039 | deg | tt | 65.039 | 65.039 | met on the schematic |
| OTA gm times its z-node resistance | at least 50 | 181.59 |  | ss_hot | 181.59 | 273.88 | met on the schematic |
| OTA tail Vds at rest, 0.6 V common mode | at least 0.18 | 0.20715 | V | ss_cold | 0.20715 | 0.20715 | met on the schematic |
| OTA pair Vgs with body effect, 0.6 V common mode | at most 0.42 | 0.39285 | V | ss_cold | 0.39285 | 0.39285 | met on the schematic |
| OTA gm change at 0.53 V common mode against 0.6 V | at least -5 | -1.9253 | % | ss_hot | -1.9253 | -1.0966 | met on the schematic |
| OTA HD3 at 50 mV peak differential, 0.53 to 0.67 V common mode | at most -45 | -45.282 | dB | ss_cold | -54.264 | -45.282 | met on the schematic |
| OTA HD2 at 50 mV peak differential, 0.53 to 0.67 V common mode | at most -50 | -67.015 | dB | ss_cold | -77.475 | -67.015 | met on the schematic |
| OTA tail top device's own Vds above its own saturation voltage at the 0.53 V trough | at least 0 | -33.338 | mV | ss_hot | -33.338 | 60.463 | missed on the schematic |
| OTA gm change, own supply 1.08 to 1.32 V, bias cell on the corner's supply | at least -1, at most 1 | 0.78911 | % | ff_cold | 0.58254 | 0.78911 | met on the schematic |
| OTA tail current change from 1.08 to 1.32 V, bias cell alone | at least -0.4, at most 0.4 | 0.03638 | % | ss_cold | 0.026469 | 0.03638 | met |
| least Vds over its saturation voltage in the bias cell, 1.08 V | at least 20 | 71.716 | mV | ss_hot | 71.716 | 101.42 | met |
| OTA tail current over 40 mismatch samples, sigma over mean, bias cell alone | at most 0.007 | 0.0084399 |  | tt, sigma/mean of 40 samples | 0.0084399 | 0.0084399 | missed |
| supply power, high range, idle, every corner | at most 2 | 1.7394 | mW | ff_hot | 0.76278 | 1.7394 | met on the schematic |
| supply power, low range, idle | at most 2 | 1.5607 | mW | ff_hot | 0.68527 | 1.5607 | met on the schematic |
| supply rejection at f0, band-pass, low range | at least 20 | 24.896 | dB | ff_cold | 24.896 | 25.564 | met on the schematic |
| supply rejection at f0, band-pass, high range | at least 16 | 19.41 | dB | ss_cold | 19.41 | 19.988 | met on the schematic |
| output DC level against vcm, band-pass, low range | at least -10, at most 10 | -5.709 | mV | ff_hot | -5.709 | -1.2057 | met on the schematic |
| output DC level against vcm over 40 mismatch samples, every sample | at least -30, at most 30 | -15.807 | mV | ss_hot sample 7 | -15.807 | 14.017 | met on the schematic |
| peak disturbance on vin (1 kohm source) after a mode, range or enable change | at most 250 | 218.03 | mV | ff_cold | 57.96 | 218.03 | met on the schematic |
| peak disturbance on vout after a mode, range or enable change | at most 100 | 16.802 | mV | ff_hot | 5.1411 | 16.802 | met on the schematic |
| vout against vcm 4 us after en falls | at least -10, at most 10 | -5.6928 | mV | ff_hot | -5.6928 | -1.2025 | met on the schematic |
| band-pass f0 of the Verilog-A model against the transistors, high range | at most 5 | 0.085891 | % | ff_cold | 0.017651 | 0.085891 | met on the schematic |
| band-pass f0 of the Verilog-A model, low range | at least 1.61, at most 2.99 | 1.731 | MHz | ss_hot | 1.731 | 2.7594 | met on the schematic |
| band-pass f0 of the Verilog-A model against the transistors at trim code 0, low range | at most 5 | 0.10984 | % | ff_cold | 0.01739 | 0.10984 | met on the schematic |
| band-pass f0 of the Verilog-A model against the transistors at trim code 63, low range | at most 5 | 0.13502 | % | ss_cold | 0.029242 | 0.13502 | met on the schematic |
| band-pass f0 of the Verilog-A model against the transistors at trim code 0, high range | at most 5 | 0.39301 | % | ff_cold | 0.10491 | 0.39301 | met on the schematic |
| band-pass f0 of the Verilog-A model against the transistors at trim code 63, high range | at most 5 | 0.070539 | % | ss_cold | 0.0068124 | 0.070539 | met on the schematic |
| z-node capacitance besides its capacitor at code 0 (the drawn cell's wiring, devices and open plates), against the 0.45 pF allowance less the 50 fF route estimate | at most 400 | 323.07 | fF | ss_hot | 305.77 | 323.07 | met on the schematic |
| band-pass f0 shift from 1.08 to 1.32 V, low range | at most 2 | 0.9564 | % | ss_cold | 0.68848 | 0.9564 | met on the schematic |
| band-pass f0 shift from 1.08 to 1.32 V, high range | at most 2 | 1.1415 | % | ss_cold | 0.77732 | 1.1415 | met on the schematic |
| band-pass f0, low range, over 40 mismatch samples, every sample | at least 1.61, at most 2.99 | 1.6931 | MHz | ss_hot sample 29 | 1.6931 | 2.8453 | met on the schematic |
| band-pass f0, high range, over 40 mismatch samples, every sample | at least 3.22, at most 5.98 | 3.4295 | MHz | ss_hot sample 29 | 3.4295 | 5.7114 | met on the schematic |
| THD at 100 mVpp at f0, low range, over 40 mismatch samples, every sample | at most -40 | -43.695 | dB | ss_cold sample 15 | -56.575 | -43.695 | met on the schematic |
| f0 error against 2.3 MHz at the code found at the corner, low range | at most 1 | 0.40232 | % | ff_cold | 0.21534 | 0.40232 | met on the schematic |
| band-pass Q at the code found at the corner, low range | at least 0.7, at most 1.4 | 1.0072 |  | ff_cold | 1.0072 | 1.0122 | met on the schematic |
| band-pass peak gain at the code found at the corner, low range | at least -1.5, at most 1.5 | -0.24524 | dB | ss_hot | -0.24524 | -0.093013 | met on the schematic |
| f0 at code 0 above 2.3 MHz, low range | at least 5 | 12.127 | % | ss_hot | 12.127 | 78.097 | met on the schematic |
| f0 at code 63 below 2.3 MHz, low range | at least 5 | 8.7734 | % | ff_cold | 8.7734 | 42.85 | met on the schematic |
| f0 step from code 31 to 32 over the unit array's step, low range | at least 0.5, at most 1.5 | 1.0982 |  | ss_hot | 1.0916 | 1.0982 | met on the schematic |
| f0 error at the code found at 27 C and 1.2 V, run at the corner's temperature and supply, low range | at most 5 | 4.0743 | % | ss_hot | 0.23137 | 4.0743 | met on the schematic |
| f0 error in the field against the 2% goal, low range | at most 2 | 4.0743 | % | ss_hot | 0.23137 | 4.0743 | missed on the schematic (stretch) |
| f0 error against 4.6 MHz at the code found at the corner, high range | at most 1 | 0.3347 | % | tt | 0.21793 | 0.3347 | met on the schematic |
| band-pass Q at the code found at the corner, high range | at least 0.7, at most 1.4 | 1.033 |  | ff_cold | 1.033 | 1.0477 | met on the schematic |
| band-pass peak gain at the code found at the corner, high range | at least -1.5, at most 1.5 | 0.14329 | dB | ff_cold | 0.08311 | 0.14329 | met on the schematic |
| f0 at code 0 above 4.6 MHz, high range | at least 5 | 13.721 | % | ss_hot | 13.721 | 80.974 | met on the schematic |
| f0 at code 63 below 4.6 MHz, high range | at least 5 | 7.9109 | % | ff_cold | 7.9109 | 42.484 | met on the schematic |
| f0 step from code 31 to 32 over the unit array's step, high range | at least 0.5, at most 1.5 | 1.1148 |  | tt | 1.1044 | 1.1148 | met on the schematic |
| f0 error at the code found at 27 C and 1.2 V, run at the corner's temperature and supply, high range | at most 5 | 4.1783 | % | ss_hot | 0.3347 | 4.1783 | met on the schematic |
| f0 error in the field against the 2% goal, high range | at most 2 | 4.1783 | % | ss_hot | 0.3347 | 4.1783 | missed on the schematic (stretch) |
| phase margin, buffer of the first VDBA, trim codes 0 and 63 | at least 45 | 69.908 | deg | ff_cold code=63 | 69.908 | 80.32 | met on the schematic |
| phase margin, buffer of the second VDBA (filter output), trim codes 0 and 63 | at least 45 | 48.579 | deg | ff_cold code=63 | 48.579 | 62.997 | met on the schematic |
| phase margin, driver of the C1 plate (input V2), trim codes 0 and 63 | at least 45 | 69.269 | deg | ff_cold code=63 | 69.269 | 81.471 | met on the schematic |
| phase margin, driver of the C2 plate (input V3), trim codes 0 and 63 | at least 45 | 52.48 | deg | ff_cold code=63 | 52.48 | 71.331 | met on the schematic |
| trim switch gates off the state of code 32, 8 to 12 us after the supply ramp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| peak excursion of vout within 2 us of a code change from 0 to 63 and back, 40 mVpp tone included | at most 100 | 20.897 | mV | ff_cold | 18.247 | 20.897 | met on the schematic |
| trim switch gates off the state of their code in the last 2 us of codes 0, 63 and 0 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

The fourth-order cascade, signoff/nosvdba4.toml, from the same run, with both sections' VDBAs and the bias extracted and folded as in nosvdba, at code 32 and without mismatch:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain of a 2.3 MHz tone 8 to 12 us after a 10 ns supply ramp, band-pass, low range | at least -3, at most 1.5 | -0.43169 | dB | tt | -0.43169 | -0.43169 | met on the schematic |
| trim switch gates of all four VDBAs off their code-32 levels in the measuring window | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| band-pass f0, low range, the geometric mean of the -3 dB edges | at least 1.61, at most 2.99 | 1.732 | MHz | ss_hot | 1.732 | 2.7608 | met on the schematic |
| band-pass f0, high range, the geometric mean of the -3 dB edges | at least 3.22, at most 5.98 | 3.5027 | MHz | ss_hot | 3.5027 | 5.5937 | met on the schematic |
| f0 high range over f0 low range | at least 1.9, at most 2.1 | 2.0263 |  | tt | 2.0223 | 2.0263 | met on the schematic |
| band-pass peak gain, low range | at least -1.5, at most 1.5 | -0.7427 | dB | ss_hot | -0.7427 | -0.081109 | met on the schematic |
| band-pass peak gain, high range | at least -1.5, at most 1.5 | 0.72158 | dB | ff_cold | -0.65051 | 0.72158 | met on the schematic |
| -3 dB bandwidth over f0, low range | at least 45, at most 75 | 65.285 | % | ss_cold | 62.902 | 65.285 | met on the schematic |
| attenuation at f0/4 against the peak, low range | at least 22 | 23.295 | dB | ss_hot | 23.295 | 23.895 | met on the schematic |
| attenuation at 4 f0 against the peak, low range | at least 22 | 23.747 | dB | ss_hot | 23.747 | 24.436 | met on the schematic |
| THD at 100 mVpp input at f0, band-pass, low range | at most -40 | -43.586 | dB | ss_cold | -46.796 | -43.586 | met on the schematic |
| bias core current 20 us after a 10 ns ramp, both sections on the bias | at least 5, at most 20 | 16.8 | uA | ff_hot vdd=1.32 | 9.3127 | 16.8 | met on the schematic |
| bias core current 20 us after a 100 us ramp, both sections on the bias | at least 5, at most 20 | 16.8 | uA | ff_hot vdd=1.32 | 9.3127 | 16.8 | met on the schematic |
| start-up injector current 20 us after a 10 ns ramp | at most 10 | 2.6614 | nA | ff_hot vdd=1.32 | 0.0034784 | 2.6614 | met on the schematic |
| start-up injector current 20 us after a 100 us ramp | at most 10 | 2.6614 | nA | ff_hot vdd=1.32 | 0.0034784 | 2.6614 | met on the schematic |
| phase margin of the first section's output buffer in the cascade, band-pass, high range | at least 45 | 65.768 | deg | ff_cold | 65.768 | 75.175 | met on the schematic |
| phase margin of the first section's output buffer in the cascade, low-pass, high range | at least 45 | 67.618 | deg | ff_cold | 67.618 | 76.379 | met on the schematic |
| phase margin of the first section's output buffer in the cascade, high-pass, high range | at least 45 | 64.314 | deg | ff_cold | 64.314 | 74.208 | met on the schematic |
| phase margin of the first section's output buffer in the cascade, notch, high range | at least 45 | 69.957 | deg | ff_cold | 69.957 | 76.812 | met on the schematic |
| low-pass gain at 100 kHz, low range | at least -1.5, at most 1.5 | -0.11108 | dB | ss_hot | -0.11108 | -0.078292 | met on the schematic |
| high-pass gain at ten times f0, low range | at least -1.5, at most 1.5 | -0.90046 | dB | ss_hot | -0.90046 | -0.78324 | met on the schematic |
| notch depth against the 100 kHz gain, low range | at most -20 | -62.362 | dB | ss_cold | -86.832 | -62.362 | met on the schematic |
| notch frequency, low range | at least 1.61, at most 2.99 | 1.7378 | MHz | ss_hot | 1.7378 | 2.7405 | met on the schematic |
| -6 dB envelope width at the output over the input's, 2.3 MHz Gaussian burst of 60% bandwidth, 100 mVpp | at most 1.3 | 1.2149 |  | tt | 1.2149 | 1.2149 | met on the schematic |
| supply power, high range, idle | at most 2.4 | 2.1187 | mW | tt | 2.1187 | 2.1187 | met on the schematic |
| band-pass f0 of two model sections in series against the transistors' cascade, low range | at most 5 | 0.28787 | % | ff_hot | 0.078348 | 0.28787 | met on the schematic |
| band-pass f0 of two model sections in series against the transistors' cascade, high range | at most 5 | 0.48018 | % | ff_hot | 0.27648 | 0.48018 | met on the schematic |

The drawn VDBA alone, extracted, in benches/vdba.sp, with vbn and vbb from the extracted bias cell:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VDBA transconductance, high range over low range, extracted cell alone | at least 1.9, at most 2.1 | 1.9911 |  | ff_hot | 1.9911 | 2.0056 | met |

The drawn bias cell alone, extracted, in benches/bias_supply.sp:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA tail current change from 1.08 to 1.32 V, drawn bias cell alone, extracted | at least -0.4, at most 0.4 | 0.036399 | % | ss_cold | 0.026197 | 0.036399 | met |

Two rows stay open in signoff/pending with the records of their attempts (doc/attempts): the tail's top device is 33.3 mV short of its own saturation voltage at the 0.53 V trough at ss_hot (Design failures, Tail margin at the hot corners), and the bias cell's share of the tail current's mismatch is 0.84% against 0.7% (Design failures, Bias cell mismatch; 0.79% on Magic's unfolded netlist in the run of bda6a5b). The crossing rows of make crossings and make trim, the section's THD aim of -46 dB (-45.93 dB for the biquad at ss_cold) and the sections' tracking under mismatch in make records stand there too. make crossings and make trim were not rerun after the split into sections and C1's plate lead, so doc/crossings.rst and doc/trim.rst hold the runs named in them.

## Running it

On a fresh machine with the IHP SG13G2 kit under PDK_ROOT, ngspice, Icarus Verilog, KLayout's Python module, ORFS under FLOW_HOME (with OpenROAD, OpenSTA and Yosys) and signoff:

    make setup && make main     # installs the Python packages, then the band-pass response at typical
    make logic                  # the decoder's Icarus bench and reset test, into build/logic
    make test                   # the layout, its rule check and its folded extraction, the decoder netlist, the model, pytest, signoff run on every configuration, and the open items
    make crossings              # each block's shortest bench at the crossings outside CI, into doc/crossings.rst
    make trim                   # the trim bench at every corner and crossing and over 40 mismatch samples, into doc/trim.rst
    make folded                 # the drawn cells, Magic's extraction and its folded netlist, into build/folded
    make decoder                # the decoder's flow to the routed block and its SPICE netlist, into build/decoder
    make flow                   # the decoder's ORFS flow and its figures, into build/flow
    make records                # the model's records at the corners and temperatures, into doc/records.rst, and the cascade under mismatch, into doc/records_cascade.rst
    make datasheet              # after make test and make records: the datasheet's tables and plots in doc/

The project needs the sign-off command `signoff`. Its last line is the verdict, and only SIGNOFF PASS is signed off. While items in signoff/pending are open, the verdict is SIGNOFF OPEN.

.ci/run runs `make setup`, `make main` and `make test` on the clean clone, so both of the first two commands are proved on every landing. The whole run of commit ed64e4d took 21.5 minutes and 134 CPU-minutes on 8 cores, under the 30 minutes and 200 CPU-minutes that CI has; by its CPU time, 2 cores would take a little over an hour (not run). Of its 21.5 minutes, signoff run of signoff/nosvdba.toml took 12.3 minutes for the rows (738 s) and 3.4 minutes for the planted faults (201 s), and signoff run of signoff/nosvdba4.toml 2.9 minutes for the rows (175 s) and 0.8 minutes for its fault (46 s). The cascade's benches were timed at tt before they were added (signoff sim, one thread each): bandpass 21 s, thd 36 s, main 41 s, stability 52 s, modes 28 s, power 25 s, pulse 58 s, model 34 s and startup 33 s a supply end. The run of commit bda6a5b, before the filter simulated the folded cells, took 43.5 minutes and 269 CPU-minutes: every operating point of the whole filter took 6 to 8 s in dynamic gmin stepping, on 640 transistors where the folded cells hold 173 (Design failures, CI time of the whole filter).

`make trim` at every corner, crossing and 40 mismatch samples took 77 minutes on 6 cores (431 CPU-minutes), before the filter simulated the folded cells.
