import json
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path(os.environ.get("DESIGN", ROOT / "build" / "layout" / "sbmixer.json"))
OUT = Path(os.environ.get("GDS", ROOT / "build" / "gds" / "sbmixer.gds"))
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
# laygo2 transform: (quarter turns, mirrored about the x axis first).
TRANSFORMS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "MX": (0, True), "MY": (2, True), "MXY": (1, True)}


def fail(message):
    print(f"export: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    try:
        design = json.loads(DESIGN.read_text())
    except FileNotFoundError:
        fail(f"{DESIGN} not found; run layout/sbmixer.py first")
    except json.JSONDecodeError as error:
        fail(f"{DESIGN} is not JSON: {error}")
    if LIBRARY not in db.Library.library_names():
        fail(f"the PCell library {LIBRARY} is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    top = layout.create_cell(design["cell"])
    numbers = design["layers"]

    # DEVICES
    # Each variant is drawn once by the kit's PCell with the captured parameters and placed as often as needed.
    cells = {}
    for instance in design["instances"]:
        key = instance["variant"]
        if key not in cells:
            cell = layout.create_cell(instance["pcell"], LIBRARY, instance["params"])
            if cell is None or cell.bbox().empty():
                fail(f"the PCell {instance['pcell']} drew nothing for {instance['params']}")
            cells[key] = cell
        x, y = instance["xy"]
        if instance["transform"] not in TRANSFORMS:
            fail(f"{instance['name']} has the unknown transform {instance['transform']}")
        turns, mirror = TRANSFORMS[instance["transform"]]
        trans = db.Trans(turns, mirror, x, y)
        top.insert(db.CellInstArray(cells[key].cell_index(), trans))

    # WIRING
    for rect in design["rects"]:
        if rect["layer"] not in numbers:
            fail(f"no GDS layer for {rect['layer']}")
        top.shapes(layout.layer(numbers[rect["layer"]], 0)).insert(db.Box(*rect["box"]))

    # LABELS
    for label in design["labels"]:
        layer = layout.layer(numbers[label["layer"]], design["label_datatype"])
        top.shapes(layer).insert(db.Text(label["text"], db.Trans(*label["xy"])))

    OUT.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(str(OUT), options)
    print(f"export: {OUT} with {len(design['instances'])} instances and {len(design['rects'])} rectangles")


main()
