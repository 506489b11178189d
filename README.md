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
The whole circuit at typical, on the product DUT, printing the extracted VT
and the regression reference:

    make sim BENCH=extract_product CORNER=tt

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
commit c7474c1 (`signoff run` of both configurations; the circuit figures
are the same as in the run of commit d3f1c1c), the worst of tt,
ss_cold and ff_hot unless a corner is named, on the extracted core where the
row runs through it. The driver edge at the ss_hot crossing comes from
`make crossings` and the extraction floor from `make floor`.
`signoff/pending` lists every row that is not met yet, with its reason, and
the design notes explain each.

| row | limit | figure | status |
|---|---|---|---|
| function_tt, product DUT at tt | 10 mV | 0.13 mV (extracted core) | met |
| extraction error, product DUT 0.5/0.35 um | 10 mV | 0.70 mV (ff_hot, extracted core) | met |
| extraction error, long DUT 2/1 um | 10 mV | 0.69 mV (ss_cold, extracted core) | met |
| extraction error, short DUT 0.3/0.13 um | 10 mV | 1.42 mV (ff_hot, extracted core) | met |
| extraction error, 16 mismatch samples of the product DUT at tt | 10 mV | 0.41 mV (sample 11, extracted core) | met |
| subtractor error, VGS1 = VGS2 from 0.4 to 1.0 V | 4 mV | 2.21 mV (ff_hot), 0.66 mV (tt), extracted core | met |
| subtractor error of `sc_core` alone, 3 ns and 10 ns turn-off edges | 4 mV | 2.55 mV (ff_hot, extracted core; `signoff run signoff/vtmon_core.toml`, SIGNOFF PASS) | met |
| copier ratio error | 2000 ppm | 21.7 ppm (ff_hot) | met |
| amplifier phase margin, transfer configuration | 55 deg min | 86.8 deg (ff_hot, extracted core) | met |
| amplifier start-up error | 5 mV | 0.63 mV (ff_hot, extracted core) | met |
| cycles from en to ready | 128 | 38.3 | met |
| output change after ready, at the sampler | 2 mV | 0.16 mV (tt) | met |
| supply current at tt | 500 uA | 117 uA | met |
| DUT node, highest | 1.2 V | 0.79 V (short DUT, ss_cold) | met |
| DUT node, lowest | 0 V | +0.050 mV (long DUT, ff_hot) | met |
| start-up with clk stopped, DUT node | 0 to 1.2 V | 0.23 mV to 0.51 V (ss_cold) | met |
| phase driver turn-off edges | 3 to 10 ns | 5.2 to 7.0 ns (8.97 ns at the ss_hot crossing) | met |
| least spacing of ordered switch edges | 2 ns (architecture) | 3.37 ns (short DUT, ff_hot) | met |
| extraction floor, worst geometry and corner | 5 mV budget | -2.99 mV (short DUT, ff_hot), from `make floor` | within budget |
| real-number model against the transistors, product DUT at tt | 3 mV | 0.49 mV | met |
| sequencer's self-checking bench around the model | 0 failures | 0 of 1,184,171 checks | met |
| reset test in Icarus, unknown outputs | 0 | 0 | met |
| sequencer through the stock OpenROAD flow: route violations, setup and hold slack at slow and fast | 0, 0 ns min | 0; setup 1.14 / 1.65 ns, hold 0.29 / 0.12 ns | met |
| spread of the routed line delays, slow and fast | 1 ns (the project's own) | 0.38 / 0.15 ns | met |

The mismatch row (16 samples of extract_product at tt) runs only in the
whole sign-off. A clean-clone CI run of commit 2ca07b8 pinned to two cores
(`taskset -c 0,1 bash .ci/run`, empty HOME) was green in 64 min 10 s and
123 CPU-minutes, with both configurations SIGNOFF PASS; on 8 cores the run
of commit c7474c1 took 18 min 37 s.
`make timepoints`, which `make test` runs last, prints the time points and
analysis seconds of every ngspice run of the last `signoff run`; CI's runs
take 352,905 time points, above the 300,000 that the project aims at
(`time_point_budget` in `signoff/pending`). `signoff run` writes the full
table of rows, figures and corners to `build/signoff/vtmon/spec/table.md`,
and `build/signoff/vtmon_core/` holds the drawn core's DRC, LVS and its row,
which runs on a bench of the core alone (`benches/core.sp`) and ends
`SIGNOFF PASS`.
`make crossings` runs the block benches at the range crossings and writes
its table into the design notes. `make logic`, `make logic-reset` and
`make flow` run the sequencer's self-checking bench, its reset test in
Icarus and the stock OpenROAD flow on their own, and `make routed-delays`
runs extract_product at ss_cold with the routed line delays from the flow
(outside CI). `make model-records` runs the real-number model over
temperature, vdda and 200 frames, and `make model-noise` estimates the
output noise, both outside CI and recorded in the datasheet; `make
logic-params` writes the model's parameters at tt for the logic bench.
CI also runs four planted faults, each of which must fail its row: a missing
start-up capacitor, the copier's cascode bias diode drawn short, one C3
unit drawn onto C4 in the core's layout (LVS), and out1 taking the wrong
copier cell in the sequencer.

## Ports

| pin | direction | range | function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply |
| vddl | supply | 1.08 to 1.32 V | logic supply |
| vss | ground | 0 V | ground, DUT source and body |
| iref | input | about vdda - 1 V | ID = 2 uA, sunk by the host from the copier's refresh node |
| vcm | input | 0.60 V | common-mode reference of the amplifier |
| clk | input | vddl | 2 MHz clock |
| en | input | vddl | enable; each rising edge restarts loading and calibration |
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
| `benches/` | one ngspice deck per bench, and their includes (`step.inc` and `edge_marks.inc` are generated by `benches/gen_step.tcl`); the sequencer's and the model's SystemVerilog testbenches; `logic_model.params`, the model's parameters at tt, generated by `make logic-params` |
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
