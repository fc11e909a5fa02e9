* sbmixer IF DC offset at one fixed trim code, the second simulation for tests/test_offset.py

* SUPPLY AND BLOCK
VDD vdd 0 {vdd}
XDUT vdd 0 rf lop lon ifp ifn d0 d1 d2 d3 d4 sbmixer

* TRIM CODE
* code is signed as in the offset bench, + for D4 = 1.
.param code = 0
.param magnitude = {abs(code)}
VD0 d0 0 {vdd * (magnitude - 2 * floor(magnitude / 2))}
VD1 d1 0 {vdd * (floor(magnitude / 2) - 2 * floor(magnitude / 4))}
VD2 d2 0 {vdd * (floor(magnitude / 4) - 2 * floor(magnitude / 8))}
VD3 d3 0 {vdd * floor(magnitude / 8)}
VD4 d4 0 {code > 0 ? vdd : 0}

* RF PIN AT 0 V
VRF rf 0 0

* LO, 0.3 V PEAK PER SIDE FROM 50 OHM
VLOP lop_source 0 dc 0.6 sin(0.6 0.3 2.4G)
VLON lon_source 0 dc 0.6 sin(0.6 -0.3 2.4G)
RLOP lop_source lop 50
RLON lon_source lon 50

* NEXT STAGE
CIFP ifp 0 0.5p
CIFN ifn 0 0.5p

* WINDOW, AS IN THE OFFSET BENCH
.param window_ns = 60
.param lo_periods = 24
.param lo_steps = 12
.csparam time_step = {1 / (2.4G * lo_steps)}
.csparam previous_start = {window_ns * 1n - lo_periods / 2.4G}
.csparam window_start = {window_ns * 1n}
.csparam window_stop = {window_ns * 1n + lo_periods / 2.4G}

* UNIT SINK CURRENT AND OFFSET
* MD0 carries current only while D0 is on, so the test reads unit_ua at an odd code.
.control
set num_threads=1
op
let unit_ua = 1e6 * @n.xdut.xmd0.nsg13_lv_nmos[ids]
print unit_ua
tran $&time_step $&window_stop $&previous_start $&time_step
let difference = v(ifp) - v(ifn)
meas tran window_mean avg difference from=$&window_start to=$&window_stop
let offset_mv = 1000 * window_mean
print offset_mv
.endc
.end
