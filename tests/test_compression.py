import math
import shutil
import subprocess
from pathlib import Path

import numpy
import pandas
import pytest
from scipy import optimize

import compression
from conftest import ROOT, run_post
from conversion import IF_HZ, RF_HZ, MeasurementError
from tool import gmid
from tool.sizer import dbm, peak

DECK = ROOT / "benches" / "compression.sp"
SYNTHETIC_CELL = ROOT / "tests" / "cases" / "compression_synthetic.spice"
COPIES = ROOT / "build" / "cells" / "copies.spice"

# Records follow each other with a gap, as in the deck, and their points alternate between two steps.
FIRST_RECORD = 100e-9
RECORD_PITCH = 241e-9
STEPS = (14e-12, 26e-12)


# WRITTEN RUNS
def raw_time(start, stop):
    """Points from start to stop at alternating steps, as the simulator's own points are uneven."""
    count = int((stop - start) / sum(STEPS) * 2) + 2
    steps = numpy.resize(numpy.array(STEPS), count)
    return start + numpy.concatenate([[0.0], numpy.cumsum(steps)])


def switch_senses(gates, m2, m3):
    """Each switch's margin holds its level with an IF ripple while its gate is the higher, and falls smoothly by
    up to 0.1 V while it is the lower. Only the conducting half counts."""
    def senses(time):
        values = {"gates": gates(time)}
        ripple = 0.02 * numpy.cos(2 * math.pi * IF_HZ * time)
        values["m2"] = m2 + ripple - 0.1 * numpy.minimum(values["gates"], 0) ** 4
        values["m3"] = m3 - ripple - 0.1 * numpy.maximum(values["gates"], 0) ** 4
        values["m1"] = 0.120 + 0.010 * numpy.sin(2 * math.pi * 4.8e9 * time)
        return values
    return senses


def lo(time):
    return numpy.sin(2 * math.pi * 2.4e9 * time)


standard_headroom = switch_senses(lo, 0.060, 0.070)


def level_waveforms(time, level_dbm, gain_db, pin_dbm=None, decay_volts=0.0, start=0.0):
    """IF difference and RF at the pin of one level over its record."""
    rf_peak = peak(level_dbm if pin_dbm is None else pin_dbm)
    if_peak = peak(level_dbm) * 10 ** (gain_db / 20)
    rf = rf_peak * numpy.sin(2 * math.pi * RF_HZ * time)
    difference = (
        if_peak * numpy.cos(2 * math.pi * IF_HZ * time + 0.3)
        + 0.1 * if_peak * numpy.cos(2 * math.pi * 3 * IF_HZ * time)
        + decay_volts * numpy.exp(-(time - start) / 30e-9)
    )
    return difference, rf


def write_run(folder, points, reverse=False, headroom=standard_headroom, pin=None, decay=None, record_lines=None):
    """A record and the run's waveform file for (level, gain) points, the levels run in the order given.

    The record lists them in that order or reversed. pin and decay map a level's index to the level at the pin
    and to a step that decays through its record.
    """
    folder.mkdir(parents=True, exist_ok=True)
    pin, decay = pin or {}, decay or {}
    times, columns, lines = [], [], []
    for index, (level, gain) in enumerate(points):
        start = FIRST_RECORD + index * RECORD_PITCH
        time = raw_time(start - 1e-9, start + 2 / IF_HZ + 1e-9)
        difference, rf = level_waveforms(time, level, gain, pin.get(index), decay.get(index, 0.0), start)
        senses = headroom(time)
        times.append(time)
        columns.append(numpy.vstack([difference, rf] + [senses[name] for name in ("m1", "m2", "m3", "gates")]))
        lines.append(f"{index} {level:g} {start * 1e9:g}")
    time = numpy.concatenate(times)
    values = numpy.hstack(columns)
    rows = numpy.column_stack([column for value in values for column in (time, value)])
    numpy.savetxt(folder / compression.WAVEFORM, rows, fmt="%.9e")
    lines = lines[::-1] if reverse else lines
    (folder / compression.RECORD).write_text("\n".join(record_lines or ["index level_dbm record_ns"] + lines) + "\n")
    return folder


def sweep(folder):
    return compression.measure_sweep(folder, compression.read_levels(folder))


def sweep_point(folder):
    table = sweep(folder)
    return compression.compression_point(table["set_dbm"], table["gain_db"])


def figures(run):
    return {key: float(value) for key, value in (line.split(" = ") for line in run.stdout.splitlines() if " = " in line)}


# A gain of 10 dB that falls 0.5 dB per dB above -15 dBm crosses 1 dB of compression at -13 dBm.
def knee_gain(level):
    return 10.0 - 0.5 * max(level + 15, 0)


KNEE = [(level, knee_gain(level)) for level in (-35, -15, -13.4, -12.6)]


# COMPRESSION POINT
@pytest.mark.parametrize("reverse", [False, True])
def test_known_point_in_either_order(tmp_path, reverse):
    point, crossed, width = sweep_point(write_run(tmp_path, KNEE, reverse=reverse))
    assert crossed
    assert point == pytest.approx(-13.0, abs=0.005)
    assert width == pytest.approx(0.8)


def test_level_at_the_pin_from_uneven_points(tmp_path):
    # Linear interpolation of these points reads the 2.41 GHz tone about 0.05 dB low.
    table = sweep(write_run(tmp_path, KNEE))
    assert numpy.abs(table["level_dbm"] - table["set_dbm"]).max() < 0.002
    assert table["gain_db"].iloc[0] == pytest.approx(10.0, abs=0.002)


def test_level_from_peak_matches_hand_calculation():
    # 0.1 V peak into 100 ohm is 50 uW.
    assert compression.dbm(0.1) == pytest.approx(10 * math.log10(0.05), abs=1e-9)
    assert compression.dbm(0.2) - compression.dbm(0.1) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("gains", [[10.0, 10.2, 10.5, 11.0], [10.0, 10.0, 10.0, 10.0]], ids=["rising", "flat"])
def test_sweep_that_never_compresses_gives_its_top(gains):
    point, crossed, width = compression.compression_point([-35, -20, -10, 5], gains)
    assert not crossed
    assert point == 5
    assert math.isnan(width)


def test_just_short_of_and_just_past_one_db():
    short = compression.compression_point([-35, -10, -5], [10.0, 9.5, 9.001])
    past = compression.compression_point([-35, -10, -5], [10.0, 9.5, 8.999])
    assert short[:2] == (-5, False)
    assert past[1] and past[0] == pytest.approx(-5.01, abs=0.001)


def test_first_crossing_of_a_curve_that_recovers():
    # 1.5 dB down at -12 dBm, back to 0.5 dB at -11 and down again at -9: the first crossing counts.
    levels = [-35, -15, -12, -11, -9]
    gains = [10.0, 10.0, 8.5, 9.5, 8.0]
    point, crossed, width = compression.compression_point(levels, gains)
    assert crossed and point == pytest.approx(-13.0, abs=1e-6) and width == 3
    assert compression.compression_point(levels[::-1], gains[::-1]) == (point, crossed, width)


def test_gain_reference_is_the_lowest_level_in_either_order():
    up = compression.compression_point([-35, -20, -10], [10.0, 9.5, 8.0])
    down = compression.compression_point([-10, -20, -35], [8.0, 9.5, 10.0])
    assert up == down
    assert up[0] == pytest.approx(-20 + 10 * 0.5 / 1.5, abs=1e-6)


def test_non_finite_gain_fails():
    with pytest.raises(MeasurementError):
        compression.compression_point([-35, -10], [10.0, float("nan")])


# RECORD AND WAVEFORMS
def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        compression.read_levels(tmp_path)


@pytest.mark.parametrize("line, text", [
    ("4 minus-nine 1064.5", ":6:"),
    ("4 -9 1064.5 extra", ":6:"),
    ("4 -9", ":6:"),
    ("4 -15 1064.5", "a level twice"),
], ids=["garbled level", "extra field", "no record start", "repeated level"])
def test_bad_record_line_fails(tmp_path, line, text):
    folder = write_run(tmp_path, KNEE)
    path = folder / compression.RECORD
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(MeasurementError, match=text):
        compression.read_levels(folder)


def test_record_of_the_old_form_fails(tmp_path):
    folder = write_run(tmp_path, KNEE, record_lines=["index level_dbm file", "0 -35 compression_0.txt"])
    with pytest.raises(MeasurementError, match="header"):
        compression.read_levels(folder)


def test_missing_waveform_fails(tmp_path):
    folder = write_run(tmp_path, KNEE)
    (folder / compression.WAVEFORM).unlink()
    with pytest.raises(MeasurementError, match="not found"):
        sweep(folder)


def test_garbled_waveform_fails(tmp_path):
    folder = write_run(tmp_path, KNEE)
    path = folder / compression.WAVEFORM
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a row of numbers"):
        sweep(folder)


def test_waveform_without_the_headroom_columns_fails(tmp_path):
    folder = write_run(tmp_path, KNEE)
    path = folder / compression.WAVEFORM
    rows = numpy.loadtxt(path)
    numpy.savetxt(path, rows[:, :4], fmt="%.9e")
    with pytest.raises(MeasurementError, match="not the 6"):
        sweep(folder)


def test_record_that_the_waveforms_do_not_hold_fails(tmp_path):
    folder = write_run(tmp_path, KNEE)
    path = folder / compression.RECORD
    path.write_text(path.read_text().replace("823", "830"))
    with pytest.raises(MeasurementError, match="do not hold the record"):
        sweep(folder)


def test_time_running_backwards_fails(tmp_path):
    folder = write_run(tmp_path, KNEE)
    path = folder / compression.WAVEFORM
    lines = path.read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="backwards"):
        sweep(folder)


def test_level_that_has_not_settled_fails(tmp_path):
    folder = write_run(tmp_path, KNEE, decay={1: 0.01})
    with pytest.raises(MeasurementError, match="not settled"):
        sweep(folder)


@pytest.mark.parametrize("offset_db, passes", [(0.045, True), (0.055, False), (-0.045, True), (-0.055, False)])
def test_tone_at_the_pin_either_side_of_its_tolerance(tmp_path, offset_db, passes):
    folder = write_run(tmp_path, KNEE, pin={2: -13.4 + offset_db})
    if passes:
        assert sweep(folder)["level_dbm"].iloc[2] == pytest.approx(-13.4 + offset_db, abs=0.002)
    else:
        with pytest.raises(MeasurementError, match="where the deck set -13.4"):
            sweep(folder)


# HEADROOM
def headroom_record(tmp_path, senses):
    folder = write_run(tmp_path, [(-35, 10.0), (-15, 10.0)], headroom=senses)
    time, columns = compression.read_run(folder)
    return time, columns, FIRST_RECORD + RECORD_PITCH


@pytest.mark.parametrize("m2, m3, least", [(0.060, 0.070, 0.040), (0.070, 0.060, 0.040), (0.050, 0.075, 0.030)])
def test_switch_headroom_takes_the_conducting_switch_in_either_order(tmp_path, m2, m3, least):
    margins = compression.headroom(*headroom_record(tmp_path, switch_senses(lo, m2, m3)))
    # The splines carry a little of the fall into the conducting half, under 0.1 mV at these points.
    assert margins["switch"] == pytest.approx(least, abs=1e-4)
    assert margins["m1"] == pytest.approx(0.110, abs=2e-5)


def test_trough_between_points_against_hand_calculation(tmp_path):
    # M1's sense dips by 50 mV over about 100 ps at 491.027 ns, 13 ps from the points on either side.
    dip = 4.91027e-7

    def senses(time):
        values = standard_headroom(time)
        values["m1"] = 0.120 - 0.05 * numpy.exp(-(((time - dip) / 100e-12) ** 2))
        return values

    time, columns, start = headroom_record(tmp_path, senses)
    trough = 0.070
    assert compression.headroom(time, columns, start)["m1"] == pytest.approx(trough, abs=1e-4)
    window = (time >= start + 1 / IF_HZ) & (time <= start + 2 / IF_HZ)
    assert columns[2][window].min() > trough + 5e-4


def test_headroom_without_the_lo_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not turn both switches on"):
        compression.headroom(*headroom_record(tmp_path, switch_senses(lambda time: numpy.full_like(time, 0.3), 0.06, 0.07)))


def test_headroom_window_with_too_few_points_fails(tmp_path):
    time, columns, start = headroom_record(tmp_path, standard_headroom)
    sparse = numpy.concatenate([numpy.flatnonzero(time < start + 1 / IF_HZ), numpy.flatnonzero(time >= start + 1 / IF_HZ)[::20]])
    with pytest.raises(MeasurementError, match=r"holds \d+ points"):
        compression.headroom(time[sparse], columns[:, sparse], start)


# POST SCRIPT
def test_post_script_prints_its_figures(tmp_path):
    run = run_post("compression.py", write_run(tmp_path, KNEE))
    assert run.returncode == 0, run.stderr
    printed = figures(run)
    assert printed["input_p1db_dbm"] == pytest.approx(-13.0, abs=0.005)
    assert printed["headroom_m1_mv"] == pytest.approx(110.0, abs=0.2)
    assert printed["headroom_switch_mv"] == pytest.approx(40.0, abs=0.2)
    assert "lower bound" not in run.stdout


@pytest.mark.parametrize("width, passes", [(0.99, True), (1.01, False)])
def test_post_script_either_side_of_the_widest_bracket(tmp_path, width, passes):
    lower = -13.5
    points = [(-35, 10.0), (-15, 10.0), (lower, knee_gain(lower)), (lower + width, knee_gain(lower + width))]
    run = run_post("compression.py", write_run(tmp_path, points))
    if passes:
        assert run.returncode == 0, run.stderr
        assert figures(run)["input_p1db_dbm"] == pytest.approx(-13.0, abs=0.005)
    else:
        assert run.returncode != 0
        assert "1.010 dB apart" in run.stderr


def test_post_script_says_when_the_figure_is_a_lower_bound(tmp_path):
    run = run_post("compression.py", write_run(tmp_path, [(-35, 10.0), (-15, 10.0), (5, 9.5)]))
    assert run.returncode == 0, run.stderr
    assert "input_p1db_dbm = 5.0000" in run.stdout
    assert "lower bound" in run.stdout


@pytest.mark.parametrize("points", [[(-30, 10.0), (-15, 10.0), (-13, 9.0)], [(-35, 10.0), (-20, 10.0), (-13, 9.0)]],
                         ids=["no -35 dBm level", "no -15 dBm level"])
def test_post_script_fails_without_its_levels(tmp_path, points):
    run = run_post("compression.py", write_run(tmp_path, points))
    assert run.returncode != 0
    assert "compression:" in run.stderr


# DECK ON A SYNTHETIC BLOCK
def drop_at(level_dbm, k3, k5):
    """Linear gain drop of the synthetic block's fundamental at a level."""
    amplitude = peak(level_dbm)
    return 0.75 * k3 * amplitude ** 2 + 0.625 * k5 * amplitude ** 4


def closed_form_point(k3, k5):
    """Level at which the fundamental has fallen 1 dB below its own at the reference level."""
    reference = 1 - drop_at(compression.REFERENCE_DBM, k3, k5)
    return optimize.brentq(lambda level: (1 - drop_at(level, k3, k5)) / reference - 10 ** (-1 / 20), -34, 10)


def run_synthetic(folder, k3, k5):
    """Runs the deck in ngspice on the synthetic block and then the post script; returns the record and the post run."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not COPIES.is_file():
        pytest.fail(f"{COPIES} not built (run make first)")
    models, modules = gmid.kit_files(gmid.KIT)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(f"osdi {module}\n" for module in modules))
    title, body = DECK.read_text().split("\n", 1)
    header = [
        title,
        f".lib {models} mos_tt",
        ".param vdd = 1.2",
        f".param synthetic_k3 = {k3} synthetic_k5 = {k5}",
        f".include {COPIES}",
        f".include {SYNTHETIC_CELL}",
    ]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    record = pandas.read_csv(folder / compression.RECORD, sep=r"\s+")
    return record, run_post("compression.py", folder)


def test_synthetic_drop_against_hand_calculation():
    # A cubic loses 3/4 k3 A^2, 3 % at 0.1 V peak and k3 = 4. A fifth power loses 5/8 k5 A^4, 10 % at 0.2 V and 100.
    assert drop_at(dbm(0.1), 4, 0) == pytest.approx(0.03)
    assert drop_at(dbm(0.2), 0, 100) == pytest.approx(0.1)
    # The reference level's own drop, 0.02 % here, moves the point by under 0.01 dB.
    assert closed_form_point(4, 0) == pytest.approx(dbm(math.sqrt((1 - 10 ** (-1 / 20)) / 3)), abs=0.01)


# The levels that each case takes follow from the deck's rule and the closed form. A cubic far over the headroom
# level compresses more slowly than the slope assumes, so the first two chosen levels fall under the point. A fifth
# power compresses faster, so the first chosen level lies 4 dB over the point.
@pytest.mark.parametrize("k3, k5, levels", [
    (4, 150, 4),
    (0.4, 0, 5),
    (0, 272, 5),
    (40, 0, 4),
], ids=["prediction brackets the point", "first levels under the point", "first level far over the point",
        "point under the headroom level"])
def test_deck_brackets_the_point(tmp_path, k3, k5, levels):
    record, post = run_synthetic(tmp_path, k3, k5)
    assert post.returncode == 0, post.stderr
    assert len(record) == levels
    assert list(record["level_dbm"][:2]) == [-35, -15]
    point = closed_form_point(k3, k5)
    assert figures(post)["input_p1db_dbm"] == pytest.approx(point, abs=0.05)
    below = record["level_dbm"][record["level_dbm"] < point].max()
    above = record["level_dbm"][record["level_dbm"] > point].min()
    assert above - below <= compression.BRACKET_DB


def test_deck_without_compression_climbs_to_its_top(tmp_path):
    record, post = run_synthetic(tmp_path, 0, 0)
    assert post.returncode == 0, post.stderr
    assert list(record["level_dbm"]) == [-35, -15, -9, -3, 3, 5]
    assert "input_p1db_dbm = 5.0000" in post.stdout
    assert "lower bound" in post.stdout
