# Keep xorkit instances

# connect supply pins first
# global_connect skips dont_touch instances, so their VDD and VSS pins are joined now.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# protect every xorkit instance
# eliminate_dead_logic removes the fill cells, which drive nothing, and the
# resizer would otherwise size or remove the other xorkit cells.
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match xk_* [[$inst getMaster] getName]] } {
    set_dont_touch [get_cells [$inst getName]]
    incr kept
  }
}
puts "keep_xorkit: dont_touch on $kept xorkit instances"
if { $kept == 0 } {
  error "keep_xorkit: no xorkit instance left after synthesis"
}
