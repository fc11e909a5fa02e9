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

* SETTLING AND WINDOWS
* Both levels run in one transient, each with a 400 ns window, in which the tones repeat together. The first level's
* window ends at the first instant at least 400 ns after window_ns where both tones pass through zero, which they do
* together every 200 ns. There the deck stops, alters both sources to the second level and resumes. A source altered
* at another instant would step its DC value through CRF, which settles with RB1 in about 90 ns.
* The second level's window starts settle_ns after the alter. The benches note (Intermodulation, Settling) gives the
* runs that set both. The post script fails a level whose IF difference steps across its window.
* The tones are 2.5 MHz apart, not 5 MHz, because with IF tones at 10 and 15 MHz the lower third-order product falls
* at 5 MHz, on the second-order product at the tones' spacing.
.param window_ns = 200
.param settle_ns = 50
.csparam switch_time = {200n * ceil((window_ns + 400) / 200)}
.csparam record_start = {max(200n * ceil((window_ns + 400) / 200) - 401n, 0)}
.csparam record_stop = {200n * ceil((window_ns + 400) / 200) + (settle_ns + 400) * 1n}
.csparam lower_hz = 2.410G
.csparam upper_hz = 2.4125G

* TIME STEP AND ACCURACY
* The deck writes the simulator's own points, and the post script reads them through a cubic spline, as in the
* conversion bench. The step stays at 10 ps, since at 20 ps the products on the schematic at tt rose 3.86 dB per dB.
* The products at -30 dBm are about 60 dB under the IF tones, near the extracted block's error floor at the default
* reltol of 1e-3, which put the slope between the levels at 3.7 dB per dB on the extracted block at tt.
.param step_ps = 10
.csparam time_step = {step_ps * 1p}
.options reltol=1e-4

.control
set num_threads=1
save v(ifp) v(ifn) v(rf)
echo index level_dbm file > intermod_record.txt
let index = 0
set wr_singlescale=false
stop when time > $&switch_time

foreach level -30 -25
  * LEVEL
  let peak = sqrt(200 * 10 ^ (($level - 30) / 10))
  alter @vrf1[sin] = [ 0 $&peak $&lower_hz ]
  alter @vrf2[sin] = [ 0 $&peak $&upper_hz ]
  if index = 0
    tran $&time_step $&record_stop $&record_start $&time_step
  else
    delete all
    resume
  end

  * WAVEFORM
  * Each file ends with its level's window, and the second holds the first level's record before it.
  let difference = v(ifp) - v(ifn)
  set file = intermod_{$&index}.txt
  wrdata $file difference v(rf)
  echo $&index $level $file >> intermod_record.txt
  let index = index + 1
end
.endc
.end
