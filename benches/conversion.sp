* sbmixer conversion gain, supply current and LO feedthrough

* SUPPLY AND BLOCK
VDD vdd 0 {vdd}
XDUT vdd 0 rf lop lon ifp ifn sbmixer

* RF AT -30 DBM
* The source drives the pin directly, so the pin carries 14.142 mV peak, -30 dBm referred to 100 ohm.
VRF rf 0 dc 0 sin(0 14.142m 2.41G 0 0 90)

* LO, 0.3 V PEAK PER SIDE FROM 50 OHM
VLOP lop_source 0 dc 0.6 sin(0.6 0.3 2.4G 0 0 90)
VLON lon_source 0 dc 0.6 sin(0.6 -0.3 2.4G 0 0 90)
RLOP lop_source lop 50
RLON lon_source lon 50

* NEXT STAGE
CIFP ifp 0 0.5p
CIFN ifn 0 0.5p

.control
set num_threads=1
tran 5p 150n 50n 5p
meas tran supply_a avg i(vdd) from=50n to=150n
let supply_ma = -1000 * supply_a
print supply_ma
linearize v(ifp) v(ifn) v(rf)
let difference = v(ifp) - v(ifn)
set wr_singlescale=false
wrdata conversion.txt difference v(rf)
.endc
.end
