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


# LEAST GAIN
def write_gain_run(folder, gains=(9.1, 8.7, 9.4)):
    """A values.csv of the conversion bench's samples as signoff sim leaves it, and each sample's deck."""
    lines = ["row,where,value,unit,netlist", "conversion_gain,tt,9.36,dB,extracted"]
    for sample, value in enumerate(gains, 1):
        lines.append(f"gain_mismatch,tt sample {sample},{value},dB,extracted")
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for sample in range(1, len(gains) + 1):
        deck = folder / "spec" / "conversion" / f"tt_sample_{sample}" / "run.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(f"* run at tt\n.option seed={100 + sample} \n")


def check_with_gain(folder, *extra):
    return montecarlo.main([str(folder / "offset"), "--samples", str(SAMPLES), "--gain", str(folder / "conversion"),
                            "--gain-samples", str(SAMPLES)] + list(extra))


@pytest.mark.parametrize(
    "gains, named",
    [((8.7, 9.1, 9.4), "8.7 dB at tt sample 1 (seed 101)"), ((9.4, 9.1, 8.7), "8.7 dB at tt sample 3 (seed 103)")],
)
def test_least_gain_is_printed_with_its_sample(tmp_path, capsys, gains, named):
    (tmp_path / "offset").mkdir()
    write_run(tmp_path / "offset")
    write_gain_run(tmp_path / "conversion", gains)
    assert check_with_gain(tmp_path) == 0
    assert f"least gain_mismatch of 3 samples: {named}" in capsys.readouterr().out


def test_least_gain_under_the_stretch_row_does_not_fail(tmp_path, capsys):
    (tmp_path / "offset").mkdir()
    write_run(tmp_path / "offset")
    write_gain_run(tmp_path / "conversion", (9.1, 5.999, 9.4))
    assert check_with_gain(tmp_path) == 0
    assert "5.999 dB at tt sample 2" in capsys.readouterr().out


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda folder: (folder / "conversion" / "spec" / "values.csv").unlink(), "not found"),
        (lambda folder: write_gain_run(folder / "conversion", (9.1, 8.7)), "gain_mismatch has 2 values for 3 samples"),
        (lambda folder: write_gain_run(folder / "conversion", (9.1, "8.7dB", 9.4)), "not a number"),
    ],
)
def test_missing_or_garbled_gains_fail(tmp_path, capsys, change, message):
    (tmp_path / "offset").mkdir()
    write_run(tmp_path / "offset")
    write_gain_run(tmp_path / "conversion")
    change(tmp_path)
    assert check_with_gain(tmp_path) == 1
    assert message in capsys.readouterr().err


def test_gain_folder_without_its_count_fails(tmp_path, capsys):
    write_run(tmp_path)
    assert montecarlo.main([str(tmp_path), "--samples", str(SAMPLES), "--gain", str(tmp_path)]) == 1
    assert "go together" in capsys.readouterr().err


def test_configuration_without_the_gain_row_fails(tmp_path, capsys):
    (tmp_path / "offset").mkdir()
    write_run(tmp_path / "offset")
    write_gain_run(tmp_path / "conversion")
    configuration = tmp_path / "sbmixer.toml"
    configuration.write_text('include = "signoff/sbmixer.limits.toml"\n')
    assert check_with_gain(tmp_path, "--configuration", str(configuration)) == 1
    assert "no row gain_mismatch" in capsys.readouterr().err


def test_gain_row_comes_from_the_configuration():
    row = montecarlo.gain_row()
    assert row["gain_mismatch"]["min"] == 6 and row["gain_mismatch"]["figure"] == "conversion.gain_db"
