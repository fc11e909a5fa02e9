import importlib.util
from pathlib import Path

import pytest

from test_offset import RECORD_ROWS
from test_offset import write_run as write_bench_run

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tests" / "cases" / "offset_restart.py"

specification = importlib.util.spec_from_file_location("offset_restart", SCRIPT)
offset_restart = importlib.util.module_from_spec(specification)
specification.loader.exec_module(offset_restart)

# RECORD OF THE DECK BEFORE
# The bench's hand-written record serves here too. Every step of the deck before ran from the operating point, so
# its final run repeats the search's run at code 4 to the digit.
LSB_MV = 1.6


def write_run(folder, rows=RECORD_ROWS, drift_mv=0.0, trimmed_mv=1.3):
    write_bench_run(folder, rows=rows, drift_mv=drift_mv, printed={"trimmed_mv": trimmed_mv})


def with_final(value):
    return [row if row[0] != "final" else ("final", 4, value) for row in RECORD_ROWS]


def test_record_gives_its_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset_restart.main() == 0
    output = capsys.readouterr().out
    assert "lsb_mv = 1.6000" in output
    assert "remeasure_lsb = 0.00000" in output


def test_final_run_just_past_the_search_fails(tmp_path, monkeypatch, capsys):
    limit = offset_restart.REMEASURE_LIMIT_LSB * LSB_MV
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, rows=with_final(1.3 + 1.05 * limit), trimmed_mv=1.3 + 1.05 * limit)
    assert offset_restart.main() == 1
    assert "so the sample changed between runs" in capsys.readouterr().err
    write_run(tmp_path, rows=with_final(1.3 + 0.95 * limit), trimmed_mv=1.3 + 0.95 * limit)
    assert offset_restart.main() == 0


def test_window_just_past_its_settling_fails(tmp_path, monkeypatch, capsys):
    # 0.02 LSB of 1.6 mV and 0.2 % of the untrimmed 7.7 mV.
    limit = 0.032 + 0.0154
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, drift_mv=1.05 * limit)
    assert offset_restart.main() == 1
    assert "has not settled" in capsys.readouterr().err
    write_run(tmp_path, drift_mv=0.95 * limit)
    assert offset_restart.main() == 0


@pytest.mark.parametrize("text", ["", "role code window_mv previous_mv\nuntrimmed 0 nan 1.0\n", "garbled\n"])
def test_garbled_record_fails(tmp_path, monkeypatch, capsys, text):
    write_run(tmp_path)
    (tmp_path / offset_restart.RECORD).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset_restart.main() == 1
    assert "offset:" in capsys.readouterr().err


def test_missing_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert offset_restart.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
