* sbmixer against its Verilog-A model: conversion gain, IF DC level, supply current and output step per code

* BLOCK CIRCUIT
* The model runs in a circuit of its own, which the control loop writes and loads after the block's runs, with the
* same sources and next stage. In one circuit with the block, the model's step bound near the LO crossings would
* also take the extracted block's steps and double its run time.
VDD vdd 0 {vdd}
XDUT vdd 0 rf lop lon ifp ifn d0 d1 d2 d3 d4 sbmixer
.include $ROOT/benches/model_stimulus.inc

* GAIN RUN
* The conversion bench's settling, window and step at code 0: the IF period before the window is recorded too.
.param window_ns = 200
.csparam record_start = {(window_ns - 100) * 1n}
.csparam window_start = {window_ns * 1n}
.csparam window_stop = {(window_ns + 100) * 1n}
.param step_ps = 10
.csparam time_step = {step_ps * 1p}

* CODE RUNS
* The offset bench's settling, window and step, with the RF at 0: the mean of V(IFP) - V(IFN) over 24 LO periods
* from 60 ns, and over the 24 periods before.
.param code_window_ns = 60
.param lo_periods = 24
.param lo_steps = 12
.csparam high = {vdd}
.csparam code_step = {1 / (2.4G * lo_steps)}
.csparam previous_start = {code_window_ns * 1n - lo_periods / 2.4G}
.csparam code_start = {code_window_ns * 1n}
.csparam code_stop = {code_window_ns * 1n + lo_periods / 2.4G}

.control
set num_threads=1
set wr_singlescale=false
echo side code window_mv previous_mv level_v supply_ma > model_codes.txt

let side = 0
while side < 2
  * MODEL CIRCUIT
  * ngspice drops braces from echo, so the supply goes in as a number.
  if side = 0
    set name = block
  else
    set name = model
    echo "* sbmixer model alone, written by the model bench" > model_alone.cir
    echo "VDD vdd 0 $&high" >> model_alone.cir
    echo "NMODEL vdd 0 rf lop lon ifp ifn d0 d1 d2 d3 d4 sbmixer_typical" >> model_alone.cir
    echo ".model sbmixer_typical sbmixer" >> model_alone.cir
    echo ".include $ROOT/benches/model_stimulus.inc" >> model_alone.cir
    echo ".end" >> model_alone.cir
    source model_alone.cir
  end

  * GAIN RUN
  tran $&time_step $&window_stop $&record_start $&time_step
  linearize v(ifp) v(ifn) v(rf)
  let difference = v(ifp) - v(ifn)
  wrdata {$name}_gain.txt difference v(rf)
  destroy all

  * CODE RUNS
  alter @vrf[sin] = [ 0 0 2.41G ]
  foreach code 0 -15 -1 1 15
    let trial = $code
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

    tran $&code_step $&code_stop $&previous_start $&code_step
    let difference = v(ifp) - v(ifn)
    let common = (v(ifp) + v(ifn)) / 2
    meas tran window_mean avg difference from=$&code_start to=$&code_stop
    meas tran previous_mean avg difference from=$&previous_start to=$&code_start
    meas tran level_mean avg common from=$&code_start to=$&code_stop
    meas tran supply_mean avg i(vdd) from=$&code_start to=$&code_stop
    let window_mv = 1000 * window_mean
    let previous_mv = 1000 * previous_mean
    let supply_ma = -1000 * supply_mean
    echo $name $code $&window_mv $&previous_mv $&level_mean $&supply_ma >> model_codes.txt
    destroy all
  end
  let side = side + 1
end
.endc
.end
