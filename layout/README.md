# sbmixer layout

We draw sbmixer from the kit's SG13_dev PCells and our own wiring. Every device size comes from `build/sizing.json`, so the same generator follows the sizer as it changes. The schematic that LVS holds the layout to is `build/cells/sbmixer.spice`, rendered from the same sizing.

## Floorplan

From the bottom of the block upwards:

- A device band holds the core on the centre line, the reference PMOS on the left and the reference NMOS on the right.
- The trim DAC stands on the centre line above the band, under the DP and DN trunks.
- A routing channel of Metal3 tracks, one per net, runs across the block. Every pin reaches its track on a Metal4 line from below or from above.
- The lower capacitor row holds CLOP, C2P, C2N and CLON, with a gap on the centre line for the DP and DN trunks.
- The upper row holds CRF and CIF side by side, with RB1 and RLOP in a column on the left and RLON, RT and RS on the right. CIF reaches left of the centre line until its top plate lies over the DP trunk. The VSS ends of RT and RS rise straight to the guard ring on Metal1.
- A closed ring of ptap tiles, tied to VSS, encloses everything. The PMOS sit in one NWell inside a ring of ntap tiles tied to VDD.

The core has two rows of switch pieces, ABBA over BAAB with A being M2 and B being M3. A dummy finger sits at both ends of each row, with its gate, source and drain tied to VSS so that LVS drops it. M1's halves sit beside row A, mirrored about the centre line, and their sources drop straight onto the guard ring. RLP and R2P lie across above the rows and RLN and R2N mirror them.

The capacitor rows set the block's width. The core grows with M1's fingers and the switch pieces, so the generator first lays the device band out on a scratch block and widens the whole block, on both sides of the centre line, where the PMOS or NMOS group would come nearer than 1 um to the core or the ring.

RLP and RLN lie across the two halves of the core, so long loads over small switches would meet on the centre line. There the gap between the middle switch pieces grows until each load keeps 0.5 um from the centre line.

The core's sides are its widest parts. These are M1's halves, or under a small M1 the pole resistors, whose IF heads bring pins down to the channel. The NMOS group starts 1.5 um right of the core, so its pins keep clear of the IFN pin.

## Trim DAC

The DAC's halves mirror each other about the centre line, as M1's halves do. From the bottom up it has three rows.

- The sink row holds the unit sinks of MD0 to MD3 and the diode units of MDB, all of one size. Each bit's units and the diode's split equally between the halves, spread evenly over each half from the centre outwards. The lone unit of MD0 sits on the centre line. An odd diode takes its last unit under MD0, on MD0's gate bar. A shorted dummy, tied to VSS as in the core, closes each end of the row.
- The switch row holds the bit switches. Each stands over a sink of its bit with its source strip on the sink's drain strip, so that one Metal1 line joins both to the bit's Metal2 line S0 to S3. MW0 stands on the centre line.
- MSP stands under the DP trunk and MSN under the DN trunk, just above the loads. Each drain rises through a via stack straight into its trunk, and each source drops to the SUM line on Metal3. The pair takes the first place from the trunk's middle whose drain pads keep clear of the load heads' VDD lines.

The gates of the sinks and diode units join on one Metal1 line under the sink row. VSS runs on Metal2 through the middle of the sink row, SUM through the middle of the switch row, and D0 to D3 on Metal2 above it. VSS, DB and D0 to D3 reach the channel from mirrored pins on both halves, and D4 and D4B from the gates of MSP and MSN. MP5 and MIP join the PMOS group and MIN the NMOS group.

A ptap tile between MSP and MSN ties the substrate to VSS, since the DAC's top lies over 20 um from the guard ring (LU.b).

## Drains and CIF

CIF's impedance at the LO frequency is under 10 ohm per side, so the wiring from the switch drains to CIF must stay well below that. Every layer change carries an array of cuts, and the path runs straight up from the core to CIF.

- Each drain strip has two Via1 rows. The DP and DN straps run the whole row on Metal2 and on a wider Metal3 band, joined by two rows of Via2. With equal switch pieces, row B swaps the two straps, so each drain lies once beside the GP strap and once beside the GN strap. Both gate straps run the whole row for the same reason.
- DP takes the left half of the core on Metal4 and Metal5 and DN the right half. Via3 rows join each half to its own bands, and a full Via4 array joins its two layers.
- From there a Metal5 trunk per net climbs between C2P and C2N. TopMetal1 doubles it from the core to the lower row, and a Metal4 twin doubles it beside the capacitors. DN runs into CIF's bottom plate. DP stops under it and rises through five rows of TopVia1 to a tab of CIF's top plate.
- The load heads drop into the trunks through cut arrays on every layer. A Metal1 bridge joins each R2 head to its load head, so R2 taps DP and DN at the foot of the trunk.

Extracted with Magic, every switch drain terminal lies under 10 ohm from CIF's plate, and the load and R2 ends under 8 ohm.

DP and DN are kept alike in capacitance as well.

- CIF's bottom plate is DN and faces the substrate over its whole area, while the top plate does not. A DP plane on Metal1 under the lower part of CIF takes the same capacitance to VSS. Metal1 lies far under the plate, so the plane adds little between DP and DN. `BALANCE` sets its height.
- G1 comes down from CRF in the gap between CLOP and C2P, away from the trunks. A VSS line on Metal5 and TopMetal1 between CRF and CIF keeps CIF's plates from G1 and RF.
- Channel tracks that reach under one trunk are drawn under both.

## RF input

G1 carries the RF signal from CRF to M1's gates, and its resistance costs gain. It leaves CRF's bottom plate through a Via4 array, comes down the gap between CLOP and C2P on a 0.8 um Metal4 line, and its channel track has a 0.6 um Metal2 line under it, joined by a row of Via2. Extracted, CRF's plate lies 54 to 58 ohm from the two M1 halves.

## Shields

The LO feedthrough at the IF outputs comes mostly from the LO nets reaching IFP and IFN directly, since a coupling from GP to IFP and its mirror from GN to IFN add up in the differential output. We keep the IF nets behind VSS.

- In the channel, a full-width VSS track stands wherever an IFP or IFN track would meet the track of another net.
- TopMetal1 VSS lines run between the capacitor rows and down the gaps between CLOP and C2P and between C2N and CLON, above the IF landings. They drop to the bottom plates of C2P and C2N through TopVia1. The row gap is at least 3.2 um. It grows, as do the gaps beside the side shields and between CRF and CIF, wherever a shield would come nearer than 1.64 um to a top plate.
- Under a small CIF the row shield ends before the side shield on the IFN side, so it is drawn on to meet it and leaves no notch.

## Channel

Most pins stand where their device terminal is: the small devices' strips and gates, the core's links, the load and pole resistor heads, the column resistor ends and the IF landings. Two kinds of pins slide instead, since any place along their strap or plate does.

- M1's G1 pin may stand on any gate of the half and its VSS pin on any source strip. G1 starts over the middle of the half and VSS 1.2 um from it towards the centre line.
- Each of CLOP's, CLON's, C2P's and C2N's two bottom-plate tabs starts at a set spot and may move by up to a quarter of the plate.

The router places a sliding pin at its first place, nearest the start, whose Metal4 line passes no line of another net and keeps 0.24 um from other nets' metal. Where every place passes some line, it takes the first that still leaves the tracks an order. Mirrored pins move together, so both halves keep the same wiring.

The right column's lines come down past the IFN landing beside C2N. Where one would come within 0.46 um of the landing, the column moves out until all clear it. RT and RS reach VSS through the ring, which keeps their VSS ends out of the channel. Under a large core the NMOS group stands below the right column, and VSS lines from both sides there would close a cycle in the track order.

The tracks are then ordered so that wherever a line from above passes a line from below, the upper net's track lies above the lower net's. Pins of one net that come nearer than 0.5 um share one via on their track, with the Metal4 between their lines filled. A track whose pins all lie together is lengthened to the minimum Metal3 area. The IF tracks get their VSS shield tracks after the order is set, so the shields change no crossing.

## Ports

Ports are labelled in the top cell on the text purpose (datatype 25) of the metal they sit on, which both the kit's LVS deck and Magic read.

| Port | Layer | Place |
|---|---|---|
| VDD | Metal3 | VDD track, on the centre line |
| VSS | Metal1 | guard ring, on the centre line below M1 |
| RF | TopMetal1 | CRF top plate |
| LOP, LON | TopMetal1 | CLOP and CLON top plates |
| IFP, IFN | Metal3 | IFP and IFN tracks |
| D0 to D4 | Metal3 | D0 to D4 tracks |

## Flow

`make gds` runs three steps.

1. `layout/capture.py` runs in KLayout, draws each PCell variant that the sizing needs and writes its bounding box, layer boxes and terminals to `build/layout/pcells.json`.
2. `layout/sbmixer.py` runs in the venv. It turns the captured variants into laygo2 templates (`layout/templates.py`), places and routes the block on a 10 nm placement grid with channel tracks on the kit's Metal3 pitch, and writes `build/layout/sbmixer.json`.
3. `layout/export.py` runs in KLayout and writes `build/gds/sbmixer.gds` with the real PCells and our wiring.

The generator refuses a sizing it cannot draw with a message, and writes nothing. It stops on

- switch pieces other than four each, or fingers too short for three straps,
- DAC units or bit switches of more than one size, a bit switch count unlike its bit's, or more than one bit with an odd count,
- no place under the trunks that keeps the sign switches' drains clear of the passing lines,
- fixed pins of two nets whose lines overlap from the same side, or a track order with a cycle,
- a sliding pin that finds no free place,
- a shield or the DP landing that would come nearer than 1.64 um to a top plate, or a cut array with no room,
- a PCell capture that lacks a variant of the sizing.

To try another sizing, we capture and generate it in a folder of its own, with the sizing's path in `SIZING` and the capture's in `PCELLS` for `layout/capture.py`, and the same paths in `--sizing` and `--pcells` for `layout/sbmixer.py`.

## Kit details we work around

- Abutted ptap1 and ntap1 tiles break Cnt.b, since the PCell puts contacts 70 nm from the tile's end. We leave 100 nm between tiles and close the ring with our own Activ under them.
- ntap1 draws nBuLay, so its tiles are 1 um wide (NBL.a).
- The kit's nmos and pmos draw no gate contact. We join the gates with our own poly bar, contacts and Metal1 strap.
- A lone via pad is under the minimum Metal2 and Metal3 area, so every inner pad of a via stack is lengthened.
- MIM top plates are inset from the MIM edge by an amount that depends on the size, from 560 nm down to an overhang of 60 nm over sides of 20 to 60 um. C2P and C2N move apart where their top plates would come nearer than 1.64 um, and so do the capacitors on either side of a shield.
- We draw our own cut arrays. Via1 to Via4 stand on a 0.48 um pitch, which meets the array spacing of V1.b1 to V4.b1 in both directions, with 50 nm of metal around the array. Rows of two or three cuts along a strap use the plain 0.41 um pitch. TopVia1 stands on a 0.84 um pitch with 0.42 um of metal around.
- The kit's PCell library writes a file of a fixed name to the temporary folder on loading and deletes it after, so two KLayout runs at once would race on it. Each KLayout script of the flow runs with its own `TMPDIR` under `build/tmp`.
- The channel router's free places shift with the block's width. A trunk 4.2 um wide leaves CLOP's tabs no place, so the trunks are 3.4 um wide.

## Rule check

Extraction cannot see the guard ring, since LVS takes the ptap tiles as wires, and the kit's deck checks LU.b only as a pass or fail. So `layout/rules.py`, a KLayout Python script of ours, measures the ring, LU.b and the wide-metal spacing on the flattened block and runs the kit's antenna deck, which signoff leaves out. It prints each figure as `name = number`. `make rules` runs it on the block after signoff has extracted it. In the sign-off it is the bench `rules`, and rows of our configuration hold every figure.

- **Guard ring.** A substrate tie is Activ in pSD outside NWell that holds a contact under Metal1. The ring is the tie with a hole whose outline encloses the most, and it must lie on the Metal1 that carries the VSS label. `guard_ring_breaks` is 0 when the ring is closed. Without a closed ring, each tie on the outline of the ties' bounding box counts as one opening, and there is at least one. `guard_ring_outside_um2` is the area of Activ, GatPoly, MIM and rppd bodies (PolyRes) outside the ring's outline.
- **LU.b.** `lu_b_um` is the greatest distance from N+ Activ outside NWell to a substrate tie. The check samples each N+ box on a 0.1 um grid and refines the eight farthest points with scipy, since the farthest point may lie halfway between two ties.
- **Wide-metal spacing.** The check opens each metal by half a rule's width to find the lines wider than it, and measures the space from them to the layer's metal wherever the parallel run passes the rule's. It prints the violations of each rule (`m1_e_violations` and so on) and the least space beside a wide line on each layer under its 1 um rule, looked for up to 2 um away (10 um on TopMetal2).
- **Antennas.** The kit's antenna deck runs in batch on one thread, and `antenna_violations` counts the items in its report. The deck reports a gate once for each layer at which its cumulative ratio is over the limit.

| Rule (SG13G2 layout rules) | Layer | Line wider than | Parallel run over | Least space |
|---|---|---|---|---|
| M1.e (5.16) | Metal1 | 0.3 um | 1 um | 0.22 um |
| M2.e to M5.e (5.17) | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| M1.f to M5.f (5.16, 5.17) | Metal1 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR (5.25) | TopMetal2 | 5 um | 50 um | 5 um |

The check measures the space between two wide lines as well as beside one. The kit's deck, run on a layout of two Metal2 lines at 0.23 um with a 1.1 um run, reports M2.e when one line is 0.40 um wide and the other 0.20 um, and nothing when both are 0.40 um wide.

Before it measures, the check compares the layout's gate area, Activ under GatPoly, with the total of w times l over the transistors of the netlist that signoff extracted, and stops where they differ by more than 1 %. So its figures are those of the layout under sign-off, and signoff takes only the figures of a command that reads the extracted netlist.

It ends non-zero with no figures where the GDS is missing or unreadable or has no cell sbmixer, where no VSS label lies on Metal1 or the closed ring is not on the labelled Metal1, where N+ Activ lies outside NWell in a layout with no substrate tie, and where the antenna deck cannot be found, fails or writes no report.

### Figures of the block

| Figure | Block | Row's limit |
|---|---|---|
| guard_ring_breaks | 0 | 0 |
| guard_ring_outside_um2 | 0 | 0 |
| lu_b_um | 18.02 | 20 |
| violations of each wide-line rule | 0 | 0 |
| least space beside a wide line | Metal1 0.94, Metal2 0.24, Metal3 0.24, Metal4 0.285, Metal5 0.30 um, no wide TopMetal2 | |
| antenna_violations | 0 | 0 |

These are the figures of the rules bench in the CI run on 3c51888. The farthest N+ Activ from a tie lies at (34.73, 19.02) um, 18.02 um above the ring's lower side, in the outermost bit switch of the DAC's left half.

The antenna deck found no gate over its limits, so nothing was mended. The gates nearest the limit are those of the LO switches. Each LO net carries the 481 um2 Metal5 bottom plate of CLOP or CLON against 3.12 um2 of gate in four switch pieces, a ratio of 154 from the plate alone, and the deck's cumulative ratio on them reaches 163 at Metal5 against 200 without a diode (Ant.b). We read these ratios from a run of the kit's deck on the block of 3c51888 with the Ant.b and Ant.e ratios set to 1 in a copy of its rule values, which reports every gate with its ratios. A larger CLOP or smaller switch pieces would cross Ant.b, and the rules bench would then fail.

### Planted fault

The guard_ring_removed fault draws the ring without its ptap tiles, Activ and pSD, and keeps its Metal1, so M1's sources, the VSS ends of RT and RS and the VSS label stay joined. The fault's entry holds it to the guard_ring_breaks row, which read 1 at every corner in the CI run on 3c51888. On a copy of 3c51888 with the patch applied, `signoff run signoff/sbmixer.toml --only drc,lvs` passed LVS and failed DRC on LU.b alone, at 27 places, and our check gave 460.7 um2 of devices outside the ring and `lu_b_um` at 51.46.

## Checks

`tests/test_layout.py` reads the GDS back and checks the common-centroid order with shorted dummies at the row ends, the mirror pairs (M1's halves, RLP and RLN, R2P and R2N, CLOP and CLON, C2P and C2N) and, through the rule check, the closed guard ring with its VSS label. It checks that the DAC holds every unit, switch and end dummy, that its transistors mirror about the centre line, and that D0 to D4 are labelled on metal in the top cell. Each check also runs on a broken copy, which must fail. Cases for a small M1 capture the kit's PCells for a sizing of their own and check that the NMOS group keeps clear of R2N. Cases at corners of the sizer's ranges do the same and check that the loads keep apart, that TopMetal1 keeps its space and leaves no notch, that the right column's lines clear the IFN landing and that RT and RS reach the ring. Further cases drive the channel router on a block of via templates alone, without the kit, including the shield tracks around quiet nets and the tracks drawn across the trunks. `tests/test_rules.py` holds the rule check to small layouts that `tests/cases/rules_layouts.py` draws, each with the figure worked out from its drawn distances, within 1 nm: a closed ring, one with a 0.1 um gap, a transistor, a MIM and an rppd body each just outside it, two rings in both orders, N+ at 19.9 and 20.1 um from a tie, diagonally from it and halfway between two, and each wide-line rule just past and at its space, with the wide line on either side, two wide lines, a line of just the rule's width and runs of 0.9 and 1.0 um. A missing GDS, one without the cell or the VSS label, and a failing antenna deck must end the check non-zero. The sign-off is `signoff run signoff/sbmixer.toml --only drc,lvs,pex` after `make netlist gds`.
