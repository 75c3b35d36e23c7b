# ------------------------------------------------------------------------------
# guasm_logic.sdc: timing constraints of the supply monitor logic
# ------------------------------------------------------------------------------

# Port budgets against the built tree's mean clock arrival (at_mean_arrival)
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

# GUASM_LIBRARY names the one library that a session times: slow, or one
# of the two fast libraries. The flow leaves it unset and holds the slow and
# fast libraries in one session, so it repairs against the slow library's
# ring_clk period, the longer of the two.
if {[info exists ::env(GUASM_LIBRARY)]} {
  set guasm_library $::env(GUASM_LIBRARY)
} else {
  set guasm_library flow
}
if {$guasm_library ni {slow fast fast_high flow}} {
  error "GUASM_LIBRARY must be slow, fast or fast_high, not $guasm_library"
}

# ring_clk at the ring's own maximum in each library (ns)
#   slow       ss_n40C_1v60  the fastest ring of the slow process, ring
#                            testbench on the extracted core at ss, 1.98 V,
#                            -40 C, res and cap low: 485.66 MHz, plus 10%
#                            gives 534.2 MHz, taken as 1.871 ns
#   fast       ff_n40C_1v76  650 MHz, the specification's ring frequency
#   fast_high  ff_n40C_1v95  limit
set ring_period [dict get {slow 1.871 fast 1.538 fast_high 1.538 flow 1.871} $guasm_library]

# Gray launch to first synchroniser flop, clock latency left out, setup of
# the first flop included (ns). The slow library's clock to output and setup
# take about 1.2 ns of it, and the rest is left to the wire, so a first
# flop placed away from its launching flop fails here. The launching flops
# are held from repair (flow/gray_crossing.tcl).
set gray_path_max 1.5

# Duty window of the shaper's locked row, 40 to 60%. ring_clk carries the
# short high pulse and ring_clk_wide, on the same port, the short low pulse,
# so the pulse width checks see both.
set duty_min 0.40
set duty_max 0.60

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# System clock, 100 MHz
set clk_period 10.0

create_clock -name clk      -period $clk_period  [get_ports clk]
create_clock -name ring_clk -period $ring_period \
  -waveform [list 0 [expr {$duty_min * $ring_period}]] [get_ports ring_clk]
set ring_clocks [get_clocks ring_clk]

# Clock tree synthesis takes one clock a net, so the flow builds and
# repairs with ring_clk alone, and ring_clk_wide joins it for sign-off.
if {$guasm_library ne "flow"} {
  create_clock -name ring_clk_wide -period $ring_period -add \
    -waveform [list 0 [expr {$duty_max * $ring_period}]] [get_ports ring_clk]
  set_clock_groups -physically_exclusive -group ring_clk -group ring_clk_wide
  set ring_clocks [get_clocks {ring_clk ring_clk_wide}]
}

# Jitter allowances
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_uncertainty -setup 0.05 $ring_clocks
set_clock_uncertainty -hold  0.03 $ring_clocks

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
# outside. read_window may change while the logic reads, so the
# configuration inputs are timed as ordinary inputs. rst_n is released synchronously, so its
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

# Gray word into the first synchroniser flops, ring_clk to clk. The bits'
# arrival spread moves each sample's effective instant, and is the gray_skew
# row, ring_clk tree included, measured by guasm_timing.tcl. Each bit's
# delay from its launching flop's clock pin to the D pin of gray_meta, with
# that flop's setup counted, is held under gray_path_max. The minimum of 0
# replaces the hold check between the two unrelated clocks.
set_min_delay -ignore_clock_latency 0              -from $gray_launch -to $gray_capture
set_max_delay -ignore_clock_latency $gray_path_max -from $gray_launch -to $gray_capture

# counter_clear is released only while the ring is stopped, two clk cycles
# before ring_en rises, so recovery and removal at the ring_clk flops never
# bind and one clk period bounds its arrival.
set_max_delay $clk_period -ignore_clock_latency -from $clear_launch -to $ring_clocks
set_false_path -hold -from $clear_launch -to $ring_clocks

# ------------------------------------------------------------------------------
# Multicycle paths
# ------------------------------------------------------------------------------

# Each pattern must find cells, or a renamed register would silently drop its
# exception.
proc multicycle_cells {args} {
  set cells {}
  foreach pattern $args {
    set found [get_cells -quiet $pattern]
    if {[llength $found] == 0} {
      error "multicycle path cells not found: $pattern"
    }
    lappend cells {*}$found
  }
  return $cells
}

set divider_operands [multicycle_cells {sequencer.cal_count_*} {sequencer.cal_length*}]
set divider_load     [multicycle_cells {converter.sum_1*} {converter.carry_1*} \
                        {converter.remainder*} {converter.divisor_held*}]
set lanes            [multicycle_cells {converter.sum_*} {converter.carry_*}]
set slopes           [multicycle_cells {converter.slope_*}]
set reading          [multicycle_cells {converter.reading[*}]

# Count steps, 45 x C2 and 45 x Wc into the divider's load of dividend and
# divisor. The counts and Wc are stored while no job selects them, and C3,
# the latest, is stored as the upper jobs are released, three cycles before
# an upper job's load.
set_multicycle_path -setup 3 -from $divider_operands -to $divider_load
set_multicycle_path -hold  2 -from $divider_operands -to $divider_load

# Both levels and their comparison into the reading. The merged lane words
# hold still from MERGE until ROUND takes the reading six cycles later.
set_multicycle_path -setup 6 -from $lanes -to $reading
set_multicycle_path -hold  5 -from $lanes -to $reading

# Slope comparison into the reading. A reading starts only once every job
# is solved, so the slopes hold still from its start, and at least the six
# cycles of the levels pass before ROUND.
set_multicycle_path -setup 6 -from $slopes -to $reading
set_multicycle_path -hold  5 -from $slopes -to $reading
