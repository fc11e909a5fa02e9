import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, run_signoff

PATCH = ROOT / "tests" / "cases" / "faults" / "switch_halved.patch"
SIZING = ROOT / "build" / "sizing.json"


# The [[fault]] entry would run the 40 extracted samples of trim_coverage on one core (signoff/pending), so this
# check stands in for it: the patched and the clean schematic at tt without mismatch, through the same bench.
def copy_project(folder, patched):
    shutil.copytree(ROOT, folder, symlinks=True,
                    ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", ".pytest_cache"))
    (folder / "build").mkdir()
    shutil.copy(SIZING, folder / "build" / "sizing.json")
    if patched:
        subprocess.run(["patch", "-p1", "--batch", "--forward", "--quiet", "-i", str(PATCH)], cwd=folder, check=True,
                       timeout=60)
    subprocess.run([sys.executable, "-m", "tool.netlist"], cwd=folder, check=True, timeout=120)
    return folder


def coverage(folder):
    run_signoff(["signoff/sbmixer.toml", "offset", "--schematic", "--corner", "tt", "--samples", "0", "-j", "1",
                 "--out", str(folder / "run")], cwd=folder)
    log = folder / "run" / "spec" / "offset" / "tt" / "run.log"
    assert log.is_file(), f"{log} not written"
    found = re.findall(r"^coverage_mv = (\S+)$", log.read_text(), re.M)
    assert len(found) == 1, f"{log} prints coverage_mv {len(found)} times"
    post = (folder / "run" / "spec" / "offset" / "tt" / "post.log").read_text()
    assert "offset:" not in post, post
    return float(found[0])


@pytest.fixture(scope="module")
def coverages(tmp_path_factory):
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} not built (run make first)")
    if shutil.which("signoff") is None or shutil.which("patch") is None:
        pytest.fail("signoff or patch is not on PATH")
    folder = tmp_path_factory.mktemp("switch_halved")
    return {patched: coverage(copy_project(folder / ("patched" if patched else "clean"), patched))
            for patched in (False, True)}


def test_patch_changes_m3_only(tmp_path):
    folder = copy_project(tmp_path / "patched", True)
    netlist = (folder / "build" / "cells" / "sbmixer.spice").read_text()
    clean = (ROOT / "build" / "cells" / "sbmixer.spice").read_text()
    changed = [line for line in netlist.splitlines() if line not in clean.splitlines()]
    assert changed and all(line.startswith("XM3") for line in changed), changed


def test_halved_switch_fails_trim_coverage(coverages):
    # Without the fault the range covers the block's own offset with room. M3 at half width moves the offset past
    # the whole range, by tens of millivolts, which a mismatch sample cannot bring back.
    assert coverages[False] > 10
    assert coverages[True] < -10
