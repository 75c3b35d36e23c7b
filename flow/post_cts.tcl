# ------------------------------------------------------------------------------
# post_cts.tcl: timing repair after clock tree synthesis
# ------------------------------------------------------------------------------

# The SDC is read again once the tree exists, so that the port delays count
# from the tree's mean arrival before the repair.
set ::clock_tree_built 1
read_sdc $::env(GUASM_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
