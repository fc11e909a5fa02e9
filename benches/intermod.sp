* sbmixer input third-order intercept, two RF tones

* SUPPLY AND BLOCK, TRIM CODE AT FULL SCALE
VDD vdd 0 {vdd}
XDUT vdd 0 rf lop lon ifp ifn vdd vdd vdd vdd 0 sbmixer

* TWO RF TONES OF EQUAL LEVEL
* The control loop sets both peaks with alter. Each tone's level is referred to 100 ohm.
VRF1 rf rf_upper dc 0 sin(0 1m 2.410G)
VRF2 rf_upper 0 dc 0 sin(0 1m 2.4125G)

* LO, 0.3 V PEAK PER SIDE FROM 50 OHM
VLOP lop_source 0 dc 0.6 sin(0.6 0.3 2.4G)
VLON lon_source 0 dc 0.6 sin(0.6 -0.3 2.4G)
RLOP lop_source lop 50
RLON lon_source lon 50

* NEXT STAGE
CIFP ifp 0 0.5p
CIFN ifn 0 0.5p

* SETTLING AND WINDOW
* The tones repeat together every 400 ns, so the window is 400 ns from 200 ns, where the conversion bench's window
* starts. The post script fails a level whose IF difference steps across the window.
* The tones are 2.5 MHz apart, not 5 MHz, because with IF tones at 10 and 15 MHz the lower third-order product falls
* at 5 MHz, on the second-order product at the tones' spacing.
.param window_ns = 200
.csparam window_start = {window_ns * 1n}
.csparam window_stop = {(window_ns + 400) * 1n}
.csparam lower_hz = 2.410G
.csparam upper_hz = 2.4125G

* ACCURACY
* The products at -30 dBm are about 60 dB under the IF tones, near the extracted block's error floor at the default
* reltol of 1e-3, which put the slope between the levels at 3.7 dB per dB on the extracted block at tt.
.options reltol=1e-4

.control
set num_threads=1
save v(ifp) v(ifn) v(rf)
echo index level_dbm file > intermod_record.txt
let index = 0
set wr_singlescale=false

foreach level -30 -25
  * LEVEL
  let peak = sqrt(200 * 10 ^ (($level - 30) / 10))
  alter @vrf1[sin] = [ 0 $&peak $&lower_hz ]
  alter @vrf2[sin] = [ 0 $&peak $&upper_hz ]
  tran 10p $&window_stop $&window_start 10p

  * WAVEFORM
  let difference = v(ifp) - v(ifn)
  linearize difference v(rf)
  set file = intermod_{$&index}.txt
  wrdata $file difference v(rf)
  echo $&index $level $file >> intermod_record.txt
  destroy all
  let index = index + 1
end
.endc
.end
