import json
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, run_printed
from tool import passives

TABLE = ROOT / "build" / "passives"


@pytest.fixture(scope="module")
def table():
    if not (TABLE / "built").is_file():
        pytest.fail(f"{TABLE} not built (run make passives first)")
    return passives.load(folder=TABLE)


@pytest.fixture(scope="module")
def kit():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return passives.kit_files(passives.KIT)


def kit_parameter(path, section, name):
    """A .param of one .LIB section of a kit library."""
    text = path.read_text()
    body = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.I | re.M | re.S)
    assert body, f"{path} has no section {section}"
    value = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", body.group(1), re.I | re.M)
    assert value, f"{section} of {path} has no {name}"
    return float(value.group(1))


# SECOND SIMULATION
# These decks drive the devices with a current, where the build drives them with a voltage.
@pytest.mark.parametrize("corner, temperature", [("bcs", 85), ("wcs", -20)])
def test_resistor_between_grid_points_against_second_simulation(table, kit, tmp_path, corner, temperature):
    libraries, osdi = kit
    deck = f"""* one rppd off the grid
.lib {libraries["rppd"]} res_{corner}
.temp {temperature}
I1 0 top 1u
X1 top 0 0 rppd w=1.2u l=11u b=0
.control
pre_osdi {osdi}
set num_threads=1
op
let resistance = v(top) / 1u
print resistance
.endc
.end
"""
    simulated = run_printed(tmp_path, "resistor", deck, ("resistance",))["resistance"]
    assert table.resistance(1.2, 11, corner, temperature) == pytest.approx(simulated, rel=0.005)


@pytest.mark.parametrize("corner, temperature", [("wcs", 85), ("bcs", -20)])
def test_capacitor_between_grid_points_against_second_simulation(table, kit, tmp_path, corner, temperature):
    libraries, _ = kit
    deck = f"""* one cap_cmim off the grid
.lib {libraries["cap_cmim"]} cap_{corner}
.temp {temperature}
I1 0 top dc 0 ac 1
R1 top 0 1e12
X1 top 0 cap_cmim w=40u l=33u
.control
set num_threads=1
ac lin 1 10e6 10e6
let capacitance = -1 / (2 * pi * 10e6 * imag(v(top)))
print capacitance
.endc
.end
"""
    simulated = run_printed(tmp_path, "capacitor", deck, ("capacitance",))["capacitance"]
    assert table.capacitance(40, 33, corner, temperature) == pytest.approx(simulated, rel=0.005)


# HAND CALCULATION
def test_long_wide_resistor_against_sheet_resistance(table, kit):
    # At 5 x 64 um the end resistance and the width offset add 0.2 %, so R = Rsh * l / w holds within 1 %.
    libraries, _ = kit
    sheet = kit_parameter(libraries["rppd"], "res_typ", "rsh_rppd")
    assert sheet * 64 / 5 == pytest.approx(table.resistance(5, 64, "typ", 27), rel=0.01)


def test_large_capacitor_against_area_capacitance(table, kit):
    # At 75 x 75 um the perimeter adds 0.3 %, so C = Carea * w * l holds within 1 %.
    libraries, _ = kit
    area = kit_parameter(libraries["cap_cmim"], "cap_typ", "cap_carea")
    assert area * 75 * 75 == pytest.approx(table.capacitance(75, 75, "typ", 27), rel=0.01)


# HAND SIZING NOTE
# tt is typ at 27 C, slow_hot res bcs and cap wcs at 85 C, fast_cold res wcs and cap bcs at -20 C.
CORNERS = {"tt": ("typ", "typ", 27), "slow_hot": ("bcs", "wcs", 85), "fast_cold": ("wcs", "bcs", -20)}
RESISTORS = {"RL": (2, 3.3, (461, 421, 502)), "RS": (1, 15, (3924, 3573, 4282))}
CAPACITORS = {"CRF": (51, 51, (3.91, 4.30, 3.52)), "CLOP": (26, 26, (1.02, 1.12, 0.92)), "C2P": (31, 31, (1.45, 1.59, 1.30))}


@pytest.mark.parametrize("name", RESISTORS)
def test_resistors_of_the_hand_sizing_note(table, name):
    w_um, l_um, expected = RESISTORS[name]
    for (res, _, temperature), ohm in zip(CORNERS.values(), expected):
        assert table.resistance(w_um, l_um, res, temperature) == pytest.approx(ohm, rel=0.01)


@pytest.mark.parametrize("name", CAPACITORS)
def test_capacitors_of_the_hand_sizing_note(table, name):
    w_um, l_um, expected = CAPACITORS[name]
    for (_, cap, temperature), picofarad in zip(CORNERS.values(), expected):
        assert table.capacitance(w_um, l_um, cap, temperature) == pytest.approx(picofarad * 1e-12, rel=0.01)


# RANGE
@pytest.mark.parametrize(
    "w_um, l_um, message",
    [(0.4999, 10, "w = 0.4999"), (5.0001, 10, "w = 5.0001"), (1, 1.9999, "l = 1.9999"), (1, 64.001, "l = 64.001")],
)
def test_resistor_just_outside_range_fails(table, w_um, l_um, message):
    with pytest.raises(passives.PassivesError, match=message.replace(".", r"\.")):
        table.resistance(w_um, l_um, "typ", 27)


@pytest.mark.parametrize(
    "w_um, l_um, message",
    [(5.999, 20, "w = 5.999"), (75.001, 20, "w = 75.001"), (20, 5.999, "l = 5.999"), (20, 75.001, "l = 75.001")],
)
def test_capacitor_just_outside_range_fails(table, w_um, l_um, message):
    with pytest.raises(passives.PassivesError, match=message.replace(".", r"\.")):
        table.capacitance(w_um, l_um, "typ", 27)


def test_sizes_on_the_range_edges_pass(table):
    for w_um, l_um in [(0.5, 2), (5, 64), (0.5, 64), (5, 2)]:
        assert table.resistance(w_um, l_um, "typ", 27) > 0
    for w_um, l_um in [(6, 6), (75, 75), (6, 75), (75, 6)]:
        assert table.capacitance(w_um, l_um, "typ", 27) > 0


# REFUSALS
@pytest.mark.parametrize(
    "call, message",
    [
        (lambda table: table.resistance(1, 10, "tt", 27), "res corner tt"),
        (lambda table: table.capacitance(20, 20, "ss", 27), "cap corner ss"),
        (lambda table: table.resistance(1, 10, "typ", 50), "temperature 50"),
        (lambda table: table.capacitance(20, 20, "typ", 26.9), "temperature 26.9"),
        (lambda table: table.capacitance(20, 20, "typ", "hot"), "temperature = 'hot' is not a number"),
        (lambda table: table.resistance("one", 10, "typ", 27), "w = 'one' is not a number"),
        (lambda table: table.resistance(1, float("nan"), "typ", 27), "l = nan um is outside"),
    ],
)
def test_corner_temperature_or_size_the_table_lacks_fails(table, call, message):
    with pytest.raises(passives.PassivesError, match=message):
        call(table)


def test_wrong_kit_fails(table, tmp_path):
    with pytest.raises(passives.PassivesError, match="kit nokit"):
        passives.load(kit="nokit", folder=TABLE)
    with pytest.raises(passives.PassivesError, match="kit nokit"):
        passives.build(kit="nokit", out=tmp_path)
    assert not list(tmp_path.iterdir())


def test_missing_table_fails(tmp_path):
    with pytest.raises(passives.PassivesError, match="not found"):
        passives.load(folder=tmp_path)


def test_truncated_table_fails(table, tmp_path):
    text = (TABLE / passives.TABLE_NAME).read_text()
    (tmp_path / passives.TABLE_NAME).write_text(text[: len(text) // 2])
    with pytest.raises(passives.PassivesError, match="not a readable table"):
        passives.load(folder=tmp_path)


@pytest.mark.parametrize("text", ["rppd typ 27 461\n", "[1, 2, 3]\n"])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / passives.TABLE_NAME).write_text(text)
    with pytest.raises(passives.PassivesError, match="not a readable table"):
        passives.load(folder=tmp_path)


def edited_table(tmp_path, edit):
    contents = json.loads((TABLE / passives.TABLE_NAME).read_text())
    edit(contents)
    (tmp_path / passives.TABLE_NAME).write_text(json.dumps(contents))
    return tmp_path


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda table: table["rppd"]["fits"].pop("bcs"), "lacks rppd bcs at -20 C"),
        (lambda table: table["cap_cmim"]["fits"]["wcs"].pop("85"), "lacks cap_cmim wcs at 85 C"),
        (lambda table: table["rppd"]["fits"]["typ"]["27"].pop("r_end_ohm"), "lacks r_end_ohm"),
        (lambda table: table["rppd"]["fits"]["typ"]["27"]["r_per_um_ohm"].pop(), "has 7 values, not 8"),
        (lambda table: table["cap_cmim"]["fits"]["typ"]["27"].update(c_area_f_per_um2=-1.5e-15), "not positive"),
        (lambda table: table["cap_cmim"]["fits"]["typ"]["27"].update(c_area_f_per_um2="1.5f"), "not a readable table"),
        (lambda table: table["cap_cmim"]["fits"]["bcs"]["27"].update(worst_residual=2e-4), "residual of 0.0002"),
        (lambda table: table.update(kit="nokit"), "holds kit nokit"),
        (lambda table: table.update(format=0), "format 0"),
        (lambda table: table.pop("cap_cmim"), "lacks cap_cmim"),
        (lambda table: table["rppd"]["widths_um"].pop(), "another grid"),
        (lambda table: table["cap_cmim"].update(sides_um=[7, 12, 25, 50, 75]), "another grid"),
    ],
)
def test_edited_table_fails(table, tmp_path, edit, message):
    with pytest.raises(passives.PassivesError, match=message):
        passives.load(folder=edited_table(tmp_path, edit))


def test_kit_lacking_a_corner_section_fails(kit, tmp_path):
    libraries, osdi = kit
    models = tmp_path / passives.KIT / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models.parent / "osdi").mkdir()
    shutil.copy(osdi, models.parent / "osdi")
    shutil.copy(libraries["cap_cmim"], models)
    text = libraries["rppd"].read_text().replace(".LIB res_wcs\n", ".LIB res_worst\n")
    (models / "cornerRES.lib").write_text(text)
    with pytest.raises(passives.PassivesError, match="no section res_wcs"):
        passives.kit_files(passives.KIT, pdk_root=tmp_path)
    (models / "cornerCAP.lib").unlink()
    with pytest.raises(passives.PassivesError, match="cornerCAP.lib not found"):
        passives.kit_files(passives.KIT, pdk_root=tmp_path)


def test_build_without_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(passives.PassivesError, match="PDK_ROOT is not set"):
        passives.build(out=tmp_path)


def test_build_without_ngspice_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(passives.PassivesError, match="ngspice is not on PATH"):
        passives.build(out=tmp_path / "table")
    assert not (tmp_path / "table" / passives.TABLE_NAME).exists()


@pytest.mark.parametrize("device, wrong", [("rppd", "rppd_none w="), ("cap_cmim", "cap_none w=")])
def test_build_of_a_deck_that_ngspice_rejects_fails(kit, tmp_path, monkeypatch, device, wrong):
    rendered = passives.render_deck

    def broken(*arguments):
        return rendered(*arguments).replace(f"{device} w=", wrong, 1)

    monkeypatch.setattr(passives, "render_deck", broken)
    with pytest.raises(passives.PassivesError, match=f"{device}_typ_27C: ngspice failed"):
        passives.build(out=tmp_path, jobs=2)
    assert not (tmp_path / passives.TABLE_NAME).exists()


# RAW FILES
def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(passives.PassivesError, match="not written"):
        passives.read_values(tmp_path / "rppd.raw", "rppd")


def test_truncated_raw_file_fails(table, tmp_path):
    data = (TABLE / "runs" / "rppd_typ_27C" / "rppd.raw").read_bytes()
    (tmp_path / "rppd.raw").write_bytes(data[: len(data) * 3 // 4])
    with pytest.raises(passives.PassivesError):
        passives.read_values(tmp_path / "rppd.raw", "rppd")


def test_raw_file_lacking_a_vector_fails(table):
    with pytest.raises(passives.PassivesError, match="lacks 96 vectors, first v\\(r0_0\\)"):
        passives.read_values(TABLE / "runs" / "cap_cmim_typ_27C" / "cap_cmim.raw", "rppd")


# FITS
RESISTOR_LENGTHS = np.array(passives.RESISTOR_LENGTHS_UM)


def off_the_line(values, basis, index, size):
    """Values moved off the fit at one index so that the fit itself stays put and the worst residual is size."""
    push = np.zeros(len(values))
    push[index] = 1.0
    projection = basis @ np.linalg.pinv(basis)
    push = push - projection @ push

    # The residual is relative to the moved value, so each point reaches size at its own scale.
    moved = np.abs(push) > 1e-12 * np.max(np.abs(push))
    scale = np.min(size * values[moved] / (np.abs(push[moved]) - size * push[moved]))
    return values + push * scale


def resistor_basis():
    return np.column_stack([RESISTOR_LENGTHS, np.ones_like(RESISTOR_LENGTHS)])


@pytest.mark.parametrize("index", [0, -1])
def test_resistor_fit_just_past_the_bound_fails(index):
    line = 250 * RESISTOR_LENGTHS + 70
    limit = passives.RESIDUAL_LIMIT
    r_per_um, r_end, residual = passives.fit_resistor(RESISTOR_LENGTHS, off_the_line(line, resistor_basis(), index, 0.99 * limit), "made up")
    assert (r_per_um, r_end) == (pytest.approx(250), pytest.approx(70))
    assert residual == pytest.approx(0.99 * limit)
    with pytest.raises(passives.PassivesError, match="made up: the fit misses a length"):
        passives.fit_resistor(RESISTOR_LENGTHS, off_the_line(line, resistor_basis(), index, 1.01 * limit), "made up")


@pytest.mark.parametrize("index", [0, -1])
def test_capacitor_fit_just_past_the_bound_fails(index):
    sizes = np.array([(instance["w"], instance["l"]) for instance in passives.instances("cap_cmim")])
    basis = np.column_stack([sizes[:, 0] * sizes[:, 1], 2 * (sizes[:, 0] + sizes[:, 1])])
    exact = basis @ (1.5e-15, 40e-18)
    limit = passives.RESIDUAL_LIMIT
    c_area, c_perimeter, residual = passives.fit_capacitor(sizes, off_the_line(exact, basis, index, 0.99 * limit), "made up")
    assert (c_area, c_perimeter) == (pytest.approx(1.5e-15), pytest.approx(40e-18))
    assert residual == pytest.approx(0.99 * limit)
    with pytest.raises(passives.PassivesError, match="made up: the fit misses a size"):
        passives.fit_capacitor(sizes, off_the_line(exact, basis, index, 1.01 * limit), "made up")


@pytest.mark.parametrize("first, last", [(2e-5, 6e-5), (6e-5, 2e-5)])
def test_worst_residual_is_the_greatest_over_widths(first, last):
    rows = []
    for position, width in enumerate(passives.RESISTOR_WIDTHS_UM):
        line = 260 / (width + 0.012) * RESISTOR_LENGTHS + 70 / width
        size = first if position == 0 else last if position == len(passives.RESISTOR_WIDTHS_UM) - 1 else 1e-6
        rows.append(off_the_line(line, resistor_basis(), 2, size))
    fit = passives.fit_run("rppd", np.concatenate(rows), "made up")
    assert fit["worst_residual"] == pytest.approx(max(first, last))


@pytest.mark.parametrize("bad", [-461.0, 0.0, float("nan")])
def test_fit_of_a_value_that_is_not_positive_fails(bad):
    values = 250 * RESISTOR_LENGTHS + 70
    values[3] = bad
    with pytest.raises(passives.PassivesError, match="not positive"):
        passives.fit_resistor(RESISTOR_LENGTHS, values, "made up")


# COMMAND
def test_value_command(table):
    command = [sys.executable, "-m", "tool", "passives", "--out", str(TABLE), "--value"]
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    good = subprocess.run(command + ["rppd", "2", "3.3"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "| res_typ | 459.97 ohm | 461.44 ohm | 464.29 ohm |" in good.stdout
    outside = subprocess.run(command + ["cap_cmim", "80", "20"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert outside.returncode == 1
    assert "w = 80 um is outside the characterised range of cap_cmim" in outside.stderr
    unknown = subprocess.run(command + ["rhigh", "1", "10"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert unknown.returncode == 1
    assert "device rhigh" in unknown.stderr
