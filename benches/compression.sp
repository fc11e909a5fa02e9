* sbmixer input 1 dB compression point and headroom

* SUPPLY AND BLOCK, TRIM CODE AT FULL SCALE
VDD vdd 0 {vdd}
XDUT vdd 0 rf lop lon ifp ifn vdd vdd vdd vdd 0 sbmixer

* RF, ONE SOURCE A LEVEL IN SERIES
* One transient carries every level. Each level adds its change of peak from a source of its own, which the control
* loop sets with alter before the source starts. A source starts at a whole RF period, so that the tone keeps its
* phase and the pin sees no step. A level P referred to 100 ohm has a peak of sqrt(2 * 100 ohm * P).
VRF0 rf rf_1 dc 0 sin(0 0 2.41G)
VRF1 rf_1 rf_2 dc 0 sin(0 0 2.41G)
VRF2 rf_2 rf_3 dc 0 sin(0 0 2.41G)
VRF3 rf_3 rf_4 dc 0 sin(0 0 2.41G)
VRF4 rf_4 rf_5 dc 0 sin(0 0 2.41G)
VRF5 rf_5 rf_6 dc 0 sin(0 0 2.41G)
VRF6 rf_6 rf_7 dc 0 sin(0 0 2.41G)
VRF7 rf_7 0 dc 0 sin(0 0 2.41G)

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

* SETTLING, RECORDS AND STEP
* The first level starts with the tones at phase 0 as in the conversion bench, and its window starts at window_ns.
* Every later level settles for settle_ns after its source starts. Each record holds the IF period before the
* window, and the post script fails a level whose window differs from it. The benches note (Compression) gives
* the runs that set the settling and the step. The post script reads the tones from the simulator's own points,
* so the step does not bias the RF reading as linear interpolation would.
.param window_ns = 200
.param settle_ns = 40
.param step_ps = 20
.csparam record_start = {(window_ns - 100) * 1n}
.csparam window_stop = {(window_ns + 100) * 1n}
.csparam settle = {settle_ns * 1n}
.csparam step = {step_ps * 1p}
.csparam rf_hz = 2.41G
.csparam if_hz = 10MEG

* LEVELS
* The deck runs the reference and the headroom level, then chooses each further level from those run, until
* a crossing of 1 dB lies between two levels at most bracket_db apart. The point is predicted on the logarithm
* of the linear gain drop, which rises slope times as fast as the level. Without a crossing the next level lies
* margin_db over the point that the highest level predicts. Inside a bracket that is too wide the point lies
* where the two ends' logarithms give it, or where the upper end predicts it when the lower end has not yet
* compressed. Where the point lies within bracket_db less least_db of an end, the next level lies refine_db from
* it towards the other end, or nearer where a bracket of bracket_db with that end needs no more. Otherwise it lies
* refine_db from the point towards the bracket's middle. The benches note (Compression) gives the runs that set
* slope.
.csparam reference_dbm = -35
.csparam headroom_dbm = -15
.csparam top_dbm = 5
.csparam levels = 8
.csparam bracket_db = 1
.csparam slope = 1.25
.csparam margin_db = 0.4
.csparam refine_db = 0.2
.csparam least_db = 0.05

.control
set num_threads=1
save v(ifp) v(ifn) v(rf) v(xdut.t) v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn)
+ @n.xm1copy.xm.nsg13_lv_nmos[vdss] @n.xm2copy.xm.nsg13_lv_nmos[vdss] @n.xm3copy.xm.nsg13_lv_nmos[vdss]
set wr_singlescale=false
echo index level_dbm record_ns > compression_record.txt

* SCHEDULE
* Level k's source starts at start[k], its record at begin[k], and its window ends at finish[k]. The loop stops
* the run just past a window's end, so each source starts one guard later, rounded up to a whole RF period.
let guard = 1n
let start = vector(levels) * 0
let begin = vector(levels) * 0
let finish = vector(levels) * 0
let begin[0] = record_start
let finish[0] = window_stop
let index = 1
while index lt levels
  let start[index] = ceil((finish[index - 1] + guard) * rf_hz) / rf_hz
  let begin[index] = start[index] + settle
  let finish[index] = begin[index] + 200n
  let index = index + 1
end
let index = 0
while index lt levels
  let value = start[index]
  alter @vrf{$&index}[sin] = [ 0 0 $&rf_hz $&value ]
  let index = index + 1
end

* REFERENCE AND HEADROOM LEVELS
let level = vector(levels) * 0
let peak = vector(levels) * 0
let gain = vector(levels) * 0
let compression = vector(levels) * 0
let level[0] = reference_dbm
let level[1] = headroom_dbm
let peak[0] = sqrt(200 * 10 ^ ((level[0] - 30) / 10))
let peak[1] = sqrt(200 * 10 ^ ((level[1] - 30) / 10))
let value = peak[0]
alter @vrf0[sin] = [ 0 $&value $&rf_hz 0 ]
let value = peak[1] - peak[0]
let delay = start[1]
alter @vrf1[sin] = [ 0 $&value $&rf_hz $&delay ]
let value = finish[1]
stop when time > $&value
* The run keeps its points from one guard before the first record, so that the post script's splines cover it.
let value = finish[levels - 1]
let keep_from = record_start - guard
tran $&step $&value $&keep_from $&step

let one_db_drop = 10 * log10(1 - 10 ^ (-1 / 20))
let count = 2
let measured = 0
let done = 0
while done eq 0
  * GAIN OF EACH NEW LEVEL
  * One bin of a discrete Fourier transform at the IF over the window, against the peak that the deck set, by the
  * trapezoidal rule on the simulator's points. Each interval counts whole where its middle lies in the window.
  * These sums stand in for meas, whose printed lines signoff would take for figures.
  let last = length(time) - 1
  let early = time[0, last - 1]
  let late = time[1, last]
  let middle = (early + late) / 2
  let difference = v(ifp) - v(ifn)
  let if_cos = (difference[0, last - 1] * cos(2 * pi * if_hz * early) + difference[1, last] * cos(2 * pi * if_hz * late)) * (late - early) / 2
  let if_sin = (difference[0, last - 1] * sin(2 * pi * if_hz * early) + difference[1, last] * sin(2 * pi * if_hz * late)) * (late - early) / 2
  while measured lt count
    let inside = (middle gt finish[measured] - 100n) * (middle le finish[measured])
    let if_c = mean(if_cos * inside) * last
    let if_s = mean(if_sin * inside) * last
    let gain[measured] = 2 * sqrt(if_c ^ 2 + if_s ^ 2) / 100n / peak[measured]
    let compression[measured] = 20 * log10(gain[0] / gain[measured])
    let value = level[measured]
    let record_ns = begin[measured] / 1n
    let estimate = compression[measured]
    echo $&measured $&value $&record_ns >> compression_record.txt
    echo level $&value dBm, compression estimate $&estimate dB
    let measured = measured + 1
  end

  * CROSSING
  * The lowest level compressed by 1 dB or more, and the highest level under it.
  let upper = top_dbm + 100
  let lower = -1000
  let index = 0
  while index lt count
    if compression[index] ge 1 and level[index] lt upper
      let upper = level[index]
      let upper_index = index
    end
    let index = index + 1
  end
  let index = 0
  while index lt count
    if level[index] lt upper and level[index] gt lower
      let lower = level[index]
      let lower_index = index
    end
    let index = index + 1
  end

  * NEXT LEVEL
  * Levels lie on a grid of 0.01 dB, so the bracket's width is compared with a little room for the rounding.
  let next = top_dbm + 100
  if upper le top_dbm
    if upper - lower lt bracket_db + 0.005
      let done = 1
    else
      let low_compression = compression[lower_index]
      let high_drop = 10 * log10(1 - 10 ^ (-compression[upper_index] / 20))
      if low_compression gt 0.01
        let low_drop = 10 * log10(1 - 10 ^ (-low_compression / 20))
        let point = lower + (upper - lower) * (one_db_drop - low_drop) / (high_drop - low_drop)
      else
        let point = upper - (high_drop - one_db_drop) / slope
      end
      if upper - point le bracket_db - least_db
        let next = point - refine_db
        if next lt upper - bracket_db
          let next = upper - bracket_db
        end
      else
        if point - lower le bracket_db - least_db
          let next = point + refine_db
          if next gt lower + bracket_db
            let next = lower + bracket_db
          end
        else
          if point - lower lt upper - point
            let next = point + refine_db
          else
            let next = point - refine_db
          end
        end
      end
      if next lt lower + 0.1
        let next = lower + 0.1
      end
      if next gt upper - 0.1
        let next = upper - 0.1
      end
    end
  else
    if lower ge top_dbm
      let done = 1
    else
      let low_compression = compression[lower_index]
      if low_compression gt 0.01
        let low_drop = 10 * log10(1 - 10 ^ (-low_compression / 20))
        let next = lower + (one_db_drop - low_drop) / slope + margin_db
      else
        * A level that has not compressed measurably predicts nothing, so the next lies 6 dB over it.
        let next = lower + 6
      end
      if next gt top_dbm
        let next = top_dbm
      end
    end
  end
  if count ge levels
    let done = 1
  end

  * RUN IT
  if done eq 0
    let level[count] = floor(100 * next + 0.5) / 100
    let peak[count] = sqrt(200 * 10 ^ ((level[count] - 30) / 10))
    let value = peak[count] - peak[count - 1]
    let delay = start[count]
    alter @vrf{$&count}[sin] = [ 0 $&value $&rf_hz $&delay ]
    let value = finish[count]
    delete all
    stop when time > $&value
    resume
    let count = count + 1
  end
end

* WAVEFORMS
let difference = v(ifp) - v(ifn)
let m1_headroom = v(xdut.t) - @n.xm1copy.xm.nsg13_lv_nmos[vdss]
let m2_headroom = v(xdut.dp) - v(xdut.t) - @n.xm2copy.xm.nsg13_lv_nmos[vdss]
let m3_headroom = v(xdut.dn) - v(xdut.t) - @n.xm3copy.xm.nsg13_lv_nmos[vdss]
let gate_difference = v(xdut.gp) - v(xdut.gn)
wrdata compression.txt difference v(rf) m1_headroom m2_headroom m3_headroom gate_difference
.endc
.end
