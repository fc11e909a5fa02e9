import math
import os
import re
import sys
from pathlib import Path

import pandas

RECORD = "offset_record.txt"
DECK_LOG = "run.log"
COLUMNS = ["role", "code", "window_mv", "previous_mv"]
SEARCH = ["untrimmed", "bit3", "bit2", "bit1", "bit0", "next"]
FULL_SCALE = 15
FIGURES = ["untrimmed_mv", "trimmed_mv", "coverage_mv", "code"]
FIGURE = re.compile(r"(\w+)\s*=\s*(\S+)")

# Largest change of a transient's mean from the equal window before it: 0.02 LSB of the same sample, and 0.2 % of
# the untrimmed offset. The slow bias tail moves every window by about 0.13 % of the untrimmed offset, whatever the
# code, so a sample far outside the trim range must still be measured and fail its coverage, not be refused here.
# The benches note (Offset) gives the runs that set both terms.
SETTLING_LIMIT_LSB = 0.02
SETTLING_TAIL = 0.002

# Largest difference between the final run and the search's own run at the same code, in LSB.
# Both runs simulate the same sample at the same code, so they agree to the solver's tolerance unless the
# mismatch changed between them.
REMEASURE_LIMIT_LSB = 0.01

# The deck prints its figures with seven digits and writes the record with six.
PRINTED_MV = 1e-4


class MeasurementError(Exception):
    pass


def read_table(path, columns, error=MeasurementError):
    """A record that a deck wrote with echo: a header of columns, then rows whose first field is a name and the
    rest finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise error(f"record {path} not found")
    try:
        table = pandas.read_csv(path, sep=r"\s+", dtype=str)
    except (pandas.errors.ParserError, pandas.errors.EmptyDataError) as reason:
        raise error(f"{path}: not a table: {reason}")
    if list(table.columns) != columns:
        raise error(f"{path}: columns {list(table.columns)}, not {columns}")
    if table.isna().any().any():
        raise error(f"{path}: a row has missing fields")
    for column in columns[1:]:
        try:
            table[column] = pandas.to_numeric(table[column], errors="raise")
        except ValueError as reason:
            raise error(f"{path}: {column} is not numeric: {reason}")
    if not table[columns[1:]].map(math.isfinite).all().all():
        raise error(f"{path}: a value is not finite")
    return table


def read_record(path):
    """The deck's record, one row for each transient in the order it ran."""
    table = read_table(path, COLUMNS)
    if (table["code"] != table["code"].round()).any() or (table["code"].abs() > FULL_SCALE).any():
        raise MeasurementError(f"{path}: a code is not an integer from -{FULL_SCALE} to {FULL_SCALE}")
    table["code"] = table["code"].astype(int)
    return check_order(table, path)


def check_order(table, path):
    roles = list(table["role"])
    expected = SEARCH + ["final", "full_scale"]
    if roles != expected and roles != SEARCH[:-1] + ["final", "full_scale"]:
        raise MeasurementError(f"{path}: steps {roles}, not {expected} (next may be left out at full scale)")
    rows = table.set_index("role")
    if rows.loc["untrimmed", "code"] != 0:
        raise MeasurementError(f"{path}: the untrimmed run is at code {rows.loc['untrimmed', 'code']}, not 0")
    if "next" not in rows.index and abs(rows.loc["final", "code"]) != FULL_SCALE:
        raise MeasurementError(f"{path}: the next code up was not tried below full scale")
    sign = 1 if rows.loc["untrimmed", "window_mv"] > 0 else -1
    if rows.loc["full_scale", "code"] != sign * FULL_SCALE:
        raise MeasurementError(f"{path}: full scale at code {rows.loc['full_scale', 'code']}, not on the side of the offset")
    if rows.loc["final", "code"] * sign < 0:
        raise MeasurementError(f"{path}: final code {rows.loc['final', 'code']} is on the wrong side of the offset")
    return table


def read_figures(path):
    """The deck's figures from its log, each printed once."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"deck log {path} not found")
    values = {name: [] for name in FIGURES}
    for line in path.read_text().splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match and match.group(1) in values:
            try:
                values[match.group(1)].append(float(match.group(2)))
            except ValueError:
                raise MeasurementError(f"{path}: {match.group(1)} is not a number: {match.group(2)}")
    for name, found in values.items():
        if len(found) != 1 or not math.isfinite(found[0]):
            raise MeasurementError(f"{path} prints {name} {len(found)} times, not once as a finite number")
    return {name: found[0] for name, found in values.items()}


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
