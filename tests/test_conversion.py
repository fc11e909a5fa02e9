import math

import numpy
import pytest

import conversion

IF_PEAK = 0.050
LO_PEAK = 0.002
RF_PEAK = 0.014142


def uneven_time(span, shortest, longest, seed=5):
    """Time points of a simulator's record, its steps drawn between shortest and longest, ending at 300 ns."""
    steps = numpy.random.default_rng(seed).uniform(shortest, longest, int(span / shortest) + 2)
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    time = time[:numpy.searchsorted(time, span) + 1]
    return time - time[-1] + 300e-9


def write_waveform(path, span=200e-9, step=5e-12, decay_volts=0.0, decay_seconds=20e-9, time=None):
    """Two columns in ngspice wrdata form over the period before the window and the window."""
    if time is None:
        time = numpy.arange(int(round(span / step)) + 1) * step + 100e-9
    difference = (
        0.3
        + IF_PEAK * numpy.cos(2 * math.pi * conversion.IF_HZ * time + 0.4)
        + LO_PEAK * numpy.sin(2 * math.pi * conversion.LO_HZ * time)
        + 0.004 * numpy.cos(2 * math.pi * 2 * conversion.IF_HZ * time)
        + decay_volts * numpy.exp(-(time - time[0]) / decay_seconds)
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


def decay_for_settling(percent, decay_seconds=20e-9, period=100e-9):
    """Start of an exponential whose change from one IF period to the next is percent of the IF tone's RMS."""
    # The change is a * exp(-t / tau) * (1 - exp(-T / tau)); its mean square over a period is integrated in closed form.
    shrink = 1 - math.exp(-period / decay_seconds)
    mean_square = decay_seconds / (2 * period) * (1 - math.exp(-2 * period / decay_seconds))
    return percent / 100 * (IF_PEAK / math.sqrt(2)) / (shrink * math.sqrt(mean_square))


def test_settled_waveform_has_no_residue(tmp_path):
    figures = conversion.measure(write_waveform(tmp_path / "conversion.txt"))
    assert figures["settling_pct"] < 1e-6
    conversion.check_settled(figures)


def test_decay_just_inside_the_limit_passes(tmp_path):
    decay = decay_for_settling(0.95 * conversion.SETTLING_LIMIT_PCT)
    figures = conversion.measure(write_waveform(tmp_path / "conversion.txt", decay_volts=decay))
    assert figures["settling_pct"] == pytest.approx(0.95 * conversion.SETTLING_LIMIT_PCT, rel=0.01)
    conversion.check_settled(figures)


def test_decay_just_past_the_limit_fails(tmp_path, monkeypatch, capsys):
    decay = decay_for_settling(1.05 * conversion.SETTLING_LIMIT_PCT)
    write_waveform(tmp_path / "conversion.txt", decay_volts=-decay)
    figures = conversion.measure(tmp_path / "conversion.txt")
    assert figures["settling_pct"] == pytest.approx(1.05 * conversion.SETTLING_LIMIT_PCT, rel=0.01)
    with pytest.raises(conversion.MeasurementError, match="not settled"):
        conversion.check_settled(figures)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert conversion.main() == 1
    captured = capsys.readouterr()
    assert "settling_pct = 1.05" in captured.out
    assert "gain_db" not in captured.out
    assert "limit 1.0 %" in captured.err


def test_slow_drift_of_the_gain_fails(tmp_path):
    # An IF component grows by 2 % of the tone each period and passes through zero at every period's edge,
    # so the window's ends agree and only the comparison with the period before it sees the drift.
    path = write_waveform(tmp_path / "conversion.txt")
    rows = numpy.loadtxt(path)
    elapsed = rows[:, 0] - rows[0, 0]
    rows[:, 1] += 0.02 * IF_PEAK * numpy.sin(2 * math.pi * conversion.IF_HZ * rows[:, 0]) * elapsed / 100e-9
    numpy.savetxt(path, rows, fmt="%.12e")
    window = rows[len(rows) // 2:, 1]
    assert abs(window[-1] - window[0]) < 1e-6
    with pytest.raises(conversion.MeasurementError, match="not settled"):
        conversion.check_settled(conversion.measure(path))


def test_record_of_one_period_fails(tmp_path):
    with pytest.raises(conversion.MeasurementError, match="less than the 2e-07 s"):
        conversion.measure(write_waveform(tmp_path / "conversion.txt", span=100e-9))


def test_record_just_short_of_two_periods_fails(tmp_path):
    with pytest.raises(conversion.MeasurementError, match="less than the 2e-07 s"):
        conversion.measure(write_waveform(tmp_path / "conversion.txt", span=199.9e-9))
    time = numpy.arange(20001) * 5e-12
    with pytest.raises(conversion.MeasurementError, match="not a whole number"):
        conversion.tone_amplitude(time, numpy.zeros_like(time), 10.5e6)


def test_lead_in_before_the_two_periods_is_left_out(tmp_path):
    # A decay that has died out by 100 ns fills the first 50 ns of a longer record, which the check must not see.
    time = numpy.arange(50001) * 5e-12 + 50e-9
    path = write_waveform(tmp_path / "conversion.txt", time=time, decay_volts=1.0, decay_seconds=2e-9)
    figures = conversion.measure(path)
    assert figures["settling_pct"] < 1e-6
    assert figures["gain_db"] == pytest.approx(20 * math.log10(IF_PEAK / RF_PEAK), abs=0.01)


# UNEVEN TIME POINTS
def test_uneven_steps_read_the_rf_tone_as_even_ones(tmp_path):
    # Steps of 12 to 20 ps, a little coarser than the deck's. A linear interpolation reads the 2.41 GHz tone about
    # 0.04 dB low from these points, which the spline must not.
    time = uneven_time(200.1e-9, 12e-12, 20e-12)
    figures = conversion.measure(write_waveform(tmp_path / "conversion.txt", time=time))
    assert 20 * math.log10(figures["rf_mv"] / (1e3 * RF_PEAK)) == pytest.approx(0.0, abs=0.001)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(IF_PEAK / RF_PEAK), abs=0.002)
    assert figures["lo_feedthrough_dbc"] == pytest.approx(20 * math.log10(LO_PEAK / IF_PEAK), abs=0.01)
    assert figures["settling_pct"] < 0.01
    grid = 300e-9 - 100e-9 + numpy.arange(10001) * 10e-12
    linear = numpy.interp(grid, time, RF_PEAK * numpy.cos(2 * math.pi * conversion.RF_HZ * time + 1.1))
    linear_db = 20 * math.log10(conversion.tone_amplitude(grid, linear, conversion.RF_HZ) / RF_PEAK)
    assert linear_db < -0.02


@pytest.mark.parametrize("share, passes", [(0.98, True), (1.02, False)])
def test_step_just_inside_and_past_the_largest(tmp_path, share, passes):
    later = 300e-9 - numpy.arange(10001)[::-1] * 10e-12
    earlier = later[0] - share * conversion.LARGEST_STEP - numpy.arange(10001)[::-1] * 10e-12
    time = numpy.concatenate([earlier, later])
    path = write_waveform(tmp_path / "conversion.txt", time=time)
    if passes:
        conversion.measure(path)
    else:
        with pytest.raises(conversion.MeasurementError, match="more than 2.5e-11 s"):
            conversion.measure(path)


def test_time_that_does_not_rise_fails(tmp_path):
    path = write_waveform(tmp_path / "conversion.txt")
    rows = numpy.loadtxt(path)
    rows[10, 0] = rows[9, 0]
    rows[10, 2] = rows[9, 2]
    numpy.savetxt(path, rows)
    with pytest.raises(conversion.MeasurementError, match="do not rise"):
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


def test_main_prints_figures_and_fails_without_deck_log_or_folder(tmp_path, monkeypatch, capsys):
    write_waveform(tmp_path / "conversion.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert conversion.main() == 1
    captured = capsys.readouterr()
    assert "gain_db = 10.969" in captured.out
    assert "gain_error_db" not in captured.out
    assert "run.log not found" in captured.err
    monkeypatch.delenv("SIGNOFF_DIR")
    assert conversion.main() == 1


def test_waveform_without_the_rf_fails(tmp_path):
    path = write_waveform(tmp_path / "conversion.txt")
    numpy.savetxt(path, numpy.loadtxt(path)[:, :2])
    with pytest.raises(conversion.MeasurementError, match="1 waveforms, not the IF difference and the RF"):
        conversion.measure(path)
