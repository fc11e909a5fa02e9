import pytest

from tool import montecarlo

SAMPLES = 3


def write_run(folder, trimmed=(0.4, 1.1, 0.9), coverage=(12.0, 3.5, 8.0), extra=""):
    """A values.csv as signoff sim leaves it, and each sample's deck with its seed."""
    lines = ["row,where,value,unit,netlist"]
    for sample, value in enumerate(trimmed, 1):
        lines.append(f"trimmed_offset,tt sample {sample},{value},mV,schematic")
    for sample, value in enumerate(coverage, 1):
        lines.append(f"trim_coverage,tt sample {sample},{value},mV,schematic")
        lines.append(f"untrimmed_offset_sigma,tt sample {sample},{-3.0 + sample},mV,schematic")
    (folder / "spec").mkdir(exist_ok=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n" + extra)
    for sample in range(1, SAMPLES + 1):
        deck = folder / "spec" / "offset" / f"tt_sample_{sample}" / "run.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(f"* run at tt\n.option seed={100 + sample} \n")


def test_binding_rows_come_from_the_limits_file():
    rows = montecarlo.binding_rows()
    assert sorted(rows) == ["trim_coverage", "trimmed_offset"]
    assert rows["trimmed_offset"]["max"] == 2 and rows["trim_coverage"]["min"] == 0


def test_samples_inside_both_limits_pass(tmp_path, capsys):
    write_run(tmp_path, trimmed=(0.4, 1.999, 0.9), coverage=(12.0, 0.001, 8.0))
    assert montecarlo.main([str(tmp_path), "--samples", str(SAMPLES)]) == 0
    assert "all 3 samples hold" in capsys.readouterr().out


@pytest.mark.parametrize(
    "trimmed, coverage, named",
    [
        ((0.4, 2.001, 0.9), (12.0, 3.5, 8.0), "tt sample 2 (seed 102): trimmed_offset = 2.001 mV, above 2"),
        ((0.4, 1.1, 0.9), (12.0, 3.5, -0.001), "tt sample 3 (seed 103): trim_coverage = -0.001 mV, below 0"),
    ],
)
def test_sample_just_past_a_limit_fails_and_is_named(tmp_path, capsys, trimmed, coverage, named):
    write_run(tmp_path, trimmed=trimmed, coverage=coverage)
    assert montecarlo.main([str(tmp_path), "--samples", str(SAMPLES)]) == 1
    captured = capsys.readouterr()
    assert named in captured.out.splitlines()
    assert "1 of 3 samples miss" in captured.err


def test_every_missing_sample_is_named(tmp_path, capsys):
    write_run(tmp_path, trimmed=(2.5, 1.1, 3.0), coverage=(-1.0, 3.5, 8.0))
    assert montecarlo.main([str(tmp_path), "--samples", str(SAMPLES)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" (")[0] for line in lines] == ["tt sample 1", "tt sample 1", "tt sample 3"]


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda folder: (folder / "spec" / "values.csv").unlink(), "not found"),
        (lambda folder: (folder / "spec" / "values.csv").write_text(""), "not a table"),
        (lambda folder: (folder / "spec" / "values.csv").write_text("a,b\n1,2\n"), "no column"),
        (lambda folder: write_run(folder, trimmed=(0.4, "1.1x", 0.9)), "not a number"),
        (lambda folder: write_run(folder, trimmed=(0.4, 1.1)), "trimmed_offset has 2 values for 3 samples, none for samples 3"),
        (lambda folder: write_run(folder, extra="trim_coverage,tt sample 2,3.5,mV,schematic\n"), "trim_coverage has 4 values"),
        (lambda folder: write_run(folder, extra="trim_coverage,slow_hot,3.5,mV,schematic\n"), "not a tt sample"),
        (lambda folder: write_run(folder, trimmed=(0.4, "inf", 0.9)), "not finite"),
    ],
)
def test_missing_or_garbled_values_fail(tmp_path, capsys, change, message):
    write_run(tmp_path)
    change(tmp_path)
    assert montecarlo.main([str(tmp_path), "--samples", str(SAMPLES)]) == 1
    assert message in capsys.readouterr().err


def test_limits_without_binding_rows_fail(tmp_path, capsys):
    write_run(tmp_path)
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\nkit = "nokit"\n[[spec]]\nname = "gain"\nfigure = "conversion.gain_db"\nmin = 6\n')
    assert montecarlo.main([str(tmp_path), "--samples", str(SAMPLES), "--limits", str(limits)]) == 1
    assert "no binding row" in capsys.readouterr().err
