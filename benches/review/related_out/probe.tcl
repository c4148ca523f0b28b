# XN delay against the load on X
# The library's XN delay is 0.1 ns plus 0.2 ns over its own load's range and 1.0 ns over
# X's load's range, so the arrival at XN tells which loads OpenSTA reads.
read_liberty [file join [file dirname [info script]] related_out.lib]
read_verilog [file join [file dirname [info script]] top.v]
link_design top
create_clock -name c -period 10
set_output_delay 0 -clock c [get_ports {x xn}]
set_input_delay 0 -clock c [get_ports a]
set_input_transition 0.01 [get_ports a]
foreach pair {{0.001 0.001} {0.3 0.001} {0.001 0.3} {0.3 0.3}} {
  set_load [lindex $pair 0] [get_ports x]
  set_load [lindex $pair 1] [get_ports xn]
  puts "loads x=[lindex $pair 0] xn=[lindex $pair 1]"
  report_checks -rise_to [get_ports xn] -format full -digits 4
}
exit
