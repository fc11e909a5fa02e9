* sbmixer headroom copies against the block's own devices

* BLOCK AS IN THE COMPRESSION BENCH AT -15 DBM
VDD vdd 0 {vdd}
XDUT vdd 0 rf lop lon ifp ifn vdd vdd vdd vdd 0 sbmixer
VRF rf 0 dc 0 sin(0 {sqrt(200 * 10 ** ((-15 - 30) / 10))} 2.41G)
VLOP lop_source 0 dc 0.6 sin(0.6 0.3 2.4G)
VLON lon_source 0 dc 0.6 sin(0.6 -0.3 2.4G)
RLOP lop_source lop 50
RLON lon_source lon 50
CIFP ifp 0 0.5p
CIFN ifn 0 0.5p

* COPIES AS IN THE COMPRESSION BENCH
EM1D m1_drain 0 xdut.t 0 1
EM1G m1_gate 0 xdut.g1 0 1
XM1COPY m1_drain m1_gate 0 0 m1_copy
EM2D m2_drain 0 xdut.dp 0 1
EM2G m2_gate 0 xdut.gp 0 1
EM2S m2_source 0 xdut.t 0 1
XM2COPY m2_drain m2_gate m2_source 0 m2_copy
EM3D m3_drain 0 xdut.dn 0 1
EM3G m3_gate 0 xdut.gn 0 1
EM3S m3_source 0 xdut.t 0 1
XM3COPY m3_drain m3_gate m3_source 0 m3_copy

* VDSAT OF EACH COPY AGAINST ITS FIRST PIECE IN THE BLOCK
* The schematic names the pieces; the extracted block does not, which is why the bench uses copies.
.control
set num_threads=1
save @n.xm1copy.xm.nsg13_lv_nmos[vdss] @n.xm2copy.xm.nsg13_lv_nmos[vdss] @n.xm3copy.xm.nsg13_lv_nmos[vdss]
+ @n.xdut.xm1_0.nsg13_lv_nmos[vdss] @n.xdut.xm2_0.nsg13_lv_nmos[vdss] @n.xdut.xm3_0.nsg13_lv_nmos[vdss]
tran 10p 20n 10n 10p
let m1_error_mv = 1000 * vecmax(abs(@n.xm1copy.xm.nsg13_lv_nmos[vdss] - @n.xdut.xm1_0.nsg13_lv_nmos[vdss]))
let m2_error_mv = 1000 * vecmax(abs(@n.xm2copy.xm.nsg13_lv_nmos[vdss] - @n.xdut.xm2_0.nsg13_lv_nmos[vdss]))
let m3_error_mv = 1000 * vecmax(abs(@n.xm3copy.xm.nsg13_lv_nmos[vdss] - @n.xdut.xm3_0.nsg13_lv_nmos[vdss]))
let m2_span_mv = 1000 * (vecmax(@n.xdut.xm2_0.nsg13_lv_nmos[vdss]) - vecmin(@n.xdut.xm2_0.nsg13_lv_nmos[vdss]))
print m1_error_mv m2_error_mv m3_error_mv m2_span_mv
.endc
.end
