import csv
import fcntl
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from tool import session  # noqa: E402

NETLIST = ROOT / "build" / "cells" / "sbmixer.spice"
CONFIGURATION = "signoff/sbmixer.toml"

# The late window starts after ten of the slowest time constants, RB1 against CRF and M1's gate (about 90 ns at tt).
LATE_WINDOW_NS = 1000
QUIET_RF_DBM = -40


# SIGNOFF SIM
def run_signoff(command, cwd=ROOT, timeout=1200):
    """Runs signoff sim in a session of its own, so that a time-out ends ngspice too; returns its output."""
    try:
        return session.run(["signoff", "sim"] + command, timeout, cwd=cwd)
    except session.SessionError as error:
        pytest.fail(str(error))


# TT SCHEMATIC RUNS
def start_run(folder, extra, bench="conversion"):
    # --samples 0 leaves out the mismatch samples of the gain_mismatch row, which these tests do not compare.
    command = [
        "signoff", "sim", CONFIGURATION, bench, "--schematic", "--corner", "tt", "--samples", "0", "-j", "1",
        "--out", str(folder),
    ]
    return session.start(command + list(extra), cwd=ROOT)


def finish_runs(runs, timeout, printed=None):
    """Waits for every run; a run that fails or times out ends the others too, ngspice included.

    With printed, a run passes when its output holds each of those texts, whatever the rows it judged.
    """
    try:
        for name, run in runs.items():
            output, _ = run.communicate(timeout=timeout)
            if printed is None:
                assert run.returncode == 0, f"{name} run failed:\n{output[-3000:]}"
            else:
                assert all(text in output for text in printed), f"{name} run printed no figures:\n{output[-3000:]}"
    finally:
        for run in runs.values():
            session.end(run)


def shared_folder(tmp_path_factory, worker_id, name, make):
    """A folder that make fills once for every worker of the session.

    Under pytest-xdist each worker has a session of its own, so the folder lies in the folder that the workers share,
    and the first worker to need it fills it while the others wait on the lock.
    """
    root = tmp_path_factory.getbasetemp()
    if worker_id != "master":
        root = root.parent
    folder = root / name
    with open(root / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (folder / "done").is_file():
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir()
            make(folder)
            (folder / "done").touch()
    return folder


@pytest.fixture(scope="session")
def conversion_runs(tmp_path_factory, worker_id):
    """Folders of three tt schematic runs of the conversion bench: as written, a late window and a lower RF level."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} not built (run make first)")

    def make(folder):
        runs = {
            "bench": start_run(folder / "bench", []),
            "late": start_run(folder / "late", ["--at", f"window_ns={LATE_WINDOW_NS}"]),
            "quiet": start_run(folder / "quiet", ["--at", f"rf_dbm={QUIET_RF_DBM}"]),
        }
        finish_runs(runs, timeout=900, printed=("conversion tt", "settling_pct="))

    folder = shared_folder(tmp_path_factory, worker_id, "conversion", make)
    return {name: folder / name for name in ("bench", "late", "quiet")}


# POST SCRIPTS
def run_post(script, folder):
    """Runs a bench's post script on a folder as signoff does, and returns the finished process."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def run_printed(folder, name, deck, printed):
    """Runs a deck in ngspice and returns the values it printed as "name = value"."""
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    values = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if key.strip() in printed:
            values[key.strip()] = float(value)
    assert sorted(values) == sorted(printed), f"{name} printed {sorted(values)}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    return values


def row_value(folder, row):
    """The one value of a specification row that a signoff sim run wrote into values.csv."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise AssertionError(f"{path} not written")
    with path.open() as file:
        values = [float(entry["value"]) for entry in csv.DictReader(file) if entry["row"] == row]
    if len(values) != 1:
        raise AssertionError(f"{path} holds {len(values)} values of {row}, not one")
    return values[0]
