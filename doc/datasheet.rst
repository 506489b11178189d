vtmon datasheet
===============

vtmon reports the threshold voltage (VT) of the sg13_lv NMOS that a CMOS
image sensor on IHP SG13G2 uses as its pixel source follower (W/L =
0.5/0.35 um), to within 10 mV at every corner and without trim. The column
readout uses the figure to set its bias and black level. The IP needs no
matched devices and calibrates itself after every enable.

One device under test (DUT), with source and body at ground, is fed ID
and then 4 ID by a six-cell dynamic current copier. Under the square law
sqrt(ID) is a straight line in VGS, and the line through the two points
crosses zero at

    VT = 2 VGS(ID) - VGS(4 ID)

A ratio-independent, gain-insensitive switched-capacitor subtractor forms
this value over six non-overlapping phases and holds it on ``vout``. Its
preliminary phases store the amplifier's offset and finite-gain error on a
correction capacitor (Cc) before each main charge transfer, so the result
depends neither on the capacitor ratio nor on ``vcm``. Every switch has a
half-size dummy. A SystemVerilog sequencer loads the copier, runs two
calibration frames, raises ``ready`` and then extracts once every frame.
The technique follows "Design of a High-Precision MOSFET Threshold Voltage
Extractor" (Ha, Jeon, Park and Yu), sections II to IV.

::

    iref --> [B1 copier, 6 cells] --out1 (ID)----+
                                  --out4 (4 ID)--+--> [B2 DUT stage] --vg--> [B3 SC network <-> B4 amplifier] --> vout
    clk, en --> [sequencer] --> [B5 phase drivers, vddl to vdda] --> every switch

The blocks are:

- B1, six cascoded PMOS copier cells. In every phase one cell refreshes
  from ``iref``, one drives ``out1`` and four drive ``out4``.
- B2, the DUT with its steering switches, a dump device and a small park
  current that holds the DUT node during loading.
- B3, the cap_cmim subtracting network (C1 to C4 of 0.5 pF, Cc of 1 pF).
- B4, a two-stage amplifier with a rail-to-rail class-AB output, Miller
  compensated, with its own bias and start-up.
- B5, level-shifting phase drivers with controlled turn-off edges.

B3 and B4 form one drawn cell, ``sc_core``. Every other block is simulated
from its schematic.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 12 18 60

   * - Pin
     - Direction
     - Range
     - Function
   * - vdda
     - supply
     - 3.0 to 3.6 V
     - Analog supply (sg13_hv devices only, the DUT aside)
   * - vddl
     - supply
     - 1.08 to 1.32 V
     - Logic supply
   * - vss
     - ground
     - 0 V
     - Common ground, DUT source and body
   * - iref
     - input
     - about vdda - 1 V
     - ID = 2 uA, sunk by the host from the copier's refresh node
   * - vcm
     - input
     - 0.60 V
     - Common-mode reference of the amplifier
   * - clk
     - input
     - vddl
     - 2 MHz clock
   * - en
     - input
     - vddl
     - Enable, asynchronous. Each rising edge, and the power-on reset's
       release while en is high, restarts loading and calibration. en may
       be tied to vddl when vdda is up before vddl (see "Enable and
       start-up").
   * - vout
     - output
     - 0.1 to 1.1 V
     - VT, to be sampled by the next stage (2 pF) at the falling edge of
       ``valid``
   * - valid
     - output
     - vddl
     - High in phase 6 of every trusted frame
   * - ready
     - output
     - vddl
     - High after the calibration frames, low while ``en`` is low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Condition
     - Range
     - Note
   * - Analog supply vdda
     - 3.0 to 3.6 V
     - See the gate-voltage caveat below
   * - Logic supply vddl
     - 1.08 to 1.32 V
     -
   * - Temperature
     - -20 to 85 C
     -
   * - Clock clk
     - 2 MHz
     - Driven through 100 ohm with 1 ns edges in every testbench
   * - Reference current iref
     - 2 uA sunk
     - Testbenches sink it with 10 Mohm and 0.5 pF across the source, so the
       delivered current is 2.19 to 2.26 uA
   * - Common-mode reference vcm
     - 0.60 V
     - Driven through 1 kohm
   * - Load on vout
     - 2 pF sampling capacitor
     - Sampled at the falling edge of ``valid``
   * - Power-up
     - vdda first, then vddl
     - Testbenches raise ``en`` after both supplies are up

The sign-off corners are tt (3.3 V, 1.2 V, 27 C), ss_cold (ss devices,
worst-case passives, 3.0 V, 1.08 V, -20 C) and ff_hot (ff devices,
best-case passives, 3.6 V, 1.32 V, 85 C).

Gate-voltage caveat
~~~~~~~~~~~~~~~~~~~

At vdda = 3.6 V a fully driven HV switch sees 3.6 V from gate to source.
That is 9% above the largest VGS of 3.3 V that the kit's process
specification (sections HV-NMOS and HV-PMOS) gives for the sg13_hv devices.
The specification of this IP sets the analog supply to 3.6 V on sg13_hv
devices, so the circuit has no fix for it. Every HV NMOS that can
see the full supply from gate to source has L of at least 0.6 um, and every
such HV PMOS at least 0.5 um. You should treat operation above vdda = 3.3 V
as a reliability risk that your product qualification must cover.

Operation
---------

Frame
~~~~~

A frame has six phases of two clock cycles each (1 us at 2 MHz). Each
phase ends in a 250 ns break-before-make gap, which the sequencer starts on
the falling clock edge. In the gap the switches open in a fixed order: the
summing-node side, then the input side, then the copier routing and the
DUT steering, each at least 2 ns after the one before. The copier's current
routing is make-before-break, so ``out1`` and ``out4`` always flow into
the DUT or into the dump.

.. list-table::
   :header-rows: 1
   :widths: 8 12 80

   * - Phase
     - DUT current
     - SC network
   * - 1
     - ID
     - C1 to C4 sample VGS1
   * - 2
     - 4 ID
     - Preliminary transfer from C3 to C4, amplifier error stored on Cc
   * - 3
     - 4 ID
     - Main transfer from C1 to C2, corrected by Cc
   * - 4
     - ID
     - C1 and C3 sample VGS1 again
   * - 5
     - ID
     - Preliminary transfer from C4 to C3, error stored on Cc
   * - 6
     - ID
     - Main transfer from C2 to C1, vout = 2 VGS1 - VGS2, ``valid`` high

``valid`` rises half a clock cycle into phase 6 and falls on its last rising
clock edge, half a cycle before the first phase-6 switch opens. Sample
``vout`` at the falling edge of ``valid``.

.. figure:: frame_timing.png

   Frame and start-up timing at PHASE_CYCLES = 2, drawn by
   ``tools/plots.py`` from the sequencer's rules (``rtl/vtmon_seq.sv``), not
   from a simulation.

Enable and start-up
~~~~~~~~~~~~~~~~~~~

The amplifier and its bias start with vdda and do not depend on ``en``.
While ``en`` is low the sequencer is held in reset, every copier gate is
held at vdda, a keeper carries ``iref``, the DUT carries no current and
``ready`` is low.

A power-on reset cell on vddl holds every sequencer register in reset
until vddl is up, and its release starts the load as an ``en`` edge does,
so ``en`` may be tied to vddl or rise with it. The cell trips at 0.42 to
0.91 V of vddl and releases 0.2 to 0.9 us later, over vddl ramps of 1 us to
1 ms (``por`` bench at every corner, clean-clone CI run of commit
80b5f35). It watches vddl alone. If vdda is still
ramping when the sequencer is released, ``ready`` can rise over an output
that is not yet valid: with both supplies ramping over 100 us and ``en``
high from the start, ``ready`` rose with vdda at 2.54 V and the output was
189 mV off until vdda was up (``make settling`` at tt on commit 441cbc4). Bring vdda up
before vddl, or raise ``en`` once vdda is within its range.

After ``en`` rises it passes a two-flop synchroniser. After a one-cycle
pre-load step, one load frame refreshes every copier cell once while both
copier outputs flow into the dump. Two calibration frames follow, and
``ready`` rises in phase 6 of the second, 38.3 clock cycles after ``en`` at
every corner against the 128 allowed. From then on every frame gives a new result. If
``en`` falls in the middle of a frame, every switch opens in the order above
and ``ready`` falls.

.. figure:: startup.png

   Start-up of the whole circuit with the product DUT at tt: ``vout``, the
   next stage's sampled value, ``en``, ``valid`` and ``ready``. Run: the
   clean-clone CI run of commit 80b5f35 (``startup.txt`` of extract_product
   at tt; extracted sc_core, every other block from its schematic), drawn by
   ``make plots``.

Real-number model
-----------------

``rtl/vtmon_model.sv`` is a SystemVerilog model of the whole IP for
system simulation, with the pins of the circuit: vdda, vddl, vss, iref (the
delivered current, in amperes), vcm and vout as ``real``, and clk, en,
valid and ready as logic. It runs the sequencer's own RTL, so the frame,
``valid`` and ``ready`` follow the circuit cycle for cycle, and it forms
``vout`` from the equations of the blocks: the DUT's swept ID-VGS curve,
the copier's gain and ratio error, the subtractor's error as a plane in
VGS1 and VGS2 - VGS1, and the amplifier's offset and first-order settling.
It holds no noise, and its logic stays unknown until vddl is above 0.9 V.

It reads its parameters at time zero from ``model.params`` in the
simulator's working folder, one ``name = value`` a line, and stops with an
error when the file or a parameter is missing or a line is garbled. The
``model`` bench of ``signoff/vtmon.toml`` writes that file at a corner from
block runs of the circuit and compares the model with the whole circuit
there. ``benches/logic_model.params`` holds the parameters at tt (``make
logic-params`` writes it again). Compile the model with
``rtl/seq_line.sv``, ``rtl/seq_late_line.sv`` and ``rtl/vtmon_seq.sv``
(``iverilog -g2012``); ``benches/model_tb.sv`` is a small example bench.

Electrical characteristics
--------------------------

Every figure below was printed by the clean-clone CI run of commit 80b5f35
(``signoff run`` of ``signoff/vtmon.toml``, which ends SIGNOFF OPEN on the
two pending driver rows, and of ``signoff/vtmon_core.toml``, which ends
SIGNOFF PASS). Typical is tt. Worst is the worst of tt,
ss_cold and ff_hot, with its corner, except where a row is held at tt
alone. The source column says whether a figure comes from the schematic,
from the extracted layout of ``sc_core`` with every other block from its
schematic, or from the model. ``signoff`` names every row of
``signoff/vtmon.toml`` "on the schematic" even where its bench runs the
extracted core, so the source below follows each bench's own log.

Sign-off rows
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 16 32

   * - Parameter
     - Limit
     - Typical
     - Worst
     - Source
   * - Extraction error, product DUT 0.5/0.35 um, \|VT - regression VT\|
     - 10 mV
     - 0.29 mV
     - 0.84 mV (ff_hot)
     - extracted core
   * - Extraction error, check DUT 2/1 um
     - 10 mV
     - 0.15 mV
     - 0.51 mV (ss_cold)
     - extracted core
   * - Extraction error, check DUT 0.3/0.13 um
     - 10 mV
     - 1.23 mV
     - 1.57 mV (ff_hot)
     - extracted core
   * - Extraction error, product DUT, 16 fixed-seed mismatch samples at tt
     - 10 mV
     -
     - 0.67 mV (sample 16)
     - extracted core
   * - Subtractor error, VGS1 = VGS2 from 0.4 to 1.0 V, whole chain, fixed
       2 pF on vout
     - 4 mV
     - 0.78 mV
     - 2.09 mV (ff_hot)
     - extracted core
   * - Subtractor error of ``sc_core`` alone, 3 ns and 10 ns turn-off edges
     - 4 mV
     - 2.08 mV
     - 2.54 mV (ff_hot)
     - extracted core
   * - Copier ratio error \|(I2 - 4 I1) / I2\|, ID = 2 uA
     - 2000 ppm
     - 9.3 ppm
     - 18.5 ppm (ff_hot)
     - schematic
   * - Amplifier phase margin, transfer configuration, 2 pF load
     - 55 deg min
     - 88.3 deg
     - 86.9 deg (ff_hot)
     - extracted core
   * - Enable to ready, output within 2 mV of final
     - 128 cycles
     - 38.3 cycles
     - 38.3 cycles (ss_cold)
     - extracted core
   * - Output change after ready, at the next stage's sampler
     - 2 mV
     - 0.16 mV
     - 0.16 mV (tt)
     - extracted core
   * - Supply current, vdda and vddl together, after ready, at tt
     - 500 uA
     - 117 uA
     -
     - extracted core
   * - DUT node, lowest, from the supply ramp on
     - 0 V min
     - +0.31 mV (long DUT)
     - +0.046 mV (long DUT, ff_hot)
     - extracted core
   * - DUT node, highest, from the supply ramp on
     - 1.2 V
     - 0.74 V (short DUT)
     - 0.81 V (short DUT, ss_cold)
     - extracted core
   * - Amplifier and its bias after a supply ramp from 0 V, \|output -
       input\| in unity feedback 10 us after the ramp
     - 5 mV
     - 0.57 mV
     - 0.63 mV (ff_hot)
     - extracted core
   * - DUT node range at start-up with clk held low
     - 0 to 1.2 V
     - +0.33 mV to 0.42 V
     - +0.31 mV (ss_cold) to 0.51 V (ss_cold)
     - schematic
   * - Start-up with en tied to vddl and 10 us ramps of both supplies,
       clock cycles from vddl at 90% to ready (the project's own row)
     - 128 cycles
     - 33.1 cycles
     - 38.1 cycles (ss_cold)
     - extracted core
   * - Start-up with en tied to vddl, DUT node (the project's own rows)
     - 0 to 1.2 V
     - +0.33 mV to 0.65 V
     - +0.31 mV (ss_cold) to 0.71 V (ss_cold)
     - extracted core
   * - Power-on reset trip level, vddl ramps of 1 us, 100 us and 1 ms
       (the project's own rows)
     - 0.4 to 1.0 V
     - 0.68 to 0.77 V
     - 0.42 V (ff_hot) and 0.91 V (ss_cold)
     - schematic
   * - Power-on reset release delay after the trip, same ramps
     - 0.1 to 2 us
     - 0.23 to 0.47 us
     - 0.20 us (ss_cold) and 0.93 us (ff_hot)
     - schematic
   * - Phase driver turn-off edge of ph and phb, 10 to 90%, on the largest
       SC line (a4o: 50.4 fF of the extracted core and 20 fF of wire).
       Missed, and pending
     - 3 to 10 ns
     - 10.45 and 11.18 ns
     - 10.59 and 12.65 ns (ss_cold); 16.0 and 17.5 ns at the ss_hot
       crossing
     - schematic
   * - Model against the transistors, \|model VT - transistor VT\|, product
       DUT, model fed by the same corner's block runs
     - 3 mV
     - 0.60 mV
     - 0.60 mV (held at tt)
     - model and extracted core
   * - Self-checking logic bench around the model: failed checks
     - 0
     - 0 of 1,184,171
     -
     - sequencer RTL and model
   * - Reset test in Icarus: outputs unknown after reset
     - 0
     - 0
     -
     - sequencer RTL
   * - Sequencer through the stock OpenROAD flow: route violations
     - 0
     - 0
     -
     - routed sequencer
   * - Sequencer setup slack, slow and fast corners, 5% derate
     - 0 ns min
     - no tt run
     - 1.15 ns (slow; fast 1.66 ns)
     - routed sequencer
   * - Sequencer hold slack, slow and fast corners, 5% derate
     - 0 ns min
     - no tt run
     - 0.12 ns (fast; slow 0.29 ns)
     - routed sequencer

With the next stage's sampler, which loads vout only while ``valid`` is
high, the subtractor error at 0.4 V is about 2.8 mV higher at tt. That
figure comes not from the CI run but from a development copy of the model
bench's subtractor deck (design notes, "Subtractor block against the whole
circuit").

The two stretch rows are met as well: the extraction error of the product
DUT at tt on the extracted core is 0.29 mV against 3 mV, and the copier
ratio error is 18.5 ppm (ff_hot) against 600 ppm.

The extraction error holds the circuit's own error against the ideal
two-point result of the same DUT (``circuit_error_mv``), +1.1 to +2.1 mV
over the three geometries and corners, and the extraction floor (``floor_mv``),
-1.6 to -3.0 mV, which largely cancel. Most of the circuit's own error comes
from the next stage's sampler, which loads vout only while ``valid`` is
high.

Other characteristics
~~~~~~~~~~~~~~~~~~~~~

These figures come from the same run. The skew, the switch resistance and
the spread of the routed line delays have limits of the design (1 ns,
20 kohm and 1 ns), the others have none. The flow runs only its slow and
fast corners, so the line-delay spread has no tt figure.

.. list-table::
   :header-rows: 1
   :widths: 40 15 20 25

   * - Parameter
     - tt
     - ss_cold / ff_hot
     - Source
   * - Amplifier loop gain at low frequency, transfer configuration
     - 65.3 dB
     - 66.3 / 64.0 dB
     - extracted core
   * - Loop unity-gain frequency, transfer configuration
     - 4.63 MHz
     - 4.15 / 5.23 MHz
     - extracted core
   * - Supply current after ready, vdda and vddl (the sequencer's
       registers run in the co-simulation and draw none)
     - 117 uA
     - 95 / 152 uA
     - extracted core
   * - Sequencer power from the stock flow's report, default activity
     - no tt run
     - 23.3 uW (slow, 1.08 V) / 35.1 uW (fast, 1.32 V)
     - routed sequencer
   * - Delivered ID at the testbench's iref sink
     - 2.22 uA
     - 2.19 / 2.26 uA
     - extracted core
   * - Mid-swing skew between a dummy's edge and its switch's, on the
       largest SC line
     - 0.18 ns
     - 0.94 / 0.19 ns
     - schematic
   * - On-resistance of an SC switch at 1.2 V
     - 5.8 kohm
     - 6.4 / 5.7 kohm
     - schematic
   * - Drawn area of ``sc_core``
     - 65,992 um2
     -
     - layout
   * - Spread of the routed sequencer's line delays (limit 1 ns, so that
       the 2 ns order at the drivers holds)
     - no tt run
     - 0.60 / 0.23 ns
     - routed sequencer

The extraction floor is the two-point result against the regression on the
same device, from the device's curvature in moderate inversion. ``make
floor`` records it for every geometry and corner, at most -2.99 mV (short
DUT, ff_hot).

Temperature and supply, from the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs are too long for CI, so they come from the real-number model at
typical process, not from a whole-circuit run. ``make model-records`` runs
the model bench's block runs (the DUT sweep, the copier and three frames of
the subtractor) at each temperature and then at each vdda, writes the
model's parameters from them and runs the model. Run: ``make
model-records`` on a working tree whose benches, model and tools were those
of commit c7474c1 (``build/records/model_records.csv``).
The two-point value is 2 VGS(I1) - VGS(I2) of the DUT's own swept curve at
the copier's currents, so the model's VT less it is the IP's own error as
the model sees it. The model agreed with the transistors to 0.49 mV at tt
on that tree (0.60 mV in the CI run of commit 80b5f35, table above); its
agreement at the other points was not run.

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 18 20 18

   * - Temperature
     - vdda
     - Model VT
     - Two-point VT
     - Model VT - two-point
     - Copier ratio error
   * - -20 C
     - 3.3 V
     - 319.06 mV
     - 316.41 mV
     - +2.66 mV
     - -6.0 ppm
   * - 0 C
     - 3.3 V
     - 304.29 mV
     - 301.70 mV
     - +2.59 mV
     - -5.1 ppm
   * - 27 C
     - 3.3 V
     - 283.26 mV
     - 280.88 mV
     - +2.38 mV
     - -4.1 ppm
   * - 55 C
     - 3.3 V
     - 260.52 mV
     - 258.20 mV
     - +2.32 mV
     - -1.2 ppm
   * - 85 C
     - 3.3 V
     - 234.91 mV
     - 232.73 mV
     - +2.18 mV
     - -1.5 ppm
   * - 27 C
     - 3.0 V
     - 282.90 mV
     - 280.60 mV
     - +2.30 mV
     - -3.4 ppm
   * - 27 C
     - 3.6 V
     - 283.81 mV
     - 281.16 mV
     - +2.65 mV
     - -20.4 ppm

The reported VT falls by 0.80 mV/K from -20 to 85 C, which is the DUT's own
threshold drift: the IP's own error moves by 0.48 mV over that range. From
vdda = 3.0 to 3.6 V the reported VT moves by 0.91 mV, mostly through the
delivered ID and the subtractor's error.

Output noise and spread
~~~~~~~~~~~~~~~~~~~~~~~

The output noise is an estimate: ngspice has no periodic noise analysis,
and its transient analysis holds no device noise. ``make model-noise`` runs
``.noise`` on the schematic of ``sc_core`` held in the phase-6 transfer,
with the product DUT at I1 on vg and the next stage's 2 pF on vout, and adds
in quadrature the kT/C of the five sampling events of a frame, each with
its gain to vout. Run: ``make model-noise`` at tt, on a working tree whose
benches and tools were those of commit c7474c1.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Item
     - uV rms
   * - vout noise of the phase-6 transfer, 1 Hz to 1 GHz
     - 329
   * - kT/C of the frame's sampling events
     - 204
   * - Total, one output sample (estimate)
     - 387

The next stage's own kT/C on its 2 pF (45 uV rms) is not included, and the
kit's noise model of a fully-on HV switch may make the figure read low
(design notes, "Output noise estimate"). The model holds no noise: over 200
frames after ready it gave the same output at every strobe (``make
model-records``, ``build/records/model_spread.txt``). The frame-to-frame
spread of the output is therefore estimated by the noise figure above,
about 0.39 mV rms, and was not simulated.

Typical performance
-------------------

.. figure:: extraction_error.png

   Signed extraction error (extracted VT minus the regression's VT on the
   same DUT) for the three geometries at tt, ss_cold and ff_hot. Run: the
   clean-clone CI run of commit 80b5f35 (``vt_ext_mv`` and ``vt_ref_mv`` of
   each extract bench's log), drawn by ``make plots``.

.. figure:: loop_gain.png

   Amplifier loop gain and phase in the transfer configurations of phases
   3 and 6, with the next stage's 2 pF load, extracted core at tt. The
   dashed line marks the 55 degree margin. Run: the clean-clone CI run of
   commit 80b5f35 (``loop_gain.txt`` of the amp_loop bench at tt), drawn by
   ``make plots``.

.. figure:: model_vs_transistors.png

   ``vout`` of the real-number model against ``vout`` of the whole circuit
   (extracted core, product DUT at tt), from en to the last strobe, and the
   last two frames enlarged. Run: the model bench of the clean-clone CI run
   of commit 80b5f35, drawn by ``make plots``.

.. figure:: subtractor_error.png

   Subtractor error (vout - vg) at each input level with VGS1 = VGS2, whole
   chain with the extracted core and a fixed 2 pF on vout. Run: the
   clean-clone CI run of commit 80b5f35 (``error_*_mv`` of the subtractor
   bench's log), drawn by ``make plots``.

Schematics
----------

.. figure:: copier_cell.png

   Copier cell (``xschem/copier_cell.sch``). The memory device and its
   cascode sit between vdda and the drain node. Sa closes the memory device
   into a diode while Sb feeds it from ``iref``, Sr holds its gate at vdda
   while the cell is reset, and Sc or Sd route the stored current to
   ``out1`` or ``out4``.

.. figure:: sc_core_amplifier.png

   Amplifier inside ``sc_core`` (``xschem/sc_core.sch``). From left to
   right: the bias with its start-up and the vcas branch for the copier
   cascodes, the class-AB control stacks, the PMOS input pair with its
   mirror load, the floating class-AB control and the output stage with
   its Miller network (Rz, Cm).

``make schematic-png`` redraws both pictures from the schematics with
xschem.

Layout
------

.. figure:: sc_core_layout.png

   Drawn core ``sc_core``: the amplifier, every SC switch with its dummy,
   and the common-centroid array of C1 to C4 and Cc. It passes the kit's
   KLayout DRC and a netgen LVS match (``signoff run
   signoff/vtmon_core.toml`` in the clean-clone CI run of commit 80b5f35,
   SIGNOFF PASS). The picture is
   drawn by ``make layout-png``.
