# ------------------------------------------------------------------------------
# ring_clk_pin.tcl: ring_clk pin beside the ring counter
# ------------------------------------------------------------------------------

# The pin placer puts ring_clk anywhere on the boundary, up to 300 um from
# the ring counter, and the wire to the root buffer then adds 0.2 ns to the
# ring_clk tree, and a tenth of the tree's delay to the Gray skew through
# the derate. The pin is moved to the boundary point nearest the placed
# counter, which is where the shaper's output is expected to arrive.
set block [ord::get_db_block]
set dbu   [$block getDefUnits]
set die   [$block getDieArea]

# Centre of the ring counter
set sum_x 0
set sum_y 0
set count 0
foreach inst [$block getInsts] {
  if {![string match "ring_counter.*" [$inst getName]]} continue
  lassign [$inst getLocation] x y
  incr sum_x $x
  incr sum_y $y
  incr count
}
if {$count == 0} {
  error "no ring counter cell found"
}
set centre_x [expr {double($sum_x) / $count / $dbu}]
set centre_y [expr {double($sum_y) / $count / $dbu}]
set width    [expr {double([$die xMax]) / $dbu}]
set height   [expr {double([$die yMax]) / $dbu}]

# Nearest edge, on the placer's track grid (met3 across a side edge, met2
# across the top or bottom)
set edges [list \
  [list $centre_x                      left] \
  [list [expr {$width - $centre_x}]    right] \
  [list $centre_y                      bottom] \
  [list [expr {$height - $centre_y}]   top]]
set edge [lindex [lsort -real -index 0 $edges] 0 1]

proc on_track {value offset pitch} {
  return [expr {$offset + $pitch * round(($value - $offset) / $pitch)}]
}

switch $edge {
  left   { set layer met3; set x 0.0;     set y [on_track $centre_y 0.34 0.68]; set size {0.8 0.3} }
  right  { set layer met3; set x $width;  set y [on_track $centre_y 0.34 0.68]; set size {0.8 0.3} }
  bottom { set layer met2; set y 0.0;     set x [on_track $centre_x 0.23 0.46]; set size {0.3 0.8} }
  top    { set layer met2; set y $height; set x [on_track $centre_x 0.23 0.46]; set size {0.3 0.8} }
}

# Step along the edge, two tracks at a time, past any pin already there
proc pin_near {block name x y dbu} {
  foreach bterm [$block getBTerms] {
    if {[$bterm getName] eq $name} continue
    set box [$bterm getBBox]
    set pin_x [expr {([$box xMin] + [$box xMax]) / 2.0 / $dbu}]
    set pin_y [expr {([$box yMin] + [$box yMax]) / 2.0 / $dbu}]
    if {abs($pin_x - $x) < 2.0 && abs($pin_y - $y) < 2.0} {
      return 1
    }
  }
  return 0
}
for {set step 0} {[pin_near $block ring_clk $x $y $dbu]} {incr step} {
  if {$step > 20} {
    error "no free place for ring_clk near ($x, $y)"
  }
  if {$edge in {left right}} {
    set y [expr {$y + 1.36}]
  } else {
    set x [expr {$x + 0.92}]
  }
}

place_pin -pin_name ring_clk -layer $layer -location [list $x $y] -pin_size $size \
  -force_to_die_boundary
puts "ring_clk pin on the $edge edge at ($x, $y) um, counter centre ($centre_x, $centre_y) um"
