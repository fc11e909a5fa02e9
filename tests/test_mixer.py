import math
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from test_gmid import TABLES, run_deck
from tool import gmid, mixer, predict

# SQUARE-LAW BENCH
LONG_UM = 5.0
SQUARE_LAW_DRAIN = 0.6
SQUARE_LAW_BIASES = (0.55, 0.70)
SQUARE_LAW_RF = 0.005
SQUARE_LAW_LO = 0.05

# PAIR BENCH
# M2 and M3 of the hand sizing, four pieces each.
SWITCH = {"model": "sg13_lv_nmos", "w_um": 10.0, "l_um": 0.13, "ng": 5, "count": 4}
TAIL_CURRENT = 1.13e-3
RF_CURRENT = 20e-6
RF_HZ = 2.41e9
LO_HZ = 2.40e9
IF_HZ = RF_HZ - LO_HZ
GATE_BIAS = 0.91
DRAIN_BIAS = 0.92
HARD_LO = 0.5
SOFT_LOS = (0.05, 0.15)


# DECKS
def tone(probe, frequency, start, stop, step):
    """Control lines that run the transient and print if_current, the amplitude of one tone of probe.

    The window from start to stop holds whole periods of every tone, so the sum is unwindowed. It drops the last
    sample, which repeats the first one period later.
    """
    return f"""tran {step} {stop} {start} {step}
linearize
let samples = length(time) - 1
let whole = {probe}
let signal = whole[0, samples - 1]
let phase = 2 * pi * {frequency} * time[0, samples - 1]
let if_current = 2 * sqrt(mean(signal * cos(phase)) ^ 2 + mean(signal * sin(phase)) ^ 2)
print if_current"""


def control(osdi, lines):
    modules = "\n".join(f"pre_osdi {module}" for module in osdi)
    return f""".control
{modules}
set num_threads=1
{lines}
.endc
.end
"""


def square_law_deck(kit, vgs):
    # The sines carry the bias as their offset, because the transient starts from their value at zero time.
    models, osdi = kit
    return f"""* one long NMOS with RF and LO summed on its gate
.lib {models} mos_tt
.temp 27
VRF middle 0 dc {vgs} sin({vgs} {SQUARE_LAW_RF} 11meg)
VLO gate middle dc 0 sin(0 {SQUARE_LAW_LO} 10meg)
VD drain 0 dc {SQUARE_LAW_DRAIN}
X1 drain gate 0 0 sg13_lv_nmos w={gmid.WIDTH_UM}u l={LONG_UM}u ng={gmid.FINGERS}
""" + control(osdi, tone("i(VD)", 1e6, 1e-6, 2e-6, 0.5e-9))


def pair_deck(kit, lo_side, model=SWITCH["model"]):
    models, osdi = kit
    pieces = "\n".join(
        f"X{side}{index} drain{side} gate{side} tail 0 {model} w={SWITCH['w_um']}u l={SWITCH['l_um']}u ng={SWITCH['ng']}"
        for side in ("p", "n")
        for index in range(SWITCH["count"])
    )
    return f"""* switching pair on an ideal tail with an RF current
.lib {models} mos_tt
.temp 27
ITAIL tail 0 dc {TAIL_CURRENT} sin({TAIL_CURRENT} {RF_CURRENT} {RF_HZ})
VLOP gatep 0 dc {GATE_BIAS} sin({GATE_BIAS} {lo_side} {LO_HZ})
VLON gaten 0 dc {GATE_BIAS} sin({GATE_BIAS} {-lo_side} {LO_HZ})
VDP drainp 0 dc {DRAIN_BIAS}
VDN drainn 0 dc {DRAIN_BIAS}
{pieces}
""" + control(osdi, tone("i(VDP) - i(VDN)", IF_HZ, 100e-9, 200e-9, 5e-12))


def known_tones_deck():
    return """* 1 mV at the IF among larger tones
VA a 0 dc 0.5 sin(0.5 0.25 2.4g)
VB b a dc 0 sin(0 1m 10meg)
VC c b dc 0 sin(0 2m 20meg)
R1 c 0 1k
""" + control([], tone("v(c)", IF_HZ, 100e-9, 200e-9, 5e-12))


def measure(folder, name, deck):
    # run_deck gives values per um of the table device, so the whole current is scaled back.
    return run_deck(folder, name, deck, ("if_current",))["if_current"] * gmid.WIDTH_UM


# SIMULATIONS
@pytest.fixture(scope="module")
def kit():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return gmid.kit_files(gmid.KIT)


@pytest.fixture(scope="module")
def simulated(kit, tmp_path_factory):
    """IF amplitude of every bench, in A (V for the known tones), from runs in parallel."""
    folder = tmp_path_factory.mktemp("mixer")
    decks = {("pair", lo_side): pair_deck(kit, lo_side) for lo_side in (HARD_LO,) + SOFT_LOS}
    decks.update({("square", vgs): square_law_deck(kit, vgs) for vgs in SQUARE_LAW_BIASES})
    decks[("known", 0)] = known_tones_deck()
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {key: pool.submit(measure, folder, f"{key[0]}_{key[1]}", deck) for key, deck in decks.items()}
        return {key: future.result() for key, future in futures.items()}


@pytest.fixture(scope="module")
def table():
    if not (TABLES / "built").is_file():
        pytest.fail(f"{TABLES} not built (run make tables first)")
    return gmid.load("sg13_lv_nmos", "tt", 27, folder=TABLES)


class IdealTail:
    """A constant current as the pair's tail."""

    def current(self, t):
        return TAIL_CURRENT

    def gm(self, t):
        return 0.0

    def gds(self, t):
        return 0.0

    def capacitance(self, t):
        return 0.0


@pytest.fixture(scope="module")
def devices(table):
    sizing = {"devices": {"M2": SWITCH, "M3": SWITCH}}
    return predict.Devices(sizing, predict.Corner("tt", "tt", 27, 1.2), TABLES, None)


def error(predicted, simulated):
    return predicted / simulated - 1


# MEASUREMENT
def test_tone_measurement_reads_a_known_tone(simulated):
    assert simulated[("known", 0)] == pytest.approx(1e-3, rel=1e-4)


def test_deck_that_ngspice_rejects_fails(kit, tmp_path):
    with pytest.raises(AssertionError, match="printed \\[\\]"):
        measure(tmp_path, "rejected", pair_deck(kit, HARD_LO, model="sg13_no_such_device"))


# SQUARE-LAW MIXER
def square_law_figures(table, vgs):
    point = table.point(LONG_UM, vgs, SQUARE_LAW_DRAIN)
    gm = point["gm_id"] * point["id_per_um"] * gmid.WIDTH_UM
    return gm, point


@pytest.mark.parametrize("vgs", SQUARE_LAW_BIASES)
def test_square_law_conversion_against_ngspice(simulated, table, vgs):
    """The square law of the 5 um device holds only in a band, -4.3 % at 0.55 V and +6.8 % at 0.70 V."""
    gm, point = square_law_figures(table, vgs)
    predicted = mixer.square_law_conversion(gm, point["overdrive"], SQUARE_LAW_LO) * SQUARE_LAW_RF
    assert abs(error(predicted, simulated[("square", vgs)])) < 0.10


def test_square_law_with_vdss_misses(simulated, table):
    # vdss standing in for the overdrive is 2.4 dB high at 0.70 V.
    gm, point = square_law_figures(table, 0.70)
    predicted = mixer.square_law_conversion(gm, point["vdss"], SQUARE_LAW_LO) * SQUARE_LAW_RF
    assert abs(error(predicted, simulated[("square", 0.70)])) > 0.10


# HARD-SWITCHED PAIR
def test_hard_switched_pair_puts_two_over_pi_into_the_sideband(simulated):
    """At 0.5 V per side the simulated pair is still 1.9 % short of 2/pi."""
    assert abs(error(mixer.SIDEBAND, simulated[("pair", HARD_LO)] / RF_CURRENT)) < 0.05


def test_full_fundamental_in_the_sideband_would_miss(simulated):
    assert abs(error(4 / math.pi, simulated[("pair", HARD_LO)] / RF_CURRENT)) > 0.05


# FINITE LO
@pytest.mark.parametrize("lo_side", SOFT_LOS)
def test_pair_under_lo_against_ngspice(simulated, devices, lo_side):
    pair = predict.pair_under_lo(devices, IdealTail(), GATE_BIAS, lo_side, DRAIN_BIAS, RF_HZ)
    factor = mixer.steering_factor(pair["steering"]) * mixer.steered_share(pair["share"], pair["steering"])
    measured = simulated[("pair", lo_side)] / (mixer.SIDEBAND * RF_CURRENT)
    assert abs(error(factor, measured)) < 0.10


def test_closed_form_beyond_the_crossing_width_against_ngspice(simulated, devices):
    lo_side = min(SOFT_LOS)
    tail = predict.tail_node(devices, IdealTail(), GATE_BIAS, GATE_BIAS, DRAIN_BIAS)
    crossing = mixer.crossing_width(predict.steering_slope(devices, GATE_BIAS, DRAIN_BIAS, tail))
    x = crossing / (2 * lo_side)
    assert x > 1
    measured = simulated[("pair", lo_side)] / (mixer.SIDEBAND * RF_CURRENT)
    assert abs(error(mixer.switching_factor(x), measured)) < 0.10
