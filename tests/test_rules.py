import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rules  # noqa: E402
import rules_layouts  # noqa: E402

CASES = json.loads(rules_layouts.OUT.read_text())["cases"]
# Each drawn distance is a hand figure that the check must return within 1 nm.
TOLERANCE_UM = 0.001
TOLERANCE_UM2 = 1e-6


def family(*prefixes):
    return sorted(name for name, entry in CASES.items()
                  if any(figure.startswith(prefixes) for figure in list(entry["figures"]) + list(entry["at_least"])))


def draw(name, folder):
    return rules_layouts.to_gds(CASES[name], Path(folder) / f"{name}.gds")


def run_check(arguments, env=None):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py")] + arguments, capture_output=True,
                          text=True, cwd=ROOT, env=env, timeout=300)


def printed(output):
    figures = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def compare(name, found):
    entry = CASES[name]
    for figure, value in entry["figures"].items():
        assert figure in found, f"{name}: {figure} not measured"
        tolerance = TOLERANCE_UM2 if figure.endswith("um2") else TOLERANCE_UM
        assert found[figure] == pytest.approx(value, abs=tolerance), f"{name}: {figure}"
    for figure in entry["absent"]:
        assert figure not in found, f"{name}: {figure} measured with no wide line beside metal"
    for figure, value in entry["at_least"].items():
        assert found[figure] >= value, f"{name}: {figure}"


# GENERATED CASES
def test_cases_file_is_the_generators_output():
    assert CASES == json.loads(json.dumps(rules_layouts.cases()))


# GUARD RING
@pytest.mark.parametrize("name", family("guard_ring"))
def test_guard_ring(name, tmp_path):
    layout, top = rules.read(draw(name, tmp_path))
    compare(name, rules.guard_ring(layout, top))


def test_ring_with_a_gap_is_open(tmp_path):
    layout, top = rules.read(draw("ring_gap", tmp_path))
    assert rules.guard_ring(layout, top)["guard_ring_breaks"] == 1


@pytest.mark.parametrize("name, message", [("ring_unlabelled", "no VSS label"),
                                           ("ring_label_elsewhere", "not on the Metal1 that carries the VSS label")])
def test_ring_without_its_label_fails(name, message, tmp_path):
    layout, top = rules.read(draw(name, tmp_path))
    with pytest.raises(rules.RuleError, match=message):
        rules.guard_ring(layout, top)


# LU.B
@pytest.mark.parametrize("name", family("lu_b"))
def test_lu_b(name, tmp_path):
    layout, top = rules.read(draw(name, tmp_path))
    compare(name, rules.lu_b(layout, top))


def test_lu_b_without_a_tie_fails(tmp_path):
    entry = {"shapes": [["Activ", 0, 0, 5000, 1000]], "labels": []}
    layout, top = rules.read(rules_layouts.to_gds(entry, tmp_path / "untied.gds"))
    with pytest.raises(rules.RuleError, match="no substrate tie"):
        rules.lu_b(layout, top)


# WIDE-METAL SPACING
@pytest.mark.parametrize("name", family("m1_", "m2_", "m3_", "m4_", "m5_", "tm2_"))
def test_wide_spacing(name, tmp_path):
    layout, top = rules.read(draw(name, tmp_path))
    compare(name, rules.wide_spacing(layout, top))


# NETLIST
def netlist(tmp_path, line):
    path = tmp_path / "extracted.spice"
    path.write_text(f".subckt sbmixer VSS\n{line}\n.ends\n")
    return path


def test_netlist_of_the_layout_passes(tmp_path):
    layout, top = rules.read(draw("ring_closed", tmp_path))
    rules.check_netlist(layout, top, netlist(tmp_path, "X1 d g s VSS sg13_lv_nmos w=1u l=0.13u"))


@pytest.mark.parametrize("line, message", [
    ("X1 d g s VSS sg13_lv_nmos w=2u l=0.13u", "not the netlist's"),
    ("X1 d g s VSS sg13_lv_nmos w=1u l=0.065u", "not the netlist's"),
    ("X1 d g s VSS sg13_lv_nmos l=0.13u", "without w and l"),
    ("X1 d g s VSS sg13_lv_nmos w=1q l=0.13u", "without w and l"),
    ("R1 a b 1k", "no transistor"),
])
def test_netlist_of_another_layout_fails(line, message, tmp_path):
    layout, top = rules.read(draw("ring_closed", tmp_path))
    with pytest.raises(rules.RuleError, match=message):
        rules.check_netlist(layout, top, netlist(tmp_path, line))


def test_netlist_sizes_in_metres_are_read(tmp_path):
    layout, top = rules.read(draw("ring_closed", tmp_path))
    rules.check_netlist(layout, top, netlist(tmp_path, "X1 d g s VSS sg13_lv_nmos w=1e-6 l=1.3e-7"))


def test_netlist_continuation_lines_are_read(tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text("X1 d g s VSS sg13_lv_nmos\n+ w=1u l=0.13u\nX2 d g s VSS sg13_lv_pmos w=500n l=0.26u\n")
    assert rules.netlist_gate_area(path) == pytest.approx(0.13 + 0.13)


# WHOLE CHECK
def test_whole_check_prints_every_figure(tmp_path):
    done = run_check([str(draw("ring_closed", tmp_path)), "--work", str(tmp_path / "work")])
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    compare("ring_closed", found)
    wide = [f"{rule[0]}_violations" for rule in rules.WIDE_RULES]
    assert set(found) == {"guard_ring_breaks", "guard_ring_outside_um2", "lu_b_um", "antenna_violations", *wide}


@pytest.mark.parametrize("name", ["antenna_plate", "antenna_pad"])
def test_antenna(name, tmp_path):
    done = run_check([str(draw(name, tmp_path)), "--work", str(tmp_path / "work")])
    assert done.returncode == 0, done.stderr
    compare(name, printed(done.stdout))


def test_missing_gds_fails(tmp_path):
    done = run_check([str(tmp_path / "none.gds")])
    assert done.returncode != 0 and "not found" in done.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    done = run_check([str(path)])
    assert done.returncode != 0 and "not a readable layout" in done.stderr


def test_gds_without_the_top_cell_fails(tmp_path):
    path = rules_layouts.to_gds(CASES["ring_closed"], tmp_path / "other.gds", cell="other")
    done = run_check([str(path)])
    assert done.returncode != 0 and "no cell sbmixer" in done.stderr


def test_gds_without_the_vss_label_fails(tmp_path):
    done = run_check([str(draw("ring_unlabelled", tmp_path)), "--work", str(tmp_path / "work")])
    assert done.returncode != 0 and "no VSS label" in done.stderr


def test_failing_antenna_deck_fails(tmp_path):
    deck = tmp_path / "garbled.drc"
    deck.write_text("this is not a rule deck(\n")
    done = run_check([str(draw("ring_closed", tmp_path)), "--work", str(tmp_path / "work"), "--antenna-deck",
                      str(deck)])
    assert done.returncode != 0 and "antenna deck failed" in done.stderr


def test_antenna_deck_without_pdk_root_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = run_check([str(draw("ring_closed", tmp_path)), "--work", str(tmp_path / "work")], env=env)
    assert done.returncode != 0 and "PDK_ROOT is not set" in done.stderr
