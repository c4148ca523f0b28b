# Block xorkit straps from VDD stacks

# Where a VDD TopMetal1 stripe crosses a Metal1 rail, the power grid drops a
# Via1 to TopVia1 stack whose Metal2 pad shorts any xorkit Metal2 strap over
# the cell's centre VDD rail. Placement is blocked over each such stripe and
# XORKIT_STRIPE_BAND um on either side.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set band [expr {round($::env(XORKIT_STRIPE_BAND) * $dbu)}]
set core [$block getCoreArea]
set core_xl [$core xMin]
set core_xh [$core xMax]

# find VDD stripes over the core
set stripes {}
foreach net [$block getNets] {
  if { [$net getSigType] != "POWER" } {
    continue
  }
  foreach swire [$net getSWires] {
    foreach box [$swire getWires] {
      if { [$box isVia] } {
        continue
      }
      if { [[$box getTechLayer] getName] != "TopMetal1" } {
        continue
      }
      if { [$box getDY] <= [$box getDX] } {
        continue
      }
      if { [$box xMax] <= $core_xl || [$box xMin] >= $core_xh } {
        continue
      }
      lappend stripes [list [$box xMin] [$box xMax]]
    }
  }
}
set stripes [lsort -unique $stripes]
if { [llength $stripes] == 0 } {
  error "strap_blockages: no VDD TopMetal1 stripe over the core"
}

# block the stripes and their bands
foreach stripe $stripes {
  lassign $stripe xl xh
  odb::dbBlockage_create $block \
    [expr {max($core_xl, $xl - $band)}] [$core yMin] \
    [expr {min($core_xh, $xh + $band)}] [$core yMax]
  puts [format "strap_blockages: VDD stripe x %.2f to %.2f um, blocked %.2f to %.2f um" \
    [expr {double($xl) / $dbu}] [expr {double($xh) / $dbu}] \
    [expr {double($xl - $band) / $dbu}] [expr {double($xh + $band) / $dbu}]]
}
