# Slow-corner setup slack

set block_dir [file dirname [file normalize [info script]]]
set root [file normalize [file join $block_dir .. ..]]
set results [file join $root build block results ihp-sg13g2 prbs_parity base]
set kit_lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_slow_1p08V_125C.lib]

# read the slow views
puts "sta_slow: reading Liberty"
read_liberty $kit_lib
read_liberty [file join $root build lib xorkit_slow_1p08V_125C.lib]

puts "sta_slow: reading [file join $results 6_final.v]"
read_verilog [file join $results 6_final.v]
link_design prbs_parity
read_sdc [file join $block_dir constraint.sdc]
set_propagated_clock [all_clocks]

# The flow extracts with its single typical RC corner.
set spef [file join $results 6_final.spef]
if { [file exists $spef] } {
  puts "sta_slow: reading $spef"
  read_spef $spef
} else {
  puts "sta_slow: no SPEF, wires are ideal"
}

# report
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
set period [get_property [get_clocks core_clock] period]
set setup {}
set recovery {}
foreach path_end [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
  set slack [expr {[$path_end slack] * 1e9}]
  switch -glob -- [$path_end check_role] {
    *setup { lappend setup $slack }
    recovery { lappend recovery $slack }
  }
}
report_worst_slack -max -digits 3
puts [format "sta_slow: clock period %.3f ns, worst setup slack %.3f ns over %d endpoints, worst recovery slack %.3f ns" \
  $period [tcl::mathfunc::min {*}$setup] [llength $setup] [tcl::mathfunc::min {*}$recovery]]
