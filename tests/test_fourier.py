import math
import re
import shutil
import subprocess

import pytest

import conversion
from conftest import ROOT

DECK = ROOT / "tests" / "cases" / "fourier_check.sp"


def fourier_fundamental(output, node):
    """Magnitude of harmonic 1 in ngspice's fourier table for one node."""
    match = re.search(rf"Fourier analysis for {re.escape(node)}:.*?\n\s*1\s+\S+\s+(\S+)", output, re.S)
    if not match:
        raise AssertionError(f"no fourier table for {node} in the ngspice output")
    return float(match.group(1))


def test_post_script_agrees_with_ngspice_fourier(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr[-2000:]
    if_fourier = fourier_fundamental(result.stdout, "v(difference)")
    rf_fourier = fourier_fundamental(result.stdout, "v(rf)")

    # Fourier takes the last IF period, 100 to 200 ns, the post script's window. The post script reads a record at
    # 20 ps, where a linear interpolation reads the 2.41 GHz tone 0.07 dB low, so the tolerance is 0.004 dB.
    figures = conversion.measure(tmp_path / "conversion.txt")

    assert figures["if_mv"] == pytest.approx(1e3 * if_fourier, rel=5e-4)
    assert figures["rf_mv"] == pytest.approx(1e3 * rf_fourier, rel=5e-4)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(if_fourier / rf_fourier), abs=0.004)
