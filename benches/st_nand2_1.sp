* st_nand2_1: trip points of each input, pattern shift and keep margins from slow input ramps, and the ring start
xdut a b vgnd vgnd vpwr vpwr y st_nand2_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* Each input ramps 5 s up and 5 s down in 1000 steps each while the other is held high, where it does not
* control the output, then both ramp together. A DC sweep would lose the branch under the kit's HSPICE start-up.
ea a 0 ua 0 {vdd}
eb b 0 ub 0 {vdd}
vua ua 0 pwl(0 0 5 1 10 0)
vub ub 0 pwl(0 1 10 1)

* RING
* Three stages on a supply of their own, held at 0 through the DC sweeps. Input B of each stage is tied to the
* ring's supply, where it does not control the output. The tap r3 carries what the block hangs on it: the
* st_inv_1 that makes the shifter's complement input, and the inputs of ls_lh_1, which runs from VDDH. Wiring between the stages is not modelled until the block is routed.
xr1 r3 vring vgnd vgnd vring vring r1 st_nand2_1
xr2 r1 vring vgnd vgnd vring vring r2 st_nand2_1
xr3 r2 vring vgnd vgnd vring vring r3 st_nand2_1
xtap r3 vgnd vgnd vring vring tap st_inv_1
xls r3 tap vgnd vgnd vddh vddh shifted ls_lh_1
vddh vddh 0 {vddh}
vring vring 0 0
.ic v(r1)=0

.control
set wr_singlescale
set wr_vecnames

* DC SWEEPS
tran 5m 10
wrdata st_nand2_1.A.dat v(a) v(y)
alter @vua[pwl] = [ 0 1 10 1 ]
alter @vub[pwl] = [ 0 0 5 1 10 0 ]
tran 5m 10
wrdata st_nand2_1.B.dat v(b) v(y)
alter @vua[pwl] = [ 0 0 5 1 10 0 ]
tran 5m 10
wrdata st_nand2_1.all.dat v(a) v(y)
.endc
.include $ROOT/benches/ring_search.inc
.end
