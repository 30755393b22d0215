# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc lef.tcl
# with CELL, GDS, WIDTH (um) and OUT in the environment.
set cell $env(CELL)
gds read $env(GDS)
load $cell
select top cell

# FIXED_BBOX is in Magic's 10 nm units, whatever grid the GDS was read on
set width [expr {round($env(WIDTH) * 100)}]
set height 544
property FIXED_BBOX "0 0 $width $height"
property LEFclass CORE
property LEFsite st_dbl
property LEFsymmetry "X Y"

# PORTS
proc mark {name class use} {
    if {[catch {port $name class $class}]} { return }
    port $name use $use
}
foreach name $env(INPUTS) { mark $name input signal }
foreach name $env(OUTPUTS) { mark $name output signal }
mark VPWR inout power
mark VGND inout ground
mark VPB inout power
mark VNB inout ground

lef write $env(OUT)
quit -noprompt
