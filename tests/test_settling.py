import csv
import shutil
import subprocess

import pytest

from conftest import ROOT

NETLIST = ROOT / "build" / "cells" / "sbmixer.spice"
CONFIGURATION = "signoff/sbmixer.toml"

# The late window starts after ten of the slowest time constants, RB1 against CRF and M1's gate (about 90 ns at tt).
LATE_WINDOW_NS = 1000
QUIET_RF_DBM = -40
TOLERANCE_DB = 0.05


def start_run(folder, extra):
    command = ["signoff", "sim", CONFIGURATION, "conversion", "--schematic", "--corner", "tt", "-j", "1", "--out", str(folder)]
    return subprocess.Popen(
        command + extra, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, start_new_session=True
    )


def conversion_gain(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise AssertionError(f"{path} not written")
    with path.open() as file:
        gains = [float(row["value"]) for row in csv.DictReader(file) if row["row"] == "conversion_gain"]
    if len(gains) != 1:
        raise AssertionError(f"{path} holds {len(gains)} conversion gains, not one")
    return gains[0]


def test_bench_window_agrees_with_late_window_and_lower_level(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} not built (run make first)")

    # THREE RUNS IN PARALLEL
    runs = {
        "bench": start_run(tmp_path / "bench", []),
        "late": start_run(tmp_path / "late", ["--at", f"window_ns={LATE_WINDOW_NS}"]),
        "quiet": start_run(tmp_path / "quiet", ["--at", f"rf_dbm={QUIET_RF_DBM}"]),
    }
    # A run that times out or fails leaves none of the others running, ngspice included.
    try:
        for name, run in runs.items():
            output, _ = run.communicate(timeout=900)
            assert "conversion tt" in output and "settling_pct=" in output, f"{name} run printed no figures:\n{output[-3000:]}"
    finally:
        for run in runs.values():
            if run.poll() is None:
                # signoff gives ngspice a process group of its own, so the whole session is ended.
                subprocess.run(["pkill", "-KILL", "-s", str(run.pid)], check=False)
                run.wait()

    # GAINS
    bench = conversion_gain(tmp_path / "bench")
    late = conversion_gain(tmp_path / "late")
    quiet = conversion_gain(tmp_path / "quiet")
    assert abs(bench - late) <= TOLERANCE_DB, f"bench window {bench:.4f} dB, late window {late:.4f} dB"
    assert abs(bench - quiet) <= TOLERANCE_DB, f"-30 dBm {bench:.4f} dB, {QUIET_RF_DBM} dBm {quiet:.4f} dB"
