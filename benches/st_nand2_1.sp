* st_nand2_1: trip points of each input, pattern shift and keep margins from slow input ramps
xdut a b vgnd vgnd vpwr vpwr y st_nand2_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* Each input ramps 5 s up and 5 s down in 1000 steps each while the other is held high, where it does not
* control the output, then both ramp together. A DC sweep would lose the branch under the kit's HSPICE start-up.
ea a 0 ua 0 {vdd}
eb b 0 ub 0 {vdd}
vua ua 0 pwl(0 0 5 1 10 0)
vub ub 0 pwl(0 1 10 1)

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
.end
