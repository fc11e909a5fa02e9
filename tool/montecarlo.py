import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy
import pandas

LIMITS = Path("signoff/sbmixer.limits.toml")
CONFIGURATION = Path("signoff/sbmixer.toml")
BENCH = "offset"
GAIN_BENCH = "conversion"
GAIN_ROW = "gain_mismatch"
VALUES = Path("spec") / "values.csv"
COLUMNS = ["row", "where", "value"]
WHERE = re.compile(r"tt sample (\d+)")
SEED = re.compile(r"^\.option\s+seed=(\d+)", re.MULTILINE)


class ResultError(Exception):
    pass


def binding_rows(limits=LIMITS):
    """Rows of the specification that every mismatch sample of the offset bench must hold."""
    try:
        spec = tomllib.loads(Path(limits).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise ResultError(f"{limits}: no specification rows: {error}")
    rows = {
        row["name"]: row
        for row in spec
        if row.get("figure", "").startswith(f"{BENCH}.") and "samples" in row
        and not row.get("stretch") and "statistic" not in row
    }
    if not rows:
        raise ResultError(f"{limits} has no binding row on the {BENCH} bench's samples")
    return rows


def gain_row(configuration=CONFIGURATION):
    """Our row on the conversion bench's mismatch samples, from the configuration."""
    try:
        spec = tomllib.loads(Path(configuration).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultError(f"{configuration}: not readable: {error}")
    found = [row for row in spec if row.get("name") == GAIN_ROW]
    if len(found) != 1 or found[0].get("figure") != f"{GAIN_BENCH}.gain_db" or "min" not in found[0]:
        raise ResultError(f"{configuration} has no row {GAIN_ROW} with a min on {GAIN_BENCH}.gain_db")
    return {GAIN_ROW: found[0]}


def read_values(folder, rows, samples):
    """One value for each binding row and each sample from 1 to samples, from signoff's values.csv."""
    path = Path(folder) / VALUES
    if not path.is_file():
        raise ResultError(f"{path} not found")
    try:
        table = pandas.read_csv(path, dtype=str, keep_default_na=False)
    except (pandas.errors.ParserError, pandas.errors.EmptyDataError) as error:
        raise ResultError(f"{path}: not a table: {error}")
    missing = [column for column in COLUMNS if column not in table.columns]
    if missing:
        raise ResultError(f"{path}: no column {', '.join(missing)}")
    table = table[table["row"].isin(rows)].copy()
    try:
        table["value"] = pandas.to_numeric(table["value"], errors="raise")
    except ValueError as error:
        raise ResultError(f"{path}: a value is not a number: {error}")
    found = table["where"].str.fullmatch(WHERE.pattern)
    if not found.all():
        raise ResultError(f"{path}: not a tt sample: {', '.join(table.loc[~found, 'where'])}")
    table["sample"] = table["where"].str.extract(WHERE.pattern, expand=False).astype(int)
    expected = list(range(1, samples + 1))
    for name in rows:
        held = sorted(table.loc[table["row"] == name, "sample"])
        if held != expected:
            absent = sorted(set(expected) - set(held))
            raise ResultError(
                f"{path}: {name} has {len(held)} values for {samples} samples"
                + (f", none for samples {', '.join(map(str, absent[:20]))}" if absent else "")
            )
    if not numpy.isfinite(table["value"]).all():
        raise ResultError(f"{path}: a value is not finite")
    return table


def misses(table, rows):
    """Each sample's value that misses its row's limit, in sample order."""
    found = []
    for entry in table.sort_values(["sample", "row"]).itertuples():
        row = rows[entry.row]
        if "max" in row and not entry.value <= row["max"]:
            found.append((entry, f"above {row['max']}"))
        if "min" in row and not entry.value >= row["min"]:
            found.append((entry, f"below {row['min']}"))
    return found


def least(table):
    """The row of the least value, the first sample of equal ones."""
    return table.sort_values(["value", "sample"]).iloc[0]


def seed(folder, where, bench=BENCH):
    """The seed of one sample, from the deck that signoff ran for it."""
    deck = Path(folder) / "spec" / bench / where.replace(" ", "_") / "run.sp"
    if not deck.is_file():
        return f"seed unknown, {deck} not found"
    match = SEED.search(deck.read_text())
    return f"seed {match.group(1)}" if match else f"seed unknown, none in {deck}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tool mc-check", description="Checks every sample of a make mc run.")
    parser.add_argument("folder", help="the signoff sim run folder (--out)")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--gain", help="the signoff sim run folder of the conversion bench's samples")
    parser.add_argument("--gain-samples", type=int)
    parser.add_argument("--configuration", default=str(CONFIGURATION))
    args = parser.parse_args(argv)
    try:
        if args.samples < 1:
            raise ResultError(f"--samples {args.samples} is not a count of samples")
        rows = binding_rows(args.limits)
        table = read_values(args.folder, rows, args.samples)
        if (args.gain is None) != (args.gain_samples is None):
            raise ResultError("--gain and --gain-samples go together")
        if args.gain is not None:
            if args.gain_samples < 1:
                raise ResultError(f"--gain-samples {args.gain_samples} is not a count of samples")
            gains = read_values(args.gain, gain_row(args.configuration), args.gain_samples)
    except ResultError as error:
        print(f"mc-check: {error}", file=sys.stderr)
        return 1

    # LEAST GAIN
    # gain_mismatch is a stretch row of ours, so the least gain is printed beside the binding rows and gates nothing.
    if args.gain is not None:
        entry = least(gains)
        print(f"least {GAIN_ROW} of {args.gain_samples} samples: {entry['value']:g} dB at {entry['where']} "
              f"({seed(args.gain, entry['where'], GAIN_BENCH)})")
    found = misses(table, rows)
    for entry, how in found:
        unit = rows[entry.row].get("unit", "")
        print(f"{entry.where} ({seed(args.folder, entry.where)}): {entry.row} = {entry.value:g} {unit}, {how}")
    if found:
        samples = sorted({entry.sample for entry, _ in found})
        print(f"mc-check: {len(samples)} of {args.samples} samples miss a binding row", file=sys.stderr)
        return 1
    print(f"mc-check: all {args.samples} samples hold {', '.join(rows)}")
    return 0
