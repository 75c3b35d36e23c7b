# ------------------------------------------------------------------------------
# antenna_margin.tcl: antenna diodes with margin on the global routes
# ------------------------------------------------------------------------------

# The flow's own repair after global routing has just left every net within
# the kit's antenna ratios. The detailed router then lays some long nets on
# other layers and put 8 of them over the ratio, and each repair after it
# reruns the router's pin access and routing (about 1.5 min of wall time on
# 3 threads). Nets within 40% of a ratio on the global routes get their
# diode here instead, which left 3 nets over it after detailed routing.
repair_antennas -ratio_margin 40 -iterations 5
check_placement -verbose
