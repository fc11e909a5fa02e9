import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "views"))

import lef  # noqa: E402
from ports import read_ports  # noqa: E402

GDS = ROOT / "build" / "gds" / "sbmixer.gds"
COMMITTED = ROOT / "views" / "sbmixer.lef"
LABEL = lef.LABEL


# DRAWING
def draw(path, shapes, labels=(), cell="sbmixer", dbu=0.001):
    """A flat cell of metal shapes [(metal, Box or Polygon)] and labels [(metal, text, x, y)], in nm."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)
    for name, shape in shapes:
        number = lef.METALS[name] if name in lef.METALS else name
        top.shapes(layout.layer(number, 0)).insert(shape)
    for name, text, x, y in labels:
        top.shapes(layout.layer(lef.METALS[name], LABEL)).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
    return path


def run(gds, out, *extra):
    return subprocess.run([sys.executable, str(ROOT / "views" / "lef.py"), str(gds), "--out", str(out), *extra],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)


def written(tmp_path, shapes, labels, ports="D0"):
    out = tmp_path / "out.lef"
    done = run(draw(tmp_path / "in.gds", shapes, labels), out, "--ports", ports)
    assert done.returncode == 0, done.stderr
    return out.read_text()


# READING THE LEF
def sections(text):
    """{"PIN name" or "OBS": {layer: [statement]}}, with each statement on one line."""
    found, section, layer, statement = {}, None, None, ""
    for line in text.splitlines():
        words = line.split()
        if statement:
            statement += " " + line.strip()
        elif words[:1] == ["PIN"] or words == ["OBS"]:
            section = " ".join(words)
            found[section] = {}
        elif words[:1] == ["LAYER"] and section:
            layer = words[1]
            found[section][layer] = []
        elif words[:1] in (["RECT"], ["POLYGON"]):
            statement = line.strip()
        if statement.endswith(";"):
            found[section][layer].append(statement)
            statement = ""
    return found


def region(statements):
    shapes = db.Region()
    for statement in statements:
        numbers = [round(float(word) * 1000) for word in statement.split()[1:-1]]
        points = [db.Point(x, y) for x, y in zip(numbers[::2], numbers[1::2])]
        shapes.insert(db.Box(*points) if statement.startswith("RECT") else db.Polygon(points))
    return shapes.merged()


# PINS AND OBSTRUCTIONS
def test_pin_under_its_label_is_a_rect(tmp_path):
    text = written(tmp_path, [("Metal3", db.Box(1000, 2000, 3500, 2200))], [("Metal3", "D0", 1500, 2100)])
    assert sections(text)["PIN D0"] == {"Metal3": ["RECT 1.000 2.000 3.500 2.200 ;"]}
    assert "DIRECTION INPUT ;\n    USE SIGNAL ;" in text


def test_label_on_an_edge_takes_the_metal(tmp_path):
    text = written(tmp_path, [("Metal3", db.Box(1000, 2000, 3500, 2200))], [("Metal3", "D0", 3500, 2200)])
    assert sections(text)["PIN D0"] == {"Metal3": ["RECT 1.000 2.000 3.500 2.200 ;"]}


def test_unlabelled_metal_is_an_obstruction(tmp_path):
    shapes = [("Metal3", db.Box(0, 0, 1000, 1000)), ("Metal2", db.Box(2000, 0, 3000, 400))]
    found = sections(written(tmp_path, shapes, [("Metal3", "D0", 500, 500)]))
    assert found["PIN D0"] == {"Metal3": ["RECT 0.000 0.000 1.000 1.000 ;"]}
    assert found["OBS"] == {"Metal2": ["RECT 2.000 0.000 3.000 0.400 ;"]}


def test_pin_is_not_repeated_under_obs(tmp_path):
    shapes = [("Metal3", db.Box(0, 0, 1000, 1000)), ("Metal3", db.Box(500, 500, 1500, 800)),
              ("Metal3", db.Box(3000, 0, 4000, 1000))]
    found = sections(written(tmp_path, shapes, [("Metal3", "D0", 100, 100)]))
    drawn = db.Region([db.Box(0, 0, 1000, 1000), db.Box(500, 500, 1500, 800)])
    assert (region(found["PIN D0"]["Metal3"]) ^ drawn).is_empty()
    assert found["OBS"] == {"Metal3": ["RECT 3.000 0.000 4.000 1.000 ;"]}


def test_bent_metal_is_a_polygon_and_a_ring_is_cut_into_rects(tmp_path):
    bent = db.Polygon([db.Point(0, 0), db.Point(0, 2000), db.Point(400, 2000), db.Point(400, 400),
                       db.Point(2000, 400), db.Point(2000, 0)])
    ring = db.Region(db.Box(3000, 0, 6000, 3000)) - db.Region(db.Box(3500, 500, 5500, 2500))
    shapes = [("Metal3", bent)] + [("Metal2", polygon) for polygon in ring.each()]
    found = sections(written(tmp_path, shapes, [("Metal3", "D0", 100, 100)]))
    assert found["PIN D0"]["Metal3"] == ["POLYGON 0.000 0.000 0.000 2.000 0.400 2.000 0.400 0.400 2.000 0.400 "
                                         "2.000 0.000 ;"]
    assert all(statement.startswith("RECT") for statement in found["OBS"]["Metal2"])
    assert (region(found["OBS"]["Metal2"]) ^ ring).is_empty()


def test_labels_joined_by_a_via_make_one_pin(tmp_path):
    shapes = [("Metal3", db.Box(0, 0, 1000, 400)), ("Metal3", db.Box(3000, 0, 4000, 400)),
              ("Metal2", db.Box(0, 0, 4000, 400)), (29, db.Box(100, 100, 290, 290)), (29, db.Box(3100, 100, 3290, 290))]
    found = sections(written(tmp_path, shapes, [("Metal3", "D0", 500, 200), ("Metal3", "D0", 3500, 200)]))
    assert found["PIN D0"] == {"Metal3": ["RECT 0.000 0.000 1.000 0.400 ;", "RECT 3.000 0.000 4.000 0.400 ;"]}


def test_obstructions_do_not_depend_on_the_drawing_order(tmp_path):
    first = [("Metal2", db.Box(0, 0, 400, 400)), ("Metal2", db.Box(1000, 0, 1400, 400))]
    labels = [("Metal3", "D0", 3100, 100)]
    pin = [("Metal3", db.Box(3000, 0, 3400, 400))]
    forward = written(tmp_path, pin + first, labels)
    backward = written(tmp_path, pin + first[::-1], labels)
    assert forward == backward
    assert sections(forward)["OBS"]["Metal2"] == ["RECT 0.000 0.000 0.400 0.400 ;", "RECT 1.000 0.000 1.400 0.400 ;"]


# OUTLINE AND ORDER
def test_size_and_origin_are_the_outline(tmp_path):
    # Metal from (-0.5, -0.25) to (9.5, 4.75) and an NWell out to (10.2, 5.0): a 10.7 by 5.25 um outline.
    shapes = [("Metal3", db.Box(-500, -250, 1000, 250)), ("Metal1", db.Box(8000, 4000, 9500, 4750)),
              (31, db.Box(9000, 4500, 10200, 5000))]
    text = written(tmp_path, shapes, [("Metal3", "D0", 0, 0)])
    assert "  ORIGIN 0.500 0.250 ;\n  SIZE 10.700 BY 5.250 ;\n  SYMMETRY X Y ;" in text
    assert "SITE" not in text


@pytest.mark.parametrize("ports", ["D0 IFP", "IFP D0"])
def test_pins_follow_the_given_port_order(ports, tmp_path):
    shapes = [("Metal3", db.Box(0, 0, 1000, 400)), ("Metal3", db.Box(2000, 0, 3000, 400))]
    text = written(tmp_path, shapes, [("Metal3", "D0", 500, 200), ("Metal3", "IFP", 2500, 200)], ports)
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == ports.split()
    assert "  PIN IFP\n    DIRECTION OUTPUT ;" in text


# FAILURES
def fails(done, out, message):
    assert done.returncode != 0 and message in done.stderr, done.stderr
    assert not out.exists()


def test_missing_gds_fails(tmp_path):
    out = tmp_path / "out.lef"
    fails(run(tmp_path / "none.gds", out, "--ports", "D0"), out, "not found")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    out = tmp_path / "out.lef"
    fails(run(path, out, "--ports", "D0"), out, "not a readable layout")


def test_missing_cell_fails(tmp_path):
    path = draw(tmp_path / "other.gds", [("Metal3", db.Box(0, 0, 1000, 400))], [("Metal3", "D0", 500, 200)],
                cell="other")
    out = tmp_path / "out.lef"
    fails(run(path, out, "--ports", "D0"), out, "no cell sbmixer")


@pytest.mark.parametrize("labels, ports, message", [
    ([("Metal3", "D0", 500, 200)], "D0 D1", "the port D1 has no label"),
    ([("Metal3", "D0", 500, 401)], "D0", "lies on no Metal3"),
    ([("Metal2", "D0", 500, 200)], "D0", "lies on no Metal2"),
    ([("Metal3", "D0", 500, 200), ("Metal3", "D0", 2500, 200)], "D0", "on 2 nets"),
    ([("Metal3", "D0", 500, 200), ("Metal3", "D1", 700, 200)], "D0 D1", "labelled on one net"),
    ([("Metal3", "A", 500, 200)], "A", "the port A has no direction"),
])
def test_bad_labels_fail(labels, ports, message, tmp_path):
    shapes = [("Metal3", db.Box(0, 0, 1000, 400)), ("Metal3", db.Box(2000, 0, 3000, 400))]
    out = tmp_path / "out.lef"
    fails(run(draw(tmp_path / "in.gds", shapes, labels), out, "--ports", ports), out, message)


def test_other_database_unit_fails(tmp_path):
    path = draw(tmp_path / "fine.gds", [("Metal3", db.Box(0, 0, 2000, 800))], [("Metal3", "D0", 1000, 400)],
                dbu=0.0005)
    out = tmp_path / "out.lef"
    fails(run(path, out, "--ports", "D0"), out, "database unit")


def test_configuration_without_the_cell_fails(tmp_path):
    config = tmp_path / "other.toml"
    config.write_text('[[cell]]\nname = "other"\nports = "D0"\n')
    path = draw(tmp_path / "in.gds", [("Metal3", db.Box(0, 0, 1000, 400))], [("Metal3", "D0", 500, 200)])
    out = tmp_path / "out.lef"
    fails(run(path, out, "--config", str(config)), out, "0 [[cell]] entries named sbmixer")


# THE BLOCK
@pytest.fixture(scope="module")
def block(tmp_path_factory):
    if not GDS.is_file():
        pytest.fail(f"{GDS} not built (run make first)")
    out = tmp_path_factory.mktemp("block") / "sbmixer.lef"
    done = run(GDS, out)
    assert done.returncode == 0, done.stderr
    return out.read_text()


def test_committed_lef_is_the_scripts_output(block):
    assert COMMITTED.read_text() == block, "views/sbmixer.lef is stale: run make views-update"


def test_block_pins_and_obstructions_are_its_metal(block):
    found = sections(block)
    assert [name.split()[1] for name in found if name != "OBS"] == read_ports(lef.CONFIG)
    layout, top = lef.read(GDS, "sbmixer")
    for name, number in lef.METALS.items():
        pins = sum((region(shapes[name]) for key, shapes in found.items() if key != "OBS" and name in shapes),
                   db.Region())
        obstructions = region(found["OBS"].get(name, []))
        assert (pins & obstructions).is_empty(), name
        assert ((pins + obstructions) ^ lef.metal(layout, top, number)).is_empty(), name
