* sbmixer input 1 dB compression point and headroom, each level its own transient at 10 ps

* SUPPLY AND BLOCK, TRIM CODE AT FULL SCALE
VDD vdd 0 {vdd}
XDUT vdd 0 rf lop lon ifp ifn vdd vdd vdd vdd 0 sbmixer

* RF
* The control loop sets the peak with alter, sqrt(2 * 100 ohm * P) for a level P referred to 100 ohm.
VRF rf 0 dc 0 sin(0 1m 2.41G)

* LO, 0.3 V PEAK PER SIDE FROM 50 OHM
VLOP lop_source 0 dc 0.6 sin(0.6 0.3 2.4G)
VLON lon_source 0 dc 0.6 sin(0.6 -0.3 2.4G)
RLOP lop_source lop 50
RLON lon_source lon 50

* NEXT STAGE
CIFP ifp 0 0.5p
CIFN ifn 0 0.5p

* HEADROOM SENSES
* Copies of one piece of M1, M2 and M3 (build/cells/copies.spice) see the block's gate, drain and source voltages
* through E sources and give VDSAT at the block's bias. The extracted block's own devices have no fixed names.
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

* SETTLING AND WINDOW
* Each level is its own transient from the operating point, with the tones started at phase 0 as in the conversion
* bench. The record holds the IF period before the window, and the post script fails a level whose window differs
* from it. The benches note (Compression) gives the runs that set the window's start.
.param window_ns = 200
.csparam record_start = {(window_ns - 100) * 1n}
.csparam window_stop = {(window_ns + 100) * 1n}
.csparam rf_hz = 2.41G
.csparam if_hz = 10MEG

* SWEEP
* The sweep stops at the first level that has compressed by stop_db against the first level, since the levels above
* it cost time and add nothing to the crossing. The post script finds the crossing from the written waveforms, so
* stop_db sits 0.1 dB over the crossing's 1 dB to leave room for the estimate's error over the record.
.csparam headroom_dbm = -15
.csparam stop_db = 1.1

.control
set num_threads=1
save v(ifp) v(ifn) v(rf) v(xdut.t) v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn)
+ @n.xm1copy.xm.nsg13_lv_nmos[vdss] @n.xm2copy.xm.nsg13_lv_nmos[vdss] @n.xm3copy.xm.nsg13_lv_nmos[vdss]
echo index level_dbm file > compression_record.txt
let index = 0
let reference = 0
set wr_singlescale=false

foreach level -35 -15 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5
  * LEVEL
  let peak = sqrt(200 * 10 ^ (($level - 30) / 10))
  alter @vrf[sin] = [ 0 $&peak $&rf_hz ]
  tran 10p $&window_stop $&record_start 10p

  * WAVEFORMS
  let difference = v(ifp) - v(ifn)
  let m1_headroom = v(xdut.t) - @n.xm1copy.xm.nsg13_lv_nmos[vdss]
  let m2_headroom = v(xdut.dp) - v(xdut.t) - @n.xm2copy.xm.nsg13_lv_nmos[vdss]
  let m3_headroom = v(xdut.dn) - v(xdut.t) - @n.xm3copy.xm.nsg13_lv_nmos[vdss]
  let gate_difference = v(xdut.gp) - v(xdut.gn)
  linearize difference v(rf) m1_headroom m2_headroom m3_headroom gate_difference
  set file = compression_{$&index}.txt
  if $level = $&headroom_dbm
    wrdata $file difference v(rf) m1_headroom m2_headroom m3_headroom gate_difference
  else
    wrdata $file difference v(rf)
  end
  echo $&index $level $file >> compression_record.txt

  * GAIN ESTIMATE FOR THE STOP
  * One bin of a discrete Fourier transform at each tone over the record, two IF periods.
  let if_c = mean(difference * cos(2 * pi * if_hz * time))
  let if_s = mean(difference * sin(2 * pi * if_hz * time))
  let rf_c = mean(v(rf) * cos(2 * pi * rf_hz * time))
  let rf_s = mean(v(rf) * sin(2 * pi * rf_hz * time))
  let gain = 10 * log10((if_c ^ 2 + if_s ^ 2) / (rf_c ^ 2 + rf_s ^ 2))
  set gain_text = "$&gain"
  destroy all
  echo level $level dBm, gain estimate $gain_text dB
  let gain = $gain_text
  if index = 0
    let reference = gain
  end
  let index = index + 1
  if gain lt reference - stop_db
    break
  end
end
.endc
.end
