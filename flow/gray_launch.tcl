# ------------------------------------------------------------------------------
# gray_launch.tcl: Gray crossing nets kept unbuffered
# ------------------------------------------------------------------------------

# Repair leaves the nets from the Gray launch flops to gray_meta alone,
# because a buffer there adds its own delay and widens the Gray skew. The
# launch flops, which have no reset, are held by gray_crossing.tcl once it
# has placed them.
set gray_capture [get_pins {count_window.gray_meta*/D}]
set gray_nets    [get_nets -of_objects $gray_capture]

if {[llength $gray_nets] != 16} {
  error "Gray crossing not found: [llength $gray_nets] nets to gray_meta"
}

set_dont_touch $gray_nets
