import math
import re
import shutil
import subprocess
import tomllib

import numpy
import pandas
import pytest

import conversion
import model
from conftest import CONFIGURATION, ROOT

VA = ROOT / "views" / "sbmixer.va"
DECK = ROOT / "benches" / "model.sp"
OSDI = ROOT / "build" / "views" / "sbmixer.osdi"
CASES = ROOT / "tests" / "cases"
PATCHES = {"doubled": CASES / "model_gain_doubled.patch", "reversed": CASES / "model_code_reversed.patch"}
SPEC = tomllib.loads((ROOT / CONFIGURATION).read_text())["spec"]
BOUNDS = {row["figure"].split(".", 1)[1]: row["max"] for row in SPEC if row["figure"].startswith("model.")}
DEFAULTS = {name: float(value) for name, value in
            re.findall(r"parameter real (\w+) = ([-+0-9.eE]+)", VA.read_text())}
VDD = 1.2


# RUNS
def compile_model(folder, patch=None):
    """The model compiled by OpenVAF, from a copy patched with one of PATCHES where given."""
    (folder / "views").mkdir(parents=True)
    shutil.copy(VA, folder / "views" / "sbmixer.va")
    if patch:
        subprocess.run(["patch", "-p1", "--batch", "--forward", "--quiet", "-i", str(patch)], cwd=folder, check=True,
                       timeout=60)
    osdi = folder / "sbmixer.osdi"
    done = subprocess.run(["openvaf", "views/sbmixer.va", "-o", str(osdi)], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0 and osdi.is_file(), done.stdout + done.stderr
    return osdi


def run_alone(osdi, folder):
    """The bench's deck with the block taken out and the model compiled from osdi, at tt.

    The bench runs the model in a circuit of its own, so these runs give the model's figures of the bench without the
    block. Resistors hold the block circuit's outputs, which would float without it, and the supply takes the value
    that signoff gives it at tt.
    """
    folder.mkdir(parents=True, exist_ok=True)
    lines = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    blocks = [index for index, line in enumerate(lines) if line.startswith("XDUT ")]
    assert len(blocks) == 1, "the bench's deck has no single XDUT line"
    lines[blocks[0]] = "RTIEP ifp 0 1k\nRTIEN ifn 0 1k"
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    assert len(controls) == 1, "the bench's deck has no single .control line"
    lines.insert(controls[0] + 1, f"pre_osdi {osdi}")
    lines.insert(1, f".param vdd={VDD}")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    return folder


def against_built(built, patched, folder):
    """A patched model's gain and code figures with the built model where the bench has the block."""
    folder.mkdir()
    shutil.copy(built / model.GAIN_WAVEFORMS["model"], folder / model.GAIN_WAVEFORMS["block"])
    shutil.copy(patched / model.GAIN_WAVEFORMS["model"], folder / model.GAIN_WAVEFORMS["model"])
    built_gain, patched_gain = model.measure_gain(folder)

    built_rows = (built / model.CODE_RECORD).read_text().splitlines()
    patched_rows = (patched / model.CODE_RECORD).read_text().splitlines()
    rows = built_rows[:1] + ["block " + row.split(" ", 1)[1] for row in built_rows if row.startswith("model ")]
    rows += [row for row in patched_rows if row.startswith("model ")]
    (folder / model.CODE_RECORD).write_text("\n".join(rows) + "\n")
    return built_gain, patched_gain, model.measure_codes(model.read_codes(folder / model.CODE_RECORD))


@pytest.fixture(scope="module")
def plants(tmp_path_factory):
    """Each patched model alone against the built model alone, in the bench's deck."""
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} not built (run make first)")
    root = tmp_path_factory.mktemp("alone")
    built = run_alone(OSDI, root / "built")
    joins = {}
    for name, patch in PATCHES.items():
        patched = run_alone(compile_model(root / f"{name}_model", patch), root / name)
        joins[name] = against_built(built, patched, root / f"{name}_joined")
    return joins


# PLANTED MODELS
# signoff holds the built model to the block within each row's bound. A patched model misses its row on every block
# that the built model meets when its error against the built model exceeds twice the bound, as in these tests.
def test_doubled_gain_fails(plants):
    built, doubled, _ = plants["doubled"]
    error = doubled["gain_db"] - built["gain_db"]
    assert error == pytest.approx(20 * math.log10(2), abs=0.01)
    assert error - BOUNDS["gain_error_db"] > BOUNDS["gain_error_db"]


def test_reversed_code_fails(plants):
    _, _, codes = plants["reversed"]
    bound = BOUNDS["code_step_error_pct"] / 100
    for code in (-15, -1, 1, 15):
        ratio = codes["model_steps"][code] / codes["block_steps"][code]
        assert ratio == pytest.approx(-1, rel=0.02)
        # A block step within the bound of the built model's leaves at least this error against the reversed one.
        least = 100 * (1 + abs(ratio) * (1 - bound))
        assert least > BOUNDS["code_step_error_pct"]
    assert codes["code_step_error_pct"] > 2 * BOUNDS["code_step_error_pct"]


# MODEL ALONE AGAINST CLOSED-FORM FIGURES
# A deck of the model alone, with an IF of 2 MHz, so that the window of two IF periods is short. The LO pins are
# driven without source resistors and the IF pins carry no next stage.
IF_HZ = 2e6
ALONE = """* sbmixer model alone
VDD vdd 0 {vdd}
VD0 d0 0 {d0}
VD1 d1 0 {d1}
VD2 d2 0 {d2}
VD3 d3 0 {d3}
VD4 d4 0 {d4}
VRF rf 0 dc 0 sin(0 {rf} 2.402G)
VLOP lop 0 dc 0.6 sin(0.6 0.3 2.4G)
VLON lon 0 dc 0.6 sin(0.6 -0.3 2.4G)
NMODEL vdd 0 rf lop lon ifp ifn d0 d1 d2 d3 d4 sbmixer_alone
.model sbmixer_alone sbmixer
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale=false
tran 10p 1.5u 0.5u 10p
let difference = v(ifp) - v(ifn)
meas tran mean avg difference from=0.5u to=1.5u
let common = (v(ifp) + v(ifn)) / 2
meas tran level avg common from=0.5u to=1.5u
meas tran supply avg i(vdd) from=0.5u to=1.5u
linearize v(ifp) v(ifn) v(rf)
let difference = v(ifp) - v(ifn)
wrdata alone.txt difference v(rf)
.endc
.end
"""


def model_alone(folder, code=(0, 0, 0, 0, 0), rf=0.0, vdd=VDD, osdi=OSDI):
    folder.mkdir(parents=True, exist_ok=True)
    levels = dict(zip(("d0", "d1", "d2", "d3", "d4"), code))
    (folder / "alone.sp").write_text(ALONE.format(vdd=vdd, rf=rf, osdi=osdi, **levels))
    return subprocess.run(["ngspice", "-b", "alone.sp"], cwd=folder, capture_output=True, text=True, timeout=120)


def measured(done, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", done.stdout, re.MULTILINE)
    assert match, f"no {name} in the output:\n{done.stdout[-2000:]}{done.stderr[-2000:]}"
    return float(match.group(1))


def if_response(frequency):
    """The model's IF network in closed form: each side's load, RL against twice the CIF and the R2 and C2 branch, then R2
    into C2."""
    omega = 2j * math.pi * frequency
    load = DEFAULTS["load_resistance"]
    output = DEFAULTS["output_resistance"]
    c_load = 1 / (4 * math.pi * DEFAULTS["first_pole"] * load)
    c_output = 1 / (2 * math.pi * DEFAULTS["second_pole"] * output)
    branch = 1 / (output + 1 / (omega * c_output))
    side = 1 / (1 / load + 2 * omega * c_load + branch)
    return abs(side / load / (1 + omega * output * c_output))


def test_gain_level_and_supply_at_code_zero(tmp_path):
    done = model_alone(tmp_path, rf=0.01)
    assert done.returncode == 0, done.stderr[-2000:]
    time, (difference, rf) = conversion.read_waveform(tmp_path / "alone.txt")
    gain = 20 * math.log10(conversion.tone_amplitude(time, difference, IF_HZ)
                           / conversion.tone_amplitude(time, rf, 2.402e9))
    # The model's step bound leaves the gain 0.011 dB low at a 10 ps step against a 2 ps step (views note, Model).
    assert gain == pytest.approx(DEFAULTS["gain_db"] + 20 * math.log10(if_response(IF_HZ)), abs=0.02)
    assert measured(done, "level") == pytest.approx(DEFAULTS["if_level"], abs=1e-4)
    assert -measured(done, "supply") == pytest.approx(DEFAULTS["supply"], rel=1e-3)


@pytest.mark.parametrize("code, magnitude, sign", [((1, 0, 0, 0, 1), 1, -1), ((1, 0, 0, 0, 0), 1, 1),
                                                   ((1, 1, 1, 1, 1), 15, -1), ((0, 1, 0, 1, 0), 10, 1)])
def test_step_per_code(code, magnitude, sign, tmp_path):
    # D4 = 1 sinks the code's current from the IFP side, which lowers V(IFP) - V(IFN), as in the block.
    done = model_alone(tmp_path, code=tuple(VDD * bit for bit in code))
    assert done.returncode == 0, done.stderr[-2000:]
    step = DEFAULTS["dac_current"] * DEFAULTS["load_resistance"]
    assert measured(done, "mean") == pytest.approx(DEFAULTS["offset"] + sign * magnitude * step, abs=0.01 * step)
    assert -measured(done, "supply") == pytest.approx(DEFAULTS["supply"] + magnitude * DEFAULTS["dac_current"],
                                                      rel=1e-3)


@pytest.mark.parametrize("level, fails", [(VDD + 0.06, True), (VDD + 0.04, False), (-0.06, True), (-0.04, False)])
def test_code_input_beyond_the_rails(level, fails, tmp_path):
    done = model_alone(tmp_path, code=(0, 0, 0, level, 0))
    message = f"sbmixer: D3 at {level:g} V lies outside 0 to VDD"
    if fails:
        assert done.returncode != 0 and message in done.stdout + done.stderr, done.stdout[-2000:]
    else:
        assert done.returncode == 0 and message not in done.stdout + done.stderr, done.stdout[-2000:]


def test_missing_model_is_refused(tmp_path):
    missing = tmp_path / "sbmixer.osdi"
    done = model_alone(tmp_path, osdi=missing)
    assert done.returncode != 0
    assert f'Error opening osdi lib "{missing}"' in done.stdout + done.stderr, done.stderr[-2000:]
    assert not (tmp_path / "alone.txt").exists()


# POST SCRIPT
def code_table(block_steps=(-1.8, -1.8, -1.8, -1.8), model_steps=(-1.8, -1.8, -1.8, -1.8), settling=0.0,
               block_supply=(1.25, 1.30, 1.254, 1.254, 1.30), model_supply=None):
    """A code record in the deck's order, with each side's output at code 0 at 0 mV."""
    model_supply = model_supply or block_supply
    rows = []
    for side, steps, supplies, level, change in (("block", block_steps, block_supply, 0.9, settling),
                                                 ("model", model_steps, model_supply, 0.9005, 0.0)):
        for index, code in enumerate(model.CODES):
            window = 0.0 if code == 0 else code * steps[model.CODES[1:].index(code)]
            rows.append([side, code, window, window + change, level, supplies[index]])
    return pandas.DataFrame(rows, columns=model.COLUMNS)


def write_record(folder, table):
    path = folder / model.CODE_RECORD
    table.to_csv(path, sep=" ", index=False)
    return path


def set_model_window(table, code, value):
    rows = (table["side"] == "model") & (table["code"] == code)
    table.loc[rows, ["window_mv", "previous_mv"]] = value
    return table


def test_record_round_trip(tmp_path):
    codes = model.measure_codes(model.read_codes(write_record(tmp_path, code_table())))
    assert codes["code_step_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert codes["if_level_error_mv"] == pytest.approx(0.5)
    assert codes["block_lsb_mv"] == pytest.approx(1.8)


def test_step_error_against_its_formula(tmp_path):
    # The model's step at +15 is 1.9 against the block's 1.8 mV, 5.56 %.
    table = code_table(model_steps=(-1.8, -1.8, -1.8, -1.9))
    codes = model.measure_codes(model.read_codes(write_record(tmp_path, table)))
    assert codes["step_errors"][15] == pytest.approx(100 * (1.9 / 1.8 - 1))
    assert codes["code_step_error_pct"] == pytest.approx(100 * (1.9 / 1.8 - 1))


@pytest.mark.parametrize("steps, worst", [((-1.8, -1.89, -1.8, -1.9), 15), ((-1.8, -1.9, -1.8, -1.89), -1)])
def test_worst_step_either_order(steps, worst, tmp_path):
    codes = model.measure_codes(model.read_codes(write_record(tmp_path, code_table(model_steps=steps))))
    assert codes["code_step_error_pct"] == pytest.approx(codes["step_errors"][worst])
    assert codes["code_step_error_pct"] == pytest.approx(100 * (1.9 / 1.8 - 1))


@pytest.mark.parametrize("supply, worst", [((1.25, 1.30, 1.254, 1.254, 1.33), 4), ((1.27, 1.30, 1.254, 1.254, 1.31), 0)])
def test_worst_supply_either_order(supply, worst, tmp_path):
    block = (1.25, 1.30, 1.254, 1.254, 1.30)
    codes = model.measure_codes(model.read_codes(write_record(tmp_path, code_table(model_supply=supply))))
    errors = [100 * abs(m / b - 1) for m, b in zip(supply, block)]
    assert codes["supply_error_pct"] == pytest.approx(errors[worst])
    assert codes["supply_error_pct"] == pytest.approx(max(errors))


def test_code_zero_in_lsb(tmp_path):
    table = set_model_window(code_table(), 0, 0.09)
    codes = model.measure_codes(model.read_codes(write_record(tmp_path, table)))
    assert codes["step_errors"][0] == pytest.approx(5.0)


@pytest.mark.parametrize("settling, fails", [(0.0205 * 1.8, True), (0.0195 * 1.8, False)])
def test_settling_limit(settling, fails, tmp_path):
    table = model.read_codes(write_record(tmp_path, code_table(settling=settling)))
    if fails:
        with pytest.raises(model.MeasurementError, match="not settled"):
            model.measure_codes(table)
    else:
        assert model.measure_codes(table)["settling_lsb"] == pytest.approx(0.0195, rel=1e-6)


def test_flat_code_fails(tmp_path):
    table = code_table(block_steps=(-1.8, -1.8, -1.8, 0.0))
    with pytest.raises(model.MeasurementError, match="leaves the block's output"):
        model.measure_codes(model.read_codes(write_record(tmp_path, table)))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("\nblock -1 ", "\nblock 1 ", 1), "rows"),
    (lambda text: text.replace("\nmodel 15 ", "\nblock 15 ", 1), "rows"),
    (lambda text: text.replace("0.9005", "abc", 1), "not numeric"),
    (lambda text: text.replace("window_mv", "mean_mv"), "columns"),
    (lambda text: text.rsplit("\n", 2)[0] + "\n", "rows"),
    (lambda text: text.replace("0.9005", "inf", 1), "not finite"),
    (lambda text: text.replace("0.9005", "nan", 1), "missing fields"),
    (lambda text: "", "not a table"),
])
def test_garbled_record_fails(change, message, tmp_path):
    path = write_record(tmp_path, code_table())
    path.write_text(change(path.read_text()))
    with pytest.raises(model.MeasurementError, match=message):
        model.read_codes(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(model.MeasurementError, match="not found"):
        model.read_codes(tmp_path / model.CODE_RECORD)


def gain_waveforms(folder, block_amplitude=0.03, model_amplitude=0.03, columns=2, shift=0.0):
    """Each side's gain record: two IF periods at the conversion bench's step, with the RF at 10 mV."""
    time = numpy.arange(20001) * 10e-12 + 100e-9
    rf = 0.01 * numpy.sin(2 * math.pi * conversion.RF_HZ * time)
    for side, amplitude, offset_s in (("block", block_amplitude, 0.0), ("model", model_amplitude, shift)):
        difference = amplitude * numpy.sin(2 * math.pi * conversion.IF_HZ * time)
        data = [difference, rf][:columns]
        numpy.savetxt(folder / model.GAIN_WAVEFORMS[side],
                      numpy.column_stack([value for column in data for value in (time + offset_s, column)]))
    return folder


def test_gain_against_its_formula(tmp_path):
    block, estimate = model.measure_gain(gain_waveforms(tmp_path, 0.03, 0.031))
    assert block["gain_db"] == pytest.approx(20 * math.log10(3), abs=1e-3)
    assert estimate["gain_db"] - block["gain_db"] == pytest.approx(20 * math.log10(0.031 / 0.03), abs=1e-4)


def test_gain_record_without_the_rf_fails(tmp_path):
    with pytest.raises(model.MeasurementError, match="not the IF difference and the RF"):
        model.measure_gain(gain_waveforms(tmp_path, columns=1))


def test_gain_records_on_two_time_axes_fail(tmp_path):
    with pytest.raises(model.MeasurementError, match="not on the block's time axis"):
        model.measure_gain(gain_waveforms(tmp_path, shift=10e-12))


def test_missing_gain_record_fails(tmp_path):
    gain_waveforms(tmp_path)
    (tmp_path / model.GAIN_WAVEFORMS["model"]).unlink()
    with pytest.raises(model.MeasurementError, match="model: .* not found"):
        model.measure_gain(tmp_path)
