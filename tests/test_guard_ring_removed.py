import json
import shutil
import subprocess
import sys
from collections import Counter

from conftest import ROOT

PATCH = ROOT / "tests" / "cases" / "faults" / "guard_ring_removed.patch"
DESIGN = ROOT / "build" / "layout" / "sbmixer.json"


# The [[fault]] entry holds that our rule check finds the ring open on the patched copy (layout note, Rule check).
# This test holds what the entry does not, that the patch takes out the ring's substrate ties and nothing else.
def patched_design(folder):
    shutil.copytree(ROOT, folder, symlinks=True,
                    ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", ".pytest_cache"))
    subprocess.run(["patch", "-p1", "--batch", "--forward", "--quiet", "-i", str(PATCH)], cwd=folder, check=True,
                   timeout=60)
    out = folder / "sbmixer.json"
    subprocess.run([sys.executable, "layout/sbmixer.py", "--sizing", str(ROOT / "build" / "sizing.json"),
                    "--pcells", str(ROOT / "build" / "layout" / "pcells.json"), "--out", str(out)], cwd=folder,
                   check=True, timeout=300)
    return json.loads(out.read_text())


def test_patch_takes_out_the_ring_ties_only(tmp_path):
    clean = json.loads(DESIGN.read_text())
    patched = patched_design(tmp_path / "patched")

    gone = {item["name"] for item in clean["instances"]} - {item["name"] for item in patched["instances"]}
    assert gone and all(name.startswith("ptap_") for name in gone), sorted(gone)[:5]
    assert len(patched["instances"]) == len(clean["instances"]) - len(gone)

    def rects(design):
        return Counter(json.dumps(rect, sort_keys=True) for rect in design["rects"])

    removed = [json.loads(rect) for rect in (rects(clean) - rects(patched)).elements()]
    assert not rects(patched) - rects(clean)
    assert len(removed) == 8
    assert all(rect["layer"] in ("Activ", "pSD") and rect["net"] == "VSS" for rect in removed)
    assert patched["labels"] == clean["labels"]
