# Fillers in VDDL take the vddl_ prefix, so the flow's global_connect, which follows, puts them on VDDL
set block [ord::get_db_block]
set boundary [lindex [[$block findRegion VDDL] getBoundaries] 0]
set renamed 0
foreach inst [$block getInsts] {
  if { ![string match sky130_fd_sc_hd__fill_* [[$inst getMaster] getName]] } {
    continue
  }
  set box [$inst getBBox]
  if { [$box yMin] >= [$boundary yMin] && [$box yMax] <= [$boundary yMax]
       && [$box xMin] >= [$boundary xMin] && [$box xMax] <= [$boundary xMax] } {
    $inst rename "vddl_[$inst getName]"
    foreach iterm [$inst getITerms] {
      if { [[$iterm getMTerm] getName] in {VPWR VPB} } {
        $iterm disconnect
      }
    }
    incr renamed
  }
}
puts "region_fillers: $renamed fillers renamed onto VDDL"
