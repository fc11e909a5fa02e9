import math

import numpy
import pytest

import conversion

IF_PEAK = 0.050
LO_PEAK = 0.002
RF_PEAK = 0.014142


def write_waveform(path, span=100e-9, step=5e-12, if_hz=conversion.IF_HZ):
    """Two columns in ngspice wrdata form, the last point closing the window as linearize leaves it."""
    time = numpy.arange(int(round(span / step)) + 1) * step + 50e-9
    difference = (
        0.3
        + IF_PEAK * numpy.cos(2 * math.pi * if_hz * time + 0.4)
        + LO_PEAK * numpy.sin(2 * math.pi * conversion.LO_HZ * time)
        + 0.004 * numpy.cos(2 * math.pi * 2 * conversion.IF_HZ * time)
    )
    rf = RF_PEAK * numpy.cos(2 * math.pi * conversion.RF_HZ * time + 1.1)
    rows = numpy.column_stack([time, difference, time, rf])
    numpy.savetxt(path, rows, fmt="%.12e")
    return path


def test_gain_and_feedthrough_match_hand_calculation(tmp_path):
    figures = conversion.measure(write_waveform(tmp_path / "conversion.txt"))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(IF_PEAK / RF_PEAK), abs=0.01)
    assert figures["lo_feedthrough_dbc"] == pytest.approx(20 * math.log10(LO_PEAK / IF_PEAK), abs=0.05)
    assert figures["if_mv"] == pytest.approx(50.0, rel=1e-3)


def test_window_that_is_not_whole_cycles_fails(tmp_path):
    with pytest.raises(conversion.MeasurementError, match="not a whole number"):
        conversion.measure(write_waveform(tmp_path / "conversion.txt", span=95e-9))


def test_uneven_time_points_fail(tmp_path):
    path = write_waveform(tmp_path / "conversion.txt")
    rows = numpy.loadtxt(path)
    rows[10, 0] += 2e-12
    rows[10, 2] += 2e-12
    numpy.savetxt(path, rows)
    with pytest.raises(conversion.MeasurementError, match="evenly spaced"):
        conversion.measure(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(conversion.MeasurementError, match="not found"):
        conversion.measure(tmp_path / "conversion.txt")


def test_garbled_waveform_fails(tmp_path):
    path = write_waveform(tmp_path / "conversion.txt")
    lines = path.read_text().splitlines()
    lines[7] = lines[7][:20] + " nan? garbled"
    path.write_text("\n".join(lines))
    with pytest.raises(conversion.MeasurementError, match=":8: not a row of numbers"):
        conversion.measure(path)


def test_truncated_waveform_fails(tmp_path):
    path = write_waveform(tmp_path / "conversion.txt")
    path.write_text("\n".join(path.read_text().splitlines()[:5]))
    with pytest.raises(conversion.MeasurementError, match="too few"):
        conversion.measure(path)


def test_main_prints_figures_and_fails_without_folder(tmp_path, monkeypatch, capsys):
    write_waveform(tmp_path / "conversion.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert conversion.main() == 0
    printed = capsys.readouterr().out
    assert "gain_db = 10.969" in printed
    monkeypatch.delenv("SIGNOFF_DIR")
    assert conversion.main() == 1
