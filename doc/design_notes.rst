Design notes
============

Each note records a design failure met while building vtmon, with its cause
and the fix. Figures name the run that made them.

Extraction floor
----------------

The floor is the ideal two-point result 2 VGS(ID) - VGS(4 ID) minus the
regression threshold, for the DUT alone at the delivered ID. It comes from the
device's departure from the square law in moderate inversion and cannot be
designed away. The table below was made by ``make floor`` (tools/floor.tcl, the
DUT schematic alone, ngspice DC sweeps). The delivered ID is 2 uA plus the iref
pin voltage over the bench sink's 10 Mohm.

========  ========  =====  =========  =========  ========
geometry  corner    ID uA  VT ref mV  2-point mV  floor mV
========  ========  =====  =========  =========  ========
product   tt        2.250     283.25     281.20     -2.05
product   ss_cold   2.210     377.46     375.75     -1.71
product   ff_hot    2.280     178.43     176.07     -2.36
long      tt        2.250     213.80     211.90     -1.90
long      ss_cold   2.210     295.22     293.63     -1.59
long      ff_hot    2.280     122.16     119.91     -2.25
short     tt        2.250     424.66     422.00     -2.66
short     ss_cold   2.210     519.69     517.48     -2.22
short     ff_hot    2.280     318.35     315.36     -2.99
========  ========  =====  =========  =========  ========

Every geometry's floor lies within the 5 mV that the budget gives it. Note that
the long DUT's threshold at ff_hot is 122 mV, so the output sits near the
bottom of the amplifier's range there.

Leaf netlists without parameters
--------------------------------

xschem writes the ``.subckt`` line of a top-level schematic without the
parameters of its symbol, so the ``dut`` cell lost ``w`` and ``l``.
tools/netlist_cell.tcl now netlists each leaf through a one-instance wrapper,
which makes xschem expand the symbol and write its template's parameters, and
keeps only the ``.subckt`` blocks, so the file can be included as it is.

d_cosim stopped on a wide output port
-------------------------------------

The first whole-circuit runs hung at the first sequencer output event. With a
trivial Verilog module the same hang appears as soon as an output port is wider
than 32 bits (33 bits hangs, 32 bits runs), in the Icarus shim of ngspice 45.
The sequencer's d_cosim wrapper therefore sends its 43 lines out in two
vectors of 22 and 21 bits. Icarus keeps their declaration order.

Slot taps on the clock cost most of the run
-------------------------------------------

The first sequencer ordered its edges with a chain of ten RC taps on the
clock, so every tap toggled on every clock edge, also while the IP was idle.
A six-microsecond run took 389 s and 6352 time points at tt. The taps now
delay a gap strobe that the sequencer raises only at the gap's falling clock
edge and drops at the next phase start, so the chain toggles twice a phase
and never while the IP is disabled. The same run then took 226 s and 4217
points.

Copier cascode bias
-------------------

With vcas made by a 1u/10u HV PMOS diode, the copier's cascode left saturation
at ff_hot (margin -0.06 V). The diode is now 1u/5u (vdda - vcas = 1.83 V at
tt from the amp_startup bench's ``vcas_drop_v`` with the old size; the new size
puts both copier devices at least 0.22 V into saturation at every corner in
the copier's development runs).

Bench sink during the supply ramp
---------------------------------

The iref sink of the bench pulled the iref pin to -20 V while vdda was at 0,
and to -0.3 to -0.8 V with the sink ramping alongside vdda, because nothing
in the IP can source current until vdda is about a PMOS threshold up. The
benches switch the 2 uA sink on once vdda is up. The 10 Mohm and 0.5 pF stay
across the pin from the start.

Amplifier first cut
-------------------

The first cut gave 79.5 dB at tt, because the mirror load, the bias mirrors and
the NMOS output device were too short. They are now 4 um (mirror and bias) and
2 um (output). The bias current was 7.6 uA instead of 5 uA with 60 squares of
rppd, now 80 squares. The unity-gain phase margin was 46.7 degrees at ff_hot
with a 2 kohm nulling resistor, 54.3 degrees with 5.2 kohm. The slew was 12.6
V/us at ss_cold with a 20 uA tail, 14.6 V/us with 25 uA. The amplifier's
schematic was first typed out by a throwaway script and is edited by hand
since.

Phase driver start-up state
---------------------------

With a symmetric latch, ph came up at vdda while vddl was still down (ss_cold,
and briefly during the ramp at tt), because the latch node drives three PMOS
gates that couple it up with vdda. The latch is now asymmetric, with a keeper
on the ph side, and with vddl down ph stays below 43 uV and phb within 1.5 mV
of vdda in the driver's power-up runs. The asymmetry then kept the latch from
flipping at ss_cold with 1.08 V inputs, which the wider 3u pull-downs fixed.

Time step and tolerance
-----------------------

The plain ``.tran 5n`` limited every step to 5 ns, so the idle stretches of a
phase cost as many points as its edges. The extraction benches now give a
50 ns ceiling and start from ``uic``, because every supply starts at 0 V and
the operating point at t = 0 cost 3049 iterations. ngspice's relative
tolerance went from 1e-4 to 1e-3, with KLU. On the product DUT at tt
(extract_product with 76 cycles, the same deck) the final strobe moved from
277.676 mV to 277.559 mV, 0.12 mV against the 10 mV row, and the reference
did not move (282.923 mV in both runs). The run took about 19 CPU-minutes
with 1e-3 and over 40 with 1e-4.

Extraction at typical
---------------------

The first whole-circuit run (extract_product at tt, reltol 1e-3, 76 cycles)
gave vout = 277.56 mV at every trusted strobe within 8 uV, and the regression
gave 282.92 mV on the same DUT at the delivered 2.222 uA, so the error was
5.4 mV. Of that, 2.1 mV is the floor and 3.3 mV comes from the circuit. vout
50 ns before each strobe agreed with the strobe within 0.02 mV, and the supply
current over the frames after ready was 108 uA.
