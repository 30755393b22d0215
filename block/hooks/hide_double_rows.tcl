# pdngen puts VPWR on the bottom edge of every flipped row, st_dbl rows too, where our cells have VGND. The st_dbl
# rows are recorded and deleted here, and restored after pdngen.
set ::double_rows {}
foreach row [[ord::get_db_block] getRows] {
  if { [[$row getSite] getName] == "st_dbl" } {
    set origin [$row getOrigin]
    lappend ::double_rows [list [$row getName] [$row getSite] [lindex $origin 0] [lindex $origin 1] [$row getOrient] \
      [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
  }
}
puts "hide_double_rows: [llength $::double_rows] st_dbl rows hidden from pdngen"
