import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy
import pandas

from compression import LEVEL_TOLERANCE_DB, read_record
from conversion import LO_HZ, MeasurementError, read_waveform, resample, tone_amplitude, uniform_window
from tool import mixer, predict
from tool.sizer import dbm
from tool.sizing import load_sizing

RECORD = "intermod_record.txt"


@dataclass(frozen=True)
class Tones:
    """Two RF tones, their IF tones and third-order products, and the window in which all make whole cycles."""

    lower_hz: float
    upper_hz: float

    @property
    def if_lower_hz(self):
        return self.lower_hz - LO_HZ

    @property
    def if_upper_hz(self):
        return self.upper_hz - LO_HZ

    @property
    def product_lower_hz(self):
        return 2 * self.if_lower_hz - self.if_upper_hz

    @property
    def product_upper_hz(self):
        return 2 * self.if_upper_hz - self.if_lower_hz

    @property
    def window_s(self):
        return 1 / (self.upper_hz - self.lower_hz)

    def bin(self, frequency):
        return int(round(frequency * self.window_s))

    def pairs(self):
        """Each side's IF tone and third-order product, by name and frequency."""
        return {
            "lower": (("if_lower", self.if_lower_hz), ("product_lower", self.product_lower_hz)),
            "upper": (("if_upper", self.if_upper_hz), ("product_upper", self.product_upper_hz)),
        }


TONES = Tones(2.410e9, 2.4125e9)

# A step across the window leaks into bin k at about step / (pi k) of its size. The limit keeps that leakage 70 dB
# under the IF tones in the lowest product's bin, about 10 dB under the products at -30 dBm.
LEAKAGE_DBC = -70.0

# Slopes that the tones must show between the two levels (dB per dB).
PRODUCT_SLOPE = 3.0
FUNDAMENTAL_SLOPE = 1.0
PRODUCT_SLOPE_TOLERANCE = 0.3
FUNDAMENTAL_SLOPE_TOLERANCE = 0.1


def step_limit_pct(tones=TONES):
    """Step across the window, in percent of the IF tones' peak, that leaks LEAKAGE_DBC into the lowest product's bin."""
    lowest = min(tones.bin(tones.product_lower_hz), tones.bin(tones.product_upper_hz))
    return 100 * math.pi * lowest * 10 ** (LEAKAGE_DBC / 20)


# WAVEFORMS
def split_window(time, tones):
    """Sample counts of the record and of one window, which is the record's end."""
    count, step = uniform_window(time)
    period = int(round(tones.window_s / step))
    if abs(period * step - tones.window_s) > 1e-3 * step:
        raise MeasurementError(f"the {step:.4g} s step makes no whole number of samples in the {tones.window_s:.4g} s window")
    if count < period:
        raise MeasurementError(f"the record spans {count * step:.4g} s, less than the {period * step:.4g} s window")
    return count, period


def measure_level(path, tones=TONES):
    """Per-tone level at the pin, the IF tones and products, and the step across the window, which ends the record."""
    time, columns = read_waveform(path)
    if len(columns) != 2:
        raise MeasurementError(f"{path}: {len(columns)} waveforms, not the IF difference and the RF")
    time, (difference, rf) = resample(time, columns, tones.window_s)
    count, period = split_window(time, tones)
    window = slice(count - period, count + 1)

    def tone(values, frequency):
        return tone_amplitude(time[window], values[window], frequency)

    lower, upper = tone(rf, tones.lower_hz), tone(rf, tones.upper_hz)
    figures = {
        "lower_dbm": dbm(lower) if lower > 0 else -math.inf,
        "upper_dbm": dbm(upper) if upper > 0 else -math.inf,
        "if_lower": tone(difference, tones.if_lower_hz),
        "if_upper": tone(difference, tones.if_upper_hz),
        "product_lower": tone(difference, tones.product_lower_hz),
        "product_upper": tone(difference, tones.product_upper_hz),
    }
    peak = (figures["if_lower"] + figures["if_upper"]) / 2
    if peak <= 0 or figures["product_lower"] <= 0 or figures["product_upper"] <= 0:
        raise MeasurementError(f"{path}: no IF tones or no third-order products")
    figures["step_pct"] = 100 * abs(difference[window][-1] - difference[window][0]) / peak
    return figures


def measure(folder, tones=TONES):
    """The record's table with each level's figures; fails a level that steps or is not the level set."""
    table = read_record(folder, RECORD)
    if len(table) != 2:
        raise MeasurementError(f"the record holds {len(table)} levels, not two")
    table = table.join(pandas.DataFrame([measure_level(Path(folder) / name, tones) for name in table["file"]]))
    limit = step_limit_pct(tones)
    for row in table.itertuples():
        if not row.step_pct <= limit:
            raise MeasurementError(
                f"the level of {row.set_dbm:g} dBm has not settled: the IF difference steps by {row.step_pct:.4f} % "
                f"of the IF tones across the window (limit {limit:.4f} %)"
            )
        for side in ("lower_dbm", "upper_dbm"):
            if not abs(getattr(row, side) - row.set_dbm) <= LEVEL_TOLERANCE_DB:
                raise MeasurementError(
                    f"an RF tone at the pin is at {getattr(row, side):.3f} dBm where the deck set {row.set_dbm:g} dBm"
                )
    return table


# SLOPES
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


# IF TRANSFER
def if_transfer(operation):
    """Magnitude of the IF transfer against frequency, from the mixer model's IF load at a solved operating point."""
    o = operation
    c_differential = o.devices.capacitance("CIF")

    def transfer(frequency):
        z_if, second_pole = mixer.if_load(o.rl, c_differential, o.r_second, o.c_second, o.g_output, frequency)
        return abs(z_if * second_pole)

    return transfer


def transfer_at_corner(environment):
    corner = predict.corner_from_environment(environment, predict.read_corners())
    return corner.name, if_transfer(predict.operate(load_sizing(predict.SIZING), corner))


def corrections(transfer, tones=TONES):
    """Each side's correction to the intercept (dB): the product referred through the gain at its own frequency.

    The intercept moves by half the product's gain over its IF tone's gain, in dB.
    """
    values = {}
    for side, ((_, tone_hz), (_, product_hz)) in tones.pairs().items():
        gains = [transfer(frequency) for frequency in (product_hz, tone_hz)]
        if not all(math.isfinite(gain) and gain > 0 for gain in gains):
            raise MeasurementError(f"the IF transfer is {gains[0]:g} at {product_hz:g} Hz and {gains[1]:g} at {tone_hz:g} Hz")
        values[side] = 10 * math.log10(gains[0] / gains[1])
    return values


# INTERCEPT
def side_intercepts(row, correction, tones=TONES):
    """Input third-order intercept of each side at one level (dBm per tone), each product referred to the input."""
    level = (row["lower_dbm"] + row["upper_dbm"]) / 2
    return {
        side: level + 10 * math.log10(row[tone] / row[product]) + correction[side]
        for side, ((tone, _), (product, _)) in tones.pairs().items()
    }


def intercept(row, correction, tones=TONES):
    """Input third-order intercept at one level (dBm per tone): the lesser of the two sides."""
    return min(side_intercepts(row, correction, tones).values())


def measured_tilt_db(row):
    """Gain at the upper IF tone over the gain at the lower one (dB), from the tones at the pin."""
    return 20 * math.log10(row["if_upper"] / row["if_lower"]) - (row["upper_dbm"] - row["lower_dbm"])


def main(tones=TONES, name="intermod"):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        table = measure(folder, tones)
        rises = slopes(table)
        check_slopes(rises)
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    # TRANSFER AT THE CORNER
    try:
        corner, transfer = transfer_at_corner(os.environ)
        correction = corrections(transfer, tones)
    except (MeasurementError,) + predict.ERRORS as error:
        print(f"{name}: IF transfer: {error}", file=sys.stderr)
        return 1
    tilt = 20 * math.log10(transfer(tones.if_upper_hz) / transfer(tones.if_lower_hz))

    # FIGURES
    for side in ("lower", "upper"):
        table[f"iip3_{side}_dbm"] = [side_intercepts(row, correction, tones)[side] for _, row in table.iterrows()]
    table["iip3_dbm"] = [intercept(row, correction, tones) for _, row in table.iterrows()]
    table["uncorrected_dbm"] = [intercept(row, {"lower": 0.0, "upper": 0.0}, tones) for _, row in table.iterrows()]
    for product in ("product_lower", "product_upper"):
        table[f"{product}_dbc"] = 20 * numpy.log10(table[product] / (table["if_lower"] + table["if_upper"]) * 2)
    print(table[["set_dbm", "lower_dbm", "upper_dbm", "product_lower_dbc", "product_upper_dbc", "step_pct",
                 "iip3_lower_dbm", "iip3_upper_dbm", "uncorrected_dbm", "iip3_dbm"]].to_string(index=False))
    print(f"step limit {step_limit_pct(tones):.4f} % of the IF tones' peak")
    print("rise between the levels, dB per dB: " + ", ".join(f"{side} {value:.3f}" for side, value in rises.items()))
    print(f"IF transfer at {corner}: upper tone over lower tone {tilt:+.4f} dB, measured at -30 dBm "
          f"{measured_tilt_db(table.iloc[0]):+.4f} dB")
    print("correction to the intercept, dB: " + ", ".join(f"{side} {value:+.4f}" for side, value in correction.items()))
    print(f"iip3_dbm = {table['iip3_dbm'].iloc[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
