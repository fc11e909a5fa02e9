* sbmixer conversion gain, supply current and LO feedthrough

* SUPPLY AND BLOCK, TRIM CODE AT FULL SCALE
* D0..D3 high and D4 low, so the DAC sinks its full current from the DN load.
VDD vdd 0 {vdd}
XDUT vdd 0 rf lop lon ifp ifn vdd vdd vdd vdd 0 sbmixer

* RF AT -30 DBM
* The source drives the pin directly, so its peak is sqrt(2 * 100 ohm * P), -30 dBm referred to 100 ohm.
.param rf_dbm = -30
VRF rf 0 dc 0 sin(0 {sqrt(200 * 10 ** ((rf_dbm - 30) / 10))} 2.41G)

* LO, 0.3 V PEAK PER SIDE FROM 50 OHM
VLOP lop_source 0 dc 0.6 sin(0.6 0.3 2.4G)
VLON lon_source 0 dc 0.6 sin(0.6 -0.3 2.4G)
RLOP lop_source lop 50
RLON lon_source lon 50

* NEXT STAGE
CIFP ifp 0 0.5p
CIFN ifn 0 0.5p

* SETTLING AND WINDOW
* Both tones start at phase 0, at their mean value, so the transient operating point already holds CRF, CLOP and CLON
* at their settled charge. A source started at another phase steps its DC value through the coupling capacitor.
* The LO's onset still shifts the mean of the tail node and of M1's gate a little. The benches note (Conversion,
* Settling) gives the long run that sets the window's start.
* The record holds the IF period before the window too, and the post script fails the run where the two differ. It
* starts 1 ns early, so that the post script's spline has points on both sides of the record's first instant, but not
* before 0, where a window at 100 ns starts its record.
.param window_ns = 150
.csparam record_start = {max(window_ns - 101, 0) * 1n}
.csparam window_start = {window_ns * 1n}
.csparam window_stop = {(window_ns + 100) * 1n}

* TIME STEP
* The deck writes the simulator's own points, and the post script reads them through a cubic spline. The benches note
* (Conversion, Time step) compares this step with 10 ps.
.param step_ps = 15
.csparam time_step = {step_ps * 1p}

.control
set num_threads=1
save v(ifp) v(ifn) v(rf) vdd#branch
tran $&time_step $&window_stop $&record_start $&time_step
meas tran supply_a avg i(vdd) from=$&window_start to=$&window_stop
let supply_ma = -1000 * supply_a
print supply_ma
let difference = v(ifp) - v(ifn)
set wr_singlescale=false
wrdata conversion.txt difference v(rf)
.endc
.end
