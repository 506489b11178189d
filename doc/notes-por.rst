Power-on reset
--------------

The ``por`` cell on vddl holds the sequencer in reset until vddl is up, and
its output por_n joins every en tap in the sequencer's RTL, so a release with
en high starts the load as an en edge does. ready is also cleared in the
pre-load and load frames. The cell is a threshold detector followed by a
timer:

- Msense, a PMOS diode from vddl, lifts the sense node against Mhold, a long
  NMOS gated by det_b. The detector inverter fires when sense crosses its
  threshold, and Msnap then pulls sense to vddl while Mhold turns off, so the
  detector snaps over on a 1 ms ramp as on a 1 us one.
- After the trip, Mcharge (0.15/10 um) charges Ctimer (96 fF), and two
  inverters give por_n.
- Once released, the cell draws no current but leakage, because Mhold is off
  and every other path is an inverter at rest. It is not a brown-out detector.

The cell bench (``benches/por.sp``) ramps vddl from 0 V over 1 us, 100 us and
1 ms, one cell on each ramp loaded with the sequencer's input cell. It prints
the vddl at which the detector fires (trip), the time from the trip to por_n
at half vddl (delay), the highest por_n before the trip (hold) and the idle
vddl current. Run: ``signoff sim signoff/vtmon.toml por --corner
tt,ss_cold,ff_hot --samples 0``, schematic, commit 441cbc4.

=======================  ========  ========  ========
figure                   tt        ss_cold   ff_hot
=======================  ========  ========  ========
trip, 1 us ramp (V)      0.767     0.907     0.518
trip, 100 us ramp (V)    0.690     0.875     0.433
trip, 1 ms ramp (V)      0.683     0.868     0.425
delay, 1 us ramp (us)    0.229     0.202     0.292
delay, 100 us ramp (us)  0.448     0.325     0.857
delay, 1 ms ramp (us)    0.474     0.354     0.929
hold_max_v (V)           0.018     0.021     0.042
idle_na (nA)             0.35      0.03      15.3
time points              20,113    20,115    20,108
=======================  ========  ========  ========

The rows (``por_trip_low`` at least 0.4 V, ``por_trip_high`` at most 1.0 V,
``por_delay_short`` at least 0.1 us, ``por_delay_long`` at most 2 us,
``por_hold`` at most 0.1 V and ``por_idle`` at most 100 nA) were met at every
corner. The delay is longest on slow ramps at ff_hot, because the timer then
starts at the lowest vddl.

The trip follows the devices' thresholds and spans 0.42 V (ff_hot, 1 ms ramp)
to 0.91 V (ss_cold, 1 us ramp), so the rows hold it between 0.4 V and 1.0 V,
80 mV under the lowest vddl. Note that on a slow ramp at ff_hot the sequencer
is released near vddl = 0.43 V, where the phase drivers' level shifters may
not switch yet. With a 1 ms ramp, ready would then rise about 19 us later, at
vddl near 0.45 V, over frames that ran on a partial supply. No whole-circuit
run with a ramp that slow was made. A trip that tracks the lowest vddl more
closely needs a reference that does not follow the thresholds.

POR design failures
~~~~~~~~~~~~~~~~~~~

The first detector (Msense 0.3/1 um against Mhold at 1/1 um) never fired.
sense stayed at 31 mV with vddl at 1.2 V, and the detector drew 9.7 uA.
Mhold is now 0.15/20 um and Msense 1.5/0.5 um. Mhold is gated by det_b, so
it carries current only during the ramp.

On the 1 ms ramp the release delay first read 43 ns against 230 ns on the
1 us ramp. The step ceiling of that draft run was 2 us, so the timer's
rise had a few points. With a 50 ns ceiling the delay read 479 ns, and with
250 ns it read 399 ns (17% short). The bench keeps 50 ns.

Before the output inverters could drive, por_n followed vddl to 0.28 V on the
1 us ramp at ss_cold (vddl near 0.43 V). Cbuf (timer_b to vddl) and Cout
(por_n to vss), 24 fF each, now hold it under 42 mV at every corner.

Power-up in the co-simulation
-----------------------------

Flops on vddl hold no state until vddl is up, and the tap bridges read a tap
tied to vddl as low while vddl is under their fixed threshold (vddl/2 of the
nominal supply). Before this change the registers woke at time 0, so with en
tied to vddl they were reset by that low reading, as no real flop would be,
and a stuck power-on reset could not be seen. The model now works as follows:

- The d_cosim wrapper (``rtl/vtmon_seq_cosim.sv``) shows the registers a
  released reset and no clock until a bridge of vddl reads high (0.4 V).
  They then wake, in the random state of WAKE_SEED if it is set, and from
  then on see en and por_n as bridged. A reset that is low at the wake clears
  them as a held asynchronous reset does, and a released one leaves them as
  they woke.
- The en taps and por_n are bridged at 0.3 V, so that an en tied to vddl
  reads high at the wake. The power-on reset releases above 0.42 V at every
  corner, so it is still holding at the wake. The clock and gap taps keep
  their vddl/2 threshold.
- The RTL's input vector is 23 bits (vddl, por_n, clk, ten en taps and ten gap
  taps), under the 32 bits at which the Icarus shim of ngspice 45 hangs.
- The builds behind ``spice/sequencer.spice`` are
  ``build/rtl/vtmon_level_pc2.vvp``, ``_pc4`` and ``_wake`` (WAKE_SEED = 5),
  and ``_wake_ready`` (WAKE_SEED = 16, which wakes running in the last
  calibration frame with ready high). ``build/rtl/vtmon_seq_pc2.vvp`` keeps
  the 21-bit taps of the core bench, with the power-on reset released and
  the registers awake from time 0.

d_cosim lost a 1 ps step
~~~~~~~~~~~~~~~~~~~~~~~~

The wrapper first switched its inputs 1 ps after the wake (``#1``). Under
the Icarus shim of ngspice 45, a run whose reset stayed released then left
every output low: ready never rose in the stuck-reset run, where Icarus alone
kept ready high from the wake state. A deck of four sources and the
wrapper reproduced it when en taps 1 to 9 were still low at the wake, and
without the step the same deck kept ready high. The wrapper now switches its
inputs in the same step, after the registers have woken.

Start-up with en tied to vddl
-----------------------------

``benches/startup_por.sp`` runs the whole circuit with en tied to vddl
through 100 ohm, both supplies ramping together over 10 us from 0.2 us, the
clock running from the start and the registers waking with ready high
(``vtmon_level_wake_ready.vvp``). It ends at 46 us, after the first strobe
after ready. ready_cycles counts from vddl at 90% (9.2 us), and the bench
prints no figure when ready never rises or no strobe follows it.

Run: ``signoff sim signoff/vtmon.toml startup_por --corner CORNER --samples
0``, extracted sc_core and the schematic of every other block, at commit
441cbc4. release is the time of the power-on reset's release from vddl at 90%
(9.2 us), and held vout is the next stage's sample at the first strobe after
ready.

=======================  ========  ========  ========
figure                   tt        ss_cold   ff_hot
=======================  ========  ========  ========
release (us)             -2.71     -0.38     -4.00
ready_cycles             33.10     38.10     30.10
held vout (V)            0.2828    0.3772    0.1775
dut_min_v                +0.249 mV +0.232 mV +0.267 mV
dut_max_v (V)            0.617     0.682     0.536
time points              10,291    9,736     9,476
analysis s               273.1     265.4     278.7
=======================  ========  ========  ========

Every row was met (``startup_por_ready`` from 0 to the specification's 128
cycles, ``startup_por_dut_low`` at least 0 V, ``startup_por_dut_high`` at most
1.2 V). Ready comes 38.3 cycles after the release at every corner, as after
an en edge in extract_product, and the held output equals extract_product's
VT at each corner (282.77, 377.3 and 177.5 mV). The lowest DUT node is the
value at 50 ps, as in the extract benches.

The stuck power-on reset (``tests/faults/por_stuck_released.patch``, the
input cell reads vddl instead of por_n) was run on a patched copy of commit
441cbc4 through the same command. That copy's deck also saved and wrote six
more nodes, which moves no figure.

=======================  ========  ========  ========
figure                   tt        ss_cold   ff_hot
=======================  ========  ========  ========
ready_cycles             -8.00     29.12     -8.00
held vout (V)            0.2860    0.3773    0.7747
time points              11,258    10,616    9,989
analysis s               not kept  315.6     298.1
=======================  ========  ========  ========

ready was high from the wake at tt and ff_hot, so ``startup_por_ready``
failed there, and at ff_hot the first strobe after ready held 0.775 V
against a VT of 177.5 mV. The first tt run of the patched copy, with the
wrapper's 1 ps step (see above), printed no figure at all. At ss_cold the
en taps are still low when the registers wake at vddl = 0.4 V, so en clears
them and the fault is not seen there, although ready still came 9 cycles
earlier than with the reset in place.

Long settling record
--------------------

``make settling`` (outside CI) runs the whole circuit at tt with both supplies
ramping over 100 us and en rising before (0.1 us), during (50.2 us) and after
(105 us) the ramps, strobed at every valid fall from ready to 20 frames after
it. Each run prints ``settling_worst_mv``, the worst distance of the held
output at a strobe after ready from the last strobe's value.

Runs: ``signoff sim benches/settling.toml settling_en_NAME --corner tt
--samples 0``, extracted sc_core and the schematic of every other block, at
commit 441cbc4, the commands that ``make settling`` gives. vdda reaches 3.3 V
at 100.2 us.

==============================  ==========  ==========  ==========
figure                          en before   en during   en after
==============================  ==========  ==========  ==========
en rises (us)                   0.1         50.2        105
ready rises (us)                77.25       77.25       124.25
vdda at ready (V)               2.54        2.54        3.3
strobes after ready             22          22          21
final held vout (V)             0.282761    0.282761    0.282761
settling_worst_mv               189.357     189.357     0.002
worst from 113.25 us on (mV)    0.190       0.190       0.002
time points                     43,133      43,153      45,146
analysis s                      1,169.1     1,170.4     1,099.9
==============================  ==========  ==========  ==========

With en before or during the ramps, the power-on reset released near 58 us
(ready less the 38.3 cycles that follow a release), with vddl near 0.70 V and
vdda near 1.9 V, and ready rose at 77.25 us with vdda at 2.54 V, under its
3.0 V minimum. The held output read 205.1, 209.4,
213.3 and 219.1 mV at the strobes before vdda was up, 93.4 mV at the strobe
of 107.25 us and 282.571 mV at 113.25 us, and stayed within 0.03 mV of its
final value from 119.25 us on. The two runs are alike because en rose before
the release in both. So slow settling after the supplies are up is small
(0.19 mV 13 us after vdda is up, 0.002 mV with en after the ramps), and the
large figure comes from ready rising before vdda is up, because the power-on
reset watches vddl alone. That case stands in ``signoff/pending`` as
``por_vdda``. A reset that also waits for vdda (or an en that rises after
both supplies, as the architecture's start-up assumes) would remove it. It is
not mended here.

Time points
-----------

Time points and analysis seconds of one run of each new bench, from the runs
above:

================================  ===========  ==========  ===========
run                               time points  analysis s  runs in CI
================================  ===========  ==========  ===========
por (three cells, 1 ms)           20,113       10.7        3
startup_por at tt                 10,291       273.1       3
startup_por, stuck reset, tt      11,258       not kept    3 (fault)
settling_en_before at tt          43,133       1,169.1     none
================================  ===========  ==========  ===========

CI gains about 122,000 points (60,300 of them in the small por bench, whose
1 ms ramp needs the 50 ns ceiling) and about 29 CPU-minutes, mostly the six
whole-circuit start-up runs, which is about 15 minutes on two cores. Every
whole-circuit bench also carries the POR cell: extract_product at tt took
8,984 points against 8,977 before, and its figures did not move
(``vt_ext_mv`` 282.772, ``error_mv`` 0.134, ``ready_cycles`` 38.303,
``ready_error_mv`` 0.164, ``supply_ua`` 117.45, in ``signoff sim
signoff/vtmon.toml extract_product --corner tt --samples 0`` at commit
441cbc4). startup_stopped at tt took 286 points with its rows met at the same
commit. The model bench failed at first, because its cell list lacked the
POR cell that the sequencer level now holds. With it (commit 558b2c2) the
model bench at tt gave ``vt_error_mv`` 0.491 mV.
