import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from tool import gmid

ROOT = Path(__file__).resolve().parent.parent
TABLE_FOLDER = ROOT / "build" / "passives"
TABLE_NAME = "passives.json"
TEMPLATE = Path(__file__).resolve().parent / "passives.spice.j2"

# GRID
KIT = gmid.KIT
DEVICES = ("rppd", "cap_cmim")
LIBRARY = {"rppd": "cornerRES.lib", "cap_cmim": "cornerCAP.lib"}
SECTION_PREFIX = {"rppd": "res", "cap_cmim": "cap"}
CORNERS = ("typ", "bcs", "wcs")
TEMPERATURES = gmid.TEMPERATURES

RESISTOR_WIDTHS_UM = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0)
RESISTOR_LENGTHS_UM = (2.0, 4.0, 8.0, 16.0, 32.0, 64.0)
CAPACITOR_SIDES_UM = (6.0, 12.0, 25.0, 50.0, 75.0)

# The rppd model bends its resistance by a few ppm at 0.2 V, so 10 mV reads the small-signal value.
BIAS_V = 0.01
FREQUENCY_HZ = 1e6

# Greatest relative difference between a simulated value and its fit.
RESIDUAL_LIMIT = 1e-4
FORMAT = 1

# A query this close to the edge of the range is taken as on it.
EDGE = 1e-9

# Guards against a hung ngspice only. A run takes about 50 ms.
RUN_TIMEOUT_S = 120


class PassivesError(Exception):
    pass


def section(device, corner):
    return f"{SECTION_PREFIX[device]}_{corner}"


def run_name(device, corner, temperature):
    return f"{device}_{corner}_{temperature}C"


# KIT
def kit_files(kit, pdk_root=None):
    if kit != KIT:
        raise PassivesError(f"kit {kit}: the passives are characterised for {KIT} only")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise PassivesError("PDK_ROOT is not set")
    ngspice = Path(root) / kit / "libs.tech" / "ngspice"
    libraries = {device: ngspice / "models" / LIBRARY[device] for device in DEVICES}
    osdi = ngspice / "osdi" / "r3_cmc.osdi"
    for path in list(libraries.values()) + [osdi]:
        if not path.is_file():
            raise PassivesError(f"{path} not found")

    for device, path in libraries.items():
        sections = set(re.findall(r"^\s*\.lib\s+(\S+)\s*$", path.read_text(errors="replace"), re.I | re.M))
        for corner in CORNERS:
            if section(device, corner) not in sections:
                raise PassivesError(f"{path} has no section {section(device, corner)}")
    return libraries, osdi


# DECK
def instances(device):
    if device == "rppd":
        return [
            {"name": f"r{width_index}_{length_index}", "w": width, "l": length}
            for width_index, width in enumerate(RESISTOR_WIDTHS_UM)
            for length_index, length in enumerate(RESISTOR_LENGTHS_UM)
        ]
    return [
        {"name": f"c{width_index}_{length_index}", "w": width, "l": length}
        for width_index, width in enumerate(CAPACITOR_SIDES_UM)
        for length_index, length in enumerate(CAPACITOR_SIDES_UM)
    ]


def render_deck(device, corner, temperature, library, osdi):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATE.parent)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    return environment.get_template(TEMPLATE.name).render(
        device=device,
        section=section(device, corner),
        temperature=temperature,
        library=library,
        osdi=[osdi] if device == "rppd" else [],
        instances=instances(device),
        bias=BIAS_V,
        frequency=f"{FREQUENCY_HZ:.0f}",
    )


# RAW FILES
def read_values(path, device):
    """Resistance in ohm or capacitance in farad of each instance, in the order of instances()."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise PassivesError(f"{path} not written")
    names = []
    for instance in instances(device):
        names += [f"v({instance['name']})", f"i(v{instance['name']})"]
    try:
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
        traces = {name.lower(): name for name in raw.get_trace_names()}
        missing = [name for name in names if name not in traces]
        if missing:
            raise PassivesError(f"{path} lacks {len(missing)} vectors, first {missing[0]}")
        waves = {name: np.asarray(raw.get_trace(traces[name]).get_wave()) for name in names}
    except PassivesError:
        raise
    except Exception as error:
        raise PassivesError(f"{path} is not a readable raw file ({type(error).__name__}: {error})")

    values = []
    for instance in instances(device):
        voltage = waves[f"v({instance['name']})"]
        current = waves[f"i(v{instance['name']})"]
        if voltage.shape != (1,) or current.shape != (1,):
            raise PassivesError(f"{path}: {instance['name']} has {current.size} points, not 1")
        # The source's current flows into its positive node, so the device's current is its negative.
        if device == "rppd":
            if abs(voltage[0].real - BIAS_V) > 1e-9:
                raise PassivesError(f"{path}: {instance['name']} sits at {voltage[0].real:g} V, not {BIAS_V:g} V")
            value = voltage[0].real / -current[0].real
        else:
            value = -current[0].imag / (2 * math.pi * FREQUENCY_HZ * abs(voltage[0]))
        if not (math.isfinite(value) and value > 0):
            raise PassivesError(f"{path}: {instance['name']} reads {value:g}, not a positive value")
        values.append(value)
    return np.array(values)


# FITS
def fit_resistor(lengths_um, resistances, label):
    """R = r_per_um * l + r_end over the lengths of one width."""
    lengths_um = np.asarray(lengths_um, dtype=float)
    resistances = np.asarray(resistances, dtype=float)
    if not np.all(np.isfinite(resistances) & (resistances > 0)):
        raise PassivesError(f"{label}: resistances that are not positive")
    matrix = np.column_stack([lengths_um, np.ones_like(lengths_um)])
    (r_per_um, r_end), *_ = np.linalg.lstsq(matrix, resistances, rcond=None)
    residual = float(np.max(np.abs(matrix @ (r_per_um, r_end) / resistances - 1)))
    if not residual <= RESIDUAL_LIMIT:
        raise PassivesError(f"{label}: the fit misses a length by {residual:.3g}, over the bound of {RESIDUAL_LIMIT:g}")
    if not (r_per_um > 0 and r_end > 0):
        raise PassivesError(f"{label}: the fit gives {r_per_um:g} ohm/um and an end resistance of {r_end:g} ohm")
    return float(r_per_um), float(r_end), residual


def fit_capacitor(sizes_um, capacitances, label):
    """C = c_area * w * l + c_perimeter * 2 * (w + l) over all sizes."""
    sizes_um = np.asarray(sizes_um, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    if not np.all(np.isfinite(capacitances) & (capacitances > 0)):
        raise PassivesError(f"{label}: capacitances that are not positive")
    width, length = sizes_um[:, 0], sizes_um[:, 1]
    matrix = np.column_stack([width * length, 2 * (width + length)])
    # Scaled to picofarad, so that lstsq's cut-off sees numbers near one.
    (c_area, c_perimeter), *_ = np.linalg.lstsq(matrix, capacitances * 1e12, rcond=None)
    c_area, c_perimeter = c_area * 1e-12, c_perimeter * 1e-12
    residual = float(np.max(np.abs(matrix @ (c_area, c_perimeter) / capacitances - 1)))
    if not residual <= RESIDUAL_LIMIT:
        raise PassivesError(f"{label}: the fit misses a size by {residual:.3g}, over the bound of {RESIDUAL_LIMIT:g}")
    if not (c_area > 0 and c_perimeter >= 0):
        raise PassivesError(f"{label}: the fit gives {c_area:g} F/um2 and {c_perimeter:g} F/um")
    return float(c_area), float(c_perimeter), residual


def fit_run(device, values, label):
    if device == "rppd":
        grid = values.reshape(len(RESISTOR_WIDTHS_UM), len(RESISTOR_LENGTHS_UM))
        fits = [fit_resistor(RESISTOR_LENGTHS_UM, row, f"{label}, w = {width:g} um") for width, row in zip(RESISTOR_WIDTHS_UM, grid)]
        return {
            "r_per_um_ohm": [fit[0] for fit in fits],
            "r_end_ohm": [fit[1] for fit in fits],
            "worst_residual": max(fit[2] for fit in fits),
        }
    sizes = [(instance["w"], instance["l"]) for instance in instances(device)]
    c_area, c_perimeter, residual = fit_capacitor(sizes, values, label)
    return {"c_area_f_per_um2": c_area, "c_perimeter_f_per_um": c_perimeter, "worst_residual": residual}


# BUILD
def run_corner(device, corner, temperature, out, library, osdi):
    name = run_name(device, corner, temperature)
    folder = Path(out) / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.raw"):
        old.unlink()
    (folder / f"{device}.spice").write_text(render_deck(device, corner, temperature, library, osdi))

    gmid.run_ngspice(folder, f"{device}.spice", name, RUN_TIMEOUT_S, PassivesError)

    fit = fit_run(device, read_values(folder / f"{device}.raw", device), name)
    fit["run"] = name
    return fit


def build(kit=KIT, out=TABLE_FOLDER, jobs=None, pdk_root=None):
    libraries, osdi = kit_files(kit, pdk_root)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    runs = [(device, corner, temperature) for device in DEVICES for corner in CORNERS for temperature in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        futures = {run: pool.submit(run_corner, *run, out, libraries[run[0]], osdi) for run in runs}
        failures = []
        fits = {device: {corner: {} for corner in CORNERS} for device in DEVICES}
        for (device, corner, temperature), future in futures.items():
            try:
                fits[device][corner][str(temperature)] = future.result()
            except PassivesError as error:
                failures.append(str(error))
    if failures:
        raise PassivesError("; ".join(failures))

    table = {
        "written_by": "tool/passives.py (make passives) from ngspice runs of the kit's corner libraries",
        "kit": kit,
        "format": FORMAT,
        "corners": list(CORNERS),
        "temperatures": list(TEMPERATURES),
        "rppd": {
            "widths_um": list(RESISTOR_WIDTHS_UM),
            "lengths_um": list(RESISTOR_LENGTHS_UM),
            "bias_v": BIAS_V,
            "fits": fits["rppd"],
        },
        "cap_cmim": {
            "sides_um": list(CAPACITOR_SIDES_UM),
            "frequency_hz": FREQUENCY_HZ,
            "fits": fits["cap_cmim"],
        },
    }
    path = out / TABLE_NAME
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(table, indent=1) + "\n")
    os.replace(partial, path)
    return table


# TABLE FILE
def positive(values, count, where):
    values = np.asarray(values, dtype=float)
    if values.shape != (count,):
        raise PassivesError(f"{where} has {values.size} values, not {count}")
    if not np.all(np.isfinite(values) & (values > 0)):
        raise PassivesError(f"{where} holds values that are not positive")
    return values


def check_entry(device, entry, where):
    if not isinstance(entry, dict):
        raise PassivesError(f"{where} is not a fit")
    keys = ("r_per_um_ohm", "r_end_ohm") if device == "rppd" else ("c_area_f_per_um2", "c_perimeter_f_per_um")
    missing = [key for key in keys + ("worst_residual",) if key not in entry]
    if missing:
        raise PassivesError(f"{where} lacks {', '.join(missing)}")
    count = len(RESISTOR_WIDTHS_UM) if device == "rppd" else 1
    values = [positive(np.atleast_1d(entry[key]), count, f"{where} {key}") for key in keys]
    residual = float(entry["worst_residual"])
    if not (0 <= residual <= RESIDUAL_LIMIT):
        raise PassivesError(f"{where} has a residual of {residual:g}, over the bound of {RESIDUAL_LIMIT:g}")
    return values


def load(kit=KIT, folder=TABLE_FOLDER):
    if kit != KIT:
        raise PassivesError(f"kit {kit}: the passives are characterised for {KIT} only")
    path = Path(folder) / TABLE_NAME
    if not path.is_file():
        raise PassivesError(f"{path} not found (make passives builds it)")
    try:
        table = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise PassivesError(f"{path} is not a readable table ({type(error).__name__}: {error})")
    if not isinstance(table, dict):
        raise PassivesError(f"{path} is not a readable table (no object at the top)")

    missing = [key for key in ("kit", "format") + DEVICES if key not in table]
    if missing:
        raise PassivesError(f"{path} lacks {', '.join(missing)}")
    if table["kit"] != kit:
        raise PassivesError(f"{path} holds kit {table['kit']}")
    if table["format"] != FORMAT:
        raise PassivesError(f"{path} is in format {table['format']}, not {FORMAT} (make passives)")

    try:
        grids = {
            "rppd": (tuple(table["rppd"]["widths_um"]), tuple(table["rppd"]["lengths_um"])),
            "cap_cmim": (tuple(table["cap_cmim"]["sides_um"]),),
        }
        if grids != {"rppd": (RESISTOR_WIDTHS_UM, RESISTOR_LENGTHS_UM), "cap_cmim": (CAPACITOR_SIDES_UM,)}:
            raise PassivesError(f"{path} was built on another grid (make passives)")
        fits = {}
        for device in DEVICES:
            for corner in CORNERS:
                for temperature in TEMPERATURES:
                    where = f"{path}: {device} {corner} {temperature} C"
                    entry = table[device]["fits"].get(corner, {}).get(str(temperature))
                    if entry is None:
                        raise PassivesError(f"{path} lacks {device} {corner} at {temperature} C")
                    fits[device, corner, temperature] = check_entry(device, entry, where)
    except PassivesError:
        raise
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise PassivesError(f"{path} is not a readable table ({type(error).__name__}: {error})")
    return Passives(fits)


# LOOKUP
def number(value, name, unit):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise PassivesError(f"{name} = {value!r} is not a number of {unit}")


def within(value, axis, name, device):
    value = number(value, name, "um")
    if not math.isfinite(value) or value < axis[0] - EDGE or value > axis[-1] + EDGE:
        raise PassivesError(f"{name} = {value:g} um is outside the characterised range of {device}, {axis[0]:g} to {axis[-1]:g} um")
    return min(max(value, axis[0]), axis[-1])


def condition(corner, temperature, kind):
    if corner not in CORNERS:
        raise PassivesError(f"{kind} corner {corner}: the table holds {', '.join(CORNERS)}")
    if not any(number(temperature, "temperature", "C") == value for value in TEMPERATURES):
        raise PassivesError(f"temperature {temperature} C: the table holds {', '.join(map(str, TEMPERATURES))} C")
    return int(float(temperature))


class Passives:
    def __init__(self, fits):
        self.fits = fits

    def resistance(self, w_um, l_um, res, temperature):
        """rppd with b = 0, in ohm."""
        temperature = condition(res, temperature, "res")
        width = within(w_um, RESISTOR_WIDTHS_UM, "w", "rppd")
        length = within(l_um, RESISTOR_LENGTHS_UM, "l", "rppd")
        r_per_um, r_end = self.fits["rppd", res, temperature]

        # Both coefficients go as one over the width plus a small offset, so their inverses are
        # linear in the width and interpolate exactly between grid widths.
        widths = np.array(RESISTOR_WIDTHS_UM)
        body = 1 / np.interp(width, widths, 1 / r_per_um)
        ends = 1 / np.interp(width, widths, 1 / r_end)
        return float(body * length + ends)

    def capacitance(self, w_um, l_um, cap, temperature):
        """cap_cmim, in farad."""
        temperature = condition(cap, temperature, "cap")
        width = within(w_um, CAPACITOR_SIDES_UM, "w", "cap_cmim")
        length = within(l_um, CAPACITOR_SIDES_UM, "l", "cap_cmim")
        (c_area,), (c_perimeter,) = self.fits["cap_cmim", cap, temperature]
        return float(c_area * width * length + c_perimeter * 2 * (width + length))


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m tool passives",
        description="Build the table of rppd and cap_cmim, or with --value read one device from it.",
    )
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--out", default=str(TABLE_FOLDER))
    parser.add_argument("-j", "--jobs", type=int, default=None)
    parser.add_argument("--value", nargs=3, metavar=("DEVICE", "W_UM", "L_UM"), help="print one device at every corner")
    arguments = parser.parse_args(argv)
    try:
        if arguments.value:
            return print_value(arguments.kit, arguments.out, *arguments.value)
        table = build(arguments.kit, arguments.out, arguments.jobs)
    except PassivesError as error:
        print(f"passives: {error}", file=sys.stderr)
        return 1
    worst = {
        device: max(entry["worst_residual"] for temperatures in table[device]["fits"].values() for entry in temperatures.values())
        for device in DEVICES
    }
    print(
        f"passives: {len(DEVICES) * len(CORNERS) * len(TEMPERATURES)} runs, worst fit residual "
        f"{worst['rppd']:.2g} for rppd and {worst['cap_cmim']:.2g} for cap_cmim, in {Path(arguments.out) / TABLE_NAME}"
    )
    return 0


def print_value(kit, folder, device, w_um, l_um):
    if device not in DEVICES:
        raise PassivesError(f"device {device}: the table holds {', '.join(DEVICES)}")
    width, length = number(w_um, "w", "um"), number(l_um, "l", "um")
    passives = load(kit, folder)
    unit, scale = ("ohm", 1.0) if device == "rppd" else ("pF", 1e12)
    lookup = passives.resistance if device == "rppd" else passives.capacitance
    print(f"{device} {width:g} x {length:g} um")
    print(f"| Corner | {' | '.join(f'{temperature} C' for temperature in TEMPERATURES)} |")
    print(f"|---|{'---|' * len(TEMPERATURES)}")
    for corner in CORNERS:
        values = [f"{lookup(width, length, corner, temperature) * scale:.5g} {unit}" for temperature in TEMPERATURES]
        print(f"| {SECTION_PREFIX[device]}_{corner} | {' | '.join(values)} |")
    return 0
