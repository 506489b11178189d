# vtmon: threshold-voltage monitor for IHP SG13G2

vtmon reports the threshold voltage of the sg13_lv NMOS that a CMOS image
sensor uses as its pixel source follower (W/L = 0.5/0.35 um). It needs no
matched devices. One device under test (DUT), with source and body at ground,
is fed ID and then 4 ID by a six-cell dynamic current copier, and a
ratio-independent, gain-insensitive switched-capacitor subtractor forms

    vout = 2 VGS(ID) - VGS(4 ID) = VT

over six non-overlapping phases. A SystemVerilog sequencer loads the copier,
runs the calibration frames, raises `ready` and then extracts once every
frame. The technique follows "Design of a High-Precision MOSFET Threshold
Voltage Extractor" (Ha, Jeon, Park and Yu), sections II to IV.

```
iref --> [B1 copier, 6 cells] --out1 (ID)----+
                              --out4 (4 ID)--+--> [B2 DUT stage] --vg--> [B3 SC network <-> B4 amplifier] --> vout
clk, en --> [sequencer] --> [B5 phase drivers, vddl to vdda] --> every switch
```

## Quick start

You need the tools listed below and the IHP SG13G2 kit under `$PDK_ROOT`.
The whole circuit at typical, on the product DUT:

    make sim BENCH=extract_product CORNER=tt

It builds every view, runs the bench (3 min 24 s on a fresh clone of commit
2d9c7d8, with the machine's other cores busy) and prints
signoff's rows, then the bench's own figures: the extracted VT
(`vt_ext_mv`), the regression reference (`vt_ref_mv`), their difference
(`error_mv`) and the circuit's own error against the ideal two-point result
of the same DUT (`circuit_error_mv`). Any other bench and corner of
`signoff/vtmon.toml` runs the same way.

Every test, as CI runs them (the tool tests, then the sign-off of both
configurations):

    make test

`make layout` draws the core into `build/gds/sc_core.gds`, and
`make layout-png` redraws `doc/sc_core_layout.png`. `doc/datasheet.rst` is
the datasheet; `make plots` redraws its plots from the last `signoff run`
and `make schematic-png` its schematic pictures (both install
python3-matplotlib and librsvg2-bin from Debian's packages when missing).

## Results

The subtracting amplifier, its switches and capacitors (`sc_core`) are drawn
and run as an extracted netlist; every other block is simulated from its
schematic. The figures below were printed by the clean-clone CI run of
commit 80b5f35 (`signoff run` of both configurations), the worst of tt,
ss_cold and ff_hot unless a corner is named, on the extracted core where the
row runs through it. The driver edges at the crossings come from
`make crossings` on commit 40fa016, and the subtractor row's 2.8 mV with the
next stage's sampler from a development copy of the model bench's subtractor
deck at tt (design notes, "Subtractor block against the whole circuit").
`circuit_error_mv` is the extracted VT against the ideal two-point result of
the same DUT at the delivered ID, signed, which is `error_mv` less the floor.
`signoff/pending` lists every row that is not met yet, with its reason, and
the design notes explain each.

| row | limit | figure | status |
|---|---|---|---|
| function_tt, product DUT at tt | 10 mV | 0.29 mV (extracted core) | met |
| extraction error, product DUT 0.5/0.35 um | 10 mV | 0.84 mV (ff_hot); circuit error +1.53 to +1.77 mV | met |
| extraction error, long DUT 2/1 um | 10 mV | 0.51 mV (ss_cold); circuit error +1.89 to +2.10 mV | met |
| extraction error, short DUT 0.3/0.13 um | 10 mV | 1.57 mV (ff_hot); circuit error +1.13 to +1.44 mV | met |
| extraction error, 16 mismatch samples of the product DUT at tt | 10 mV | 0.67 mV (sample 16, extracted core) | met |
| subtractor error, VGS1 = VGS2 from 0.4 to 1.0 V, fixed 2 pF on vout; about 2.8 mV higher at 0.4 V (tt) with the next stage's sampler | 4 mV | 2.09 mV (ff_hot), 0.78 mV (tt), extracted core | met |
| subtractor error of `sc_core` alone, 3 ns and 10 ns turn-off edges | 4 mV | 2.54 mV (ff_hot, extracted core; `signoff run signoff/vtmon_core.toml`, SIGNOFF PASS) | met |
| copier ratio error | 2000 ppm | 18.5 ppm (ff_hot) | met |
| amplifier phase margin, transfer configuration | 55 deg min | 86.9 deg (ff_hot, extracted core) | met |
| amplifier start-up error | 5 mV | 0.63 mV (ff_hot, extracted core) | met |
| cycles from en to ready | 128 | 38.3 | met |
| output change after ready, at the sampler | 2 mV | 0.16 mV (tt) | met |
| supply current at tt | 500 uA | 117 uA of vdda and vddl; the sequencer's registers run in the co-simulation and draw no current there, and the flow's power report gives them 23.3 uW at its slow corner (1.08 V) and 35.1 uW at its fast one (1.32 V), about 22 and 27 uA | met |
| DUT node, highest | 1.2 V | 0.81 V (short DUT, ss_cold) | met |
| DUT node, lowest | 0 V | +0.046 mV (long DUT, ff_hot) | met |
| start-up with clk stopped, DUT node | 0 to 1.2 V | 0.31 mV to 0.51 V (ss_cold) | met |
| power-on reset trip, vddl ramps of 1 us to 1 ms | 0.4 to 1.0 V (the project's own) | 0.42 V (ff_hot) to 0.91 V (ss_cold) | met |
| power-on reset release delay | 0.1 to 2 us (the project's own) | 0.20 us (ss_cold) to 0.93 us (ff_hot) | met |
| start-up with en tied to vddl, vddl at 90% to ready | 128 cycles (the project's own) | 30.1 (ff_hot) to 38.1 (ss_cold) | met |
| start-up with en tied to vddl, DUT node | 0 to 1.2 V (the project's own) | 0.31 mV to 0.71 V (ss_cold) | met |
| phase driver turn-off edges of ph and phb, on the largest SC line (a4o, 50.4 fF of the extracted core and 20 fF of wire) | 3 to 10 ns | ph 10.42 to 10.59 ns, phb 10.55 to 12.65 ns (ss_cold); 16.0 and 17.5 ns at the ss_hot crossing | missed, pending |
| least spacing of ordered switch edges | 2 ns (architecture) | 3.35 ns (ff_hot) | met |
| extraction floor, worst geometry and corner | 5 mV budget | -3.00 mV (short DUT, ff_hot; `floor_mv` of extract_short) | within budget |
| real-number model against the transistors, product DUT at tt | 3 mV | 0.60 mV | met |
| sequencer's self-checking bench around the model | 0 failures | 0 of 1,184,171 checks | met |
| reset test in Icarus, unknown outputs | 0 | 0 | met |
| sequencer through the stock OpenROAD flow: route violations, setup and hold slack at slow and fast | 0, 0 ns min | 0; setup 1.15 / 1.66 ns, hold 0.29 / 0.12 ns | met |
| spread of the routed line delays, slow and fast | 1 ns (the project's own) | 0.60 / 0.23 ns | met |

The mismatch row (16 samples of extract_product at tt) runs only in the
whole sign-off. A clean-clone CI run of commit 80b5f35 pinned to two cores
(`taskset -c 0,1 bash .ci/run`, empty HOME) was green in 76 min 58 s and 141 CPU-minutes (a
six-core run of the same commit shared the machine for its first 38
minutes); pinned to six cores it took 38 min and 148 CPU-minutes. signoff/vtmon.toml
ends SIGNOFF OPEN, because the two driver turn-off rows on the real line
load are pending, and signoff/vtmon_core.toml ends SIGNOFF PASS.
`make timepoints`, which `make test` runs last, prints the time points and
analysis seconds of every ngspice run of the last `signoff run`; CI's runs
take 474,721 time points, above the 300,000 that the project aims at
(`time_point_budget` in `signoff/pending`). `signoff run` writes the full
table of rows, figures and corners to `build/signoff/vtmon/spec/table.md`,
and `build/signoff/vtmon_core/` holds the drawn core's DRC, LVS and its row,
which runs on a bench of the core alone (`benches/core.sp`).
`make crossings` runs the block benches at the range crossings and writes
its table into the design notes. `make logic`, `make logic-reset` and
`make flow` run the sequencer's self-checking bench, its reset test in
Icarus and the stock OpenROAD flow on their own, and `make routed-delays`
runs extract_product at ss_cold with the routed line delays from the flow
(outside CI). `make model-records` runs the real-number model over
temperature, vdda and 200 frames, and `make model-noise` estimates the
output noise, both outside CI and recorded in the datasheet; `make
logic-params` writes the model's parameters at tt for the logic bench.
`make settling` runs the whole circuit at tt with 100 us supply ramps and en
rising before, during and after them, `make core-unequal` runs the core
bench with unequal inputs at three corners, `make reset-offset` runs it with
the reset's dummy drawn 1 um either way, and `make line-load` writes the
drivers bench's load from the extracted core (all outside CI).
CI also runs five planted faults, each of which must fail its row: a missing
start-up capacitor, the copier's cascode bias diode drawn short, one C3
unit drawn onto C4 in the core's layout (LVS), out1 taking the wrong
copier cell in the sequencer, and the power-on reset's output stuck at
released.

## Ports

| pin | direction | range | function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply |
| vddl | supply | 1.08 to 1.32 V | logic supply |
| vss | ground | 0 V | ground, DUT source and body |
| iref | input | about vdda - 1 V | ID = 2 uA, sunk by the host from the copier's refresh node |
| vcm | input | 0.60 V | common-mode reference of the amplifier |
| clk | input | vddl | 2 MHz clock |
| en | input | vddl | enable; each rising edge, and the power-on reset's release with en high, restarts loading and calibration, so en may be tied to vddl |
| vout | output | 0.1 to 1.1 V | VT, sampled by the next stage at the falling edge of valid |
| valid | output | vddl | high in phase 6 of every trusted frame |
| ready | output | vddl | high after the calibration frames, low while en is low |

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics and symbols, and the xschemrc |
| `spice/` | the SPICE levels above the leaves (`sequencer.spice` and `drivers.spice` are generated by `spice/gen_levels.tcl`) |
| `rtl/` | the sequencer and the real-number model of the whole IP (`vtmon_model.sv`) |
| `layout/` | the drawn core's KLayout script and the script of its picture |
| `benches/` | one ngspice deck per bench, and their includes (`step.inc` and `edge_marks.inc` are generated by `benches/gen_step.tcl`); the sequencer's and the model's SystemVerilog testbenches; `logic_model.params`, the model's parameters at tt, generated by `make logic-params`; `line_load.inc`, the drivers bench's load from the extracted core, generated by `make line-load`; `crossings.toml` and `settling.toml`, the configurations of `make crossings` and `make settling` |
| `tools/` | the reference regression, the measurements and the model bench (Tcl), and the datasheet's plots (`plots.py`) |
| `tests/` | tests of the tools, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `flow/` | the sequencer through the stock OpenROAD flow (`run.tcl`, `config.mk`, `constraint.sdc`) |
| `signoff/` | the sign-off configurations (`vtmon.toml`, `vtmon_core.toml`), the locked limits and the pending list |
| `doc/` | the datasheet (`datasheet.rst`) with its plots and schematic pictures, the design notes and the design review |

## Tools

The project needs these on the PATH: `signoff` (the sign-off command),
ngspice 45 with XSPICE and the Icarus co-simulation library (`ivlng`),
Icarus Verilog, xschem, KLayout with the kit's PCells, OpenROAD and Yosys
with the stock OpenROAD flow in `$FLOW_HOME` (platform ihp-sg13g2), Tcl 8.6
and GNU make. `.ci/run` installs Tcl and make
from Debian's packages; the others come with the machine.

`signoff` is the project's sign-off. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

Set `KIT` to use another installation of the kit (the default is
`ihp-sg13g2`); the Makefile stops with a clear message when `PDK_ROOT` or the
kit is missing.
