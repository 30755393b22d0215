# The kit's taps stay out of VDDL: its hd rows there are recorded and deleted here, and restored after tapcell.
proc region_box { } {
  set block [ord::get_db_block]
  set boundary [lindex [[$block findRegion VDDL] getBoundaries] 0]
  return [list [$boundary xMin] [$boundary yMin] [$boundary xMax] [$boundary yMax]]
}

proc inside_region { row } {
  lassign [region_box] x0 y0 x1 y1
  set box [$row getBBox]
  return [expr { [$box xMin] >= $x0 && [$box xMax] <= $x1 && [$box yMin] >= $y0 && [$box yMax] <= $y1 }]
}

proc row_record { row } {
  set origin [$row getOrigin]
  return [list [$row getName] [$row getSite] [lindex $origin 0] [lindex $origin 1] [$row getOrient] \
    [$row getDirection] [$row getSiteCount] [$row getSpacing]]
}

proc restore_rows { records } {
  set block [ord::get_db_block]
  foreach record $records {
    lassign $record name site x y orient direction count spacing
    odb::dbRow_create $block $name $site $x $y $orient $direction $count $spacing
  }
}

set ::hidden_rows {}
foreach row [[ord::get_db_block] getRows] {
  if { [[$row getSite] getName] == $::env(PLACE_SITE) && [inside_region $row] } {
    lappend ::hidden_rows [row_record $row]
    odb::dbRow_destroy $row
  }
}
puts "hide_region_rows: [llength $::hidden_rows] rows hidden from tapcell"
