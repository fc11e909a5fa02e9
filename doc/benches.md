# sbmixer benches

Each bench is an ngspice deck in `benches/` that signoff runs at every corner of the specification on the extracted netlist. A post script beside the deck reads what the deck wrote and prints further figures. This note says how each bench drives the block and why its window can be trusted.

## Conversion

The deck drives RF at 2.41 GHz into the pin from an ideal source and a differential LO at 2.40 GHz from 50 ohm per side, and loads each IF output with 0.5 pF. The trim code is at full scale, D0..D3 high and D4 low, so the DAC sinks its whole current from the DN load and the supply figure carries it. It writes the IF difference and the RF at the pin over two IF periods, the period before the window and the window itself. The post script takes the tones from an unwindowed FFT of the window, which holds a whole number of cycles of every tone.

| Figure | Printed by | Meaning |
|---|---|---|
| supply_ma | deck | mean supply current over the window |
| settling_pct | post script | RMS of the window's change from the period before it, in percent of the IF tone's RMS |
| gain_db | post script | IF tone over the RF tone at the pin |
| lo_feedthrough_dbc | post script | LO tone in the IF difference against the IF tone |
| gain_error_db | post script | magnitude of the predicted gain less gain_db |
| current_error_pct | post script | magnitude of the predicted supply current less supply_ma, in percent of supply_ma |

The post script predicts gain and supply current with the mixer model at the corner that signoff names, and fails the run when that corner is missing or unknown (mixer model note, Prediction rows).

### Settling

The transient operating point takes each source's value at t = 0. Both tones therefore start at phase 0, at their mean, so that CRF, CLOP and CLON start at the charge they hold in steady state. A source started at any other phase steps its DC value through its coupling capacitor.

The LO's onset still moves the bias a little. The switches follow the LO peaks and lift the mean of the tail node by about 0.1 V (hand sizing note, Operating points), and M1's gate bias moves by under 1 mV and settles through RB1 against CRF and M1's gate. That is the slowest time constant in the block. A fit of the gate's mean voltage in the bench run to 1 us on the schematic at tt gives 89.5 ns, and RB1 and CRF move in opposite directions at the other corners. The LO coupling (RLOP against CLOP) has about 11 ns, from the decay of the switch gates' difference in the landed bench, and the IF poles about 4 ns. The window starts at 200 ns, after 2.2 of the slowest time constants.

The post script fails the run when the window differs from the period before it by more than its limit, and it prints settling_pct either way. A settled waveform repeats from one IF period to the next, whatever its harmonics, so any change is left over from a transient. The comparison sees a decaying step and a drifting gain alike. A step measured only across the window's edge would miss a gain drift whenever the IF crosses zero at that edge.

We set the limit from the bench as it first landed, with both sources started at 90 degrees and run to 1 us on the schematic at tt. Its windows read:

| Window start (ns) | settling_pct | gain_db |
|---|---|---|
| 200 | 1.42 | 9.644 |
| 250 | 0.78 | 9.666 |
| 300 | 0.44 | 9.679 |
| 900 | 0.00 | 9.696 |

A window just at the limit is therefore about 0.04 dB off the settled gain. The check bounds the error this well only for time constants up to about one IF period. A drift ten times slower would change little from one period to the next and still leave a large error, so a block with a slower bias network needs a longer record. On the hand-sized block the bench read 0.07 % at tt on the schematic and no more than 0.06 % on the extracted block at any corner (signoff sim runs below).

### Second simulation

The test `tests/test_settling.py` runs the bench on the schematic at tt three times in parallel through `signoff sim`: as it is, with the window moved to 1000 ns (eleven of the slowest time constants), and with the RF at -40 dBm. Both gains must agree with the bench within 0.05 dB. It takes 75 s of wall time on 8 cores, most of it in the 1100 ns run.

The same comparison on the hand-sized block, in a layout of the generator before the sizer, at all three corners, from `signoff sim signoff/sbmixer.toml conversion --corner tt,slow_hot,fast_cold` with `--at window_ns=1000` or `--at rf_dbm=-40` added:

| Run | tt | slow_hot | fast_cold |
|---|---|---|---|
| schematic, bench | 9.6987 | 8.5078 | 10.669 |
| schematic, window at 1000 ns | 9.6959 | | |
| schematic, -40 dBm | 9.6997 | 8.4968 | 10.674 |
| extracted, bench | 9.399 | 8.203 | 10.352 |
| extracted, window at 1000 ns | 9.3984 | 8.2034 | 10.351 |
| extracted, -40 dBm | 9.3845 | 8.1956 | 10.335 |

On the extracted block the bench's 300 ns run takes about 3.5 min on one core in the signoff run of `.ci/run`.
