# vtmon sequencer constraints

current_design vtmon_seq

set clk_period 500.0
set phase_cycles 2
set slot_ns 2.0

# Core clock, 2 MHz
create_clock -name clk -period $clk_period [get_ports clk]

# Gap strobe taps
# Each tap rises half a cycle into the last cycle of a phase and falls at the
# next phase start, one slot later than the tap before it. The taps return
# through the analog slot delays, so they are clocks of their own here. The
# slot is set to 2 ns, below the 3.4 ns that the slot delays give at ff_hot.
for {set tap 0} {$tap < 10} {incr tap} {
    set rise [expr {$clk_period / 2 + $tap * $slot_ns}]
    set fall [expr {$clk_period + $tap * $slot_ns}]
    create_clock -name gap_tap$tap -period [expr {$phase_cycles * $clk_period}] \
        -waveform [list $rise $fall] [get_ports "gap_tap\[$tap\]"]
}

# Enable taps and the power-on reset
# en passes a two-flop synchroniser before any count moves, and the line
# flops and masks are reset asynchronously while their clocks are still.
# por_n joins every en tap, and its release reaches the counts through the
# same synchroniser.
set_false_path -from [get_ports {en_tap[*]}]
set_false_path -from [get_ports por_n]

# Control lines and status pins drive the level shifters on vddl
set_load 0.02 [all_outputs]
set_max_transition 2.0 [current_design]

# Derate by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
