import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import numpy as np
from scipy import optimize
from spicelib.utils.float_unit import scan_eng

CELL = "sbmixer"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSDBlock": (7, 21), "Metal1": (8, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "PolyRes": (128, 0), "TopMetal2": (134, 0)}
# The ring must enclose the transistors, the rppd bodies and the MIM capacitors.
DEVICE_LAYERS = ("Activ", "GatPoly", "MIM", "PolyRes")
# Port labels sit on the text purpose of their metal, which the kit's LVS deck and Magic read.
VSS_LABELS = ((8, 25), (8, 0))
ANTENNA_DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc"

# Wide-line spacing of SG13G2 layout rules, sections 5.16, 5.17 and 5.25. A rule holds beside a line wider than
# width_um where the parallel run is more than run_um. search_um bounds the least space that we report.
WIDE_RULES = [
    # name, layer, width_um, run_um, space_um, search_um
    ("m1_e", "Metal1", 0.30, 1.0, 0.22, 2.0),
    ("m1_f", "Metal1", 10.0, 10.0, 0.60, 2.0),
    ("m2_e", "Metal2", 0.39, 1.0, 0.24, 2.0),
    ("m2_f", "Metal2", 10.0, 10.0, 0.60, 2.0),
    ("m3_e", "Metal3", 0.39, 1.0, 0.24, 2.0),
    ("m3_f", "Metal3", 10.0, 10.0, 0.60, 2.0),
    ("m4_e", "Metal4", 0.39, 1.0, 0.24, 2.0),
    ("m4_f", "Metal4", 10.0, 10.0, 0.60, 2.0),
    ("m5_e", "Metal5", 0.39, 1.0, 0.24, 2.0),
    ("m5_f", "Metal5", 10.0, 10.0, 0.60, 2.0),
    ("tm2_br", "TopMetal2", 5.0, 50.0, 5.00, 10.0),
]
# The least space on each layer is taken under the layer's first rule, whose condition holds wherever a later one's does.
LEAST_SPACE = {"m1_e": "m1_wide_space_um", "m2_e": "m2_wide_space_um", "m3_e": "m3_wide_space_um",
               "m4_e": "m4_wide_space_um", "m5_e": "m5_wide_space_um", "tm2_br": "tm2_wide_space_um"}

# LU.b points are sampled on this grid (um) before scipy refines the farthest ones.
LU_GRID_UM = 0.1
LU_REFINED = 8
DECK_TIMEOUT_S = 300

# The layout's gate area and the extracted netlist's agree to this fraction when both are of one block.
GATE_AREA_TOLERANCE = 0.01
TRANSISTOR = re.compile(r"^x\S*\s.*\bsg13_(?:lv|hv)_(?:n|p)mos\b", re.IGNORECASE)
# A size is a number in metres with at most one of these scale letters, as the extracted netlist writes it.
SIZE = re.compile(r"\b(w|l)=([0-9.eE+-]+[munp]?)(?=\s|$)", re.IGNORECASE)


class RuleError(Exception):
    pass


# READING
def load(path, cell=CELL):
    """The layout as drawn, once it has the cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} not found; run 'make gds' first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} is not a readable layout: {error}")
    if not layout.has_cell(cell):
        raise RuleError(f"{path} has no cell {cell}")
    return layout


def read(path, cell=CELL):
    """The layout and its top cell, flattened."""
    layout = load(path, cell)
    top = layout.cell(cell)
    top.flatten(True)
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.shapes(index)).merged()


def vss_labels(layout, top):
    found = []
    for spec in VSS_LABELS:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text.string == "VSS":
                found.append(shape.text)
    return found


def substrate_ties(layout, top):
    """Activ in pSD outside NWell that holds a contact under Metal1, and those contacts."""
    contacts = region(layout, top, "Cont") & region(layout, top, "Metal1")
    ties = (region(layout, top, "Activ") & region(layout, top, "pSD")) - region(layout, top, "NWell")
    return ties.interacting(contacts), contacts


# GUARD RING
def guard_ring(layout, top):
    """guard_ring_breaks and guard_ring_outside_um2.

    The ring is the substrate tie with a hole whose outline encloses the most. Without one, every tie on the outline
    of the ties' bounding box counts as a piece of an open ring, and the openings are as many as the pieces, at least
    one. The area outside counts every device layer.
    """
    dbu = layout.dbu
    ties, contacts = substrate_ties(layout, top)
    devices = db.Region()
    for name in DEVICE_LAYERS:
        devices += region(layout, top, name)
    devices.merge()

    labels = vss_labels(layout, top)
    if not labels:
        raise RuleError("no VSS label on Metal1 in the top cell")
    spots = db.Region([db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1) for text in labels])
    vss_metal = region(layout, top, "Metal1").interacting(spots)
    if vss_metal.is_empty():
        raise RuleError("the VSS label lies on no Metal1")

    closed = [polygon for polygon in ties.each() if polygon.holes() > 0]
    if closed:
        ring = max(closed, key=lambda polygon: hull_of(polygon).area())
        if db.Region(ring).interacting(contacts & vss_metal).is_empty():
            raise RuleError("the guard ring is not on the Metal1 that carries the VSS label")
        hull = db.Region(hull_of(ring))
        outside = devices - hull
        return {"guard_ring_breaks": 0, "guard_ring_outside_um2": outside.area() * dbu * dbu}

    outline = ties.bbox()
    pieces = [polygon for polygon in ties.each() if touches_outline(polygon.bbox(), outline)]
    outside = devices - ties
    return {"guard_ring_breaks": max(len(pieces), 1), "guard_ring_outside_um2": outside.area() * dbu * dbu}


def hull_of(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def touches_outline(box, outline):
    return (box.left == outline.left or box.right == outline.right or box.bottom == outline.bottom
            or box.top == outline.top)


# LU.B
def segments(polygons):
    """Every edge of the region as rows x0, y0, x1, y1 (dbu)."""
    return np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in polygons.edges().each()], dtype=float)


def distance(points, edges):
    """Least distance from each point to the edges (dbu)."""
    start = edges[:, :2]
    along = edges[:, 2:] - start
    length = np.maximum((along * along).sum(axis=1), 1e-12)
    result = np.full(len(points), np.inf)
    for chunk in range(0, len(points), 2000):
        part = points[chunk:chunk + 2000]
        offset = part[:, None, :] - start[None, :, :]
        t = np.clip((offset * along[None, :, :]).sum(axis=2) / length[None, :], 0.0, 1.0)
        nearest = start[None, :, :] + t[:, :, None] * along[None, :, :]
        gap = np.sqrt(((part[:, None, :] - nearest) ** 2).sum(axis=2))
        result[chunk:chunk + 2000] = gap.min(axis=1)
    return result


def lu_b(layout, top):
    """lu_b_um: the greatest distance from N+ Activ outside NWell to a contacted substrate tie."""
    dbu = layout.dbu
    ties, _ = substrate_ties(layout, top)
    n_plus = (region(layout, top, "Activ") - region(layout, top, "pSD") - region(layout, top, "nSDBlock")
              - region(layout, top, "NWell"))
    if n_plus.is_empty():
        return {"lu_b_um": 0.0}
    if ties.is_empty():
        raise RuleError("N+ Activ lies outside NWell but the layout has no substrate tie")
    edges = segments(ties)
    step = LU_GRID_UM / dbu

    # Grid over each box of N+, its corners and edges included.
    boxes = [polygon.bbox() for polygon in n_plus.decompose_trapezoids_to_region().each()]
    points, owners = [], []
    for index, box in enumerate(boxes):
        xs = np.linspace(box.left, box.right, max(2, int(np.ceil(box.width() / step)) + 1))
        ys = np.linspace(box.bottom, box.top, max(2, int(np.ceil(box.height() / step)) + 1))
        grid = np.array(np.meshgrid(xs, ys)).reshape(2, -1).T
        points.append(grid)
        owners.append(np.full(len(grid), index))
    points = np.concatenate(points)
    owners = np.concatenate(owners)
    far = distance(points, edges)

    # Refine the farthest points within their boxes, since the farthest point may lie between two ties.
    best = far.max()
    for index in np.argsort(far)[::-1][:LU_REFINED]:
        box = boxes[owners[index]]
        bounds = [(box.left, box.right), (box.bottom, box.top)]
        result = optimize.minimize(lambda p: -distance(np.array([p]), edges)[0], points[index], method="Nelder-Mead",
                                   bounds=bounds, options={"xatol": 0.01, "fatol": 0.01})
        best = max(best, -result.fun)
    return {"lu_b_um": best * dbu}


# WIDE-METAL SPACING
def wide_spacing(layout, top):
    """Violations of each wide-line rule, and the least space beside a wide line on each layer (um)."""
    dbu = layout.dbu
    figures = {}
    metals = {}
    for name, layer, width, run, space, search in WIDE_RULES:
        metal = metals.setdefault(layer, region(layout, top, layer))
        half = int(round(width / dbu / 2))
        wide = metal.sized(-half).sized(half) & metal
        # A run of more than run_um starts 1 dbu above it.
        projection = int(round(run / dbu)) + 1
        # The check runs unshielded, since each wide line lies in both regions and would otherwise shield itself.
        pairs = metal.separation_check(wide, int(round(search / dbu)), False, db.Region.Euclidian, None, projection,
                                       None, False)
        close = [pair for pair in pairs.each() if pair.distance() < int(round(space / dbu))]
        spots = db.Region([pair.polygon(1) for pair in close]).merged()
        figures[f"{name}_violations"] = spots.count()
        if name in LEAST_SPACE and pairs.count():
            figures[LEAST_SPACE[name]] = min(pair.distance() for pair in pairs.each()) * dbu
    return figures


# ANTENNAS
def antenna(gds, cell, work, deck=None):
    """antenna_violations: items in the report of the kit's antenna deck, run in batch on one thread."""
    if deck is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RuleError("PDK_ROOT is not set, so the kit's antenna deck cannot be found")
        deck = Path(root) / ANTENNA_DECK
    deck = Path(deck)
    if not deck.is_file():
        raise RuleError(f"the antenna deck {deck} not found")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    report = work / "antenna.lyrdb"
    log = work / "antenna.log"
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}", "-rd", f"topcell={cell}",
               "-rd", f"report={report.resolve()}", "-rd", f"log={log.resolve()}", "-rd", "threads=1",
               "-rd", "run_mode=deep"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=DECK_TIMEOUT_S)
    except FileNotFoundError:
        raise RuleError("klayout not found on PATH")
    except subprocess.TimeoutExpired:
        raise RuleError(f"the antenna deck ran past {DECK_TIMEOUT_S} s")
    if done.returncode != 0:
        tail = (done.stderr or done.stdout).strip().splitlines()[-3:]
        raise RuleError(f"the antenna deck failed with exit {done.returncode}: {' '.join(tail)}")
    if not report.is_file():
        raise RuleError(f"the antenna deck wrote no report {report}")
    database = rdb.ReportDatabase("antenna")
    try:
        database.load(str(report))
    except RuntimeError as error:
        raise RuleError(f"the antenna report {report} cannot be read: {error}")
    categories = [category.name() for category in database.each_category()]
    if not any(name.startswith("Ant.") for name in categories):
        raise RuleError(f"the antenna report {report} holds no antenna rule")
    return {"antenna_violations": database.num_items()}


# LAYOUT AGAINST NETLIST
def netlist_gate_area(path):
    """Total w times l of the transistors in an extracted netlist (um2)."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"the netlist {path} not found")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    total = 0.0
    for line in lines:
        if not TRANSISTOR.match(line):
            continue
        sizes = {name.lower(): text for name, text in SIZE.findall(line)}
        if set(sizes) != {"w", "l"}:
            raise RuleError(f"{path}: a transistor without w and l: {line.strip()[:80]}")
        try:
            total += scan_eng(sizes["w"]) * scan_eng(sizes["l"]) * 1e12
        except ValueError:
            raise RuleError(f"{path}: a size that is not a number: {line.strip()[:80]}")
    if total == 0:
        raise RuleError(f"{path} holds no transistor")
    return total


def check_netlist(layout, top, netlist):
    """The layout is the one extracted: its gate area is the netlist's."""
    gates = (region(layout, top, "Activ") & region(layout, top, "GatPoly")).area() * layout.dbu ** 2
    extracted = netlist_gate_area(netlist)
    if abs(gates - extracted) > GATE_AREA_TOLERANCE * extracted:
        raise RuleError(f"the layout's gate area {gates:.3f} um2 is not the netlist's {extracted:.3f} um2, "
                        f"so the netlist {netlist} was not extracted from this layout")


# MAIN
def measure(gds, cell=CELL, work=None, deck=None, netlist=None):
    layout, top = read(gds, cell)
    if netlist:
        check_netlist(layout, top, netlist)
    else:
        print("rules: no extracted netlist given, so the layout is not compared with one", file=sys.stderr)
    figures = {}
    figures.update(guard_ring(layout, top))
    figures.update(lu_b(layout, top))
    figures.update(wide_spacing(layout, top))
    with tempfile.TemporaryDirectory() as folder:
        figures.update(antenna(gds, cell, work or folder, deck))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Our layout rule check: guard ring, LU.b, wide-metal spacing and "
                                                 "the kit's antenna deck.")
    parser.add_argument("gds", nargs="?", default="build/gds/sbmixer.gds")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--work", help="folder for the antenna deck's report and log")
    parser.add_argument("--antenna-deck", help="the antenna deck, by default the kit's")
    parser.add_argument("--netlist", help="the netlist extracted from the layout, by default $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)
    work = args.work or os.environ.get("SIGNOFF_DIR")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    try:
        figures = measure(args.gds, args.cell, work, args.antenna_deck, netlist)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
