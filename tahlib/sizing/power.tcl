# ==============================================================================
# power.tcl : OpenROAD power of the routed controller at tt
# ==============================================================================
# Run as: openroad -exit -no_init tahlib/sizing/power.tcl
# LDO_CTRL_RESULTS, when set, names another folder of flow results.

set root    [file normalize [file join [file dirname [info script]] .. ..]]
set results [file join $root build flow results sky130hd ldo_ctrl base]
if {[info exists ::env(LDO_CTRL_RESULTS)]} {
  set results $::env(LDO_CTRL_RESULTS)
}
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set period  100.0
set vin     1.8

foreach path [list $liberty $results/6_final.odb $results/6_final.spef] {
  if {![file isfile $path]} {
    puts stderr "power: $path is missing"
    exit 1
  }
}

# design
read_liberty $liberty
read_db $results/6_final.odb
read_spef $results/6_final.spef

# clock and pattern
# cmp changes once a cycle and rst_n stays released.  Outputs carry no load, as
# in the transistor-level bench.
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]
set_power_activity -input_ports cmp -activity 1.0 -duty 0.5
set_power_activity -input_ports rst_n -density 1e-12 -duty 1.0

proc total_ua {label} {
  report_power
  set total [lindex [sta::design_power [sta::cmd_scene]] 3]
  puts [format "%s = %.4f" $label [expr {$total / $::vin * 1e6}]]
}

# activity as OpenSTA propagates it
total_ua propagated_ua

# Activity of the pattern.  The word alternates between N/2 - 1 and N/2 units
# on, so the bits of the count that differ between the two toggle every cycle
# while every other register holds.  The decoder's activity is propagated
# from the registers and cmp.
set half    [expr {[llength [get_ports ctrl*]] / 2}]
set toggled [expr {($half - 1) ^ $half}]
set names   {}
foreach register [get_cells -filter "ref_name =~ *__df*"] {
  set q [get_pins -of_objects $register -filter "direction == output"]
  if {[regexp {^units\[(\d+)\]} [get_full_name $register] -> bit] && (($toggled >> $bit) & 1)} {
    set_power_activity -pins $q -activity 1.0 -duty 0.5
    lappend names [get_full_name $register]
  } else {
    set_power_activity -pins $q -density 1e-12 -duty 0.5
  }
}
if {![llength $names]} {
  puts stderr "power: no register of the count toggles"
  exit 1
}
puts "toggling: [join [lsort $names]]"
total_ua pattern_ua
