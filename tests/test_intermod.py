import math
import os
from types import SimpleNamespace

import numpy
import pytest

import intermod
from conftest import run_post
from tool import predict
from tool.sizer import peak as peak_of

TONES = intermod.TONES
STEP = 20e-12
GAIN = 3.0
FLAT = {"lower": 0.0, "upper": 0.0}

# A single IF pole at 20 MHz, and by hand its corrections: half the product's gain over its tone's, in dB.
POLE_HZ = 20e6
POLE_LOWER_DB = 5 * math.log10((1 + (10 / 20) ** 2) / (1 + (7.5 / 20) ** 2))
POLE_UPPER_DB = 5 * math.log10((1 + (12.5 / 20) ** 2) / (1 + (15 / 20) ** 2))


def single_pole(frequency):
    return 1 / math.sqrt(1 + (frequency / POLE_HZ) ** 2)


def write_level(path, level_dbm, iip3_lower, iip3_upper, step_pct=0.0, upper_offset_db=0.0, windows=1, tones=TONES,
                uneven=False):
    """A two-tone record whose products give the intercepts asked for, with a ramp that steps across each window by
    step_pct of the IF tones' peak. With uneven, the steps are drawn between 12 and 20 ps, as the simulator takes them."""
    time = numpy.arange(int(round(windows * tones.window_s / STEP)) + 1) * STEP
    if uneven:
        steps = numpy.random.default_rng(7).uniform(12e-12, STEP, int(windows * tones.window_s / 12e-12) + 2)
        time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
        time = time[:numpy.searchsorted(time, windows * tones.window_s) + 1]
        time = time - time[-1] + windows * tones.window_s
    peak = peak_of(level_dbm)
    upper_peak = peak * 10 ** (upper_offset_db / 20)
    rf = peak * numpy.sin(2 * math.pi * tones.lower_hz * time) + upper_peak * numpy.sin(
        2 * math.pi * tones.upper_hz * time
    )
    fundamental = GAIN * peak
    difference = (
        fundamental * numpy.cos(2 * math.pi * tones.if_lower_hz * time + 0.2)
        + fundamental * numpy.cos(2 * math.pi * tones.if_upper_hz * time + 0.7)
        + fundamental * 10 ** (-(iip3_lower - level_dbm) / 10) * numpy.cos(2 * math.pi * tones.product_lower_hz * time)
        + fundamental * 10 ** (-(iip3_upper - level_dbm) / 10) * numpy.sin(2 * math.pi * tones.product_upper_hz * time)
        + step_pct / 100 * fundamental * time / tones.window_s
        + 0.02
    )
    numpy.savetxt(path, numpy.column_stack([time, difference, time, rf]), fmt="%.12e")


def write_sweep(folder, levels=(-30, -25), iip3=(0.0, 0.0), reverse=False, changes=None, tones=TONES):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["index level_dbm file"]
    order = list(enumerate(levels))
    for index, level in reversed(order) if reverse else order:
        write_level(folder / f"intermod_{index}.txt", level, *iip3, tones=tones, **(changes or {}).get(index, {}))
        lines.append(f"{index} {level:g} intermod_{index}.txt")
    (folder / intermod.RECORD).write_text("\n".join(lines) + "\n")
    return folder


def sweep_figures(folder, tones=TONES):
    table = intermod.measure(folder, tones)
    rises = intermod.slopes(table)
    intermod.check_slopes(rises)
    return table, rises


def corner_environment(monkeypatch, name="tt"):
    corner = predict.read_corners()[name]
    for key, value in (("SIGNOFF_CORNER", corner.name), ("SIGNOFF_PROCESS", corner.process),
                       ("SIGNOFF_VDD", f"{corner.vdd:g}"), ("SIGNOFF_TEMP", f"{corner.temperature:g}"),
                       ("SIGNOFF_RES", corner.res), ("SIGNOFF_CAP", corner.cap)):
        monkeypatch.setenv(key, value)


# TONES AND WINDOW
def test_tones_products_and_bins():
    assert (TONES.if_lower_hz, TONES.if_upper_hz) == pytest.approx((10e6, 12.5e6))
    assert (TONES.product_lower_hz, TONES.product_upper_hz) == pytest.approx((7.5e6, 15e6))
    assert TONES.window_s == pytest.approx(400e-9)
    assert [TONES.bin(f) for f in (7.5e6, 10e6, 12.5e6, 15e6)] == [3, 4, 5, 6]
    assert intermod.step_limit_pct() == pytest.approx(0.298, abs=1e-3)
    assert intermod.step_limit_pct(intermod.Tones(2.410e9, 2.415e9)) == pytest.approx(0.0993, abs=1e-4)
    assert intermod.step_limit_pct(intermod.Tones(2.410e9, 2.411e9)) == pytest.approx(0.894, abs=1e-3)


def test_step_leaks_into_the_lower_product_as_the_limit_assumes(tmp_path):
    # Products 80 dB under the tones leave the lower product's bin, the third, to the step's leakage, about step / 3 pi.
    path = tmp_path / "level.txt"
    write_level(path, -30, 10.0, 10.0, step_pct=1.0)
    figures = intermod.measure_level(path)
    fundamental = GAIN * peak_of(-30)
    assert figures["step_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["product_lower"] == pytest.approx(0.01 * fundamental / (3 * math.pi), rel=0.02)


# INTERCEPT
@pytest.mark.parametrize("reverse", [False, True])
def test_known_intercept_in_either_order(tmp_path, reverse):
    table, rises = sweep_figures(write_sweep(tmp_path, iip3=(2.0, 2.0), reverse=reverse))
    assert rises["product_lower"] == pytest.approx(3.0, abs=0.01)
    assert rises["if_upper"] == pytest.approx(1.0, abs=0.01)
    assert intermod.intercept(table.iloc[0], FLAT) == pytest.approx(2.0, abs=0.01)
    assert table["set_dbm"].iloc[0] == -30


@pytest.mark.parametrize("iip3, least", [((1.0, 4.0), 1.0), ((4.0, 1.0), 1.0)])
def test_intercept_takes_the_weaker_side_in_either_order(tmp_path, iip3, least):
    table, _ = sweep_figures(write_sweep(tmp_path, iip3=iip3))
    assert intermod.intercept(table.iloc[0], FLAT) == pytest.approx(least, abs=0.01)


@pytest.mark.parametrize("correction, side, least", [
    ({"lower": -0.5, "upper": 0.5}, "lower", -0.5),
    ({"lower": 0.5, "upper": -0.5}, "upper", -0.3),
])
def test_correction_can_change_the_weaker_side(correction, side, least):
    # Before the correction the lower side is the weaker by 0.2 dB.
    row = {"lower_dbm": -30.0, "upper_dbm": -30.0, "if_lower": 1.0, "if_upper": 1.0,
           "product_lower": 10 ** -3.0, "product_upper": 10 ** -3.02}
    assert intermod.side_intercepts(row, FLAT) == pytest.approx({"lower": 0.0, "upper": 0.2}, abs=1e-9)
    sides = intermod.side_intercepts(row, correction)
    assert min(sides, key=sides.get) == side
    assert intermod.intercept(row, correction) == pytest.approx(least, abs=1e-9)


def test_intercept_matches_hand_calculation():
    # Products 60 dB under the tones at -30 dBm a tone put the intercept 30 dB higher, at 0 dBm.
    row = {"lower_dbm": -30.0, "upper_dbm": -30.0, "if_lower": 1.0, "if_upper": 1.0,
           "product_lower": 1e-3, "product_upper": 1e-3}
    assert intermod.intercept(row, FLAT) == pytest.approx(0.0, abs=1e-9)


# CORRECTION
def test_correction_of_a_single_pole_matches_hand_calculation():
    correction = intermod.corrections(single_pole)
    assert POLE_LOWER_DB == pytest.approx(0.1988, abs=1e-4)
    assert POLE_UPPER_DB == pytest.approx(-0.2531, abs=1e-4)
    assert correction["lower"] == pytest.approx(POLE_LOWER_DB, abs=1e-9)
    assert correction["upper"] == pytest.approx(POLE_UPPER_DB, abs=1e-9)


def test_model_transfer_of_a_single_pole_matches_hand_calculation():
    # RL against twice CIF with a second pole that neither loads nor divides leaves one pole at 1 / (4 pi RL CIF).
    load = 1e3
    devices = SimpleNamespace(capacitance=lambda name: {"CIF": 1 / (4 * math.pi * load * POLE_HZ)}[name])
    operation = SimpleNamespace(devices=devices, rl=load, r_second=1e-3, c_second=1e-18, g_output=0.0)
    correction = intermod.corrections(intermod.if_transfer(operation))
    assert correction["lower"] == pytest.approx(POLE_LOWER_DB, abs=1e-6)
    assert correction["upper"] == pytest.approx(POLE_UPPER_DB, abs=1e-6)


def test_corrected_intercepts_in_the_table(tmp_path):
    table, _ = sweep_figures(write_sweep(tmp_path, iip3=(1.0, 1.2)))
    correction = intermod.corrections(single_pole)
    sides = intermod.side_intercepts(table.iloc[0], correction)
    assert sides["lower"] == pytest.approx(1.0 + POLE_LOWER_DB, abs=0.01)
    assert sides["upper"] == pytest.approx(1.2 + POLE_UPPER_DB, abs=0.01)
    assert intermod.intercept(table.iloc[0], correction) == pytest.approx(1.2 + POLE_UPPER_DB, abs=0.01)


@pytest.mark.parametrize("transfer", [
    lambda f: 0.0 if f < 8e6 else 1.0,
    lambda f: 0.0 if 9e6 < f < 11e6 else 1.0,
    lambda f: math.nan,
    lambda f: -1.0,
])
def test_a_transfer_without_a_gain_fails(transfer):
    with pytest.raises(intermod.MeasurementError, match="IF transfer"):
        intermod.corrections(transfer)


# SLOPES
@pytest.mark.parametrize("slope, passes", [(3.29, True), (3.31, False), (2.71, True), (2.69, False)])
def test_product_slope_just_inside_and_outside(slope, passes):
    rises = {"if_lower": 1.0, "if_upper": 1.0, "product_lower": 3.0, "product_upper": slope}
    if passes:
        intermod.check_slopes(rises)
    else:
        with pytest.raises(intermod.MeasurementError, match="product_upper rises"):
            intermod.check_slopes(rises)


@pytest.mark.parametrize("slope, passes", [(1.09, True), (1.11, False), (0.91, True), (0.89, False)])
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


# STEP AND TONE LEVEL
@pytest.mark.parametrize("share, passes", [(0.97, True), (1.03, False)])
def test_step_just_inside_and_past_the_limit(tmp_path, share, passes):
    step = share * intermod.step_limit_pct()
    folder = write_sweep(tmp_path, changes={1: {"step_pct": step}})
    if passes:
        table = intermod.measure(folder)
        assert table["step_pct"].iloc[1] == pytest.approx(step, rel=0.01)
    else:
        with pytest.raises(intermod.MeasurementError, match="steps by"):
            intermod.measure(folder)


@pytest.mark.parametrize("offset_db, passes", [(0.04, True), (0.06, False), (-0.06, False)])
def test_tone_level_just_inside_and_past_the_tolerance(tmp_path, offset_db, passes):
    folder = write_sweep(tmp_path, changes={0: {"upper_offset_db": offset_db}})
    if passes:
        intermod.measure(folder)
    else:
        with pytest.raises(intermod.MeasurementError, match="where the deck set -30"):
            intermod.measure(folder)


def test_uneven_steps_read_the_levels_and_products(tmp_path):
    # A linear interpolation of these points reads both RF tones about 0.04 dB low, near the level's tolerance.
    path = tmp_path / "level.txt"
    write_level(path, -30, 1.0, 2.0, uneven=True)
    figures = intermod.measure_level(path)
    assert figures["lower_dbm"] == pytest.approx(-30, abs=0.002)
    assert figures["upper_dbm"] == pytest.approx(-30, abs=0.002)
    row = dict(figures, lower_dbm=-30.0, upper_dbm=-30.0)
    assert intermod.side_intercepts(row, FLAT) == pytest.approx({"lower": 1.0, "upper": 2.0}, abs=0.01)


def test_record_with_a_lead_in_is_measured_on_its_last_window(tmp_path):
    path = tmp_path / "level.txt"
    write_level(path, -30, 0.0, 0.0, step_pct=0.05, windows=1.5)
    figures = intermod.measure_level(path)
    assert figures["step_pct"] == pytest.approx(0.05, rel=1e-3)


# RECORD AND WAVEFORMS
def test_missing_record_fails(tmp_path):
    with pytest.raises(intermod.MeasurementError, match="not found"):
        intermod.measure(tmp_path)


def test_garbled_record_fails(tmp_path):
    folder = write_sweep(tmp_path)
    path = folder / intermod.RECORD
    path.write_text(path.read_text().replace("-25 intermod_1.txt", "-25dBm intermod_1.txt"))
    with pytest.raises(intermod.MeasurementError, match="not an index, a level and a file"):
        intermod.measure(folder)


def test_garbled_waveform_fails(tmp_path):
    folder = write_sweep(tmp_path)
    path = folder / "intermod_1.txt"
    lines = path.read_text().splitlines()
    lines[100] = "2.0e-09 nan? 2.0e-09"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(intermod.MeasurementError, match=":101: not a row of numbers"):
        intermod.measure(folder)


def test_record_shorter_than_the_window_fails(tmp_path):
    path = tmp_path / "level.txt"
    write_level(path, -30, 0.0, 0.0, windows=0.5)
    with pytest.raises(intermod.MeasurementError, match="less than the"):
        intermod.measure_level(path)


def test_waveform_without_the_rf_fails(tmp_path):
    path = tmp_path / "level.txt"
    write_level(path, -30, 0.0, 0.0)
    rows = numpy.loadtxt(path)
    numpy.savetxt(path, rows[:, :2])
    with pytest.raises(intermod.MeasurementError, match="1 waveforms"):
        intermod.measure_level(path)


def test_one_level_is_not_enough(tmp_path):
    folder = write_sweep(tmp_path, levels=(-30,))
    with pytest.raises(intermod.MeasurementError, match="too few"):
        intermod.measure(folder)


def test_three_levels_are_too_many(tmp_path):
    folder = write_sweep(tmp_path, levels=(-30, -25, -20))
    with pytest.raises(intermod.MeasurementError, match="not two"):
        intermod.measure(folder)


# POST SCRIPT
def test_post_script_prints_the_corrected_intercept(tmp_path, monkeypatch):
    corner_environment(monkeypatch)
    _, transfer = intermod.transfer_at_corner(os.environ)
    correction = intermod.corrections(transfer)
    run = run_post("intermod.py", write_sweep(tmp_path, iip3=(-1.0, -1.5)))
    assert run.returncode == 0, run.stderr
    printed = float(run.stdout.split("iip3_dbm = ")[1].split()[0])
    assert printed == pytest.approx(min(-1.0 + correction["lower"], -1.5 + correction["upper"]), abs=0.01)
    assert f"lower {correction['lower']:+.4f}, upper {correction['upper']:+.4f}" in run.stdout


def test_post_script_fails_without_the_corner(tmp_path, monkeypatch):
    corner_environment(monkeypatch)
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    run = run_post("intermod.py", write_sweep(tmp_path))
    assert run.returncode != 0
    assert "intermod: IF transfer: corner typical is not in the configuration" in run.stderr
    assert "iip3_dbm" not in run.stdout


def test_post_script_fails_on_a_missing_waveform(tmp_path, monkeypatch):
    corner_environment(monkeypatch)
    folder = write_sweep(tmp_path)
    (folder / "intermod_0.txt").unlink()
    run = run_post("intermod.py", folder)
    assert run.returncode != 0
    assert "intermod:" in run.stderr
    assert "iip3_dbm" not in run.stdout


def test_post_script_fails_without_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert intermod.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
