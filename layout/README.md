# sbmixer layout

We draw sbmixer from the kit's SG13_dev PCells and our own wiring. Every device size comes from `build/sizing.json`, so the same generator follows the sizer as it changes. The schematic that LVS holds the layout to is `build/cells/sbmixer.spice`, rendered from the same sizing.

## Floorplan

From the bottom of the block upwards:

- A device band holds the core on the centre line, the reference PMOS on the left and the reference NMOS on the right.
- A routing channel of Metal3 tracks, one per net, runs across the block. Every pin reaches its track on a Metal4 line from below or from above.
- The lower capacitor row holds CLOP, C2P, C2N and CLON. C2P and C2N share their grounded bottom plate on the centre line, so the lines that come down from the upper row run under a shield.
- The upper row holds CRF and CIF side by side, with RB1 and RLOP in a column on the left and RLON, RT and RS on the right.
- A closed ring of ptap tiles, tied to VSS, encloses everything. The PMOS sit in one NWell inside a ring of ntap tiles tied to VDD.

The core has two rows of switch pieces, ABBA over BAAB with A being M2 and B being M3. A dummy finger sits at both ends of each row, with its gate, source and drain tied to VSS so that LVS drops it. M1's halves sit beside row A, mirrored about the centre line, and their sources drop straight onto the guard ring. RLP and R2P lie across above the rows and RLN and R2N mirror them.

The capacitor rows set the block's width. The core grows with M1's fingers and the switch pieces, so the generator first lays the device band out on a scratch block and widens the whole block, on both sides of the centre line, where the PMOS or NMOS group would come nearer than 1 um to the core or the ring.

## Channel

Most pins stand where their device terminal is: the small devices' strips and gates, the core's links, the load and pole resistor heads, the column resistor ends and the IF landings. Two kinds of pins slide instead, since any place along their strap or plate does.

- M1's G1 pin may stand on any gate of the half and its VSS pin on any source strip. G1 starts over the middle of the half and VSS 1.2 um from it towards the centre line.
- Each capacitor's two bottom-plate tabs start at set spots and may move by up to a quarter of the plate.

The router places a sliding pin at its first place, nearest the start, whose Metal4 line passes no line of another net and keeps 0.24 um from other nets' metal. Where every place passes some line, it takes the first that still leaves the tracks an order. Mirrored pins move together, so both halves keep the same wiring.

The tracks are then ordered so that wherever a line from above passes a line from below, the upper net's track lies above the lower net's. Pins of one net that come nearer than 0.5 um share one via on their track, with the Metal4 between their lines filled. A track whose pins all lie together is lengthened to the minimum Metal3 area.

## Ports

Ports are labelled in the top cell on the text purpose (datatype 25) of the metal they sit on, which both the kit's LVS deck and Magic read.

| Port | Layer | Place |
|---|---|---|
| VDD | Metal3 | VDD track, on the centre line |
| VSS | Metal1 | guard ring, on the centre line below M1 |
| RF | TopMetal1 | CRF top plate |
| LOP, LON | TopMetal1 | CLOP and CLON top plates |
| IFP, IFN | Metal3 | IFP and IFN tracks |

## Flow

`make gds` runs three steps.

1. `layout/capture.py` runs in KLayout, draws each PCell variant that the sizing needs and writes its bounding box, layer boxes and terminals to `build/layout/pcells.json`.
2. `layout/sbmixer.py` runs in the venv. It turns the captured variants into laygo2 templates (`layout/templates.py`), places and routes the block on a 10 nm placement grid with channel tracks on the kit's Metal3 pitch, and writes `build/layout/sbmixer.json`.
3. `layout/export.py` runs in KLayout and writes `build/gds/sbmixer.gds` with the real PCells and our wiring.

The generator refuses a sizing it cannot draw with a message, and writes nothing. It stops on

- switch pieces other than four each, or fingers too short for three straps,
- fixed pins of two nets whose lines overlap from the same side, or a track order with a cycle,
- a sliding pin that finds no free place,
- a PCell capture that lacks a variant of the sizing.

To try another sizing, we capture and generate it in a folder of its own, with the sizing's path in `SIZING` and the capture's in `PCELLS` for `layout/capture.py`, and the same paths in `--sizing` and `--pcells` for `layout/sbmixer.py`.

## Kit details we work around

- Abutted ptap1 and ntap1 tiles break Cnt.b, since the PCell puts contacts 70 nm from the tile's end. We leave 100 nm between tiles and close the ring with our own Activ under them.
- ntap1 draws nBuLay, so its tiles are 1 um wide (NBL.a).
- The kit's nmos and pmos draw no gate contact. We join the gates with our own poly bar, contacts and Metal1 strap.
- A lone via pad is under the minimum Metal2 and Metal3 area, so every inner pad of a via stack is lengthened.
- MIM top plates are inset from the MIM edge by an amount that depends on the size. C2P and C2N move apart where their top plates would come nearer than 1.64 um.

## Checks

`tests/test_layout.py` reads the GDS back and checks the common-centroid order with shorted dummies at the row ends, the mirror pairs (M1's halves, RLP and RLN, R2P and R2N, CLOP and CLON, C2P and C2N) and the closed guard ring with its VSS label. Each check also runs on a broken copy, which must fail. Further cases drive the channel router on a block of via templates alone, without the kit. The sign-off is `signoff run signoff/sbmixer.toml --only drc,lvs,pex` after `make netlist gds`.
