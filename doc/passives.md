# Passives table

The mixer model and the sizer run no simulator, so they read the values of the kit's rppd resistors and cap_cmim capacitors from a table. The table holds, for each corner section of the kit and each temperature of the specification, the coefficients of a fit to ngspice runs of single devices. `make passives` builds it from source into `build/passives/passives.json` (`python -m tool passives`), and `tool/passives.py` reads it through one lookup. It is not committed.

## What is characterised

| Device | Kit corners | Sizes | Measurement |
|---|---|---|---|
| rppd, b = 0 | res_typ, res_bcs and res_wcs of cornerRES.lib | w of 0.5, 0.75, 1, 1.5, 2, 3, 4 and 5 um, each at l of 2, 4, 8, 16, 32 and 64 um | DC operating point with 10 mV across, substrate terminal at 0 V |
| cap_cmim | cap_typ, cap_bcs and cap_wcs of cornerCAP.lib | w and l each of 6, 12, 25, 50 and 75 um, so 25 sizes of which 5 are square | AC at 1 MHz, current of the driving source |

Every corner is run at -20, 27 and 85 C, the temperatures of the specification's corners, which gives 18 ngspice runs. Each run is one deck rendered from `tool/passives.spice.j2` with every size of its device on its own source, in a folder of its own under `build/passives/runs/`, such as `rppd_bcs_85C`. The runs go in parallel with one ngspice thread each. A build into an empty folder takes 0.35 to 0.39 s of wall time on this 8-core machine (three runs timed with `/usr/bin/time`), and 0.55 s with one job.

The 10 mV bias reads the small-signal resistance. At 0.2 V the rppd model moves by 3 ppm.

## The fits

For each rppd width we fit R = r_per_um * l + r_end over the six lengths by least squares. For cap_cmim we fit C = c_area * w * l + c_perimeter * 2 * (w + l) over the 25 sizes. The build fails if any simulated value differs from its fit by more than 1e-4 of itself, and the table keeps the worst difference of every run.

| Device | Worst residual over all runs | Bound |
|---|---|---|
| rppd | 1.0e-8 | 1e-4 |
| cap_cmim | 2.9e-11 | 1e-4 |

Both devices are linear in their sizes within ngspice's tolerance, and cap_cmim needs no constant term. At typ and 27 C the fit gives c_area = 1.500 fF/um2 and c_perimeter = 40.0 aF/um, the area and sidewall capacitance of the kit's cmim_core. The bcs and wcs sections scale the area term by 0.9 and 1.1 and leave the sidewall term alone. Temperature moves cap_cmim by under 0.03 % across our range.

The rppd model gives r_per_um = Rsh / (w + 0.012 um) and r_end = 70 ohm um / w at 27 C, with sheet resistances of 260, 234 and 286 ohm at typ, bcs and wcs. The end resistance is the same in all three sections and falls with temperature (tc1rc of -950 ppm/K), while the body rises (170 ppm/K). Between grid widths the lookup therefore interpolates 1/r_per_um and 1/r_end linearly in w, which is exact for this form. Interpolating the coefficients themselves would read 3.9 % high at 1.2 x 11 um.

## Our devices at the three corners

The sizes are those of the hand sizing note, The circuit. The corners are those of the specification.

| Corner | rppd run | cap_cmim run |
|---|---|---|
| tt, 27 C | rppd_typ_27C | cap_cmim_typ_27C |
| slow_hot, 85 C | rppd_bcs_85C | cap_cmim_wcs_85C |
| fast_cold, -20 C | rppd_wcs_-20C | cap_cmim_bcs_-20C |

| Device | Size (um) | tt | slow_hot | fast_cold | Hand sizing note, Operating points |
|---|---|---|---|---|---|
| RLP, RLN | 2 x 3.3 | 461.44 ohm | 421.17 ohm | 502.31 ohm | 461, 421 and 502 ohm |
| R2P, R2N | 1 x 7.5 | 1996.9 ohm | 1819.8 ohm | 2177.6 ohm | |
| RS | 1 x 15 | 3923.8 ohm | 3573.4 ohm | 4282.1 ohm | 3924, 3573 and 4282 ohm |
| RLOP, RLON | 0.5 x 19 | 9788.4 ohm | 8913.2 ohm | 10684 ohm | |
| RT | 0.5 x 34 | 17406 ohm | 15845 ohm | 19003 ohm | |
| RB1 | 0.5 x 38 | 19437 ohm | 17694 ohm | 21222 ohm | |
| CRF, CIF | 51 x 51 | 3.910 pF | 4.301 pF | 3.519 pF | 3.91, 4.30 and 3.52 pF |
| C2P, C2N | 31 x 31 | 1.446 pF | 1.591 pF | 1.302 pF | 1.45, 1.59 and 1.30 pF |
| CLOP, CLON | 26 x 26 | 1.018 pF | 1.120 pF | 0.917 pF | 1.02, 1.12 and 0.92 pF |

The note's figures are rounded, and the table agrees with every one of them within its rounding, the largest difference being -0.37 % on CLOP at fast_cold. `python -m tool passives --value rppd 2 3.3` prints one device at every corner section and temperature from the built table.

## The lookup

`passives.load()` returns the table, and the table answers `resistance(w_um, l_um, res, temperature)` in ohm and `capacitance(w_um, l_um, cap, temperature)` in farad, where res and cap are typ, bcs or wcs. It refuses with a PassivesError, and the command with exit status 1:
- a kit other than ihp-sg13g2, a corner other than typ, bcs and wcs, or a temperature other than -20, 27 and 85 C (temperature is not interpolated),
- an rppd outside 0.5 to 5 um in w or 2 to 64 um in l, or a cap_cmim outside 6 to 75 um in either side, since it never extrapolates,
- a table file that is missing, truncated or garbled, lacks a corner, a temperature or a coefficient, holds another kit, format or grid, or states a residual over the bound.

The build fails with no ngspice on PATH, with PDK_ROOT unset, with a kit library that lacks one of the six corner sections, with an ngspice error line or non-zero exit, and with a raw file that is missing, unreadable or lacks a vector.

## Checks

`tests/test_passives.py` reads the table that `make passives` built and holds it against the following.

| Check | Result | Held to |
|---|---|---|
| rppd 1.2 x 11 um against a second ngspice run driven by 1 uA, res_bcs at 85 C and res_wcs at -20 C | +1.4 and +1.3 ppm | 0.5 % |
| cap_cmim 40 x 33 um against a second run driven by an AC current at 10 MHz, cap_wcs at 85 C and cap_bcs at -20 C | under 0.1 ppm | 0.5 % |
| rppd 5 x 64 um at typ and 27 C against Rsh * l / w from the sheet resistance in cornerRES.lib, 3328 ohm | table 0.18 % higher | 1 % |
| cap_cmim 75 x 75 um at typ and 27 C against the area capacitance in cornerCAP.lib times w * l, 8.4375 pF | table 0.14 % higher | 1 % |
| the hand sizing note's figures above | within 0.37 % | 1 % |

The tests also take a size just past each edge of the range, which must fail, and the edges themselves, which must pass, and every refusal above. The fit checks run on made-up values moved off the line so that the worst residual is just under or just over the bound, with the worst point first or last.

## What is left out

- The rppd's capacitance to substrate. The model puts it on the third terminal, and ngspice gives 1.06 fF for RL, 2.27 fF for RS and 3.72 fF for RB1 at res_typ and 27 C (one AC run with the substrate terminal driven and both ends grounded). The build grounds that terminal and reads DC only.
- cap_cmim's 55 mOhm series resistance. It is inside the subcircuit and barely moves the 1 MHz reading, but it limits the Q of CIF to about 310 at 2.4 GHz.
- The plate capacitances of cap_cmim to substrate, which the kit leaves to extraction.
- The mismatch and statistical sections of both libraries, rppd with bends (b > 0), self-heating and the rppd's bias and substrate dependence.
