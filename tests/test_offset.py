import json
import os
import shutil
import subprocess
from pathlib import Path

import pandas
import pytest

import offset
from conftest import CONFIGURATION, NETLIST, ROOT, run_signoff

DECK = ROOT / "benches" / "offset.sp"
SYNTHETIC_CELL = ROOT / "tests" / "cases" / "offset_synthetic.spice"
TRUNCATED = ROOT / "tests" / "cases" / "offset_truncated.patch"
CODE_CONFIGURATION = "tests/cases/offset_code.toml"
CODE_DECK = ROOT / "tests" / "cases" / "offset_code.sp"
SIZING = ROOT / "build" / "sizing.json"

LSB_MV = 1.6
RIPPLE = 0.01

# The hand calculation leaves out the switching pair's output resistance and the load resistor's own mismatch.
HAND_LSB_TOLERANCE = 0.15
SECOND_RUN_TOLERANCE_LSB = 0.01


# SYNTHETIC CELL
def run_synthetic(folder, offset_lsb, deck=DECK):
    """Runs the deck in ngspice on the synthetic cell, then the post script; returns the printed figures,
    the record as written and the post script's run."""
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, body = Path(deck).read_text().split("\n", 1)
    header = [
        title,
        ".param vdd = 1.2",
        f".param synthetic_offset = {offset_lsb * LSB_MV * 1e-3:.9e} synthetic_lsb = {LSB_MV * 1e-3:.9e}",
        f".param synthetic_ripple = {RIPPLE}",
        f".include {SYNTHETIC_CELL}",
    ]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / offset.DECK_LOG).write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = offset.read_figures(folder / offset.DECK_LOG)
    record = pandas.read_csv(folder / offset.RECORD, sep=r"\s+")
    post = subprocess.run(
        ["python3", "benches/offset.py"], cwd=ROOT, capture_output=True, text=True, timeout=60,
        env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(folder)},
    )
    return figures, record, post


def final_code(record):
    return int(record.set_index("role").loc["final", "code"])


# Both cases miss by 1.3 uV of coverage since the search runs in one transient (pending,
# mixsize:benches:offset_synthetic_coverage).
@pytest.mark.xfail(reason="synthetic coverage 1.3 uV off against 1 uV; listed in signoff/pending", strict=False)
@pytest.mark.parametrize("offset_lsb, code", [(5.3, 5), (-9.2, -9)])
def test_search_in_both_signs(tmp_path, offset_lsb, code):
    figures, record, post = run_synthetic(tmp_path, offset_lsb)
    assert post.returncode == 0, post.stderr
    assert figures["code"] == code
    assert final_code(record) == code
    # D4 = 1 lowers the offset, so a positive offset ends with D4 = 1 and a positive code.
    assert (record["code"][1:] > 0).all() if offset_lsb > 0 else (record["code"][1:] < 0).all()
    assert figures["untrimmed_mv"] == pytest.approx(offset_lsb * LSB_MV, abs=1e-3)
    assert figures["trimmed_mv"] == pytest.approx(abs(offset_lsb - code) * LSB_MV, abs=1e-3)
    assert figures["coverage_mv"] == pytest.approx((15 - abs(offset_lsb)) * LSB_MV, abs=1e-3)


@pytest.mark.parametrize("offset_lsb", [0.3, -0.3])
def test_offset_under_half_an_lsb_stays_at_code_0(tmp_path, offset_lsb):
    figures, record, post = run_synthetic(tmp_path, offset_lsb)
    assert post.returncode == 0, post.stderr
    assert figures["code"] == 0
    assert "\nfinal 0 " in (tmp_path / offset.RECORD).read_text()
    assert figures["trimmed_mv"] == pytest.approx(0.3 * LSB_MV, abs=1e-3)


@pytest.mark.parametrize("offset_lsb, code", [(6.49, 6), (6.51, 7), (-3.49, -3), (-3.51, -4)])
def test_offsets_either_side_of_a_code_boundary(tmp_path, offset_lsb, code):
    figures, record, post = run_synthetic(tmp_path, offset_lsb)
    assert post.returncode == 0, post.stderr
    assert figures["code"] == code
    assert figures["trimmed_mv"] == pytest.approx(0.49 * LSB_MV, abs=1e-3)


def test_offset_past_full_scale_ends_at_code_15_with_negative_coverage(tmp_path):
    figures, record, post = run_synthetic(tmp_path, 15.7)
    assert post.returncode == 0, post.stderr
    assert figures["code"] == 15
    assert "next" not in set(record["role"])
    assert figures["trimmed_mv"] == pytest.approx(0.7 * LSB_MV, abs=1e-3)
    assert figures["coverage_mv"] == pytest.approx(-0.7 * LSB_MV, abs=1e-3)


def test_truncating_search_leaves_a_larger_offset(tmp_path):
    deck = tmp_path / "truncated" / "offset.sp"
    deck.parent.mkdir()
    shutil.copy(DECK, deck)
    subprocess.run(["patch", "--quiet", str(deck), str(TRUNCATED)], check=True, timeout=30)
    rounded, _, _ = run_synthetic(tmp_path / "rounded", 4.8)
    truncated, record, post = run_synthetic(tmp_path / "run", 4.8, deck=deck)
    assert rounded["code"] == 5 and truncated["code"] == 4
    assert truncated["trimmed_mv"] > rounded["trimmed_mv"] + 0.5 * LSB_MV
    # The post script also refuses the record, which lacks the step.
    assert post.returncode == 1
    assert "next code up was not tried" in post.stderr


# POST SCRIPT ON HAND-WRITTEN RECORDS
RECORD_ROWS = [
    ("untrimmed", 0, 7.7),
    ("bit3", 8, -5.1),
    ("bit2", 4, 1.3),
    ("bit1", 6, -1.9),
    ("bit0", 5, -0.3),
    ("next", 5, -0.3),
    ("final", 4, 1.3),
    ("full_scale", 15, -16.3),
]


def write_run(folder, rows=RECORD_ROWS, drift_mv=0.0, printed=None):
    lines = ["role code window_mv previous_mv"]
    lines += [f"{role} {code} {value} {value + drift_mv}" for role, code, value in rows]
    (folder / offset.RECORD).write_text("\n".join(lines) + "\n")
    figures = {"untrimmed_mv": 7.7, "trimmed_mv": 1.3, "coverage_mv": 16.3, "code": 4}
    figures.update(printed or {})
    (folder / offset.DECK_LOG).write_text("".join(f"{name} = {value:e}\n" for name, value in figures.items()))


def test_hand_written_record_gives_its_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    measured = offset.measure(offset.read_record(tmp_path / offset.RECORD))
    assert measured["lsb_mv"] == pytest.approx(1.6)
    assert measured["coverage_mv"] == pytest.approx(16.3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main() == 0
    assert "lsb_mv = 1.6000" in capsys.readouterr().out


def test_window_that_moved_fails(tmp_path, monkeypatch, capsys):
    # 0.02 LSB of 1.6 mV and 0.2 % of the untrimmed 7.7 mV.
    limit = 0.032 + 0.0154
    write_run(tmp_path, drift_mv=1.05 * limit)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main() == 1
    assert "has not settled" in capsys.readouterr().err
    write_run(tmp_path, drift_mv=0.95 * limit)
    assert offset.main() == 0


FAR_ROWS = [
    ("untrimmed", 0, -60.0),
    ("bit3", -8, -46.8),
    ("bit2", -12, -40.2),
    ("bit1", -14, -37.0),
    ("bit0", -15, -35.4),
    ("final", -15, -35.4),
    ("full_scale", -15, -35.4),
]


def test_sample_far_outside_the_range_is_measured(tmp_path, monkeypatch, capsys):
    # The LSB is 24.6 mV over 15, 1.64 mV. The slow tail moves a window by about 0.13 % of 60 mV, 0.078 mV, under
    # the limit of 0.0328 + 0.12 mV, so the sample gives its negative coverage.
    lines = ["role code window_mv previous_mv"] + [f"{role} {code} {value} {value - 0.078}" for role, code, value in FAR_ROWS]
    (tmp_path / offset.RECORD).write_text("\n".join(lines) + "\n")
    figures = {"untrimmed_mv": -60.0, "trimmed_mv": 35.4, "coverage_mv": -35.4, "code": -15}
    (tmp_path / offset.DECK_LOG).write_text("".join(f"{name} = {value:e}\n" for name, value in figures.items()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main() == 0
    measured = offset.measure(offset.read_record(tmp_path / offset.RECORD))
    assert measured["coverage_mv"] == pytest.approx(-35.4)
    assert measured["settling_limit_lsb"] * measured["lsb_mv"] == pytest.approx(0.02 * 24.6 / 15 + 0.12)
    # Ringing of 0.2 mV on the same sample is still refused.
    lines = ["role code window_mv previous_mv"] + [f"{role} {code} {value} {value - 0.2}" for role, code, value in FAR_ROWS]
    (tmp_path / offset.RECORD).write_text("\n".join(lines) + "\n")
    assert offset.main() == 1
    assert "has not settled" in capsys.readouterr().err


def test_far_sample_whose_final_window_lies_on_the_start_up_tail(tmp_path, monkeypatch, capsys):
    # The LSB is 24.6 mV over 15, 1.64 mV. The final window at 60 ns keeps more of the slow tail than bit0's late
    # window at the same code, within 0.02 LSB and 1.5 % of the untrimmed 60 mV.
    limit = 0.02 * 1.64 + 0.015 * 60.0
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for factor, status in [(0.95, 0), (1.05, 1)]:
        rows = [row if row[0] != "final" else ("final", -15, -35.4 - factor * limit) for row in FAR_ROWS]
        lines = ["role code window_mv previous_mv"] + [f"{role} {code} {value} {value}" for role, code, value in rows]
        (tmp_path / offset.RECORD).write_text("\n".join(lines) + "\n")
        figures = {"untrimmed_mv": -60.0, "trimmed_mv": 35.4 + factor * limit, "coverage_mv": -35.4, "code": -15}
        (tmp_path / offset.DECK_LOG).write_text("".join(f"{name} = {value:e}\n" for name, value in figures.items()))
        assert offset.main() == status
    assert "the final window differs from the search" in capsys.readouterr().err


def test_final_window_that_disagrees_with_the_search_fails(tmp_path, monkeypatch, capsys):
    # 0.02 LSB of 1.6 mV and 1.5 % of the untrimmed 7.7 mV, against bit2's 1.3 mV at code 4.
    limit = 0.032 + 0.1155
    rows = [row if row[0] != "final" else ("final", 4, 1.3 + 1.05 * limit) for row in RECORD_ROWS]
    write_run(tmp_path, rows=rows, printed={"trimmed_mv": 1.3 + 1.05 * limit})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main() == 1
    assert "the final window differs from the search" in capsys.readouterr().err
    rows = [row if row[0] != "final" else ("final", 4, 1.3 + 0.95 * limit) for row in RECORD_ROWS]
    write_run(tmp_path, rows=rows, printed={"trimmed_mv": 1.3 + 0.95 * limit})
    assert offset.main() == 0


def test_window_read_for_its_sign_is_not_a_value_of_the_search(tmp_path):
    # bit0 at code 5 was read for its sign alone, so the final at code 5 is held to next's window only.
    rows = [("final", 5, -0.3) if row[0] == "final" else row for row in RECORD_ROWS]
    rows = [("bit0", 5, -0.5) if row[0] == "bit0" else row for row in rows]
    write_run(tmp_path, rows=rows)
    measured = offset.measure(offset.read_record(tmp_path / offset.RECORD))
    assert measured["remeasure_lsb"] == pytest.approx(0.0)
    rows = [("next", 5, -0.5) if row[0] == "next" else row for row in rows]
    write_run(tmp_path, rows=rows)
    measured = offset.measure(offset.read_record(tmp_path / offset.RECORD))
    assert measured["remeasure_lsb"] == pytest.approx(0.2 / 1.6)


def write_changes(folder, changes):
    """RECORD_ROWS with each role's previous window moved by the change given in mV."""
    lines = ["role code window_mv previous_mv"]
    lines += [f"{role} {code} {value} {value + changes.get(role, 0.0)}" for role, code, value in RECORD_ROWS]
    (folder / offset.RECORD).write_text("\n".join(lines) + "\n")
    figures = {"untrimmed_mv": 7.7, "trimmed_mv": 1.3, "coverage_mv": 16.3, "code": 4}
    (folder / offset.DECK_LOG).write_text("".join(f"{name} = {value:e}\n" for name, value in figures.items()))


# Limits of a window read for its value and of one read for its sign alone, as changes from the window before, in mV.
VALUE_CHANGE_LIMIT = 0.032 + 0.0154
SIGN_CHANGE_LIMIT = 1.6


@pytest.mark.parametrize("role", ["bit2", "next", "final", "full_scale"])
def test_window_read_for_its_value_that_moved_fails(tmp_path, monkeypatch, capsys, role):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_changes(tmp_path, {role: 1.05 * VALUE_CHANGE_LIMIT})
    assert offset.main() == 1
    assert "has not settled" in capsys.readouterr().err
    write_changes(tmp_path, {role: -0.95 * VALUE_CHANGE_LIMIT})
    assert offset.main() == 0


@pytest.mark.parametrize("role", ["bit3", "bit1", "bit0"])
def test_window_read_for_its_sign_that_moved_fails(tmp_path, monkeypatch, capsys, role):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_changes(tmp_path, {role: 0.95 * SIGN_CHANGE_LIMIT})
    assert offset.main() == 0
    write_changes(tmp_path, {role: -1.05 * SIGN_CHANGE_LIMIT})
    assert offset.main() == 1
    assert "a bit was decided on a window that has not settled" in capsys.readouterr().err


@pytest.mark.parametrize("first, second", [("bit2", "next"), ("next", "bit2"), ("bit3", "bit0"), ("bit0", "bit3")])
def test_worst_window_is_taken_in_either_order(tmp_path, first, second):
    write_changes(tmp_path, {first: 0.1, second: 0.3})
    measured = offset.measure(offset.read_record(tmp_path / offset.RECORD))
    kind = "settling_lsb" if first in ("bit2", "next") else "decision_lsb"
    assert measured[kind] == pytest.approx(0.3 / 1.6)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text.replace("bit1 6 -1.9", "bit1 6 -1.9x"), "not numeric"),
        (lambda text: text.replace("bit1 6 -1.9 -1.9\n", ""), "steps"),
        (lambda text: text.replace("bit1 6 -1.9 -1.9", "bit1 6 -1.9"), "missing fields"),
        (lambda text: text.replace("bit2 4", "bit2 4.5"), "not an integer"),
        (lambda text: text.replace("full_scale 15", "full_scale -15"), "not on the side of the offset"),
        (lambda text: text.replace("window_mv", "window"), "columns"),
        (lambda text: "", "not a table"),
    ],
)
def test_garbled_record_fails(tmp_path, monkeypatch, capsys, edit, message):
    write_run(tmp_path)
    path = tmp_path / offset.RECORD
    path.write_text(edit(path.read_text()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main() == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize(
    "log, message",
    [
        ("untrimmed_mv = 7.7\ntrimmed_mv = 1.3\ncode = 4\n", "prints coverage_mv 0 times"),
        ("untrimmed_mv = 7.7\ntrimmed_mv = 1.3\ncoverage_mv = 16.3\ncode = 4\ncode = 4\n", "prints code 2 times"),
        ("untrimmed_mv = 7.7\ntrimmed_mv = 1.3x\ncoverage_mv = 16.3\ncode = 4\n", "not a number"),
        ("untrimmed_mv = 7.7\ntrimmed_mv = 1.3\ncoverage_mv = 16.3\ncode = -4\n", "printed code = -4"),
    ],
)
def test_missing_garbled_or_inconsistent_figures_fail(tmp_path, monkeypatch, capsys, log, message):
    write_run(tmp_path)
    (tmp_path / offset.DECK_LOG).write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main() == 1
    assert message in capsys.readouterr().err


def test_missing_record_or_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main() == 1
    assert "not found" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_DIR")
    assert offset.main() == 1


# REAL BLOCK, SCHEMATIC AT TT, SAMPLE 1
def sample_run(folder, bench, where):
    return folder / "spec" / bench / where.replace(" ", "_").replace("=", "_")


@pytest.fixture(scope="module")
def block_runs(tmp_path_factory):
    """The offset bench on two mismatch samples, then the fixed-code bench at codes 0, +1 and sample 1's final code."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} not built (run make first)")
    folder = tmp_path_factory.mktemp("offset")
    # signoff takes 2 samples at least. Sample 1 is the point that the test compares.
    run_signoff([CONFIGURATION, "offset", "--schematic", "--corner", "tt", "--samples", "2", "-j", "2",
                 "--out", str(folder / "search")])
    search = sample_run(folder / "search", "offset", "tt sample 1")
    record = offset.read_record(search / offset.RECORD)
    codes = sorted({0, 1, final_code(record)})
    run_signoff([CODE_CONFIGURATION, "offset_code", "--schematic", "--corner", "tt", "--samples", "2", "-j", "2",
                 "--at", "code=" + ",".join(str(code) for code in codes), "--out", str(folder / "fixed")])
    fixed = {}
    for code in codes:
        log = sample_run(folder / "fixed", "offset_code", f"tt code={float(code)} sample 1") / "run.log"
        values = {}
        for line in log.read_text().splitlines():
            name, _, value = line.partition(" = ")
            if name.strip() in ("unit_ua", "offset_mv"):
                values[name.strip()] = float(value)
        assert sorted(values) == ["offset_mv", "unit_ua"], f"{log} printed {sorted(values)}"
        fixed[code] = values
    return record, fixed


def test_fixed_code_bench_keeps_the_offset_bench_circuit():
    fixture = set(CODE_DECK.read_text().splitlines())
    lines = [line for line in DECK.read_text().splitlines() if line[:1] in "VRCX" and not line.startswith("VD")]
    assert lines and all(line in fixture for line in lines), [line for line in lines if line not in fixture]


def test_search_agrees_with_a_run_at_its_final_code(block_runs):
    record, fixed = block_runs
    rows = record.set_index("role")
    lsb = fixed[0]["offset_mv"] - fixed[1]["offset_mv"]
    final = rows.loc["final"]
    assert final["window_mv"] == pytest.approx(fixed[final["code"]]["offset_mv"], abs=SECOND_RUN_TOLERANCE_LSB * lsb)
    assert rows.loc["untrimmed", "window_mv"] == pytest.approx(fixed[0]["offset_mv"], abs=SECOND_RUN_TOLERANCE_LSB * lsb)


def test_lsb_agrees_with_unit_current_times_load(block_runs):
    _, fixed = block_runs
    load_ohm = json.loads(SIZING.read_text())["corners"]["tt"]["rl_ohm"]
    hand_mv = fixed[1]["unit_ua"] * 1e-6 * load_ohm * 1e3
    lsb_mv = fixed[0]["offset_mv"] - fixed[1]["offset_mv"]
    assert hand_mv > 0
    assert lsb_mv == pytest.approx(hand_mv, rel=HAND_LSB_TOLERANCE)
