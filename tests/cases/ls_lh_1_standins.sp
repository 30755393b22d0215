* Stand-ins for the ls_lh_1 bench's search: an inverter whose RC delay grows as exp(-VDD / 50 mV), sharpened
* to ring_high of its supply, which stops below ring_min, and a shifter that drives X to x_high times VPWR,
* following A above ls_min of VDDL and stuck low below it, with an RC of 10 ns. x_sense -1 inverts X, and x_mid
* holds X at half of VPWR.
.param ring_min=0 ring_high=1 ls_min=0.2 x_high=1 x_sense=1 x_mid=0

.subckt st_inv_1 A VGND VNB VPB VPWR Y
bdrive n VGND v = v(VPWR) * 0.5 * (1 - tanh(40 * (v(A) - v(VPWR) / 2) / max(v(VPWR), 1e-3))) * (v(VPWR) > ring_min ? 1 : 0)
bwire n m i = (v(n) - v(m)) / (1e6 * exp((0.5 - v(VPWR)) / 0.05))
cm m VGND 1p
bsharp Y VGND v = ring_high * v(VPWR) * 0.5 * (1 + tanh(40 * (v(m) - v(VPWR) / 2) / max(v(VPWR), 1e-3)))
.ends st_inv_1

.subckt ls_lh_1 A A_N VGND VNB VPB VPWR X
bswing on VGND v = (v(A) + v(A_N) > ls_min ? 1 : 0) * 0.5 * (1 + x_sense * tanh(40 * (v(A) - v(A_N)) / max(v(A) + v(A_N), 1e-3)))
bdrive n VGND v = x_mid ? v(VPWR) / 2 : x_high * v(VPWR) * v(on)
bwire n X i = (v(n) - v(X)) / 1e6
cx X VGND 10f
.ends ls_lh_1
