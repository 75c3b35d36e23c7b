# ------------------------------------------------------------------------------
# antenna_repair.tcl: antenna repair after detailed routing
# ------------------------------------------------------------------------------

# The flow's first detailed route reuses the access points that the global
# route's pin access stored (DETAILED_ROUTE_ARGS), since recomputing them
# took a minute on 3 threads and gave the same routes. A diode placed here is
# a new instance with no access points, so each reroute below computes them
# again. This is the flow's own loop (SKIP_ANTENNA_REPAIR_POST_DRT), with its
# five rounds, run with those arguments.
set rounds 0
while {[check_antennas] && $rounds < 5} {
  repair_antennas
  detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
    -output_maze $::env(RESULTS_DIR)/maze.log -droute_end_iter 64 -verbose 1
  incr rounds
}
