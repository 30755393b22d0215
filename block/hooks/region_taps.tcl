restore_rows $::hidden_rows

# OUR TAPS
# st_tapvpwrvgnd_1 at both ends of each double row in VDDL, fixed before placement
set block [ord::get_db_block]
set master [[ord::get_db] findMaster st_tapvpwrvgnd_1]
set taps 0
foreach row [$block getRows] {
  if { [[$row getSite] getName] != "st_dbl" || ![inside_region $row] } {
    continue
  }
  set box [$row getBBox]
  set left [$box xMin]
  set right [expr { [$box xMax] - [$master getWidth] }]
  foreach x [list $left $right] side {left right} {
    set inst [odb::dbInst_create $block $master "vddl_tap_[$row getName]_$side"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [$box yMin]
    $inst setPlacementStatus FIRM
    incr taps
  }
}
puts "region_taps: $taps st_tapvpwrvgnd_1 placed"
