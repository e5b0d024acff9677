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

proc drivers {nets} {
  get_pins -of_objects $nets -filter "direction == output"
}

# activity as OpenSTA propagates it
total_ua propagated_ua

# Activity of the pattern.  The word alternates between N/2 - 1 and N/2 units
# on, so bit N/2 - 1 and the mux in front of it toggle every cycle while every
# other register and logic output holds.
set logic [get_cells -filter "ref_name =~ *__df*"]
foreach kind {mux2 and2 or2} {
  set logic [concat $logic [get_cells -filter "ref_name =~ *__${kind}_*"]]
}
foreach pin [get_pins -of_objects $logic -filter "direction == output"] {
  set_power_activity -pins $pin -density 1e-12 -duty 0.5
}
set bit      [expr {[llength [get_ports ctrl*]] / 2 - 1}]
set buffer   [get_cells -of_objects [drivers [get_nets "ctrl\[$bit\]"]]]
set q        [drivers [get_nets -of_objects [get_pins -of_objects $buffer -filter "direction == input"]]]
set register [get_cells -of_objects $q]
set d        [drivers [get_nets -of_objects [get_pins -of_objects $register -filter "lib_pin_name == D"]]]
puts "toggling: [get_full_name $q] [get_full_name $d]"
set_power_activity -pins [concat $q $d] -activity 1.0 -duty 0.5
total_ua pattern_ua
