import json
from pathlib import Path

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

LIBRARY = "SG13_dev"

# GRIDS
# Lengths are integer nanometres. We place on 10 nm so that every PCell shape stays on the 5 nm manufacturing grid.
PLACEMENT_PITCH = 10
# Kit routing pitches and minimum widths, from the kit's technology LEF.
PITCH = {"Metal1": 420, "Metal2": 480, "Metal3": 420, "Metal4": 480}
WIDTH = {"Metal1": 160, "Metal2": 200, "Metal3": 200, "Metal4": 200}
# The grids run Metal1 and Metal3 horizontal, Metal2 and Metal4 vertical, as the kit's LEF does. The channel routes
# on the Metal4 over Metal3 grid; straps inside the core run on Metal2 across the fingers.
VIAS = {("Metal1", "Metal2"): "via12", ("Metal2", "Metal3"): "via23", ("Metal3", "Metal4"): "via34"}


class TemplateError(Exception):
    pass


def load_pcells(path):
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError(f"{path} not found; run the capture step ('make gds') first")
    except json.JSONDecodeError as error:
        raise TemplateError(f"{path} is not JSON: {error}")
    if not isinstance(document.get("variants"), dict):
        raise TemplateError(f"{path} has no 'variants' table")
    return document["variants"]


def template(name, variant):
    pins = {}
    for terminal, shape in variant["terminals"].items():
        x0, y0, x1, y1 = shape["box"]
        pins[terminal] = Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[shape["layer"], "drawing"], netname=terminal)
    x0, y0, x1, y1 = variant["bbox"]
    made = NativeInstanceTemplate(libname=LIBRARY, cellname=name, bbox=np.array([[x0, y0], [x1, y1]]), pins=pins)
    made.pcell = variant["pcell"]
    made.params = variant["params"]
    made.layers = variant["layers"]
    return made


def templates(path):
    return {name: template(name, variant) for name, variant in load_pcells(path).items()}


def placement_grid():
    return PlacementGrid(
        name="placement",
        vgrid=OneDimGrid(name="placement_x", scope=[0, PLACEMENT_PITCH], elements=[0]),
        hgrid=OneDimGrid(name="placement_y", scope=[0, PLACEMENT_PITCH], elements=[0]),
    )


def routing_grid(vertical, horizontal, vias, origin=(0, 0)):
    """A laygo2 grid with vertical tracks on one layer and horizontal tracks on the next, at the kit's pitches."""
    x0, y0 = origin
    via = vias[VIAS.get((vertical, horizontal)) or VIAS[(horizontal, vertical)]]
    return RoutingGrid(
        name=f"{vertical}_{horizontal}",
        vgrid=OneDimGrid(name=f"{vertical}_x", scope=[x0, x0 + PITCH[vertical]], elements=[x0]),
        hgrid=OneDimGrid(name=f"{horizontal}_y", scope=[y0, y0 + PITCH[horizontal]], elements=[y0]),
        vwidth=CircularMapping([WIDTH[vertical]]),
        hwidth=CircularMapping([WIDTH[horizontal]]),
        vextension=CircularMapping([WIDTH[vertical] // 2]),
        hextension=CircularMapping([WIDTH[horizontal] // 2]),
        vlayer=CircularMapping([[vertical, "drawing"]], dtype=object),
        hlayer=CircularMapping([[horizontal, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[vertical, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[horizontal, "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=np.array([[via]], dtype=object), dtype=object),
        xcolor=CircularMapping([None], dtype=object),
        ycolor=CircularMapping([None], dtype=object),
        primary_grid="horizontal",
        vextension0=CircularMapping([WIDTH[vertical] // 2]),
        hextension0=CircularMapping([WIDTH[horizontal] // 2]),
    )


def routing_grids(vias, origin=(0, 0)):
    """Metal2 over Metal1, Metal2 under Metal3 and Metal4 over Metal3, keyed by their layers."""
    return {
        "Metal1_Metal2": routing_grid("Metal2", "Metal1", vias, origin),
        "Metal2_Metal3": routing_grid("Metal2", "Metal3", vias, origin),
        "Metal4_Metal3": routing_grid("Metal4", "Metal3", vias, origin),
    }
