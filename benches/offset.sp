* sbmixer IF DC offset and its SAR trim, the search in one transient

* SUPPLY AND BLOCK
VDD vdd 0 {vdd}
XDUT vdd 0 rf lop lon ifp ifn d0 d1 d2 d3 d4 sbmixer

* TRIM CODE
* The control loop sets each bit to 0 V or to the supply with alter while the transient is paused.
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

.save v(ifp) v(ifn)

* SETTLING AND WINDOWS
* The LO starts at phase 0, at its mean, so CLOP and CLON start at their settled charge.
* An offset is the mean of V(IFP) - V(IFN) over lo_periods whole LO periods. The record also holds the equal
* window before it, from which the post script judges each window's settling.
* The untrimmed window starts at window_ns, after the LO's onset. A code step that switches S units of DAC current
* is read for its sign alone after bit_settle_ns + settle_decade_ns * log10(S), and for its value
* value_settle_ns later. The benches note (Offset) gives the runs that set these times.
* The final code runs in a transient of its own from the operating point, with its window at window_ns, and full
* scale follows in the same transient. The block remembers the DAC's earlier codes by up to 0.05 mV for longer than
* 100 ns, which the figures must not carry.
* Every time here is a whole number of LO periods, so that every window samples the LO ripple at the same phases.
.param window_ns = 60
.param bit_settle_ns = 12.5
.param settle_decade_ns = 15
.param value_settle_ns = 25
.param lo_periods = 24
.param lo_steps = 12
.csparam high = {vdd}
.csparam time_step = {1 / (2.4G * lo_steps)}
.csparam window = {lo_periods / 2.4G}
.csparam lo_period = {1 / 2.4G}
.csparam first_window = {window_ns * 1n}
.csparam bit_settle = {bit_settle_ns * 1n}
.csparam settle_decade = {settle_decade_ns * 1n}
.csparam value_settle = {value_settle_ns * 1n}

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
let applied = 0
let untrimmed = 0
let kept = 0
let final = 0
let full_scale = 0

* WINDOW STATE
let window_start = first_window
let sign_start = first_window
let value_start = first_window
let running = 0
let fresh = 0
let now = 0
let settling = 0

* ONE OR TWO WINDOWS FOR EACH STEP
* 0 untrimmed, 1 to 4 bits D3 to D0, 5 the next code up, 6 the final code again from the operating point, 7 full scale.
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
    let fresh = 1
  end
  if step = 7
    set role = full_scale
    let trial = sign * 15
  end

  if go = 1
    * CODE
    * Adding 0 turns a code of -0 into 0, which the record would print as -0.
    * Every code after the untrimmed one lies on the side of the offset, so D4 never switches a current.
    let trial = trial + 0
    let level = high * (trial gt 0)
    alter vd4 dc = $&level
    let rest = abs(trial)
    let before = abs(applied)
    let switched = 8 * abs((rest ge 8) - (before ge 8))
    let level = high * (rest ge 8)
    alter vd3 dc = $&level
    let rest = rest - 8 * (rest ge 8)
    let before = before - 8 * (before ge 8)
    let switched = switched + 4 * abs((rest ge 4) - (before ge 4))
    let level = high * (rest ge 4)
    alter vd2 dc = $&level
    let rest = rest - 4 * (rest ge 4)
    let before = before - 4 * (before ge 4)
    let switched = switched + 2 * abs((rest ge 2) - (before ge 2))
    let level = high * (rest ge 2)
    alter vd1 dc = $&level
    let rest = rest - 2 * (rest ge 2)
    let before = before - 2 * (before ge 2)
    let switched = switched + abs((rest ge 1) - (before ge 1))
    let level = high * (rest ge 1)
    alter vd0 dc = $&level
    let applied = trial

    * WINDOW AFTER THE STEP
    * The transient is paused at the end of the last window, where the code steps. A step that switches no
    * current keeps the settling of the last one, so its window may follow the last window at once.
    if step ge 1
      let now = window_start + window
      if switched gt 0
        let settling = bit_settle + settle_decade * log10(switched)
        let sign_start = now + lo_period * ceil(settling / lo_period - 1e-6)
        let value_start = sign_start + value_settle
      end
      let window_start = value_start
      if step le 4
        let window_start = sign_start
      end
      if window_start lt now
        let window_start = now
      end
    end

    * FRESH TRANSIENT FOR THE FINAL CODE
    if fresh = 1
      let fresh = 0
      let running = 0
      let window_start = first_window
      let sign_start = first_window
      let value_start = first_window
    end

    * MEANS OVER THE WINDOW AND THE ONE BEFORE
    * A bit whose first window keeps it is measured again after the value's settling, since the next step up
    * compares its offset with the next code's. The second window gives the bit's row and its decision.
    let measuring = 1
    while measuring = 1
      let window_stop = window_start + window
      let previous_start = window_start - window
      delete all
      stop when time > $&window_stop
      if running = 0
        let running = 1
        let record_start = first_window - window
        let record_stop = first_window + 20 * window + 8 * (bit_settle + settle_decade * log10(15) + value_settle)
        tran $&time_step $&record_stop $&record_start $&time_step
      else
        resume
      end
      let difference = v(ifp) - v(ifn)
      meas tran window_mean avg difference from=$&window_start to=$&window_stop
      meas tran previous_mean avg difference from=$&previous_start to=$&window_start
      let window_mv = 1000 * window_mean
      let previous_mv = 1000 * previous_mean
      set window_text = "$&window_mv"
      set previous_text = "$&previous_mv"
      * The decisions take the offset as the record prints it, so the record reproduces each of them.
      let offset = $window_text
      let measuring = 0
      if (window_start lt value_start) and (sign * offset gt 0)
        let window_start = value_start
        let measuring = 1
      end
    end
    echo $role $&trial $window_text $previous_text >> offset_record.txt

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
