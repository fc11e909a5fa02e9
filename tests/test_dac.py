import json
import math

import pytest

from conftest import ROOT
from tool import mismatch, predict, sizer

LIMITS = ROOT / "signoff" / "sbmixer.limits.toml"
TARGETS = ROOT / "tool" / "targets.toml"
HAND_SIZING = ROOT / "tests" / "cases" / "hand_sizing.json"

KIT = mismatch.Mismatch(nmos_vt_v=3.9e-3, nmos_beta=0.005, pmos_vt_v=2.2e-3, pmos_beta=0.0033, rppd=0.015)


# KIT COEFFICIENTS
TRANSISTORS = """* mismatch
.param sg13g2_lv_nmos_delvto_mm  = 0.0041
.param sg13g2_lv_nmos_factuo_mm  = 0.006
.param sg13g2_lv_pmos_delvto_mm  = 0.0023
.param sg13g2_lv_pmos_factuo_mm  = 0.0034
"""
RESISTORS = """.model res_rsil r3_cmc
+smm_rsh=0.8
.model res_rppd r3_cmc
+rsh=rsh_rppd
+smm_rsh=2.0 ; relative standard deviation for rsh [%]
.model res_rhigh r3_cmc
+smm_rsh=3.0
"""


def kit_folder(tmp_path, transistors=TRANSISTORS, resistors=RESISTORS):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    if transistors is not None:
        (models / "sg13g2_moslv_mismatch.lib").write_text(transistors)
    if resistors is not None:
        (models / "resistors_mod_mismatch.lib").write_text(resistors)
    return tmp_path


def test_coefficients_are_read_from_the_kit_files(tmp_path):
    found = mismatch.load(pdk_root=kit_folder(tmp_path))
    assert found == mismatch.Mismatch(nmos_vt_v=0.0041, nmos_beta=0.006, pmos_vt_v=0.0023, pmos_beta=0.0034, rppd=0.02)


def test_installed_kit_gives_the_coefficients_of_its_cards():
    found = mismatch.load()
    assert found.nmos_vt_v == pytest.approx(3.9e-3) and found.rppd == pytest.approx(0.015)


@pytest.mark.parametrize("transistors, resistors, message", [
    (None, RESISTORS, "not found"),
    (TRANSISTORS, None, "not found"),
    (TRANSISTORS.replace("0.0041", "0.00x1"), RESISTORS, "not a number"),
    (TRANSISTORS + ".param sg13g2_lv_nmos_delvto_mm = 0.005\n", RESISTORS, "found 2"),
    (TRANSISTORS.replace(".param sg13g2_lv_pmos_factuo_mm  = 0.0034\n", ""), RESISTORS, "found 0"),
    (TRANSISTORS, RESISTORS.replace(".model res_rppd", ".model res_other"), "no model res_rppd"),
], ids=["transistor file missing", "resistor file missing", "garbled", "twice", "absent", "no rppd card"])
def test_bad_kit_files_fail(tmp_path, transistors, resistors, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.load(pdk_root=kit_folder(tmp_path, transistors, resistors))


def test_another_kit_fails():
    with pytest.raises(mismatch.MismatchError, match="nokit"):
        mismatch.load(kit="nokit")


def test_sigmas_against_hand_calculation():
    # 3.9 mV um over the root of 24 um by 0.13 um is 2.208 mV, and 1.5 % um over the root of 2 um by 3.55 um 0.563 %.
    assert KIT.vt_sigma("sg13_lv_nmos", 6.0, 0.13, 4) == pytest.approx(2.208e-3, rel=1e-3)
    assert KIT.resistor_sigma(2.0, 3.55) == pytest.approx(5.630e-3, rel=1e-3)
    assert KIT.beta_sigma("sg13_lv_pmos", 4.0, 1.0) == pytest.approx(0.00165)
    with pytest.raises(mismatch.MismatchError, match="rppd"):
        KIT.vt_sigma("rppd", 1.0, 1.0)


# DAC FIGURES
class Found:
    def __init__(self, devices):
        self.devices = devices

    def entry(self, name):
        return self.devices[name]


UNIT = {"model": "sg13_lv_nmos", "w_um": 2.0, "l_um": 2.0, "ng": 1, "count": 1}


def test_dac_figures_against_hand_calculation():
    trim = {"unit": 3.7e-6, "unit_gm": 3.7e-5, "units": 15}
    figures = sizer.dac_figures(Found({"MD0": UNIT}), trim, 494.0, KIT)
    # LSB: 3.7 uA by 494 ohm is 1.8278 mV. The unit's VT sigma is 3.9 mV over 2 um, 1.95 mV, which at a gm/ID of 10
    # is 1.95 % of its current, and with 0.25 % from its current factor 1.966 %. The carry from 7 to 8 at three
    # sigma is 3 root(15) 1.966 % of an LSB, 0.4175 mV.
    assert figures["lsb_mv"] == pytest.approx(1.8278, rel=1e-4)
    assert figures["unit_sigma"] == pytest.approx(0.019660, rel=1e-3)
    assert figures["dnl_mv"] == pytest.approx(0.4175, rel=1e-3)
    assert figures["step_mv"] == pytest.approx(1.8278 / 2 + 0.4175, rel=1e-3)


class Operation:
    def __init__(self, current, rl, lo_side, devices):
        self.pair = {"current": [current, current]}
        self.rl = rl
        self.lo_side = lo_side
        self.devices = Found(devices)


def test_offset_sigma_against_hand_calculation():
    devices = {"RLP": {"model": "rppd", "w_um": 2.0, "l_um": 3.55},
               "M2": {"model": "sg13_lv_nmos", "w_um": 6.0, "l_um": 0.13, "ng": 3, "count": 4}}
    sigma = sizer.offset_sigma(Operation(1.1e-3, 494.0, 0.28, devices), KIT)
    # Loads: 0.55 mA by 494 ohm is 0.2717 V, by root 2 times 0.563 % is 2.163 mV. Switches: the VT difference has a
    # sigma of root 2 times 2.208 mV, 3.1225 mV, and moves 2 by 1.1 mA by 494 ohm over pi by 0.56 V of it, 1.929 mV.
    assert sigma == pytest.approx(math.hypot(2.163e-3, 1.929e-3), rel=2e-3)
    # The switches' part falls with the LO amplitude, the loads' part does not.
    larger = sizer.offset_sigma(Operation(1.1e-3, 494.0, 0.56, devices), KIT)
    assert larger == pytest.approx(math.hypot(2.163e-3, 1.929e-3 / 2), rel=2e-3)


# DAC CHOICE
@pytest.fixture(scope="module")
def context():
    specification = sizer.read_specification(LIMITS)
    targets, choices, search = sizer.read_targets(TARGETS, specification)
    return sizer.Context(specification, targets, choices, search, sizer.gmid.TABLES, sizer.passives.load(),
                         kit_mismatch=mismatch.load())


def dac_at(devices, context, length, diode_units):
    """The LSB and the step of a DAC at every corner."""
    trial = dict(devices, **sizer.dac_devices(length, diode_units))
    figures = {}
    for corner in context.specification.corners:
        found = predict.Devices({"devices": trial}, corner, context.tables, context.parts)
        bias = sizer.reference_point(trial, corner, context)
        trim = predict.dac(found, corner.vdd, bias["pmos_gate"], corner.vdd - sizer.DROP)
        figures[corner.name] = sizer.dac_figures(found, trim, found.resistance("RLP"), context.kit_mismatch)
    return figures


def kept(figures, context):
    return all(f["lsb_mv"] <= sizer.bound(context, "trim_lsb_mv") and f["step_mv"] <= sizer.bound(context, "trim_step_mv")
               for f in figures.values())


def test_dac_choice_is_the_largest_lsb_within_the_bounds(context):
    devices = json.loads(HAND_SIZING.read_text())["devices"]
    dac = sizer.search_dac(devices, context)
    length, diode_units = dac["MD0"]["l_um"], dac["MDB"]["count"]
    assert kept(dac_at(devices, context, length, diode_units), context)
    # One diode unit fewer raises the LSB past a bound at every unit length.
    for other in context.search["dac_unit_lengths_um"]:
        assert not kept(dac_at(devices, context, float(other), diode_units - 1), context)
    # A shorter unit at the same diode breaks the step.
    for other in context.search["dac_unit_lengths_um"]:
        if other < length:
            assert not kept(dac_at(devices, context, float(other), diode_units), context)


def test_dac_has_fifteen_units_and_mirrors_its_diode(context):
    sizing = json.loads(HAND_SIZING.read_text())
    corner = context.typical
    found = predict.Devices(sizing, corner, context.tables, context.parts)
    bias = sizer.reference_point(sizing["devices"], corner, context)
    trim = predict.dac(found, corner.vdd, bias["pmos_gate"], corner.vdd - sizer.DROP)
    assert trim["units"] == 15
    assert trim["full_scale"] == pytest.approx(15 * trim["unit"])
    # Each unit carries the diode's current over its unit count, within the units' higher drain voltage.
    diode_units = sizing["devices"]["MDB"]["count"]
    assert trim["unit"] == pytest.approx(trim["bias"] / diode_units, rel=0.05)
    # MP5 is MP1's copy, so it carries about the reference current.
    assert trim["bias"] == pytest.approx(bias["reference"], rel=0.1)


def test_dac_beyond_every_bound_fails(tmp_path, context):
    devices = json.loads(HAND_SIZING.read_text())["devices"]
    tight = sizer.Context(context.specification,
                          [sizer.Target(t.name, t.figure, t.sense, 0.1 if t.name == "trim_step_mv" else t.bound, t.reason)
                           for t in context.targets],
                          context.choices, context.search, context.tables, context.parts, kit_mismatch=context.kit_mismatch)
    with pytest.raises(sizer.SizerError, match="no DAC unit length and diode"):
        sizer.search_dac(devices, tight)
