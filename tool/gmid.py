import argparse
import bisect
import math
import os
import subprocess
import sys
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
TEMPLATE = Path(__file__).resolve().parent / "gmid.spice.j2"

# GRID
KIT = "ihp-sg13g2"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
INSTANCE = {"sg13_lv_nmos": "xn", "sg13_lv_pmos": "xp"}
PROCESSES = ("tt", "ff", "ss")
TEMPERATURES = (-20, 27, 85)
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0)

# The layout draws every transistor in 2 um fingers. The table device has ten of them. PSP gives
# each device a fixed part of its overlap capacitance, so per um it falls with the device's width,
# and ten fingers put it within 2 % of the block's widest devices (the gm/ID tables note).
FINGER_WIDTH_UM = 2.0
FINGERS = 10
WIDTH_UM = FINGER_WIDTH_UM * FINGERS

# Sweeps in mV, VGS and VDS as (start, stop, step). The switching pair's source, the tail node, sits at
# 0.27 to 0.32 V at DC and follows the LO peaks up to about 0.53 V, so VSB reaches 0.7 V.
VGS_MV = (0, 1200, 10)
VDS_MV = (0, 1200, 25)
VSB_MV = (0, 100, 200, 300, 400, 500, 600, 700)

QUANTITIES = ("ids", "gm", "gds", "gmb", "vth", "vdss", "cgg", "cgsol", "cgdol", "cgs", "cgd", "cjs", "cjd")
VOLTAGES = ("vth", "vdss")

# Between two lengths, currents and conductances blend as times L and the channel
# capacitances as over L, which follows their first-order dependence on L.
LENGTH_POWER = {"ids": 1, "gm": 1, "gds": 1, "gmb": 1, "cgg": -1, "cgs": -1, "cgd": -1}
FORMAT = 2

# A query this close to the edge of an axis is taken as on it.
EDGE = 1e-9

# Guards against a hung ngspice only. A run takes about 20 s on one core.
RUN_TIMEOUT_S = 900


class GmidError(Exception):
    pass


def sweep_axis(start, stop, step):
    return np.arange(start, stop + 1, step) / 1000.0


VGS = sweep_axis(*VGS_MV)
VDS = sweep_axis(*VDS_MV)
VSB = np.array(VSB_MV) / 1000.0


def table_name(device, process, temperature):
    return f"{device}_{process}_{temperature}C.npz"


# KIT
def kit_files(kit, pdk_root=None):
    if kit != KIT:
        raise GmidError(f"kit {kit}: the tables are built for {KIT} only")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set")
    ngspice = Path(root) / kit / "libs.tech" / "ngspice"
    models = ngspice / "models" / "cornerMOSlv.lib"
    # The kit's model cards name the quasi-static and the non-quasi-static PSP, so both are loaded.
    osdi = [ngspice / "osdi" / "psp103.osdi", ngspice / "osdi" / "psp103_nqs.osdi"]
    for path in [models] + osdi:
        if not path.is_file():
            raise GmidError(f"{path} not found")
    return models, osdi


# DECK
def saved_vectors():
    names = ["v(gate)", "v(drain)", "v(bulkn)"]
    for index in range(len(LENGTHS_UM)):
        for device in DEVICES:
            names += [f"@n.{INSTANCE[device]}{index}.n{device}[{quantity}]" for quantity in QUANTITIES]
    return names


def render_deck(process, temperature, models, osdi):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATE.parent)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    return environment.get_template(TEMPLATE.name).render(
        process=process,
        temperature=temperature,
        models=models,
        osdi=osdi,
        lengths=LENGTHS_UM,
        width=WIDTH_UM,
        fingers=FINGERS,
        saves=saved_vectors(),
        vsb_values=[f"{value:g}" for value in VSB],
        vgs_start=VGS[0],
        vgs_stop=VGS[-1],
        vgs_step=VGS_MV[2] / 1000,
        vds_start=VDS[0],
        vds_stop=VDS[-1],
        vds_step=VDS_MV[2] / 1000,
    )


# RAW FILES
def vector_key(name):
    # ngspice wraps a device's current and voltage outputs in i( ) and v( ).
    name = name.lower()
    if name[:2] in ("i(", "v(") and name[2:3] == "@" and name.endswith(")"):
        return name[2:-1]
    return name


def read_sweep(path, vsb, names):
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path} not written")
    try:
        # Reading every trace in one pass takes 20 ms. Trace by trace, spicelib rereads the file and takes gigabytes.
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
        traces = {vector_key(name): name for name in raw.get_trace_names()}
        missing = [name for name in names if name not in traces]
        if missing:
            raise GmidError(f"{path} lacks {len(missing)} vectors, first {missing[0]}")
        waves = {name: np.asarray(raw.get_trace(traces[name]).get_wave(), dtype=float) for name in names}
    except GmidError:
        raise
    except Exception as error:
        raise GmidError(f"{path} is not a readable raw file ({type(error).__name__}: {error})")

    points = len(VGS) * len(VDS)
    for name, wave in waves.items():
        if wave.shape != (points,):
            raise GmidError(f"{path}: {name} has {wave.size} points, not {points}")

    # VGS is the inner sweep. Check the order against the saved node voltages.
    grids = {name: wave.reshape(len(VDS), len(VGS)).T for name, wave in waves.items()}
    expected = {
        "v(gate)": np.broadcast_to(VGS[:, None], grids["v(gate)"].shape),
        "v(drain)": np.broadcast_to(VDS[None, :], grids["v(drain)"].shape),
        "v(bulkn)": np.full(grids["v(bulkn)"].shape, -vsb),
    }
    for name, grid in expected.items():
        if not np.allclose(grids[name], grid, rtol=0, atol=1e-6):
            raise GmidError(f"{path}: {name} does not follow the sweep grid")
    return grids


# TABLE FILES
def write_table(path, device, process, temperature, data):
    arrays = {quantity: data[quantity].astype(np.float32) for quantity in QUANTITIES}
    arrays.update(
        lengths_um=np.array(LENGTHS_UM),
        vsb=VSB,
        vgs=VGS,
        vds=VDS,
        kit=np.array(KIT),
        device=np.array(device),
        process=np.array(process),
        temperature=np.array(float(temperature)),
        finger_width_um=np.array(FINGER_WIDTH_UM),
        fingers=np.array(FINGERS),
        format=np.array(FORMAT),
    )
    partial = path.with_name(path.name + ".partial.npz")
    np.savez_compressed(partial, **arrays)
    os.replace(partial, path)


def load(device, process, temperature, kit=KIT, folder=TABLES):
    if kit != KIT:
        raise GmidError(f"kit {kit}: tables exist for {KIT} only")
    if device not in DEVICES:
        raise GmidError(f"device {device}: tables exist for {', '.join(DEVICES)}")
    if process not in PROCESSES:
        raise GmidError(f"process corner {process}: tables exist for {', '.join(PROCESSES)}")
    if not any(float(temperature) == value for value in TEMPERATURES):
        raise GmidError(f"temperature {temperature} C: tables exist for {', '.join(map(str, TEMPERATURES))} C")
    temperature = int(float(temperature))

    path = Path(folder) / table_name(device, process, temperature)
    if not path.is_file():
        raise GmidError(f"{path} not found (make tables builds it)")
    try:
        with np.load(path, allow_pickle=False) as archive:
            contents = {key: archive[key] for key in archive.files}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
        raise GmidError(f"{path} is not a readable table ({type(error).__name__}: {error})")

    required = QUANTITIES + ("lengths_um", "vsb", "vgs", "vds", "kit", "device", "process", "temperature",
                             "finger_width_um", "fingers", "format")
    missing = [key for key in required if key not in contents]
    if missing:
        raise GmidError(f"{path} lacks {', '.join(missing)}")
    stated = (str(contents["kit"]), str(contents["device"]), str(contents["process"]), float(contents["temperature"]))
    if stated != (kit, device, process, float(temperature)):
        raise GmidError(f"{path} holds {' '.join(map(str, stated))}")
    drawn = (float(contents["finger_width_um"]), int(contents["fingers"]), int(contents["format"]))
    if drawn != (FINGER_WIDTH_UM, FINGERS, FORMAT):
        raise GmidError(f"{path} was built for {drawn[1]} fingers of {drawn[0]:g} um in format {drawn[2]} (make tables)")
    shape = (contents["lengths_um"].size, contents["vsb"].size, contents["vgs"].size, contents["vds"].size)
    for quantity in QUANTITIES:
        if contents[quantity].shape != shape:
            raise GmidError(f"{path}: {quantity} has shape {contents[quantity].shape}, not {shape}")
        if not np.all(np.isfinite(contents[quantity])):
            raise GmidError(f"{path}: {quantity} holds values that are not finite")
    return Table(
        device,
        process,
        temperature,
        contents["lengths_um"],
        contents["vsb"],
        contents["vgs"],
        contents["vds"],
        {quantity: contents[quantity].astype(float) for quantity in QUANTITIES},
    )


# LOOKUP
def bracket(axis, value, name, unit):
    value = float(value)
    if not axis[0] - EDGE <= value <= axis[-1] + EDGE:
        raise GmidError(f"{name} = {value:g} {unit} is outside the table, {axis[0]:g} to {axis[-1]:g} {unit}")
    last = len(axis) - 2
    if last < 0:
        return 0, 0, 0.0
    lower = bisect.bisect_right(axis, value) - 1
    if lower < 0:
        lower = 0
    elif lower > last:
        lower = last
    weight = (value - axis[lower]) / (axis[lower + 1] - axis[lower])
    if weight < 0.0:
        weight = 0.0
    elif weight > 1.0:
        weight = 1.0
    return lower, lower + 1, weight


def blend(values, position):
    lower, upper, weight = position
    return values[lower] * (1.0 - weight) + values[upper] * weight


class Table:
    def __init__(self, device, process, temperature, lengths_um, vsb, vgs, vds, data):
        self.device = device
        self.process = process
        self.temperature = temperature
        self.lengths_um = np.asarray(lengths_um, dtype=float)
        self.vsb = np.asarray(vsb, dtype=float)
        self.vgs = np.asarray(vgs, dtype=float)
        self.vds = np.asarray(vds, dtype=float)
        self.data = data

        # The sizer makes millions of lookups, so the axes are kept as lists, which bisect searches faster than numpy.
        self.axes = {
            "L": self.lengths_um.tolist(),
            "log L": np.log(self.lengths_um).tolist(),
            "VGS": self.vgs.tolist(),
            "VDS": self.vds.tolist(),
            "VSB": self.vsb.tolist(),
        }
        self.plans = {}

    def describe(self):
        return f"{self.device} {self.process} {self.temperature:g} C"

    def length_weights(self, length_um):
        axis = self.axes["L"]
        bracket(axis, length_um, "L", "um")
        length_um = min(max(float(length_um), axis[0]), axis[-1])

        # Lengths interpolate on a log scale, as the grid is close to geometric.
        lower, upper, weight = bracket(self.axes["log L"], math.log(length_um), "L", "um")
        return [(lower, 1.0 - weight), (upper, weight)] if weight > 0 else [(lower, 1.0)]

    def across_lengths(self, quantity, length_um, weights, values):
        power = LENGTH_POWER.get(quantity, 0)
        return sum(
            weight * value * (self.lengths_um[index] / length_um) ** power
            for (index, weight), value in zip(weights, values)
        )

    def along_vgs(self, quantity, index, vds_position, vsb_position):
        if quantity not in self.data:
            raise GmidError(f"quantity {quantity}: tables hold {', '.join(QUANTITIES)}")
        plane = blend(self.data[quantity][index], vsb_position)
        return blend(plane.T, vds_position)

    def length_plan(self, length_um, power):
        """The lengths that a query at length_um blends, each with its weight and its factor across lengths."""
        key = (length_um, power)
        plan = self.plans.get(key)
        if plan is None:
            plan = [(index, weight, (self.lengths_um[index] / length_um) ** power)
                    for index, weight in self.length_weights(length_um)]
            self.plans[key] = plan
        return plan

    def value(self, quantity, length_um, vgs, vds, vsb=0.0):
        plan = self.length_plan(length_um, LENGTH_POWER.get(quantity, 0))
        vgs_low, vgs_high, vgs_weight = bracket(self.axes["VGS"], vgs, "VGS", "V")
        vds_low, vds_high, vds_weight = bracket(self.axes["VDS"], vds, "VDS", "V")
        vsb_low, vsb_high, vsb_weight = bracket(self.axes["VSB"], vsb, "VSB", "V")
        if quantity not in self.data:
            raise GmidError(f"quantity {quantity}: tables hold {', '.join(QUANTITIES)}")

        # Only the eight grid points around the query are blended, in the order of along_vgs, blend and
        # across_lengths, so that each value is the same to the last bit as a blend of whole planes.
        vsb_rest, vds_rest, vgs_rest = 1.0 - vsb_weight, 1.0 - vds_weight, 1.0 - vgs_weight
        total = 0
        for index, weight, factor in plan:
            item = self.data[quantity][index].item
            rows = []
            for vgs_index in (vgs_low, vgs_high):
                low = item(vsb_low, vgs_index, vds_low) * vsb_rest + item(vsb_high, vgs_index, vds_low) * vsb_weight
                high = item(vsb_low, vgs_index, vds_high) * vsb_rest + item(vsb_high, vgs_index, vds_high) * vsb_weight
                rows.append(low * vds_rest + high * vds_weight)
            total = total + weight * (rows[0] * vgs_rest + rows[1] * vgs_weight) * factor
        return total

    def point(self, length_um, vgs, vds, vsb=0.0):
        values = {quantity: self.value(quantity, length_um, vgs, vds, vsb) for quantity in QUANTITIES}
        values["vgs"] = float(vgs)
        return figures(values)

    def vgs_at_gmid(self, gm_id, ids, gm, length_um):
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(ids > 0, gm / ids, np.nan)
        if not np.any(np.isfinite(ratio)):
            raise GmidError(f"{self.describe()}: no current at L = {length_um:g} um")
        # The branch above the greatest gm/ID is the one a design uses.
        peak = int(np.nanargmax(ratio))
        branch = ratio[peak:]
        if not np.all(np.isfinite(branch)) or np.any(np.diff(branch) >= 0):
            raise GmidError(f"{self.describe()}: gm/ID does not fall steadily above its peak at L = {length_um:g} um")
        if not branch[-1] <= gm_id <= branch[0]:
            raise GmidError(
                f"gm/ID = {gm_id:g} /V is outside the table at L = {length_um:g} um, {branch[-1]:.3g} to {branch[0]:.3g} /V"
            )
        return float(np.interp(gm_id, branch[::-1], self.vgs[peak:][::-1]))

    def at_gmid(self, gm_id, length_um, vds, vsb=0.0):
        lengths = self.length_weights(length_um)
        vds_position = bracket(self.axes["VDS"], vds, "VDS", "V")
        vsb_position = bracket(self.axes["VSB"], vsb, "VSB", "V")
        points = []
        for index, _ in lengths:
            ids = self.along_vgs("ids", index, vds_position, vsb_position)
            gm = self.along_vgs("gm", index, vds_position, vsb_position)
            vgs = self.vgs_at_gmid(gm_id, ids, gm, self.lengths_um[index])
            vgs_position = bracket(self.axes["VGS"], vgs, "VGS", "V")
            point = {q: blend(self.along_vgs(q, index, vds_position, vsb_position), vgs_position) for q in QUANTITIES}
            point["vgs"] = vgs
            points.append(point)
        merged = {key: self.across_lengths(key, length_um, lengths, [point[key] for point in points]) for key in points[0]}
        return figures(merged)


def figures(values):
    ids = values["ids"]
    if not ids > 0:
        raise GmidError(f"no drain current at VGS = {values['vgs']:g} V")
    input_capacitance = values["cgg"] + values["cgsol"] + values["cgdol"]
    return {
        "vgs": values["vgs"],
        "id_per_um": ids,
        "gm_id": values["gm"] / ids,
        "overdrive": values["vgs"] - values["vth"],
        "vth": values["vth"],
        "vdss": values["vdss"],
        "gds_id": values["gds"] / ids,
        "gmb_id": values["gmb"] / ids,
        "cin_per_a": input_capacitance / ids,
        "cgd_per_a": (values["cgd"] + values["cgdol"]) / ids,
        "cjs_per_a": values["cjs"] / ids,
        "cjd_per_a": values["cjd"] / ids,
        "cin_per_um": input_capacitance,
        "ft": values["gm"] / (2 * math.pi * input_capacitance),
    }


UNITS = {
    "vgs": "V",
    "id_per_um": "A/um",
    "gm_id": "1/V",
    "overdrive": "V",
    "vth": "V",
    "vdss": "V",
    "gds_id": "1/V",
    "gmb_id": "1/V",
    "cin_per_a": "F/A",
    "cgd_per_a": "F/A",
    "cjs_per_a": "F/A",
    "cjd_per_a": "F/A",
    "cin_per_um": "F/um",
    "ft": "Hz",
}


# BUILD
def run_ngspice(folder, deck, name, timeout_s, error):
    """Runs one deck in batch on one thread, its log in ngspice.log, and raises error where the run failed."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "-o", "ngspice.log", deck],
            cwd=folder,
            env=environment,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=timeout_s,
        )
    except FileNotFoundError:
        raise error("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise error(f"{name}: ngspice did not finish within {timeout_s} s")
    log = Path(folder) / "ngspice.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line.strip() for line in text.splitlines() if line.strip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise error(f"{name}: ngspice failed ({reason}), see {log}")


def run_corner(process, temperature, out, models, osdi):
    name = f"{process}_{temperature}C"
    folder = Path(out) / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.raw"):
        old.unlink()
    (folder / "gmid.spice").write_text(render_deck(process, temperature, models, osdi))

    run_ngspice(folder, "gmid.spice", name, RUN_TIMEOUT_S, GmidError)

    names = saved_vectors()
    sweeps = [read_sweep(folder / f"vsb{index}.raw", vsb, names) for index, vsb in enumerate(VSB)]
    for device in DEVICES:
        data = {}
        for quantity in QUANTITIES:
            scale = 1.0 if quantity in VOLTAGES else 1.0 / WIDTH_UM
            data[quantity] = scale * np.array(
                [
                    [sweep[f"@n.{INSTANCE[device]}{index}.n{device}[{quantity}]"] for sweep in sweeps]
                    for index in range(len(LENGTHS_UM))
                ]
            )
        write_table(Path(out) / table_name(device, process, temperature), device, process, temperature, data)
    for raw in folder.glob("*.raw"):
        raw.unlink()
    return name


def build(kit=KIT, out=TABLES, jobs=None, processes=PROCESSES, temperatures=TEMPERATURES, pdk_root=None):
    models, osdi = kit_files(kit, pdk_root)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    runs = [(process, temperature) for process in processes for temperature in temperatures]
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        futures = [pool.submit(run_corner, process, temperature, out, models, osdi) for process, temperature in runs]
        failures = []
        for future in futures:
            try:
                future.result()
            except GmidError as error:
                failures.append(str(error))
    if failures:
        raise GmidError("; ".join(failures))
    return runs


# PLOT
def plot(folder, out, lengths_um=(0.13, 0.5, 2.0), vds=0.6, temperature=27):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    styles = {"tt": "-", "ff": "--", "ss": ":"}
    colours = ("tab:blue", "tab:orange", "tab:green")
    for axis, device in zip(axes, DEVICES):
        for process in PROCESSES:
            table = load(device, process, temperature, folder=folder)
            vds_position = bracket(table.vds, vds, "VDS", "V")
            vsb_position = bracket(table.vsb, 0.0, "VSB", "V")
            for length, colour in zip(lengths_um, colours):
                index = int(np.argmin(abs(table.lengths_um - length)))
                ids = table.along_vgs("ids", index, vds_position, vsb_position)
                gm = table.along_vgs("gm", index, vds_position, vsb_position)
                keep = ids > 1e-10
                label = f"L = {length:g} um" if process == "tt" else None
                axis.semilogx(ids[keep], gm[keep] / ids[keep], styles[process], color=colour, label=label)
        axis.set_title(f"{device}, {temperature} C, |VDS| = {vds:g} V")
        axis.set_xlabel("ID/W (A/um)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[0].legend(title="solid tt, dashed ff, dotted ss", fontsize=8, title_fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90, metadata={"Software": "tool/gmid.py (make gmid-plot)"})
    plt.close(figure)


# COMMANDS
def main_tables(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tool tables", description="Build the gm/ID tables.")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--out", default=str(TABLES))
    parser.add_argument("-j", "--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)
    try:
        runs = build(arguments.kit, arguments.out, arguments.jobs)
    except GmidError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"tables: {len(runs) * len(DEVICES)} tables in {arguments.out}")
    return 0


def main_lookup(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tool lookup", description="Look up a gm/ID table.")
    parser.add_argument("device")
    parser.add_argument("process")
    parser.add_argument("temperature", type=float)
    parser.add_argument("--l", type=float, required=True, help="channel length in um")
    parser.add_argument("--vds", type=float, required=True, help="|VDS| in V")
    parser.add_argument("--vsb", type=float, default=0.0, help="|VSB| in V")
    point = parser.add_mutually_exclusive_group(required=True)
    point.add_argument("--gmid", type=float, help="gm/ID in 1/V")
    point.add_argument("--vgs", type=float, help="|VGS| in V")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--tables", default=str(TABLES))
    arguments = parser.parse_args(argv)
    try:
        table = load(arguments.device, arguments.process, arguments.temperature, arguments.kit, arguments.tables)
        if arguments.gmid is not None:
            result = table.at_gmid(arguments.gmid, arguments.l, arguments.vds, arguments.vsb)
        else:
            result = table.point(arguments.l, arguments.vgs, arguments.vds, arguments.vsb)
    except GmidError as error:
        print(f"lookup: {error}", file=sys.stderr)
        return 1
    print(f"{table.describe()}, L = {arguments.l:g} um, VDS = {arguments.vds:g} V, VSB = {arguments.vsb:g} V")
    print("| Figure | Value | Unit |")
    print("|---|---|---|")
    for key, value in result.items():
        print(f"| {key} | {value:.5g} | {UNITS[key]} |")
    return 0


def main_plot(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tool plot-gmid", description="Plot gm/ID against ID/W.")
    parser.add_argument("--tables", default=str(TABLES))
    parser.add_argument("--out", default=str(ROOT / "doc" / "gmid.png"))
    arguments = parser.parse_args(argv)
    try:
        plot(arguments.tables, arguments.out)
    except GmidError as error:
        print(f"plot-gmid: {error}", file=sys.stderr)
        return 1
    return 0
