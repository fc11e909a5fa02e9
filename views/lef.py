import argparse
import sys
from pathlib import Path

import klayout.db as db

from ports import CELL, DIRECTIONS, PortError, read_ports

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sbmixer.toml"

# Metals by the names of the kit's technology LEF, bottom up, with their GDS layer numbers. Metal is drawn on
# datatype 0 and port labels are texts on datatype 25 of their metal.
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
DRAWING = 0
LABEL = 25
# Cuts that join each metal to the next, and the MIM top plate that Vmim joins to TopMetal1, for tracing nets.
CUTS = [("Metal1", 19, "Metal2"), ("Metal2", 29, "Metal3"), ("Metal3", 49, "Metal4"), ("Metal4", 66, "Metal5"),
        ("Metal5", 125, "TopMetal1"), ("TopMetal1", 133, "TopMetal2")]
MIM, VMIM = 36, 129
# A long POLYGON goes on over several lines of this many points.
POINTS_A_LINE = 8
# The kit's LEF has 1000 database units to the micron, so every coordinate is a whole number of nm.
DBU_UM = 0.001

# LEF's words for each direction, and the supplies' USE.
LEF_DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


# READING
def read(path, cell):
    """The layout and its top cell, flattened."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path} not found; run 'make gds' first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path} is not a readable layout: {error}")
    if abs(layout.dbu - DBU_UM) > 1e-9:
        raise LefError(f"{path} has a database unit of {layout.dbu:g} um, not {DBU_UM:g} um")
    if not layout.has_cell(cell):
        raise LefError(f"{path} has no cell {cell}")
    top = layout.cell(cell)
    top.flatten(True)
    if top.bbox().empty():
        raise LefError(f"the cell {cell} in {path} is empty")
    return layout, top


def metal(layout, top, number):
    index = layout.find_layer(number, DRAWING)
    if index is None:
        return db.Region()
    return db.Region(top.shapes(index)).merged()


def labels(layout, top, ports):
    """{port: [(metal, point)]} of the texts on the label datatype of each metal."""
    found = {port: [] for port in ports}
    for name, number in METALS.items():
        index = layout.find_layer(number, LABEL)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            if text.string in found:
                found[text.string].append((name, db.Point(text.x, text.y)))
    return found


def nets(layout, top):
    """The metal stack, its cuts and the MIM plate traced into nets."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(number, DRAWING), name) for name, number in METALS.items()}
    for name in layers.values():
        extractor.connect(name)
    for below, number, above in CUTS:
        cut = extractor.make_layer(layout.layer(number, DRAWING), f"cut{number}")
        extractor.connect(cut)
        extractor.connect(layers[below], cut)
        extractor.connect(cut, layers[above])
    plate = extractor.make_layer(layout.layer(MIM, DRAWING), "mim")
    via = extractor.make_layer(layout.layer(VMIM, DRAWING), "vmim")
    extractor.connect(plate)
    extractor.connect(via)
    extractor.connect(plate, via)
    extractor.connect(via, layers["TopMetal1"])
    extractor.extract_netlist()
    return extractor, layers


# ABSTRACT
def abstract(layout, top, ports):
    """Outline, pins as {port: {metal: region}} and obstructions as {metal: region}, in dbu.

    The outline bounds every layer of the flattened cell, implants and labels included.
    """
    for port in ports:
        if port not in DIRECTIONS:
            raise LefError(f"the port {port} has no direction in views/ports.py")
    metals = {name: metal(layout, top, number) for name, number in METALS.items()}
    extractor, layers = nets(layout, top)
    owners = {}
    pins = {}
    for port, spots in labels(layout, top, ports).items():
        if not spots:
            raise LefError(f"the port {port} has no label on datatype {LABEL} of {', '.join(METALS)}")
        pins[port] = {}
        for name, point in spots:
            # A label touches a polygon that holds its point inside or on an edge.
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            under = db.Region([polygon for polygon in metals[name].interacting(spot).each() if polygon.inside(point)])
            if under.is_empty():
                raise LefError(f"the label {port} at {microns(point.x)}, {microns(point.y)} lies on no {name}")

            # Each net is probed inside its polygon, since a label may sit on an edge.
            for polygon in under.each():
                inside = polygon.decompose_trapezoids()[0].bbox().center()
                net = extractor.probe_net(layers[name], inside)
                if net is None:
                    raise LefError(f"no net was traced under the label {port} on {name}")
                owner = owners.setdefault(net.cluster_id, port)
                if owner != port:
                    raise LefError(f"the ports {owner} and {port} are labelled on one net")
            pins[port].setdefault(name, db.Region())
            pins[port][name] += under
        clusters = {cluster for cluster, owner in owners.items() if owner == port}
        if len(clusters) > 1:
            raise LefError(f"the labels of {port} lie on {len(clusters)} nets that no metal joins")

    obstructions = {}
    for name, region in metals.items():
        for shapes in pins.values():
            region = region - shapes.get(name, db.Region())
        obstructions[name] = region.merged()
    return top.bbox(), pins, obstructions


# WRITING
def microns(value):
    return f"{value / 1000:.3f}"


def shapes(region):
    """LEF lines of a region, sorted from the bottom left: RECT for a box and POLYGON for any other merged polygon.

    Merged polygons keep the file exact and small. LEF has no holes, so a polygon with holes is cut into convex
    pieces, which are rectangles on Manhattan metal.
    """
    pieces = []
    for polygon in region.merged().each():
        if polygon.holes():
            pieces += [piece for piece in polygon.decompose_convex(db.Polygon.PO_any)]
        else:
            pieces.append(polygon)
    lines = []
    for piece in pieces:
        if piece.is_box():
            box = piece.bbox()
            key = (box.bottom, box.left, box.top, box.right, 0, [])
            text = f"RECT {microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)} ;"
        else:
            points = list(piece.each_point_hull())
            box = piece.bbox()
            key = (box.bottom, box.left, box.top, box.right, 1, [(point.y, point.x) for point in points])
            pairs = [f"{microns(point.x)} {microns(point.y)}" for point in points]
            rows = [" ".join(pairs[start:start + POINTS_A_LINE]) for start in range(0, len(pairs), POINTS_A_LINE)]
            text = "POLYGON " + "\n  ".join(rows) + " ;"
        lines.append((key, text))
    return [text for _, text in sorted(lines)]


def indent(texts, spaces):
    return [" " * spaces + line for text in texts for line in text.split("\n")]


def lef(cell, outline, pins, obstructions):
    lines = [
        "# Generated by views/lef.py from the block's GDS.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {microns(-outline.left)} {microns(-outline.bottom)} ;",
        f"  SIZE {microns(outline.width())} BY {microns(outline.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    for port, layers in pins.items():
        direction, use = LEF_DIRECTIONS[DIRECTIONS[port]], USES.get(port, "SIGNAL")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for name in METALS:
            if name in layers:
                lines += [f"      LAYER {name} ;"] + indent(shapes(layers[name]), 8)
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for name in METALS:
        if not obstructions[name].is_empty():
            lines += [f"    LAYER {name} ;"] + indent(shapes(obstructions[name]), 6)
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the LEF abstract of the block from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--ports", help="the ports in order, by default those of the cell in --config")
    parser.add_argument("--config", default=str(CONFIG), help="the signoff configuration that lists the cell's ports")
    args = parser.parse_args(argv)
    try:
        ports = args.ports.split() if args.ports else read_ports(args.config, args.cell)
        if len(set(ports)) != len(ports):
            raise LefError(f"a port is named twice in {' '.join(ports)}")
        layout, top = read(args.gds, args.cell)
        text = lef(args.cell, *abstract(layout, top, ports))
    except (LefError, PortError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except OSError as error:
        print(f"lef: {out} cannot be written: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
