import math

import numpy as np

# A hard-switched single-balanced pair multiplies the RF current by a square wave of unit height. Its
# fundamental has the amplitude 4/pi, and each sideband takes half of it.
SIDEBAND = 2 / math.pi


class ModelError(Exception):
    pass


def positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} = {value:g} must be positive and finite")
    return value


# TWO-PORT SQUARE-LAW MIXER
def square_law_conversion(gm, overdrive, lo_amplitude):
    """IF current amplitude per volt of RF for one device with RF and LO summed on its gate.

    ID = C2 * (VGS - VT)^2 gives the product 2 * C2 * v_RF * v_LO, which puts C2 * V_RF * V_LO into the difference
    tone. C2 is gm / (2 * (VGS - VT)), with the overdrive VGS - VT, not PSP's vdss.
    """
    return positive("gm", gm) * positive("LO amplitude", lo_amplitude) / (2 * positive("overdrive", overdrive))


# SWITCHING
def switching_factor(x):
    """Fundamental of a clipped-linear steering function over that of a hard switch.

    x is V_X / A_LO, the differential LO voltage over which the pair steers its current against the differential
    LO amplitude at the gates.
    """
    x = positive("x", x)
    if x > 1:
        return math.pi / (4 * x)
    return (math.asin(x) / x + math.sqrt(1 - x * x)) / 2


def crossing_width(steering_slope):
    """V_X of the clipped-linear steering function with the small-signal slope at the crossing (per volt)."""
    return 1 / positive("steering slope", steering_slope)


def phases(count):
    """LO phases at the middle of count equal steps over one period."""
    if int(count) != count or count < 8:
        raise ModelError(f"{count} phases are too few for a fundamental")
    return (np.arange(int(count)) + 0.5) * 2 * math.pi / count


def fundamental(samples):
    """Complex amplitude of the sin(theta) component of samples taken at phases(len(samples))."""
    samples = np.asarray(samples)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise ModelError("the samples must be one row of finite numbers")
    return 2 * np.mean(samples * np.sin(phases(len(samples))))


def steering_factor(steering):
    """The finite-LO factor k: fundamental of the sampled steering over the hard switch's 4/pi."""
    return abs(fundamental(steering)) * math.pi / 4


def tail_share(y_source, gds1, c_tail, frequency):
    """Share of M1's RF current that enters the switches' sources, against M1's gds and the tail capacitance.

    y_source is the pair's source admittance, complex where the drains swing at the RF.
    """
    y_source = complex(y_source)
    positive("source conductance", y_source.real)
    return y_source / (y_source + float(gds1) + 2j * math.pi * frequency * float(c_tail))


def pair_split(g_p, g_n, gds_p, gds_n, z_drain):
    """Source conductance of the pair and its steering at one LO phase, the drains' RF swing included.

    g_p and g_n are the switches' source conductances (gm + gmb + gds) and gds_p and gds_n their drain
    conductances. The differential IF capacitor shorts the drains together at RF, so both carry the pair's RF
    current into z_drain, the common-mode impedance of each side, and that swing feeds back through gds.
    """
    total = g_p + g_n
    feedback = 1 + (gds_p + gds_n) * z_drain / 2
    return total / feedback, (g_p - g_n) * feedback / total - (gds_p - gds_n) * z_drain / 2


def output_conductance(g_p, g_n, gds_p, gds_n, g_tail):
    """Conductance per side that the pair adds to the IF load at one LO phase.

    While both switches conduct, a differential IF voltage drives current from one drain to the other through
    both channels. g_tail is what else loads the tail node at the IF, M1's gds.
    """
    return ((gds_p + gds_n) - (g_p - g_n) * (gds_p - gds_n) / (g_p + g_n + g_tail)) / 2


def steered_share(share, steering):
    """The tail share averaged over the LO period with the steering as its weight."""
    steered = abs(fundamental(steering))
    if steered == 0:
        raise ModelError("the steering has no fundamental")
    return abs(fundamental(np.asarray(share) * np.asarray(steering))) / steered


# COUPLING
def divider(c_couple, y_load, frequency):
    """Voltage at a node fed through a coupling capacitor, over the voltage before it (complex)."""
    y_couple = 2j * math.pi * frequency * positive("coupling capacitance", c_couple)
    return y_couple / (y_couple + y_load)


def source_divider(r_source, c_couple, y_load, frequency):
    """Voltage at a node fed from a source resistance through a coupling capacitor, over the source's EMF."""
    z_load = 1 / y_load
    z_couple = 1 / (2j * math.pi * frequency * positive("coupling capacitance", c_couple))
    return z_load / (z_load + z_couple + float(r_source))


# IF LOAD
def if_load(r_load, c_differential, r_second, c_second, g_output, frequency):
    """Differential IF transimpedance per side and the second pole's transfer, both complex.

    Each side is RL against twice the differential capacitor and the pair's output conductance, with the second
    pole's R2 and C2 (next stage included) hanging on it. The output is taken across C2.
    """
    omega = 2 * math.pi * frequency
    z_second = 1 / (1j * omega * positive("second pole capacitance", c_second))
    r_second = positive("second pole resistance", r_second)
    admittance = (
        1 / positive("load resistance", r_load)
        + float(g_output)
        + 2j * omega * float(c_differential)
        + 1 / (r_second + z_second)
    )
    return 1 / admittance, z_second / (r_second + z_second)


def drain_impedance(r_load, r_second, c_second, c_drain, frequency):
    """Common-mode impedance of each load node at the RF, where C2 grounds the far end of R2."""
    omega = 2 * math.pi * frequency
    admittance = (
        1 / positive("load resistance", r_load)
        + 1 / (positive("second pole resistance", r_second) + 1 / (1j * omega * positive("second pole capacitance", c_second)))
        + 1j * omega * float(c_drain)
    )
    return 1 / admittance


# GAIN AND SUPPLY
def conversion_gain(gm1, rf_divider, share, k, z_if, second_pole):
    """Voltage conversion gain from the RF pin to the differential IF output, as a ratio."""
    return SIDEBAND * positive("gm1", gm1) * abs(rf_divider) * share * k * abs(z_if) * abs(second_pole)


def decibels(ratio):
    return 20 * math.log10(positive("ratio", ratio))


def supply_current(branches):
    """Sum of the branch currents drawn from VDD."""
    if not branches:
        raise ModelError("no branch currents")
    for name, current in branches.items():
        if not math.isfinite(current) or current < 0:
            raise ModelError(f"branch {name} draws {current:g} A")
    return sum(branches.values())

