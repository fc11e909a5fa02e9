import math
import shutil

import pytest

import compression
from conftest import NETLIST, ROOT, finish_runs, row_value, run_signoff, start_run

COPIES = ROOT / "build" / "cells" / "copies.spice"

# The conversion bench at the compression point against the same bench at a small level (dB).
DROP_TOLERANCE_DB = 0.1
# The intercept from two tones against the one that the single-tone gain drop gives (dB). A factor of 2 in a
# product's amplitude moves the intercept 3 dB, and one in the level 6 dB.
INTERCEPT_TOLERANCE_DB = 1.5
SINGLE_TONE_DBM = -15
# VDSAT of a headroom copy against the block's own device (mV).
COPY_TOLERANCE_MV = 0.01


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    """Folders of the compression and intermod benches on the schematic at tt, run side by side."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    for path in (NETLIST, COPIES):
        if not path.is_file():
            pytest.fail(f"{path} not built (run make first)")
    folder = tmp_path_factory.mktemp("large_signal")
    finish_runs({name: start_run(folder / name, [], bench=name) for name in ("compression", "intermod")}, timeout=1800)
    return {name: folder / name for name in ("compression", "intermod")}


def test_compression_point_against_the_conversion_bench(sweeps, conversion_runs, tmp_path):
    point = row_value(sweeps["compression"], "input_p1db")
    # At the compression point the supply current is past the prediction's row, so the run ends non-zero.
    run = start_run(tmp_path, ["--at", f"rf_dbm={point:.4f}"])
    finish_runs({"at the point": run}, timeout=900, printed=("gain_db=",))
    small = row_value(conversion_runs["quiet"], "conversion_gain")
    compressed = row_value(tmp_path, "conversion_gain")
    assert small - compressed == pytest.approx(1.0, abs=DROP_TOLERANCE_DB), (
        f"the conversion bench loses {small - compressed:.3f} dB at {point:.3f} dBm"
    )


def test_intercept_against_single_tone_gain_drop(sweeps):
    # For a cubic term, the relative gain drop of one tone equals the ratio of a third-order product to its tone
    # with two tones of the same level, so the intercept is the level plus the drop's inverse in dB.
    folder = sweeps["compression"] / "spec" / "compression" / "tt"
    table = compression.measure_sweep(folder, compression.read_levels(folder)).set_index("set_dbm")
    drop = 1 - 10 ** (-(table.loc[-35, "gain_db"] - table.loc[SINGLE_TONE_DBM, "gain_db"]) / 20)
    assert drop > 0, f"the gain rises from -35 to {SINGLE_TONE_DBM} dBm"
    estimate = SINGLE_TONE_DBM + 10 * math.log10(1 / drop)
    intercept = row_value(sweeps["intermod"], "input_ip3")
    assert intercept == pytest.approx(estimate, abs=INTERCEPT_TOLERANCE_DB), (
        f"two tones give {intercept:.2f} dBm, the single-tone drop at {SINGLE_TONE_DBM} dBm gives {estimate:.2f} dBm"
    )


def test_headroom_copies_match_the_blocks_own_devices(tmp_path):
    output = run_signoff(["tests/cases/headroom_copies.toml", "headroom_copies", "--schematic", "--corner", "tt",
                          "--samples", "0", "--out", str(tmp_path)], timeout=600)
    line = next((line for line in output.splitlines() if line.startswith("headroom_copies tt:")), None)
    assert line, f"no figures:\n{output[-2000:]}"
    figures = dict(item.split("=") for item in line.split(": ", 1)[1].split(", "))
    for name in ("m1_error_mv", "m2_error_mv", "m3_error_mv"):
        assert float(figures[name]) <= COPY_TOLERANCE_MV, f"{name} = {figures[name]}"
    # VDSAT must move over the run, or the comparison would hold for any copy.
    assert float(figures["m2_span_mv"]) > 50
