import math

import numpy
import pytest

import compression
from conftest import run_post
from conversion import IF_HZ, RF_HZ
from tool.sizer import peak

STEP = 50e-12
START = 100e-9


def write_level(path, level_dbm, gain_db, headroom=None, decay_volts=0.0):
    """One level's record in ngspice wrdata form: the IF period before the window and the window."""
    time = START + numpy.arange(int(round(200e-9 / STEP)) + 1) * STEP
    rf_peak = peak(level_dbm)
    if_peak = rf_peak * 10 ** (gain_db / 20)
    rf = rf_peak * numpy.sin(2 * math.pi * RF_HZ * time)
    difference = (
        if_peak * numpy.cos(2 * math.pi * IF_HZ * time + 0.3)
        + 0.1 * if_peak * numpy.cos(2 * math.pi * 3 * IF_HZ * time)
        + decay_volts * numpy.exp(-(time - START) / 30e-9)
    )
    columns = [difference, rf]
    if headroom is not None:
        columns += [headroom(time)[name] for name in ("m1", "m2", "m3", "gates")]
    rows = numpy.column_stack([value for column in columns for value in (time, column)])
    numpy.savetxt(path, rows, fmt="%.12e")


def standard_headroom(time):
    gates = numpy.sin(2 * math.pi * 2.4e9 * time)
    return {
        "m1": 0.120 + 0.010 * numpy.sin(2 * math.pi * 4.8e9 * time),
        # M2 dips to 0 V while its gate is low; only the conducting half counts.
        "m2": numpy.where(gates >= 0, 0.060 + 0.02 * numpy.cos(2 * math.pi * IF_HZ * time), 0.0),
        "m3": numpy.where(gates <= 0, 0.070 + 0.02 * numpy.cos(2 * math.pi * IF_HZ * time), 0.0),
        "gates": gates,
    }


def write_sweep(folder, points, reverse=False, headroom=standard_headroom, skip=()):
    """A record and its waveforms for (level, gain) points, listed in the order given or reversed."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["index level_dbm file"]
    order = list(enumerate(points))
    for index, (level, gain) in reversed(order) if reverse else order:
        name = f"compression_{index}.txt"
        if index not in skip:
            at_headroom = level == compression.HEADROOM_DBM
            write_level(folder / name, level, gain, headroom if at_headroom else None)
        lines.append(f"{index} {level:g} {name}")
    (folder / compression.RECORD).write_text("\n".join(lines) + "\n")
    return folder


def sweep_point(folder):
    table = compression.measure_sweep(folder, compression.read_record(folder))
    return compression.compression_point(table["level_dbm"], table["gain_db"])


# A gain of 10 dB that falls 0.5 dB per dB above -15 dBm crosses 1 dB of compression at -13 dBm.
KNEE = [(-35, 10.0), (-20, 10.0), (-15, 10.0), (-12, 8.5), (-10, 7.5)]


# COMPRESSION POINT
@pytest.mark.parametrize("reverse", [False, True])
def test_known_point_in_either_order(tmp_path, reverse):
    point, crossed = sweep_point(write_sweep(tmp_path, KNEE, reverse=reverse))
    assert crossed
    assert point == pytest.approx(-13.0, abs=0.01)


def test_level_from_peak_matches_hand_calculation():
    # 0.1 V peak into 100 ohm is 50 uW.
    assert compression.dbm(0.1) == pytest.approx(10 * math.log10(0.05), abs=1e-9)
    assert compression.dbm(0.2) - compression.dbm(0.1) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("gains", [[10.0, 10.2, 10.5, 11.0], [10.0, 10.0, 10.0, 10.0]], ids=["rising", "flat"])
def test_sweep_that_never_compresses_gives_its_top(gains):
    point, crossed = compression.compression_point([-35, -20, -10, 5], gains)
    assert not crossed
    assert point == 5


def test_just_short_of_and_just_past_one_db():
    short, crossed_short = compression.compression_point([-35, -10, -5], [10.0, 9.5, 9.001])
    past, crossed_past = compression.compression_point([-35, -10, -5], [10.0, 9.5, 8.999])
    assert (short, crossed_short) == (-5, False)
    assert crossed_past and past == pytest.approx(-5.01, abs=0.001)


def test_first_crossing_of_a_curve_that_recovers():
    # 1.5 dB down at -12 dBm, back to 0.5 dB at -11 and down again at -9: the first crossing counts.
    levels = [-35, -15, -12, -11, -9]
    gains = [10.0, 10.0, 8.5, 9.5, 8.0]
    point, crossed = compression.compression_point(levels, gains)
    assert crossed and point == pytest.approx(-13.0, abs=1e-6)
    shuffled = compression.compression_point(levels[::-1], gains[::-1])
    assert shuffled == (point, crossed)


def test_gain_reference_is_the_lowest_level_in_either_order():
    up = compression.compression_point([-35, -20, -10], [10.0, 9.5, 8.0])
    down = compression.compression_point([-10, -20, -35], [8.0, 9.5, 10.0])
    assert up == down
    assert up[0] == pytest.approx(-20 + 10 * 0.5 / 1.5, abs=1e-6)


def test_non_finite_gain_fails():
    with pytest.raises(compression.MeasurementError):
        compression.compression_point([-35, -10], [10.0, float("nan")])


# RECORD AND WAVEFORMS
def test_missing_record_fails(tmp_path):
    with pytest.raises(compression.MeasurementError, match="not found"):
        compression.read_record(tmp_path)


def test_garbled_record_line_fails(tmp_path):
    folder = write_sweep(tmp_path, KNEE)
    record = folder / compression.RECORD
    record.write_text(record.read_text() + "5 minus-nine compression_5.txt\n")
    with pytest.raises(compression.MeasurementError, match=":7:"):
        compression.read_record(folder)


def test_missing_waveform_fails(tmp_path):
    folder = write_sweep(tmp_path, KNEE, skip=(3,))
    with pytest.raises(compression.MeasurementError, match="not found"):
        sweep_point(folder)


def test_garbled_waveform_fails(tmp_path):
    folder = write_sweep(tmp_path, KNEE)
    path = folder / "compression_2.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(compression.MeasurementError, match="not a row of numbers"):
        sweep_point(folder)


def test_level_that_has_not_settled_fails(tmp_path):
    folder = write_sweep(tmp_path, KNEE)
    write_level(folder / "compression_1.txt", -20, 10.0, decay_volts=0.01)
    with pytest.raises(compression.MeasurementError, match="not settled"):
        sweep_point(folder)


def test_tone_at_another_level_than_set_fails(tmp_path):
    folder = write_sweep(tmp_path, KNEE)
    write_level(folder / "compression_1.txt", -19.9, 10.0)
    with pytest.raises(compression.MeasurementError, match="where the deck set -20"):
        sweep_point(folder)


# HEADROOM
@pytest.mark.parametrize("m2, m3, least", [(0.060, 0.070, 0.040), (0.070, 0.060, 0.040), (0.050, 0.075, 0.030)])
def test_switch_headroom_takes_the_conducting_switch_in_either_order(tmp_path, m2, m3, least):
    def levels(time):
        values = standard_headroom(time)
        ripple = 0.02 * numpy.cos(2 * math.pi * IF_HZ * time)
        values["m2"] = numpy.where(values["gates"] >= 0, m2 + ripple, -1.0)
        values["m3"] = numpy.where(values["gates"] <= 0, m3 - ripple, -1.0)
        return values

    write_level(tmp_path / "level.txt", -15, 10.0, headroom=levels)
    margins = compression.headroom(tmp_path / "level.txt")
    assert margins["switch"] == pytest.approx(least, abs=2e-4)
    assert margins["m1"] == pytest.approx(0.110, abs=2e-4)


def test_headroom_level_without_its_waveforms_fails(tmp_path):
    write_level(tmp_path / "level.txt", -15, 10.0)
    with pytest.raises(compression.MeasurementError, match="not the six"):
        compression.headroom(tmp_path / "level.txt")


# POST SCRIPT
def test_post_script_prints_its_figures(tmp_path):
    run = run_post("compression.py", write_sweep(tmp_path, KNEE))
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert float(figures["input_p1db_dbm"]) == pytest.approx(-13.0, abs=0.01)
    assert float(figures["headroom_m1_mv"]) == pytest.approx(110.0, abs=0.2)
    assert float(figures["headroom_switch_mv"]) == pytest.approx(40.0, abs=0.2)
    assert "lower bound" not in run.stdout


def test_post_script_says_when_the_figure_is_a_lower_bound(tmp_path):
    run = run_post("compression.py", write_sweep(tmp_path, [(-35, 10.0), (-15, 10.0), (5, 9.5)]))
    assert run.returncode == 0, run.stderr
    assert "input_p1db_dbm = 5.0000" in run.stdout
    assert "lower bound" in run.stdout


@pytest.mark.parametrize("points", [[(-30, 10.0), (-15, 10.0), (-10, 8.0)], [(-35, 10.0), (-20, 10.0), (-10, 8.0)]],
                         ids=["no -35 dBm level", "no -15 dBm level"])
def test_post_script_fails_without_its_levels(tmp_path, points):
    run = run_post("compression.py", write_sweep(tmp_path, points))
    assert run.returncode != 0
    assert "compression:" in run.stderr
