import math
import re

import numpy
import pytest

import conversion
from conftest import ROOT, row_value
from test_conversion import write_waveform
from tool import mixer, predict

CROSSING = ROOT / "signoff" / "crossing.toml"
DECK = ROOT / "benches" / "conversion.sp"

# The bounds for the whole model against a tt schematic run.
WHOLE_MODEL_DB = 0.5
WHOLE_MODEL_PCT = 5.0

SLOW_HOT = {
    "SIGNOFF_CORNER": "slow_hot",
    "SIGNOFF_PROCESS": "ss",
    "SIGNOFF_VDD": "1.2",
    "SIGNOFF_TEMP": "85",
    "SIGNOFF_RES": "bcs",
    "SIGNOFF_CAP": "wcs",
}
TT = {
    "SIGNOFF_CORNER": "tt",
    "SIGNOFF_PROCESS": "tt",
    "SIGNOFF_VDD": "1.2",
    "SIGNOFF_TEMP": "27",
    "SIGNOFF_RES": "typ",
    "SIGNOFF_CAP": "typ",
}


# CORNERS
def test_configuration_gives_the_specification_corners():
    corners = predict.read_corners()
    assert corners["slow_hot"] == predict.Corner("slow_hot", "ss", 85, 1.2, "bcs", "wcs")
    assert corners["fast_cold"] == predict.Corner("fast_cold", "ff", -20, 1.2, "wcs", "bcs")
    assert corners["tt"] == predict.Corner("tt", "tt", 27, 1.2, "typ", "typ")


def test_environment_names_its_corner():
    corners = predict.read_corners()
    assert predict.corner_from_environment(SLOW_HOT, corners).name == "slow_hot"
    assert predict.corner_from_environment(TT, corners).name == "tt"


def test_unknown_corner_fails():
    with pytest.raises(predict.PredictError, match="corner nokit_corner is not in the configuration"):
        predict.corner_from_environment(dict(SLOW_HOT, SIGNOFF_CORNER="nokit_corner"), predict.read_corners())


@pytest.mark.parametrize("key", sorted(SLOW_HOT))
def test_missing_variable_fails(key):
    environment = {name: value for name, value in SLOW_HOT.items() if name != key}
    with pytest.raises(predict.PredictError, match=f"{key} not set"):
        predict.corner_from_environment(environment, predict.read_corners())


@pytest.mark.parametrize(
    "key, value",
    [("SIGNOFF_PROCESS", "ff"), ("SIGNOFF_VDD", "1.1"), ("SIGNOFF_TEMP", "84"), ("SIGNOFF_RES", "wcs"), ("SIGNOFF_CAP", "typ")],
)
def test_corner_simulated_otherwise_fails(key, value):
    with pytest.raises(predict.PredictError, match="was simulated as"):
        predict.corner_from_environment(dict(SLOW_HOT, **{key: value}), predict.read_corners())


def test_garbled_temperature_fails():
    with pytest.raises(predict.PredictError, match="not a number"):
        predict.corner_from_environment(dict(SLOW_HOT, SIGNOFF_TEMP="85C"), predict.read_corners())


def test_garbled_or_missing_configuration_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(predict.PredictError, match="is not TOML"):
        predict.read_corners(path)
    with pytest.raises(predict.PredictError, match="not found"):
        predict.read_corners(tmp_path / "none.toml")
    path.write_text("[[corner]]\nname = 'tt'\nvdd = 1.2\ntemp = 27\n")
    with pytest.raises(predict.PredictError, match="lacks name, process"):
        predict.read_corners(path)


def test_corner_defined_twice_differently_fails(tmp_path):
    path = tmp_path / "twice.toml"
    path.write_text(f'include = "{CROSSING}"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(predict.PredictError, match="defined twice"):
        predict.read_corners(path)


def test_drive_matches_the_conversion_bench():
    drive = predict.Drive()
    deck = DECK.read_text()
    assert re.search(rf"^VLOP lop_source 0 dc 0\.6 sin\(0\.6 {drive.lo_emf:g} {drive.lo_hz / 1e9:g}G\)$", deck, re.M)
    assert re.search(rf"^RLOP lop_source lop {drive.lo_source_ohm:g}$", deck, re.M)
    assert re.search(rf"^CIFP ifp 0 {drive.next_stage_f * 1e12:g}p$", deck, re.M)
    assert re.search(rf"sin\(0 .* {drive.rf_hz / 1e9:g}G\)$", deck, re.M)
    assert (drive.rf_hz, drive.lo_hz) == (conversion.RF_HZ, conversion.LO_HZ)


# MODEL FUNCTIONS
def test_switching_factor_is_one_for_a_hard_switch_and_continuous_at_the_edge():
    assert mixer.switching_factor(1e-6) == pytest.approx(1.0, abs=1e-9)
    assert mixer.switching_factor(1.0) == pytest.approx(math.pi / 4)
    assert mixer.switching_factor(1.0 - 1e-9) == pytest.approx(mixer.switching_factor(1.0 + 1e-9), rel=1e-6)
    assert mixer.switching_factor(0.5) > mixer.switching_factor(0.6)


def test_sampled_steering_of_a_square_wave_gives_one():
    square = numpy.sign(numpy.sin(mixer.phases(64)))
    assert mixer.steering_factor(square) == pytest.approx(1.0, rel=2e-3)
    assert mixer.steering_factor(-square) == pytest.approx(1.0, rel=2e-3)


def test_sampled_clipped_line_matches_the_closed_form():
    x = 0.45
    steering = numpy.clip(numpy.sin(mixer.phases(4096)) / x, -1, 1)
    assert mixer.steering_factor(steering) == pytest.approx(mixer.switching_factor(x), rel=1e-4)


def test_pair_split_without_drain_feedback_is_the_plain_split():
    g_pair, steering = mixer.pair_split(30e-3, 10e-3, 2e-3, 1e-3, 0.0)
    assert g_pair == pytest.approx(40e-3)
    assert steering == pytest.approx(0.5)
    g_swapped, steering_swapped = mixer.pair_split(10e-3, 30e-3, 1e-3, 2e-3, 0.0)
    assert g_swapped == pytest.approx(40e-3)
    assert steering_swapped == pytest.approx(-0.5)


def test_pair_split_with_drain_feedback_against_hand_calculation():
    # Balanced switches with 4 mS of gds each into 250 ohm: the drains swing 250 * i, which 8 mS feeds back.
    g_pair, steering = mixer.pair_split(20e-3, 20e-3, 4e-3, 4e-3, 250.0)
    assert g_pair == pytest.approx(40e-3 / 2)
    assert steering == pytest.approx(0.0)


def test_output_conductance_is_the_same_in_both_orders():
    forward = mixer.output_conductance(30e-3, 10e-3, 3e-3, 1e-3, 0.2e-3)
    backward = mixer.output_conductance(10e-3, 30e-3, 1e-3, 3e-3, 0.2e-3)
    assert forward == pytest.approx(backward)
    # Hand calculation: (4 mS - 20 mS * 2 mS / 40.2 mS) / 2.
    assert forward == pytest.approx((4e-3 - 20e-3 * 2e-3 / 40.2e-3) / 2)
    # One switch off leaves nothing across the pair.
    assert mixer.output_conductance(30e-3, 0.0, 3e-3, 0.0, 0.0) == pytest.approx(0.0, abs=1e-12)


def test_tail_share_against_hand_calculation():
    assert mixer.tail_share(40e-3, 0.0, 0.0, 2.41e9) == pytest.approx(1.0)
    # 146.8 fF at 2.41 GHz is 2.223 mS, against 40 mS of source and 1 mS of gds.
    share = mixer.tail_share(40e-3, 1e-3, 146.8e-15, 2.41e9)
    assert abs(share) == pytest.approx(40 / math.hypot(41, 2.2229), rel=1e-4)


def test_if_load_against_hand_calculation():
    # At 1 Hz the capacitors are open, so each side is RL.
    z_side, second = mixer.if_load(461.4, 2e-12, 2000.0, 1e-12, 0.0, 1.0)
    assert abs(z_side) == pytest.approx(461.4, rel=1e-6)
    assert abs(second) == pytest.approx(1.0, rel=1e-6)
    # At the second pole's own corner R2 and C2 divide by the square root of two.
    corner = 1 / (2 * math.pi * 2000.0 * 1e-12)
    assert abs(mixer.if_load(461.4, 0.0, 2000.0, 1e-12, 0.0, corner)[1]) == pytest.approx(1 / math.sqrt(2))
    # An output conductance of 1 / RL halves the load.
    assert abs(mixer.if_load(461.4, 0.0, 1e9, 1e-18, 1 / 461.4, 1.0)[0]) == pytest.approx(461.4 / 2, rel=1e-6)


def test_coupling_dividers_against_hand_calculation():
    # 1 pF against 1 pF halves the voltage.
    y_load = 2j * math.pi * 1e9 * 1e-12
    assert abs(mixer.divider(1e-12, y_load, 1e9)) == pytest.approx(0.5)
    # The source resistance equals the reactance of both capacitors in series, so the load takes -j / (2 - 2j).
    reactance = 1 / (2 * math.pi * 1e9 * 0.5e-12)
    assert abs(mixer.source_divider(reactance, 1e-12, y_load, 1e9)) == pytest.approx(1 / (2 * math.sqrt(2)))


def test_square_law_conversion_against_hand_calculation():
    # gm 2 mS at 0.2 V of overdrive is C2 = 5 mA/V^2, and 50 mV of LO gives 0.25 mA per volt of RF.
    assert mixer.square_law_conversion(2e-3, 0.2, 0.05) == pytest.approx(0.25e-3)


def test_supply_current_sums_and_refuses_a_negative_or_empty_branch():
    assert mixer.supply_current({"M1": 1.2e-3, "MP2": 21e-6}) == pytest.approx(1.221e-3)
    with pytest.raises(mixer.ModelError, match="draws"):
        mixer.supply_current({"M1": 1.2e-3, "MP2": -1e-9})
    with pytest.raises(mixer.ModelError, match="no branch"):
        mixer.supply_current({})


@pytest.mark.parametrize("value", [0.0, -1e-3, math.nan, math.inf])
def test_model_refuses_a_quantity_that_is_not_positive(value):
    with pytest.raises(mixer.ModelError, match="must be positive"):
        mixer.square_law_conversion(value, 0.2, 0.05)


def test_too_few_phases_fail():
    with pytest.raises(mixer.ModelError, match="too few"):
        mixer.phases(4)


def test_replica_source_above_the_tables_fails(monkeypatch):
    # MP4 leaves saturation as RT grows, so only twenty times RT lifts MR's source past 0.7 V.
    resistance = predict.Devices.resistance
    monkeypatch.setattr(
        predict.Devices, "resistance", lambda self, name: resistance(self, name) * (20 if name == "RT" else 1)
    )
    sizing = predict.load_sizing(predict.SIZING)
    with pytest.raises(predict.PredictError, match="LO replica's source sits at"):
        predict.predict(sizing, predict.read_corners()["tt"])


# POST SCRIPT
def deck_log(folder, supply="1.3301650000e+00"):
    path = folder / conversion.DECK_LOG
    path.write_text(
        "supply_a            =  -1.330165e-03 from=  2.000000e-07 to=  3.000000e-07\n"
        f"supply_ma = {supply}\n"
        "No. of Data Rows : 60001\n"
    )
    return path


def test_supply_is_read_from_the_deck_log(tmp_path):
    assert conversion.read_supply(deck_log(tmp_path)) == pytest.approx(1.330165)


@pytest.mark.parametrize("supply, message", [("1.33e+00mA?", "not a number"), ("-1.33e+00", "not a positive current")])
def test_garbled_supply_fails(tmp_path, supply, message):
    with pytest.raises(conversion.MeasurementError, match=re.escape(message)):
        conversion.read_supply(deck_log(tmp_path, supply))


def test_missing_or_repeated_supply_fails(tmp_path):
    with pytest.raises(conversion.MeasurementError, match="not found"):
        conversion.read_supply(tmp_path / conversion.DECK_LOG)
    path = deck_log(tmp_path)
    path.write_text(path.read_text() + "supply_ma = 1.2\n")
    with pytest.raises(conversion.MeasurementError, match="2 times"):
        conversion.read_supply(path)
    path.write_text("supply_a = -1.3e-03\n")
    with pytest.raises(conversion.MeasurementError, match="0 times"):
        conversion.read_supply(path)


def test_errors_of_both_signs_have_the_same_magnitude():
    high = conversion.prediction_errors({"gain_db": 10.2, "supply_ma": 1.1}, 10.0, 1.0)
    low = conversion.prediction_errors({"gain_db": 9.8, "supply_ma": 0.9}, 10.0, 1.0)
    assert high == pytest.approx((0.2, 10.0))
    assert low == pytest.approx((-0.2, -10.0))


def post_folder(tmp_path, monkeypatch, environment):
    write_waveform(tmp_path / "conversion.txt")
    deck_log(tmp_path)
    for key in SLOW_HOT:
        monkeypatch.delenv(key, raising=False)
    for key, value in environment.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def printed_figure(text, name):
    values = re.findall(rf"^{name} = (\S+)$", text, re.M)
    assert len(values) == 1, f"{name} printed {len(values)} times in:\n{text}"
    return float(values[0])


def test_post_script_prints_both_magnitudes_and_the_signed_errors(tmp_path, monkeypatch, capsys):
    post_folder(tmp_path, monkeypatch, TT)
    assert conversion.main() == 0
    printed = capsys.readouterr().out
    predicted = predict.predict(predict.load_sizing(predict.SIZING), predict.read_corners()["tt"])
    gain = printed_figure(printed, "gain_db")
    assert printed_figure(printed, "gain_error_db") == pytest.approx(abs(predicted["gain_db"] - gain), abs=2e-4)
    current = abs(predicted["supply_ma"] - 1.330165) / 1.330165 * 100
    assert printed_figure(printed, "current_error_pct") == pytest.approx(current, abs=2e-3)
    assert "signed errors, predicted less simulated: gain -" in printed


def test_post_script_fails_on_an_unknown_corner(tmp_path, monkeypatch, capsys):
    post_folder(tmp_path, monkeypatch, dict(TT, SIGNOFF_CORNER="nokit_corner"))
    assert conversion.main() == 1
    captured = capsys.readouterr()
    assert "gain_error_db" not in captured.out
    assert "corner nokit_corner is not in the configuration" in captured.err


def test_post_script_fails_without_the_corner(tmp_path, monkeypatch, capsys):
    post_folder(tmp_path, monkeypatch, {key: value for key, value in TT.items() if key != "SIGNOFF_RES"})
    assert conversion.main() == 1
    assert "SIGNOFF_RES not set" in capsys.readouterr().err


# WHOLE MODEL
def test_whole_model_against_the_tt_schematic(conversion_runs):
    assert row_value(conversion_runs["bench"], "gain_prediction") <= WHOLE_MODEL_DB
    assert row_value(conversion_runs["bench"], "current_prediction") <= WHOLE_MODEL_PCT
