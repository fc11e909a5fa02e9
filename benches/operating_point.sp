* sbmixer schematic operating point for the hand sizing note

VDD vdd 0 {vdd}
XDUT vdd 0 0 0 0 ifp ifn 0 0 0 0 0 sbmixer
CIFP ifp 0 0.5p
CIFN ifn 0 0.5p

.control
set num_threads=1
op
let supply_ma = -1000 * i(vdd)
let reference_ua = 1e6 * @n.xdut.xmn1.nsg13_lv_nmos[ids]
let reference_gm_us = 1e6 * @n.xdut.xmn1.nsg13_lv_nmos[gm]
let m1_half_ma = 1000 * @n.xdut.xm1_0.nsg13_lv_nmos[ids]
let m1_half_gm_ms = 1000 * @n.xdut.xm1_0.nsg13_lv_nmos[gm]
let m1_half_gds_us = 1e6 * @n.xdut.xm1_0.nsg13_lv_nmos[gds]
let m1_vth = @n.xdut.xm1_0.nsg13_lv_nmos[vth]
let m1_vdss = @n.xdut.xm1_0.nsg13_lv_nmos[vdss]
let m1_cin_ff = 1e15 * (@n.xdut.xm1_0.nsg13_lv_nmos[cgg] + @n.xdut.xm1_0.nsg13_lv_nmos[cgsol] + @n.xdut.xm1_0.nsg13_lv_nmos[cgdol])
let switch_piece_gm_ms = 1000 * @n.xdut.xm2_0.nsg13_lv_nmos[gm]
let switch_vth = @n.xdut.xm2_0.nsg13_lv_nmos[vth]
let switch_vdss = @n.xdut.xm2_0.nsg13_lv_nmos[vdss]
let tail = v(xdut.t)
let load = v(xdut.dp)
let replica = v(xdut.vlo)
let transconductor_gate = v(xdut.g1)
let reference_sr = v(xdut.sr)
print supply_ma reference_ua reference_gm_us m1_half_ma m1_half_gm_ms m1_half_gds_us m1_vth m1_vdss m1_cin_ff
print switch_piece_gm_ms switch_vth switch_vdss tail load replica transconductor_gate reference_sr
.endc
.end
