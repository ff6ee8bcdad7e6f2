nosvdba datasheet
=================

Band-select biquad for ultrasound receive, 2.3 MHz and 4.6 MHz, IHP SG13G2

Description
-----------

nosvdba is a resistorless second-order filter for the receive channel of a wearable ultrasound patch. Two voltage differencing buffered amplifiers (VDBA) and two trimmed MIM capacitors of 10 pF at the default code form a two-integrator loop. Band-pass at 2.3 MHz is the main function, and the range pin doubles both transconductances for 4.6 MHz. Low-pass, high-pass and notch come from the same loop by steering the input to a different node.

Both transconductances are set by one constant-gm bias on an rppd resistor, so f0 follows 1/(R C) of two kit passives and not the transistors. The high range switches in a second input pair and tail in each VDBA at the same current density, which keeps the ratio of the two centre frequencies at 2.00 over process, supply, temperature and mismatch. With equal capacitors and equal transconductances Q is 1/a2, close to 1. The lag of the mirrors and buffers would raise it, more in the high range, and a triode PMOS in series with C1's driven plate gives back about as much lead, so Q stays at 0.99 to 1.07 and the band-pass peak within 0.4 dB over the corners.

- One supply of 1.08 V to 1.32 V, 0 C to 85 C
- Band-pass f0 at 2.3 MHz and 4.6 MHz within the specification's 30% window at every corner, untrimmed
- A six-bit capacitor trim that centres f0 within 1% of 2.3 MHz and 4.6 MHz after one trim at test
- No resistor in the signal path, and only gates on vin and vcm
- Under 1.2 mW in the high range at typical
- Static mode pins from a synthesised decoder of kit standard cells
- One drawn VDBA cell of 44,870 um2 with its trimmed capacitor, used for both VDBAs, and a drawn bias cell of 36,054 um2

Block diagram
-------------

::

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
    bias: vbn to every OTA tail, vbb to every buffer
    decoder: mode0 mode1 range en trim[5:0] -> sel1..3, rng, t[5:0] to the plate switches of both VDBAs

The transfer function from the three steered inputs is

::

    Vo = (V3 s^2 C1 C2 a2 + V2 s C1 gm2 a1 a2 + V1 gm1 gm2 a1 a2) / (s^2 C1 C2 + s gm2 C1 a2 + gm1 gm2 a1)

so w0 = sqrt(gm1 gm2 a1 / C1 C2) and Q = (1/a2) sqrt(gm1 C2 a1 / gm2 C1). The band-pass peak gain is a1. The capacitor plates are driven by unity buffers, so that a switch never sits in series with a capacitor.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vin
     - input
     - signal, 0.6 V common mode, gate load only
   * - vout
     - output
     - filter output, drives 1 pF
   * - vcm
     - input
     - 0.6 V mid-rail from the system, gate load only
   * - mode0, mode1
     - input
     - filter function, see the mode table
   * - range
     - input
     - 0 for 2.3 MHz, 1 for 4.6 MHz
   * - en
     - input
     - low mutes the filter: all three inputs at vcm, low range, trim code 32
   * - trim5 to trim0
     - input
     - capacitor trim code, static; 32 (100000) is the untrimmed filter, and a higher code lowers f0
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V

Modes
-----

.. list-table::
   :header-rows: 1

   * - en
     - mode1
     - mode0
     - Function
     - V1 (x1)
     - V2 (x2)
     - V3 (x3)
   * - 1
     - 0
     - 0
     - band-pass
     - vcm
     - vin
     - vcm
   * - 1
     - 0
     - 1
     - low-pass
     - vin
     - vcm
     - vcm
   * - 1
     - 1
     - 0
     - high-pass
     - vcm
     - vcm
     - vin
   * - 1
     - 1
     - 1
     - notch
     - vin
     - vcm
     - vin
   * - 0
     - x
     - x
     - muted
     - vcm
     - vcm
     - vcm

The mode and range pins are static. They are meant to change while the channel is idle, because each change kicks vin and vout (see Mode changes).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 85
     - C
   * - Mid-rail vcm
     -
     - 0.60
     -
     - V
   * - Source impedance of vin and vcm
     -
     - 1
     -
     - kohm
   * - Load on vout
     -
     - 1
     -
     - pF

Every figure below is given at the five corners of this table. The passives follow the process, with high rppd and cmim (wcs) on the slow corners and low (bcs) on the fast ones.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - rppd and cmim
   * - tt
     - typical
     - 1.20
     - 27
     - typical
   * - ss_cold
     - slow
     - 1.08
     - 0
     - wcs
   * - ss_hot
     - slow
     - 1.08
     - 85
     - wcs
   * - ff_cold
     - fast
     - 1.32
     - 0
     - bcs
   * - ff_hot
     - fast
     - 1.32
     - 85
     - bcs

Electrical characteristics
--------------------------

The tables are made by tools/datasheet_table.py from spec/values.csv of the whole run named in their first line, and are not edited by hand. Min and max are over the five corners, and over the supply ends where a row sweeps them. Typ is the tt value, or the mean of the samples for a row that draws mismatch, and -- for a row that does not run at tt alone. Mismatch rows take 40 fixed-seed samples at the corners that the row names. Margin is the distance from the worst value to the nearest limit, in the row's unit.

The column From says what was simulated:

- transistors: the whole filter or one block in ngspice, with both VDBAs and the bias as the netlists extracted from their drawn cells (capacitance only; from commit a6c4058 with identical parallel fingers folded into one instance with m, which leaves the nominal figures within 0.01% and draws mismatch anew), the plate drivers and switches from their schematics with estimated wire loads, and the decoder as the netlist of kit cells of its routed block;
- model: the Verilog-A model, fitted at that corner to block benches of the same netlists;
- RTL and flow: the decoder's SystemVerilog in Icarus, and the decoder through the stock OpenROAD flow.

.. include:: datasheet_tables.rst

Power and supply rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~

Power is the mean supply current of the whole filter at rest, with the inputs at vcm and en high, times vdd. The high range runs four OTAs and the low range two, and the four buffers draw the same current in both. Power follows the bias current, which the constant-gm loop sets from rppd. It is therefore highest at ff_hot, where rppd is low and vdd high.

Supply rejection is the band-pass gain from vin at its own peak over the gain from vdd to vout at the same frequency, with the kit buffers that hold the mode pins on the same supply.

Output offset
~~~~~~~~~~~~~

In band-pass mode the filter has no DC gain from vin, so the output rests at vcm plus the offsets of both OTAs and the output buffer. The offset rows give that level nominally at every corner and over 40 mismatch samples at tt, ss_hot and ff_cold.

Start-up
~~~~~~~~

The bias is a cascoded beta multiplier with a static start-up that senses the core's own state. It starts from supply ramps of 10 ns and 100 us to both 1.08 V and 1.32 V at every corner, and the start-up injector then carries under 10 nA. Start-up is judged on the current in the rppd branch itself, 20 us after the ramp ends. The plot is the startup bench of the run of the tables, drawn by tools/datasheet_plots.py.

.. image:: startup.png

Mode changes
~~~~~~~~~~~~

Each change of mode, range or en switches transmission gates of 32 um by 1 um, whose gate charge couples into vin and vcm through the switch channels. The kick bench changes the pins every 5 us through kit buffers (low-pass, notch, high-pass, high range, then en low) with vin and vcm held by 1 kohm sources, and reads the largest excursion in the 2 us after each change. The decoder drives each complementary select from an inverter on the true select, so the two edges of a gate pair are one inverter apart and their charge does not cancel. The decoder is timed for the cascade's load, and in the biquad its faster select edges couple more charge into vin (218 mV worst at ff_cold, against 250 mV). With en low the output is read 4 us after en falls, and the muted_offset row holds it to vcm. A second run of the kick bench starts at code 0 with a 40 mVpp tone at 2.3 MHz, changes the code to 63 at 10 us and back to 0 at 20 us, and reads the largest excursion of vout in the 2 us after each change, the tone included (kick_trim), and the state of every switch gate in the last 2 us of each code (kick_trim_gates).

Trim
----

Each VDBA's capacitor is a fixed part of 6.52 pF and six binary plates of 1 to 32 units of 0.105 pF, which transmission gates switch onto the driven plate. Both VDBAs take the same code, so the ratio of the two ranges does not move with it. f0 falls with the code as 1/C, so the steps are about 1.5% of f0 near code 0 and 0.8% near code 63. Code 32 is the untrimmed filter, and every other table of this datasheet is at code 32.

A part is trimmed once at test, at 27 C and 1.2 V, to the code whose f0 lies nearest 2.3 MHz. The trim word is static and should be set before the channel is used, because the switches' gates take about 2 us to settle after a change, and vout moves while they do (kick_trim). With en low the decoder holds code 32 whatever the trim pins read, so each time en rises the code changes from 32 to the trimmed code.

make trim ran the trim bench at the five corners, at the crossings and over 40 mismatch samples at ss_hot and ff_cold, with both VDBAs and the bias extracted (started on commit 3c3f0a5; the trim bench's later changes, which only leave out the figures of a failed search and share the run-folder check, were in place for its later runs). doc/trim.rst holds every row of that run, misses included, and the table below is its corners run.

.. include:: trim_corners.rst

- The code found leaves f0 within 0.41% of 2.3 MHz and 0.47% of 4.6 MHz at the five corners, within 0.63% at the crossings, and within 0.78% over the 80 mismatch samples, against the 1% row.
- The two ranges want codes at most one step apart: 27 and 28 at tt, 11 and 12 at ss_cold, 8 and 8 at ss_hot, 51 and 52 at ff_cold and 44 and 44 at ff_hot (low and high range). A system that keeps one word for both ranges gives up to about one step, 1%, more error in the high range.
- At code 0 f0 lies at least 11.9% above its target (ss_hot, low range), and at code 63 at least 8.3% below it (ff_cold, high range). Over the mismatch samples the least room is 8.1% at the top (ss_hot) and 5.4% at the bottom (ff_cold), against the 5% row.
- The step from code 31 to 32 is 1.07 to 1.13 times the step of an ideal unit array between the measured ends, mismatch samples included.
- In the field the code found at 27 C and 1.2 V leaves f0 within 4.9% of its target at the corners' own temperature and supply (ff_hot, high range), within 4.7% over the mismatch samples, and 5.4% (low range) and 5.6% (high range) at the ff crossing at 85 C and 1.08 V, which misses the 5% row and stands in signoff/pending. The goal of 2% holds only near 27 C: the error is the untrimmed filter's own drift with temperature, which a trim at one temperature does not remove.

f0 against the code at the five corners, from the model fitted at each corner (make records on commit 459518b, both VDBAs and the bias extracted). The model's f0 lies within 0.27% of the transistors' at codes 0, 32 and 63 at every corner (model bench):

.. image:: trim_f0.png

Frequency response
------------------

Band-pass in both ranges at the five corners, from the same whole run (bandpass bench, transistors):

.. image:: bandpass.png

The four modes at tt, low range (bandpass and modes benches, transistors):

.. image:: modes.png

Linearity
---------

THD at 100 mVpp at f0 is a row of the specification at every corner, and a project row holds it over 40 mismatch samples at ss_cold and ss_hot. It is dominated by HD2 from the second OTA, whose input common mode swings with the signal and moves its tail current, both through the tail's own output conductance and through vbn, the gate line of every tail, which the tail nodes reach through the tails' drain-gate capacitance. A gate capacitor in the bias cell and a copy of it in each section (80 pF of gate area each, 55 to 59 pF at vbn's own level) hold vbn down at f0, and the drawn VDBA keeps its tail node's wiring away from vbn. C1's plate lead, which brings Q near its ideal value, lowers THD by a further 1.5 to 3.5 dB. At ss_cold, the worst corner, the thd bench of the run of the tables reads HD2 of -46.3 dB and HD3 of -56.4 dB (THD -45.9 dB), and every one of the 80 mismatch samples is at or below -43.7 dB. THD against amplitude comes from the model (below), which carries the OTA's tanh limit and its gm against input common mode. At 100 mVpp the model reads lower THD than the transistors at the same corner (the crosses in the plot), so its 1% points are upper estimates. The curves are the records of make records (below), and the crosses the thd bench of the run of the tables.

.. image:: thd_amplitude.png

Fourth-order cascade
--------------------

nosvdba4 is two biquad sections in series, on one bias and one decoder, for a steeper band-select. Both sections take the same mode, range and trim code, and their f0 track through the shared bias. The band-pass is fourth order, with its -3 dB bandwidth at 61 to 65% of f0, attenuation of 23 dB or more at f0/4 and 4 f0, and 40 dB a decade skirts. Each section's C1 plate is driven through a triode PMOS of about 360 ohm at tt, whose lead cancels the excess phase of the mirror poles and buffers, so that one section peaks within 0.4 dB and the cascade within 0.75 dB. A 1 kohm rppd resistor between the sections keeps the first section's output buffer stable with the second section's gates as its load. Each section carries its own vbn capacitor.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vin
     - input
     - signal into the first section, 0.6 V common mode, gate load only
   * - vout
     - output
     - output of the second section, drives 1 pF
   * - vcm
     - input
     - 0.6 V mid-rail from the system to both sections, gate load only
   * - mode0, mode1
     - input
     - filter function of both sections, see the mode table
   * - range
     - input
     - 0 for 2.3 MHz, 1 for 4.6 MHz
   * - en
     - input
     - low mutes both sections: all inputs at vcm, low range, trim code 32
   * - trim5 to trim0
     - input
     - capacitor trim code of both sections, static, as for the biquad
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V

The cascade is judged by signoff/nosvdba4.toml at the five corners at code 32, without mismatch. Band-pass in both ranges at the five corners, from the cascade's bandpass bench of the run named in the table below:

.. image:: cascade_bandpass.png

The echo pulse at tt is a 2.3 MHz Gaussian burst of 60% fractional bandwidth and 100 mVpp from a 1 kohm source. The -6 dB width of the output's envelope is 1.21 times the input's, against 1.3 at most (pulse bench of the same run):

.. image:: cascade_pulse.png

.. include:: datasheet_cascade.rst

The cascade under mismatch is recorded by make records, outside CI. Over 40 samples at tt, ss_hot and ff_cold its peak stays within -0.78 to +0.77 dB, its bandwidth within 61.6 to 66.7% of f0 and its attenuation at 22.9 dB or more, and over 40 samples at ss_cold its THD at -42.08 dB or lower. The two sections detune by up to 6.96% (ff_cold sample 20), wider than the 3% bound that the records set, because they draw their mismatch apart:

.. include:: records_cascade.rst

Verilog-A model
---------------

model/vdba.va, model/driver.va and model/tgate.va are compiled by OpenVAF at build time (make model). The VDBA is written as its equations:

- Iz = imax tanh(gm Vd / imax) (1 + kcm (Vcm,in - vcm)), with Vd the input difference behind one mirror pole, a z-node conductance and capacitance, and input capacitance at P and N;
- Vw = a Vz through a pole pair;
- the plate driver as its gain and an output impedance of R plus L, and C1's plate lead as a resistor;
- the switch as its on-resistance, and the capacitors as capacitors.

The model bench takes gm in both ranges, imax, kcm, a, the z-node resistance and capacitance, the buffer poles, the plate driver's output impedance, the plate lead's resistance and the switch's on-resistance from block decks of the extracted vdba and bias and the schematic blocks at each corner. It then simulates the model's band-pass and the transistors' band-pass in its own decks and fits both. The model_f0 row holds the low-range error to 5% at every corner, and a project row does the same for the high range. The planted fault that halves one PMOS output mirror in the vdba moves the model's f0 out of the specification's window, and a fault entry of its own checks that.

Records
~~~~~~~

The records below are too long for CI. make records runs the model bench at the five corners and at 0, 27, 50 and 85 C at tt, and tools/model_records.py runs the model's modes, a THD sweep up to the 1% point, a 50 mV input step and the temperature sweep from those fits. A record that misses a row is listed at its end.

.. include:: records.rst

Decoder
-------

The decoder (rtl/decoder.sv) is combinational. It passes the trim word to the plate switches with en high and holds code 32 with en low. Its Icarus testbench checks all 16 input states with eleven trim codes against the mode table written out apart from the RTL, and a reset test powers up with unknown inputs, the trim pins among them, and drives mode and range known with en low. It goes through the kit's stock OpenROAD flow with a virtual clock of 20 ns, pin to pin, with 5% derates at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. The transistor netlist that the filter simulates, circuits/decoder.sp, is written from the routed block of the same flow by tools/decoder_spice.py, with the port buffers that the flow inserts, and signoff checks that it equals a fresh build. The logic and flow rows are in the tables above.

Layout
------

One VDBA with its trimmed capacitor is drawn by layout/vdba.py and used for both VDBAs. The cell measures 220.1 um by 203.9 um (44,870 um2). It is clean in the kit's KLayout DRC deck and matched in LVS, and the project's own rule check measures the latch-up tie distance (LU.b) and wide-metal spacing on the GDS. The two OTAs sit in common-centroid rows with dummies at both ends. The fixed part of the capacitor forms a 2 by 2 square and the 63 trim units an 8 column array beside it, with the plate switches and keepers between them and the trim lines on the far side from z. The extracted capacitance on z is 166 fF besides the plates, of which 64 fF couples to the trim units' bottom plates and 12 fF to cb (signoff extract on commit 9abdae1).

.. image:: vdba_layout.png

The picture is drawn by layout/plot.py from the GDS that make layout writes.

The bias cell is drawn by layout/bias.py and measures 36,054 um2, about half of it the NMOS gate capacitor on vbn (80 pF of gate area, 55 to 59 pF at vbn's level). The sixteen units and the unit diode form a two-row common centroid with dummies, the rppd resistor lies between dummy strips, and the core mirror and the two output legs are interleaved. It is clean in DRC and LVS in its own configuration, signoff/bias.toml, and both drawn cells are simulated extracted in every bench.

.. image:: bias_layout.png

The plate drivers, the plate lead, the switches, the decoder and the cascade's isolation resistor are not drawn.

Open items
----------

The items below stand open in signoff/pending, with their figures:

- The tail's top device is 33.3 mV short of its own saturation voltage at the 0.53 V common-mode trough at ss_hot, where the OTA's gm falls 1.9%. It is positive at the other four corners. Four attempts, each of which broke the buffers' phase margin, the OTA's HD2 or the linearity, are recorded with the row.
- The bias cell's tail current under mismatch is 0.84% sigma over mean at tt against a budget of 0.7%, after four recorded attempts (0.79% on Magic's unfolded netlist, whose fingers draw their width and length errors apart). The f0 rows under mismatch are met.
- The trim's error in the field at the ff crossing at 85 C and 1.08 V (make trim): 5.4% (low range) and 5.6% (high range) against 5%, from the untrimmed filter's own drift with temperature.
- The cascade's two sections detune by up to 6.96% under mismatch (make records, ff_cold sample 20), against the 3% bound of the records, while the cascade's peak, bandwidth and attenuation hold over the same samples.
- Each section aims for -46 dB THD nominal at every corner, so that the cascade keeps 2 dB at its -40 dB row. The biquad reads -45.93 dB at ss_cold and -48.9 dB or lower at the other corners, and the cascade's row is met at -43.59 dB worst.
- Rows of the crossing runs outside CI: the tail margin at 85 C and 1.08 V (-62.9 mV with ss devices and bcs passives, -1.7 mV with ff devices), the OTA's HD3 0.1 dB short at ff with wcs passives at 0 C and 1.08 V, and the buffer's 60 deg budget at tt, which reads 58.2 deg at two crossings. THD and every buffer in the filter hold their rows at every crossing.
