set block [ord::get_db_block]

# ST_DBL ROWS
foreach record $::double_rows {
  lassign $record name site x y orient direction count spacing
  odb::dbRow_create $block $name $site $x $y $orient $direction $count $spacing
}
puts "post_pdn: [llength $::double_rows] st_dbl rows restored"

# GROUND ACROSS THE GAP
# pdngen leaves the region's VGND apart from the core's, and the rows above the region start a gap higher.
# Each met4 VGND strap of the region is carried up to the core's strap at the same x.
set ground [$block findNet VGND]
set boxes {}
foreach wire [$ground getSWires] {
  foreach box [$wire getWires] {
    if { ![$box isVia] && [[$box getTechLayer] getName] == "met4" } {
      lappend boxes $box
    }
  }
}
set wire [lindex [$ground getSWires] 0]
set joined 0
foreach lower $boxes {
  foreach upper $boxes {
    if { [$upper xMin] == [$lower xMin] && [$upper xMax] == [$lower xMax] && [$upper yMin] > [$lower yMax] } {
      odb::dbSBox_create $wire [$lower getTechLayer] [$lower xMin] [$lower yMin] [$lower xMax] [$upper yMax] STRIPE
      incr joined
    }
  }
}
puts "post_pdn: $joined VGND straps joined across the gap"
