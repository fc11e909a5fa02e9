# toko-mixsize

toko-mixsize sizes CMOS active downconversion mixers on IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim). We prove it on one block, `sbmixer`, a single-balanced mixer with a 5-bit offset trim, which the tool sizes, laygo2 lays out and the sign-off command judges. The specification is `signoff/sbmixer.limits.toml`, a copy of the locked limits.

## Status

The block's core is built: transconductor, switching pair, loads, both IF poles, RF and LO coupling, gate bias and the constant-gm reference with its start-up. The sizer chooses its sizes from the specification, our targets and the gm/ID and passives tables, through the mixer model (the sizer note). The gm/ID tables of sg13_lv_nmos and sg13_lv_pmos and a table of rppd and cap_cmim are built from source (the gm/ID tables note, the passives note). The mixer model predicts gain and supply current at every corner, and the conversion bench holds it to the extracted block (the mixer model note). The trim DAC, a 5-bit sign-magnitude current DAC on the loads, is sized by the sizer and laid out with the block. The offset bench trims each mismatch sample with a search that the deck runs in one transient, and `make mc` runs it on 300 samples and the conversion bench on 40 (the benches note, Offset). The compression bench steps the RF level in one transient through the levels that bracket the 1 dB compression point and gives the headroom of M1 and the switches, and the intermod bench drives two tones for the third-order intercept (the benches note, Compression and Intermodulation). Our layout rule check holds the block's guard ring, LU.b, wide-metal spacing and antennas on every landing (the layout note, Rule check). The block is handed over with an xschem symbol, a LEF abstract written from its GDS and a Verilog-A model with the trim code, which the model bench holds to the extracted block at tt (the views note). `signoff/pending` lists everything that is not built or not met, with its reason and best figure.

## Commands

| Command | Does |
|---|---|
| `make` | creates `.venv` with the pinned packages, builds the gm/ID and passives tables, sizes the block, renders the netlists, builds the GDS and the views |
| `python -m tool size` | sizes sbmixer into `build/sizing.json` and prints each target's margin and the targets that bind (`make sizing`) |
| `make tables` | builds the gm/ID tables into `build/gmid/` (`python -m tool tables`) |
| `python -m tool lookup` | answers a gm/ID or bias-point query from the tables, for example `python -m tool lookup sg13_lv_nmos tt 27 --l 0.25 --gmid 10 --vds 0.6` |
| `make passives` | builds the rppd and cap_cmim table into `build/passives/` (`python -m tool passives`) |
| `python -m tool predict` | predicts the gain and supply current of `build/sizing.json` at every corner, with the model's terms, for example `python -m tool predict --corner slow_hot` |
| `make gmid-plot` | redraws `doc/gmid.png` from the tables |
| `make test` | `make`, then pytest on every core (`TEST_CORES`), then `signoff run signoff/sbmixer.toml`, then prints `signoff/pending` |
| `make mc` | runs the offset bench on 300 mismatch samples at tt and the conversion bench on the first 40 of them, names each sample that misses trimmed_offset or trim_coverage, and prints the least gain (`MC_SAMPLES`, `MC_GAIN_SAMPLES`, `MC_CORES`, `MC_VIEW`) |
| `python -m tool coverage-check` | runs the offset bench on the schematic at tt without mismatch and fails where the trim coverage is below the specification's limit (the switch_halved fault's command) |
| `make rules` | extracts the block with signoff and runs our layout rule check on it: guard ring, LU.b, wide-metal spacing and the kit's antenna deck (the layout note, Rule check) |
| `make operating-point` | prints the schematic operating points of the built block, without and with the LO |
| `make views` | builds the symbol, the LEF and the compiled Verilog-A model into `build/views/`; `make views-update` copies the symbol and the LEF into `views/` |

`.ci/run` runs `make test` on a clean clone.

## Tools the project needs

- `signoff`, the machine's sign-off command. It judges DRC, LVS, extraction and every row of the specification on the extracted netlist. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is on the pending list.
- ngspice with the OSDI models of the kit, KLayout (the application, for the kit's PCells), Magic and Netgen (used by `signoff`), xschem (the symbol's test), OpenVAF (the Verilog-A model), GNU patch (the tests' planted bugs), and the ihp-sg13g2 kit under `$PDK_ROOT`.
- Python 3.11 and the packages pinned in `pyproject.toml` (jinja2, numpy, scipy, pandas, laygo2, klayout, matplotlib, spicelib, pytest, pytest-xdist and what they import). All are served by PyPI.
- `PDK_ROOT` pointing at the folder that holds ihp-sg13g2. `.ci/run` sets it to `/opt/pdk` when it is unset.

## Layout of the repository

| Path | Holds |
|---|---|
| `tool/` | gm/ID and passives tables and their lookups, the mixer model and prediction, the sizer and our targets, netlist rendering |
| `cells/` | jinja2 SPICE templates rendered from the sizing: the cell, and the copies of M1, M2 and M3 for the compression bench |
| `layout/` | PCell capture, laygo2 templates and grids, the block's generator, GDS export, our layout rule check |
| `benches/` | ngspice decks and their post scripts |
| `views/` | hand-over views: the xschem symbol and the LEF with their generators, the Verilog-A model, and their make rules |
| `signoff/` | configuration, locked limits copy, pending list |
| `doc/` | sizer note, hand sizing note, gm/ID tables note and plot, passives note, mixer model note, benches note, views note, design review table |
| `tests/` | pytest tests, `cases/` (own inputs, the hand-written sizing, fault patches and the rule check's layouts), `fixtures/` |
