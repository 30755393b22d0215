* st_inv_1: trip points and keep margins from slow input ramps
xdut a vgnd vgnd vpwr vpwr y st_inv_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* The ramp runs 5 s up and 5 s down in 1000 steps each, slow enough that the output follows it within 1 mV.
* A DC sweep would lose the branch under the kit's HSPICE start-up.
ea a 0 ua 0 {vdd}
vua ua 0 pwl(0 0 5 1 10 0)

.control
set wr_singlescale
set wr_vecnames

* DC SWEEPS
tran 5m 10
wrdata st_inv_1.A.dat v(a) v(y)
.endc
.end
