* Hysteresis of every ST cell in one mismatch sample: the DC sweeps of each cell's own bench, with no ring
xinv inv_a vgnd vgnd vpwr vpwr inv_y st_inv_1
xnand nand_a nand_b vgnd vgnd vpwr vpwr nand_y st_nand2_1
xnor nor_a nor_b vgnd vgnd vpwr vpwr nor_y st_nor2_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* Every cell sees its first input ramp, 5 s up and 5 s down in 1000 steps each, while its other input does
* not control the output (high for st_nand2_1, low for st_nor2_1). Then the second inputs ramp. Each instance
* is one sample of its cell, so both of its inputs are swept on the same devices.
einv inv_a 0 uinv 0 {vdd}
enand_a nand_a 0 unand_a 0 {vdd}
enand_b nand_b 0 unand_b 0 {vdd}
enor_a nor_a 0 unor_a 0 {vdd}
enor_b nor_b 0 unor_b 0 {vdd}
vuinv uinv 0 pwl(0 0 5 1 10 0)
vunand_a unand_a 0 pwl(0 0 5 1 10 0)
vunand_b unand_b 0 pwl(0 1 10 1)
vunor_a unor_a 0 pwl(0 0 5 1 10 0)
vunor_b unor_b 0 pwl(0 0 10 0)

.control
set wr_singlescale
set wr_vecnames

* FIRST INPUTS
tran 5m 10
wrdata st_inv_1.A.dat v(inv_a) v(inv_y)
wrdata st_nand2_1.A.dat v(nand_a) v(nand_y)
wrdata st_nor2_1.A.dat v(nor_a) v(nor_y)

* SECOND INPUTS
alter @vuinv[pwl] = [ 0 0 10 0 ]
alter @vunand_a[pwl] = [ 0 1 10 1 ]
alter @vunand_b[pwl] = [ 0 0 5 1 10 0 ]
alter @vunor_b[pwl] = [ 0 0 5 1 10 0 ]
tran 5m 10
wrdata st_nand2_1.B.dat v(nand_b) v(nand_y)
wrdata st_nor2_1.B.dat v(nor_b) v(nor_y)
.endc
.end
