* sbmixer IF DC offset and its SAR trim

* SUPPLY AND BLOCK
VDD vdd 0 {vdd}
XDUT vdd 0 rf lop lon ifp ifn d0 d1 d2 d3 d4 sbmixer

* TRIM CODE
* The control loop sets each bit to 0 V or to the supply with alter, so the mismatch sample stays the same.
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0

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

* SETTLING AND WINDOW
* The LO starts at phase 0, at its mean, so CLOP and CLON start at their settled charge.
* The offset is the mean of V(IFP) - V(IFN) over lo_periods whole LO periods from window_ns.
* The record also holds the equal window before it, and the post script fails the run where the two means differ
* by more than its limit. The benches note (Offset) gives the runs that set the window.
* The step is a whole fraction of the LO period, so that every window samples the LO ripple at the same
* phases. A step of 40 ps, 10.4 to the period, left a window 0.06 LSB from the one before it.
.param window_ns = 60
.param lo_periods = 24
.param lo_steps = 12
.csparam high = {vdd}
.csparam time_step = {1 / (2.4G * lo_steps)}
.csparam previous_start = {window_ns * 1n - lo_periods / 2.4G}
.csparam window_start = {window_ns * 1n}
.csparam window_stop = {window_ns * 1n + lo_periods / 2.4G}

.control
set num_threads=1
echo role code window_mv previous_mv > offset_record.txt

* SEARCH STATE
* sign is +1 for D4 = 1, which lowers the offset, and -1 for D4 = 0. A code is sign times its magnitude.
let step = 0
let sign = -1
let magnitude = 0
let bit = 16
let trial = 0
let untrimmed = 0
let kept = 0
let final = 0
let full_scale = 0

* ONE TRANSIENT FOR EACH STEP
* 0 untrimmed, 1 to 4 bits D3 to D0, 5 the next code up, 6 the final code again, 7 full scale.
while step < 8
  let go = 1
  if step = 0
    set role = untrimmed
    let trial = 0
  end
  if (step ge 1) and (step le 4)
    let bit = bit / 2
    let trial = sign * (magnitude + bit)
  end
  if step = 1
    set role = bit3
  end
  if step = 2
    set role = bit2
  end
  if step = 3
    set role = bit1
  end
  if step = 4
    set role = bit0
  end
  if step = 5
    set role = next
    let trial = sign * (magnitude + 1)
    if magnitude ge 15
      let go = 0
    end
  end
  if step = 6
    set role = final
    let trial = sign * magnitude
  end
  if step = 7
    set role = full_scale
    let trial = sign * 15
  end

  if go = 1
    * CODE
    * Adding 0 turns a code of -0 into 0, which the record would print as -0.
    let trial = trial + 0
    let level = high * (trial gt 0)
    alter vd4 dc = $&level
    let rest = abs(trial)
    let level = high * (rest ge 8)
    alter vd3 dc = $&level
    let rest = rest - 8 * (rest ge 8)
    let level = high * (rest ge 4)
    alter vd2 dc = $&level
    let rest = rest - 4 * (rest ge 4)
    let level = high * (rest ge 2)
    alter vd1 dc = $&level
    let rest = rest - 2 * (rest ge 2)
    let level = high * (rest ge 1)
    alter vd0 dc = $&level

    * MEANS OVER THE WINDOW AND THE ONE BEFORE
    tran $&time_step $&window_stop $&previous_start $&time_step
    let difference = v(ifp) - v(ifn)
    meas tran window_mean avg difference from=$&window_start to=$&window_stop
    meas tran previous_mean avg difference from=$&previous_start to=$&window_start
    let window_mv = 1000 * window_mean
    let previous_mv = 1000 * previous_mean
    set window_text = "$&window_mv"
    set previous_text = "$&previous_mv"
    * destroy all drops the transient's plot and returns to the const plot, where the search's vectors are.
    destroy all
    echo $role $&trial $window_text $previous_text >> offset_record.txt
    * The decisions take the offset as the record prints it, so the record reproduces each of them.
    let offset = $window_text

    * DECISION
    if step = 0
      let untrimmed = offset
      let kept = offset
      if untrimmed gt 0
        let sign = 1
      end
    end
    if (step ge 1) and (step le 4)
      if sign * offset gt 0
        let magnitude = abs(trial)
        let kept = offset
      end
    end
    if step = 5
      if abs(offset) lt abs(kept)
        let magnitude = abs(trial)
        let kept = offset
      end
    end
    if step = 6
      let final = offset
    end
    if step = 7
      let full_scale = offset
    end
  end
  let step = step + 1
end

* FIGURES
let untrimmed_mv = untrimmed
let trimmed_mv = abs(final)
let coverage_mv = abs(untrimmed - full_scale) - abs(untrimmed)
let code = sign * magnitude + 0
print untrimmed_mv trimmed_mv coverage_mv code
.endc
.end
