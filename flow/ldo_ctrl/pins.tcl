# ==============================================================================
# pins.tcl : controller pins, gate drives at the switch array's pitch
# ==============================================================================
# ctrl and dir_n leave the bottom edge on met2 every 0.92 um (two met2 tracks),
# the pitch of the switch array's gate pins, so the regulator joins them with
# straight wires.
set pitch 0.92
set first 19.55
set names {}
for {set bit 0} {$bit < 32} {incr bit} { lappend names "ctrl\[$bit\]" }
for {set bit 0} {$bit < 2} {incr bit} { lappend names "dir_n\[$bit\]" }

set index 0
foreach name $names {
  place_pin -pin_name $name -layer met2 -location [list [expr {$first + $index * $pitch}] 0.5] \
    -pin_size {0.14 1.0} -force_to_die_boundary
  incr index
}

# clock, reset and comparator on the top edge
set_io_pin_constraint -pin_names {clk rst_n cmp} -region top:*
