# sbmixer sizer

The sizer chooses the sizes of sbmixer from the specification, our design targets, the gm/ID tables and the passives table, through the mixer model (mixer model note). `make` runs it, and it writes `build/sizing.json` in the format of the hand-written sizing, with its predicted figures at every corner of the specification, the margin of each target and the targets that bind. The cell template and the layout generator take that file as it is.

```
python -m tool size                    # or mixsize size, or make sizing
python -m tool size --jobs 2 --candidates build/sizer/candidates.csv
```

Every figure comes from the tables through the model, with no simulator run inside the sizer (Run time).

## What it sizes

| Part | Set by |
|---|---|
| M1, length and fingers of each half | search |
| M2 and M3, fingers of each of the four pieces (0.13 um) | search |
| MP3, mirror outputs into MB, so M1's current over the reference's | search |
| RLP and RLN | the longest load that keeps the compression point and both headrooms |
| RS | the reference current of our choice at tt, found with brentq |
| RT | the tail node held above M1's VDSAT at DC by our margin, at the corner where it is least |
| CRF | the RF coupling loss of our choice, at the corner where it is largest |
| CLOP and CLON | the LO coupling loss of our choice from the 50 ohm source, at the corner where it is largest |
| RB1 | the hand-sized block's value, or less where the gate's time constant would pass ours |
| CIF | the first IF pole, RL against twice CIF, at tt |
| R2P, R2N, C2P, C2N | the second IF pole with the next stage's 0.5 pF, at tt |
| MDB and the DAC's units MD0 to MD3 | the largest LSB and then the shortest unit that keep the trim's LSB and step at every corner (Trim DAC) |

No target moves the reference's transistors, MP1, MP2, MP4, the LO replica MR, the start-up devices or RLOP and RLON, so these keep the hand-sized block's sizes. The DAC's mirror output MP5 is a copy of MP1, and its switches and D4's inverter have fixed small sizes. M1's bias diode MB takes M1's length.

Each part's value follows from the sizes of the search, so one design is a choice of M1's length, M1's fingers, the switches' fingers, the mirror outputs and the load. The ranges of the search are in our targets file (`tool/targets.toml`).

## Targets

Our targets file holds, each with its reason,

- a margin over each row of the specification that the sizer predicts: conversion gain, supply current (with the trim DAC at full scale), input P1dB, LO feedthrough and area,
- targets of our own where the specification does not look: the headroom of M1 and of the switch that conducts at the IF trough, the LO replica under VDD, the input noise, M1's gm/ID, and the trim DAC's LSB, step and range,
- the choices that set the passive parts and the drive under which the targets are judged.

The sizer reads the limits from the specification itself and checks the kit, the corners and the rows it needs. A limits file that is missing, cannot be read, lacks a row or names another kit stops it before the search.

At every corner of the specification, the sizer solves the operating point through the tables at that corner (the current ratio of the mirrors comes from the tables, not from the nominal ratio), and takes

- the gain and the supply current from the mixer model, the DAC at full scale included,
- both headrooms at the trough of the IF swing, with the compression point's level at the RF and the DAC's full-scale drop on one load,
- the input P1dB as the lesser of the transconductor's compression, from the fundamental of M1's table current under a large RF swing, and the level at which the IF swing spends the headroom,
- the LO feedthrough from the pair's LO-rate difference current through each side's IF impedance and the second pole,
- the input noise of M1 and the loads, referred to the RF pin through the RF coupling,
- the area as the drawn area of the core's devices times one layout factor, taken from the hand-sized block, and the DAC's drawn area times a factor of its own, taken from the first layout with it.

## How it chooses

1. RS for the reference current at tt.
2. For each transistor sizing of the search (M1 length and fingers, switch fingers, mirror outputs): RT, the coupling capacitors and RB1. A sizing that cannot be biased is turned away with its reason.
3. Each sizing is bounded from below by its area at the longest load and its noise with an endless load. A sizing whose noise fails even so is turned away there.
4. The sizings are taken in order of that least area, eight at a time on the worker processes. For each, the sizer finds the longest load that keeps the compression point and both headrooms, by brentq on the pair solved at 16 LO phases, and judges the design at that load at the full 64 phases. The load is drawn on a step of 0.05 um.
5. Once a design meets every target, a sizing whose least area is larger than that design's is not tried.
6. Among the designs that meet every target, the sizer takes the least area and then the least supply current.

Where no design meets every target, the sizer exits with status 1, writes nothing, and prints each target that no design meets, with the best figure and its corner. Where each target is met by some design but no design meets them all, it prints the nearest design and what it misses.

The batches are of eight whatever the number of processes, so the result does not depend on the machine.

## Binding targets

A target binds where it turned a transistor sizing away, judged at that sizing's last design. `make sizing` with our present targets reported these counts of sizings turned away

| Target | Corner | Sizings turned away |
|---|---|---|
| input noise | slow_hot | 38 |
| M1 gm/ID | slow_hot | 10 |
| conversion gain | slow_hot | 6 |
| area | every corner | 2 |

Most sizings are never judged in full, since a sizing whose least area lies above that of a design meeting every target is not tried (How it chooses).

For the chosen design itself, the noise at slow_hot and the compression point at fast_cold are closest to their targets. A larger load would spend the headroom at the IF trough, and a smaller M1 or a shorter one would raise the noise.

The DAC's LSB and step sit near their bounds by design, since the sizer takes the largest LSB that they allow (Trim DAC).

| Target | Worst corner | Predicted | Margin |
|---|---|---|---|
| conversion gain | slow_hot | 8.62 dB | 1.62 dB |
| supply current, DAC at full scale | slow_hot | 1.47 mA | 1.23 mA |
| input P1dB | fast_cold | -11.78 dBm | 0.22 dB |
| LO feedthrough | slow_hot | -44.7 dBc | 8.7 dB |
| area | | 16,244 um2 | 1,756 um2 |
| M1 headroom | slow_hot | 114 mV | 64 mV |
| switch headroom | tt | 56 mV | 6 mV |
| LO replica under VDD | slow_hot | 0.222 V | 0.072 V |
| input noise | slow_hot | 1.724 nV/rtHz | 0.026 nV/rtHz |
| M1 gm/ID | slow_hot | 11.2 /V | 2.2 /V |
| trim LSB | slow_hot | 1.92 mV | 0.08 mV |
| trim step | fast_cold | 1.46 mV | 0.04 mV |
| trim range over the offset sigma | fast_cold | 9.0 | 4.5 |

## Trim DAC

The trim DAC is a sign-magnitude current DAC on the loads.

- MP5, a copy of MP1, feeds the diode MDB of several unit devices, and each unit sink of MD0 to MD3 mirrors it, so that one unit carries the reference current over the diode's unit count.
- D3..D0 switch 1, 2, 4 and 8 units through the bit switches MW0 to MW3 onto a summing node.
- D4 steers the summing node into the DP load through MSP (D4 = 1, lowers V(IFP) - V(IFN)) or into the DN load through MSN (D4 = 0). A CMOS inverter in the block makes D4's complement.
- MSP and MSN run as cascodes, so the units' drains sit near 0.5 V whatever the load node does.

The LSB is one unit's current through RL. The unit current follows the reference, which tracks 1/RS, and RL is of the same rppd, so the LSB moves by 8 % over the corners.

The sizer judges three figures of the DAC at every corner.

- The LSB, at most 2.0 mV, so that a rounding trim leaves about 1 mV.
- The step, half the LSB plus the DNL of the midscale carry at three sigma, at most 1.5 mV. At the carry from 7 to 8 the eight units of bit 3 replace the seven of bits 0 to 2, so the DNL's sigma is the root of 15 times one unit's current sigma. That sigma comes from the kit's mismatch coefficients, which the sizer reads from the kit's model files, and from the unit's gm/ID in the tables.
- The range, 15 LSB less our allowance of 1.5 mV for the layout's own offset, over the sigma of the untrimmed offset, at least 4.5.

The offset estimate has two parts. The loads give half of M1's current through RL times the root of 2 times the rppd's sheet mismatch over the root of its area. A VT difference between the switches moves the LO crossing, and with it 2 I RL dVT / (pi A) of the output, where A is the LO's differential amplitude at the gates.

The sizer takes the diode with fewest units, which gives the largest LSB and the widest range, and for it the shortest unit length of our list (1, 2, 3 and 5 um) that keeps the step. The DAC depends only on the reference and the loads, so it is sized for each load before the block is judged, and the block carries it at full scale in its supply and at the IF trough.

For the sizer's block, MDB has 6 units and each unit is one finger of 2 um by 2 um.

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| LSB (mV) | 1.824 | 1.921 | 1.768 |
| DNL of the midscale carry at three sigma (mV) | 0.483 | 0.402 | 0.576 |
| step (mV) | 1.395 | 1.362 | 1.460 |
| range, 15 LSB (mV) | 27.4 | 28.8 | 26.5 |
| offset sigma, estimated (mV) | 2.87 | 2.98 | 2.78 |
| DAC current at full scale, MP5 included (uA) | 76.5 | 89.1 | 67.4 |

The step binds at fast_cold, where the unit runs at its highest gm/ID. Over the 40 mismatch samples of the signoff run, on the extracted block at tt, the untrimmed offset has a sigma of 2.66 mV against our estimate of 2.87 mV, and the measured LSB is 1.43 to 1.99 mV against 1.82 mV predicted without mismatch (benches note, Offset). On the schematic the same 40 seeds gave a sigma of 3.60 mV. In schematic conversion runs with the DAC at full scale (`signoff sim signoff/sbmixer.toml conversion --corner tt,slow_hot,fast_cold --schematic`), the supply is 1.284, 1.469 and 1.141 mA, within 0.6 % of the prediction, and the gain is 9.611, 8.543 and 10.473 dB, 0.01 to 0.02 dB under the block without the DAC.

## The sizer's block against the hand-sized block

This comparison is of both blocks without the trim DAC, as laid out before it. The figures with the DAC follow it (With the trim DAC).

| Part | Hand-sized | Sizer |
|---|---|---|
| M1, each of two halves | 30 fingers of 2 um, 0.25 um | 28 fingers of 2 um, 0.18 um |
| M2 and M3, each of four pieces | 5 fingers of 2 um, 0.13 um | 3 fingers of 2 um, 0.13 um |
| MP3 outputs | 2 | 2 |
| RLP and RLN | 2 by 3.3 um | 2 by 3.55 um |
| RT | 0.5 by 34 um | 0.5 by 39.7 um |
| RB1 | 0.5 by 38 um | 0.5 by 38 um |
| CRF | 51 um side | 45.3 um side |
| CLOP and CLON | 26 um side | 20.7 um side |
| CIF | 51 um side | 49.4 um side |
| C2P and C2N | 31 um side | 31.6 um side |
| R2P and R2N | 1 by 7.5 um | 1 by 7.3 um |
| area estimate, without the DAC | 15,987 um2 | 13,877 um2 |
| layout area, without the DAC | 15,975 um2 | 14,799 um2 |

Both layouts come from the present generator, so the areas are the bounding boxes that signoff measured. Extracted, the sizer's block draws 9 to 11 % less current than the hand-sized block and takes 7 % less area, for 0.18 to 0.36 dB less gain. The layout came out 6.6 % over the sizer's estimate of its area.

The figures of the sizer's block come from the sizer's output (predicted), from `signoff sim signoff/sbmixer.toml conversion --corner tt,slow_hot,fast_cold --schematic` (schematic) and from the conversion bench of `signoff run signoff/sbmixer.toml` (extracted). The hand-sized block's predicted and schematic figures are the mixer model note's. Its extracted figures come from `signoff run signoff/sbmixer.toml --only lvs,pex,spec` with the hand-written sizing copied to `build/sizing.json` and the netlist and GDS rebuilt from it.

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| sizer's block, predicted gain (dB) | 9.695 | 8.615 | 10.560 |
| sizer's block, schematic gain (dB) | 9.624 | 8.558 | 10.485 |
| sizer's block, extracted gain (dB) | 9.284 | 8.155 | 10.165 |
| hand-sized block, predicted gain (dB) | 9.753 | 8.541 | 10.730 |
| hand-sized block, schematic gain (dB) | 9.699 | 8.508 | 10.669 |
| hand-sized block, extracted gain (dB) | 9.555 | 8.333 | 10.528 |
| sizer's block, predicted supply (mA) | 1.204 | 1.377 | 1.067 |
| sizer's block, schematic supply (mA) | 1.209 | 1.381 | 1.075 |
| sizer's block, extracted supply (mA) | 1.238 | 1.409 | 1.106 |
| hand-sized block, predicted supply (mA) | 1.322 | 1.529 | 1.162 |
| hand-sized block, schematic supply (mA) | 1.330 | 1.536 | 1.173 |
| hand-sized block, extracted supply (mA) | 1.371 | 1.575 | 1.215 |
| sizer's block, predicted LO feedthrough (dBc) | -46.2 | -44.7 | -47.2 |
| sizer's block, schematic LO feedthrough (dBc) | -45.8 | -44.4 | -46.8 |
| sizer's block, extracted LO feedthrough (dBc) | -40.2 | -38.7 | -41.2 |
| hand-sized block, extracted LO feedthrough (dBc) | -40.4 | -38.7 | -41.6 |

The supply figures are the block's, without a DAC. On the sizer's block the model lands within 0.08 dB and 0.7 % of the schematic. The extracted wiring costs 0.32 to 0.40 dB of gain on the sizer's block and 0.14 to 0.17 dB on the hand-sized block, so our gain margin of 1 dB covers both. Both extracted blocks draw 2.0 to 3.6 % more current than their schematics (Extraction, below), and the current_prediction row stands at 3.5 % at the most on the sizer's block and 4.5 % on the hand-sized block, far inside its limit. The LO feedthrough estimate sits 0.3 to 0.4 dB under the schematic, and the extracted wiring adds about 6 dB. Our margin for it was 5 dB, from the hand-sized block, and is now 6 dB. The chosen design is the same under both, and the stretch row is met by 8.7 dB.

In the signoff run the sizer's block meets every row that the hand-sized block met, with DRC, LVS and extraction clean and the four planted faults caught. The planted fault transconductor_quartered, M1 at a quarter of its sized width in the cell template and the layout, takes the sizer's block down to -0.70 dB at slow_hot and fails conversion_gain.

### With the trim DAC

With the DAC drawn, the sizer's block is 17,168 um2 against its estimate of 16,244 um2. The conversion bench runs with the code at full scale, so the supply carries the DAC's whole current. The extracted figures come from the signoff run of `.ci/run` on a clean clone, and the schematic ones from `signoff sim signoff/sbmixer.toml conversion --corner tt,slow_hot,fast_cold --schematic`.

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| predicted gain (dB) | 9.695 | 8.615 | 10.560 |
| schematic gain (dB) | 9.611 | 8.543 | 10.473 |
| extracted gain (dB) | 9.361 | 8.226 | 10.239 |
| predicted supply (mA) | 1.281 | 1.466 | 1.135 |
| schematic supply (mA) | 1.284 | 1.469 | 1.141 |
| extracted supply (mA) | 1.325 | 1.509 | 1.182 |
| extracted LO feedthrough (dBc) | -40.9 | -39.3 | -41.9 |

gain_prediction stands at 0.32 to 0.39 dB and current_prediction at 2.9 to 4.0 %. The layout with the DAC loses 0.23 to 0.32 dB of gain in extraction, against 0.32 to 0.40 dB before it. We have not traced the difference.

### Crossing corners

The sizer judges the specification's three corners only. We ran the conversion and startup benches once on the extracted sizer's block at the crossing corners of `signoff/crossing.toml`, with `signoff sim signoff/crossing.toml conversion startup --corner slow_cold,fast_hot,slow_hot_high_r,fast_cold_low_r`. Every conversion row is met there.

| Corner | Gain (dB) | Supply (mA) | LO feedthrough (dBc) | gain_error_db | settling_pct | bias_ratio |
|---|---|---|---|---|---|---|
| slow_cold | 8.81 | 1.078 | -40.7 | 0.28 | 0.014 | 1.000 |
| fast_hot | 9.35 | 1.473 | -39.0 | 0.72 | 0.019 | 1.000 |
| slow_hot_high_r | 8.46 | 1.150 | -39.6 | 0.58 | 0.022 | 1.000 |
| fast_cold_low_r | 10.05 | 1.379 | -40.4 | 0.27 | 0.018 | 1.000 |

The prediction is furthest from the extracted gain at fast_hot, 0.72 dB, against 0.46 dB at the specification's corners. As with the hand-sized block, the startup post script refuses these corners because the sizing carries reference currents for the specification's corners only, so bias_ratio is read from the deck's own output.

## Compression point against the bench

The compression bench measures the input P1dB and both headrooms at each corner (benches note, Compression). The extracted figures come from `signoff sim signoff/sbmixer.toml compression --corner tt,slow_hot,fast_cold --samples 0`, and the schematic ones from the same command with `--schematic`.

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| sizer's P1dB estimate (dBm) | -11.70 | -10.65 | -11.78 |
| bench P1dB, schematic (dBm) | -10.80 | -10.86 | -10.98 |
| bench P1dB, extracted (dBm) | -11.44 | -11.67 | -11.51 |
| extracted less estimate (dB) | +0.26 | -1.02 | +0.27 |
| sizer's M1 headroom (mV) | 155 | 114 | 174 |
| bench M1 headroom, extracted (mV) | 27 | -12 | 46 |
| sizer's switch headroom (mV) | 56 | 70 | 60 |
| bench switch headroom, extracted (mV) | -111 | -64 | -131 |

The estimate lands within 0.3 dB of the extracted block at tt and fast_cold and is 1.0 dB high at slow_hot. The least figure of the three corners, -11.67 dBm at slow_hot, is 3.3 dB above the specification's -15 dBm, so there our margin of 3 dB covered the difference. The bench has not run at ff and 85 C, which the specification's range includes.

The headroom estimates are far off. The sizer solves the pair at each LO phase as if the tail node were at rest, with M1's gate at its bias. In the bench the tail node swings at twice the LO frequency, and M1's VDS - VDSAT runs from 39 to 451 mV over the window at -15 dBm on the schematic at tt. Each switch is in triode at the LO peak that falls at the trough of its own side's IF, and at slow_hot M1 is too, for part of each LO period. Both of our headroom targets of 50 mV are therefore missed on the bench by up to 181 mV, though at these corners the compression point meets its row with room. The item is on the pending list. A sizer that is to hold the headroom needs the tail node's swing, from a transient of the pair or a fit to the bench.

## Extraction

We traced the sizer's block's loss from schematic to extracted netlist net by net. Each run was the conversion bench at tt, through `signoff sim --schematic` on a copy of the extracted netlist with one net's wiring capacitance removed or its wiring resistance shorted, or on a copy of the schematic with lumped wiring of the extracted size added. The scripts of these runs are not kept in the repository.

| Wiring | Extracted size | Gain it costs at tt |
|---|---|---|
| capacitance on M1's gate net G1 | 94 fF | 0.24 to 0.27 dB |
| capacitance on the LO gate nets GP and GN | 53 and 49 fF | 0.24 dB |
| resistance from CRF to M1's gates | 38 ohm | 0.10 to 0.14 dB |
| resistance on the tail node | 3.5 ohm to the nearer switch row, 22 ohm to the farther | 0.05 to 0.16 dB |
| capacitance on the tail node | 37 fF | 0.07 dB at most |
| resistance of each load's own VDD feed | 22 ohm | 0.31 dB gained |

- The gate wiring of M1 and of the switches costs most. The hand-sized block carries a little more wiring, but on larger gates and larger coupling capacitors, so it loses less.
- Each load's own VDD feed adds to the load and gives gain back.
- MB's sources sit 35 ohm above M1's sources, which raises M1's current by about 2 %. This is most of the extracted current's rise on both blocks.
- The sizer sizes CRF and CLOP against the gate alone. The switch gate of the sizer's block is 30 fF at tt, so counting 51 fF of wiring would raise CLOP's capacitance roughly 2.7 times and CRF's 1.4 times, about 4,300 um2 more on this design's area estimate, more than the area target leaves it. Shorter gate wiring in the generator is the better mend, and we have not made it.

## Run time

The sizer runs no ngspice. The tables it reads are built once by `make tables` and `make passives`, and signoff verifies the sizing with one conversion run per corner of the specification. Its time goes to a few million gm/ID lookups inside the brentq solutions of the bias, the tail node and the pair under the LO. Each lookup blends only the grid points around its query (the gm/ID tables note, The lookup), and gives the same value to the last bit as the blend of whole planes that it replaced, so `build/sizing.json` and the candidates file are unchanged apart from `sizer_seconds`.

We timed `python -m tool size --out OUT --candidates CANDIDATES --jobs N` with `/usr/bin/time` on this machine, beside other simulations (load average 12 to 15 on 8 cores).

| Commit | Processes | Wall time | CPU time (user) |
|---|---|---|---|
| bf6756f, whole planes | 2 | 349 s | 387 s |
| b2cc725 | 2 | 54 s | 71 s |
| b2cc725 | 8 | 55 s | 81 s |

All three judged 581 designs and chose the same one.

## Left out

- The noise estimate counts M1's channel noise with a factor of 1 and the loads. It leaves out the switches, which add most while both conduct. The noise target is ours, so the sizer holds the sizer's block to the hand-sized block's figure by the same estimate.
- The input P1dB estimate leaves out the mixer's own third-order terms. Our margin of 3 dB stands for them. The compression bench measures the point at tt, slow_hot and fast_cold (Compression point against the bench). For the chosen design, M1's own compression does not reach 1 dB within the gate swing that the tables cover, so the sizer takes the table's edge as a lower bound there, and the swing at the IF trough sets the estimate at every corner.
- The offset estimate counts the loads and the switches' VT, and leaves out the switches' current factor, M1 and the extracted layout's own offset. Our allowance of 1.5 mV stands for the last (Trim DAC).
- The sizer judges the specification's corners only. The crossing corners were run once on the extracted block (Crossing corners, above).
- The core's area factor comes from one layout, of the hand-sized block, and the DAC's from one, of the sizer's block. The DAC's row spans the block under the loads, so its factor is about 26.
- The search for the load runs the pair at 16 phases. Only designs judged at 64 phases are chosen or reported.
