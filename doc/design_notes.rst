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

In the amplifier's development runs (outside CI), the first cut gave
79.5 dB at tt, because the mirror load, the bias mirrors and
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

DUT node below ground at the first closure
------------------------------------------

The architecture's rule is that dummies cancel switch feedthrough at the DUT
node, so that a node at 0 V cannot be pushed below ground. In the first
whole sign-off run the product DUT's node reached -71.5 mV at ff_hot, the long
DUT's -41 mV at tt and -68 mV at ff_hot, and the short DUT's -24.5 mV at ff_hot
(dut_min_v). All of it happened at the first closure of a DUT steering switch
after the load frame, while vg still floated at 0 V. In development runs that
saved the node voltages, the half-size dummy on vg released its channel charge
onto the floating node before the switch conducted. The driver's phb stage is
driven from the latch and its ph stage through one more inverter, so at a
turn-on phb falls first.

Attempt 1: the dummy moved to the copier side of the switch (the out node),
which the dump holds whenever the switch moves. In the whole sign-off run the
minimum then lay between -0.16 and -0.41 mV at every corner and geometry but
the short DUT at ff_hot (+0.17 uV), always at the first closure (9.52 us). A
cut-down extract_product run at tt that saved the line voltages shows what is
left. As the to line's driver turns over, its phb starts to fall and its ph
dips 21 mV below ground as the output stage's gate falls, and the dip couples through the switch's gate overlap onto vg,
which floats at 6 uV, and takes it to -0.41 mV before the switch conducts. A
dummy on vg cannot cancel this, because no line that drives one rises at that
moment.

Attempt 2, tried in the same cut-down runs and not taken into the design: an
HV NMOS of 0.3/0.6 um in every driver with its gate on the latch node and both
ends on ph, which pulls ph up by its channel charge as the latch turns over,
before the output stage dips. The to line's dip fell from -21 mV to -5.8 mV at
tt, and vg's minimum to -0.11 mV at tt (product and long DUT), -0.12 mV at
ss_cold (product and short DUT) and +0.21 mV at ff_hot (product). The device
also brings a dip of about -10 uV on vg just before its lift, which these runs
did not trace further. The row still fails in four of the five runs,
so the device, which would sit in all 43 drivers, was left out.

The dut_low rows stay pending after two attempts. The third should keep the DUT
node from floating at 0 V at the first closure, which needs a change to the
architecture's start-up sequence.

Convergence in the supply ramp
------------------------------

In the first whole sign-off run, extract_long at ss_cold and extract_product's
first mismatch sample at tt stopped with "timestep too small" at node iref,
at 0.32 and 0.36 us, inside the vdda ramp. Changing abstol, trtol, itl4, gmin
or chgtol only moved the failure to other decks of the 25 extraction runs
(three corners on three geometries, and the mismatch samples). A 5 ns step
ceiling let all 25 through both ramps, and so does a source on its own node
whose edges set a time point every 5 ns from the start of the vdda ramp to the
end of the vddl ramp, and stops there. The extraction
benches now carry that source (vstep in benches/extract_body.inc).

Subtractor error, first cut
---------------------------

The subtractor bench's error is negative at every step and depends on the
signal: at tt it runs from -4.5 mV at vg = 0.4 V to -2.5 mV at 1.0 V. The
worst over the sweep was 4.54 mV at tt, 2.56 mV at ss_cold and 7.22 mV at
ff_hot in the whole sign-off run, against the 4 mV row.

The cause is the charge that the vg-side switches of C3 and C4 leave on their
plates when they open at the end of phases 1 and 4. The amplifier's reset
still holds inn then, because the amplifier must never be left open-loop, so
the charge on p3 and p4 flows into the inn island and is stored with the
sample. It depends on vg through the switch's overdrive, and the half-size
dummies cancel it only as far as the channel charge splits evenly between the
two sides. Why it does not split evenly here has not been measured yet. C1 and
C2 do not show this, because their summing switch opens first. Two
subtractor runs at tt with vg held at 0.4 V and at 1.0 V, cut off after the
first strobe, show it. With the transistor switches, the first strobe was off
by -4.54 mV and -2.46 mV. With ideal switches (no charge) in place of the two
vg-side switches of C3 and C4 only, it was off by -0.18 mV and +0.08 mV. The
inn island's charge, computed from the saved node voltages, moved by 2.7 fC
more at 1.0 V than at 0.4 V while those two switches opened.

The row stays pending. Sampling C3 and C4 from the inn side first, as C1 and
C2 are, would leave the amplifier open-loop for one slot and so breaks the
architecture's first rule at phase boundaries. The next attempt looks at the
split itself (the turn-off edge and the dummies' edge on these two lines) or at
a change of the rule.

Run time against the budget
---------------------------

Each whole run prints ngspice's total analysis time. In the whole sign-off
run, the nine extraction runs took 645 to 800 s each (700.8 s for
extract_product at tt, 29,717 time points), against 400 s for
extract_product at tt (300 aimed).

The first whole runs printed no time at all, because ``rusage totaltime``
prints nothing in this ngspice. The benches now call ``rusage time``, which
prints the total analysis time. The extract benches print ``time_points``,
and tools/extract_post.tcl prints that time as ``analysis_s`` and fails when
the log has none.

First cut: shorter runs. Each whole run ended four frames after ready (100
cycles after en) and strobed five times. extract_product now ends two frames
after ready (76 cycles, three strobes), and extract_long and extract_short one
frame after ready (64 cycles, two strobes). The supply current is taken over
the whole frames after ready that the run holds (two for the product DUT).
In ``signoff sim signoff/vtmon.toml extract_product --corner tt`` the run took
462.4 s and 23,855 time points, and the figures did not move beyond the
strobe count (error 5.44 mV against 5.47 mV, vout at the three strobes
within 0.01 mV, supply current 117.2 uA). That is still above the 400 s
budget. Where the remaining time goes (ramps, load, frames, sweep, and per
block) has not been measured yet, and the plain level shifters on the routing
lines are not built yet, so the budget stays pending.

The sign-off run with the shorter benches (``.ci/run`` on a clean clone of
commit 5811be6, 8 cores) took 2,725 s in all, 2,717 s of it in the spec
check, against about 2,281 s for the spec check before. The 31 ngspice runs
added up to 18,871 s of analysis time (315 CPU-minutes), still above the 180
CPU-minutes that CI may spend. Under the full machine load the runs were
slower than alone (extract_product at tt 573.0 s against 462.4 s). The
extract runs took 443 to 590 s at the three corners, with 20,354 to 23,855
time points, and the mismatch samples 593 to 676 s. The subtractor bench is
now the most expensive single run, 963 to 1,030 s at the three corners, so
it sets the end of the spec check and comes first in the time table that is
still to be measured. The check geometries save only about 3,000 of 23,855
points by ending one frame earlier, which points at the supply ramps and
the reference sweep as the next stretches to measure.

Reference sweep range
---------------------

The reference sweep ran from 1.6 to 10 uA, so a host whose sink delivers
2.5 uA or more left 4 ID outside the sweep and the reference stopped with a
bare interpolation error. The sweep now runs from 1.2 to 17 uA, which spans
ID to 4 ID for any delivered ID from 1.5 to 4 uA, and tools/vtref.tcl checks
the span before it fits and says which end is short.

Amplifier start-up operating point
----------------------------------

The amp_startup bench asked ngspice for an operating point with the supply at
0 V, which converged only through ngspice's transient fallback. It now starts
from 0 V with ``uic``, as the extract benches do, and its log says that the
operating point was skipped. At tt the error was 0.57 mV in
``signoff sim signoff/vtmon.toml amp_startup --corner tt``.

Drawn core
----------

The SC core ``sc_core`` is one leaf schematic (the amplifier, every SC switch
with its dummy, C1 to C4 and Cc) and one layout script, layout/sc_core.py,
which draws it from the kit's PCells. The NMOS devices stand in one row along
the bottom, the amplifier's first and each switch beside its dummy, and the
PMOS devices in one n-well row above them, with the resistors, Cs, Cm and the
capacitor array beside the well. Every device terminal rises on Metal3 to its
own Metal4 track in the channel between the two rows, and every port is
labelled on its track. C1 to C4 and Cc are built from 0.25 pF units (12.91 um
square), two for each of C1 to C4 and four for Cc, in a 3 by 4
common-centroid array inside a ring of 18 dummy units whose plates are shorted
and tied to vss. The input pair is one six-finger PMOS (dummy, M1, M2, M2, M1,
dummy) whose end fingers are off and sit on load. The schematic holds them
as Mpd1 and Mpd2. ``make layout`` writes build/gds/sc_core.gds and
``make layout-png`` draws doc/sc_core_layout.png from it.

The layout is 349 by 175 um (``sc_core.area_um2`` = 61100, with 1523 fF of
wiring capacitance, ``sc_core.wiring_fF``). In
``signoff run signoff/vtmon_core.toml`` with every check but spec, it gave
zero DRC errors in the kit's KLayout deck and a netgen match, and the planted
layout fault (one C3 unit drawn as a C4 unit) was caught by LVS.

The benches reach the amplifier only through ``sc_core``. The amp_loop bench
breaks its loop between the pins ``ao`` and ``vout`` and sets its operating
point through ``inn`` and ``sum``. amp_startup and the copier bench close the
amplifier through the core's own reset switch, with every other switch open.
The wire loads that the old network level placed inside the core (15 fF on
sum and inn, 30 fF on vg and vout) are gone, so on the schematic at tt
amp_loop went from pm_deg 90.07 and 8.21 MHz to 90.62 and 8.69 MHz
(``signoff sim signoff/vtmon.toml amp_loop --corner tt``, before and after).

The table compares the figures at tt. The old schematic is commit 3ee730c
(``amp`` with the ``scnet`` level), and every other run is
``signoff sim`` on this version, with ``--schematic`` for the schematic
column. The extracted core is Magic's extraction with wiring capacitance
(``parasitics = "c"``).

================  =============  =================  =================
figure at tt      old schematic  sc_core schematic  sc_core extracted
================  =============  =================  =================
amp_loop pm_deg   90.07          90.62              88.02
amp_startup mV    0.57           0.57               0.57
subtractor mV     4.54           5.32               10.58
================  =============  =================  =================

The subtractor run of the sc_core schematic was made before Mpd1 and Mpd2
were added (commit 89583cb). It moved from 4.54 to 5.32 mV because the
charge that DR12 describes now lands on less capacitance. The same deck with
the old network's loads put back on sum, inn, vg and vout (15, 15, 30 and
30 fF) gave 4.536 mV again. The extracted column is the layout of this
version, and the subtractor error there is explained in the last note.

Dummy fingers in LVS
~~~~~~~~~~~~~~~~~~~~

The first layout drew the pair's end fingers with source and drain on load
and the gate on vdda, and left them out of the schematic. netgen keeps such a
device, so LVS found 15 HV PMOS in the layout against 14 in the schematic and
could not match load and ctrl_n. The schematic now holds the two fingers, and
the match passes.

Vias of one net that nearly meet
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two taps of the same net, one from each row, landed about 0.1 um apart on one
track, so their Via3 cuts merged into shapes that broke V3.a (two errors).
The placement now slides a PMOS-side device along as long as any of its taps
lies within 0.75 um of an NMOS-side tap, whatever the net.

Silent exit in KLayout
~~~~~~~~~~~~~~~~~~~~~~

With KLAYOUT_PATH unset, ``klayout -zz -r layout/sc_core.py`` stopped without
a word and exited 0, because KLayout catches the SystemExit of
``sys.exit``. The script now writes its message to stderr and leaves through
``os._exit(1)``.

Broken-loop gain with ao beside inn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first extracted amp_loop run at tt read a loop gain of 25.3 dB at 100 Hz
against 83.0 dB on the schematic, with pm_deg 90.49 and 6.99 MHz. The ao and
inn tracks were neighbours across the whole channel, and the extraction gave
14.9 fF between them. That capacitance feeds ao back to inn around the
bench's break, so below crossover the bench reads the ratio of the network's
feedback to this path. The tracks now place inn between vcm and vss and ao
between vcas and vbn, and inn lies at the edge of the array's trunk, beside
sum only. ao to inn then fell below 3 fF, and amp_loop read 42.5 dB at 100 Hz,
pm_deg 89.04 and 6.69 MHz on that layout. The rest came mostly from 4 fF
between ao and sum, whose tracks had only vcas between them. With the phase
lines between them (fix 3 of the next note) it read 65.7 dB, pm_deg 88.02
and 4.63 MHz. In the circuit ao and vout are one
net, so this path is part of the feedback. The bench's reading below
crossover is affected and the phase margin moved by 1.6 degrees.

Subtractor error on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first extracted subtractor run at tt
(``signoff sim signoff/vtmon_core.toml subtractor --corner tt``) gave an
error of 43.8 mV against 5.3 mV on the schematic. The error is a gain error
about vcm: vout was 17.2 mV high at vg = 0.4 V and 24 mV low at 0.8 V. The
extraction showed phase lines and signal nets on neighbouring tracks (18.8 fF
from a4o_b to vg and 18.8 fF from vg to vout), switch taps that ran 24 um
side by side up to the channel, and plate nets side by side in the array's
verticals and trunks (8.6 fF from p2 to p3).

Fix 1: the NMOS row now hangs from the channel, so the switches' taps are a
few micrometres long, and vss tracks shield vg, vout and each plate net from
the phase lines and from one another. The error fell to 25.8 mV, still a gain
error about vcm (+13.3 mV at vg = 0.4 V).

To find what was left, two runs of the same deck at tt, cut off after the
first strobe (vg = 0.4 V), simulated the extracted netlist with some
capacitors taken out. Without the 33 capacitors between the nets p1 to p4,
inn, sum, vg, vout and ao, the first strobe was off by +0.16 mV. Without the
21 capacitors from those nets to vss, vdda, vcm and vcas, it was off by
+12.9 mV. The couplings between signal nets therefore cause the error, and
among them those between plates of different capacitors (8.6 fF from p2 to
p3, 3.5 fF from p1 to p2, 3.4 fF from p3 to p4) break the ratio-independent
transfer, while those in parallel with a capacitor (p1 to sum, inn to sum) do
not.

Fix 2: in the array, vss lines on the dummy ring now run between the plate
verticals (Metal4) and between the trunks (Metal5). p2 to p3 fell to 1.9 fF,
p1 to p2 to 1.8 fF and p3 to p4 to 1.6 fF. The shields add wiring capacitance
(158 fF on inn and 171 fF on sum in all), so the loop's crossover in amp_loop
fell to 4.74 MHz with pm_deg 88.38 at tt. The subtractor error only fell to
24.0 mV at tt (+11.95 mV at vg = 0.4 V, -24.0 mV at 1.0 V), so the plate to
plate couplings were not the main part.

Two more cut-off runs on that layout took out other groups. Without the
5.8 fF between ao or vout and inn or sum, the first strobe was off by
+5.03 mV. Without the 12.4 fF between the plates and vg or vout, it was off
by +6.62 mV. The first group acts as a feedback capacitor that stays on the
summing node in every phase. The second came from each switch's two taps,
which rose side by side for about 20 um to their tracks (1.5 fF a switch).

Fix 3: the tracks of vg, vout, the plates, inn and sum now lie nearest the
NMOS row, and the phase lines lie between sum and ao. Plate to vg or vout
fell to 0.5 fF a switch and ao to sum below 0.5 fF. The subtractor error at
tt fell to 10.58 mV (-4.75 mV at vg = 0.4 V to -10.58 mV at 1.0 V, 872.6 s of
analysis). It is now negative at every level, as on the schematic (5.32 mV),
and its size grows by about 1% of the change in vg. The row stays open. Its
remaining couplings between signal nets and its other corners have not been
traced or run yet.
