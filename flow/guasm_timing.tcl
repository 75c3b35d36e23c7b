# ------------------------------------------------------------------------------
# guasm_timing.tcl: routed timing of the logic in one library
# ------------------------------------------------------------------------------

# Design, and its parasitics extracted with the library's own rules
read_liberty $::env(GUASM_LIBERTY)
read_db      $::env(GUASM_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(GUASM_RCX_RULES)
write_spef $::env(GUASM_SPEF)
read_spef  $::env(GUASM_SPEF)

# The SDC picks its ring_clk period from GUASM_LIBRARY. Port loads set in
# it are timed correctly only once the SPEF is read again.
set ::clock_tree_built 1
read_sdc  $::env(GUASM_SDC)
read_spef $::env(GUASM_SPEF)

proc section {name} {
  puts ""
  puts "### $name"
}

section "library $::env(GUASM_LIBRARY)"
section "parasitics [file tail $::env(GUASM_RCX_RULES)]"

# Worst slack
section setup
report_worst_slack -max -digits 4

section hold
report_worst_slack -min -digits 4

section pulse_width
report_check_types -min_pulse_width -min_period -digits 4

# Gray arrivals from the ring_clk source edge, late then early (ns)
section gray_arrival
foreach pin [get_pins {count_window.gray_meta*/D}] {
  set times {}
  foreach property {arrival_max_rise arrival_max_fall arrival_min_rise arrival_min_fall} {
    lappend times [format %.4f [get_property $pin $property]]
  }
  puts "[get_full_name $pin] [join $times { }]"
}

# Paths for the reader
section paths
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_check_types -min_pulse_width -verbose -digits 3
report_checks -to [get_pins {count_window.gray_meta*/D}] -path_delay min_max -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3
