# gm/ID tables

The tables hold the operating-point values of sg13_lv_nmos and sg13_lv_pmos over a grid of bias and channel length, at each process corner and temperature of the kit's MOS corner library. The sizer, the mixer model and the prediction read them through one lookup in `tool/gmid.py`. They are built from source by `make tables` into `build/gmid/` and are not committed.

## The table device

Each table device has ten fingers of 2 um (W = 20 um), the finger width of every transistor in the layout (hand sizing note, The circuit). The finger width matters. At the same bias a single 60 um finger carries 2.4 times the current per um of ten 2 um fingers.

The number of fingers matters less, but it is not free. PSP gives each device a fixed part of its overlap capacitance, about 0.4 fF on each of cgsol and cgdol for an NMOS of 0.25 um at tt, so the input capacitance per um falls as the device widens. At M1's bias it reads:

| Device, 2 um fingers | Input capacitance (fF/um) | Against the table device |
|---|---|---|
| 1 finger, 2 um | 2.413 | +17.4 % |
| 5 fingers, 10 um (a switch piece) | 2.094 | +1.9 % |
| 10 fingers, 20 um (the table device) | 2.054 | |
| 30 fingers, 60 um (an M1 half) | 2.028 | -1.3 % |

These are single ngspice operating points at VGS = 0.468 V and VDS = 0.317 V, tt, 27 C. A model that needs the capacitance of a one-finger device should add the fixed part rather than scale the table.

## The grid

| Axis | Values |
|---|---|
| process corner | tt, ff and ss (mos_tt, mos_ff and mos_ss of cornerMOSlv.lib) |
| temperature | -20, 27 and 85 C |
| L | 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3 and 5 um |
| VGS | 0 to 1.2 V in steps of 10 mV |
| VDS | 0 to 1.2 V in steps of 25 mV |
| VSB | 0 to 0.7 V in steps of 0.1 V |

The switching pair's source, the tail node T, sits at 0.27 to 0.32 V at DC (hand sizing note, Operating points) and follows the LO peaks up to about 0.53 V, and the trim DAC's switches will sit on their unit sinks, so the grid runs VSB to 0.7 V. The PMOS is swept with its terminals mirrored, and all its voltages are magnitudes. PSP reports its current and capacitances as positive numbers already.

| Saved | Unit | Meaning |
|---|---|---|
| ids | A/um | drain current |
| gm, gds, gmb | S/um | transconductances and output conductance |
| vth | V | threshold at the bias point |
| vdss | V | PSP's drain saturation voltage, not the overdrive |
| cgg, cgs, cgd | F/um | intrinsic gate capacitances |
| cgsol, cgdol | F/um | gate overlaps, which cgg leaves out |
| cjs, cjd | F/um | source and drain junctions |

## Building

`make tables` runs `python -m tool tables`. It renders `tool/gmid.spice.j2` once for each process corner and temperature, so nine decks in all. Each deck loads its corner's models once and holds one NMOS and one PMOS for each length on the same sweep sources. It sweeps VGS inside VDS in one nested DC analysis for each VSB. The nine runs go in parallel, each with one ngspice thread in a folder of its own under `build/gmid/runs/`.

spicelib reads the raw files. The builder checks that every vector is present, counts the points and checks the sweep order against the saved gate, drain and bulk voltages. It then writes one compressed file per device, corner and temperature, such as `build/gmid/sg13_lv_nmos_tt_27C.npz` (about 11 MB, single precision), and removes the raw files. A failed run, an ngspice error in its log or a raw file that fails a check stops the build with the run's name.

## The lookup

`gmid.load(device, process, temperature)` returns a table, and the table answers two kinds of query.

- `value(quantity, L, VGS, VDS, VSB)` gives one saved quantity at a bias point.
- `at_gmid(gm_id, L, VDS, VSB)` finds the VGS that gives that gm/ID and returns the figures below.

`python -m tool lookup` runs either query from the shell and prints the same figures. For an M1-like device at tt:

    python -m tool lookup sg13_lv_nmos tt 27 --l 0.25 --gmid 10 --vds 0.6

| Figure | Unit | At gm/ID = 10, L = 0.25 um, VDS = 0.6 V |
|---|---|---|
| vgs | V | 0.5007 |
| id_per_um | A/um | 1.610e-05 |
| overdrive | V | 0.1533 |
| vth | V | 0.3474 |
| vdss | V | 0.1807 |
| gds_id | 1/V | 0.470 |
| gmb_id | 1/V | 1.326 |
| cin_per_a | F/A | cgg + cgsol + cgdol over ID |
| cgd_per_a | F/A | cgd + cgdol over ID |
| cjs_per_a, cjd_per_a | F/A | junctions over ID |
| cin_per_um | F/um | cgg + cgsol + cgdol |
| ft | Hz | gm / (2 pi (cgg + cgsol + cgdol)), 11.4 GHz here |

The overdrive is VGS - VT with PSP's vth at the same bias. It is the overdrive of the square-law mixer in "Lecture 20: Two- & Three-port Mixers", Square-law mixer, where C2 = (1/2) mu Cox W/L = gm / (2 (VGS - VT)). vdss is kept in the table only as PSP's own figure.

The lookup interpolates linearly in VGS, VDS and VSB. Between two grid lengths it interpolates on log L, with currents and conductances taken as times L and the channel capacitances as over L, which follows their first-order dependence on L. A value query reads only the eight grid points around it at each of the two lengths, and blends them in the order of a blend of whole planes, so that it gives the same value to the last bit at a small part of the cost. `tests/test_gmid.py` holds the two equal at 300 points of each device. The gm/ID query takes, at each of the two neighbouring lengths, the branch of gm/ID along VGS above its greatest value, where gm/ID falls steadily. Between two lengths its range is therefore the narrower of the two.

The lookup refuses with a message, and the command with exit status 1:
- a kit other than ihp-sg13g2, a device, process corner or temperature that has no table (temperature is not interpolated),
- an L, VGS, VDS or VSB outside the grid, since it never extrapolates, and a gm/ID outside the branch,
- a table file that is missing, unreadable or truncated, lacks a quantity or holds another device.

## Checks against a second simulation

`tests/test_gmid.py` holds table figures against ngspice runs of the same device at the same bias, made apart from the tables: an operating point, AC runs at 1 MHz with the gate, the drain or the source driven, and DC steps of 5 mV for gds and the curvature of ID. The figures below are from those decks on the tables of `make tables`.

| Case | ID | gm | Input capacitance | Gate-drain capacitance | gds |
|---|---|---|---|---|---|
| NMOS, tt, 27 C, L = 0.25 um, grid point at VGS = 0.55 V, VDS = 0.6 V | 0.000 % | 0.000 % | 0.000 % | 0.000 % | -0.001 % |
| PMOS, ss, -20 C, L = 1 um, gm/ID = 12 at VDS = 0.41 V, VSB = 0.25 V | +0.47 % | +0.11 % | -0.17 % | +0.02 % | +0.53 % |
| NMOS, tt, 27 C, gm/ID = 10 at L = 0.3 um, between grid lengths | -1.74 % | -1.27 % | -0.42 % | | |

The junctions are held with the channel off (VGS = 0), where the bulk current of a driven drain or source is that junction's alone. The NMOS at tt, 27 C, L = 0.25 um, VDS = 0.6 V and VSB = 0.2 V reads -0.01 % in cjd and +0.06 % in cjs, and the PMOS at ff, 85 C, L = 1 um and VDS = 0.4 V reads -0.13 % and +0.15 %.

The test holds ID within 1 %, gm and gds within 2 % and the capacitances within 5 % on the grid. Between grid lengths it holds ID and gm within 3 %, and L = 0.3 um is the worst place, where the threshold moves fastest with L. The same query at L = 0.6, 1.25 and 4 um is off by -0.99, -0.40 and -0.17 % in ID.

The overdrive is held against the square law on a 5 um NMOS at tt, VGS = 0.62 V and VDS = 0.6 V. There C2 = gm / (2 (VGS - VT)) from the table and half the second derivative of the simulated drain current agree within 0.04 dB, while gm / (2 vdss) is 1.58 dB high. The test holds the first within 0.3 dB and the second beyond 1 dB, so vdss cannot stand in for the overdrive. The square law holds only in a band, and the mixer model should stay inside it.

| VGS (V) | VGS - VT (V) | vdss (V) | gm / (2 (VGS - VT)) against the curvature | gm / (2 vdss) against the curvature |
|---|---|---|---|---|
| 0.50 | 0.292 | 0.261 | -0.57 dB | +0.43 dB |
| 0.56 | 0.352 | 0.301 | -0.36 dB | +1.01 dB |
| 0.62 | 0.412 | 0.342 | -0.04 dB | +1.58 dB |
| 0.70 | 0.492 | 0.398 | +0.55 dB | +2.39 dB |

The threshold of the long NMOS is low in this kit. At tt, VGS = VDS = 0.6 V it falls from 0.45 V at 0.13 um to 0.35 V at 0.25 um and 0.21 V at 5 um. The PMOS falls from 0.42 V to 0.34 V over the same lengths.

As a check within the block, the table at M1's schematic operating point at tt (gm/ID = 12.1, L = 0.25 um, VDS = 0.317 V; hand sizing note, Operating points) gives 9.41 uA/um against 9.40 uA/um for the M1 half, gds/ID of 0.809 against 0.809 /V, and 2.055 fF/um of input capacitance against 2.033 fF/um.

## The plot

![gm/ID against ID/W](gmid.png)

gm/ID against current density for three lengths at the three process corners, 27 C, |VDS| = 0.6 V and VSB = 0. `make gmid-plot` draws it from the tables with `python -m tool plot-gmid`. At a given current density the corners differ little, so a sizing in gm/ID and current density carries across corners better than one in VGS.

## Build time

A benchmark of `python -m tool tables` into an empty folder on this 8-core machine, timed with `/usr/bin/time`:

| Jobs | Wall time | CPU time |
|---|---|---|
| 8, three runs | 32.6, 34.7 and 39.2 s | 146 to 176 s |
| 2 | 83.0 s | 151 s |

Each of the nine runs takes about 17 s on one core, so eight jobs take two rounds.
