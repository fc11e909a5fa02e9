import json
import math
import sys
from pathlib import Path

OUT = Path(__file__).with_suffix(".json")
CELL = "sbmixer"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
          "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "PolyRes": (128, 0), "TopMetal2": (134, 0), "Metal1.text": (8, 25)}
WIDE = {"Metal1": (0.30, "m1"), "Metal2": (0.39, "m2"), "Metal3": (0.39, "m3"), "Metal4": (0.39, "m4"),
        "Metal5": (0.39, "m5")}
SPACE = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24}

# A transistor of 2 um by 1 um Activ with a 0.13 um gate reaching 0.18 um past it: 2.0 + 0.13 * 0.36 um2.
DEVICE_UM2 = 2.0 + 0.13 * 0.36


def nm(value_um):
    return int(round(value_um * 1000))


# SHAPES
def device(x, y):
    return [["Activ", x, y, x + 2000, y + 1000], ["GatPoly", x + 935, y - 180, x + 1065, y + 1180]]


def tie(x0, y0, x1, y1):
    """Activ in pSD with a contact under Metal1."""
    cx, cy = (x0 + x1) // 2, (y0 + y1) // 2
    return [["Activ", x0, y0, x1, y1], ["pSD", x0 - 30, y0 - 30, x1 + 30, y1 + 30],
            ["Cont", cx - 80, cy - 80, cx + 80, cy + 80], ["Metal1", x0 + 80, y0 + 80, x1 - 80, y1 - 80]]


def ring(x0, y0, x1, y1, gap=None):
    """A tie ring 1 um wide on the box; gap (y0, y1) cuts its right side."""
    sides = [[x0, y0, x0 + 1000, y1], [x1 - 1000, y0, x1, y1], [x0, y0, x1, y0 + 1000], [x0, y1 - 1000, x1, y1]]
    shapes = []
    for side in sides:
        if gap and side[0] == x1 - 1000:
            shapes += tie(side[0], side[1], side[2], gap[0]) + tie(side[0], gap[1], side[2], side[3])
        else:
            shapes += tie(*side)
    return shapes


def vss_label(x, y):
    return [["Metal1.text", "VSS", x, y]]


def case(shapes, labels=(), figures=None, absent=(), at_least=None, about=""):
    """figures are the hand figures, absent the figures that must not be printed, at_least lower bounds."""
    return {"about": about, "shapes": shapes, "labels": list(labels), "figures": figures or {}, "absent": list(absent),
            "at_least": at_least or {}}


# GUARD RING CASES
def ring_cases():
    cases = {}
    inside = device(9000, 9000)
    cases["ring_closed"] = case(
        ring(0, 0, 20000, 20000) + inside, vss_label(10000, 500),
        {"guard_ring_breaks": 0, "guard_ring_outside_um2": 0.0}, about="a closed ring around a transistor")
    cases["ring_gap"] = case(
        ring(0, 0, 20000, 20000, gap=(10000, 10100)) + inside, vss_label(10000, 500),
        {"guard_ring_breaks": 1, "guard_ring_outside_um2": DEVICE_UM2},
        about="the same ring with a 0.1 um gap in its right side, so nothing is enclosed")
    cases["ring_device_outside"] = case(
        ring(0, 0, 20000, 20000) + inside + device(20500, 9000), vss_label(10000, 500),
        {"guard_ring_breaks": 0, "guard_ring_outside_um2": DEVICE_UM2},
        about="a transistor 0.5 um outside the closed ring")
    # A 5 um MIM and a 0.5 um by 4 um rppd body, each inside the ring or 0.5 um outside it.
    for name, shape, area in (("capacitor", "MIM", 25.0), ("resistor", "PolyRes", 2.0)):
        size = (5000, 5000) if shape == "MIM" else (500, 4000)
        cases[f"ring_{name}_inside"] = case(
            ring(0, 0, 20000, 20000) + inside + [[shape, 2000, 2000, 2000 + size[0], 2000 + size[1]]],
            vss_label(10000, 500), {"guard_ring_breaks": 0, "guard_ring_outside_um2": 0.0},
            about=f"a {shape} shape inside the closed ring")
        cases[f"ring_{name}_outside"] = case(
            ring(0, 0, 20000, 20000) + inside + [[shape, 20500, 2000, 20500 + size[0], 2000 + size[1]]],
            vss_label(10000, 500), {"guard_ring_breaks": 0, "guard_ring_outside_um2": area},
            about=f"a {shape} shape 0.5 um outside the closed ring")
    # An inner ring around one corner that encloses no transistor; the outer ring encloses all.
    inner = ring(2000, 2000, 6000, 6000)
    outer = ring(0, 0, 20000, 20000)
    for name, shapes in (("ring_inner_first", inner + outer), ("ring_outer_first", outer + inner)):
        cases[name] = case(shapes + inside, vss_label(10000, 500),
                           {"guard_ring_breaks": 0, "guard_ring_outside_um2": 0.0},
                           about="two closed rings, the outer one enclosing the transistor")
    cases["ring_unlabelled"] = case(ring(0, 0, 20000, 20000) + inside, about="a closed ring with no VSS label")
    cases["ring_label_elsewhere"] = case(
        ring(0, 0, 20000, 20000) + inside + [["Metal1", 30000, 0, 31000, 1000]], vss_label(30500, 500),
        about="a closed ring, with the VSS label on Metal1 that does not touch it")
    return cases


# LU.B CASES
def lu_b_cases():
    cases = {}
    for name, far in (("lu_b_19_9", 19.9), ("lu_b_20_1", 20.1)):
        cases[name] = case(tie(0, 0, 1000, 1000) + [["Activ", 5000, 0, 1000 + nm(far), 1000]],
                           figures={"lu_b_um": far}, about=f"N+ Activ ending {far} um right of a tie")
    cases["lu_b_diagonal"] = case(tie(0, 0, 1000, 1000) + [["Activ", 3000, 3000, 13000, 13000]],
                                  figures={"lu_b_um": round(math.hypot(12, 12), 6)},
                                  about="the farthest corner lies 12 um right of and 12 um above the tie's corner")
    cases["lu_b_between"] = case(
        tie(0, 0, 1000, 1000) + tie(39030, 0, 40030, 1000) + [["Activ", 1500, 0, 38530, 1000]],
        figures={"lu_b_um": 19.015}, about="N+ between two ties 38.03 um apart, farthest halfway and off the grid")
    near = [["Activ", 2000, 0, 11000, 1000]]
    far = [["Activ", 2000, 5000, 16000, 6000]]
    # The far box's corner at (16, 6) um lies 15 um right of and 5 um above the tie's corner (1, 1) um.
    for name, shapes in (("lu_b_near_first", near + far), ("lu_b_far_first", far + near)):
        cases[name] = case(tie(0, 0, 1000, 1000) + shapes, figures={"lu_b_um": round(math.hypot(15, 5), 6)},
                           about="two N+ boxes at unequal distances")
    cases["lu_b_in_nwell"] = case(
        tie(0, 0, 1000, 1000) + [["Activ", 5000, 0, 30000, 1000], ["NWell", 4700, -300, 30300, 1300]],
        figures={"lu_b_um": 0.0}, about="Activ 29 um from the tie but inside NWell, which LU.b leaves out")
    return cases


# WIDE-METAL CASES
def pair(layer, wide_um, run_um, space_um, narrow_um, wide_first):
    wide, narrow, space, run = nm(wide_um), nm(narrow_um), nm(space_um), nm(run_um)
    if wide_first:
        return [[layer, 0, 0, wide, run], [layer, wide + space, 0, wide + space + narrow, run]]
    return [[layer, 0, 0, narrow, run], [layer, narrow + space, 0, narrow + space + wide, run]]


def wide_cases():
    cases = {}
    for layer, (width, short) in WIDE.items():
        limit = SPACE[layer]
        under = round(limit - 0.01, 2)
        wider = round(width + 0.01, 2)
        for order, wide_first in (("wide_first", True), ("wide_second", False)):
            cases[f"{short}_e_under_{order}"] = case(
                pair(layer, wider, 1.1, under, 0.2, wide_first),
                figures={f"{short}_e_violations": 1, f"{short}_wide_space_um": under},
                about=f"a {wider} um line with a 1.1 um run at {under} um")
            cases[f"{short}_e_at_{order}"] = case(
                pair(layer, wider, 1.1, limit, 0.2, wide_first),
                figures={f"{short}_e_violations": 0, f"{short}_wide_space_um": limit},
                about=f"a {wider} um line with a 1.1 um run at {limit} um")
            cases[f"{short}_f_under_{order}"] = case(
                pair(layer, 10.1, 10.1, 0.59, 0.2, wide_first),
                figures={f"{short}_f_violations": 1, f"{short}_e_violations": 0, f"{short}_wide_space_um": 0.59},
                about="a 10.1 um line with a 10.1 um run at 0.59 um")
            cases[f"{short}_f_at_{order}"] = case(
                pair(layer, 10.1, 10.1, 0.6, 0.2, wide_first),
                figures={f"{short}_f_violations": 0, f"{short}_wide_space_um": 0.6},
                about="a 10.1 um line with a 10.1 um run at 0.6 um")
        # The kit's deck reports this rule beside one wide line but not between two (layout note, Rule check).
        cases[f"{short}_e_both_wide"] = case(
            pair(layer, wider, 1.1, under, wider, True),
            figures={f"{short}_e_violations": 1, f"{short}_wide_space_um": under},
            about=f"two {wider} um lines with a 1.1 um run at {under} um")
        cases[f"{short}_e_narrow"] = case(
            pair(layer, width, 1.1, under, 0.2, True), figures={f"{short}_e_violations": 0},
            absent=[f"{short}_wide_space_um"], about=f"a line of just {width} um at {under} um")
        cases[f"{short}_e_short_run"] = case(
            pair(layer, wider, 0.9, under, 0.2, True), figures={f"{short}_e_violations": 0},
            absent=[f"{short}_wide_space_um"], about=f"a {wider} um line with a 0.9 um run at {under} um")
        cases[f"{short}_e_run_at_limit"] = case(
            pair(layer, wider, 1.0, under, 0.2, True), figures={f"{short}_e_violations": 0},
            absent=[f"{short}_wide_space_um"], about=f"a {wider} um line with a run of just 1.0 um at {under} um")
        # A wide line between two neighbours, the nearer one on either side.
        wide = nm(wider)
        left_near = [[layer, 0, 0, 200, 1100], [layer, 500, 0, 500 + wide, 1100],
                     [layer, 500 + wide + 500, 0, 500 + wide + 700, 1100]]
        left_far = [[layer, 0, 0, 200, 1100], [layer, 700, 0, 700 + wide, 1100],
                    [layer, 700 + wide + 300, 0, 700 + wide + 500, 1100]]
        for name, shapes in (("near_left", left_near), ("near_right", left_far)):
            cases[f"{short}_least_{name}"] = case(
                shapes, figures={f"{short}_e_violations": 0, f"{short}_wide_space_um": 0.3},
                about="a wide line with neighbours at 0.3 and 0.5 um")
    for order, wide_first in (("wide_first", True), ("wide_second", False)):
        cases[f"tm2_under_{order}"] = case(
            pair("TopMetal2", 5.1, 50.1, 4.9, 2.0, wide_first),
            figures={"tm2_br_violations": 1, "tm2_wide_space_um": 4.9},
            about="a 5.1 um TopMetal2 line with a 50.1 um run at 4.9 um")
        cases[f"tm2_at_{order}"] = case(
            pair("TopMetal2", 5.1, 50.1, 5.0, 2.0, wide_first),
            figures={"tm2_br_violations": 0, "tm2_wide_space_um": 5.0},
            about="a 5.1 um TopMetal2 line with a 50.1 um run at 5.0 um")
    return cases


# ANTENNA CASES
def antenna_case(plate_um):
    """A transistor whose gate reaches a Metal1 plate through a poly pad and a contact, with no diode."""
    plate = nm(plate_um)
    return ring(-40000, -40000, 40000, 40000) + [
        ["Activ", 0, 0, 1000, 500], ["GatPoly", 435, -180, 565, 700], ["GatPoly", 300, 700, 700, 1100],
        ["Cont", 420, 820, 580, 980], ["Metal1", 500 - plate // 2, 900 - plate // 2, 500 + plate // 2,
                                       900 + plate // 2]]


def antenna_cases():
    # The gate is 0.13 um by 0.5 um. The kit allows 200 times its area in Metal1 without a diode, 13 um2.
    return {
        "antenna_plate": case(antenna_case(30), vss_label(0, -39500), at_least={"antenna_violations": 1},
                              about="a 30 um Metal1 plate on the gate, 900 um2"),
        "antenna_pad": case(antenna_case(0.5), vss_label(0, -39500), figures={"antenna_violations": 0},
                            about="a 0.5 um Metal1 pad on the gate, 0.25 um2"),
    }


def cases():
    found = {}
    for part in (ring_cases, lu_b_cases, wide_cases, antenna_cases):
        found.update(part())
    return found


# GDS
def to_gds(entry, path, cell=CELL):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, *box in entry["shapes"]:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.Box(*box))
    for name, text, x, y in entry["labels"]:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
    return path


# The JSON says which script wrote it, since it cannot hold a comment.
def main():
    lines = [f" {json.dumps(name)}: {json.dumps(entry)}" for name, entry in cases().items()]
    OUT.write_text('{"generated_by": "tests/cases/rules_layouts.py", "cases": {\n' + ",\n".join(lines) + "\n}}\n")
    print(f"rules_layouts: {len(cases())} cases in {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
