import math
import os
import re
import sys
from pathlib import Path

import numpy
from scipy.interpolate import CubicSpline

from tool import predict
from tool.sizing import load_sizing

RF_HZ = 2.41e9
LO_HZ = 2.40e9
IF_HZ = RF_HZ - LO_HZ
WAVEFORM = "conversion.txt"
DECK_LOG = "run.log"
SIZING = predict.SIZING
SUPPLY = re.compile(r"supply_ma\s*=\s*(\S+)")

# The window's change from the IF period before it, RMS over the IF tone's RMS.
# The benches note (Conversion) gives the runs that set it.
SETTLING_LIMIT_PCT = 1.0

# The deck writes the simulator's own time points, and the post script puts them on an even grid by a cubic spline.
# A linear interpolation, as linearize makes, read the 2.41 GHz tone at the pin 0.037 dB low at the deck's 15 ps step
# on the extracted block. The spline's error on that tone stays under 0.001 dB up to the largest step allowed here.
GRID_STEP = 10e-12
LARGEST_STEP = 25e-12


class MeasurementError(Exception):
    pass


def read_waveform(path):
    """Time and the value columns of an ngspice wrdata file (time, value pairs)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"waveform {path} not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
    if len(rows) < 16:
        raise MeasurementError(f"{path} holds {len(rows)} rows, too few for a spectrum")
    widths = {len(row) for row in rows}
    if len(widths) != 1 or widths.pop() % 2:
        raise MeasurementError(f"{path}: rows are not time and value pairs of one width")
    data = numpy.array(rows)
    time = data[:, 0]
    if not numpy.allclose(data[:, 0::2], time[:, None], rtol=0, atol=1e-15):
        raise MeasurementError(f"{path}: the columns do not share one time axis")
    return time, data[:, 1::2].T


def uniform_window(time):
    """Number of samples in one periodic window; the last point repeats the first when the span is closed."""
    steps = numpy.diff(time)
    step = steps.mean()
    if step <= 0 or numpy.max(numpy.abs(steps - step)) > 1e-3 * step:
        raise MeasurementError("time points are not evenly spaced (linearize the waveform first)")
    return len(time) - 1, step


def tone_amplitude(time, values, frequency):
    """Peak amplitude of one tone from an unwindowed FFT over a coherent window."""
    count, step = uniform_window(time)
    span = count * step
    cycles = frequency * span
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise MeasurementError(f"{frequency:.6g} Hz makes {cycles:.4f} cycles in the {span:.4g} s window, not a whole number")
    if round(cycles) >= count / 2:
        raise MeasurementError(f"{frequency:.6g} Hz is above half the sampling rate")
    spectrum = numpy.fft.rfft(values[:count])
    return 2.0 * abs(spectrum[int(round(cycles))]) / count


def resample(time, columns, span, grid_step=GRID_STEP):
    """The columns on an even grid over the last span of the record, by a cubic spline through the simulator's points."""
    steps = numpy.diff(time)
    if not numpy.all(steps > 0):
        raise MeasurementError("the time points do not rise from one row to the next")
    count = int(round(span / grid_step))
    if abs(count * grid_step - span) > 1e-6 * grid_step:
        raise MeasurementError(f"the {grid_step:.4g} s grid makes no whole number of samples in {span:.4g} s")
    grid = time[-1] - span + numpy.arange(count + 1) * grid_step
    if time[0] > grid[0] + 1e-3 * grid_step:
        raise MeasurementError(f"the record spans {time[-1] - time[0]:.4g} s, less than the {span:.4g} s it must hold")
    inside = time >= grid[0] - LARGEST_STEP
    largest = steps[inside[1:]].max()
    if largest > LARGEST_STEP + 1e-15:
        raise MeasurementError(f"the simulator stepped {largest:.4g} s, more than {LARGEST_STEP:.4g} s, inside the record")
    grid[-1] = time[-1]
    return grid, [CubicSpline(time, values)(grid) for values in columns]


def split_periods(time):
    """Sample count of one IF period; the record must hold the period before the window and the window."""
    count, step = uniform_window(time)
    period = int(round(1.0 / (IF_HZ * step)))
    if abs(period * step * IF_HZ - 1.0) > 1e-3:
        raise MeasurementError(f"the {step:.4g} s step makes no whole number of samples in an IF period")
    if count != 2 * period:
        raise MeasurementError(f"the record spans {count * step:.4g} s, not two IF periods ({2 * period * step:.4g} s)")
    return period


def settling_pct(difference, period, if_amplitude):
    """RMS of the window's change from the period before it, in percent of the IF tone's RMS."""
    change = difference[period:2 * period] - difference[:period]
    return 100.0 * math.sqrt(numpy.mean(change ** 2)) / (if_amplitude / math.sqrt(2.0))


def measure(path):
    """Figures from the deck's record, which ends with the window and holds the IF period before it."""
    time, columns = read_waveform(path)
    if len(columns) != 2:
        raise MeasurementError(f"{path}: {len(columns)} waveforms, not the IF difference and the RF")
    grid, (difference, rf) = resample(time, columns, 2 / IF_HZ)
    return measure_columns(grid, difference, rf)


def measure_columns(time, difference, rf):
    """Gain, LO feedthrough and settling from the IF difference and the RF over the period before the window and the window."""
    period = split_periods(time)
    window = slice(period, 2 * period + 1)
    if_amplitude = tone_amplitude(time[window], difference[window], IF_HZ)
    rf_amplitude = tone_amplitude(time[window], rf[window], RF_HZ)
    lo_amplitude = tone_amplitude(time[window], difference[window], LO_HZ)
    if rf_amplitude <= 0 or if_amplitude <= 0:
        raise MeasurementError("no RF or IF tone in the waveform")
    return {
        "gain_db": 20 * math.log10(if_amplitude / rf_amplitude),
        "lo_feedthrough_dbc": 20 * math.log10(max(lo_amplitude, 1e-30) / if_amplitude),
        "settling_pct": settling_pct(difference, period, if_amplitude),
        "if_mv": 1e3 * if_amplitude,
        "rf_mv": 1e3 * rf_amplitude,
    }


def check_settled(figures):
    if not figures["settling_pct"] <= SETTLING_LIMIT_PCT:
        raise MeasurementError(
            f"the window has not settled: it differs from the IF period before it by {figures['settling_pct']:.3f} % "
            f"of the IF tone (limit {SETTLING_LIMIT_PCT} %)"
        )


# PREDICTION
def read_supply(path):
    """Supply current in mA from the one supply_ma line that the deck printed into its log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"deck log {path} not found")
    values = []
    for line in path.read_text().splitlines():
        match = SUPPLY.fullmatch(line.strip())
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise MeasurementError(f"{path}: supply_ma is not a number: {match.group(1)}")
    if len(values) != 1:
        raise MeasurementError(f"{path} prints supply_ma {len(values)} times, not once")
    if not math.isfinite(values[0]) or values[0] <= 0:
        raise MeasurementError(f"{path}: supply_ma = {values[0]:g} is not a positive current")
    return values[0]


def prediction_errors(predicted, gain_db, supply_ma):
    """Signed errors of the prediction, in dB of gain and percent of the simulated supply current."""
    return predicted["gain_db"] - gain_db, 100 * (predicted["supply_ma"] - supply_ma) / supply_ma


def predicted_at_corner(environment):
    corner = predict.corner_from_environment(environment, predict.read_corners())
    return predict.predict(load_sizing(SIZING), corner)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("conversion: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(Path(folder) / WAVEFORM)
    except MeasurementError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    print(f"IF tone {figures['if_mv']:.4f} mV peak, RF at the pin {figures['rf_mv']:.4f} mV peak")
    print(f"settling_pct = {figures['settling_pct']:.4f}")
    try:
        check_settled(figures)
    except MeasurementError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    print(f"gain_db = {figures['gain_db']:.4f}")
    print(f"lo_feedthrough_dbc = {figures['lo_feedthrough_dbc']:.3f}")

    # PREDICTION AGAINST THE RUN
    try:
        supply_ma = read_supply(Path(folder) / DECK_LOG)
        predicted = predicted_at_corner(os.environ)
    except (MeasurementError,) + predict.ERRORS as error:
        print(f"conversion: prediction: {error}", file=sys.stderr)
        return 1
    gain_error, current_error = prediction_errors(predicted, figures["gain_db"], supply_ma)
    print(f"predicted at {predicted['corner']}: gain {predicted['gain_db']:.4f} dB, supply {predicted['supply_ma']:.4f} mA")
    print(f"signed errors, predicted less simulated: gain {gain_error:+.4f} dB, supply current {current_error:+.3f} %")
    print(f"gain_error_db = {abs(gain_error):.4f}")
    print(f"current_error_pct = {abs(current_error):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
