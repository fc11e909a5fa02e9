import shutil
import subprocess
import sys

from conftest import ROOT

PATCH = ROOT / "tests" / "cases" / "faults" / "switch_halved.patch"
SIZING = ROOT / "build" / "sizing.json"


# The [[fault]] entry runs our coverage check on the patched copy (benches note, Offset). This test holds what the
# entry does not, that the patch changes M3 alone in the netlist.
def copy_project(folder):
    shutil.copytree(ROOT, folder, symlinks=True,
                    ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", ".pytest_cache"))
    (folder / "build").mkdir()
    shutil.copy(SIZING, folder / "build" / "sizing.json")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "--quiet", "-i", str(PATCH)], cwd=folder, check=True,
                   timeout=60)
    subprocess.run([sys.executable, "-m", "tool.netlist"], cwd=folder, check=True, timeout=120)
    return folder


def test_patch_changes_m3_only(tmp_path):
    folder = copy_project(tmp_path / "patched")
    netlist = (folder / "build" / "cells" / "sbmixer.spice").read_text()
    clean = (ROOT / "build" / "cells" / "sbmixer.spice").read_text()
    changed = [line for line in netlist.splitlines() if line not in clean.splitlines()]
    assert changed and all(line.startswith("XM3") for line in changed), changed
