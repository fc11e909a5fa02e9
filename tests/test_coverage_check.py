import sys
import time
from pathlib import Path

import pytest

from conftest import ROOT
from tool import coverage

LIMITS = str(ROOT / "signoff" / "sbmixer.limits.toml")
LOG = """No. of Data Rows : 577
window_mean         =  -4.090897e-02 from=  6.000000e-08 to=  7.000000e-08
untrimmed_mv = -6.692150000e+01
trimmed_mv = 4.0909000000e+01
{coverage}
code = -1.500000000e+01
Note: Simulation executed from .control section
"""
POST = "lsb_mv = 1.7342\nsettling_lsb = 0.00481\nremeasure_lsb = 0.00000\n"

# A stand-in for signoff sim: copies a written run folder to --out, then exits with the given status.
COPY = "import shutil, sys; shutil.copytree(sys.argv[1], sys.argv[2]); sys.exit(int(sys.argv[3]))"
NOTHING = "import sys; sys.exit(0)"
SLEEP = """import subprocess, sys, time
child = subprocess.Popen(["sleep", "60"])
open(sys.argv[1], "w").write(str(child.pid))
time.sleep(60)
"""


def write_run(folder, coverage_line="coverage_mv = -4.090900000e+01", post=POST):
    run_folder = folder / "spec" / "offset" / "tt"
    run_folder.mkdir(parents=True)
    if coverage_line is not None:
        (run_folder / "run.log").write_text(LOG.format(coverage=coverage_line))
    if post is not None:
        (run_folder / "post.log").write_text(post)
    return folder


def check_copied(monkeypatch, tmp_path, source, status):
    """Runs the check on a copy of a written folder, from a run that exits with status."""
    arguments = [sys.executable, "-c", COPY, str(source)]
    monkeypatch.setattr(coverage, "command", lambda bench, out: arguments + [out, str(status)])
    return coverage.main(["--out", str(tmp_path / "run"), "--limits", LIMITS, "--timeout", "60"])


def test_row_comes_from_the_limits_file():
    assert coverage.coverage_row(LIMITS) == ("offset", "coverage_mv", 0.0)


def test_limits_without_the_row_fail(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "trimmed_offset"\nfigure = "offset.trimmed_mv"\nmax = 2\nsamples = 40\n')
    assert coverage.main(["--out", str(tmp_path / "run"), "--limits", str(limits)]) == 2
    assert "no binding row trim_coverage" in capsys.readouterr().err


def test_command_has_relative_paths_only():
    arguments = coverage.command("offset", coverage.OUT)
    assert arguments[:4] == ["signoff", "sim", "signoff/sbmixer.toml", "offset"]
    assert not any(Path(argument).is_absolute() for argument in arguments)


@pytest.mark.parametrize(
    "line, status, printed",
    [
        ("coverage_mv = -1.000000000e-03", 1, "coverage_mv = -0.001"),
        ("coverage_mv = 1.000000000e-03", 0, "coverage_mv = 0.001"),
        ("coverage_mv = 0.000000000e+00", 0, "coverage_mv = 0"),
        ("coverage_mv = -4.090900000e+01", 1, "coverage_mv = -40.909"),
        ("coverage_mv = 2.585720000e+01", 0, "coverage_mv = 25.8572"),
    ],
)
def test_coverage_is_judged_against_the_limit(monkeypatch, tmp_path, capsys, line, status, printed):
    source = write_run(tmp_path / "written", coverage_line=line)
    assert check_copied(monkeypatch, tmp_path, source, 0) == status
    captured = capsys.readouterr()
    assert captured.out.splitlines()[0] == printed
    assert (coverage.CAUGHT in captured.out) == (status == 1)
    assert captured.err == ""


@pytest.mark.parametrize(
    "written, message",
    [
        ({"coverage_line": None}, "run.log not found"),
        ({"post": None}, "post.log not found"),
        ({"post": POST + "offset: a window has not settled\n"}, "the post script failed: offset: a window"),
        ({"coverage_line": "coverage_mv = -4.09x"}, "coverage_mv is not a number: -4.09x"),
        ({"coverage_line": "coverage_mv ="}, "coverage_mv is not a number"),
        ({"coverage_line": "coverage_mv = nan"}, "coverage_mv is not finite"),
        ({"coverage_line": "coverage_mv = 1.0\ncoverage_mv = 1.0"}, "prints coverage_mv 2 times, not once"),
        ({"coverage_line": "coverage_mv = -1.0\ncoverage_mv = 1.0"}, "prints coverage_mv 2 times, not once"),
        ({"coverage_line": "coverage_mv = 1.0\ncoverage_mv = -1.0"}, "prints coverage_mv 2 times, not once"),
        ({"coverage_line": "lsb_mv = 1.7"}, "prints coverage_mv 0 times, not once"),
    ],
)
def test_missing_or_garbled_output_gives_no_result(monkeypatch, tmp_path, capsys, written, message):
    source = write_run(tmp_path / "written", **written)
    assert check_copied(monkeypatch, tmp_path, source, 0) == 2
    captured = capsys.readouterr()
    assert message in captured.err
    assert coverage.CAUGHT not in captured.out + captured.err


def test_missing_folder_gives_no_result(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(coverage, "command", lambda bench, out: [sys.executable, "-c", NOTHING])
    assert coverage.main(["--out", str(tmp_path / "run"), "--limits", LIMITS]) == 2
    captured = capsys.readouterr()
    assert "post.log not found" in captured.err
    assert coverage.CAUGHT not in captured.out + captured.err


def test_earlier_run_is_not_read(monkeypatch, tmp_path, capsys):
    write_run(tmp_path / "run")
    monkeypatch.setattr(coverage, "command", lambda bench, out: [sys.executable, "-c", NOTHING])
    assert coverage.main(["--out", str(tmp_path / "run"), "--limits", LIMITS]) == 2
    assert "not found" in capsys.readouterr().err


def test_failing_run_is_no_catch(monkeypatch, tmp_path, capsys):
    # The run writes a coverage below the limit and then fails, as when the post script refuses the sample.
    source = write_run(tmp_path / "written")
    assert check_copied(monkeypatch, tmp_path, source, 1) == 2
    captured = capsys.readouterr()
    assert "exited with 1" in captured.err
    assert coverage.CAUGHT not in captured.out + captured.err


def test_missing_tool_is_no_catch(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(coverage, "command", lambda bench, out: [str(tmp_path / "no-such-tool")])
    assert coverage.main(["--out", str(tmp_path / "run"), "--limits", LIMITS]) == 2
    captured = capsys.readouterr()
    assert "did not start" in captured.err
    assert coverage.CAUGHT not in captured.out + captured.err


def ended(pid):
    status = Path(f"/proc/{pid}/status")
    try:
        return "State:\tZ" in status.read_text()
    except FileNotFoundError:
        return True


def test_timed_out_run_is_ended_with_its_children(monkeypatch, tmp_path, capsys):
    pid_file = tmp_path / "child.pid"
    monkeypatch.setattr(coverage, "command", lambda bench, out: [sys.executable, "-c", SLEEP, str(pid_file)])
    assert coverage.main(["--out", str(tmp_path / "run"), "--limits", LIMITS, "--timeout", "5"]) == 2
    captured = capsys.readouterr()
    assert "did not finish within 5.0 s" in captured.err
    assert coverage.CAUGHT not in captured.out + captured.err
    pid = int(pid_file.read_text())
    for _ in range(50):
        if ended(pid):
            break
        time.sleep(0.1)
    assert ended(pid), f"sleep {pid} outlived the time-out"
