import os
import sys
from pathlib import Path

import conversion
import offset

GAIN_WAVEFORMS = {"block": "block_gain.txt", "model": "model_gain.txt"}
CODE_RECORD = "model_codes.txt"
COLUMNS = ["side", "code", "window_mv", "previous_mv", "level_v", "supply_ma"]
SIDES = ["block", "model"]
CODES = [0, -15, -1, 1, 15]


class MeasurementError(Exception):
    pass


# GAIN RUNS
def measure_gain(folder):
    """Gain and settling of the block and of the model from each side's gain run, on one time axis."""
    figures = {}
    axis = None
    for side, name in GAIN_WAVEFORMS.items():
        try:
            time, columns = conversion.read_waveform(Path(folder) / name)
            if len(columns) != 2:
                raise MeasurementError(f"{name} holds {len(columns)} columns, not the IF difference and the RF")
            if axis is not None and (len(time) != len(axis) or abs(time - axis).max() > 1e-15):
                raise MeasurementError(f"{name} is not on the block's time axis")
            axis = time
            figures[side] = conversion.measure_columns(time, *columns)
            conversion.check_settled(figures[side])
        except conversion.MeasurementError as error:
            raise MeasurementError(f"{side}: {error}")
    return figures["block"], figures["model"]


# CODE RUNS
def read_codes(path):
    """The code runs' record as a table of each side's figures by code, each side with every code of CODES in order."""
    table = offset.read_table(path, COLUMNS, MeasurementError)
    expected = [(side, code) for side in SIDES for code in CODES]
    if list(zip(table["side"], table["code"])) != expected:
        raise MeasurementError(f"{path}: rows {list(zip(table['side'], table['code']))}, not {expected}")
    table["code"] = table["code"].astype(int)
    return table.pivot(index="code", columns="side").reindex(CODES)


def step_per_code(table, side):
    """Output step per code against code 0 at each code other than 0, in mV."""
    window = table["window_mv"][side]
    return {code: (window[code] - window[0]) / code for code in CODES if code}


def measure_codes(table):
    """The block's and the model's figures at each code, and the model's errors against the block."""
    block_steps = step_per_code(table, "block")
    model_steps = step_per_code(table, "model")
    if not all(abs(step) > 0 for step in block_steps.values()):
        raise MeasurementError("a code leaves the block's output where code 0 has it")
    lsb = (abs(block_steps[1]) + abs(block_steps[-1])) / 2

    # SETTLING
    # Each side's window must agree with the one before it as the offset bench requires.
    settling = (table["window_mv"] - table["previous_mv"]).abs().max().max() / lsb
    if not settling <= offset.SETTLING_LIMIT_LSB:
        raise MeasurementError(
            f"a window has not settled: its mean differs from the window before it by {settling:.4f} LSB "
            f"(limit {offset.SETTLING_LIMIT_LSB} LSB)"
        )

    # ERRORS
    # At code 0, where no step is defined, the model's output is held to the block's in percent of one LSB.
    window = table["window_mv"]
    step_errors = {code: 100 * abs(model_steps[code] / block_steps[code] - 1) for code in block_steps}
    step_errors[0] = 100 * abs(window["model"][0] - window["block"][0]) / lsb
    supply = table["supply_ma"]
    level = table["level_v"]
    return {
        "block_steps": block_steps,
        "model_steps": model_steps,
        "step_errors": step_errors,
        "block_lsb_mv": lsb,
        "block_offset_mv": window["block"][0],
        "block_level_v": level["block"][0],
        "model_level_v": level["model"][0],
        "block_supply_ma": supply["block"][0],
        "block_dac_ua": 1e3 * (supply["block"][15] + supply["block"][-15] - 2 * supply["block"][0]) / 30,
        "settling_lsb": settling,
        "code_step_error_pct": max(step_errors.values()),
        "if_level_error_mv": 1e3 * abs(level["model"][0] - level["block"][0]),
        "supply_error_pct": (100 * (supply["model"] / supply["block"] - 1).abs()).max(),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        block, model = measure_gain(folder)
        codes = measure_codes(read_codes(folder / CODE_RECORD))
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # BLOCK AND MODEL
    print(f"gain at code 0: block {block['gain_db']:.4f} dB, model {model['gain_db']:.4f} dB")
    print(f"IF level at code 0: block {codes['block_level_v']:.5f} V, model {codes['model_level_v']:.5f} V")
    print(f"offset at code 0: block {codes['block_offset_mv']:.5f} mV, LSB {codes['block_lsb_mv']:.5f} mV, "
          f"DAC {codes['block_dac_ua']:.4f} uA a code, supply {codes['block_supply_ma']:.5f} mA")
    for code in CODES[1:]:
        print(f"step per code at {code:+d}: block {codes['block_steps'][code]:.5f} mV, "
              f"model {codes['model_steps'][code]:.5f} mV, error {codes['step_errors'][code]:.3f} %")
    print(f"output at code 0, model less block, in LSB: {codes['step_errors'][0] / 100:.5f}")
    print(f"settling_lsb = {codes['settling_lsb']:.5f}")

    # FIGURES
    print(f"block_gain_db = {block['gain_db']:.4f}")
    print(f"block_if_level_v = {codes['block_level_v']:.5f}")
    print(f"block_lsb_mv = {codes['block_lsb_mv']:.5f}")
    print(f"gain_error_db = {abs(model['gain_db'] - block['gain_db']):.4f}")
    print(f"if_level_error_mv = {codes['if_level_error_mv']:.3f}")
    print(f"code_step_error_pct = {codes['code_step_error_pct']:.3f}")
    print(f"supply_error_pct = {codes['supply_error_pct']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
