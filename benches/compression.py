import math
import os
import sys
from pathlib import Path

import numpy
import pandas
from scipy import interpolate

from conversion import IF_HZ, SETTLING_LIMIT_PCT, MeasurementError, measure_columns, read_waveform
from tool.sizer import dbm

RECORD = "compression_record.txt"
WAVEFORM = "compression.txt"
COLUMNS = ("difference", "rf", "m1", "m2", "m3", "gates")
REFERENCE_DBM = -35.0
HEADROOM_DBM = -15.0
COMPRESSION_DB = 1.0

# The level that the RF tone at the pin gives against the level that the deck set (dB).
LEVEL_TOLERANCE_DB = 0.05
# The widest pair of levels across the crossing (dB). Linear interpolation over 1 dB read the block's point up to
# 0.05 dB low, since the curve steepens (benches note, Compression).
BRACKET_DB = 1.0
# Each record is resampled at this step from the simulator's points, which the deck writes as they are.
RESAMPLE_STEP = 10e-12
# Fewest points in a headroom window, a tenth of what the deck's step gives, and the step at which the splines
# through them are searched for the troughs.
MINIMUM_POINTS = 500
TROUGH_STEP = 1e-12


def read_record(folder, name):
    """A record of levels and waveform files, as a table sorted by level (the intermod bench's)."""
    path = Path(folder) / name
    if not path.is_file():
        raise MeasurementError(f"record {path} not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["index", "level_dbm", "file"]:
        raise MeasurementError(f"{path}: the first line is not the header 'index level_dbm file'")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        try:
            index, level, name = int(fields[0]), float(fields[1]), fields[2]
        except (ValueError, IndexError):
            raise MeasurementError(f"{path}:{number}: not an index, a level and a file: {' '.join(fields)[:60]}")
        if len(fields) != 3 or not math.isfinite(level):
            raise MeasurementError(f"{path}:{number}: not an index, a level and a file: {' '.join(fields)[:60]}")
        rows.append({"index": index, "set_dbm": level, "file": name})
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds {len(rows)} levels, too few for a sweep")
    table = pandas.DataFrame(rows).sort_values("set_dbm", ignore_index=True)
    if table["set_dbm"].duplicated().any():
        raise MeasurementError(f"{path} holds a level twice")
    return table


def read_levels(folder):
    """The deck's levels and the start of each one's record (s), as a table sorted by level."""
    path = Path(folder) / RECORD
    if not path.is_file():
        raise MeasurementError(f"record {path} not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["index", "level_dbm", "record_ns"]:
        raise MeasurementError(f"{path}: the first line is not the header 'index level_dbm record_ns'")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        try:
            if len(fields) != 3:
                raise ValueError
            index, level, start = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not an index, a level and a record start: {' '.join(fields)[:60]}")
        if not math.isfinite(level) or not math.isfinite(start) or start < 0:
            raise MeasurementError(f"{path}:{number}: not an index, a level and a record start: {' '.join(fields)[:60]}")
        rows.append({"index": index, "set_dbm": level, "record_s": start * 1e-9})
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds {len(rows)} levels, too few for a sweep")
    table = pandas.DataFrame(rows).sort_values("set_dbm", ignore_index=True)
    if table["set_dbm"].duplicated().any():
        raise MeasurementError(f"{path} holds a level twice")
    if table["index"].duplicated().any():
        raise MeasurementError(f"{path} holds an index twice")
    return table


def read_run(folder):
    """Time and the six waveforms of the whole transient, at the simulator's own points."""
    path = Path(folder) / WAVEFORM
    time, columns = read_waveform(path)
    if len(columns) != len(COLUMNS):
        raise MeasurementError(f"{path}: {len(columns)} waveforms, not the {len(COLUMNS)} of the deck")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError(f"{path}: time runs backwards or stands still")
    return time, columns


def record(time, columns, start):
    """One level's record, two IF periods from start, resampled on a uniform grid by cubic splines."""
    stop = start + 2 / IF_HZ
    if not (time[0] <= start and time[-1] >= stop):
        raise MeasurementError(
            f"the waveforms from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns do not hold the record "
            f"from {start * 1e9:.3f} to {stop * 1e9:.3f} ns"
        )
    inside = numpy.flatnonzero((time >= start) & (time <= stop))
    span = slice(max(inside[0] - 3, 0), inside[-1] + 4)
    grid = start + numpy.arange(int(round(2 / (IF_HZ * RESAMPLE_STEP))) + 1) * RESAMPLE_STEP
    spline = interpolate.CubicSpline(time[span], columns[:, span], axis=1)
    return grid, spline(grid)


def measure_level(time, columns):
    """Level at the pin, gain and settling of one level's record."""
    figures = measure_columns(time, columns[0], columns[1])
    return {
        "level_dbm": dbm(figures["rf_mv"] / 1e3),
        "gain_db": figures["gain_db"],
        "settling_pct": figures["settling_pct"],
    }


def measure_sweep(folder, table):
    """The record's table with each level's figures; fails a level that has not settled or is not the level set."""
    time, columns = read_run(folder)
    figures = [measure_level(*record(time, columns, start)) for start in table["record_s"]]
    return check_levels(table.join(pandas.DataFrame(figures)))


def check_levels(table):
    for row in table.itertuples():
        if not row.settling_pct <= SETTLING_LIMIT_PCT:
            raise MeasurementError(
                f"the level of {row.set_dbm:g} dBm has not settled: its window differs from the IF period before it "
                f"by {row.settling_pct:.3f} % of the IF tone (limit {SETTLING_LIMIT_PCT} %)"
            )
        if not abs(row.level_dbm - row.set_dbm) <= LEVEL_TOLERANCE_DB:
            raise MeasurementError(
                f"the RF tone at the pin is at {row.level_dbm:.3f} dBm where the deck set {row.set_dbm:g} dBm"
            )
    return table


def compression_point(levels, gains):
    """Input level where the gain first falls COMPRESSION_DB below its value at the lowest level.

    Returns the level, whether the sweep crossed, and the width of the pair of levels across the crossing; where it
    never crossed, the top of the sweep is a lower bound and the width is nan.
    Linear interpolation between the last level above the crossing and the first one below it.
    """
    order = numpy.argsort(levels)
    levels = numpy.asarray(levels, dtype=float)[order]
    gains = numpy.asarray(gains, dtype=float)[order]
    if len(levels) < 2 or not numpy.all(numpy.isfinite(levels)) or not numpy.all(numpy.isfinite(gains)):
        raise MeasurementError("the sweep needs two or more finite levels and gains")
    excess = gains[0] - gains - COMPRESSION_DB
    crossed = numpy.flatnonzero(excess >= 0)
    if len(crossed) == 0:
        return float(levels[-1]), False, math.nan
    # The excess rises from below 0 to 0 or above across the bracket, so the level is interpolated on it.
    bracket = slice(crossed[0] - 1, crossed[0] + 1)
    width = float(levels[crossed[0]] - levels[crossed[0] - 1])
    return float(interpolate.interp1d(excess[bracket], levels[bracket])(0.0)), True, width


# HEADROOM
def headroom(time, columns, start):
    """Least VDS - VDSAT of M1, and of M2 and M3 while each conducts, over the window of the record from start (V).

    The troughs are sharp, so the least is taken on cubic splines through the simulator's points at TROUGH_STEP.
    """
    if len(columns) != len(COLUMNS):
        raise MeasurementError(f"{len(columns)} waveforms, not the {len(COLUMNS)} of the headroom level")
    window_start, window_stop = start + 1 / IF_HZ, start + 2 / IF_HZ
    inside = numpy.flatnonzero((time >= window_start) & (time <= window_stop))
    if len(inside) < MINIMUM_POINTS:
        raise MeasurementError(f"the window of the headroom level holds {len(inside)} points")
    span = slice(max(inside[0] - 3, 0), inside[-1] + 4)
    grid = window_start + numpy.arange(int(round(1 / (IF_HZ * TROUGH_STEP))) + 1) * TROUGH_STEP
    m1, m2, m3, gates = interpolate.CubicSpline(time[span], columns[2:, span], axis=1)(grid)
    if not numpy.any(gates >= 0) or not numpy.any(gates <= 0):
        raise MeasurementError("the LO does not turn both switches on in the window of the headroom level")
    return {
        "m1": float(numpy.min(m1)),
        "switch": float(min(numpy.min(m2[gates >= 0]), numpy.min(m3[gates <= 0]))),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("compression: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        table = measure_sweep(folder, read_levels(folder))
        if not abs(table["set_dbm"].iloc[0] - REFERENCE_DBM) < 1e-9:
            raise MeasurementError(f"the sweep starts at {table['set_dbm'].iloc[0]:g} dBm, not {REFERENCE_DBM:g} dBm")
        at_headroom = table[(table["set_dbm"] - HEADROOM_DBM).abs() < 1e-9]
        if len(at_headroom) != 1:
            raise MeasurementError(f"the sweep holds no level at {HEADROOM_DBM:g} dBm for the headroom")
        margins = headroom(*read_run(folder), at_headroom["record_s"].iloc[0])
        point, crossed, width = compression_point(table["set_dbm"], table["gain_db"])
        if crossed and not width <= BRACKET_DB + 1e-9:
            raise MeasurementError(
                f"the levels across the crossing lie {width:.3f} dB apart, more than {BRACKET_DB:g} dB"
            )
    except MeasurementError as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1

    table["compression_db"] = table["gain_db"].iloc[0] - table["gain_db"]
    print(table[["index", "set_dbm", "level_dbm", "gain_db", "compression_db", "settling_pct"]].to_string(index=False))
    if not crossed:
        print(f"the gain never falls {COMPRESSION_DB:g} dB up to {point:.3f} dBm, the top of the sweep, "
              "so input_p1db_dbm is a lower bound")
    else:
        print(f"the crossing lies between levels {width:.2f} dB apart")
    print(f"input_p1db_dbm = {point:.4f}")
    print(f"headroom_m1_mv = {1e3 * margins['m1']:.3f}")
    print(f"headroom_switch_mv = {1e3 * margins['switch']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
