# GLOBAL CONNECTIONS
# Every connection skips an instance marked do-not-touch, which ours are, so the marks are lifted around them.
# VDDL instances are found by name: vddl_ on every cell of ours in the region and on its fillers.
set kept {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    lappend kept $inst
    $inst setDoNotTouch 0
  }
}
add_global_connection -net VDDH -inst_pattern {^(?!vddl_).*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDDH -inst_pattern {^(?!vddl_).*} -pin_pattern {^VPB$}
add_global_connection -net VDDL -inst_pattern {^vddl_.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDDL -inst_pattern {^vddl_.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
foreach inst $kept {
  $inst setDoNotTouch 1
}

# VOLTAGE DOMAINS
set_voltage_domain -name CORE -power VDDH -ground VGND
set_voltage_domain -name VDDL -region VDDL -power VDDL -ground VGND

# GRID
# One grid serves both domains, with VDDH and VGND straps in the core and VDDL and VGND in the region. Its met5
# pitch equals the region's height, and the region holds one strap of each net, so no met5 strap of VDDH
# crosses VDDL. The met4 straps of VGND fall at the same x in both, for post_pdn.tcl to join.
define_pdn_grid -name grid -voltage_domains {CORE VDDL} -pins {met5}
add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 14.72 -offset 2.76 -spacing 5.76
add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 10.88 -offset 2.72 -spacing 2.64
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
