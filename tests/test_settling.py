from conftest import LATE_WINDOW_NS, QUIET_RF_DBM, row_value

TOLERANCE_DB = 0.05


def test_bench_window_agrees_with_late_window_and_lower_level(conversion_runs):
    bench = row_value(conversion_runs["bench"], "conversion_gain")
    late = row_value(conversion_runs["late"], "conversion_gain")
    quiet = row_value(conversion_runs["quiet"], "conversion_gain")
    assert abs(bench - late) <= TOLERANCE_DB, f"bench window {bench:.4f} dB, late window {late:.4f} dB"
    assert abs(bench - quiet) <= TOLERANCE_DB, f"-30 dBm {bench:.4f} dB, {QUIET_RF_DBM} dBm {quiet:.4f} dB"
