# Whole-path arrival in OpenSTA

# The caller sets the variables below and sources this file (build/path/sta_run.tcl).
# Every line that the bench reads starts with "sta_path:".

# inputs
foreach name {kit_lib xorkit_lib netlist sdc spef design launch_pin through_pins side_pins capture_pin stage_arcs} {
  if { ![info exists $name] } {
    puts "sta_path: error: $name is not set"
    exit 1
  }
}
foreach file [list $kit_lib $xorkit_lib $netlist $sdc $spef] {
  if { ![file exists $file] } {
    puts "sta_path: error: no file $file"
    exit 1
  }
}

# read the typical views
puts "sta_path: reading $kit_lib"
read_liberty $kit_lib
puts "sta_path: reading $xorkit_lib"
read_liberty $xorkit_lib
puts "sta_path: reading $netlist"
read_verilog $netlist
link_design $design
puts "sta_path: reading $sdc"
read_sdc $sdc
puts "sta_path: reading $spef"
read_spef $spef

# side states
# The default groups of the xorkit Liberty hold the slowest state and would stay enabled
# beside the state's own `when` groups; switching them off leaves the `when` groups alone.
set sta_cond_default_arcs_enabled 0
foreach {pin value} $side_pins {
  puts "sta_path: case $pin $value"
  set_case_analysis $value [get_pins $pin]
}

# one report for each edge at the capture D pin
set through {}
foreach pin $through_pins {
  lappend through -through [get_pins $pin]
}
foreach edge {rise fall} {
  puts "sta_path: report $edge"
  report_checks -path_delay max -from [get_pins $launch_pin] {*}$through -${edge}_to [get_pins $capture_pin] \
    -fields {slew cap input_pins} -digits 5 -format full
}

# arcs of each stage under the side states
foreach {from to} $stage_arcs {
  puts "sta_path: edges $from $to"
  report_edges -from [get_pins $from] -to [get_pins $to]
}

# design rule checks
puts "sta_path: violations"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
puts "sta_path: done"
