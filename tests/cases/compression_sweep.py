import os
import sys
from pathlib import Path

import numpy
import pandas

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import compression
from conversion import IF_HZ, MeasurementError, read_waveform

HEADROOM_COLUMNS = 6


def headroom(time, columns):
    """Least VDS - VDSAT of M1, and of M2 and M3 while each conducts, on the linearised points of the window (V)."""
    window = time >= time[0] + 1 / IF_HZ
    _, _, m1, m2, m3, gates = (column[window] for column in columns)
    if not numpy.any(gates >= 0) or not numpy.any(gates <= 0):
        raise MeasurementError("the LO does not turn both switches on in the window of the headroom level")
    return {
        "m1": float(numpy.min(m1)),
        "switch": float(min(numpy.min(m2[gates >= 0]), numpy.min(m3[gates <= 0]))),
    }


def measure(folder):
    """The sweep's figures from a waveform file a level, each on the grid that the deck linearised."""
    table = compression.read_record(folder, compression.RECORD)
    waveforms = [read_waveform(Path(folder) / name) for name in table["file"]]
    figures = [compression.measure_level(time, columns) for time, columns in waveforms]
    table = compression.check_levels(table.join(pandas.DataFrame(figures)))
    if not abs(table["set_dbm"].iloc[0] - compression.REFERENCE_DBM) < 1e-9:
        raise MeasurementError(f"the sweep starts at {table['set_dbm'].iloc[0]:g} dBm")
    at_headroom = [index for index, level in enumerate(table["set_dbm"]) if abs(level - compression.HEADROOM_DBM) < 1e-9]
    if len(at_headroom) != 1:
        raise MeasurementError(f"the sweep holds no level at {compression.HEADROOM_DBM:g} dBm for the headroom")
    time, columns = waveforms[at_headroom[0]]
    if len(columns) != HEADROOM_COLUMNS:
        raise MeasurementError(f"{len(columns)} waveforms at the headroom level, not {HEADROOM_COLUMNS}")
    return table, headroom(time, columns)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("compression_sweep: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        table, margins = measure(folder)
        point, crossed, width = compression.compression_point(table["set_dbm"], table["gain_db"])
    except MeasurementError as error:
        print(f"compression_sweep: {error}", file=sys.stderr)
        return 1
    table["compression_db"] = table["gain_db"].iloc[0] - table["gain_db"]
    print(table[["set_dbm", "level_dbm", "gain_db", "compression_db", "settling_pct"]].to_string(index=False))
    if not crossed:
        print(f"the gain never falls 1 dB up to {point:.3f} dBm, so input_p1db_dbm is a lower bound")
    print(f"input_p1db_dbm = {point:.4f}")
    print(f"headroom_m1_mv = {1e3 * margins['m1']:.3f}")
    print(f"headroom_switch_mv = {1e3 * margins['switch']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
