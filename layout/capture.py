import json
import os
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
# KLayout's own Python does not see the project, so the root goes on the path for the shared sizing reader.
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from tool.sizing import SizingError, load_sizing  # noqa: E402
from variants import variants  # noqa: E402

SIZING = Path(os.environ.get("SIZING", ROOT / "build" / "sizing.json"))
OUT = Path(os.environ.get("PCELLS", ROOT / "build" / "layout" / "pcells.json"))
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
KEPT = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
        "TopMetal1": 126, "MIM": 36, "NWell": 31, "nBuLay": 32, "pSD": 14, "EXTBlock": 111, "SalBlock": 28,
        "PolyRes": 128}


def fail(message):
    print(f"capture: {message}", file=sys.stderr)
    sys.exit(1)


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layer)).merged()
    found = [[box.left, box.bottom, box.right, box.top] for box in (polygon.bbox() for polygon in region.each())]
    return sorted(found)


def terminals(pcell, params, shapes):
    if pcell in ("nmos", "pmos"):
        strips = sorted(shapes["Metal1"])
        gates = sorted(shapes["GatPoly"])
        if len(strips) != int(params["ng"]) + 1 or len(gates) != int(params["ng"]):
            raise SizingError(f"{pcell} {params} drew {len(strips)} strips and {len(gates)} gates")
        found = {f"sd{index}": ("Metal1", box) for index, box in enumerate(strips)}
        found.update({f"g{index}": ("GatPoly", box) for index, box in enumerate(gates)})
        return found
    if pcell == "rppd":
        ends = sorted(shapes["Metal1"], key=lambda box: box[1])
        if len(ends) != 2:
            raise SizingError(f"rppd {params} drew {len(ends)} contact heads")
        return {"plus": ("Metal1", ends[0]), "minus": ("Metal1", ends[1])}
    if pcell == "cmim":
        return {"top": ("TopMetal1", shapes["TopMetal1"][0]), "bottom": ("Metal5", shapes["Metal5"][0])}
    if pcell in ("ptap1", "ntap1"):
        return {"tap": ("Metal1", shapes["Metal1"][0])}
    if pcell == "via_stack":
        return {"bottom": (params["b_layer"], shapes[params["b_layer"]][0]),
                "top": (params["t_layer"], shapes[params["t_layer"]][0])}
    raise SizingError(f"no terminal rule for the PCell {pcell}")


def capture(wanted):
    if LIBRARY not in db.Library.library_names():
        fail(f"the PCell library {LIBRARY} is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    layers = {name: layout.layer(number, 0) for name, number in KEPT.items()}
    captured = {}
    for name, variant in sorted(wanted.items()):
        cell = layout.create_cell(variant["pcell"], LIBRARY, variant["params"])
        if cell is None or cell.bbox().empty():
            fail(f"the PCell {variant['pcell']} drew nothing for {variant['params']}")
        shapes = {layer: boxes(cell, index) for layer, index in layers.items()}
        shapes = {layer: found for layer, found in shapes.items() if found}
        box = cell.bbox()
        try:
            found = terminals(variant["pcell"], variant["params"], shapes)
        except (SizingError, KeyError, IndexError) as error:
            fail(f"{name}: {error}")
        captured[name] = {
            "pcell": variant["pcell"],
            "params": variant["params"],
            "bbox": [box.left, box.bottom, box.right, box.top],
            "layers": shapes,
            "terminals": {key: {"layer": layer, "box": value} for key, (layer, value) in found.items()},
        }
    return captured


def main():
    try:
        wanted = variants(load_sizing(SIZING))
    except SizingError as error:
        fail(str(error))
    captured = capture(wanted)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    document = {
        "generated": f"by layout/capture.py from {SIZING.name}; do not edit",
        "library": LIBRARY,
        "unit_nm": 1,
        "variants": captured,
    }
    OUT.write_text(json.dumps(document, indent=1) + "\n")
    print(f"capture: {len(captured)} variants in {OUT}")


main()
