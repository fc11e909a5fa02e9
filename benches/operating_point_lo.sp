* sbmixer schematic operating point under the LO, for the hand sizing note

VDD vdd 0 {vdd}
XDUT vdd 0 0 lop lon ifp ifn 0 0 0 0 0 sbmixer
CIFP ifp 0 0.5p
CIFN ifn 0 0.5p

* LO AS IN THE CONVERSION BENCH
VLOP lop_source 0 dc 0.6 sin(0.6 0.3 2.4G)
VLON lon_source 0 dc 0.6 sin(0.6 -0.3 2.4G)
RLOP lop_source lop 50
RLON lon_source lon 50

* The means are taken over 200 to 300 ns, after the LO's onset has settled (benches note, Conversion).
.control
set num_threads=1
save i(vdd) v(xdut.t) v(xdut.g1) @n.xdut.xm1_0.nsg13_lv_nmos[ids]
tran 5p 300n 200n 5p
meas tran supply_a avg i(vdd) from=200n to=300n
meas tran tail avg v(xdut.t) from=200n to=300n
meas tran tail_least min v(xdut.t) from=200n to=300n
meas tran transconductor_gate avg v(xdut.g1) from=200n to=300n
meas tran m1_half_a avg @n.xdut.xm1_0.nsg13_lv_nmos[ids] from=200n to=300n
let supply_ma = -1000 * supply_a
let m1_half_ma = 1000 * m1_half_a
print supply_ma m1_half_ma
.endc
.end
