import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402
import sbmixer  # noqa: E402
import templates  # noqa: E402
GDS = ROOT / "build" / "gds" / "sbmixer.gds"
SIZING = ROOT / "build" / "sizing.json"
CELL = "sbmixer"
LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "pSD": 14, "NWell": 31, "MIM": 36, "PolyRes": 128}
LABEL = (8, 25)
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
DAC_PORTS = ("D0", "D1", "D2", "D3", "D4")
# Two shapes count as mirror images when they differ by less than this (nm).
TOLERANCE = 5
# A row's end dummies lie within this distance of its outer pieces (nm).
REACH = 3000


class LayoutMissing(Exception):
    pass


# READING
def read_gds(path):
    try:
        return rules.load(path, CELL)
    except rules.RuleError as error:
        raise LayoutMissing(str(error))


def read_sizing(path=SIZING):
    if not Path(path).is_file():
        raise LayoutMissing(f"{path} does not exist; run 'make netlist gds' first")
    return json.loads(Path(path).read_text())["devices"]


def layer(layout, name):
    return layout.layer(LAYERS[name], 0)


def shapes_of(layout, instance, name):
    """The shapes of one layer of an instance's cell, in the top cell's coordinates."""
    region = db.Region(instance.cell.begin_shapes_rec(layer(layout, name)))
    return region.transformed(instance.trans).merged()


def instances(layout):
    return list(layout.cell(CELL).each_inst())


def centre_x(layout):
    box = layout.cell(CELL).bbox()
    return (box.left + box.right) / 2


def mos_shape(layout, instance):
    """(gate count, finger width, gate length) in nm, or None for a cell that is no transistor."""
    activ = shapes_of(layout, instance, "Activ")
    gates = shapes_of(layout, instance, "GatPoly") & activ
    if activ.count() != 1 or gates.is_empty():
        return None
    boxes = sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.left)
    return len(boxes), boxes[0].height(), boxes[0].width()


def wanted_mos(device):
    return int(device["ng"]), round(device["w_um"] * 1000 / int(device["ng"])), round(device["l_um"] * 1000)


def matching(layout, shape):
    return [instance for instance in instances(layout) if mos_shape(layout, instance) == shape]


# CONNECTIVITY
class Nets:
    """Nets of the top cell on poly, contacts and Metal1 to Metal4, probed at points."""

    STACK = [("GatPoly", 5), ("Cont", 6), ("Metal1", 8), ("Via1", 19), ("Metal2", 10), ("Via2", 29), ("Metal3", 30),
             ("Via3", 49), ("Metal4", 50)]

    def __init__(self, layout):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.cell(CELL), []))
        self.regions = {name: self.l2n.make_layer(layout.layer(number, 0), name) for name, number in self.STACK}
        names = [name for name, _ in self.STACK]
        for name in names:
            self.l2n.connect(self.regions[name])
        for lower, upper in zip(names, names[1:]):
            self.l2n.connect(self.regions[lower], self.regions[upper])
        self.l2n.extract_netlist()

    def at(self, name, box):
        net = self.l2n.probe_net(self.regions[name], box.center().to_dtype(self.l2n.internal_layout().dbu))
        if net is None:
            raise AssertionError(f"no {name} net at {box}")
        return net.cluster_id


# EXTRACTION
def switch_rows(layout, sizing):
    """Rows of the switching pieces and dummies, left to right: [(kind, x, class key)], kind 'piece' or 'dummy'."""
    shape = wanted_mos(sizing["M2"])
    shapes = {shape, wanted_mos(sizing["M3"])}
    pieces = [instance for instance in instances(layout) if mos_shape(layout, instance) in shapes]
    expected = int(sizing["M2"]["count"]) + int(sizing["M3"]["count"])
    if len(pieces) != expected:
        raise AssertionError(f"found {len(pieces)} switch pieces of {sorted(shapes)}, expected {expected}")
    nets = Nets(layout)
    dummy_shape = (1, shape[1], shape[2])
    rows = {}
    for instance in pieces:
        strips = sorted(shapes_of(layout, instance, "Metal1").each(), key=lambda p: p.bbox().left)
        key = frozenset(nets.at("Metal1", strip.bbox()) for strip in strips)
        y = instance.bbox().bottom
        rows.setdefault(y, []).append(("piece", instance.bbox().left, key))
    left = min(instance.bbox().left for instance in pieces) - REACH
    right = max(instance.bbox().right for instance in pieces) + REACH
    for instance in matching(layout, dummy_shape):
        y = instance.bbox().bottom
        if y not in rows or not left <= instance.bbox().left <= right:
            continue
        strips = [p.bbox() for p in shapes_of(layout, instance, "Metal1").each()]
        gate = shapes_of(layout, instance, "GatPoly").bbox()
        terminals = {nets.at("Metal1", box) for box in strips} | {nets.at("GatPoly", gate)}
        kind = "dummy" if len(terminals) == 1 else "device"
        rows[y].append((kind, instance.bbox().left, None))
    return [sorted(row, key=lambda item: item[1]) for _, row in sorted(rows.items())]


# CHECKS
def check_common_centroid(rows):
    """Two rows of pieces, each with a shorted dummy at both ends, in the order ABBA over BAAB."""
    if len(rows) != 2:
        raise AssertionError(f"expected two rows of switch pieces, found {len(rows)}")
    orders = []
    for index, row in enumerate(rows):
        kinds = [kind for kind, _, _ in row]
        if kinds[0] != "dummy" or kinds[-1] != "dummy" or "dummy" in kinds[1:-1]:
            raise AssertionError(f"row {index} is {kinds}; it needs a shorted dummy at both ends and none inside")
        orders.append([key for kind, _, key in row if kind == "piece"])
    keys = sorted({key for order in orders for key in order}, key=lambda key: sorted(key))
    if len(keys) != 2:
        raise AssertionError(f"the pieces fall into {len(keys)} drain nets, not two")
    a = orders[0][0]
    b = keys[1] if keys[0] == a else keys[0]
    if orders[0] != [a, b, b, a] or orders[1] != [b, a, a, b]:
        names = [["A" if key == a else "B" for key in order] for order in orders]
        raise AssertionError(f"the rows read {''.join(names[0])} and {''.join(names[1])}, not ABBA and BAAB")


def check_mirror(layout, pair, names=("Activ", "GatPoly", "Metal1", "PolyRes", "MIM")):
    """The second instance is the first one mirrored about the block's centre line."""
    if len(pair) != 2:
        raise AssertionError(f"expected a pair of instances, found {len(pair)}")
    mirror = db.Trans(db.Trans.M90, int(round(2 * centre_x(layout))), 0)
    for name in names:
        first = shapes_of(layout, pair[0], name).transformed(mirror)
        second = shapes_of(layout, pair[1], name)
        if not (first ^ second).sized(-TOLERANCE).is_empty():
            raise AssertionError(f"{name} of the pair at x={pair[0].bbox().left} and x={pair[1].bbox().left} "
                                 f"is not mirrored about x={centre_x(layout) / 1000:.3f} um")


def dac_instances(layout, sizing):
    """The trim DAC's transistors: its unit, bit switch and sign switch shapes without NWell, from the sink row up."""
    shapes = {wanted_mos(sizing[name]) for name in ("MD0", "MW0", "MSP")}
    found = [instance for instance in instances(layout)
             if mos_shape(layout, instance) in shapes and shapes_of(layout, instance, "NWell").is_empty()]
    units = [instance for instance in found if mos_shape(layout, instance) == wanted_mos(sizing["MD0"])]
    if not units:
        raise AssertionError("found no DAC unit")
    floor = min(instance.bbox().bottom for instance in units)
    return [instance for instance in found if instance.bbox().bottom >= floor]


def check_mirrored_group(layout, group, names=("Activ", "GatPoly", "Metal1")):
    """The group's shapes, taken together, are their own mirror image about the block's centre line."""
    mirror = db.Trans(db.Trans.M90, int(round(2 * centre_x(layout))), 0)
    for name in names:
        region = db.Region()
        for instance in group:
            region += shapes_of(layout, instance, name)
        region.merge()
        if not (region.transformed(mirror) ^ region).sized(-TOLERANCE).is_empty():
            raise AssertionError(f"{name} of the group is not mirrored about x={centre_x(layout) / 1000:.3f} um")


def check_ports_on_metal(layout, ports):
    """Each port has a label in the top cell on the text purpose of a metal, over that metal's own shapes there."""
    top = layout.cell(CELL)
    found = set()
    for number in METALS.values():
        metal = db.Region(top.shapes(layout.layer(number, 0)))
        for shape in top.shapes(layout.layer(number, LABEL[1])).each(db.Shapes.STexts):
            text = shape.text
            spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            if text.string in ports and metal.interacting(spot).count():
                found.add(text.string)
    if missing := [port for port in ports if port not in found]:
        raise AssertionError(f"the ports {missing} have no label on metal in the top cell")


# FIXTURES
@pytest.fixture(scope="module")
def layout():
    try:
        return read_gds(GDS)
    except LayoutMissing as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def sizing():
    try:
        return read_sizing()
    except LayoutMissing as error:
        pytest.fail(str(error))


def broken_copy(layout):
    return layout.dup()


def flattened(layout):
    copy = layout.dup()
    top = copy.cell(CELL)
    top.flatten(True)
    return copy, top


def pair(layout, shape):
    found = matching(layout, shape)
    return sorted(found, key=lambda instance: instance.bbox().left)


def resistor_pair(layout, device):
    wanted = sorted((round(device["w_um"] * 1000), round(device["l_um"] * 1000)))
    found = []
    for instance in instances(layout):
        body = shapes_of(layout, instance, "PolyRes")
        if body.count() == 1 and sorted((body.bbox().width(), body.bbox().height())) == wanted:
            found.append(instance)
    return sorted(found, key=lambda instance: instance.bbox().left)


def capacitor_pair(layout, device):
    wanted = (round(device["w_um"] * 1000), round(device["l_um"] * 1000))
    found = [instance for instance in instances(layout)
             if (lambda box: (box.width(), box.height()))(shapes_of(layout, instance, "MIM").bbox()) == wanted]
    return sorted(found, key=lambda instance: instance.bbox().left)


def move(instance, dx, dy):
    instance.transform(db.Trans(dx, dy))


# TESTS
def test_missing_gds_fails_clearly(tmp_path):
    with pytest.raises(LayoutMissing, match="not found; run 'make gds' first"):
        read_gds(tmp_path / "nothing.gds")


def test_garbled_gds_fails_clearly(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(LayoutMissing):
        read_gds(garbled)


def test_switch_pair_is_common_centroid(layout, sizing):
    check_common_centroid(switch_rows(layout, sizing))


def test_common_centroid_check_catches_swapped_pieces(layout, sizing):
    rows = switch_rows(layout, sizing)
    row = rows[0]
    row[1], row[2] = (row[2][0], row[1][1], row[2][2]), (row[1][0], row[2][1], row[1][2])
    with pytest.raises(AssertionError, match="not ABBA and BAAB"):
        check_common_centroid(rows)


def test_common_centroid_check_catches_missing_dummy(layout, sizing):
    broken = broken_copy(layout)
    shape = wanted_mos(sizing["M2"])
    rows_y = {instance.bbox().bottom for instance in matching(broken, shape)}
    dummy = min((instance for instance in matching(broken, (1, shape[1], shape[2])) if instance.bbox().bottom in rows_y),
                key=lambda instance: instance.bbox().left)
    dummy.delete()
    with pytest.raises(AssertionError, match="dummy at both ends"):
        check_common_centroid(switch_rows(broken, sizing))


def test_transconductor_halves_are_mirrored(layout, sizing):
    check_mirror(layout, pair(layout, wanted_mos(sizing["M1"])))


def test_mirror_check_catches_shifted_half(layout, sizing):
    broken = broken_copy(layout)
    halves = pair(broken, wanted_mos(sizing["M1"]))
    move(halves[1], 100, 0)
    with pytest.raises(AssertionError, match="not mirrored"):
        check_mirror(broken, pair(broken, wanted_mos(sizing["M1"])))


@pytest.mark.parametrize("name", ["RLP", "R2P"])
def test_loads_are_mirrored(layout, sizing, name):
    check_mirror(layout, resistor_pair(layout, sizing[name]))


def test_mirror_check_catches_shifted_load(layout, sizing):
    broken = broken_copy(layout)
    loads = resistor_pair(broken, sizing["RLP"])
    move(loads[0], 0, 200)
    with pytest.raises(AssertionError, match="not mirrored"):
        check_mirror(broken, resistor_pair(broken, sizing["RLP"]))


@pytest.mark.parametrize("name", ["CLOP", "C2P"])
def test_capacitor_pairs_are_mirrored(layout, sizing, name):
    check_mirror(layout, capacitor_pair(layout, sizing[name]))


def test_guard_ring_is_closed(layout):
    # Our rule check reads a flattened copy, and the fixture is shared with the other tests.
    ring = rules.guard_ring(*flattened(layout))
    assert ring == {"guard_ring_breaks": 0, "guard_ring_outside_um2": 0}


def test_ring_check_catches_a_gap(layout):
    broken, top = flattened(layout)
    box = top.bbox()
    cut = db.Region(db.Box(box.left - 100, box.center().y - 1000, box.left + 3000, box.center().y + 1000))
    for index in broken.layer_indexes():
        kept = db.Region(top.shapes(index)) - cut
        top.shapes(index).clear(db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths)
        top.shapes(index).insert(kept)
    assert rules.guard_ring(broken, top)["guard_ring_breaks"] >= 1


def test_dac_ports_are_on_metal(layout):
    check_ports_on_metal(layout, DAC_PORTS)


def test_port_check_catches_a_missing_label(layout):
    broken = broken_copy(layout)
    top = broken.cell(CELL)
    for number in METALS.values():
        shapes = top.shapes(broken.layer(number, LABEL[1]))
        for shape in list(shapes.each(db.Shapes.STexts)):
            if shape.text.string == "D2":
                shapes.erase(shape)
    with pytest.raises(AssertionError, match="D2"):
        check_ports_on_metal(broken, DAC_PORTS)


def test_dac_has_every_unit_switch_and_dummy(layout, sizing):
    names = [f"MD{bit}" for bit in range(4)] + [f"MW{bit}" for bit in range(4)] + ["MDB", "MSP", "MSN"]
    # One shorted dummy closes each end of the sink row.
    assert len(dac_instances(layout, sizing)) == sum(int(sizing[name]["count"]) for name in names) + 2


def test_dac_halves_are_mirrored(layout, sizing):
    check_mirrored_group(layout, dac_instances(layout, sizing))


def test_mirror_check_catches_a_shifted_dac_unit(layout, sizing):
    broken = broken_copy(layout)
    group = dac_instances(broken, sizing)
    move(group[len(group) // 2], 100, 0)
    with pytest.raises(AssertionError, match="not mirrored"):
        check_mirrored_group(broken, dac_instances(broken, sizing))


def test_dac_plan_splits_each_bit_and_puts_odd_units_at_the_centre():
    devices = {f"MD{bit}": {"count": 2 ** bit} for bit in range(4)}
    devices["MDB"] = {"count": 5}
    half, centre, below = sbmixer.dac_plan(devices)
    assert (centre, below) == ("MD0", "MDB")
    assert sorted(half) == ["MD1", "MD2", "MD2", "MD3", "MD3", "MD3", "MD3", "MDB", "MDB"]
    # Each kind spans the half rather than bunching at one end.
    assert half[0] == "MD3" and half[-1] == "MD3"
    devices["MD1"]["count"] = 3
    with pytest.raises(sbmixer.LayoutError, match="odd counts"):
        sbmixer.dac_plan(devices)


# OTHER SIZINGS
# These capture the kit's PCells for a sizing of their own, so they need KLayout and the kit but no built layout.
def capture(sizing, folder):
    """Writes sizing to folder and captures its PCells there; returns the capture's path."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's PCells cannot be captured")
    path = folder / "sizing.json"
    path.write_text(json.dumps(sizing))
    pcells = folder / "pcells.json"
    environment = dict(os.environ, SIZING=str(path), PCELLS=str(pcells), TMPDIR=str(folder),
                       KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "capture.py")], env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0 or not pcells.is_file():
        pytest.fail(f"the capture failed: {result.stderr.strip()}")
    return path, pcells


@pytest.mark.parametrize("width, fingers", [(15.0, 5), (15.0, 8), (20.0, 10)])
def test_small_transconductor_keeps_the_nmos_group_clear_of_the_pole_resistor(tmp_path, width, fingers):
    sizing = json.loads((ROOT / "tests" / "cases" / "hand_sizing.json").read_text())
    sizing["devices"]["M1"].update(w_um=width, ng=fingers)
    path, pcells = capture(sizing, tmp_path)
    block = sbmixer.build(sbmixer.load_sizing(path), pcells)
    pole = block.placed["R2N"].bbox()
    assert pole[2] > block.placed["M1_1"].bbox()[2]
    nmos = [block.placed[name].bbox() for name in block.groups["nmos"]]
    assert min(box[0] for box in nmos) - pole[2] >= 1000


# SIZER CORNERS
# Sizings at the corners of the sizer's ranges. Each once stopped the generator or failed DRC: long loads over small
# switches met on the centre line, small capacitors left TopMetal1 shields too near a top plate or a notch between
# two shields, the right column's lines met the IFN landing, and under a large core the column's VSS ends closed a
# cycle in the track order.
CORNERS = {
    "long loads over small switches": {"M2": 3, "M3": 8, "RLP": 6.0, "CRF": 40.0, "CIF": 60.0, "CLOP": 32.0,
                                       "C2P": 25.0},
    "small capacitors": {"M1": (48, 0.35), "M2": 3, "M3": 3, "RLP": 2.5, "R2P": 4.0, "CRF": 40.0, "CIF": 35.0,
                         "CLOP": 20.0, "C2P": 25.0},
    "large core and capacitors": {"M1": (48, 0.18), "M2": 8, "M3": 8, "MP3": 3, "RT": 15.0, "RS": 10.0,
                                  "CRF": 60.0, "CIF": 60.0, "CLOP": 32.0, "C2P": 35.0},
    "sizes in odd tenths": {"M1": (34, 0.18), "M2": 7, "M3": 7, "RLP": 4.7, "R2P": 11.3, "RT": 41.3, "RB1": 33.3,
                            "CRF": 47.3, "CIF": 52.7, "CLOP": 23.9, "C2P": 29.3},
}
MIRRORS = {"RLP": "RLN", "R2P": "R2N", "CLOP": "CLON", "C2P": "C2N"}
TOP_PLATES = {"CRF": "RF", "CIF": "DP", "CLOP": "LOP", "CLON": "LON", "C2P": "IFP", "C2N": "IFN"}
TOP_METAL_SPACE = 1640


def resized(changes):
    """The hand sizing with fingers, lengths and sides changed as the sizer may change them."""
    sizing = json.loads((ROOT / "tests" / "cases" / "hand_sizing.json").read_text())
    devices = sizing["devices"]
    for name, value in changes.items():
        for target in (name, MIRRORS.get(name)):
            if target is None:
                continue
            device = devices[target]
            if name == "M1":
                device.update(ng=value[0], w_um=2.0 * value[0], l_um=value[1])
                devices["MB"]["l_um"] = value[1]
            elif name == "MP3":
                device["count"] = value
            elif device["model"] == "sg13_lv_nmos":
                device.update(ng=value, w_um=2.0 * value)
            elif device["model"] == "rppd":
                device["l_um"] = value
            else:
                device.update(w_um=value, l_um=value)
    return sizing


def check_top_metal(block, extra=()):
    """TopMetal1, with extra (box, net) pairs, keeps TM1.b, space and notch, and no two nets touch."""
    boxes = block.metal("TopMetal1") + [(block.placed[name].terminal("top"), net) for name, net in TOP_PLATES.items()]
    boxes += list(extra)
    for index, (box, net) in enumerate(boxes):
        for other, other_net in boxes[index + 1:]:
            if net != other_net and sbmixer.apart(box, other) <= 0:
                raise AssertionError(f"TopMetal1 of {net} at {box} touches {other_net} at {other}")
    region = db.Region()
    for box, _ in boxes:
        region.insert(db.Box(*box))
    found = [pair.bbox() for pair in region.merged().space_check(TOP_METAL_SPACE).each()]
    if found:
        raise AssertionError(f"TopMetal1 comes nearer than {TOP_METAL_SPACE} nm to itself at {found[0]}")


@pytest.fixture(scope="module", params=sorted(CORNERS))
def corner(request, tmp_path_factory):
    path, pcells = capture(resized(CORNERS[request.param]), tmp_path_factory.mktemp("corner"))
    return sbmixer.build(sbmixer.load_sizing(path), pcells)


def test_corner_keeps_the_loads_apart(corner):
    assert corner.placed["RLN"].bbox()[0] - corner.placed["RLP"].bbox()[2] >= 2 * sbmixer.LOAD_CENTRE


def test_corner_keeps_top_metal_spacing(corner):
    check_top_metal(corner)


def test_top_metal_check_catches_a_shield_near_a_plate(corner):
    plate = corner.placed["CRF"].terminal("top")
    shield = [plate[0], plate[3] + 1000, plate[0] + 2000, plate[3] + 3000]
    with pytest.raises(AssertionError, match="comes nearer"):
        check_top_metal(corner, [(shield, "VSS")])


def test_corner_keeps_the_column_lines_clear_of_the_if_landing(corner):
    landing = corner.placed["C2N"].bbox()[2] + sbmixer.LANDING
    near = [pin for pin in corner.pins if pin["net"] != "IFN" and abs(pin["x"] - landing) < sbmixer.PIN_CLEARANCE]
    assert not [pin for pin in near if pin["side"] == "above"]


def test_corner_ties_the_column_vss_ends_to_the_ring(corner):
    column = min(corner.placed[name].bbox()[0] for name in sbmixer.RIGHT_COLUMN)
    assert not [pin for pin in corner.pins if pin["net"] == "VSS" and pin["side"] == "above" and pin["x"] >= column]
    ring = corner.size[1] - sbmixer.RING + sbmixer.RING_INSET
    for name in ("RT", "RS"):
        head = corner.placed[name].terminal("minus")
        assert any(net == "VSS" and box[0] <= head[0] and box[2] >= head[2] and box[1] <= head[1] and box[3] > ring
                   for box, net in corner.metal("Metal1"))


# CHANNEL ROUTER
# These build a block from via templates written here, so they need neither the kit nor a built layout.
PAD = [-145, -100, 145, 100]
VIA_LAYERS = {"via12": ("Metal1", "Metal2"), "via23": ("Metal2", "Metal3"), "via34": ("Metal3", "Metal4"),
              "via45": ("Metal4", "Metal5")}


def via_block():
    made = {kind: templates.template(kind, {"pcell": "via_stack", "params": {}, "bbox": PAD, "terminals": {},
                                            "layers": {bottom: [PAD], top: [PAD]}})
            for kind, (bottom, top) in VIA_LAYERS.items()}
    return sbmixer.Block(made)


def riser(y):
    return lambda x: sbmixer.stack_parts(x, y, "Metal2", "Metal4")


def placed(block, net):
    return sorted(pin["x"] for pin in block.pins if pin["net"] == net)


def test_sliding_pin_passes_over_another_nets_pin():
    block = via_block()
    block.pin("A", 10000, 0, "below")
    block.slide([("B", 0, "below", riser(0))], [(10000,), (10300,), (10600,)])
    sbmixer.settle(block, 5000)
    assert placed(block, "B") == [10600]
    assert any(name.startswith("via34") and block.placed[name].xy == [10600, 0] for name in block.nets)


def test_mirrored_copies_slide_together():
    block = via_block()
    block.pin("A", 20000, 0, "below")
    copy = ("B", 0, "below", riser(0))
    block.slide([copy, copy], [(10000, 20000), (9000, 21000)])
    sbmixer.settle(block, 5000)
    assert placed(block, "B") == [9000, 21000]


def test_sliding_pin_keeps_clear_of_other_metal():
    block = via_block()
    block.rect("Metal3", [9000, -1000, 10200, 1000], "A")
    block.slide([("B", 0, "below", riser(0))], [(10000,), (11000,)])
    sbmixer.settle(block, 5000)
    assert placed(block, "B") == [11000]


def test_sliding_pin_without_a_free_place_stops():
    block = via_block()
    block.pin("A", 10000, 0, "below")
    block.slide([("B", 0, "below", riser(0))], [(10000,), (10200,)])
    with pytest.raises(sbmixer.LayoutError, match="finds no free place"):
        sbmixer.settle(block, 5000)


def crossed_block():
    """A's track must lie above B's, and C's lies anywhere."""
    block = via_block()
    block.pin("A", 10000, 0, "below")
    block.pin("A", 20000, 9000, "above")
    block.pin("B", 20000, 0, "below")
    block.pin("C", 14000, 0, "below")
    return block


def test_sliding_pin_crosses_a_line_only_where_the_tracks_keep_an_order():
    block = crossed_block()
    block.slide([("B", 9000, "above", riser(9000))], [(10000,), (14000,)])
    sbmixer.settle(block, 5000)
    assert placed(block, "B") == [14000, 20000]


def test_sliding_pin_prefers_a_place_that_crosses_no_line():
    block = crossed_block()
    block.slide([("B", 9000, "above", riser(9000))], [(10000,), (14000,), (16000,)])
    sbmixer.settle(block, 5000)
    assert placed(block, "B") == [16000, 20000]


def test_near_pins_of_one_net_share_a_via():
    block = via_block()
    block.pin("A", 10000, 0, "below")
    block.pin("A", 10300, 9000, "above")
    block.pin("A", 20000, 0, "below")
    tracks, _ = sbmixer.route_channel(block, 4000, (0, 30000), set())
    y = tracks["A"][0]
    vias = sorted(block.placed[name].xy[0] for name in block.nets if name.startswith("via34"))
    assert vias == [10000, 20000]
    bars = [rect for rect in block.metal("Metal4") if rect[0] == [9900, y - 100, 10400, y + 100]]
    assert bars == [([9900, y - 100, 10400, y + 100], "A")]


def test_pins_of_two_nets_from_one_side_stop():
    pins = [{"net": "A", "x": 10000, "y": 0, "side": "below"}, {"net": "B", "x": 10300, "y": 0, "side": "below"}]
    with pytest.raises(sbmixer.LayoutError, match="both come from below"):
        sbmixer.stacking(pins)


def test_crossing_lines_set_the_track_order():
    pins = [{"net": "A", "x": 10000, "y": 0, "side": "below"}, {"net": "B", "x": 10100, "y": 9000, "side": "above"},
            {"net": "B", "x": 20000, "y": 0, "side": "below"}]
    assert sbmixer.track_order(pins, sbmixer.stacking(pins)) == ["A", "B"]
    pins.append({"net": "A", "x": 20100, "y": 9000, "side": "above"})
    assert sbmixer.track_order(pins, sbmixer.stacking(pins)) is None


def test_sizing_without_its_captured_variants_stops_and_writes_nothing(tmp_path, capsys):
    pcells = tmp_path / "pcells.json"
    pcells.write_text(json.dumps({"variants": {}}))
    out = tmp_path / "sbmixer.json"
    status = sbmixer.main(["--sizing", str(ROOT / "tests" / "cases" / "hand_sizing.json"), "--pcells", str(pcells),
                           "--out", str(out)])
    assert status == 1
    assert "run the capture step with this sizing" in capsys.readouterr().err
    assert not out.exists()


def test_track_of_pins_close_together_keeps_the_minimum_metal3_area():
    block = via_block()
    block.pin("A", 10000, 0, "below")
    block.pin("A", 10010, 9000, "above")
    sbmixer.route_channel(block, 4000, (0, 30000), set())
    tracks = [box for box, net in block.metal("Metal3") if net == "A" and box[2] - box[0] > 290]
    assert len(tracks) == 1
    x0, y0, x1, y1 = tracks[0]
    assert (x1 - x0) * (y1 - y0) >= 144000


def metal3_tracks(block):
    return sorted((box[1], net, box[0], box[2]) for box, net in block.metal("Metal3") if box[2] - box[0] > 300)


def test_quiet_track_lies_between_shield_tracks():
    block = via_block()
    block.pin("A", 10000, 0, "below")
    block.pin("A", 20000, 0, "below")
    block.pin("Q", 15000, 0, "below")
    block.pin("B", 18000, 9000, "above")
    block.pin("B", 12000, 9000, "above")
    sbmixer.route_channel(block, 4000, (0, 30000), set(), quiet=("Q",))
    order = [net for _, net, _, _ in metal3_tracks(block)]
    assert order == ["A", "VSS", "Q", "VSS", "B"]
    shields = [(x0, x1) for _, net, x0, x1 in metal3_tracks(block) if net == "VSS"]
    assert shields == [(-145, 30145), (-145, 30145)]


def test_shields_stand_only_where_a_quiet_track_meets_another():
    assert sbmixer.shielded(["A", "Q", "B"], ("Q",)) == ["A", None, "Q", None, "B"]
    assert sbmixer.shielded(["A", "Q", "R", "B"], ("Q", "R")) == ["A", None, "Q", "R", None, "B"]
    assert sbmixer.shielded(["A", "Q", "B"], ()) == ["A", "Q", "B"]


def test_track_reaching_into_the_cover_runs_across_it():
    block = via_block()
    block.pin("A", 10000, 0, "below")
    block.pin("A", 11000, 9000, "above")
    block.pin("B", 2000, 0, "below")
    block.pin("B", 3000, 9000, "above")
    sbmixer.route_channel(block, 4000, (0, 30000), set(), cover=(10500, 20000))
    spans = {net: (x0, x1) for _, net, x0, x1 in metal3_tracks(block)}
    assert spans == {"A": (9855, 20145), "B": (1855, 3145)}


def test_underlaid_track_has_metal2_under_it():
    block = via_block()
    block.pin("A", 10000, 0, "below")
    block.pin("A", 20000, 9000, "above")
    tracks, _ = sbmixer.route_channel(block, 4000, (0, 30000), set(), underlaid=("A",))
    y = tracks["A"][0]
    under = [box for box, net in block.metal("Metal2") if net == "A" and box[2] - box[0] > 1000]
    assert under == [[9855, y - sbmixer.UNDERLAY // 2, 20145, y + sbmixer.UNDERLAY // 2]]


def test_underlay_that_would_reach_the_ring_stops():
    block = via_block()
    block.pin("A", 500, 0, "below")
    block.pin("A", 20000, 9000, "above")
    with pytest.raises(sbmixer.LayoutError, match="would reach the ring stacks"):
        sbmixer.route_channel(block, 4000, (0, 30000), set(), underlaid=("A",))
