import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from offset import (  # noqa: E402
    DECK_LOG,
    FIGURES,
    FULL_SCALE,
    PRINTED_MV,
    RECORD,
    SEARCH,
    SETTLING_LIMIT_LSB,
    SETTLING_TAIL,
    MeasurementError,
    read_figures,
    read_record,
)

# Largest difference between the final run and the search's own run at the same code, in LSB.
# Both runs simulate the same sample at the same code, so they agree to the solver's tolerance unless the
# mismatch changed between them.
REMEASURE_LIMIT_LSB = 0.01


def measure(table):
    """LSB, worst settling and the final run's difference from the search, from the record."""
    rows = table.set_index("role")
    untrimmed = rows.loc["untrimmed", "window_mv"]
    full_scale = rows.loc["full_scale", "window_mv"]
    final = rows.loc["final"]
    lsb = abs(untrimmed - full_scale) / FULL_SCALE
    if not lsb > 0:
        raise MeasurementError("full scale leaves the offset where code 0 has it, so the LSB is zero")
    search = table[table["role"].isin(SEARCH) & (table["code"] == final["code"])]
    if search.empty:
        raise MeasurementError(f"the search never ran the final code {final['code']}")
    return {
        "lsb_mv": lsb,
        "settling_lsb": (table["window_mv"] - table["previous_mv"]).abs().max() / lsb,
        "settling_limit_lsb": SETTLING_LIMIT_LSB + SETTLING_TAIL * abs(untrimmed) / lsb,
        "remeasure_lsb": (search["window_mv"] - final["window_mv"]).abs().max() / lsb,
        "untrimmed_mv": untrimmed,
        "trimmed_mv": abs(final["window_mv"]),
        "coverage_mv": abs(untrimmed - full_scale) - abs(untrimmed),
        "code": int(final["code"]),
    }


def check(measured, printed):
    if not measured["settling_lsb"] <= measured["settling_limit_lsb"]:
        raise MeasurementError(
            f"a window has not settled: its mean differs from the window before it by {measured['settling_lsb']:.4f} LSB "
            f"(limit {measured['settling_limit_lsb']:.4f} LSB)"
        )
    if not measured["remeasure_lsb"] <= REMEASURE_LIMIT_LSB:
        raise MeasurementError(
            f"the final run differs from the search at code {measured['code']} by {measured['remeasure_lsb']:.4f} LSB "
            f"(limit {REMEASURE_LIMIT_LSB} LSB), so the sample changed between runs"
        )
    for name in FIGURES:
        if abs(printed[name] - measured[name]) > PRINTED_MV * max(1.0, abs(measured[name])):
            raise MeasurementError(f"the deck printed {name} = {printed[name]:g}, the record gives {measured[name]:g}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("offset: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        table = read_record(Path(folder) / RECORD)
        measured = measure(table)
        print(f"lsb_mv = {measured['lsb_mv']:.4f}")
        print(f"settling_lsb = {measured['settling_lsb']:.5f}")
        print(f"remeasure_lsb = {measured['remeasure_lsb']:.5f}")
        check(measured, read_figures(Path(folder) / DECK_LOG))
    except MeasurementError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
