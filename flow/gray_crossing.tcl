# ------------------------------------------------------------------------------
# gray_crossing.tcl: ring counter, its clock roots and Gray crossing by hand
# ------------------------------------------------------------------------------

# Every ring counter flop is one clock buffer from the ring_clk pin, each
# Gray launch flop two, and the 16 Gray launch flops face their first
# synchroniser flops across a tap column. The crossing's skew is then set by
# two buffers and one clock to output, which the 5% derate widens by a
# tenth. The flops are fixed before
# global placement, which places the counter's gates around them.
# clock_tree_synthesis builds the clk tree alone (CTS_ARGS).

set block [ord::get_db_block]
set db    [ord::get_db]
set dbu   [$block getDefUnits]

# Root buffers and flops. There are two roots, one for the Gray launch
# flops and one for the rest of the counter, because a single root leaves
# the flops' clock slew near 0.2 ns at the slow library, where a flop's
# minimum pulse width grows with its clock slew past the 40% low pulse of
# ring_clk. The pin drives the counter's root, and the counter's root the
# Gray root, so the launch flops are clocked one buffer after the counter
# that feeds them: driven from the pin side by side, the lighter Gray root
# clocked them 0.06 ns before the counter, and the reset flop's clock to
# output, an XOR and the fall setup left them 0.01 ns of the slow library's
# period. A late launch clock moves every Gray bit alike, and the crossing's
# maximum delay is counted from the launch flop's clock pin. The counter's
# reset flops are drive 2, whose clock to output into the counter's own
# fanout is 0.2 ns below drive 1's at the slow library. dfxtp_4 launches
# into its one short wire with rise and fall about 0.05 ns closer than
# dfxtp_1.
set root_cells    {counter sky130_fd_sc_hd__clkbuf_16 gray sky130_fd_sc_hd__clkbuf_8}
set counter_cell  sky130_fd_sc_hd__dfrtp_2
set launch_cell   sky130_fd_sc_hd__dfxtp_4

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# A band of 16 rows at the middle of the left edge, row k holding bit k,
# and two flags in the row below it. The kit's tap cells stand at sites 30,
# 90, 150 of the even rows and 60, 120 of the odd ones, so four windows of
# 29 sites are free in every row. Each flop starts at its window's left side
# with room to grow to dfrtp_4 (23 sites), except the launch flop, which
# ends at its window's right side to face gray_meta across the tap. The
# gates between a binary flop and its launch flop fill the gap between them.
#
#   sites    0 to  29   root buffers, beside the pin, and the counter's flags
#   sites   31 to  59   binary[k]
#   sites   61 to  89   Gray launch flop, bit k
#   sites   91 to 119   gray_meta[k]
set flag_site    0
set binary_site  31
set launch_end   90
set capture_site 91
set root_rows    {counter 7 gray 8}

set flag_rows {
  ten          -1
  pair\\[0\\]  0
  low_e        1
  carry\\[0\\] 2
  three\\[0\\] 3
  pair\\[1\\]  4
  full\\[1\\]  5
  three\\[1\\] 6
  carry\\[1\\] 9
  pair\\[2\\]  10
  full\\[2\\]  11
  carry\\[2\\] 12
  pair\\[3\\]  13
  three\\[2\\] 14
  three\\[3\\] 15
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# Instance names hold escaped brackets (binary\[3\]$_DFF_PP0_), which are
# dropped before matching.
proc find_flop {block pattern} {
  set found {}
  foreach inst [$block getInsts] {
    set name [string map {\\ {}} [$inst getName]]
    if {[regexp "^${pattern}\\\$" $name]} {
      lappend found $inst
    }
  }
  if {[llength $found] != 1} {
    error "[llength $found] flops match $pattern"
  }
  return [lindex $found 0]
}

set launch_master  [$db findMaster $launch_cell]
set counter_master [$db findMaster $counter_cell]
set launch_sites   [expr {[$launch_master getWidth] / 460}]

# Flop, row in the band, first site
set placements {}
set launch_flops {}
for {set bit 0} {$bit < 16} {incr bit} {
  set launch [find_flop $block "ring_counter\\.gray\\\[$bit\\\]"]
  $launch swapMaster $launch_master
  lappend launch_flops $launch
  set binary [find_flop $block "ring_counter\\.binary\\\[$bit\\\]"]
  $binary swapMaster $counter_master
  lappend placements $binary $bit $binary_site
  lappend placements $launch $bit [expr {$launch_end - $launch_sites}]
  lappend placements [find_flop $block "count_window\\.gray_meta\\\[$bit\\\]"] $bit $capture_site
}
foreach {pattern row} $flag_rows {
  set flag [find_flop $block "ring_counter\\.$pattern"]
  $flag swapMaster $counter_master
  lappend placements $flag $row $flag_site
}
set one [find_flop $block "ring_counter\\.one"]
$one swapMaster $counter_master
lappend placements $one -1 $binary_site

# ------------------------------------------------------------------------------
# One-level ring_clk tree
# ------------------------------------------------------------------------------

set port_net [$block findNet ring_clk]
if {$port_net eq "NULL"} {
  error "no ring_clk net"
}
set port_loads [$port_net getITerms]
if {[llength $port_loads] != 48} {
  error "ring_clk drives [llength $port_loads] pins, 48 expected"
}

set roots     {}
set leaf_nets {}
foreach {name row} $root_rows {
  set root [odb::dbInst_create $block [$db findMaster [dict get $root_cells $name]] ring_clk_root_$name]
  set leaf [odb::dbNet_create $block ring_clk_$name]
  $leaf setSigType CLOCK
  [$root findITerm X] connect $leaf
  dict set leaf_nets $name $leaf
  lappend roots $root
  lappend placements $root $row $flag_site
}

foreach iterm $port_loads {
  set name [expr {[lsearch -exact $launch_flops [$iterm getInst]] >= 0 ? "gray" : "counter"}]
  $iterm disconnect
  $iterm connect [dict get $leaf_nets $name]
}
[[lindex $roots 0] findITerm A] connect $port_net
[[lindex $roots 1] findITerm A] connect [dict get $leaf_nets counter]
global_connect

set counter_loads [llength [[dict get $leaf_nets counter] getITerms]]
if {$counter_loads != 34} {
  error "ring_clk_counter drives [expr {$counter_loads - 1}] pins, 33 expected"
}
set gray_loads [llength [[dict get $leaf_nets gray] getITerms]]
if {$gray_loads != 17} {
  error "ring_clk_gray drives [expr {$gray_loads - 1}] pins, 16 expected"
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

set rows [lsort -command {apply {{a b} {
  expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} [$block getRows]]
set first_row [expr {[llength $rows] / 2 - 8}]
set core_x    [lindex [[lindex $rows $first_row] getOrigin] 0]
set site      [[[lindex $rows $first_row] getSite] getWidth]

foreach {inst row first_site} $placements {
  set band_row [lindex $rows [expr {$first_row + $row}]]
  $inst setOrient [$band_row getOrient]
  $inst setLocation [expr {$core_x + $first_site * $site}] [lindex [$band_row getOrigin] 1]
  $inst setPlacementStatus FIRM
}

# Repair leaves the tree and the launch flops as they are.
foreach object [concat $roots [list $port_net] [dict values $leaf_nets] $launch_flops] {
  $object setDoNotTouch 1
}


# A hand-placed cell must not overlap a tap or another fixed cell.
foreach {inst row first_site} $placements {
  set box [$inst getBBox]
  foreach other [$block getInsts] {
    if {$other eq $inst || ![$other isFixed]} continue
    set other_box [$other getBBox]
    if {[$box xMin] < [$other_box xMax] && [$other_box xMin] < [$box xMax]
        && [$box yMin] < [$other_box yMax] && [$other_box yMin] < [$box yMax]} {
      error "[$inst getName] overlaps [$other getName]"
    }
  }
}

# ------------------------------------------------------------------------------
# ring_clk pin
# ------------------------------------------------------------------------------

# The pin goes on the left edge level with the root buffers, on the placer's
# met3 track grid, stepped past any pin already there.
set root_y [expr {double([[[lindex $roots 0] getBBox] yMin] + [[[lindex $roots 1] getBBox] yMax]) / 2 / $dbu}]
set pin_y  [expr {0.34 + 0.68 * round(($root_y - 0.34) / 0.68)}]

proc pin_near {block y dbu} {
  foreach bterm [$block getBTerms] {
    if {[$bterm getName] eq "ring_clk"} continue
    set box [$bterm getBBox]
    if {[$box xMin] != 0} continue
    if {abs(([$box yMin] + [$box yMax]) / 2.0 / $dbu - $y) < 2.0} {
      return 1
    }
  }
  return 0
}
for {set step 0} {[pin_near $block $pin_y $dbu]} {incr step} {
  if {$step > 10} {
    error "no free place for ring_clk near y = $pin_y um"
  }
  set pin_y [expr {$pin_y + 1.36}]
}

place_pin -pin_name ring_clk -layer met3 -location [list 0.0 $pin_y] -pin_size {0.8 0.3} \
  -force_to_die_boundary
puts "ring_clk pin at (0, $pin_y) um, ring counter and Gray crossing in rows\
  $first_row to [expr {$first_row + 15}]"
