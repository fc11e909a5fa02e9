import math

import numpy
import pytest

import intermod
from conftest import run_post
from tool.sizer import peak as peak_of

STEP = 20e-12
START = 200e-9
GAIN = 3.0


def write_level(path, level_dbm, iip3_lower, iip3_upper, step_volts=0.0, upper_offset_db=0.0):
    """A 1 us two-tone record whose third-order products give the intercepts asked for, per side."""
    time = START + numpy.arange(int(round(1e-6 / STEP)) + 1) * STEP
    peak = peak_of(level_dbm)
    upper_peak = peak * 10 ** (upper_offset_db / 20)
    rf = peak * numpy.sin(2 * math.pi * intermod.LOWER_HZ * time) + upper_peak * numpy.sin(
        2 * math.pi * intermod.UPPER_HZ * time
    )
    fundamental = GAIN * peak
    difference = (
        fundamental * numpy.cos(2 * math.pi * intermod.IF_LOWER_HZ * time + 0.2)
        + fundamental * numpy.cos(2 * math.pi * intermod.IF_UPPER_HZ * time + 0.7)
        + fundamental * 10 ** (-(iip3_lower - level_dbm) / 10) * numpy.cos(2 * math.pi * intermod.PRODUCT_LOWER_HZ * time)
        + fundamental * 10 ** (-(iip3_upper - level_dbm) / 10) * numpy.sin(2 * math.pi * intermod.PRODUCT_UPPER_HZ * time)
        + step_volts * (time - START) / 1e-6
    )
    numpy.savetxt(path, numpy.column_stack([time, difference, time, rf]), fmt="%.12e")


def write_sweep(folder, levels=(-30, -25), iip3=(0.0, 0.0), reverse=False, changes=None):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["index level_dbm file"]
    order = list(enumerate(levels))
    for index, level in reversed(order) if reverse else order:
        write_level(folder / f"intermod_{index}.txt", level, *iip3, **(changes or {}).get(index, {}))
        lines.append(f"{index} {level:g} intermod_{index}.txt")
    (folder / intermod.RECORD).write_text("\n".join(lines) + "\n")
    return folder


def sweep_figures(folder):
    table = intermod.measure(folder)
    rises = intermod.slopes(table)
    intermod.check_slopes(rises)
    return table, rises


# INTERCEPT
@pytest.mark.parametrize("reverse", [False, True])
def test_known_intercept_in_either_order(tmp_path, reverse):
    table, rises = sweep_figures(write_sweep(tmp_path, iip3=(2.0, 2.0), reverse=reverse))
    assert rises["product_lower"] == pytest.approx(3.0, abs=0.01)
    assert rises["if_upper"] == pytest.approx(1.0, abs=0.01)
    assert intermod.intercept(table.iloc[0]) == pytest.approx(2.0, abs=0.01)
    assert table["set_dbm"].iloc[0] == -30


@pytest.mark.parametrize("iip3, least", [((1.0, 4.0), 1.0), ((4.0, 1.0), 1.0)])
def test_intercept_takes_the_weaker_side_in_either_order(tmp_path, iip3, least):
    table, _ = sweep_figures(write_sweep(tmp_path, iip3=iip3))
    assert intermod.intercept(table.iloc[0]) == pytest.approx(least, abs=0.01)


def test_intercept_matches_hand_calculation():
    # Products 60 dB under the tones at -30 dBm a tone put the intercept 30 dB higher, at 0 dBm.
    row = {"lower_dbm": -30.0, "upper_dbm": -30.0, "if_lower": 1.0, "if_upper": 1.0,
           "product_lower": 1e-3, "product_upper": 1e-3}
    assert intermod.intercept(row) == pytest.approx(0.0, abs=1e-9)


# SLOPES
@pytest.mark.parametrize("slope, passes", [(3.29, True), (3.31, False), (2.71, True), (2.69, False)])
def test_product_slope_just_inside_and_outside(slope, passes):
    rises = {"if_lower": 1.0, "if_upper": 1.0, "product_lower": 3.0, "product_upper": slope}
    if passes:
        intermod.check_slopes(rises)
    else:
        with pytest.raises(intermod.MeasurementError, match="product_upper rises"):
            intermod.check_slopes(rises)


@pytest.mark.parametrize("slope, passes", [(1.09, True), (1.11, False), (0.89, False)])
def test_fundamental_slope_just_inside_and_outside(slope, passes):
    rises = {"if_lower": slope, "if_upper": 1.0, "product_lower": 3.0, "product_upper": 3.0}
    if passes:
        intermod.check_slopes(rises)
    else:
        with pytest.raises(intermod.MeasurementError, match="if_lower rises"):
            intermod.check_slopes(rises)


def test_products_that_rise_too_slowly_fail(tmp_path):
    # The same intercept at both levels means products that rise 3 dB per dB; a rising intercept means less.
    folder = write_sweep(tmp_path, iip3=(0.0, 0.0))
    write_level(folder / "intermod_1.txt", -25, 2.0, 2.0)
    with pytest.raises(intermod.MeasurementError, match="rises"):
        sweep_figures(folder)


# RECORD AND WAVEFORMS
def test_step_across_the_window_fails(tmp_path):
    folder = write_sweep(tmp_path, changes={1: {"step_volts": 0.002}})
    with pytest.raises(intermod.MeasurementError, match="steps by"):
        intermod.measure(folder)


def test_unequal_tones_fail(tmp_path):
    folder = write_sweep(tmp_path, changes={0: {"upper_offset_db": 0.1}})
    with pytest.raises(intermod.MeasurementError, match="where the deck set -30"):
        intermod.measure(folder)


def test_missing_record_fails(tmp_path):
    with pytest.raises(intermod.MeasurementError, match="not found"):
        intermod.measure(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    folder = write_sweep(tmp_path)
    path = folder / "intermod_1.txt"
    lines = path.read_text().splitlines()
    lines[100] = "2.0e-07 nan? 2.0e-07"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(intermod.MeasurementError):
        intermod.measure(folder)


def test_one_level_is_not_enough(tmp_path):
    folder = write_sweep(tmp_path, levels=(-30,))
    with pytest.raises(intermod.MeasurementError, match="too few"):
        intermod.measure(folder)


# POST SCRIPT
def test_post_script_prints_the_intercept(tmp_path):
    run = run_post("intermod.py", write_sweep(tmp_path, iip3=(-1.0, -1.5)))
    assert run.returncode == 0, run.stderr
    assert "iip3_dbm = -1.50" in run.stdout


def test_post_script_fails_on_a_missing_waveform(tmp_path):
    folder = write_sweep(tmp_path)
    (folder / "intermod_0.txt").unlink()
    run = run_post("intermod.py", folder)
    assert run.returncode != 0
    assert "intermod:" in run.stderr
