* st_inv_1: trip points and keep margins from slow input ramps, and the ring start
xdut a vgnd vgnd vpwr vpwr y st_inv_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* The ramp runs 5 s up and 5 s down in 1000 steps each, slow enough that the output follows it within 1 mV.
* A DC sweep would lose the branch under the kit's HSPICE start-up.
ea a 0 ua 0 {vdd}
vua ua 0 pwl(0 0 5 1 10 0)

* RING
* Three stages on a supply of their own, held at 0 through the DC sweeps.
* r3 is read as the block reads it: two st_inv_1 in series, and ls_lh_1 on VDDH taking A_N from the first and
* A from the second, with 5 fF on X. A shifter gate on a ring node would take the ring's edges back through
* n1's 1.8 V swing (design review D52). Wiring between the stages is not modelled until the block is routed.
xr1 r3 vgnd vgnd vring vring r1 st_inv_1
xr2 r1 vgnd vgnd vring vring r2 st_inv_1
xr3 r2 vgnd vgnd vring vring r3 st_inv_1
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
wrdata st_inv_1.A.dat v(a) v(y)
.endc
.include $ROOT/benches/ring_search.inc
.end
