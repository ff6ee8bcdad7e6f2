nosvdba datasheet
=================

Band-select biquad for ultrasound receive, 2.3 MHz and 4.6 MHz, IHP SG13G2

Description
-----------

nosvdba is a resistorless second-order filter for the receive channel of a wearable ultrasound patch. Two voltage differencing buffered amplifiers (VDBA) and two 10 pF MIM capacitors form a two-integrator loop. Band-pass at 2.3 MHz is the main function, and the range pin doubles both transconductances for 4.6 MHz. Low-pass, high-pass and notch come from the same loop by steering the input to a different node.

Both transconductances are set by one constant-gm bias on an rppd resistor, so f0 follows 1/(R C) of two kit passives and not the transistors. The high range switches in a second input pair and tail in each VDBA at the same current density, which keeps the ratio of the two centre frequencies at 2.00 over process, supply, temperature and mismatch. With equal capacitors and equal transconductances Q is 1/a2, close to 1, and the lag of the mirrors and buffers raises it a little, more in the high range.

- One supply of 1.08 V to 1.32 V, 0 C to 85 C
- Band-pass f0 at 2.3 MHz and 4.6 MHz within the specification's 30% window at every corner, untrimmed
- No resistor in the signal path, and only gates on vin and vcm
- Under 1.2 mW in the high range at typical
- Static mode pins from a synthesised decoder of kit standard cells
- One drawn VDBA cell of 45,024 um2, used for both VDBAs, and a drawn bias cell of 36,054 um2

Block diagram
-------------

::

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
    bias: vbn to every OTA tail, vbb to every buffer
    decoder: mode0 mode1 range en -> sel1..3, rng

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
     - low mutes the filter: all three inputs at vcm, low range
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

- transistors: the whole filter or one block in ngspice, with both VDBAs and the bias as the netlists extracted from their drawn cells (capacitance only), the plate drivers and switches from their schematics with estimated wire loads, and the decoder as its synthesised netlist of kit cells;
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

Each change of mode, range or en switches transmission gates of 32 um by 1 um, whose gate charge couples into vin and vcm through the switch channels. The kick bench changes the pins every 5 us through kit buffers (low-pass, notch, high-pass, high range, then en low) with vin and vcm held by 1 kohm sources, and reads the largest excursion in the 2 us after each change. The decoder drives each complementary select from an inverter on the true select, so the two edges of a gate pair are about 1 ns apart and their charge does not cancel. With en low the output is read 4 us after en falls, and the muted_offset row holds it to vcm.

Frequency response
------------------

Band-pass in both ranges at the five corners, from the same whole run (bandpass bench, transistors):

.. image:: bandpass.png

The four modes at tt, low range (bandpass and modes benches, transistors):

.. image:: modes.png

Linearity
---------

THD at 100 mVpp at f0 is a row of the specification at every corner, and a project row holds it over 40 mismatch samples at ss_cold and ss_hot. It is dominated by HD2 from the second OTA, whose input common mode swings with the signal and moves its tail current, both through the tail's own output conductance and through vbn, the gate line of every tail, which the tail nodes reach through the tails' drain-gate capacitance. An 80 pF gate capacitor in the bias cell holds vbn down at f0, and the drawn VDBA keeps its tail node's wiring away from vbn. At ss_cold, the worst corner, the thd bench of the run of the tables reads HD2 of -44.9 dB and HD3 of -55.2 dB (THD -44.5 dB), and every one of the 80 mismatch samples is at or below -41.7 dB. THD against amplitude comes from the model (below), which carries the OTA's tanh limit and its gm against input common mode. At 100 mVpp the model reads lower THD than the transistors at the same corner (the crosses in the plot), so its 1% points are upper estimates. The curves are the records of make records (below), and the crosses the thd bench of the run of the tables.

.. image:: thd_amplitude.png

Verilog-A model
---------------

model/vdba.va, model/driver.va and model/tgate.va are compiled by OpenVAF at build time (make model). The VDBA is written as its equations:

- Iz = imax tanh(gm Vd / imax) (1 + kcm (Vcm,in - vcm)), with Vd the input difference behind one mirror pole, a z-node conductance and capacitance, and input capacitance at P and N;
- Vw = a Vz through a pole pair;
- the plate driver as its gain and an output impedance of R plus L;
- the switch as its on-resistance, and the capacitors as capacitors.

The model bench takes gm in both ranges, imax, kcm, a, the z-node resistance and capacitance, the buffer poles, the plate driver's output impedance and the switch's on-resistance from block decks of the extracted vdba and bias and the schematic blocks at each corner. It then simulates the model's band-pass and the transistors' band-pass in its own decks and fits both. The model_f0 row holds the low-range error to 5% at every corner, and a project row does the same for the high range. The planted fault that halves one PMOS output mirror in the vdba moves the model's f0 out of the specification's window, and a fault entry of its own checks that.

Records
~~~~~~~

The records below are too long for CI. make records runs the model bench at the five corners and at 0, 27, 50 and 85 C at tt, and tools/model_records.py runs the model's modes, a THD sweep up to the 1% point, a 50 mV input step and the temperature sweep from those fits. A record that misses a row is listed at its end.

.. include:: records.rst

Decoder
-------

The decoder (rtl/decoder.sv) is combinational. Its Icarus testbench checks all 16 input states against the mode table written out apart from the RTL, and a reset test powers up with unknown inputs and drives them known with en low. It goes through the kit's stock OpenROAD flow with a virtual clock of 20 ns, pin to pin, with 5% derates at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. The transistor netlist that the filter simulates, circuits/decoder.sp, is written from the same synthesis by tools/decoder_spice.py, and signoff checks that it equals a fresh build. The logic and flow rows are in the tables above.

Layout
------

One VDBA with its 10 pF capacitor is drawn by layout/vdba.py and used for both VDBAs. The cell measures 218.5 um by 206.1 um (45,024 um2). It is clean in the kit's KLayout DRC deck and matched in LVS, and the project's own rule check measures the latch-up tie distance (LU.b) and wide-metal spacing on the GDS. The two OTAs sit in common-centroid rows with dummies at both ends, and the four 2.5 pF plates form a 2 by 2 square with z on the track farthest from the range lines. The extracted wiring on z is 87 fF besides the capacitor.

.. image:: vdba_layout.png

The picture is drawn by layout/plot.py from the GDS that make layout writes.

The bias cell is drawn by layout/bias.py and measures 36,054 um2, about half of it an 80 pF NMOS gate capacitor on vbn. The sixteen units and the unit diode form a two-row common centroid with dummies, the rppd resistor lies between dummy strips, and the core mirror and the two output legs are interleaved. It is clean in DRC and LVS in its own configuration, signoff/bias.toml, and both drawn cells are simulated extracted in every bench.

.. image:: bias_layout.png

The plate drivers, switches and decoder are not drawn.

Open items
----------

The items below stand open in signoff/pending, with their figures:

- The tail's top device is 33.3 mV short of its own saturation voltage at the 0.53 V common-mode trough at ss_hot, where the OTA's gm falls 1.9%. It is positive at the other four corners. Four attempts, each of which broke the buffers' phase margin, the OTA's HD2 or the linearity, are recorded with the row.
- The bias cell's tail current under mismatch is 0.79% sigma over mean at tt against a budget of 0.7%, after four recorded attempts. The f0 rows under mismatch are met.
- Rows of the crossing runs outside CI: the tail margin at 85 C and 1.08 V (-62.9 mV with ss devices and bcs passives, -1.7 mV with ff devices), the OTA's HD3 0.1 dB short at ff with wcs passives at 0 C and 1.08 V, and the buffer's 60 deg budget at tt, which reads 58.2 deg at two crossings. THD and every buffer in the filter hold their rows at every crossing.
