# ------------------------------------------------------------------------------
# guasm_logic.sdc: timing constraints of the supply monitor logic
# ------------------------------------------------------------------------------

# Port budgets against the built tree's mean clock arrival (at_mean_arrival)
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

# GUASM_LIBRARY names the one library that a session times, slow or fast.
# The flow leaves it unset and holds both libraries in one session, so it
# repairs against the slow library's ring_clk period, the longer of the two.
if {[info exists ::env(GUASM_LIBRARY)]} {
  set guasm_library $::env(GUASM_LIBRARY)
} else {
  set guasm_library flow
}
if {$guasm_library ni {slow fast flow}} {
  error "GUASM_LIBRARY must be slow or fast, not $guasm_library"
}

# ring_clk at the ring's own maximum in each library (ns)
#   slow  ss_n40C_1v60  ring testbench on the extracted core, ss, 1.98 V,
#                       -40 C: 432.6 MHz, plus 10% gives 475.9 MHz
#   fast  ff_n40C_1v95  650 MHz, the specification's ring frequency limit
set ring_period [dict get {slow 2.101 fast 1.538 flow 2.101} $guasm_library]

# Shaper's worst high time, 47.1% of the period (GUASM crossing runs,
# section 3, case 1: ss, -40 C, ring at 1.62 V, clean domain at 1.89 V).
# The waveform carries it, so the pulse width checks see it.
set ring_high [expr {0.471 * $ring_period}]

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# System clock, 100 MHz
set clk_period 10.0

create_clock -name clk      -period $clk_period  [get_ports clk]
create_clock -name ring_clk -period $ring_period -waveform [list 0 $ring_high] [get_ports ring_clk]

# Jitter allowances
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_uncertainty -setup 0.05 [get_clocks ring_clk]
set_clock_uncertainty -hold  0.03 [get_clocks ring_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# On-chip variation, 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set data_inputs [get_ports {rst_n enable recalibrate cal_window[*] read_window[*] settle[*]}]

# Kit cells in front of every input, and a kit buffer's input plus its wire
# on every output
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports ring_clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X $data_inputs
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# Every data port belongs to the clk domain, with 40% of the period left
# outside. The configuration inputs change only while the logic is idle, but
# are timed as ordinary inputs. rst_n is released synchronously, so its
# recovery and removal at the reset synchroniser are timed too.
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 4.0 $data_inputs
set_input_delay  {*}$outside -min 0.5 $data_inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ------------------------------------------------------------------------------
# Clock crossings
# ------------------------------------------------------------------------------

# The launching flops are found from the capture side, so that any flop
# that synthesis puts there is counted.
set gray_launch  [get_fanin -to [get_pins {count_window.gray_meta*/D}] -startpoints_only -only_cells]
set gray_capture [get_pins {count_window.gray_meta*/D}]
set clear_launch [get_cells {sequencer.counter_clear*}]

if {[llength $gray_launch] != 16 || [llength $gray_capture] != 16 || [llength $clear_launch] != 1} {
  error "crossing registers not found: [llength $gray_launch] Gray launch,\
    [llength $gray_capture] gray_meta, [llength $clear_launch] counter_clear"
}

# Gray word into the first synchroniser flops, ring_clk to clk. Each bit's
# delay from the launching flop's clock pin to the D pin of gray_meta, with
# the capturing flop's setup counted, is held under one ring_clk period of
# the library, so successive Gray changes, one ring period apart, reach the
# synchroniser in order. The minimum of 0 replaces the hold check between
# the two unrelated clocks. The bus skew itself, ring_clk tree included, is
# the gray_skew row, measured on the routed design by guasm_timing.tcl.
set_min_delay -ignore_clock_latency 0            -from $gray_launch -to $gray_capture
set_max_delay -ignore_clock_latency $ring_period -from $gray_launch -to $gray_capture

# counter_clear is released only while the ring is stopped, two clk cycles
# before ring_en rises, so recovery and removal at the ring_clk flops never
# bind and one clk period bounds its arrival.
set_max_delay $clk_period -ignore_clock_latency -from $clear_launch -to [get_clocks ring_clk]
set_false_path -hold -from $clear_launch -to [get_clocks ring_clk]
