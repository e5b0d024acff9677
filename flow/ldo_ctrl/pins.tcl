# ==============================================================================
# pins.tcl : controller pins, gate drives at the switch array's pitch
# ==============================================================================
# ctrl and dir_n leave the bottom edge on met2 every 0.92 um (two met2 tracks),
# the pitch of the switch array's gate pins, so the regulator joins them with
# straight wires.  The row is centred on the die and starts on a met2 track.
set pitch   0.92
set track   0.46
set offset  0.23
set margin  19.55
set size    $::env(LDO_CTRL_N)
set direct  $::env(LDO_CTRL_D)

set names {}
for {set bit 0} {$bit < $size} {incr bit} { lappend names "ctrl\[$bit\]" }
for {set bit 0} {$bit < $direct} {incr bit} { lappend names "dir_n\[$bit\]" }

# first pin on the track grid
set width [lindex $::env(DIE_AREA) 2]
set span  [expr {([llength $names] - 1) * $pitch}]
set first [expr {$offset + $track * floor((($width - $span) / 2.0 - $offset) / $track + 1e-6)}]
if {$first < $margin - 1e-6 || $first + $span > $width - $margin + 1e-6} {
  error "pins.tcl: [llength $names] pins at $pitch um do not fit a $width um die with $margin um to either edge"
}

set index 0
foreach name $names {
  place_pin -pin_name $name -layer met2 -location [list [format %.3f [expr {$first + $index * $pitch}]] 0.5] \
    -pin_size {0.14 1.0} -force_to_die_boundary
  incr index
}

# comparator, clock and reset on the same edge, inside the row's margin and
# just past its end, where the regulator's comparator sits
set last [expr {$first + $span}]
foreach {name pitches} {cmp 3 clk 5 rst_n 7} {
  place_pin -pin_name $name -layer met2 -location [list [format %.3f [expr {$last + $pitches * $pitch}]] 0.5] \
    -pin_size {0.14 1.0} -force_to_die_boundary
}
