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
     - Enable, asynchronous. Each rising edge restarts loading and
       calibration.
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

After ``en`` rises it passes a two-flop synchroniser. After a one-cycle
pre-load step, one load frame refreshes every copier cell once while both
copier outputs flow into the dump. Two calibration frames follow, and
``ready`` rises in phase 6 of the second, 38.3 clock cycles after ``en`` at
every corner against the 128 allowed. From then on every frame gives a new result. If
``en`` falls in the middle of a frame, every switch opens in the order above
and ``ready`` falls.

.. figure:: startup.png

   Start-up of the whole circuit with the product DUT at tt: ``vout``, the
   next stage's sampled value, ``en``, ``valid`` and ``ready``. Run:
   ``signoff sim signoff/vtmon.toml extract_product --corner tt --samples
   0`` at commit ee4d46e (extracted sc_core, every other block from its
   schematic).

Electrical characteristics
--------------------------

Every figure below was printed by the clean-clone CI run of commit d3f1c1c
(``signoff run`` of ``signoff/vtmon.toml`` and of
``signoff/vtmon_core.toml``). Typical is tt. Worst is the worst of tt,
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
     - 0.13 mV
     - 0.70 mV (ff_hot)
     - extracted core
   * - Extraction error, check DUT 2/1 um
     - 10 mV
     - 0.30 mV
     - 0.69 mV (ss_cold)
     - extracted core
   * - Extraction error, check DUT 0.3/0.13 um
     - 10 mV
     - 1.06 mV
     - 1.42 mV (ff_hot)
     - extracted core
   * - Extraction error, product DUT, 16 fixed-seed mismatch samples at tt
     - 10 mV
     -
     - 0.41 mV (sample 11)
     - extracted core
   * - Subtractor error, VGS1 = VGS2 from 0.4 to 1.0 V, whole chain
     - 4 mV
     - 0.66 mV
     - 2.21 mV (ff_hot)
     - extracted core
   * - Subtractor error of ``sc_core`` alone, 3 ns and 10 ns turn-off edges
     - 4 mV
     - 2.28 mV
     - 2.55 mV (ff_hot)
     - extracted core
   * - Copier ratio error \|(I2 - 4 I1) / I2\|, ID = 2 uA
     - 2000 ppm
     - 13.9 ppm
     - 21.7 ppm (ff_hot)
     - schematic
   * - Amplifier phase margin, transfer configuration, 2 pF load
     - 55 deg min
     - 88.2 deg
     - 86.8 deg (ff_hot)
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
     - +0.24 mV (long DUT)
     - +0.050 mV (long DUT, ff_hot)
     - extracted core
   * - DUT node, highest, from the supply ramp on
     - 1.2 V
     - 0.72 V (short DUT)
     - 0.79 V (short DUT, ss_cold)
     - extracted core
   * - Amplifier and its bias after a supply ramp from 0 V, \|output -
       input\| in unity feedback 10 us after the ramp
     - 5 mV
     - 0.57 mV
     - 0.63 mV (ff_hot)
     - extracted core
   * - DUT node range at start-up with clk held low
     - 0 to 1.2 V
     - +0.25 mV to 0.41 V
     - +0.23 mV (ss_cold) to 0.51 V (ss_cold)
     - schematic
   * - Phase driver turn-off edge of ph and phb, 10 to 90%, 30 fF load
     - 3 to 10 ns
     - 5.6 and 5.9 ns
     - 5.2 ns (ff_hot) and 7.0 ns (ss_cold)
     - schematic
   * - Model against the transistors, extracted VT at tt
     - 3 mV
     - not built yet
     - not built yet
     - model
   * - Self-checking logic bench, reset test in Icarus, routed sequencer
       with no violation and no negative slack at slow and fast corners
     - 0 failures, 0 unknown outputs, 0 violations, 0 ns slack min
     - not built yet
     - not built yet
     - logic and flow

The two stretch rows are met as well: the extraction error of the product
DUT at tt on the extracted core is 0.13 mV against 3 mV, and the copier
ratio error is 21.7 ppm (ff_hot) against 600 ppm.

Other characteristics
~~~~~~~~~~~~~~~~~~~~~

These figures come from the same run. The skew and the switch resistance
have limits of the design (1 ns and 20 kohm), the others have none.

.. list-table::
   :header-rows: 1
   :widths: 40 15 20 25

   * - Parameter
     - tt
     - ss_cold / ff_hot
     - Source
   * - Amplifier loop gain at low frequency, transfer configuration
     - 65.2 dB
     - 66.2 / 63.9 dB
     - extracted core
   * - Loop unity-gain frequency, transfer configuration
     - 4.60 MHz
     - 4.12 / 5.20 MHz
     - extracted core
   * - Supply current after ready
     - 117 uA
     - 95 / 152 uA
     - extracted core
   * - Delivered ID at the testbench's iref sink
     - 2.22 uA
     - 2.19 / 2.26 uA
     - extracted core
   * - Mid-swing skew between a dummy's edge and its switch's
     - 0.08 ns
     - 0.22 / 0.21 ns
     - schematic
   * - On-resistance of an SC switch at 1.2 V
     - 5.8 kohm
     - 6.4 / 5.7 kohm
     - schematic
   * - Drawn area of ``sc_core``
     - 65,645 um2
     -
     - layout

The extraction floor is the two-point result against the regression on the
same device, from the device's curvature in moderate inversion. ``make
floor`` records it for every geometry and corner, at most -2.99 mV (short
DUT, ff_hot).

Typical performance
-------------------

.. figure:: extraction_error.png

   Signed extraction error (extracted VT minus the regression's VT on the
   same DUT) for the three geometries at tt, ss_cold and ff_hot. Run: the
   clean-clone CI run of commit d3f1c1c (``vt_ext_mv`` and ``vt_ref_mv`` of
   each extract bench's log), drawn by ``make plots``.

.. figure:: subtractor_error.png

   Subtractor error (vout - vg) at each input level with VGS1 = VGS2, whole
   chain with the extracted core. Run: the clean-clone CI run of commit
   d3f1c1c (``error_*_mv`` of the subtractor bench's log), drawn by ``make
   plots``.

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
   signoff/vtmon_core.toml``, commit d3f1c1c, SIGNOFF PASS). The picture is
   drawn by ``make layout-png``.
