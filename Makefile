# vtmon build and test

KIT ?= ihp-sg13g2
export KIT
CELLS := copier_cell keeper dut steer park swn drv lsh slot_delay por sc_core
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := rtl/seq_line.sv rtl/seq_late_line.sv rtl/vtmon_seq.sv rtl/vtmon_seq_cosim.sv
VVP := build/rtl/vtmon_level_pc2.vvp build/rtl/vtmon_level_pc4.vvp build/rtl/vtmon_level_wake.vvp \
       build/rtl/vtmon_level_wake_ready.vvp build/rtl/vtmon_seq_pc2.vvp
WAKE_SEED := 5
READY_WAKE_SEED := 16
CONFIG := signoff/vtmon.toml
CORE_CONFIG := signoff/vtmon_core.toml
CORNER ?= tt
VARIANTS := phase_cycles_2 phase_cycles_4 phase_cycles_4_copier slowed_startup slowed_startup_base

.PHONY: reset-offset core-unequal
.PHONY: all kit netlists rtl layout layout-png levels check-levels tools-test signoff timepoints test sim floor crossings logic logic-params logic-reset flow routed-delays model-records model-noise settling $(VARIANTS:%=variant-%) line-load check-line-load doc-tools schematic-png plots plot-runs clean

all: netlists rtl layout

# Stop early, and clearly, without the kit
kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/$(KIT)/libs.tech" || { echo "make: kit $(KIT) not found under $(PDK_ROOT)" >&2; exit 1; }

netlists: kit $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc tools/netlist_cell.tcl | kit
	tclsh tools/netlist_cell.tcl $* build/xschem

rtl: $(VVP)

# Drawn core, from the kit's KLayout PCells
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/$(KIT)/libs.tech/klayout

layout: kit build/gds/sc_core.gds

build/gds/sc_core.gds: layout/sc_core.py | kit
	@command -v klayout >/dev/null || { echo "make: klayout is not on the PATH" >&2; exit 1; }
	@mkdir -p build/gds
	$(KLAYOUT_ENV) klayout -zz -rd output=$@ -r layout/sc_core.py

layout-png: build/gds/sc_core.gds
	$(KLAYOUT_ENV) klayout -zz -rd gds=$< -rd output=doc/sc_core_layout.png -r layout/png.py

# Sequencer level: the RTL behind the taps, power-on reset and vddl bridges
# of spice/sequencer.spice
build/rtl/vtmon_level_pc%.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -P vtmon_seq_cosim.PHASE_CYCLES=$* -o $@ -s vtmon_seq_cosim $(RTL)

# Registers waking in a fixed random state, for the start-up benches. The
# second state wakes running in the last calibration frame with ready high.
build/rtl/vtmon_level_wake.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -P vtmon_seq_cosim.WAKE_SEED=$(WAKE_SEED) -o $@ -s vtmon_seq_cosim $(RTL)

build/rtl/vtmon_level_wake_ready.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -P vtmon_seq_cosim.WAKE_SEED=$(READY_WAKE_SEED) -o $@ -s vtmon_seq_cosim $(RTL)

# The RTL alone on its slot taps, power-on reset released, for the core bench
build/rtl/vtmon_seq_pc2.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -P vtmon_seq_cosim.TAP_BITS=21 -o $@ -s vtmon_seq_cosim $(RTL)

# Generated levels and step sources; keep the committed copies current
levels:
	tclsh spice/gen_levels.tcl
	tclsh benches/gen_step.tcl

check-levels:
	@mkdir -p build/levels
	tclsh spice/gen_levels.tcl build/levels
	diff -q build/levels/sequencer.spice spice/sequencer.spice
	diff -q build/levels/drivers.spice spice/drivers.spice
	tclsh benches/gen_step.tcl build/levels
	diff -q build/levels/step.inc benches/step.inc
	diff -q build/levels/edge_marks.inc benches/edge_marks.inc

# Largest SC line load of the drawn core, for the drivers bench; rerun after
# the core's layout changes and commit benches/line_load.inc with it
line-load: layout
	signoff extract $(CORE_CONFIG) sc_core
	tclsh tools/line_load.tcl build/extracted/sc_core.spice benches/line_load.inc

# Fail when the committed line load no longer matches the drawn core
check-line-load: layout
	@mkdir -p build/levels
	signoff extract $(CORE_CONFIG) sc_core
	tclsh tools/line_load.tcl build/extracted/sc_core.spice build/levels/line_load.inc
	diff -q build/levels/line_load.inc benches/line_load.inc

tools-test:
	tclsh tests/all.tcl

# Run both configurations whole, side by side, and fail if either fails.
# The core's DRC runs on one thread, so it overlaps the models runs; its log
# is printed when both are done.
signoff: all
	@mkdir -p build
	status=0; \
	signoff run $(CORE_CONFIG) > build/signoff-core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$core || status=1; \
	cat build/signoff-core.log; \
	exit $$status

# Time points and analysis time of every ngspice run of the last sign-off
TIMEPOINT_RUNS := build/signoff/vtmon build/signoff/vtmon_core

timepoints:
	tclsh tools/timepoints.tcl $(TIMEPOINT_RUNS)

test: all check-levels check-line-load tools-test signoff timepoints

# One bench at one corner; signoff's table shortens long figure lists, so the
# bench's own figures follow it
SIM_RUN = build/signoff/$(basename $(notdir $(CONFIG))).sim.$(BENCH)/spec/$(BENCH)/$(CORNER)

sim: all
	@test -n "$(BENCH)" || { echo "make: name the bench, as in make sim BENCH=extract_product CORNER=tt" >&2; exit 1; }
	status=0; signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 || status=$$?; \
	tclsh tools/sim_figures.tcl $(SIM_RUN) || status=1; \
	exit $$status

floor: netlists
	tclsh tools/floor.tcl build/floor

# Block benches at the range crossings, outside CI; writes its table into
# NOTES, the design notes unless you name another file
JOBS ?= 4
NOTES ?= doc/design_notes.rst
crossings: all
	tclsh tools/crossings.tcl -jobs $(JOBS) -notes $(NOTES)

# Model records outside CI: the model bench's block runs and the model at
# typical process, swept in temperature and then in vdda, with no whole-circuit
# run, then the model over many frames with the 27 C parameters. signoff
# reports the model row unmeasured there, so its exit status is not used;
# tools/model_records.tcl fails on any point that printed no VT.
RECORD_TEMPS ?= -20,0,27,55,85
RECORD_VDDS ?= 3.0,3.3,3.6
SPREAD_FRAMES ?= 200

model-records: all
	rm -rf build/records
	-MODEL_BLOCKS_ONLY=1 signoff sim -j 1 --out build/records/temp $(CONFIG) model --corner tt --at temp=$(RECORD_TEMPS)
	-MODEL_BLOCKS_ONLY=1 signoff sim -j 1 --out build/records/vdd $(CONFIG) model --corner tt --at vdd=$(RECORD_VDDS)
	tclsh tools/model_records.tcl build/records build/records/model_records.csv
	tclsh tools/model_records.tcl spread build/records/temp/spec/model/tt_temp_27.0 $(SPREAD_FRAMES) build/records/model_spread.txt

# Output noise estimate at tt outside CI: .noise of the phase-6 transfer with
# the DUT at I1 (NOISE_ID, the delivered I1 of the model bench at tt), and the
# kT/C of the frame's sampling events
NOISE_ID ?= 2.2155e-6

model-noise: netlists
	tclsh tools/model_noise.tcl build/records/noise $(NOISE_ID)

# Long settling runs at tt outside CI: 100 us supply ramps with en rising
# before, during and after them, strobed 20 frames after ready, two at a time.
# Each run prints settling_worst_mv, the worst |held vout - final| over every
# strobe after ready, with the last strobe taken as final.
SETTLING_SIM := signoff sim benches/settling.toml --corner tt --samples 0

settling: all
	rm -rf build/settling
	@mkdir -p build/settling
	status=0; \
	$(SETTLING_SIM) settling_en_before --out build/settling/before > build/settling/before.log 2>&1 & before=$$!; \
	$(SETTLING_SIM) settling_en_during --out build/settling/during > build/settling/during.log 2>&1 || status=1; \
	wait $$before || status=1; \
	$(SETTLING_SIM) settling_en_after --out build/settling/after > build/settling/after.log 2>&1 || status=1; \
	cat build/settling/before.log build/settling/during.log build/settling/after.log; \
	exit $$status

# Recorded runs of patched copies, outside CI (tools/variant.tcl)
$(VARIANTS:%=variant-%): variant-%:
	tclsh tools/variant.tcl $*

# Datasheet pictures, outside CI; the targets install what they draw with
DOC_PACKAGES := python3-matplotlib librsvg2-bin
SPEC := build/signoff/vtmon/spec
STARTUP ?= $(SPEC)/extract_product/tt/startup.txt
LOOP_GAIN ?= $(SPEC)/amp_loop/tt/loop_gain.txt
MODEL_RUN ?= $(SPEC)/model/tt

doc-tools:
	@if ! command -v rsvg-convert >/dev/null || ! /usr/bin/python3 -c 'import matplotlib' 2>/dev/null; then \
		echo "make: installing $(DOC_PACKAGES)"; \
		DEBIAN_FRONTEND=noninteractive apt-get update -qq && \
		DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(DOC_PACKAGES) >/dev/null; \
	fi

schematic-png: kit doc-tools
	tclsh tools/schematic_png.tcl doc build/schematics

# Plots from the last `signoff run` of the models configuration
plots: doc-tools
	/usr/bin/python3 tools/plots.py $(SPEC) doc --startup $(STARTUP) --loop-gain $(LOOP_GAIN) --model $(MODEL_RUN)

# The three waveform plots alone, from one run of each bench at tt
plot-runs: all doc-tools
	signoff sim $(CONFIG) extract_product --corner tt --samples 0
	signoff sim $(CONFIG) amp_loop --corner tt --samples 0
	signoff sim $(CONFIG) model --corner tt
	$(MAKE) plots STARTUP=build/signoff/vtmon.sim.extract_product/spec/extract_product/tt/startup.txt \
		LOOP_GAIN=build/signoff/vtmon.sim.amp_loop/spec/amp_loop/tt/loop_gain.txt \
		MODEL_RUN=build/signoff/vtmon.sim.model/spec/model/tt

clean:
	rm -rf build

# Sequencer benches in Icarus and the stock flow, as signoff runs them
logic:
	tclsh benches/logic.tcl logic

# The logic bench runs without corners, so it reads the model's parameters
# from the model bench's run at tt, copied into benches/logic_model.params
MODEL_PARAMS := build/signoff/vtmon.sim.model/spec/model/tt/model/model.params
logic-params: all
	signoff sim $(CONFIG) model --corner tt
	{ echo "# Generated by 'make logic-params' on commit $$(git rev-parse --short HEAD): the parameters"; \
	  echo "# that tools/model.tcl wrote in 'signoff sim $(CONFIG) model --corner tt',"; \
	  echo "# for the logic bench. Not edited by hand."; \
	  grep -v '^#' $(MODEL_PARAMS); } > benches/logic_model.params

logic-reset:
	tclsh benches/logic.tcl logic_reset

flow:
	tclsh flow/run.tcl

# Whole circuit at ss_cold with the routed line delays, outside CI
build/flow/line_delays.txt:
	tclsh flow/run.tcl

routed-delays: build/flow/line_delays.txt
	tclsh tools/routed_delays.tcl build/flow/line_delays.txt

# Reset balance records outside CI: the core bench at tt and ff_hot on the
# product layout and with the reset's dummy moved 1 um either way along the row
RESET_OFFSETS := m1:-1 p1:1

reset-offset: all
	signoff sim $(CORE_CONFIG) subtractor --corner tt,ff_hot --samples 0 -j 1 --out build/records/reset_0
	for pair in $(RESET_OFFSETS); do \
		name=$${pair%%:*}; offset=$${pair#*:}; \
		$(KLAYOUT_ENV) klayout -zz -rd output=build/gds/sc_core_reset_$$name.gds -rd reset_offset=$$offset -r layout/sc_core.py || exit 1; \
		signoff sim $(CORE_CONFIG) subtractor -D core_gds=sc_core_reset_$$name --corner tt,ff_hot --samples 0 -j 1 \
			--out build/records/reset_$$name || exit 1; \
	done

# Unequal-input records outside CI: the core bench at the three corners with
# VGS2 - VGS1 of 0, 0.12 and 0.3 V from VGS1 = 0.4 V, and of 0.12 V from
# VGS1 = 0.2 V, where the long and product DUTs sit at ff_hot, then the table
# of the error against 2 VGS1 - VGS2. The row judges equal inputs, so
# signoff's verdict on these runs is not used; tools/core_unequal.tcl fails
# on any run or level missing.
UNEQUAL_STEPS := 0 0.12 0.3
UNEQUAL_LOW := 0.2
UNEQUAL_RUNS := $(UNEQUAL_STEPS:%=build/records/unequal_%) build/records/unequal_low

core-unequal: all
	for step in $(UNEQUAL_STEPS); do \
		signoff sim $(CORE_CONFIG) subtractor --at dvgs=$$step --corner tt,ss_cold,ff_hot --samples 0 -j 1 \
			--out build/records/unequal_$$step || true; \
	done
	signoff sim $(CORE_CONFIG) subtractor --at dvgs=0.12 --at v_low=$(UNEQUAL_LOW) --corner tt,ss_cold,ff_hot \
		--samples 0 -j 1 --out build/records/unequal_low || true
	tclsh tools/core_unequal.tcl build/records/core_unequal.txt $(UNEQUAL_RUNS)
