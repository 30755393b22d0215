# Every instance of ours, the output buffer and each net they touch stay as synthesised: a kit buffer or a resized
# cell on a ring or its tap would change what the benches measure.
set block [ord::get_db_block]
set kept_nets {}
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { [string match sky130_fd_sc_hd__* $master] && [$inst getName] != "out_buffer" } {
    continue
  }
  set_dont_touch [get_cells [$inst getName]]
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net != "NULL" && [lsearch -exact $kept_nets [$net getName]] < 0 } {
      lappend kept_nets [$net getName]
    }
  }
}
foreach name $kept_nets {
  set_dont_touch [get_nets $name]
}
puts "keep_rings: [llength $kept_nets] nets kept from repair"
