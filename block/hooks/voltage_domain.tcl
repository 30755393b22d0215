set block [ord::get_db_block]

# VDDL REGION
create_voltage_domain VDDL -area $::env(VDDL_AREA)
set region [$block findRegion VDDL]
set group [$block findGroup VDDL]

# Every instance named vddl_ joins both the region and its group, or the global placer finds nothing movable
# in the region and diverges.
set members 0
foreach inst [$block getInsts] {
  if { [string match vddl_* [$inst getName]] } {
    $region addInst $inst
    $group addInst $inst
    incr members
  }
}
puts "voltage_domain: $members instances in VDDL"

# ROWS AROUND THE REGION
# The flow's floorplan gives no gap, and the default deletes every row within 32.64 um of the region.
initialize_floorplan -die_area $::env(DIE_AREA) -core_area $::env(CORE_AREA) -site $::env(PLACE_SITE) \
  -additional_sites $::env(ADDITIONAL_SITES) -gap $::env(VDDL_GAP)
source $::env(PLATFORM_DIR)/make_tracks.tcl
