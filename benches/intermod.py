import math
import os
import sys
from pathlib import Path

import numpy
import pandas

from compression import LEVEL_TOLERANCE_DB, read_record
from conversion import LO_HZ, MeasurementError, read_waveform, tone_amplitude
from tool.sizer import dbm

RECORD = "intermod_record.txt"
LOWER_HZ = 2.410e9
UPPER_HZ = 2.411e9
IF_LOWER_HZ = LOWER_HZ - LO_HZ
IF_UPPER_HZ = UPPER_HZ - LO_HZ
PRODUCT_LOWER_HZ = 2 * IF_LOWER_HZ - IF_UPPER_HZ
PRODUCT_UPPER_HZ = 2 * IF_UPPER_HZ - IF_LOWER_HZ

# The IF difference's step across the 1 us window, in percent of the IF tones' peak. A step leaks into every
# bin as about step / (pi * bin number), so 1 % leaves about -69 dB at the 9 MHz bin.
STEP_LIMIT_PCT = 1.0

# Slopes that the tones must show between the two levels (dB per dB).
PRODUCT_SLOPE = 3.0
FUNDAMENTAL_SLOPE = 1.0
PRODUCT_SLOPE_TOLERANCE = 0.3
FUNDAMENTAL_SLOPE_TOLERANCE = 0.1


def measure_level(path):
    """Per-tone level at the pin, the IF tones and the step across one level's window."""
    time, columns = read_waveform(path)
    if len(columns) != 2:
        raise MeasurementError(f"{path}: {len(columns)} waveforms, not the IF difference and the RF")
    difference, rf = columns

    def tone(values, frequency):
        return tone_amplitude(time, values, frequency)

    lower, upper = tone(rf, LOWER_HZ), tone(rf, UPPER_HZ)
    figures = {
        "lower_dbm": dbm(lower) if lower > 0 else -math.inf,
        "upper_dbm": dbm(upper) if upper > 0 else -math.inf,
        "if_lower": tone(difference, IF_LOWER_HZ),
        "if_upper": tone(difference, IF_UPPER_HZ),
        "product_lower": tone(difference, PRODUCT_LOWER_HZ),
        "product_upper": tone(difference, PRODUCT_UPPER_HZ),
    }
    peak = (figures["if_lower"] + figures["if_upper"]) / 2
    if peak <= 0 or figures["product_lower"] <= 0 or figures["product_upper"] <= 0:
        raise MeasurementError(f"{path}: no IF tones or no third-order products")
    figures["step_pct"] = 100 * abs(difference[-1] - difference[0]) / peak
    return figures


def measure(folder):
    """The record's table with each level's figures; fails a level that steps or is not the level set."""
    table = read_record(folder, RECORD)
    if len(table) != 2:
        raise MeasurementError(f"the record holds {len(table)} levels, not two")
    table = table.join(pandas.DataFrame([measure_level(Path(folder) / name) for name in table["file"]]))
    for row in table.itertuples():
        if not row.step_pct <= STEP_LIMIT_PCT:
            raise MeasurementError(
                f"the level of {row.set_dbm:g} dBm has not settled: the IF difference steps by {row.step_pct:.3f} % "
                f"of the IF tones across the window (limit {STEP_LIMIT_PCT} %)"
            )
        for side in ("lower_dbm", "upper_dbm"):
            if not abs(getattr(row, side) - row.set_dbm) <= LEVEL_TOLERANCE_DB:
                raise MeasurementError(
                    f"an RF tone at the pin is at {getattr(row, side):.3f} dBm where the deck set {row.set_dbm:g} dBm"
                )
    return table


def slopes(table):
    """Rise of each IF tone between the two levels, in dB per dB of input."""
    low, high = table.iloc[0], table.iloc[1]
    span = (high["lower_dbm"] + high["upper_dbm"] - low["lower_dbm"] - low["upper_dbm"]) / 2
    return {name: 20 * math.log10(high[name] / low[name]) / span
            for name in ("if_lower", "if_upper", "product_lower", "product_upper")}


def check_slopes(rises):
    for name, wanted, tolerance in (
        ("if_lower", FUNDAMENTAL_SLOPE, FUNDAMENTAL_SLOPE_TOLERANCE),
        ("if_upper", FUNDAMENTAL_SLOPE, FUNDAMENTAL_SLOPE_TOLERANCE),
        ("product_lower", PRODUCT_SLOPE, PRODUCT_SLOPE_TOLERANCE),
        ("product_upper", PRODUCT_SLOPE, PRODUCT_SLOPE_TOLERANCE),
    ):
        if not abs(rises[name] - wanted) <= tolerance:
            raise MeasurementError(
                f"{name} rises {rises[name]:.3f} dB per dB between the levels, not {wanted:g} within {tolerance:g}"
            )


def intercept(row):
    """Input third-order intercept at one level (dBm per tone): the lesser of the two sides."""
    level = (row["lower_dbm"] + row["upper_dbm"]) / 2
    lower = level + 10 * math.log10(row["if_lower"] / row["product_lower"])
    upper = level + 10 * math.log10(row["if_upper"] / row["product_upper"])
    return min(lower, upper)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("intermod: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        table = measure(folder)
        rises = slopes(table)
        check_slopes(rises)
    except MeasurementError as error:
        print(f"intermod: {error}", file=sys.stderr)
        return 1

    table["iip3_dbm"] = [intercept(row) for _, row in table.iterrows()]
    for name in ("product_lower", "product_upper"):
        table[f"{name}_dbc"] = 20 * numpy.log10(table[name] / (table["if_lower"] + table["if_upper"]) * 2)
    print(table[["set_dbm", "lower_dbm", "upper_dbm", "product_lower_dbc", "product_upper_dbc", "step_pct",
                 "iip3_dbm"]].to_string(index=False))
    print("rise between the levels, dB per dB: " + ", ".join(f"{name} {value:.3f}" for name, value in rises.items()))
    print(f"iip3_dbm = {table['iip3_dbm'].iloc[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
