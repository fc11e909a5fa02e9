# toko-mixsize

toko-mixsize sizes CMOS active downconversion mixers on IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim). We prove it on one block, `sbmixer`, a single-balanced mixer with a 5-bit offset trim, which the tool sizes, laygo2 lays out and the sign-off command judges. The specification is `signoff/sbmixer.limits.toml`, a copy of the locked limits.

## Status

The block's core is built: transconductor, switching pair, loads, both IF poles, RF and LO coupling, gate bias and the constant-gm reference with its start-up. Its sizes come from a hand calculation (the hand sizing note) until the sizer exists, and the hand-written sizing stands in for the sizer's output. The trim DAC, the gm/ID tables, the model, the sizer and the other benches come later. `signoff/pending` lists everything that is not built or not met, with its reason and best figure.

## Commands

| Command | Does |
|---|---|
| `make` | creates `.venv` with the pinned packages, copies the sizing, renders the netlists and builds the GDS |
| `make test` | `make`, then pytest, then `signoff run signoff/sbmixer.toml`, then prints `signoff/pending` |
| `make operating-point` | prints the schematic operating points, without and with the LO, that the hand sizing note quotes |

`.ci/run` runs `make test` on a clean clone.

## Tools the project needs

- `signoff`, the machine's sign-off command. It judges DRC, LVS, extraction and every row of the specification on the extracted netlist. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is on the pending list.
- ngspice with the OSDI models of the kit, KLayout (the application, for the kit's PCells), Magic and Netgen (used by `signoff`), and the ihp-sg13g2 kit under `$PDK_ROOT`.
- Python 3.11 and the packages pinned in `pyproject.toml` (jinja2, numpy, laygo2, klayout, pytest and what laygo2 imports). All are served by PyPI.

## Layout of the repository

| Path | Holds |
|---|---|
| `tool/` | netlist rendering and the hand-written sizing |
| `cells/` | one jinja2 SPICE template per cell |
| `layout/` | PCell capture, laygo2 templates and grids, the block's generator, GDS export |
| `benches/` | ngspice decks and their post scripts |
| `views/` | hand-over views (none yet) |
| `signoff/` | configuration, locked limits copy, pending list |
| `doc/` | hand sizing note, benches note, design review table |
| `tests/` | pytest tests, `cases/` (own inputs and fault patches), `fixtures/` |
