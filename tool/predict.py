import argparse
import functools
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from tool import gmid, mixer, passives
from tool.sizing import SizingError, load_sizing

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing.json"

# The crossing configuration includes the sign-off configuration, and with it the specification's corners.
CONFIGURATION = ROOT / "signoff" / "crossing.toml"

# Signoff sets res and cap to typ for a corner that names neither.
TYPICAL = "typ"

PHASES = 64


class PredictError(Exception):
    pass


# Every error that a prediction can end in.
ERRORS = (PredictError, SizingError, gmid.GmidError, passives.PassivesError, mixer.ModelError)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    vdd: float
    res: str = TYPICAL
    cap: str = TYPICAL


@dataclass(frozen=True)
class Drive:
    """The conversion bench's tones and loads (benches note, Conversion)."""

    rf_hz: float = 2.41e9
    lo_hz: float = 2.40e9
    lo_emf: float = 0.3
    lo_source_ohm: float = 50.0
    next_stage_f: float = 0.5e-12


# CORNERS
def read_corners(path=CONFIGURATION, seen=None):
    """Every [[corner]] of a configuration and the files it includes, by name."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise PredictError(f"{path} is included twice")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise PredictError(f"configuration {path} not found")
    except tomllib.TOMLDecodeError as error:
        raise PredictError(f"configuration {path} is not TOML: {error}")
    corners = {}
    include = data.get("include")
    if include is not None:
        corners.update(read_corners(ROOT / include if not Path(include).is_absolute() else include, seen))
    for entry in data.get("corner", []):
        try:
            corner = Corner(
                name=str(entry["name"]),
                process=str(entry["process"]),
                temperature=float(entry["temp"]),
                vdd=float(entry["vdd"]),
                res=str(entry.get("res", TYPICAL)),
                cap=str(entry.get("cap", TYPICAL)),
            )
        except (KeyError, TypeError, ValueError) as error:
            raise PredictError(f"{path}: a corner lacks name, process, temp or vdd ({error})")
        if corner.name in corners and corners[corner.name] != corner:
            raise PredictError(f"{path}: corner {corner.name} is defined twice with different values")
        corners[corner.name] = corner
    return corners


def corner_from_environment(environment, corners):
    """The configuration's corner named by SIGNOFF_CORNER, checked against what signoff says it simulated."""
    keys = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RES", "SIGNOFF_CAP")
    missing = [key for key in keys if not environment.get(key)]
    if missing:
        raise PredictError(f"{', '.join(missing)} not set")
    name = environment["SIGNOFF_CORNER"]
    if name not in corners:
        raise PredictError(f"corner {name} is not in the configuration (has {', '.join(sorted(corners))})")
    corner = corners[name]
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        temperature = float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise PredictError(f"SIGNOFF_VDD = {environment['SIGNOFF_VDD']} or SIGNOFF_TEMP = {environment['SIGNOFF_TEMP']} is not a number")
    simulated = (environment["SIGNOFF_PROCESS"], vdd, temperature, environment["SIGNOFF_RES"], environment["SIGNOFF_CAP"])
    configured = (corner.process, corner.vdd, corner.temperature, corner.res, corner.cap)
    if simulated != configured:
        raise PredictError(
            f"corner {name} was simulated as {describe(*simulated)}, but the configuration has {describe(*configured)}"
        )
    return corner


def describe(process, vdd, temperature, res, cap):
    return f"process {process} at {vdd:g} V and {temperature:g} C with res {res} and cap {cap}"


# SOLVER
def solve(function, low, high, name, tolerance=1e-10):
    """Root of an increasing or decreasing function between low and high."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise PredictError(f"{name}: no solution between {low:g} and {high:g} V")
    return optimize.brentq(function, low, high, xtol=tolerance, rtol=1e-9)


# DEVICES AT A CORNER
# A sizer predicts many sizings at each corner, so each table is read once.
@functools.lru_cache(maxsize=None)
def table(model, process, temperature, folder):
    return gmid.load(model, process, temperature, folder=folder)


class Devices:
    def __init__(self, sizing, corner, tables, parts):
        self.sizing = sizing
        self.corner = corner
        self.tables = {model: table(model, corner.process, corner.temperature, Path(tables)) for model in gmid.DEVICES}
        self.parts = parts

    def entry(self, name):
        try:
            return self.sizing["devices"][name]
        except KeyError:
            raise PredictError(f"the sizing has no device {name}")

    def width(self, name):
        device = self.entry(name)
        return float(device["w_um"]) * int(device.get("count", 1))

    def value(self, name, quantity, vgs, vds, vsb=0.0):
        """One table quantity for all instances of a device, scaled to its width (voltages as magnitudes)."""
        device = self.entry(name)
        table = self.tables.get(device["model"])
        if table is None:
            raise PredictError(f"{name} is a {device['model']}, which has no gm/ID table")
        value = table.value(quantity, float(device["l_um"]), max(vgs, 0.0), max(vds, 0.0), vsb)
        return value if quantity in gmid.VOLTAGES else value * self.width(name)

    def current(self, name, vgs, vds, vsb=0.0):
        return self.value(name, "ids", vgs, vds, vsb)

    def resistance(self, name):
        device = self.entry(name)
        return self.parts.resistance(float(device["w_um"]), float(device["l_um"]), self.corner.res, self.corner.temperature)

    def capacitance(self, name):
        device = self.entry(name)
        return self.parts.capacitance(float(device["w_um"]), float(device["l_um"]), self.corner.cap, self.corner.temperature)


# DC OPERATING POINT
def reference(devices, vdd):
    """Beta multiplier: MP1 and MP2 mirror, MN1 diode, MN2 degenerated by RS. Returns the current in RS."""
    rs = devices.resistance("RS")

    def state(current):
        vsr = current * rs
        vsg = solve(lambda v: devices.current("MP2", v, v) - current, 0.0, vdd, "MP2 diode")
        vnb = solve(lambda v: devices.current("MN1", v, v) - devices.current("MP1", vsg, vdd - v), 0.0, vdd, "MN1 diode")
        mn2 = devices.current("MN2", vnb - vsr, vdd - vsg - vsr, vsr)
        return mn2 - current, vsg, vnb

    # The live state is the upper root. The search starts above it so that the zero-current state is not found, and
    # holds MN2's source inside the tables.
    high = min(vdd / rs, gmid.VSB[-1] / rs, 0.99 * devices.current("MP2", vdd, vdd))
    current = solve(lambda i: state(i)[0], 1e-3 * high, high, "reference current")
    _, vsg, vnb = state(current)
    return {
        "rs_ohm": rs,
        "reference": current,
        "mn1": devices.current("MP1", vsg, vdd - vnb),
        "pmos_gate": vsg,
        "nb": vnb,
    }


def mirrors(devices, vdd, vsg):
    bm = solve(lambda v: devices.current("MB", v, v) - devices.current("MP3", vsg, vdd - v), 0.0, vdd, "MB diode")
    rt = devices.resistance("RT")

    # The search clamps MR's source to the tables' last VSB, and the solution is then held inside them.
    def replica(v):
        current = devices.current("MP4", vsg, vdd - v)
        return devices.current("MR", v - current * rt, v - current * rt, min(current * rt, gmid.VSB[-1])) - current

    vlo = solve(replica, 0.0, vdd, "LO replica")
    source = devices.current("MP4", vsg, vdd - vlo) * rt
    if source > gmid.VSB[-1]:
        raise PredictError(f"the LO replica's source sits at {source:.3f} V, above the tables' {gmid.VSB[-1]:g} V")
    return {
        "bm": bm,
        "mp3": devices.current("MP3", vsg, vdd - bm),
        "vlo": vlo,
        "mp4": devices.current("MP4", vsg, vdd - vlo),
    }


def bleed(devices, vdd, vnb):
    """Start-up pull-up MSU1 into MSU2, which the live reference holds on."""
    x = solve(lambda v: devices.current("MSU2", vnb, v) - devices.current("MSU1", vdd, vdd - v), 0.0, vdd, "start-up node")
    return devices.current("MSU2", vnb, x)


# TRIM DAC
DAC_BITS = 4


def dac(devices, vdd, vsg, drain):
    """The trim DAC at full scale into a load node at drain: bias diode, one unit's current and gm, summed current.

    The steering switch runs as a cascode, so the summed node sits where it carries the full-scale current, and the
    units' drains sit there too (the bit switches drop a few millivolts).
    """
    vdb = solve(lambda v: devices.current("MDB", v, v) - devices.current("MP5", vsg, vdd - v), 0.0, vdd, "DAC bias diode")
    bits = [f"MD{bit}" for bit in range(DAC_BITS)]

    def excess(node):
        sunk = sum(devices.current(name, vdb, node) for name in bits)
        return devices.current("MSP", vdd - node, drain - node, node) - sunk

    node = solve(excess, 0.0, min(drain, gmid.VSB[-1]), "DAC summing node")
    units = sum(int(devices.entry(name).get("count", 1)) for name in bits)
    full_scale = sum(devices.current(name, vdb, node) for name in bits)
    unit = full_scale / units
    return {
        "vdb": vdb,
        "bias": devices.current("MP5", vsg, vdd - vdb),
        "sum_node": node,
        "units": units,
        "unit": unit,
        "unit_gm": sum(devices.value(name, "gm", vdb, node) for name in bits) / units,
        "full_scale": full_scale,
    }


# SWITCHING PAIR
class Transconductor:
    """M1 as the pair's tail, at its gate bias, as a function of the tail voltage."""

    def __init__(self, devices, vbm):
        self.devices = devices
        self.vbm = vbm

    def current(self, t):
        return self.devices.current("M1", self.vbm, t)

    def gm(self, t):
        return self.devices.value("M1", "gm", self.vbm, t)

    def gds(self, t):
        return self.devices.value("M1", "gds", self.vbm, t)

    def capacitance(self, t):
        """M1's drain junction and gate-drain capacitance."""
        return sum(self.devices.value("M1", quantity, self.vbm, t) for quantity in ("cjd", "cgd", "cgdol"))


def tail_node(devices, tail, gate_p, gate_n, drain):
    """Tail voltage at which the switches carry the tail's current, quasi-static."""

    def excess(t):
        switches = devices.current("M2", gate_p - t, drain - t, t) + devices.current("M3", gate_n - t, drain - t, t)
        return switches - tail.current(t)

    # The search starts where the higher gate is still inside the tables.
    low = max(0.0, max(gate_p, gate_n) - gmid.VGS[-1])
    return solve(excess, low, min(drain, gmid.VSB[-1]), "tail node")


def source_conductance(devices, name, gate, drain, t):
    return sum(devices.value(name, quantity, gate - t, drain - t, t) for quantity in ("gm", "gmb", "gds"))


def switch_capacitance(devices, gate_p, gate_n, drain, t):
    """Capacitance of the switches' sources to AC ground, their gates being held by the LO source."""
    return sum(
        devices.value(name, quantity, gate - t, drain - t, t)
        for name, gate in (("M2", gate_p), ("M3", gate_n))
        for quantity in ("cgs", "cgsol", "cjs")
    )


def switch_gate_capacitance(devices, vlo, drain, t):
    """One side's switch gate capacitance with its overlaps, at the balanced crossing."""
    return sum(devices.value("M2", quantity, vlo - t, drain - t, t) for quantity in ("cgg", "cgsol", "cgdol"))


def m1_input_capacitance(devices, vbm, t, miller):
    """M1's gate capacitance with its overlaps, the gate-drain part once more times miller."""
    gate = sum(devices.value("M1", quantity, vbm, t) for quantity in ("cgg", "cgsol", "cgdol"))
    return gate + miller * sum(devices.value("M1", quantity, vbm, t) for quantity in ("cgd", "cgdol"))


def pair_under_lo(devices, tail, vlo, lo_side, drain, rf_hz, z_drain=0.0, count=PHASES):
    """The pair at each LO phase, with the gates at vlo +- lo_side and the load nodes at drain.

    Each phase is solved as if the LO stood still, so the tail capacitance does not delay T.
    """
    rows = []
    for theta in mixer.phases(count):
        gate_p = vlo + lo_side * math.sin(theta)
        gate_n = vlo - lo_side * math.sin(theta)
        t = tail_node(devices, tail, gate_p, gate_n, drain)
        g_p = source_conductance(devices, "M2", gate_p, drain, t)
        g_n = source_conductance(devices, "M3", gate_n, drain, t)
        gds_p = devices.value("M2", "gds", gate_p - t, drain - t, t)
        gds_n = devices.value("M3", "gds", gate_n - t, drain - t, t)
        g_pair, steering = mixer.pair_split(g_p, g_n, gds_p, gds_n, z_drain)
        c_tail = switch_capacitance(devices, gate_p, gate_n, drain, t) + tail.capacitance(t)
        share = mixer.tail_share(g_pair, tail.gds(t), c_tail, rf_hz)
        output = mixer.output_conductance(g_p, g_n, gds_p, gds_n, tail.gds(t))
        difference = devices.current("M2", gate_p - t, drain - t, t) - devices.current("M3", gate_n - t, drain - t, t)
        rows.append((t, tail.current(t), tail.gm(t), steering, share, g_pair / share, c_tail, output, difference))
    columns = (np.array(column) for column in zip(*rows))
    names = ("tail", "current", "gm", "steering", "share", "y_tail", "c_tail", "output", "difference")
    return dict(zip(names, columns))


def steering_slope(devices, vlo, drain, t, step=0.002):
    """Small-signal steering (g_p - g_n) / (g_p + g_n) per volt of differential LO at the balanced crossing."""
    g_p = source_conductance(devices, "M2", vlo + step / 2, drain, t)
    g_n = source_conductance(devices, "M3", vlo - step / 2, drain, t)
    return (g_p - g_n) / (g_p + g_n) / step


# PREDICTION
@dataclass
class Operation:
    """The block solved at one corner under the conversion bench's drive."""

    corner: Corner
    drive: Drive
    devices: Devices
    tail: Transconductor
    bias: dict
    mirror: dict
    bleed: float
    t_dc: float
    drain: float
    lo_side: float
    z_drain: complex
    pair: dict
    gm1: float
    k: float
    share: float
    rf_divider: complex
    rl: float
    r_second: float
    c_second: float
    g_output: float
    z_if: complex
    second_pole: complex
    gain: float
    branches: dict
    trim: dict


def operate(sizing, corner, tables=gmid.TABLES, parts=None, drive=Drive(), phases=PHASES, bias=None):
    """The block's operating point, pair under the LO and gain at a corner.

    bias is the reference's solution at this corner where the caller has it already.
    """
    parts = parts or passives.load()
    devices = Devices(sizing, corner, tables, parts)
    vdd = corner.vdd

    # BIAS
    bias = bias or reference(devices, vdd)
    mirror = mirrors(devices, vdd, bias["pmos_gate"])
    bleed_current = bleed(devices, vdd, bias["nb"])
    vbm, vlo = mirror["bm"], mirror["vlo"]
    rl = devices.resistance("RLP")
    if not math.isclose(rl, devices.resistance("RLN"), rel_tol=1e-9):
        raise PredictError("RLP and RLN differ, and the model takes one load for both sides")

    # DC POINT OF THE PAIR
    tail = Transconductor(devices, vbm)
    drain = vdd
    for _ in range(3):
        t_dc = tail_node(devices, tail, vlo, vlo, drain)
        drain = vdd - rl * devices.current("M1", vbm, t_dc) / 2

    # LO AT THE SWITCH GATES
    y_gate = 2j * math.pi * drive.lo_hz * switch_gate_capacitance(devices, vlo, drain, t_dc) + 1 / devices.resistance("RLOP")
    lo_gain = mixer.source_divider(drive.lo_source_ohm, devices.capacitance("CLOP"), y_gate, drive.lo_hz)
    lo_side = abs(lo_gain) * drive.lo_emf

    # PAIR UNDER THE LO
    r_second = devices.resistance("R2P")
    c_second = devices.capacitance("C2P") + drive.next_stage_f
    c_drain = sum(devices.value("M2", quantity, vlo - t_dc, drain - t_dc, t_dc) for quantity in ("cjd", "cgd", "cgdol"))
    z_drain = mixer.drain_impedance(rl, r_second, c_second, c_drain, drive.rf_hz)

    # The load nodes sit at the mean of their current, so the pair is solved twice.
    pair = pair_under_lo(devices, tail, vlo, lo_side, drain, drive.rf_hz, z_drain, phases)
    drain = vdd - rl * float(np.mean(pair["current"])) / 2
    pair = pair_under_lo(devices, tail, vlo, lo_side, drain, drive.rf_hz, z_drain, phases)
    gm1 = float(np.mean(pair["gm"]))
    k = mixer.steering_factor(pair["steering"])
    share = mixer.steered_share(pair["share"] * pair["gm"] / gm1, pair["steering"])

    # RF AT M1'S GATE
    # The gate-drain capacitance sees the gate's swing and T's, which is about as large and opposite.
    swing = complex(np.mean(pair["gm"] / pair["y_tail"]))
    gm_mb = devices.value("MB", "gm", vbm, vbm)
    y_bias = 1 / (devices.resistance("RB1") + 1 / gm_mb)
    y_input = 2j * math.pi * drive.rf_hz * m1_input_capacitance(devices, vbm, t_dc, swing) + y_bias
    rf_divider = mixer.divider(devices.capacitance("CRF"), y_input, drive.rf_hz)

    # IF LOAD
    if_hz = abs(drive.rf_hz - drive.lo_hz)
    g_output = float(np.mean(pair["output"].real))
    z_if, second_pole = mixer.if_load(rl, devices.capacitance("CIF"), r_second, c_second, g_output, if_hz)

    gain = mixer.conversion_gain(gm1, rf_divider, share, k, z_if, second_pole)

    # TRIM DAC AT FULL SCALE
    trim = dac(devices, vdd, bias["pmos_gate"], drain)

    # SUPPLY
    branches = {
        "M1": float(np.mean(pair["current"])),
        "MP1": bias["mn1"],
        "MP2": bias["reference"],
        "MP3": mirror["mp3"],
        "MP4": mirror["mp4"],
        "MSU1": bleed_current,
        "MP5": trim["bias"],
        "DAC": trim["full_scale"],
    }
    return Operation(corner, drive, devices, tail, bias, mirror, bleed_current, t_dc, drain, lo_side, z_drain, pair,
                     gm1, k, share, rf_divider, rl, r_second, c_second, g_output, z_if, second_pole, gain, branches,
                     trim)


def summary(operation):
    """Gain and supply current of a solved block, with the terms of each."""
    o = operation
    supply = mixer.supply_current(o.branches)
    x = mixer.crossing_width(steering_slope(o.devices, o.mirror["vlo"], o.drain, o.t_dc)) / (2 * o.lo_side)
    return {
        "corner": o.corner.name,
        "gain_db": mixer.decibels(o.gain),
        "supply_ma": 1e3 * supply,
        "terms_db": {
            "sideband_gm_rl": mixer.decibels(mixer.SIDEBAND * o.gm1 * o.rl),
            "rf_divider": mixer.decibels(abs(o.rf_divider)),
            "tail_share": mixer.decibels(o.share),
            "switching": mixer.decibels(o.k),
            "if_load": mixer.decibels(abs(o.z_if) / o.rl),
            "second_pole": mixer.decibels(abs(o.second_pole)),
        },
        "operating_point": {
            "reference_ua": 1e6 * o.bias["reference"],
            "m1_half_ma_dc": 1e3 * o.devices.current("M1", o.mirror["bm"], o.t_dc) / 2,
            "m1_half_ma_lo": 1e3 * float(np.mean(o.pair["current"])) / 2,
            "gm1_ms": 1e3 * o.gm1,
            "tail_dc": o.t_dc,
            "tail_mean": float(np.mean(o.pair["tail"])),
            "tail_least": float(np.min(o.pair["tail"])),
            "tail_greatest": float(np.max(o.pair["tail"])),
            "tail_capacitance_ff": 1e15 * float(np.mean(o.pair["c_tail"])),
            "replica": o.mirror["vlo"],
            "load_node": o.drain,
            "lo_at_gate": o.lo_side,
            "clipped_linear_x": x,
            "clipped_linear_switching_db": mixer.decibels(mixer.switching_factor(x)),
            "rl_ohm": o.rl,
            "drain_impedance_ohm": abs(o.z_drain),
            "output_conductance_us": 1e6 * o.g_output,
        },
        "branches_ma": {name: 1e3 * value for name, value in o.branches.items()},
    }


def predict(sizing, corner, tables=gmid.TABLES, parts=None, drive=Drive(), phases=PHASES):
    """Predicted conversion gain and supply current of a sizing at a corner, with the terms of each."""
    return summary(operate(sizing, corner, tables, parts, drive, phases))


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tool predict", description="Predict gain and supply current.")
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--configuration", default=str(CONFIGURATION))
    parser.add_argument("--tables", default=str(gmid.TABLES))
    parser.add_argument("--passives", default=None)
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the configuration)")
    arguments = parser.parse_args(argv)
    try:
        sizing = load_sizing(arguments.sizing)
        corners = read_corners(arguments.configuration)
        names = arguments.corner or list(corners)
        unknown = [name for name in names if name not in corners]
        if unknown:
            raise PredictError(f"corner {', '.join(unknown)} is not in {arguments.configuration}")
        parts = passives.load(folder=arguments.passives) if arguments.passives else passives.load()
        results = [predict(sizing, corners[name], arguments.tables, parts) for name in names]
    except ERRORS as error:
        print(f"predict: {error}", file=sys.stderr)
        return 1
    for result in results:
        terms = ", ".join(f"{name} {value:+.3f}" for name, value in result["terms_db"].items())
        point = ", ".join(f"{name} {value:.4g}" for name, value in result["operating_point"].items())
        print(f"{result['corner']}: gain {result['gain_db']:.3f} dB, supply {result['supply_ma']:.4f} mA")
        print(f"  terms (dB): {terms}")
        print(f"  operating point: {point}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
