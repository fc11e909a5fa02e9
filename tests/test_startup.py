import json

import pytest

import startup


def write_sizing(path, corners):
    path.write_text(json.dumps({"devices": {}, "corners": corners}))
    return path


def test_error_against_hand_calculation():
    error, measured = startup.reference_error_pct(0.0820, 20.0e-6, 4000.0)
    assert measured == pytest.approx(20.5e-6)
    assert error == pytest.approx(2.5)


def test_zero_current_state_gives_large_error():
    error, _ = startup.reference_error_pct(0.001, 20.0e-6, 4000.0)
    assert abs(error) > 90


def test_main_prints_magnitude_for_both_signs(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build").mkdir()
    write_sizing(tmp_path / "build" / "sizing.json", {"tt": {"reference_ua": 20.0, "rs_ohm": 4000.0}})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    printed = []
    for volts in (0.0880, 0.0720):
        (tmp_path / startup.OPERATING_POINT).write_text(f" 1.2 {volts}\n")
        assert startup.main() == 0
        printed.append(capsys.readouterr().out)
    assert "reference_error_pct = 10.000" in printed[0]
    assert "reference_error_pct = 10.000" in printed[1]
    assert "+10.00 %" in printed[0] and "-10.00 %" in printed[1]


def test_unknown_corner_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build").mkdir()
    write_sizing(tmp_path / "build" / "sizing.json", {"tt": {"reference_ua": 20.0, "rs_ohm": 4000.0}})
    (tmp_path / startup.OPERATING_POINT).write_text(" 1.2 0.08\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    assert startup.main() == 1


def test_missing_or_garbled_operating_point_fails(tmp_path):
    with pytest.raises(startup.MeasurementError, match="not found"):
        startup.read_last_value(tmp_path / "none.txt")
    path = tmp_path / "op.txt"
    path.write_text(" 1.2 abc\n")
    with pytest.raises(startup.MeasurementError, match="not a number"):
        startup.read_last_value(path)
    path.write_text(" 1.2 0.08\n 1.2 0.08\n")
    with pytest.raises(startup.MeasurementError, match="one row"):
        startup.read_last_value(path)


def test_sizing_without_reference_fails(tmp_path):
    path = write_sizing(tmp_path / "sizing.json", {"tt": {"rs_ohm": 4000.0}})
    with pytest.raises(startup.MeasurementError, match="reference_ua"):
        startup.expected_reference(path, "tt")
