import argparse
import json
import sys
from pathlib import Path

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Rect, Text

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import templates as kit  # noqa: E402
from tool.sizing import SizingError, load_sizing  # noqa: E402
from variants import SWITCHES, device_variant, dummy_variant, variants  # noqa: E402

CELL = "sbmixer"
PORTS = ("VDD", "VSS", "RF", "LOP", "LON", "IFP", "IFN", "D0", "D1", "D2", "D3", "D4")
# Text purpose that the kit's LVS deck and Magic read as net labels.
LABEL_DATATYPE = 25
LAYER_NUMBERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50,
                 "Metal5": 67, "TopMetal1": 126, "NWell": 31, "pSD": 14, "Via1": 19, "Via2": 29, "Via3": 49,
                 "Via4": 66, "TopVia1": 125}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
# Cut layer, cut size, pitch and the margin that both metals keep around the array (nm). The pitch keeps the
# array spacing of V1.b1 to V4.b1 in both directions.
CUTS = {"Metal1": ("Via1", 190, 480, 50), "Metal2": ("Via2", 190, 480, 50), "Metal3": ("Via3", 190, 480, 50),
        "Metal4": ("Via4", 190, 480, 50), "Metal5": ("TopVia1", 420, 840, 420)}

# RULES AND SPACINGS (nm)
CONTACT = 160
POLY_ENCLOSURE = 70
METAL1_ENDCAP = 50
GATE_BAR = 300
PIECE_GAP = 600
DEVICE_GAP = 600
BAND_GAP = 1000
TILE = 2000
RING = 1000
RING_MARGIN = 1000
RING_INSET = 80
TRACK = 420
TRACK_MIN = 600
# A single gate nearer than NARROW to a strip gets its pin GATE_REACH left of the device instead.
NARROW = 500
GATE_REACH = 700
CAP_GAP = 3400
# Column resistors sit 1.4 um apart, which keeps their SalBlock 0.42 um apart (Sal.b).
COLUMN_PITCH = 1400
COLUMN_START = 800
JOG = 700
RESISTOR_MARGIN = 1300
LEFT_COLUMN = ("RLOP", "RB1")
RIGHT_COLUMN = ("RLON", "RT", "RS")
COLUMN_NETS = {"RB1": ("BM", "G1"), "RLOP": ("VLO", "GP"), "RLON": ("VLO", "GN"), "RT": ("TR", "VSS"), "RS": ("SR", "VSS")}
# Column ends on these nets rise to the guard ring on Metal1 and take no line down to the channel.
RING_TIED = ("VSS",)
# The IF tracks lie between VSS shield tracks, away from the LO tracks.
QUIET = ("IFP", "IFN")
# The G1 track, which carries the RF signal across the block, has a Metal2 line this wide under it.
UNDERLAY = 600
CAP_NETS = {"G1", "GP", "GN", "VSS", "VLO", "BM", "TR", "SR", "IFP", "IFN"}
# The gap between the capacitor rows leaves room for a TopMetal1 shield 1.64 um from the top plates on both sides.
ROW_GAP = 3200
TOP_METAL_SPACE = 1640
MIM_ENCLOSURE = 600
# The TopMetal1 landing of C2P's top plate sits this far outside its bottom plate, in the gap to CLOP.
LANDING = 1200
IF_LANDING_Y = 3000
# The G1 line comes down this far from CLOP's edge, G1_HALF either side.
G1_INSET = 800
G1_HALF = 400
# A Metal4 line (200 nm) passing a via pad (290 nm) of another net needs 455 nm between centres.
PIN_CLEARANCE = 460
# Two via pads of one net on one track need 500 nm between centres, unless they are one pad.
PAD_CLEARANCE = 500
# Space kept between a sliding pin's metal and any other net's, the wide-line value of M3.e and M4.e.
METAL_SPACE = 240
SLIDE_STEP = 40
TAB_HALF = 850
TAB_MARGIN = 1000
PAD_HALF = 250
PAD_LONG = 380
HEAD_PITCH = 600
# Offsets of RLP's and R2P's placements from the core's first strip. They put R2P's drain head left of the GP link's
# Metal4 line and RLP's right of it.
LOAD_SETBACK = 300
POLE_SETBACK = 1810
# The load's drain pad reaches this far from the head's centre, outwards and towards the centre line.
LOAD_PAD = (1250, 2400)
# RLP and RLN keep this far from the centre line, 1 um apart.
LOAD_CENTRE = 500
# The bridge's cuts stop this far short of the load head and its pad, which keeps the via spacing to their cuts.
BRIDGE_END = 250
# Straps across the fingers are 200 nm wide on a 410 nm pitch; a via pad reaches 105 nm either side.
STRAP_PITCH = 410
PAD_EDGE = 105
STRAP_OFFSET = 330
STRAP_MIN = 600
# The lowest drain strap sits this far into the finger, which leaves a second via row 410 nm above it.
DRAIN_EDGE = 150
# A drain via pad keeps M2.b from the T strap: 100 + 105 + 210 nm between centres, rounded up.
DRAIN_CLEARANCE = 420
# DP and DN run from the core to CIF on Metal5 trunks, each TRUNK wide and TRUNK_GAP from the centre line.
TRUNK = 3400
TRUNK_GAP = 250
# C2P and C2N keep this much Metal5 space to the trunks, which keeps their top plates 2.2 um from the trunks.
TRUNK_SPACE = 1300
# The DP trunk stops short of CIF's bottom plate by METAL5_SPACE, and its TopVia1 rows climb to CIF's top plate.
METAL5_SPACE = 300
LANDING_ROWS = 5
WIDE_SPACE = 240
# The Metal4 twins of the trunks start this far below the lower capacitor row, above the channel.
TAB_CLEAR = 1000
SHIELD = 1000
TOP_METAL_WIDTH = 1640
# TopVia1 needs 0.42 um of TopMetal1 around it but only 0.1 um of Metal5, so the cut region reaches past the
# Metal5 line by the difference.
SHIELD_LIP = 320
# CIF's bottom plate is DN and sees the substrate over its whole area, while its top plate does not. A DP plane
# on Metal1 under this share of CIF's height takes the same capacitance to VSS, so DP and DN stay alike. Metal1 lies
# far below the plate, so the plane adds little to the capacitance between DP and DN.
BALANCE = 0.105
# The trim DAC's unit sinks stand DAC_GAP apart, and its Metal2 lines on LINE_PITCH, the first LINE_CLEAR above a row.
DAC_BITS = 4
DAC_GAP = 600
LINE_PITCH = 480
LINE_CLEAR = 500
# An odd diode unit sits under the centre sink with its gate bar on the sink row's: the gate contacts' height under
# the sink row (405 nm) plus the same above the unit's Activ (245 nm).
BELOW = 650
# The sink row's gate bar reaches this far under its Activ.
SINK_FOOT = 480


class LayoutError(Exception):
    pass


def snap(value, pitch=kit.PLACEMENT_PITCH):
    return int(round(value / pitch)) * pitch


def transformed(box, transform, xy):
    x0, y0, x1, y1 = box
    if transform == "R0":
        corners = [(x0, y0), (x1, y1)]
    elif transform == "MY":
        corners = [(-x0, y0), (-x1, y1)]
    elif transform == "MX":
        corners = [(x0, -y0), (x1, -y1)]
    elif transform == "R90":
        corners = [(-y0, x0), (-y1, x1)]
    elif transform == "R180":
        corners = [(-x0, -y0), (-x1, -y1)]
    elif transform == "MXY":
        corners = [(y0, x0), (y1, x1)]
    else:
        raise LayoutError(f"unknown transform {transform}")
    xs = sorted(x + xy[0] for x, _ in corners)
    ys = sorted(y + xy[1] for _, y in corners)
    return [xs[0], ys[0], xs[1], ys[1]]


class Placed:
    """A laygo2 instance with its terminal and layer boxes in block coordinates."""

    def __init__(self, instance, template):
        self.instance = instance
        self.template = template

    @property
    def xy(self):
        return [int(v) for v in self.instance.xy]

    @property
    def transform(self):
        return self.instance.transform

    def box(self, local):
        return transformed(local, self.transform, self.xy)

    def terminal(self, name):
        return self.box(self.template.pins()[name].bbox.flatten().tolist())

    def layer(self, name):
        return [self.box(box) for box in self.template.layers.get(name, [])]

    def bbox(self):
        return self.box(self.template.bbox().flatten().tolist())

    def activ(self):
        found = self.layer("Activ")
        if not found:
            raise LayoutError(f"{self.instance.name} has no Activ")
        return found[0]


class Block:
    def __init__(self, templates):
        self.templates = templates
        self.grid = kit.placement_grid()
        self.routing = kit.routing_grids(self.templates)
        self.design = Design(name=CELL, libname="toko_mixsize")
        self.placed = {}
        self.groups = {}
        self.pins = []
        self.sliding = []
        self.nets = {}
        self.count = 0

    # PRIMITIVES
    def place(self, variant, name, x, y, transform="R0", group=None):
        if variant not in self.templates:
            raise LayoutError(f"the variant {variant} was not captured; run the capture step again")
        template = self.templates[variant]
        instance = template.generate(name=name, transform=transform)
        mn = self.grid.mn([snap(x), snap(y)])
        self.design.place(inst=instance, grid=self.grid, mn=mn)
        placed = Placed(instance, template)
        self.placed[name] = placed
        if group:
            self.groups.setdefault(group, []).append(name)
        return placed

    def rect(self, layer, box, net):
        x0, y0, x1, y1 = [int(v) for v in box]
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} rectangle {box} on {net}")
        shape = Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"], netname=net)
        self.design.append(shape)
        return shape

    def via(self, kind, x, y, net):
        self.count += 1
        name = f"{kind}_{self.count}"
        self.nets[name] = net
        return self.place(kind, name, x, y)

    def stack(self, x, y, bottom, top, net, across=False):
        self.draw(stack_parts(x, y, bottom, top, across), net)

    def draw(self, parts, net):
        """Draws parts, each ("via", kind, x, y) or ("rect", layer, box)."""
        for part in parts:
            if part[0] == "via":
                self.via(part[1], part[2], part[3], net)
            else:
                self.rect(part[1], part[2], net)

    def footprint(self, parts):
        """The metal boxes that parts would draw, as (layer, box)."""
        found = []
        for part in parts:
            if part[0] == "via":
                _, kind, x, y = part
                found += [(layer, [b[0] + x, b[1] + y, b[2] + x, b[3] + y])
                          for layer, boxes in self.templates[kind].layers.items() for b in boxes]
            else:
                found.append((part[1], part[2]))
        return found

    def label(self, layer, text, x, y):
        self.design.append(Text(xy=np.array([[int(x), int(y)], [int(x), int(y)]]), layer=[layer, "label"], text=text))

    def pin(self, net, x, y, side):
        """Asks for a Metal4 line from (x, y) to the net's channel track; side is where (x, y) lies, below or above."""
        self.pins.append({"net": net, "x": int(x), "y": int(y), "side": side})

    def slide(self, copies, choices):
        """Asks for pins that the channel router may place at any of the choices, best first.

        copies are (net, y, side, parts), where parts(x) gives the vias and rectangles that join the pin to Metal4 at x.
        Each choice holds one x for each copy, so that mirrored copies move together.
        """
        choices = [tuple(int(x) for x in xs) for xs in choices]
        if not choices:
            raise LayoutError(f"the {copies[0][0]} pin at y={copies[0][1]} has no place to choose from")
        self.sliding.append({"copies": [(net, int(y), side, parts) for net, y, side, parts in copies], "choices": choices})

    def pin_nets(self):
        return {p["net"] for p in self.pins} | {copy[0] for request in self.sliding for copy in request["copies"]}

    def metal(self, layer):
        """Boxes and nets of our wiring and vias on one layer."""
        found = []
        for rect in self.design.rects.values():
            if rect.layer[0] == layer:
                (x0, y0), (x1, y1) = np.sort(np.asarray(rect.xy), axis=0).tolist()
                found.append(([x0, y0, x1, y1], rect.netname))
        for name, net in self.nets.items():
            placed = self.placed[name]
            found += [(box, net) for box in placed.layer(layer)]
        return found

    # DEVICE WIRING
    def gate_bar(self, device, net, side="top", reach=None):
        """Joins all gates of a transistor by a poly bar with contacts and a Metal1 strap; returns the strap."""
        gates = [device.terminal(name) for name in device.template.pins() if name.startswith("g")]
        centres = [(g[0] + g[2]) // 2 for g in gates]
        if side == "top":
            y0 = max(g[3] for g in gates) - 10
            bar = [y0, y0 + GATE_BAR + 10]
        else:
            y1 = min(g[1] for g in gates) + 10
            bar = [y1 - GATE_BAR - 10, y1]
        cy0 = (bar[0] + bar[1]) // 2 - CONTACT // 2
        x0 = min(min(g[0] for g in gates), min(centres) - CONTACT // 2 - POLY_ENCLOSURE)
        x1 = max(max(g[2] for g in gates), max(centres) + CONTACT // 2 + POLY_ENCLOSURE)
        self.rect("GatPoly", [x0, bar[0], x1, bar[1]], net)
        for c in centres:
            self.rect("Cont", [c - CONTACT // 2, cy0, c + CONTACT // 2, cy0 + CONTACT], net)
        strap = [min(centres) - CONTACT // 2 - METAL1_ENDCAP, cy0, max(centres) + CONTACT // 2 + METAL1_ENDCAP, cy0 + CONTACT]
        if reach is not None:
            strap = [min(strap[0], reach - 145), strap[1], max(strap[2], reach + 145), strap[3]]
        if strap[2] - strap[0] < STRAP_MIN:
            grow = (STRAP_MIN - strap[2] + strap[0] + 1) // 2
            strap = [strap[0] - grow, strap[1], strap[2] + grow, strap[3]]
        self.rect("Metal1", strap, net)
        return strap, centres

    def strips(self, device):
        names = sorted((n for n in device.template.pins() if n.startswith("sd")), key=lambda n: int(n[2:]))
        return [device.terminal(n) for n in names]


def stack_parts(x, y, bottom, top, across=False):
    """Vias from one metal to another at (x, y); across lays the inner pads along x instead of along y."""
    order = METALS[:4]
    low, high = order.index(bottom), order.index(top)
    kinds = ["via12", "via23", "via34"]
    parts = [("via", kinds[level], x, y) for level in range(low, high)]
    # A via pad alone is under the minimum metal area (M2.d, M3.d), so each inner pad is lengthened.
    for level in range(low + 1, high):
        if across:
            parts.append(("rect", order[level], [x - PAD_LONG, y - 100, x + PAD_LONG, y + 100]))
        else:
            parts.append(("rect", order[level], [x - 145, y - PAD_HALF, x + 145, y + PAD_HALF]))
    return parts


def cut_array(block, bottom, box, net):
    """Fills box with cuts from the metal bottom to the one above, centred, as many as the margin leaves room for."""
    layer, size, pitch, margin = CUTS[bottom]
    x0, y0, x1, y1 = box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin
    columns, rows = (x1 - x0 - size) // pitch + 1, (y1 - y0 - size) // pitch + 1
    if columns < 1 or rows < 1:
        raise LayoutError(f"no {layer} cut fits in {box} on {net}")
    left = snap(x0 + (x1 - x0 - size - (columns - 1) * pitch) // 2, 5)
    low = snap(y0 + (y1 - y0 - size - (rows - 1) * pitch) // 2, 5)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, low + row * pitch
            block.rect(layer, [x, y, x + size, y + size], net)
    return columns * rows


def row_cuts(block, bottom, x0, x1, ys, net):
    """Cuts from the metal bottom upwards in rows at heights ys, along x0 to x1. Two or three rows may stand at the
    plain via spacing, since the wider array spacing holds only beyond three rows and three columns."""
    layer, size, pitch, margin = CUTS[bottom]
    if len(ys) > 3:
        raise LayoutError(f"{len(ys)} rows of {layer} need the array spacing")
    columns = (x1 - x0 - 2 * margin - size) // pitch + 1
    left = snap(x0 + (x1 - x0 - size - (columns - 1) * pitch) // 2, 5)
    for column in range(columns):
        for y in ys:
            x = left + column * pitch
            block.rect(layer, [x, y - size // 2, x + size, y + size // 2 + size % 2], net)


def plate_stack(block, box, bottom, top, net):
    """Metal on every layer from bottom to top over box, joined by full cut arrays."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        block.rect(METALS[level], box, net)
    for level in range(low, high):
        cut_array(block, METALS[level], box, net)


def shield_gap(least, room):
    """The gap between two capacitors, at least least, that leaves a TopMetal1 shield of TOP_METAL_WIDTH between
    their top plates with TOP_METAL_SPACE to both. room is what the plates' margins already give beyond those spaces."""
    needed = TOP_METAL_WIDTH - room
    return max(least, -(-needed // (2 * kit.PLACEMENT_PITCH)) * 2 * kit.PLACEMENT_PITCH)


def places(preferred, low, high):
    """Places from low to high on the sliding step, nearest to preferred first."""
    found = range(low + (preferred - low) % SLIDE_STEP, high + 1, SLIDE_STEP)
    return sorted(found, key=lambda x: abs(x - preferred))


def apart(a, b):
    """The gap between two boxes, the larger of the gaps along x and along y; negative when they overlap."""
    return max(a[0] - b[2], b[0] - a[2], a[1] - b[3], b[1] - a[3])


def centre(box):
    return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)


def along(head):
    """Via places along a turned resistor head: one in the middle, and two more where the head is long enough."""
    middle = (head[1] + head[3]) // 2
    if head[3] - head[1] < 3 * HEAD_PITCH:
        return [middle]
    return [middle - HEAD_PITCH, middle, middle + HEAD_PITCH]


# CORE: TRANSCONDUCTOR, SWITCHING QUAD AND LOADS
def load_origin(left, load):
    """Where RLP, turned a quarter, is placed for a core whose strips start at left."""
    return left + LOAD_SETBACK + load.layers["PolyRes"][0][3] + 610


def strap_lines(heights):
    """Heights of the T, DP and DN straps across the switch rows, measured from the bottom of Activ.

    Equal pieces take DP low, T in the middle and DN high, with DP and DN near the finger ends so that a second row
    of vias fits beside each (drain_rows). Unequal pieces take the shorter piece's drain low, T
    above it and the taller piece's drain at the top, each strap over its own strips.
    """
    short, tall = sorted(SWITCHES, key=lambda name: heights[name])
    low, high = heights[short], heights[tall]
    if low == high:
        edge = max(DRAIN_EDGE, snap(0.075 * low))
        lines = {"DP": edge, "T": snap(0.5 * low), "DN": low - edge}
    else:
        drain = {"M2": "DP", "M3": "DN"}
        lines = {drain[short]: snap(max(PAD_EDGE, 0.2 * low))}
        lines["T"] = lines[drain[short]] + STRAP_PITCH
        lines[drain[tall]] = max(lines["T"] + STRAP_PITCH, snap(0.825 * high))
    for net, y in lines.items():
        reach = {"T": min(low, heights["M1"]), "DP": heights["M2"], "DN": heights["M3"]}[net]
        # M1's source strap shares the height of the DP strap.
        if net == "DP":
            reach = min(reach, heights["M1"])
        if not PAD_EDGE <= y <= reach - PAD_EDGE:
            raise LayoutError(f"the {net} strap at {y} nm does not fit fingers of {reach} nm")
    if sorted(lines.values())[1] - sorted(lines.values())[0] < STRAP_PITCH or \
            sorted(lines.values())[2] - sorted(lines.values())[1] < STRAP_PITCH:
        raise LayoutError(f"switch fingers of {low} nm do not fit three straps {STRAP_PITCH} nm apart")
    return lines


def drain_rows(lines, heights):
    """Via rows on the DP and DN straps: the strap line, and a second row on the side away from T where it fits."""
    rows = {}
    for net, name in (("DP", "M2"), ("DN", "M3")):
        y = lines[net]
        second = y + STRAP_PITCH if y < lines["T"] else y - STRAP_PITCH
        fits = PAD_EDGE <= second <= heights[name] - PAD_EDGE and abs(second - lines["T"]) >= DRAIN_CLEARANCE
        rows[net] = sorted([y, second]) if fits else [y]
    return rows


def build_core(block, sizing, cx, y0):
    devices = sizing["devices"]
    for name in SWITCHES:
        if int(devices[name].get("count", 1)) != 4:
            raise LayoutError(f"{name} must come in 4 pieces for the common centroid, not {devices[name].get('count')}")
    if int(devices["M1"].get("count", 1)) != 2:
        raise LayoutError("M1 must come in two halves")
    variant = {name: device_variant(devices[name])[0] for name in ("M1", "M2", "M3", "RLP", "RLN", "R2P", "R2N")}
    dummy = dummy_variant(sizing)[0]
    t = block.templates
    heights = {name: t[variant[name]].layers["Activ"][0][3] for name in ("M1", "M2", "M3")}
    height = max(heights["M2"], heights["M3"])
    lines = strap_lines(heights)
    strap_y = {"top": heights["M2"] + STRAP_OFFSET, "bottom": -STRAP_OFFSET}

    # ROWS
    # Row A holds ABBA and row B holds BAAB, A being M2 and B being M3.
    rows = {"A": ["M2", "M3", "M3", "M2"], "B": ["M3", "M2", "M2", "M3"]}
    widths = [t[variant[name]].layers["Activ"][0][2] for name in rows["A"]]
    dummy_width = t[dummy].layers["Activ"][0][2]
    total = 2 * dummy_width + sum(widths) + 5 * PIECE_GAP
    left = snap(cx - total // 2)

    # CENTRE GAP
    # RLP and RLN lie across the two halves of the core from its first strip. Small switches under long loads would
    # bring them together on the centre line, so the gap between the middle pieces grows until each load keeps
    # LOAD_CENTRE from it.
    load = t[variant["RLP"]]
    first = min(snap(left + dummy_width + PIECE_GAP) + sum(t[variant[rows[row][0]]].pins()["sd0"].bbox[:, 0]) // 2
                for row in "AB")
    load_right = load_origin(first - 145, load) - load.bbox()[0][1]
    spread = max(0, int(np.ceil((load_right + LOAD_CENTRE - cx) / kit.PLACEMENT_PITCH))) * kit.PLACEMENT_PITCH
    centre_gap = PIECE_GAP + 2 * spread
    left -= spread
    row_pitch = height + 1200
    row_y = {"A": y0, "B": y0 + row_pitch}
    pieces = {"A": [], "B": []}
    dummies = {"A": [], "B": []}
    for row, order in rows.items():
        x = left
        dummies[row].append(block.place(dummy, f"MD{row}_0", x, row_y[row], group="dummy"))
        x += dummy_width + PIECE_GAP
        counters = {"M2": sum(1 for r in "AB" if r < row for n in rows[r] if n == "M2"),
                    "M3": sum(1 for r in "AB" if r < row for n in rows[r] if n == "M3")}
        for position, name in enumerate(order):
            index = counters[name]
            counters[name] += 1
            piece = block.place(variant[name], f"{name}_{index}", x, row_y[row], group=name)
            piece.role = name
            pieces[row].append(piece)
            x += t[variant[name]].layers["Activ"][0][2] + (centre_gap if position == 1 else PIECE_GAP)
        dummies[row].append(block.place(dummy, f"MD{row}_1", x, row_y[row], group="dummy"))

    # DRAIN STRAPS
    # Each drain strip takes a via on every drain row. The DP and DN straps run the whole row on Metal2 and again on
    # Metal3, joined by rows of Via2, so that the drain current spreads into many vias at every layer change.
    dl, dr = dummies["A"][0].activ(), dummies["A"][1].activ()
    x_gp = (dl[0] + dl[2]) // 2
    x_tl = x_gp - 480
    x_gn = (dr[0] + dr[2]) // 2
    x_tr = x_gn + 480
    drain = {"M2": "DP", "M3": "DN"}
    gate = {"M2": "GP", "M3": "GN"}
    gate_side = {"M2": "top", "M3": "bottom"}
    rows_of = drain_rows(lines, heights)
    # With equal pieces, row B swaps the DP and DN straps, so that each drain runs once beside the GP straps and once
    # beside the GN straps.
    swap = heights["M2"] == heights["M3"]
    xs_all = [(s[0] + s[2]) // 2 for row in "AB" for piece in pieces[row] for s in block.strips(piece)]
    span = [min(xs_all) - 145, max(xs_all) + 145]
    bands = {"DP": [], "DN": []}

    for row in "AB":
        base = row_y[row]
        rows = {"DP": rows_of["DN"], "DN": rows_of["DP"]} if swap and row == "B" else rows_of
        spans = {"T": []}
        for piece in pieces[row]:
            for index, strip in enumerate(block.strips(piece)):
                sx = (strip[0] + strip[2]) // 2
                if index % 2 == 0:
                    block.via("via12", sx, base + lines["T"], "T")
                    spans["T"].append(sx)
                    continue
                for y in rows[drain[piece.role]]:
                    block.via("via12", sx, base + y, drain[piece.role])
            strap, centres = block.gate_bar(piece, gate[piece.role], gate_side[piece.role])
            y = (strap[1] + strap[3]) // 2
            for c in centres:
                block.via("via12", c, y, gate[piece.role])
        for net in ("DP", "DN"):
            band = [span[0], base + rows[net][0] - 100, span[1], base + rows[net][-1] + 100]
            block.rect("Metal2", band, net)
            # On Metal3 the band widens up to the wide-metal space (M3.e) from the middle of the row, where T
            # runs on Metal2 alone.
            middle = base + lines["T"]
            if band[3] < middle:
                block.rect("Metal3", [band[0], band[1], band[2], max(band[3], middle - WIDE_SPACE // 2)], net)
            else:
                block.rect("Metal3", [band[0], min(band[1], middle + WIDE_SPACE // 2), band[2], band[3]], net)
            row_cuts(block, "Metal2", band[0], band[2], [base + y for y in rows[net]], net)
            bands[net].append((band, [base + y for y in rows[net]]))
        # Both gate straps run the whole row, so that every drain strap lies beside as much GP as GN.
        for net, link in (("GP", x_gp), ("GN", x_gn)):
            y = base + strap_y["top" if net == "GP" else "bottom"]
            block.rect("Metal2", [x_gp - 145, y - 100, x_gn + 145, y + 100], net)
            block.stack(link, y, "Metal2", "Metal4", net, across=True)
        y = base + lines["T"]
        block.rect("Metal2", [x_tl - 145, y - 100, x_tr + 145, y + 100], "T")
        block.stack(x_tl, y, "Metal2", "Metal4", "T", across=True)
        block.stack(x_tr, y, "Metal2", "Metal4", "T", across=True)
    for x, net in ((x_tl, "T"), (x_tr, "T")):
        block.rect("Metal4", [x - 100, row_y["A"] + lines["T"] - 100, x + 100, row_y["B"] + lines["T"] + 100], net)

    # DRAIN PLANES
    # DP takes the left half of the core on Metal4 and DN the right half, each joined to its own straps in both rows
    # and covered by its Metal5 trunk.
    bottom = min(band[1] for net in bands for band, _ in bands[net])
    top_band = max(band[3] for net in bands for band, _ in bands[net])
    halves = {"DP": [span[0], cx - TRUNK_GAP], "DN": [cx + TRUNK_GAP, span[1]]}
    for net, (lo, hi) in halves.items():
        plane = [lo, bottom, hi, top_band]
        block.rect("Metal4", plane, net)
        block.rect("Metal5", plane, net)
        cut_array(block, "Metal4", plane, net)
        for band, ys in bands[net]:
            row_cuts(block, "Metal3", max(lo, band[0]), min(hi, band[2]), ys, net)

    # DUMMIES
    # Each dummy's gate, source and drain are one net, tied to VSS, so that LVS drops it as a shorted dummy.
    for side in (0, 1):
        lower, upper = dummies["A"][side], dummies["B"][side]
        for device in (lower, upper):
            strap, _ = block.gate_bar(device, "VSS", "bottom")
            for strip in block.strips(device):
                block.rect("Metal1", [strip[0], strap[1], strip[2], strip[3]], "VSS")
            block.rect("Metal1", [min(s[0] for s in block.strips(device)), strap[1],
                                  max(s[2] for s in block.strips(device)), strap[3]], "VSS")
        upper_strap_bottom = row_y["B"] + strap_y["bottom"] - 80
        for strip in block.strips(lower):
            block.rect("Metal1", [strip[0], strip[3] - 10, strip[2], upper_strap_bottom + 10], "VSS")

    # TRANSCONDUCTOR HALVES
    # M1's halves sit in row A, mirrored about the centre line.
    m1 = t[variant["M1"]]
    strips_local = sorted(m1.pins()[n].bbox.flatten().tolist() for n in m1.pins() if n.startswith("sd"))
    last_source = strips_local[-1]
    # The last source strip sits 500 nm left of the left T link.
    m1_left_x = x_tl - 500 - (last_source[0] + last_source[2]) // 2
    m1_halves = [block.place(variant["M1"], "M1_0", m1_left_x, y0, group="M1"),
                 block.place(variant["M1"], "M1_1", 2 * cx - m1_left_x, y0, transform="MY", group="M1")]
    half_places = []
    for half in m1_halves:
        strips = block.strips(half)
        for index, strip in enumerate(strips):
            sx = (strip[0] + strip[2]) // 2
            net = "VSS" if index % 2 == 0 else "T"
            block.via("via12", sx, y0 + (lines["DP"] if net == "VSS" else lines["T"]), net)
        strap, centres = block.gate_bar(half, "G1", "top")
        g1_y = (strap[1] + strap[3]) // 2
        for c in centres:
            block.via("via12", c, g1_y, "G1")
        xs = [(s[0] + s[2]) // 2 for s in strips]
        block.rect("Metal2", [min(xs) - 145, y0 + lines["DP"] - 100, max(xs) + 145, y0 + lines["DP"] + 100], "VSS")
        block.rect("Metal2", [min(centres) - 145, g1_y - 100, max(centres) + 145, g1_y + 100], "G1")
        # Tie each row-A dummy to the nearest source strip of M1.
        near = min(strips[::2], key=lambda s: abs((s[0] + s[2]) // 2 - cx))
        dummy = dummies["A"][0] if near[0] < cx else dummies["A"][1]
        dstrap = [min(s[0] for s in block.strips(dummy)), y0 - 410, max(s[2] for s in block.strips(dummy)), y0 - 250]
        block.rect("Metal1", [near[0], y0 - 410, near[2], near[3]], "VSS")
        block.rect("Metal1", [min(near[0], dstrap[0]), y0 - 410, max(near[2], dstrap[2]), y0 - 250], "VSS")
        # M1's sources drop straight onto the guard ring, which carries the VSS port label below the core.
        for strip in strips[::2]:
            block.rect("Metal1", [strip[0], RING - RING_INSET - 10, strip[2], strip[1] + 10], "VSS")
        half_places.append((centres, xs[::2], g1_y))
    row_t = y0 + lines["T"]
    t_xs = []
    for half in m1_halves:
        t_xs += [(s[0] + s[2]) // 2 for i, s in enumerate(block.strips(half)) if i % 2 == 1]
    block.rect("Metal2", [min(t_xs) - 145, row_t - 100, max(t_xs) + 145, row_t + 100], "T")

    top = row_y["B"] + height + 600
    # Channel pins best over the middle of the half, VSS on the side towards the centre line. Any gate and any source
    # strip will do, so the router takes the nearest place that keeps clear of other nets, the same on both halves.
    centres, sources, g1_y = half_places[0]
    g1_x = centres[len(centres) // 2]
    for net, y, xs, preferred in (("G1", g1_y, centres, g1_x), ("VSS", y0 + lines["DP"], sources, g1_x + 1200)):
        copy = (net, y, "below", lambda x, y=y: stack_parts(x, y, "Metal2", "Metal4"))
        block.slide([copy, copy], [(x, 2 * cx - x) for x in sorted(xs, key=lambda x: abs(x - preferred))])

    # LOADS
    # RLP lies across above the left half of the core, turned a quarter, and RLN mirrors it. The turned PCell has
    # its first head on the right, so the drain end is the second head, which drops into the DP trunk through cut
    # arrays on every layer.
    base = top + 1000
    load = t[variant["RLP"]]
    x_load = load_origin(span[0], load)
    placed_loads = [block.place(variant["RLP"], "RLP", x_load, base + 200, transform="R90", group="loads"),
                    block.place(variant["RLN"], "RLN", 2 * cx - x_load, base + 200, transform="MXY", group="loads")]
    pads, heads = {}, {}
    for placed, dnet, sign in zip(placed_loads, ("DP", "DN"), (1, -1)):
        head = placed.terminal("plus")
        for hy in along(head):
            hx = (head[0] + head[2]) // 2
            block.stack(hx, hy, "Metal1", "Metal4", "VDD", across=True)
            block.pin("VDD", hx, hy, "below")
        head = placed.terminal("minus")
        cut_array(block, "Metal1", head, dnet)
        hx = (head[0] + head[2]) // 2
        pad = sorted([hx - sign * LOAD_PAD[0], hx + sign * LOAD_PAD[1]])
        pad = [pad[0], head[1], pad[1], head[3]]
        plate_stack(block, pad, "Metal2", "Metal5", dnet)
        pads[dnet] = pad
        heads[dnet] = head

    # SECOND POLE RESISTORS
    # R2P lies across over M1's half, left of the core, with its IFP end outward; R2N mirrors it. A Metal1 bridge
    # joins its drain head to the load's, and the bridge drops into the load's pad through its own cuts.
    x_pole = span[0] - POLE_SETBACK
    y_pole = base + 200 + (load.layers["PolyRes"][0][2] - t[variant["R2P"]].layers["PolyRes"][0][2]) // 2
    poles = [block.place(variant["R2P"], "R2P", x_pole, y_pole, transform="R90", group="poles"),
             block.place(variant["R2N"], "R2N", 2 * cx - x_pole, y_pole, transform="MXY", group="poles")]
    for placed, dnet, out in zip(poles, ("DP", "DN"), ("IFP", "IFN")):
        hx, hy = centre(placed.terminal("minus"))
        block.stack(hx, hy, "Metal1", "Metal4", out)
        block.pin(out, hx, hy, "below")
        head = placed.terminal("plus")
        load_head = heads[dnet]
        if head[2] < load_head[0]:
            bridge = [head[0], head[1], load_head[0] + 10, head[3]]
            cuts = [head[0], head[1], load_head[0] - BRIDGE_END, head[3]]
        else:
            bridge = [load_head[2] - 10, head[1], head[2], head[3]]
            cuts = [load_head[2] + BRIDGE_END, head[1], head[2], head[3]]
        block.rect("Metal1", bridge, dnet)
        cut_array(block, "Metal1", cuts, dnet)
        load_pad = pads[dnet]
        if head[2] < load_pad[0]:
            pad = [head[0] - 100, head[1], load_pad[0] + 10, head[3]]
            cuts = [pad[0], pad[1], load_pad[0] - BRIDGE_END, pad[3]]
        else:
            pad = [load_pad[2] - 10, head[1], head[2] + 100, head[3]]
            cuts = [load_pad[2] + BRIDGE_END, pad[1], pad[2], pad[3]]
        block.rect("Metal2", pad, dnet)
        block.rect("Metal3", pad, dnet)
        cut_array(block, "Metal2", cuts, dnet)
    for x, net in ((x_gp, "GP"), (x_gn, "GN")):
        block.pin(net, x, row_y["A"] + strap_y["top" if net == "GP" else "bottom"], "below")
    trunk_top = max(max(p.bbox()[3] for p in placed_loads), max(p.bbox()[3] for p in poles))
    for net, (lo, hi) in halves.items():
        block.rect("Metal5", [min(lo, pads[net][0]), top_band - 10, max(hi, pads[net][2]), trunk_top], net)
    # The core's sides are set by its widest parts. Under a small M1 the pole resistors reach furthest, and the
    # IF pins on their heads come down where the NMOS group's pins would otherwise stand.
    parts = m1_halves + placed_loads + poles + [p for row in "AB" for p in pieces[row] + dummies[row]]
    return {"bottom": bottom, "left": min(p.bbox()[0] for p in parts), "right": max(p.bbox()[2] for p in parts),
            "trunk_top": trunk_top, "trunk_reach": cx - min(halves["DP"][0], pads["DP"][0], poles[0].bbox()[2])}


# SMALL DEVICES
def small_device(block, variant, name, x, y, nets, group):
    """Places one transistor and brings each terminal up to the channel on Metal4. nets: {"s", "d", "g"}."""
    device = block.place(variant, name, x, y, group=group)
    strips = block.strips(device)
    xs = [(s[0] + s[2]) // 2 for s in strips]
    height = device.activ()[3] - device.activ()[1]
    gates = [device.terminal(n) for n in device.template.pins() if n.startswith("g")]
    gate_x = [(g[0] + g[2]) // 2 for g in gates]
    if min(abs(g - s) for g in gate_x for s in xs) < NARROW:
        reach = device.activ()[0] - GATE_REACH
    else:
        reach = None
    strap, centres = block.gate_bar(device, nets["g"], "top", reach)
    gy = (strap[1] + strap[3]) // 2
    gx = reach if reach is not None else centres[0]
    block.stack(gx, gy, "Metal1", "Metal4", nets["g"])
    block.pin(nets["g"], gx, gy, "below")
    sy = device.activ()[1] + height // 2
    for index, sx in enumerate(xs):
        net = nets["s"] if index % 2 == 0 else nets["d"]
        block.stack(sx, sy, "Metal1", "Metal4", net)
        block.pin(net, sx, sy, "below")
    return device, strap


def tile_ring(block, variant, box, net, prefix, implant=None):
    """A closed ring of tap tiles on the even-micron box (x0, y0, x1, y1), 1 um wide.

    The kit's tiles put contacts 70 nm from their ends, so abutted tiles break Cnt.b. We leave 100 nm between
    tiles and close the ring with our own Activ (and implant) under them.
    """
    x0, y0, x1, y1 = box
    if (x1 - x0) % TILE or (y1 - y0) % TILE:
        raise LayoutError(f"the {prefix} ring box {box} is not a whole number of tiles")
    length = block.templates[variant].layers["Activ"][0][3]
    space = (TILE - length) // 2
    if space < 50:
        raise LayoutError(f"the {variant} tile is {length} nm long; it needs 100 nm to the next one")
    count = 0
    for y in range(y0, y1, TILE):
        for x in (x0, x1 - RING):
            block.place(variant, f"{prefix}_{count}", x, y + space, group=prefix)
            count += 1
    for x in range(x0 + RING, x1 - RING, TILE):
        for y in (y0, y1 - RING):
            block.place(variant, f"{prefix}_{count}", x + space + length, y, transform="R90", group=prefix)
            count += 1
    sides = [[x0, y0, x0 + RING, y1], [x1 - RING, y0, x1, y1], [x0, y0, x1, y0 + RING], [x0, y1 - RING, x1, y1]]
    for side in sides:
        block.rect("Activ", side, net)
        if implant:
            block.rect(implant, [side[0] - 30, side[1] - 30, side[2] + 30, side[3] + 30], net)
    for side in sides:
        block.rect("Metal1", [side[0] + RING_INSET, side[1] + RING_INSET, side[2] - RING_INSET, side[3] - RING_INSET], net)


def even_micron(value, up=True):
    return (int(np.ceil(value / TILE)) if up else int(np.floor(value / TILE))) * TILE


def build_pmos(block, sizing, x0, y0):
    """The PMOS of the reference, in one NWell with an ntap ring tied to VDD. Returns the ring box."""
    devices = sizing["devices"]
    plan = [("MP1", {"s": "VDD", "d": "NB", "g": "PB"}), ("MP2", {"s": "VDD", "d": "PB", "g": "PB"}),
            ("MP3", {"s": "VDD", "d": "BM", "g": "PB"}), ("MP4", {"s": "VDD", "d": "VLO", "g": "PB"}),
            ("MSU1", {"s": "VDD", "d": "X", "g": "VSS"}), ("MP5", {"s": "VDD", "d": "DB", "g": "PB"}),
            ("MIP", {"s": "VDD", "d": "D4B", "g": "D4"})]
    inner = RING + 1200
    x = x0 + inner + GATE_REACH
    y = y0 + inner + 400
    tops = []
    for name, nets in plan:
        variant = device_variant(devices[name])[0]
        for index in range(int(devices[name].get("count", 1))):
            label = f"{name}_{index}" if int(devices[name].get("count", 1)) > 1 else name
            device, strap = small_device(block, variant, label, x, y, nets, "pmos")
            tops.append(strap[3])
            x = device.activ()[2] + DEVICE_GAP + GATE_REACH
    x1 = even_micron(x - GATE_REACH + inner - x0) + x0
    y1 = even_micron(max(tops) + 1000 + RING - y0) + y0
    tile = [n for n in block.templates if n.startswith("ntap")][0]
    tile_ring(block, tile, [x0, y0, x1, y1], "VDD", "ntap")
    block.rect("NWell", [x0 - 240, y0 - 240, x1 + 240, y1 + 240], "VDD")
    vx = x0 + RING + 500
    block.stack(vx, y1 - RING // 2, "Metal1", "Metal4", "VDD")
    block.pin("VDD", vx, y1 - RING // 2, "below")
    return [x0, y0, x1, y1]


def build_nmos(block, sizing, x0, y0):
    devices = sizing["devices"]
    plan = [("MN1", {"s": "VSS", "d": "NB", "g": "NB"}), ("MN2", {"s": "SR", "d": "PB", "g": "NB"}),
            ("MSU2", {"s": "VSS", "d": "X", "g": "NB"}), ("MSU3", {"s": "VSS", "d": "PB", "g": "X"}),
            ("MB", {"s": "VSS", "d": "BM", "g": "BM"}), ("MR", {"s": "TR", "d": "VLO", "g": "VLO"}),
            ("MIN", {"s": "VSS", "d": "D4B", "g": "D4"})]
    x = x0 + GATE_REACH
    right, top = x0, y0
    for name, nets in plan:
        variant = device_variant(devices[name])[0]
        count = int(devices[name].get("count", 1))
        for index in range(count):
            label = f"{name}_{index}" if count > 1 else name
            device, strap = small_device(block, variant, label, x, y0, nets, "nmos")
            x = device.activ()[2] + DEVICE_GAP + GATE_REACH
            right, top = device.activ()[2], max(top, strap[3])
    return [x0, y0, right, top]


def build_band(block, sizing, cx):
    """The core on the centre line cx, the PMOS group left of it and the NMOS group right of it."""
    band_y = RING + RING_MARGIN + 600
    core = build_core(block, sizing, cx, band_y + 500)
    pmos_box = build_pmos(block, sizing, even_micron(RING + RING_MARGIN), even_micron(band_y - 600, up=False))
    nmos_box = build_nmos(block, sizing, core["right"] + 1500, band_y + 500)
    return core, pmos_box, nmos_box


# TRIM DAC
def spread(kinds, slots):
    """Names for the slots of one half from the centre outwards, each kind's units spread evenly over the half.

    kinds: [(name, units)]. Each unit wants the middle of its share of the slots, and ties keep the order of kinds.
    """
    wanted = [((index + 0.5) * slots / units, order, name)
              for order, (name, units) in enumerate(kinds) for index in range(units)]
    return [name for _, _, name in sorted(wanted)]


def dac_plan(devices):
    """The unit sinks and diode units of one half from the centre outwards, the centre sink and the unit under it.

    Each bit's units and the diode's split equally between the halves. A bit with an odd count puts its last unit on
    the centre line, and an odd diode puts its last unit under that one.
    """
    sinks = [f"MD{bit}" for bit in range(DAC_BITS)]
    counts = {name: int(devices[name].get("count", 1)) for name in sinks + ["MDB"]}
    odd = [name for name in sinks if counts[name] % 2]
    if len(odd) > 1:
        raise LayoutError(f"the DAC bits {', '.join(odd)} all have odd counts; one unit fits on the centre line")
    middle = odd[0] if odd else None
    below = "MDB" if counts["MDB"] % 2 else None
    kinds = [(name, counts[name] // 2) for name in list(reversed(sinks)) + ["MDB"] if counts[name] // 2]
    return spread(kinds, sum(units for _, units in kinds)), middle, below


def dac_variants(devices):
    """The unit and the bit switch variants, which every bit must share."""
    units = {device_variant(devices[name])[0] for name in [f"MD{bit}" for bit in range(DAC_BITS)] + ["MDB"]}
    switches = {device_variant(devices[f"MW{bit}"])[0] for bit in range(DAC_BITS)}
    if len(units) != 1 or len(switches) != 1:
        raise LayoutError(f"the DAC's units ({', '.join(sorted(units))}) or bit switches ({', '.join(sorted(switches))}) "
                          f"are not all alike")
    for name in [f"MW{bit}" for bit in range(DAC_BITS)]:
        if int(devices[name].get("count", 1)) != int(devices[f"MD{name[2:]}"].get("count", 1)):
            raise LayoutError(f"{name} does not have one switch for each unit of MD{name[2:]}")
    return units.pop(), switches.pop()


def dac_half_width(templates, devices):
    """How far the DAC's sink row, with its end dummies, reaches from the centre line."""
    unit, _ = dac_variants(devices)
    half, _, _ = dac_plan(devices)
    width = templates[unit].layers["Activ"][0][2]
    return (len(half) + 1) * (width + DAC_GAP) + width // 2


def build_dac(block, sizing, cx, y_base):
    """The trim DAC on the centre line above y_base: the sink row, the bit switch row and the sign switches.

    Returns the top of the DAC.
    """
    devices = sizing["devices"]
    t = block.templates
    unit, switch = dac_variants(devices)
    half, centre_unit, below = dac_plan(devices)
    width, height = t[unit].layers["Activ"][0][2], t[unit].layers["Activ"][0][3]
    pitch = width + DAC_GAP
    y0 = y_base + SINK_FOOT + (BELOW + height if below else 0)
    count = {}

    def place(variant, name, x_centre, y, mirrored):
        index = count.setdefault(name, 0)
        count[name] += 1
        box = t[variant].layers["Activ"][0]
        x = x_centre + (box[2] // 2 if mirrored else -(box[2] // 2))
        placed = block.place(variant, f"dac_{name}_{index}", x, y, transform="MY" if mirrored else "R0", group="dac")
        placed.role = name
        return placed

    # SINK ROW
    # The left half stands unturned with its drains towards the centre line, and the right half mirrors it. A
    # dummy closes each end of the row.
    sinks = []
    if centre_unit:
        sinks.append(place(unit, centre_unit, cx, y0, False))
    for position, name in enumerate(half, start=1):
        sinks.append(place(unit, name, cx - position * pitch, y0, False))
        sinks.append(place(unit, name, cx + position * pitch, y0, True))
    ends = (len(half) + 1) * pitch
    dummies = [place(unit, "dummy", cx - ends, y0, False), place(unit, "dummy", cx + ends, y0, True)]
    row = [cx - ends - width // 2, cx + ends + width // 2]
    s_line = [y0 + height + LINE_CLEAR + bit * LINE_PITCH for bit in range(DAC_BITS)]
    middle = y0 + height // 2
    block.rect("Metal2", [row[0], middle - 100, row[1], middle + 100], "VSS")
    for bit in range(DAC_BITS):
        block.rect("Metal2", [row[0], s_line[bit] - 100, row[1], s_line[bit] + 100], f"S{bit}")
    gate_straps = []
    drains = []
    for sink in sinks:
        source, drain = block.strips(sink)
        strap, _ = block.gate_bar(sink, "DB", "bottom")
        gate_straps.append(strap)
        block.via("via12", (source[0] + source[2]) // 2, middle, "VSS")
        x = (drain[0] + drain[2]) // 2
        if sink.role == "MDB":
            block.rect("Metal1", [drain[0], strap[1], drain[2], drain[1] + 10], "DB")
            continue
        bit = int(sink.role[2:])
        block.rect("Metal1", [drain[0], drain[3] - 10, drain[2], s_line[bit] + 105], f"S{bit}")
        block.via("via12", x, s_line[bit], f"S{bit}")
        drains.append((x, bit, sink.transform == "MY"))
    db_line = [min(s[0] for s in gate_straps), gate_straps[0][1], max(s[2] for s in gate_straps), gate_straps[0][3]]
    block.rect("Metal1", db_line, "DB")

    # Each dummy's gate, source and drain are one net, tied to VSS, so that LVS drops it as a shorted dummy.
    for dummy in dummies:
        strap, _ = block.gate_bar(dummy, "VSS", "bottom")
        strips = block.strips(dummy)
        for strip in strips:
            block.rect("Metal1", [strip[0], strap[1], strip[2], strip[3]], "VSS")
        block.rect("Metal1", [min(s[0] for s in strips), strap[1], max(s[2] for s in strips), strap[3]], "VSS")
        block.via("via12", (strips[0][0] + strips[0][2]) // 2, middle, "VSS")

    # The odd diode unit shares the centre sink's gate bar, and its source rises to the VSS line on Metal2.
    if below:
        under = place(unit, below, cx, y0 - BELOW - height, False)
        strap, _ = block.gate_bar(under, "DB", "top")
        source, drain = block.strips(under)
        block.rect("Metal1", [drain[0], drain[3] - 10, drain[2], strap[3]], "DB")
        x = (source[0] + source[2]) // 2
        block.via("via12", x, (source[1] + source[3]) // 2, "VSS")
        block.rect("Metal2", [x - 145, (source[1] + source[3]) // 2 - 100, x + 145, middle + 100], "VSS")

    # BIT SWITCH ROW
    # Each switch stands over a sink of its bit with its source strip on the sink's drain strip, so that one Metal1
    # line joins both to the bit's line. The switch of a lone centre unit stands on the centre line.
    y_switch = s_line[-1] + LINE_CLEAR
    switch_box = t[switch].layers["Activ"][0]
    source_x = (t[switch].pins()["sd0"].bbox[0][0] + t[switch].pins()["sd0"].bbox[1][0]) // 2
    switches = []
    for x, bit, mirrored in drains:
        if centre_unit and not mirrored and x > cx:
            placed = place(switch, f"MW{bit}", cx, y_switch, False)
        else:
            origin = x - source_x if mirrored else x + source_x
            placed = block.place(switch, f"dac_MW{bit}_{count.setdefault(f'MW{bit}', 0)}", origin, y_switch,
                                 transform="R0" if mirrored else "MY", group="dac")
            count[f"MW{bit}"] += 1
        switches.append((placed, bit))
    y_sum = y_switch + switch_box[3] // 2
    gate_tops = []
    for placed, bit in switches:
        source, drain = block.strips(placed)
        x = (source[0] + source[2]) // 2
        block.rect("Metal1", [source[0], s_line[bit] - 105, source[2], source[1] + 10], f"S{bit}")
        if not any(abs(x - other) < 10 for other, _, _ in drains):
            block.via("via12", x, s_line[bit], f"S{bit}")
        block.via("via12", (drain[0] + drain[2]) // 2, y_sum, "SUM")
        strap, centres = block.gate_bar(placed, f"D{bit}", "top")
        gate_tops.append((strap, centres[0], bit))
    d_line = [max(strap[3] for strap, _, _ in gate_tops) + LINE_CLEAR - 80 + bit * LINE_PITCH for bit in range(DAC_BITS)]
    for strap, x, bit in gate_tops:
        block.rect("Metal1", [x - 100, strap[1], x + 100, d_line[bit] + 105], f"D{bit}")
        block.via("via12", x, d_line[bit], f"D{bit}")
    block.rect("Metal2", [row[0], y_sum - 100, row[1], y_sum + 100], "SUM")
    for bit in range(DAC_BITS):
        block.rect("Metal2", [row[0], d_line[bit] - 100, row[1], d_line[bit] + 100], f"D{bit}")

    # SIGN SWITCHES
    # MSP stands under the DP trunk and MSN under the DN trunk, so each drain rises straight into its trunk. Their
    # sources drop to the SUM line on Metal3, across the bit lines. The load heads' VDD lines rise past the trunks,
    # so the pair takes the first place from the trunk's middle whose drain pads keep clear of every line.
    sign = {name: device_variant(devices[name])[0] for name in ("MSP", "MSN")}
    if sign["MSP"] != sign["MSN"]:
        raise LayoutError("MSP and MSN differ, so they cannot mirror each other")
    y_sign = d_line[-1] + LINE_CLEAR
    box = t[sign["MSP"]].layers["Activ"][0]
    drain_offset = sum(t[sign["MSP"]].pins()["sd1"].bbox[:, 0]) // 2 - box[2] // 2
    tile = [name for name in t if name.startswith("ptap")][0]
    inner = cx - t[tile].layers["Activ"][0][2] // 2 - DEVICE_GAP - box[2] // 2
    low, high = cx - TRUNK_GAP - TRUNK + 300 - drain_offset, min(cx - TRUNK_GAP - 300 - drain_offset, inner)
    below_pins = [pin["x"] for pin in block.pins if pin["side"] == "below"]
    free = [x for x in places(snap(cx - TRUNK_GAP - TRUNK // 2), snap(low), snap(high))
            if all(abs(other - x - drain_offset) >= PIN_CLEARANCE and abs(other - 2 * cx + x + drain_offset) >= PIN_CLEARANCE
                   for other in below_pins)]
    if not free:
        raise LayoutError("no place under the trunks keeps the sign switches' drains clear of the lines that pass")
    top = y_sign
    copies, reaches = [], []
    for name, x, mirrored, drain_net, gate_net in (("MSP", free[0], False, "DP", "D4"),
                                                     ("MSN", 2 * cx - free[0], True, "DN", "D4B")):
        placed = place(sign[name], name, x, y_sign, mirrored)
        activ = placed.activ()
        strap, _ = block.gate_bar(placed, gate_net, "top")
        gy = (strap[1] + strap[3]) // 2
        # The gate's pin stands outside the pair, as far out as the lines that pass it need.
        copies.append((gate_net, gy, "below", lambda x, strap=strap, y=gy: [
            ("rect", "Metal1", [min(x - 145, strap[0]), strap[1], max(x + 145, strap[2]), strap[3]])] +
            stack_parts(x, y, "Metal1", "Metal4")))
        reaches.append(activ[2] + GATE_REACH if mirrored else activ[0] - GATE_REACH)
        source, drain = block.strips(placed)
        sx, dx = (source[0] + source[2]) // 2, (drain[0] + drain[2]) // 2
        low, high = activ[1] + (activ[3] - activ[1]) // 4, activ[3] - (activ[3] - activ[1]) // 4
        block.stack(sx, low, "Metal1", "Metal3", "SUM")
        block.rect("Metal3", [sx - 100, y_sum - 100, sx + 100, low + 100], "SUM")
        block.via("via23", sx, y_sum, "SUM")
        block.stack(dx, high, "Metal1", "Metal4", drain_net)
        block.rect("Metal4", [dx - 145, high - PAD_HALF, dx + 145, high + PAD_HALF], drain_net)
        block.via("via45", dx, high, drain_net)
        top = max(top, strap[3])
    block.slide(copies, [(reaches[0] - step, reaches[1] + step) for step in range(0, 80 * SLIDE_STEP, SLIDE_STEP)])

    # SUBSTRATE TIE
    # The sign switches lie over 20 um from the guard ring (LU.b), so a ptap tile between them ties the substrate
    # to VSS. It drops to the VSS line on Metal3.
    tap = block.place(tile, "dac_tap", cx - t[tile].layers["Activ"][0][2] // 2, y_sign, group="dac_tap")
    ty = centre(tap.terminal("tap"))[1]
    block.stack(cx, ty, "Metal1", "Metal3", "VSS")
    block.rect("Metal3", [cx - 100, middle - 100, cx + 100, ty + 100], "VSS")
    block.via("via23", cx, middle, "VSS")

    # CHANNEL PINS
    # Each line takes a pin on each half, mirrored, at the first place that keeps clear of other nets.
    lines = [("VSS", middle, "Metal2")] + [(f"D{bit}", d_line[bit], "Metal2") for bit in range(DAC_BITS)]
    lines.append(("DB", (db_line[1] + db_line[3]) // 2, "Metal1"))
    reach = [max(row[0], db_line[0]) + 400, cx - 600]
    for index, (net, y, layer) in enumerate(lines):
        copy = (net, y, "below", lambda x, y=y, layer=layer: stack_parts(x, y, layer, "Metal4"))
        preferred = snap(reach[0] + (index + 0.5) * (reach[1] - reach[0]) / len(lines))
        xs = places(preferred, snap(reach[0]), snap(reach[1]))
        block.slide([copy, copy], [(x, 2 * cx - x) for x in xs])
    return top


def whole_micron(value):
    """Rounds up to a whole micron. The ring is whole 2 um tiles, so the centre line falls on a whole micron."""
    return int(np.ceil(value / (TILE // 2))) * (TILE // 2)


# CAPACITORS AND COLUMN RESISTORS
def tab_parts(cap, x):
    """A Metal5 tab under the bottom plate with a via down to Metal4 at x."""
    plate = cap.terminal("bottom")
    y = plate[1] - 700
    return [("rect", "Metal5", [x - 400, y - 300, x + 400, plate[1] + 10]), ("via", "via45", x, y)]


def top_tab(block, cap, net, x, y):
    """A TopMetal1 tab off the top plate to a via stack down to Metal4 at x, beside the capacitor."""
    plate = cap.terminal("top")
    mim = cap.layer("MIM")[0]
    # The landing pad keeps 0.6 um from the MIM edge (MIM.e).
    if min(abs(x - mim[0]), abs(x - mim[2])) < 1420:
        raise LayoutError(f"the {net} landing at x={x} is too near its MIM edge")
    if x < plate[0]:
        block.rect("TopMetal1", [x - 820, y - TAB_HALF, plate[0] + 10, y + TAB_HALF], net)
    else:
        block.rect("TopMetal1", [plate[2] - 10, y - TAB_HALF, x + 820, y + TAB_HALF], net)
    block.via("via4t", x, y, net)


def plate_label(block, cap, text):
    cx, cy = centre(cap.terminal("top"))
    block.rect("TopMetal1", [cx - 1000, cy - 1000, cx + 1000, cy + 1000], text)
    block.label("TopMetal1", text, cx, cy)


def column_resistor(block, variant, name, x, y, near_net, far_net, group):
    res = block.place(variant, name, x, y, group=group)
    near = res.terminal("plus")
    far = res.terminal("minus")
    nx, ny = centre(near)
    block.stack(nx, ny, "Metal1", "Metal4", near_net)
    block.pin(near_net, nx, ny, "above")
    if far_net in RING_TIED:
        return res
    fx, fy = centre(far)
    block.stack(fx, fy, "Metal1", "Metal3", far_net)
    jog = fx + JOG
    block.rect("Metal3", [fx - 145, fy - 100, jog + 145, fy + 100], far_net)
    block.via("via34", jog, fy, far_net)
    block.pin(far_net, jog, fy, "above")
    return res


# CHANNEL ROUTING
def track_y(grid, index):
    return int(np.asarray(grid.hgrid[index]).reshape(-1)[0])


def crossings(pins, pin):
    """Pairs (upper net, lower net) whose tracks must stack that way for pin's line to pass the other nets' lines.

    None when pin overlaps a pin of another net from the same side, which no order of tracks can pass.
    """
    found = []
    for other in pins:
        if other["net"] == pin["net"] or abs(other["x"] - pin["x"]) >= PIN_CLEARANCE:
            continue
        if other["side"] == pin["side"]:
            return None
        found.append((pin["net"], other["net"]) if pin["side"] == "above" else (other["net"], pin["net"]))
    return found


def track_order(pins, pairs):
    """Nets from the lowest track up, with each pair's upper net above its lower net; None for a cycle."""
    above = {}
    for high, low in pairs:
        above.setdefault(high, set()).add(low)
    order = []
    waiting = {p["net"] for p in pins}
    while waiting:
        ready = sorted(n for n in waiting if not (above.get(n, set()) & waiting))
        if not ready:
            return None
        # Nets with most pins from below go lowest.
        ready.sort(key=lambda n: -sum(1 for p in pins if p["net"] == n and p["side"] == "below"))
        order.append(ready[0])
        waiting.discard(ready[0])
    return order


def stacking(pins):
    """The track pairs that all pins need; stops on two pins that no order of tracks can pass."""
    pairs = set()
    for index, pin in enumerate(pins):
        found = crossings(pins[:index], pin)
        if found is None:
            other = next(p for p in pins[:index] if crossings([p], pin) is None)
            raise LayoutError(f"pins of {other['net']} and {pin['net']} at x={other['x']} and {pin['x']} both come "
                              f"from {pin['side']}")
        pairs.update(found)
    return pairs


def clear(block, metal, copy, x, y_channel):
    """Whether a pin at x, with its parts and its line to the channel, keeps clear of other nets' metal."""
    net, y, side, parts = copy
    low, high = (y - 100, y_channel) if side == "below" else (y_channel, y + 100)
    mine = [("Metal4", [x - 100, low, x + 100, high])] + block.footprint(parts(x))
    return not any(other != net and apart(box, theirs) < METAL_SPACE
                   for layer, box in mine for theirs, other in metal.get(layer, []))


def settle(block, y_channel):
    """Places each sliding pin and draws it.

    A pin takes its first choice whose line passes no line of another net. Where every choice would pass one, it
    takes the first that still leaves the tracks an order, with the passing line's track on the far side.
    """
    layers = ("Metal2", "Metal3", "Metal4", "Metal5")
    for request in block.sliding:
        copies = request["copies"]
        metal = {layer: block.metal(layer) for layer in layers}
        pairs = stacking(block.pins)
        taken = fallback = None
        for xs in request["choices"]:
            pins = list(block.pins)
            needed = set()
            for (net, y, side, _), x in zip(copies, xs):
                pin = {"net": net, "x": x, "y": y, "side": side}
                found = crossings(pins, pin)
                if found is None:
                    break
                needed.update(found)
                pins.append(pin)
            else:
                if not all(clear(block, metal, copy, x, y_channel) for copy, x in zip(copies, xs)):
                    continue
                if not needed:
                    taken = xs
                    break
                if fallback is None and track_order(pins, pairs | needed) is not None:
                    fallback = xs
        taken = taken or fallback
        if taken is None:
            net, y = copies[0][0], copies[0][1]
            raise LayoutError(f"the {net} pin at y={y} finds no free place among {len(request['choices'])} choices")
        for (net, y, side, parts), x in zip(copies, taken):
            block.draw(parts(x), net)
            block.pin(net, x, y, side)
    block.sliding = []


def shielded(order, quiet):
    """The track order with a shield slot (None) wherever a quiet net's track meets another net's."""
    slots = []
    for net in order:
        if slots and slots[-1] is not None and (net in quiet) != (slots[-1] in quiet):
            slots.append(None)
        slots.append(net)
    return slots


def route_channel(block, y_bottom, x_range, ring_nets, cover=None, quiet=(), shield="VSS", underlaid=()):
    """One Metal3 track per net, ordered so that no two Metal4 pin lines of different nets overlap.

    A track that reaches into the span cover (x0, x1) is drawn across the whole of it. The tracks of the quiet nets
    are kept from the others' by shield tracks of the net shield, which run from ring to ring. The tracks of the
    underlaid nets have a wide Metal2 line under them, joined by a row of Via2.
    """
    settle(block, y_bottom)
    order = track_order(block.pins, stacking(block.pins))
    if order is None:
        raise LayoutError(f"the channel's track order has a cycle among {sorted(block.pin_nets())}")
    grid = block.routing["Metal4_Metal3"]
    first = int(np.ceil(y_bottom / kit.PITCH["Metal3"]))
    tracks = {}
    slots = shielded(order, quiet)
    for index, net in enumerate(slots):
        y = track_y(grid, first + index)
        if net is None:
            lo, hi = x_range
            block.rect("Metal3", [lo - 145, y - 100, hi + 145, y + 100], shield)
            for x in (lo, hi):
                block.stack(x, y, "Metal1", "Metal3", shield)
            continue
        xs = [p["x"] for p in block.pins if p["net"] == net]
        lo, hi = min(xs), max(xs)
        if net in ring_nets:
            lo, hi = x_range
        if cover and lo < cover[1] and hi > cover[0]:
            lo, hi = min(lo, cover[0]), max(hi, cover[1])
        # A track whose pins all lie together is lengthened to the minimum Metal3 area (M3.d).
        short = TRACK_MIN - (hi - lo)
        if short > 0:
            lo, hi = lo - short // 2, hi + short - short // 2
        tracks[net] = (y, lo, hi)
        block.rect("Metal3", [lo - 145, y - 100, hi + 145, y + 100], net)
        if net in underlaid:
            if lo - x_range[0] < RING or x_range[1] - hi < RING:
                raise LayoutError(f"the Metal2 under the {net} track would reach the ring stacks")
            block.rect("Metal2", [lo - 145, y - UNDERLAY // 2, hi + 145, y + UNDERLAY // 2], net)
            row_cuts(block, "Metal2", lo - 145, hi + 145, [y], net)
        pins = sorted((p for p in block.pins if p["net"] == net), key=lambda p: p["x"])
        for p in pins:
            y0, y1 = sorted((p["y"], y))
            block.rect("Metal4", [p["x"] - 100, y0 - 100, p["x"] + 100, y1 + 100], net)
        # Pins of one net nearer than two via pads share one via, and the Metal4 between their lines is filled.
        for group in clusters(pins):
            block.via("via34", group[0]["x"], y, net)
            for a, b in ((a, b) for i, a in enumerate(group) for b in group[i + 1:] if a["x"] != b["x"]):
                if a["side"] != b["side"]:
                    block.rect("Metal4", [a["x"] - 100, y - 100, b["x"] + 100, y + 100], net)
                elif a["side"] == "below":
                    block.rect("Metal4", [a["x"] - 100, max(a["y"], b["y"]) - 100, b["x"] + 100, y + 100], net)
                else:
                    block.rect("Metal4", [a["x"] - 100, y - 100, b["x"] + 100, min(a["y"], b["y"]) + 100], net)
    return tracks, track_y(grid, first + len(slots) - 1) + 100


def clusters(pins):
    """Pins sorted by x, grouped where each is nearer than PAD_CLEARANCE to the one before."""
    groups = []
    for pin in pins:
        if groups and pin["x"] - groups[-1][-1]["x"] < PAD_CLEARANCE:
            groups[-1].append(pin)
        else:
            groups.append([pin])
    return groups


# BLOCK
def build(sizing, pcells):
    captured = kit.templates(pcells)
    if missing := sorted(set(variants(sizing)) - set(captured)):
        raise LayoutError(f"{pcells} lacks the variants {', '.join(missing)}; run the capture step with this sizing")
    block = Block(captured)
    devices = sizing["devices"]
    t = block.templates
    v = {name: device_variant(dev)[0] for name, dev in devices.items()}

    # CAPACITOR ROWS
    # The lower row holds CLOP, C2P, C2N and CLON, with C2P and C2N abutted on the centre line; their grounded
    # bottom plates shield the lines that come down from the upper row. The upper row holds CRF and CIF side by side,
    # with the column resistors beside them.
    def footprint(name):
        box = t[v[name]].bbox().flatten().tolist()
        return box[2] - box[0]

    def column_width(names):
        widths = [t[v[name]].layers["PolyRes"][0][2] for name in names]
        return COLUMN_START + COLUMN_PITCH * (len(names) - 1) + widths[-1] + JOG + 100

    # C2P and C2N share a grounded bottom plate; their top plates still keep TopMetal1's 1.64 um apart (TM1.b).
    def inset_of(name):
        return t[v[name]].layers["TopMetal1"][0][0] - t[v[name]].layers["MIM"][0][0]

    # The top plate's inset depends on the size, and the plate may even overhang the MIM. Every gap that holds a
    # TopMetal1 shield grows until the shield keeps TopMetal1's space from the top plates on both sides (TM1.b).
    def margin_of(*names):
        return min(t[v[name]].layers["TopMetal1"][0][0] - t[v[name]].bbox().flatten().tolist()[0] for name in names)

    lower_gap = shield_gap(CAP_GAP, margin_of("C2P", "C2N") + margin_of("CLOP", "CLON") - 2 * TOP_METAL_SPACE)
    upper_gap = shield_gap(CAP_GAP, 2 * margin_of("CRF", "CIF") - 2 * TOP_METAL_SPACE)
    row_gap = shield_gap(ROW_GAP, 2 * margin_of("C2P", "C2N", "CLOP", "CLON", "CRF", "CIF") - 2 * TOP_METAL_SPACE)

    inset = max(inset_of("C2P"), inset_of("C2N"))
    deficit = TOP_METAL_SPACE - 2 * (MIM_ENCLOSURE + inset)
    middle = max(0, int(np.ceil(deficit / (2 * kit.PLACEMENT_PITCH)))) * kit.PLACEMENT_PITCH
    # The DP and DN trunks pass between C2P and C2N.
    middle = max(middle, TRUNK_GAP + TRUNK + TRUNK_SPACE)
    half_lower = middle + max(footprint("C2P"), footprint("C2N")) + lower_gap + max(footprint("CLOP"), footprint("CLON"))
    # CIF reaches left of the centre line until its top plate covers the DP trunk, and CRF sits left of it.
    cif_left = TRUNK_GAP + TRUNK + MIM_ENCLOSURE + inset_of("CIF")
    # The right column's lines come down past the IFN landing beside C2N. Where one would come nearer to the landing
    # than PIN_CLEARANCE, the column moves out.
    landing = middle + footprint("C2N") + LANDING
    start = footprint("CIF") - cif_left + COLUMN_START
    lines = []
    for index, name in enumerate(RIGHT_COLUMN):
        ends = [centre(t[v[name]].pins()[end].bbox.flatten().tolist())[0] for end in ("plus", "minus")]
        lines.append(index * COLUMN_PITCH + ends[0])
        if COLUMN_NETS[name][1] not in RING_TIED:
            lines.append(index * COLUMN_PITCH + ends[1] + JOG)
    column_shift = 0
    while any(abs(start + column_shift + line - landing) < PIN_CLEARANCE for line in lines):
        column_shift += kit.PLACEMENT_PITCH
    half_upper = max(cif_left + upper_gap + footprint("CRF") + column_width(LEFT_COLUMN),
                     footprint("CIF") - cif_left + column_shift + column_width(RIGHT_COLUMN))
    half = max(half_lower + RING_MARGIN, half_upper + RESISTOR_MARGIN)
    cx = whole_micron(RING + max(half, dac_half_width(t, devices) + RING_MARGIN))

    # DEVICE BAND
    # The core grows with M1 and the switch pieces, so we lay the band out once on a scratch block and widen the
    # block where the PMOS group or the NMOS group would come too near the core or the ring.
    core, pmos_box, nmos_box = build_band(Block(t), sizing, cx)
    cx = max(cx, whole_micron(pmos_box[2] + BAND_GAP + cx - core["left"]),
             whole_micron(nmos_box[2] - cx + RING_MARGIN + RING))
    core, pmos_box, nmos_box = build_band(block, sizing, cx)
    if pmos_box[2] + BAND_GAP > core["left"]:
        raise LayoutError(f"the PMOS group reaches x={pmos_box[2]} over the core at {core['left']}")
    if nmos_box[2] + RING_MARGIN > 2 * cx - RING:
        raise LayoutError(f"the NMOS group reaches x={nmos_box[2]} over the ring at {2 * cx - RING}")

    band_top = max(max(b.bbox()[3] for b in block.placed.values()), pmos_box[3]) + 800

    # TRIM DAC
    # The DAC stands on the centre line between the device band and the channel, under the trunks.
    dac_top = build_dac(block, sizing, cx, band_top)
    band_top = max(max(b.bbox()[3] for b in block.placed.values()), dac_top) + 800
    # The channel's height is set before the capacitors, whose pins come down to it.
    nets_count = len(block.pin_nets() | CAP_NETS) + len(QUIET) * 2
    channel_bottom = band_top + 400
    lower_y = channel_bottom + nets_count * TRACK + 1600

    def place_cap(name, x_left, y_bottom, transform="R0"):
        box = t[v[name]].bbox().flatten().tolist()
        if transform == "R0":
            return block.place(v[name], name, x_left - box[0], y_bottom - box[1], group="caps")
        return block.place(v[name], name, x_left + box[2], y_bottom - box[1], transform="MY", group="caps")

    # LOWER ROW
    c2p = place_cap("C2P", cx - middle - footprint("C2P"), lower_y)
    c2n = place_cap("C2N", cx + middle, lower_y, transform="MY")
    clop = place_cap("CLOP", cx - middle - footprint("C2P") - lower_gap - footprint("CLOP"), lower_y)
    clon = place_cap("CLON", cx + middle + footprint("C2N") + lower_gap, lower_y, transform="MY")
    # Two bottom-plate tabs for each capacitor, mirrored. Each starts at its spot and slides up to a quarter of the
    # plate to keep clear of the lines that pass under the plates.
    for (left, right), (net_left, net_right), spots in (((clop, clon), ("GP", "GN"), ("middle", "inner")),
                                                         ((c2p, c2n), ("VSS", "VSS"), ("middle", "outer"))):
        plate = left.terminal("bottom")
        other = right.terminal("bottom")
        low, high = max(plate[0], 2 * cx - other[2]) + TAB_MARGIN, min(plate[2], 2 * cx - other[0]) - TAB_MARGIN
        reach = (plate[2] - plate[0]) // 4
        starts = {"middle": (plate[0] + plate[2]) // 2, "inner": plate[2] - 3000, "outer": plate[0] + 3000}
        y = plate[1] - 700
        copies = [(net_left, y, "above", lambda x, cap=left: tab_parts(cap, x)),
                  (net_right, y, "above", lambda x, cap=right: tab_parts(cap, x))]
        for spot in spots:
            start = snap(starts[spot])
            xs = places(start, snap(max(low, start - reach)), snap(min(high, start + reach)))
            block.slide(copies, [(x, 2 * cx - x) for x in xs])
    for cap, net, sign in ((c2p, "IFP", -1), (c2n, "IFN", 1)):
        plate = cap.bbox()
        x = plate[0] - LANDING if sign < 0 else plate[2] + LANDING
        y = lower_y + IF_LANDING_Y
        top_tab(block, cap, net, x, y)
        block.pin(net, x, y, "above")
    for cap, text in ((clop, "LOP"), (clon, "LON")):
        plate_label(block, cap, text)

    # UPPER ROW
    upper_y = max(c.bbox()[3] for c in (c2p, c2n, clop, clon)) + row_gap
    cif = place_cap("CIF", cx - cif_left, upper_y)
    crf = place_cap("CRF", cx - cif_left - upper_gap - footprint("CRF"), upper_y)
    plate_label(block, crf, "RF")

    # TRUNKS
    # DP and DN climb from the core to CIF on Metal5, between C2P and C2N. DN runs into CIF's bottom plate. DP stops
    # under it and climbs to the top plate through rows of TopVia1 and a TopMetal1 tab.
    base = core["trunk_top"] - 10
    block.rect("Metal5", [cx + TRUNK_GAP, base, cx + TRUNK_GAP + TRUNK, upper_y + 1000], "DN")
    dp = [cx - TRUNK_GAP - TRUNK, base, cx - TRUNK_GAP, upper_y - METAL5_SPACE]
    block.rect("Metal5", dp, "DP")
    # From the core up to the lower capacitor row, TopMetal1 doubles each trunk. The two keep TopMetal1's space
    # (TM1.b) about the centre line. Beside C2P and C2N the trunks stay on Metal5, which keeps them from the IF top
    # plates.
    low = c2p.bbox()[1] - TAB_CLEAR
    for net, sign in (("DP", -1), ("DN", 1)):
        edges = sorted([cx + sign * TOP_METAL_SPACE // 2, cx + sign * (TRUNK_GAP + TRUNK)])
        doubled = [edges[0], core["bottom"], edges[1], low]
        block.rect("TopMetal1", doubled, net)
        cut_array(block, "Metal5", doubled, net)

    # Between the capacitors, where no channel line passes, each trunk has a Metal4 twin.
    for net, lo in (("DP", dp[0]), ("DN", cx + TRUNK_GAP)):
        twin = [lo, low, lo + TRUNK, dp[3]]
        block.rect("Metal4", twin, net)
        cut_array(block, "Metal4", twin, net)
    _, size, pitch, margin = CUTS["Metal5"]
    rows_top = dp[3] - 100
    rows_bottom = rows_top - LANDING_ROWS * pitch + (pitch - size)
    tab = [dp[0], rows_bottom - margin, dp[2], cif.terminal("top")[1] + 1000]
    block.rect("TopMetal1", tab, "DP")
    cut_array(block, "Metal5", [dp[0], rows_bottom - margin, dp[2], rows_top + margin], "DP")
    if apart(tab, c2p.terminal("top")) < TOP_METAL_SPACE or apart(tab, c2n.terminal("top")) < TOP_METAL_SPACE:
        raise LayoutError("the DP landing comes nearer than 1.64 um to the top plate of C2P or C2N")

    # BALANCE PLANE
    plate = cif.terminal("bottom")
    height = snap(BALANCE * (plate[3] - plate[1]))
    stub = [dp[0], dp[3] - 1000, dp[2], dp[3]]
    plate_stack(block, stub, "Metal1", "Metal3", "DP")
    cut_array(block, "Metal3", stub, "DP")
    block.rect("Metal1", [stub[0], stub[1], plate[2] - TAB_MARGIN, stub[1] + height], "DP")

    # ROW SHIELDS
    # TopMetal1 VSS lines keep the C2P and C2N top plates from coupling to the plates above them and to CLOP and
    # CLON beside them. One runs between the rows on each side of the DP landing and one down each gap between
    # C2P and CLOP and between C2N and CLON, above the IF landing. Each drops to the bottom plate of C2P or C2N
    # through TopVia1.
    lower_top = max(c.bbox()[3] for c in (c2p, c2n, clop, clon))
    middle_y = (lower_top + upper_y) // 2
    half = TOP_METAL_WIDTH // 2
    row_shields = [[crf.bbox()[0], middle_y - half, tab[0] - TOP_METAL_SPACE, middle_y + half],
                   [tab[2] + TOP_METAL_SPACE, middle_y - half, cif.bbox()[2], middle_y + half]]
    for row_shield, cap, landing in zip(row_shields, (c2p, c2n), (-1, 1)):
        plate = cap.terminal("top")
        outer = clop if landing < 0 else clon
        beside = outer.terminal("top")
        x = (plate[0] + beside[2]) // 2 if landing < 0 else (plate[2] + beside[0]) // 2
        # Under a small CRF or CIF the row shield reaches on to the side shield, which would otherwise leave a notch.
        row_shield[0], row_shield[2] = min(row_shield[0], x - half), max(row_shield[2], x + half)
        block.rect("TopMetal1", row_shield, "VSS")
        bottom = cap.terminal("bottom")
        tie = [max(row_shield[0], bottom[0]) + SHIELD_LIP, lower_top - 10, min(row_shield[2], bottom[2]) - SHIELD_LIP,
               row_shield[3]]
        block.rect("Metal5", tie, "VSS")
        cut_array(block, "Metal5", [tie[0] - SHIELD_LIP, row_shield[1], tie[2] + SHIELD_LIP, row_shield[3]], "VSS")
        side = [x - half, lower_y + IF_LANDING_Y + TAB_HALF + TOP_METAL_SPACE, x + half, row_shield[3]]
        if apart(side, plate) < TOP_METAL_SPACE or apart(side, beside) < TOP_METAL_SPACE:
            raise LayoutError(f"the shield beside {outer.instance.name} comes nearer than 1.64 um to a top plate")
        block.rect("TopMetal1", side, "VSS")
        edge = cap.bbox()[0] if landing < 0 else cap.bbox()[2]
        tie = [min(x - half + SHIELD_LIP, edge - 10), side[1], max(x + half - SHIELD_LIP, edge + 10), lower_top - 10]
        block.rect("Metal5", tie, "VSS")
        cut_array(block, "Metal5", [x - half, side[1], x + half, tie[3]], "VSS")

    # SHIELD
    # A VSS line on Metal5 and TopMetal1 between CRF and CIF keeps CIF's plates from coupling to G1 and RF. It is
    # tied to the guard ring at the top of the block and joins the row shields.
    x_shield = (crf.bbox()[2] + cif.bbox()[0]) // 2
    shield = [x_shield - SHIELD // 2, lower_top - 10, x_shield + SHIELD // 2, None]

    # RF INPUT
    # CRF's bottom plate comes down to the channel in the gap between CLOP and C2P, away from DP and DN, on a wide
    # Metal4 line that meets the channel below the capacitor row.
    plate = crf.terminal("bottom")
    x_g1 = snap(c2p.bbox()[0] - lower_gap + G1_INSET)
    tab = [x_g1 - G1_HALF, plate[1] - 1000, x_g1 + G1_HALF, plate[1] + 10]
    block.rect("Metal5", tab, "G1")
    cut_array(block, "Metal4", [tab[0], tab[1], tab[2], plate[1] - 100], "G1")
    y_g1 = c2p.bbox()[1] - TAB_CLEAR
    block.rect("Metal4", [tab[0], y_g1 - 100, tab[2], plate[1] - 100], "G1")
    block.pin("G1", x_g1, y_g1, "above")

    # COLUMN RESISTORS
    column_y = upper_y + 1200
    x = crf.bbox()[0] - COLUMN_START - t[v[LEFT_COLUMN[0]]].layers["PolyRes"][0][2]
    for name in LEFT_COLUMN:
        column_resistor(block, v[name], name, x, column_y, *COLUMN_NETS[name], "columns")
        x -= COLUMN_PITCH
    x = cif.bbox()[2] + COLUMN_START + column_shift
    for name in RIGHT_COLUMN:
        column_resistor(block, v[name], name, x, column_y, *COLUMN_NETS[name], "columns")
        x += COLUMN_PITCH

    # CHANNEL
    # Tracks that pass under one trunk pass under both, so that DP and DN see the same nets.
    reach = max(core["trunk_reach"], TRUNK_GAP + TRUNK) + TRACK_MIN
    tracks, channel_end = route_channel(block, channel_bottom, (RING // 2, 2 * cx - RING // 2), {"VSS"},
                                        (cx - reach, cx + reach), QUIET, underlaid=("G1",))
    if channel_end > lower_y - 1300:
        raise LayoutError(f"the channel ends at {channel_end}, over the capacitor row at {lower_y}")

    # GUARD RING
    top = max(b.bbox()[3] for b in block.placed.values())
    width = even_micron(2 * cx)
    if width // 2 != cx:
        raise LayoutError(f"the centre line {cx} is not half the ring width {width}")
    height = even_micron(top + RING_MARGIN + RING)
    tile = [n for n in block.templates if n.startswith("ptap")][0]
    tile_ring(block, tile, [0, 0, width, height], "VSS", "ptap", implant="pSD")
    tie = [shield[0], height - RING + RING_INSET, shield[2], height - RING_INSET]
    block.rect("Metal5", [shield[0], shield[1], shield[2], tie[3]], "VSS")
    plate_stack(block, tie, "Metal1", "Metal5", "VSS")
    # The TopMetal1 part of the shield sits between the top plates, 1.64 um from each (TM1.b).
    top_shield = [x_shield - half, middle_y - half, x_shield + half, tie[3]]
    block.rect("TopMetal1", top_shield, "VSS")
    cut_array(block, "Metal5", [shield[0] - SHIELD_LIP, middle_y + half, shield[2] + SHIELD_LIP, top_shield[3]], "VSS")
    y = tracks["VSS"][0]
    for x in (RING // 2, width - RING // 2):
        block.stack(x, y, "Metal1", "Metal3", "VSS")
    # The column ends on VSS rise straight to the ring.
    for name in LEFT_COLUMN + RIGHT_COLUMN:
        if COLUMN_NETS[name][1] in RING_TIED:
            head = block.placed[name].terminal("minus")
            block.rect("Metal1", [head[0], head[1], head[2], height - RING + RING_INSET + 10], "VSS")

    # LABELS
    # VSS and VDD are labelled on the centre line, next to M1's sources and between the loads, so that
    # the supply wiring to either side of the mixer is alike.
    block.label("Metal1", "VSS", cx, RING // 2)
    for net in ("VDD", "IFP", "IFN", "D0", "D1", "D2", "D3", "D4"):
        y, lo, hi = tracks[net]
        block.label("Metal3", net, cx if net == "VDD" and lo < cx < hi else (lo + hi) // 2, y)
    labelled = {text.text for text in block.design.texts.values()}
    if missing := [port for port in PORTS if port not in labelled]:
        raise LayoutError(f"the ports {missing} have no label")
    block.size = (width, height)
    block.centre = cx
    return block


def export(block, out):
    """Writes the laygo2 design as JSON for the KLayout export: instances with their PCell parameters, rectangles, labels."""
    design = block.design
    group_of = {name: group for group, members in block.groups.items() for name in members}
    instances = []
    for name, instance in design.instances.items():
        template = block.templates[instance.cellname]
        instances.append({"name": name, "variant": instance.cellname, "pcell": template.pcell, "params": template.params,
                          "xy": [int(v) for v in instance.xy], "transform": instance.transform, "group": group_of.get(name)})
    rects = []
    for rect in design.rects.values():
        (x0, y0), (x1, y1) = np.sort(np.asarray(rect.xy), axis=0).tolist()
        dx, dy = int(rect.hextension), int(rect.vextension)
        rects.append({"layer": rect.layer[0], "box": [x0 - dx, y0 - dy, x1 + dx, y1 + dy], "net": rect.netname})
    labels = [{"layer": text.layer[0], "text": text.text, "xy": [int(v) for v in np.asarray(text.xy).reshape(-1, 2)[0]]}
              for text in design.texts.values()]
    document = {
        "generated": "by layout/sbmixer.py from the sizing and the captured PCells; do not edit",
        "cell": CELL,
        "unit_nm": 1,
        "size_nm": list(block.size),
        "centre_x_nm": block.centre,
        "layers": LAYER_NUMBERS,
        "label_datatype": LABEL_DATATYPE,
        "instances": instances,
        "rects": rects,
        "labels": labels,
    }
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(document, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place and route sbmixer on the captured PCells.")
    parser.add_argument("--sizing", default=str(ROOT / "build" / "sizing.json"))
    parser.add_argument("--pcells", default=str(ROOT / "build" / "layout" / "pcells.json"))
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "sbmixer.json"))
    arguments = parser.parse_args(argv)
    try:
        sizing = load_sizing(arguments.sizing)
        block = build(sizing, arguments.pcells)
        export(block, Path(arguments.out))
    except (SizingError, LayoutError, kit.TemplateError) as error:
        print(f"sbmixer: {error}", file=sys.stderr)
        return 1
    width, height = block.size
    print(f"sbmixer: {width / 1000:.1f} um by {height / 1000:.1f} um, {width * height / 1e6:.0f} um2, "
          f"{len(block.design.instances)} instances, {len(block.design.rects)} rectangles")
    return 0


if __name__ == "__main__":
    sys.exit(main())
