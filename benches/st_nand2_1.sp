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
* Three stages on a supply of their own, held at 0 through the DC sweeps. Each B takes the ring's enable, en,
* at the ring's supply, as in the block.
* r3 is read as the block reads it: two st_inv_1 in series, and ls_lh_1 on VDDH taking A_N from the first and
* A from the second, with 5 fF on X. A shifter gate on a ring node would take the ring's edges back through
* n1's 1.8 V swing (design review D52). Wiring between the stages is not modelled until the block is routed.
xr1 r3 en vgnd vgnd vring vring r1 st_nand2_1
xr2 r1 en vgnd vgnd vring vring r2 st_nand2_1
xr3 r2 en vgnd vgnd vring vring r3 st_nand2_1
ven en vring 0
xtap1 r3 vgnd vgnd vring vring tap1 st_inv_1
xtap2 tap1 vgnd vgnd vring vring tap2 st_inv_1
xls tap2 tap1 vgnd vgnd vddh vddh x ls_lh_1
cx x vgnd 5f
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
