# Hand-over views

We hand sbmixer over with three views beside its GDS and netlist: an xschem symbol for schematics, a LEF abstract for floorplans and a Verilog-A model for fast system simulation. `make views` builds all three into `build/views/`, and `make` runs it. The symbol and the LEF are also committed in `views/`, and the sign-off's rebuilt check holds each committed copy equal to the one just built, so a view that no longer matches the block fails CI. `make views-update` copies the built symbol and LEF over the committed ones.

| View | Source | Built by | Held by |
|---|---|---|---|
| `views/sbmixer.sym` | the cell's port list in `signoff/sbmixer.toml` | `views/symbol.py` | rebuilt check, `tests/test_symbol.py` |
| `views/sbmixer.lef` | `build/gds/sbmixer.gds` | `views/lef.py` | rebuilt check, signoff's lef check, `tests/test_lef.py` |
| `views/sbmixer.va` | written by us, defaults from the model bench at tt | OpenVAF, into `build/views/sbmixer.osdi` | the model bench's four rows, `tests/test_model.py` |

## Ports

Every view has the cell's ports in the cell's order. The symbol and the LEF read them from the cell's entry, and take each port's direction from one table, `views/ports.py`.

| Port | Direction | Function |
|---|---|---|
| VDD | inout | 1.2 V supply |
| VSS | inout | ground, the guard ring |
| RF | in | RF input, AC-coupled through CRF |
| LOP, LON | in | differential LO, AC-coupled through CLOP and CLON |
| IFP, IFN | out | differential IF output |
| D0 to D3 | in | trim magnitude, D0 the least bit |
| D4 | in | trim sign, high lowers V(IFP) - V(IFN) |

## Symbol

`views/symbol.py` reads the `ports` string of the `[[cell]]` entry and draws a box with the inputs on the left, the IF outputs on the right, VDD on top and VSS below. Each pin carries `sim_pinnumber` in port order, so xschem lists the pins in the cell's order whatever the drawing order. The block has no xschem schematic, so the symbol's `spice_sym_def` includes `sbmixer.spice` in place of the empty subcircuit that xschem would otherwise write. A design that places the symbol puts the block's netlist under that name beside its deck.

The port reader refuses a missing or unreadable configuration, a cell without ports, a repeated port, a port with no direction and a port of the direction table that the cell lacks.

`tests/test_symbol.py` netlists a small schematic that places the symbol, with xschem in batch and no display, and checks that the instance line lists the nets in the cell's port order. The same test on a copy with two pin numbers swapped must fail.

## LEF

`views/lef.py` flattens the block's GDS and writes a LEF 5.8 macro of CLASS BLOCK.

- SIZE is the bounding box of every layer. pSD reaches 30 nm past the guard ring, so the macro is 134.06 um by 128.06 um with its origin at (0.03, 0.03).
- Each port's PIN holds the merged metal under its label, on the labelled layer only. VSS is the guard ring's Metal1, VDD, IFP, IFN and D0 to D4 are their Metal3 straps, and RF, LOP and LON are the top plates of CRF, CLOP and CLON on TopMetal1.
- Every other piece of Metal1 to TopMetal2 goes under OBS. Shapes are merged polygons, written as RECT where they are rectangles and as POLYGON otherwise. LEF has no holes, so a polygon with holes, such as the guard ring, is cut into rectangles.

The script refuses a missing or unreadable GDS, a missing cell, a port with no label, a label on no metal, two labels of one port on unjoined nets and two ports on one net. It traces nets through the metal stack, its vias and the MIM plates.

The PINs are the labelled straps only, and the rest of VDD and VSS is OBS. A router therefore reaches the supplies on one Metal3 strap and on the ring. The file has no FOREIGN statement.

## Model

`views/sbmixer.va` is a behavioural model of the block with the same ports. Its parts follow the circuit.

- RF reaches an inner gate node through CRF against M1's input capacitance, with RB1 to ground for the high-pass.
- A tail current, the DC of M1 plus the gate node's voltage times a transconductance, is steered between the two loads by tanh of V(LOP, LON) over `lo_scale`. A high LOP steers it into the IFP side, as M2 does.
- Each load is RL from VDD, with CIF across the pair of load nodes. R2 and C2 on each side give the second pole.
- The trim bits switch at half the supply. The code's current, the magnitude on D0 to D3 times `dac_current`, is sunk from the IFP side's load when D4 is high and from the IFN side's when it is low.
- `offset` is a differential current in the loads. The bias branches draw the rest of `supply` from VDD.

The model takes its capacitances from the poles, `first_pole` from RL against twice CIF and `second_pole` from R2 against C2. It sets the transconductance so that the gain at low IF, with the LO at `lo_amplitude`, is `gain_db`. It does so through the fundamental of the steering at that amplitude, which it sums over 32 phases. The tail's DC follows from `if_level`, so the IF level tracks VDD one for one, as the block's does.

Two checks stop a simulation with a message. A code input more than `code_margin` (50 mV) beyond 0 or VDD gives `sbmixer: D3 at 1.26 V lies outside 0 to VDD (1.2 V)`, and a `supply` below the loads' current gives its own message. ngspice refuses a missing `.osdi` file and names it, which the test holds.

The steered current charges no capacitance of the model's own, so ngspice's error control cannot see the LO crossings. The model therefore bounds the time step there, to a quarter of the time that the LO takes to cross `lo_scale`. Without the bound, at the offset bench's 12 steps an LO period, the mean at code -1 came out 60 % of one code low. With twice the bound, the gain at the conversion bench's 10 ps step came out 0.09 dB low against a 2 ps run.

### Parameters

| Parameter | Default | Meaning | From |
|---|---|---|---|
| gain_db | 10.036 | conversion gain at low IF, V(IFP, IFN) over V(RF) | the block's gain at 10 MHz with the model's own roll-off added |
| first_pole | 43.9 MHz | RL against twice CIF | the sizing |
| second_pole | 54.4 MHz | R2 against C2, without the next stage | the sizing |
| load_resistance | 493.7 ohm | RL | the sizing |
| output_resistance | 1945 ohm | R2 | the sizing |
| if_level | 0.9079 V | IF DC level at code 0 and `vdd_nominal` (1.2 V) | the block |
| offset | -0.963 mV | V(IFP, IFN) at code 0 | the block |
| dac_current | 3.725 uA | code current through one load | the block's step per code over RL |
| supply | 1.2526 mA | supply current at code 0 | the block |
| coupling, gate_capacitance, bias_resistance | 3.085 pF, 0.240 pF, 19.44 kohm | CRF, M1's input capacitance, RB1 | the sizing and the mixer model's RF divider (0.928 at tt) |
| lo_amplitude | 0.6 V | differential LO peak for which gain_db holds | the benches' LO |
| lo_scale | 0.186 V | LO voltage over which the pair steers | set so that the steering's fundamental is 0.39 dB under a square wave's, as the mixer model finds for the block at tt |
| code_margin | 50 mV | allowance of a code input beyond the rails | |

The block's figures came from the model bench on the extracted block at tt, with `signoff sim signoff/sbmixer.toml model --corner tt` on the block of ff677e8, which this work leaves as it is. The bench's step per code is 1.869 mV at codes -1 and +1 and 1.810 mV at -15 and +15, 3.2 % less at full scale. The model's DAC is linear, so `dac_current` puts its step of 1.839 mV between the two, 1.6 % from each. The model's gain at 10 MHz came out 0.721 dB below its `gain_db`, from both poles into the bench's 0.5 pF and the RF divider, so `gain_db` is the block's 9.3145 dB plus that.

The extracted block's supply rises 4.41 uA a code, while its step over RL gives 3.72 uA. The model holds the step, and its supply is then 0.8 % under the block's at full scale.

### Model bench

The model bench (`benches/model.sp`, post script `benches/model.py`) runs the block and the model with the same sources, LO and RF as the conversion bench, into the same 0.5 pF loads (`benches/model_stimulus.inc`).

- The block runs in the deck's circuit. The control loop then writes a second circuit with the model in the block's place and the same sources, loads it and repeats the runs. In one circuit, the model's step bound near the LO crossings would also set the extracted block's steps and double its run time.
- A gain run at code 0 takes the conversion bench's settling, window and 10 ps step.
- Five code runs, at -15, -1, 0, +1 and +15, take the offset bench's window of 24 LO periods from 60 ns, with the RF at 0. Each measures the mean of V(IFP) - V(IFN), the mean IF level and the supply current.
- The post script takes each side's gain as the conversion bench does and fails a window that has not settled, by the conversion bench's limit for the gain and the offset bench's for the codes.

The sign-magnitude code runs from -15 to +15, so -15 is the lowest code that the bench can set.

| Figure | Row | Bound | Judged |
|---|---|---|---|
| gain_error_db | model_gain | 0.2 dB | model's gain less the block's, magnitude |
| if_level_error_mv | model_if_level | 5 mV | mean of V(IFP) and V(IFN) at code 0 |
| code_step_error_pct | model_code_step | 5 % | step per code against code 0 at -15, -1, +1 and +15, and the model's output at code 0 less the block's in percent of one LSB, the worst |
| supply_error_pct | model_supply | 2 % | supply current at each of the five codes, the worst |

The rows hold at tt only, since the defaults are the block's at tt.

`signoff sim signoff/sbmixer.toml model --corner tt` on 8599560 gave these figures, in 392 s on one core.

| Figure at tt | Block | Model | Error | Row's bound |
|---|---|---|---|---|
| gain at code 0 (dB) | 9.3144 | 9.3150 | 0.0006 dB | 0.2 dB |
| IF level at code 0 (V) | 0.90788 | 0.90790 | 0.022 mV | 5 mV |
| V(IFP) - V(IFN) at code 0 (mV) | -0.9734 | -0.9656 | 0.4 % of one LSB | 5 % |
| step per code at -15 (mV) | -1.8090 | -1.8390 | 1.660 % | 5 % |
| step per code at -1 (mV) | -1.8695 | -1.8390 | 1.627 % | 5 % |
| step per code at +1 (mV) | -1.8694 | -1.8390 | 1.627 % | 5 % |
| step per code at +15 (mV) | -1.8107 | -1.8390 | 1.564 % | 5 % |
| supply at code 0 (mA) | 1.25260 | 1.25260 | | |
| supply at -15 and +15 (mA) | 1.31882, 1.31883 | 1.30848 | 0.785 % | 2 % |

`tests/test_model.py` runs the bench's deck with the block taken out, once with the model as built and once with each of two patches applied to a copy. It holds each patched model against the built one by more than twice its row's bound. The model with its transconductance doubled reads 6.02 dB above the built one, and the one that sinks the code's current from the other side reverses every step. The model rows themselves are judged by the sign-off run, which holds the built model to the extracted block. The test also checks the model alone against closed-form figures: the gain at a 2 MHz IF against `gain_db` less the IF network's roll-off, the level, the supply and the step at four codes. A code input 60 mV beyond either rail must stop the simulation with the message, and one 40 mV beyond must not.
