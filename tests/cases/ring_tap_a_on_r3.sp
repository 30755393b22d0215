* st_nand2_1 ring read as the first benches read it: A on r3, A_N from one st_inv_1
xr1 r3 en vgnd vgnd vring vring r1 st_nand2_1
xr2 r1 en vgnd vgnd vring vring r2 st_nand2_1
xr3 r2 en vgnd vgnd vring vring r3 st_nand2_1
ven en vring 0
xtap1 r3 vgnd vgnd vring vring tap1 st_inv_1
xls r3 tap1 vgnd vgnd vddh vddh x ls_lh_1
cx x vgnd 5f
vddh vddh 0 {vddh}
vring vring 0 0
.end
