import json
import math
import re

import pytest

from conftest import ROOT, row_value
from tool import predict, sizer

LIMITS = ROOT / "signoff" / "sbmixer.limits.toml"
TARGETS = ROOT / "tool" / "targets.toml"
HAND_SIZING = ROOT / "tests" / "cases" / "hand_sizing.json"

# Schematic figures of the hand-sized block from the hand sizing note (Gain, and Operating points under the LO).
HAND_GAIN_DB = {"tt": 9.70, "slow_hot": 8.51, "fast_cold": 10.67}
HAND_SUPPLY_MA = {"tt": 1.330, "slow_hot": 1.536, "fast_cold": 1.173}
# The same note's slow_hot operating points: T at its least under the LO and M1's vdss at DC.
HAND_SLOW_HOT_TAIL_V = 0.314
HAND_SLOW_HOT_VDSS_V = 0.191

# The specification's acceptance tolerances for predicted against simulated gain and current.
GAIN_TOLERANCE_DB = 1.5
CURRENT_TOLERANCE_PCT = 15.0

# One transistor sizing near the sizer's choice, so that a whole search takes seconds.
ONE_CORE = {
    "m1_lengths_um": "[0.18]",
    "m1_fingers": "[28]",
    "switch_fingers": "[3]",
    "mirror_outputs": "[2]",
}


def limits_with(tmp_path, old, new, name="limits.toml"):
    text = LIMITS.read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def targets_with(tmp_path, search=ONE_CORE, replace=()):
    text = TARGETS.read_text()
    for key, value in search.items():
        text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.M)
        assert count == 1, key
    for old, new in replace:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "targets.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def context():
    specification = sizer.read_specification(LIMITS)
    targets, choices, search = sizer.read_targets(TARGETS, specification)
    return sizer.Context(specification, targets, choices, search, sizer.gmid.TABLES, sizer.passives.load(),
                         kit_mismatch=sizer.mismatch.load())


# SPECIFICATION
def test_specification_gives_its_corners_and_rows():
    specification = sizer.read_specification(LIMITS)
    assert [corner.name for corner in specification.corners] == ["tt", "slow_hot", "fast_cold"]
    assert specification.rows["conversion_gain"].least == 6
    assert specification.rows["supply_current"].greatest == 3


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(sizer.SizerError, match="not found"):
        sizer.read_specification(tmp_path / "none.toml")


@pytest.mark.parametrize("old, new, message", [
    ('[[corner]]\nname = "tt"', '[[corner]\nname = "tt"', "is not TOML"),
    ('name = "area"', 'name = "block_area"', "lacks the rows area"),
    ('process = "ss"\n', "", "lacks name, process"),
    ("max = 20000\n", "", "row area has neither min nor max"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit nokit"),
], ids=["garbled", "row missing", "corner incomplete", "row without a bound", "another kit"])
def test_bad_limits_file_fails(tmp_path, old, new, message):
    path = limits_with(tmp_path, old, new)
    with pytest.raises(sizer.SizerError, match=message):
        sizer.read_specification(path)


def test_limits_file_without_corners_fails(tmp_path):
    text = re.sub(r"\[\[corner\]\][^\[]*", "", LIMITS.read_text())
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(sizer.SizerError, match="names no corner"):
        sizer.read_specification(path)


def test_command_fails_on_another_kit_and_writes_nothing(tmp_path, capsys):
    path = limits_with(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    out = tmp_path / "sizing.json"
    assert sizer.main(["--limits", str(path), "--out", str(out), "--jobs", "1"]) == 1
    assert "kit nokit" in capsys.readouterr().err
    assert not out.exists()


# TARGETS
def test_targets_are_margins_over_the_limits():
    specification = sizer.read_specification(LIMITS)
    targets, _, _ = sizer.read_targets(TARGETS, specification)
    bounds = {target.name: (target.sense, target.bound) for target in targets}
    assert bounds["conversion_gain"] == ("least", 7.0)
    assert bounds["supply_current"] == ("greatest", pytest.approx(2.7))
    assert bounds["input_p1db"] == ("least", -12.0)
    assert bounds["lo_feedthrough"] == ("greatest", -36.0)
    assert bounds["headroom_m1_mv"] == ("least", 50.0)
    assert all(target.reason for target in targets)


@pytest.mark.parametrize("old, new, message", [
    ("margin = 1.0", "margin = -1.0", "negative"),
    ('row = "input_p1db"', 'row = "trimmed_offset"', "predicts no row trimmed_offset"),
    ("tail_margin_v = 0.12\n", "", "lacks tail_margin_v"),
    ("reference_ua = 21.0", "reference_ua = twenty", "is not TOML"),
    ("load_lengths_um = [2.0, 12.0]", "load_lengths_um = [12.0, 2.0]", "shortest and the longest"),
    ("dac_unit_lengths_um = [1.0, 2.0, 3.0, 5.0]", "dac_unit_lengths_um = []", "lacks dac_unit_lengths_um"),
    ('name = "trim_step_mv"', 'name = "trim_steps_mv"', "lacks trim_step_mv"),
], ids=["negative margin", "row not predicted", "choice missing", "garbled", "loads in the wrong order",
        "no DAC unit lengths", "DAC target missing"])
def test_bad_targets_fail(tmp_path, old, new, message):
    path = targets_with(tmp_path, replace=[(old, new)])
    with pytest.raises(sizer.SizerError, match=message):
        sizer.read_targets(path, sizer.read_specification(LIMITS))


# WORST CORNER
@pytest.mark.parametrize("order", [("tt", "slow_hot", "fast_cold"), ("fast_cold", "slow_hot", "tt")])
def test_worst_corner_in_both_orders(order):
    figures = {"tt": 9.7, "slow_hot": 8.5, "fast_cold": 10.7}
    values = {name: figures[name] for name in order}
    assert sizer.worst(values, "least") == ("slow_hot", 8.5)
    assert sizer.worst(values, "greatest") == ("fast_cold", 10.7)


def test_worst_of_nothing_fails():
    with pytest.raises(sizer.SizerError, match="no figure"):
        sizer.worst({}, "least")


def test_margin_has_the_sign_of_the_room_left():
    least = sizer.Target("conversion_gain", "gain_db", "least", 7.0, "")
    greatest = sizer.Target("supply_current", "supply_ma", "greatest", 2.7, "")
    assert sizer.margin(7.5, least) == pytest.approx(0.5)
    assert sizer.margin(6.9, least) == pytest.approx(-0.1)
    assert sizer.margin(2.6, greatest) == pytest.approx(0.1)
    assert sizer.margin(2.8, greatest) == pytest.approx(-0.1)


# ESTIMATES AGAINST HAND CALCULATIONS
def test_compression_of_a_cubic_against_the_closed_form():
    # i = g (v - v^3 / 3): the fundamental is g A (1 - A^2 / 4), 1 dB down at A = 2 sqrt(1 - 10^(-1/20)).
    amplitude, crossed = sizer.transconductor_compression(lambda v: 0.01 * (v - v ** 3 / 3), 1.0)
    assert crossed
    assert amplitude == pytest.approx(2 * math.sqrt(1 - 10 ** (-1 / 20)), rel=0.01)


def test_a_linear_transconductor_never_compresses():
    amplitude, crossed = sizer.transconductor_compression(lambda v: 0.01 * v, 0.4)
    assert not crossed
    assert amplitude == 0.4


def test_swing_compression_against_hand_calculation():
    # 0.1 V of swing with 0.1 V of headroom left doubles before the switch runs out: 6.02 dB.
    assert sizer.swing_compression(-15.0, 0.1, 0.1) == pytest.approx(-15.0 + 20 * math.log10(2))
    assert sizer.swing_compression(-15.0, 0.1, -0.05) == pytest.approx(-15.0 - 20 * math.log10(2))


def test_input_noise_against_hand_calculation():
    # 4kT at 27 C is 1.657e-20 J. With 10 mS and an endless load, 4kT / gm is 1.657e-18 V^2/Hz, 1.287 nV.
    assert sizer.input_noise(0.01, math.inf, 1.0, 27) == pytest.approx(1.287, rel=1e-3)
    # 500 ohm loads add 2 (pi/2)^2 / (gm^2 RL) = 98.7 ohm to the 100 ohm of M1, and a divider of 0.9 divides by 0.9.
    assert sizer.input_noise(0.01, 500.0, 0.9, 27) == pytest.approx(1.287 * math.sqrt(198.7 / 100) / 0.9, rel=1e-3)


def test_power_at_the_pin_is_referred_to_100_ohm():
    # 1 mW into 100 ohm is 0.447 V peak.
    assert sizer.peak(0.0) == pytest.approx(math.sqrt(0.2))
    assert sizer.dbm(sizer.peak(-15.0)) == pytest.approx(-15.0)


# THE HAND SIZING THROUGH THE SIZER'S PREDICTION
@pytest.fixture(scope="module")
def hand_figures(context):
    sizing = json.loads(HAND_SIZING.read_text())
    return {corner.name: sizer.corner_figures(sizing, corner, context) for corner in context.specification.corners}


@pytest.mark.parametrize("corner", sorted(HAND_GAIN_DB))
def test_hand_sizing_gain_and_current_against_the_schematic(hand_figures, corner):
    figures = hand_figures[corner]
    assert abs(figures["gain_db"] - HAND_GAIN_DB[corner]) <= GAIN_TOLERANCE_DB
    error = 100 * abs(figures["block_supply_ma"] - HAND_SUPPLY_MA[corner]) / HAND_SUPPLY_MA[corner]
    assert error <= CURRENT_TOLERANCE_PCT


def test_hand_sizing_headroom_of_m1_against_its_operating_point(hand_figures):
    # The least tail voltage under the LO less M1's vdss, from the hand sizing note's schematic runs: 123 mV.
    expected = 1e3 * (HAND_SLOW_HOT_TAIL_V - HAND_SLOW_HOT_VDSS_V)
    assert hand_figures["slow_hot"]["headroom_m1_mv"] == pytest.approx(expected, abs=20)


def test_supply_counts_the_trim_dac(hand_figures):
    for figures in hand_figures.values():
        assert figures["supply_ma"] - figures["block_supply_ma"] == pytest.approx(1e-3 * figures["dac_ua"])
        assert 50 < figures["dac_ua"] < 100


def test_reference_is_solved_again_for_other_reference_devices(context):
    sizing = json.loads(HAND_SIZING.read_text())
    corner = context.typical
    first = sizer.reference_point(sizing["devices"], corner, context)["reference"]
    sizing["devices"]["MN2"]["count"] = 2
    second = sizer.reference_point(sizing["devices"], corner, context)["reference"]
    assert second != pytest.approx(first, rel=0.05)


# SEARCH
@pytest.fixture(scope="module")
def one_core(tmp_path_factory):
    """The sizer on one transistor sizing, and its design."""
    folder = tmp_path_factory.mktemp("one_core")
    targets = targets_with(folder)
    out = folder / "sizing.json"
    assert sizer.main(["--targets", str(targets), "--out", str(out), "--jobs", "2"]) == 0
    return targets, json.loads(out.read_text())


def test_one_core_meets_every_target_it_names(one_core):
    _, sizing = one_core
    assert all(row["margin"] >= 0 for row in sizing["margins"])
    assert {row["target"] for row in sizing["margins"]} >= {"conversion_gain", "supply_current", "area", "input_p1db"}
    assert "generated by the sizer" in sizing["written_by"]


@pytest.mark.parametrize("step, passes", [(-1, False), (1, True)])
def test_area_just_past_the_target_fails_naming_it(tmp_path, capsys, one_core, step, passes):
    targets, sizing = one_core
    area = sizing["area_um2_estimate"]
    # The area target is the limit less our margin, so the limit moves the target by as much.
    margin = 2000
    path = limits_with(tmp_path, "max = 20000", f"max = {area + margin + step}")
    out = tmp_path / "sizing.json"
    status = sizer.main(["--limits", str(path), "--targets", str(targets), "--out", str(out), "--jobs", "2"])
    error = capsys.readouterr().err
    if passes:
        assert status == 0 and out.exists()
    else:
        assert status == 1 and not out.exists()
        assert re.search(r"area: no design meets greatest \S+; best \S+ at every", error), error


def test_gain_past_every_design_fails_naming_it_and_its_corner(tmp_path, capsys, one_core):
    targets, _ = one_core
    path = limits_with(tmp_path, "min = 6\n", "min = 16\n")
    out = tmp_path / "sizing.json"
    assert sizer.main(["--limits", str(path), "--targets", str(targets), "--out", str(out), "--jobs", "2"]) == 1
    error = capsys.readouterr().err
    assert re.search(r"conversion_gain: no design meets least 17; best \S+ at slow_hot", error), error
    assert not out.exists()


# THE SIZER'S BLOCK
def test_built_sizing_is_the_sizers():
    sizing = json.loads(predict.SIZING.read_text())
    assert "generated by the sizer" in sizing["written_by"]
    assert all(row["margin"] >= 0 for row in sizing["margins"])
    for name in ("tt", "slow_hot", "fast_cold"):
        assert {"reference_ua", "rs_ohm", "gain_db", "supply_ma"} <= set(sizing["corners"][name])


def test_feedthrough_estimate_against_the_tt_schematic(conversion_runs):
    # A factor of two in the LO amplitude is 6 dB.
    estimate = json.loads(predict.SIZING.read_text())["corners"]["tt"]["feedthrough_dbc"]
    assert row_value(conversion_runs["bench"], "lo_feedthrough") == pytest.approx(estimate, abs=3.0)


def test_area_estimate_against_the_layout():
    layout = json.loads((ROOT / "build" / "layout" / "sbmixer.json").read_text())
    width, height = layout["size_nm"]
    estimate = json.loads(predict.SIZING.read_text())["area_um2_estimate"]
    assert width * height / 1e6 == pytest.approx(estimate, rel=0.15)
