# ------------------------------------------------------------------------------
# config.mk: OpenROAD flow settings of the supply monitor logic
# ------------------------------------------------------------------------------

export DESIGN_NAME     = guasm_logic
export DESIGN_NICKNAME = guasm_logic
export PLATFORM        = sky130hd

GUASM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
GUASM_ROOT := $(abspath $(GUASM_FLOW)/..)
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------

# guasm_cosim.sv is the Verilator wrapper and is never synthesised.
export VERILOG_FILES      = $(filter-out %/guasm_cosim.sv,$(wildcard $(GUASM_ROOT)/rtl/guasm_*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(GUASM_FLOW)/guasm_logic.sdc
export PRE_FLOORPLAN_TCL  = $(GUASM_FLOW)/gray_launch.tcl

# SDC_FILE is no longer set when POST_CTS_TCL runs.
export GUASM_SDC          = $(GUASM_FLOW)/guasm_logic.sdc

# ------------------------------------------------------------------------------
# Libraries
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

# Adders are not mapped to full-adder cells, because their ripple carry
# misses the slow library's ring_clk period.
export ADDER_MAP_FILE         :=
export ABC_CLOCK_PERIOD_IN_PS  = 1871

# The mapper sees no multicycle path and relaxes every path shorter than
# its longest. In the flattened logic the plain adders under multicycle paths
# set that length, and the count window's subtraction, the sequencer's
# decisions and the divider's one-cycle trial were mapped with ripple carries
# 1.5 to 2.1 ns late in the slow library. The adders under multicycle paths
# and the divider's trial step are therefore each mapped on their own. The
# SystemVerilog frontend names each module after its instance path.
export SYNTH_KEEP_MODULES     = guasm_divider_step$$guasm_logic.converter.divider_step \
                                guasm_divider_operands$$guasm_logic.converter.divider_operands \
                                guasm_level_choice$$guasm_logic.converter.level_choice

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# A sparse core keeps the detailed router to a few passes.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.40

# The ring_clk root buffer, the ring_clk pin and the Gray crossing's 32
# flops are fixed by hand before global placement.
export PRE_GLOBAL_PLACE_TCL = $(GUASM_FLOW)/gray_crossing.tcl

# Placement is not timing driven. Its rebuffering adds about a thousand
# buffers whenever the slow library's clk paths are far from closure, and
# the detailed router's run time grows with them.
export GPL_TIMING_DRIVEN = 0

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The tree is built for clk alone, since ring_clk already has its one level.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

# The repair after clock tree synthesis runs in POST_CTS_TCL, once the SDC
# has been read again, because the port delays count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(GUASM_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05

# Setup is repaired to 0.12 ns on the flow's estimates, so that the slow
# library keeps 0.1 ns on the maximum extraction.
export SETUP_SLACK_MARGIN     = 0.12
export SKIP_LAST_GASP         = 1

# Slew and capacitance are repaired with 10% to spare, because the routed
# extraction loads nets a little more than the flow's estimates.
export SLEW_MARGIN            = 10
export CAP_MARGIN             = 10

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(GUASM_FLOW)/fastroute.tcl

# Diodes go on nets near the antenna ratio after global routing, and the
# repair after detailed routing runs in a script of the project's own,
# because the first detailed route reuses the stored access points.
export POST_GLOBAL_ROUTE_TCL          = $(GUASM_FLOW)/antenna_margin.tcl
export DETAILED_ROUTE_ARGS            = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
export SKIP_ANTENNA_REPAIR_POST_DRT   = 1
export POST_DETAIL_ROUTE_TCL          = $(GUASM_FLOW)/antenna_repair.tcl

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# NUM_CORES is set by flow/run_flow.py from the cores the run may use.
