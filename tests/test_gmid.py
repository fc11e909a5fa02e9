import json
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, run_printed
from tool import gmid

TABLES = ROOT / "build" / "gmid"


@pytest.fixture(scope="module")
def tables():
    if not (TABLES / "built").is_file():
        pytest.fail(f"{TABLES} not built (run make tables first)")
    return TABLES


@pytest.fixture(scope="module")
def kit():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return gmid.kit_files(gmid.KIT)


# SECOND SIMULATION
# The differences below are a few parts in 10^4 of the current, under the default reltol of 1e-3.
TIGHT = ".options reltol=1e-9 abstol=1e-18 vntol=1e-12"


def run_deck(folder, name, deck, printed):
    """Runs a deck and returns the printed values, per um of the table device's width."""
    return {key: value / gmid.WIDTH_UM for key, value in run_printed(folder, name, deck, printed).items()}


def simulate(folder, kit, device, process, temperature, length_um, vgs, vds, vsb):
    """Operating point, AC and two small DC steps of the table's device, run apart from the tables."""
    models, osdi = kit
    sign = 1 if device == "sg13_lv_nmos" else -1
    step = 0.005
    modules = "\n".join(f"pre_osdi {module}" for module in osdi)
    deck = f"""* second simulation of one table point
.lib {models} mos_{process}
.temp {temperature}
VG gate 0 dc {sign * vgs} ac 1
VD drain 0 dc {sign * vds}
VB bulk 0 dc {-sign * vsb}
X1 drain gate 0 bulk {device} w={gmid.WIDTH_UM}u l={length_um}u ng={gmid.FINGERS}
{TIGHT}
.control
{modules}
set num_threads=1
op
let drain_current = abs(i(VD))
print drain_current
ac lin 1 1e6 1e6
let transconductance = abs(real(i(VD)))
let input_capacitance = abs(imag(i(VG))) / (2 * pi * 1e6)
print transconductance input_capacitance
alter VG ac = 0
alter VD ac = 1
ac lin 1 1e6 1e6
let gate_drain_capacitance = abs(imag(i(VG))) / (2 * pi * 1e6)
print gate_drain_capacitance
dc VD {sign * (vds - step)} {sign * (vds + step)} {sign * step}
let output_conductance = abs(i(VD)[2] - i(VD)[0]) / {2 * step}
print output_conductance
.endc
.end
"""
    printed = ("drain_current", "transconductance", "input_capacitance", "gate_drain_capacitance", "output_conductance")
    return run_deck(folder, "point", deck, printed)


@pytest.mark.parametrize(
    "device, process, temperature, length_um, query",
    [
        # a grid point of M1's length
        ("sg13_lv_nmos", "tt", 27, 0.25, {"vgs": 0.55, "vds": 0.6, "vsb": 0.0}),
        # a gm/ID query between grid points in VGS, VDS and VSB
        ("sg13_lv_pmos", "ss", -20, 1.0, {"gm_id": 12.0, "vds": 0.41, "vsb": 0.25}),
    ],
)
def test_point_against_second_simulation(tables, kit, tmp_path, device, process, temperature, length_um, query):
    table = gmid.load(device, process, temperature, folder=tables)
    if "gm_id" in query:
        point = table.at_gmid(query["gm_id"], length_um, query["vds"], query["vsb"])
    else:
        point = table.point(length_um, query["vgs"], query["vds"], query["vsb"])
    second = simulate(tmp_path, kit, device, process, temperature, length_um, point["vgs"], query["vds"], query["vsb"])

    gm = point["gm_id"] * point["id_per_um"]
    assert point["id_per_um"] == pytest.approx(second["drain_current"], rel=0.01)
    assert gm == pytest.approx(second["transconductance"], rel=0.02)
    assert point["cin_per_um"] == pytest.approx(second["input_capacitance"], rel=0.05)
    assert point["cgd_per_a"] * point["id_per_um"] == pytest.approx(second["gate_drain_capacitance"], rel=0.05)
    assert point["gds_id"] * point["id_per_um"] == pytest.approx(second["output_conductance"], rel=0.02)
    assert point["ft"] == pytest.approx(second["transconductance"] / (2 * math.pi * second["input_capacitance"]), rel=0.05)


@pytest.mark.parametrize(
    "device, process, temperature, length_um, vds, vsb",
    [("sg13_lv_nmos", "tt", 27, 0.25, 0.6, 0.2), ("sg13_lv_pmos", "ff", 85, 1.0, 0.4, 0.0)],
)
def test_junctions_against_second_simulation(tables, kit, tmp_path, device, process, temperature, length_um, vds, vsb):
    # With the channel off, the bulk current of a driven drain or source is that junction's alone.
    models, osdi = kit
    sign = 1 if device == "sg13_lv_nmos" else -1
    modules = "\n".join(f"pre_osdi {module}" for module in osdi)
    deck = f"""* junctions of one table device with the channel off
.lib {models} mos_{process}
.temp {temperature}
VG gate 0 dc 0
VD drain 0 dc {sign * vds}
VS source 0 dc 0
VB bulk 0 dc {-sign * vsb}
X1 drain gate source bulk {device} w={gmid.WIDTH_UM}u l={length_um}u ng={gmid.FINGERS}
.control
{modules}
set num_threads=1
op
alter VD ac = 1
ac lin 1 1e6 1e6
let drain_junction = abs(imag(i(VB))) / (2 * pi * 1e6)
print drain_junction
alter VD ac = 0
alter VS ac = 1
ac lin 1 1e6 1e6
let source_junction = abs(imag(i(VB))) / (2 * pi * 1e6)
print source_junction
.endc
.end
"""
    values = run_deck(tmp_path, "junctions", deck, ("drain_junction", "source_junction"))

    table = gmid.load(device, process, temperature, folder=tables)
    assert table.value("cjd", length_um, 0.0, vds, vsb) == pytest.approx(values["drain_junction"], rel=0.05)
    assert table.value("cjs", length_um, 0.0, vds, vsb) == pytest.approx(values["source_junction"], rel=0.05)


def test_length_between_grid_points_against_second_simulation(tables, kit, tmp_path):
    # Between 0.25 and 0.35 um the threshold moves fastest with L, so the blend across lengths is least exact there.
    table = gmid.load("sg13_lv_nmos", "tt", 27, folder=tables)
    point = table.at_gmid(10.0, 0.3, 0.6)
    second = simulate(tmp_path, kit, "sg13_lv_nmos", "tt", 27, 0.3, point["vgs"], 0.6, 0.0)
    assert point["id_per_um"] == pytest.approx(second["drain_current"], rel=0.03)
    assert point["gm_id"] * point["id_per_um"] == pytest.approx(second["transconductance"], rel=0.03)
    assert point["cin_per_um"] == pytest.approx(second["input_capacitance"], rel=0.05)


def test_overdrive_of_long_device_against_second_derivative(tables, kit, tmp_path):
    # Square law gives d2ID/dVGS2 = gm / (VGS - VT), the mixer's C2 times two.
    vgs, vds, step = 0.62, 0.6, 0.005
    table = gmid.load("sg13_lv_nmos", "tt", 27, folder=tables)
    point = table.point(5.0, vgs, vds)
    gm = point["gm_id"] * point["id_per_um"]
    assert point["overdrive"] == pytest.approx(vgs - point["vth"], abs=1e-9)

    models, osdi = kit
    modules = "\n".join(f"pre_osdi {module}" for module in osdi)
    deck = f"""* drain current around one point of a 5 um device
.lib {models} mos_tt
.temp 27
VG gate 0 dc {vgs}
VD drain 0 dc {vds}
X1 drain gate 0 0 sg13_lv_nmos w={gmid.WIDTH_UM}u l=5u ng={gmid.FINGERS}
{TIGHT}
.control
{modules}
set num_threads=1
dc VG {vgs - step} {vgs + step} {step}
let curvature = (i(VD)[2] - 2 * i(VD)[1] + i(VD)[0]) / {step ** 2}
print curvature
.endc
.end
"""
    c2_simulated = abs(run_deck(tmp_path, "curvature", deck, ("curvature",))["curvature"]) / 2

    c2_overdrive = gm / (2 * point["overdrive"])
    c2_vdss = gm / (2 * point["vdss"])
    assert abs(20 * math.log10(c2_overdrive / c2_simulated)) < 0.3
    # vdss standing in for the overdrive would miss by more than 1 dB here.
    assert abs(20 * math.log10(c2_vdss / c2_simulated)) > 1.0


# GRID AND REFUSALS
def test_every_table_is_built_on_the_layout_finger(tables):
    sizing = json.loads((ROOT / "tests" / "cases" / "hand_sizing.json").read_text())
    assert sizing["finger_width_um"] == gmid.FINGER_WIDTH_UM
    for device in gmid.DEVICES:
        for process in gmid.PROCESSES:
            for temperature in gmid.TEMPERATURES:
                table = gmid.load(device, process, temperature, folder=tables)
                assert set((0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0, 5.0)) <= set(table.lengths_um.tolist())
                assert table.data["ids"][:, 0, -1, -1].min() > 1e-6


@pytest.mark.parametrize(
    "length_um, vgs, vds, vsb, message",
    [
        (0.1299, 0.6, 0.6, 0.0, "L = 0.1299"),
        (5.001, 0.6, 0.6, 0.0, "L = 5.001"),
        (0.25, -0.001, 0.6, 0.0, "VGS = -0.001"),
        (0.25, 1.201, 0.6, 0.0, "VGS = 1.201"),
        (0.25, 0.6, -0.001, 0.0, "VDS = -0.001"),
        (0.25, 0.6, 1.201, 0.0, "VDS = 1.201"),
        (0.25, 0.6, 0.6, -0.001, "VSB = -0.001"),
        (0.25, 0.6, 0.6, 0.701, "VSB = 0.701"),
    ],
)
def test_point_just_outside_grid_fails(tables, length_um, vgs, vds, vsb, message):
    table = gmid.load("sg13_lv_nmos", "tt", 27, folder=tables)
    with pytest.raises(gmid.GmidError, match=message.replace(".", r"\.")):
        table.value("ids", length_um, vgs, vds, vsb)


def test_points_on_the_grid_edges_pass(tables):
    table = gmid.load("sg13_lv_nmos", "tt", 27, folder=tables)
    for length_um, vgs, vds, vsb in [(0.13, 0.0, 0.0, 0.0), (5.0, 1.2, 1.2, 0.7)]:
        assert math.isfinite(table.value("ids", length_um, vgs, vds, vsb))


def test_gmid_outside_table_fails(tables):
    table = gmid.load("sg13_lv_nmos", "tt", 27, folder=tables)
    with pytest.raises(gmid.GmidError, match="gm/ID = 60"):
        table.at_gmid(60, 0.25, 0.6)
    with pytest.raises(gmid.GmidError, match="gm/ID = 0.5"):
        table.at_gmid(0.5, 0.25, 0.6)
    with pytest.raises(gmid.GmidError, match="VDS = 1.3"):
        table.at_gmid(10, 0.25, 1.3)


@pytest.mark.parametrize(
    "arguments, message",
    [
        (("sg13_lv_nmos", "sf", 27), "process corner sf"),
        (("sg13_lv_nmos", "tt", 50), "temperature 50"),
        (("sg13_hv_nmos", "tt", 27), "device sg13_hv_nmos"),
    ],
)
def test_corner_or_device_outside_tables_fails(tables, arguments, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.load(*arguments, folder=tables)


def test_wrong_kit_fails(tables, tmp_path):
    with pytest.raises(gmid.GmidError, match="kit nokit"):
        gmid.load("sg13_lv_nmos", "tt", 27, kit="nokit", folder=tables)
    with pytest.raises(gmid.GmidError, match="kit nokit"):
        gmid.build(kit="nokit", out=tmp_path)
    assert not list(tmp_path.iterdir())


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="not found"):
        gmid.load("sg13_lv_nmos", "tt", 27, folder=tmp_path)


def test_truncated_table_fails(tables, tmp_path):
    name = gmid.table_name("sg13_lv_nmos", "tt", 27)
    data = (tables / name).read_bytes()
    (tmp_path / name).write_bytes(data[: len(data) // 2])
    with pytest.raises(gmid.GmidError, match="not a readable table"):
        gmid.load("sg13_lv_nmos", "tt", 27, folder=tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / gmid.table_name("sg13_lv_nmos", "tt", 27)).write_text("ids gm gds\n1 2 3\n")
    with pytest.raises(gmid.GmidError, match="not a readable table"):
        gmid.load("sg13_lv_nmos", "tt", 27, folder=tmp_path)


def test_table_lacking_a_quantity_fails(tables, tmp_path):
    name = gmid.table_name("sg13_lv_nmos", "tt", 27)
    with np.load(tables / name) as archive:
        contents = {key: archive[key] for key in archive.files if key != "cjd"}
    np.savez(tmp_path / name, **contents)
    with pytest.raises(gmid.GmidError, match="lacks cjd"):
        gmid.load("sg13_lv_nmos", "tt", 27, folder=tmp_path)


def test_table_of_another_device_fails(tables, tmp_path):
    shutil.copy(tables / gmid.table_name("sg13_lv_nmos", "tt", 27), tmp_path / gmid.table_name("sg13_lv_pmos", "tt", 27))
    with pytest.raises(gmid.GmidError, match="holds ihp-sg13g2 sg13_lv_nmos"):
        gmid.load("sg13_lv_pmos", "tt", 27, folder=tmp_path)


def test_table_of_another_finger_count_fails(tables, tmp_path):
    name = gmid.table_name("sg13_lv_nmos", "tt", 27)
    with np.load(tables / name) as archive:
        contents = {key: archive[key] for key in archive.files}
    contents["fingers"] = np.array(gmid.FINGERS // 2)
    np.savez(tmp_path / name, **contents)
    with pytest.raises(gmid.GmidError, match="built for 5 fingers"):
        gmid.load("sg13_lv_nmos", "tt", 27, folder=tmp_path)


def test_build_without_ngspice_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(gmid.GmidError, match="ngspice is not on PATH"):
        gmid.build(out=tmp_path / "tables", processes=("tt",), temperatures=(27,))


def test_build_of_a_deck_that_ngspice_rejects_fails(kit, tmp_path, monkeypatch):
    rendered = gmid.render_deck

    def broken(*arguments):
        return rendered(*arguments).replace("sg13_lv_nmos w=", "sg13_no_such_device w=", 1)

    monkeypatch.setattr(gmid, "render_deck", broken)
    with pytest.raises(gmid.GmidError, match="tt_27C: ngspice failed"):
        gmid.build(out=tmp_path, processes=("tt",), temperatures=(27,))
    assert not list(tmp_path.glob("*.npz"))


def test_lookup_command_exits_non_zero_off_grid(tables):
    command = [sys.executable, "-m", "tool", "lookup", "sg13_lv_nmos", "tt", "27", "--vds", "0.6", "--tables", str(tables)]
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    good = subprocess.run(command + ["--l", "0.25", "--gmid", "10"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "| id_per_um |" in good.stdout
    bad = subprocess.run(command + ["--l", "0.12", "--gmid", "10"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert bad.returncode == 1
    assert "L = 0.12 um is outside the table" in bad.stderr
    wrong_kit = subprocess.run(
        command + ["--l", "0.25", "--gmid", "10", "--kit", "nokit"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert wrong_kit.returncode == 1
    assert "kit nokit" in wrong_kit.stderr


# LOOKUP AGAINST WHOLE PLANES
# The lookup blends only the grid points around a query. The sizer's output is byte for byte that of a blend of whole
# planes only while the two agree to the last bit, so the comparison is exact, at the grid's corners and at points
# drawn with a fixed seed.
@pytest.mark.parametrize("device", gmid.DEVICES)
def test_value_is_the_blend_of_whole_planes(tables, device):
    table = gmid.load(device, "tt", 27, folder=tables)
    random = np.random.default_rng(31)
    queries = [("ids", 0.25, 0.5, 0.6, 0.0), ("vth", 5.0, 1.2, 1.2, 0.7), ("gm", 0.13, 0.0, 0.0, 0.0)]
    for _ in range(300):
        queries.append((str(random.choice(gmid.QUANTITIES)), float(random.uniform(0.13, 5.0)),
                        float(random.uniform(0.0, 1.2)), float(random.uniform(0.0, 1.2)), float(random.uniform(0.0, 0.7))))
    for quantity, length_um, vgs, vds, vsb in queries:
        lengths = table.length_weights(length_um)
        vgs_position = gmid.bracket(table.vgs, vgs, "VGS", "V")
        vds_position = gmid.bracket(table.vds, vds, "VDS", "V")
        vsb_position = gmid.bracket(table.vsb, vsb, "VSB", "V")
        planes = [gmid.blend(table.along_vgs(quantity, index, vds_position, vsb_position), vgs_position)
                  for index, _ in lengths]
        whole = table.across_lengths(quantity, length_um, lengths, planes)
        assert table.value(quantity, length_um, vgs, vds, vsb) == whole, (quantity, length_um, vgs, vds, vsb)


def test_lookup_off_the_grid_fails_after_a_good_one_at_that_length(tables):
    table = gmid.load("sg13_lv_nmos", "tt", 27, folder=tables)
    table.value("ids", 0.3, 0.5, 0.6)
    with pytest.raises(gmid.GmidError, match="VGS = 1.3 V is outside the table"):
        table.value("ids", 0.3, 1.3, 0.6)
    with pytest.raises(gmid.GmidError, match="quantity idd"):
        table.value("idd", 0.3, 0.5, 0.6)
    with pytest.raises(gmid.GmidError, match="L = 6 um is outside the table"):
        table.value("ids", 6.0, 0.5, 0.6)


# GREATEST AND LEAST GM/ID
def made_up_table(ratios_by_length):
    """Two lengths, one VSB, two VDS, with gm/ID along VGS as given and 1 uA everywhere."""
    lengths = (1.0, 2.0)
    vgs = np.linspace(0.0, 1.0, len(ratios_by_length[0]))
    shape = (len(lengths), 1, len(vgs), 2)
    data = {quantity: np.full(shape, 1e-15) for quantity in gmid.QUANTITIES}
    data["ids"] = np.full(shape, 1e-6)
    data["vth"] = np.full(shape, 0.4)
    for index, ratios in enumerate(ratios_by_length):
        data["gm"][index, 0, :, :] = 1e-6 * np.array(ratios)[:, None]
    return gmid.Table("sg13_lv_nmos", "tt", 27, lengths, [0.0], vgs, [0.5, 1.0], data)


FALLING_EARLY = [10, 30, 25, 20, 15, 10, 5]
FALLING_LATE = [8, 12, 16, 25, 20, 15, 7]


@pytest.mark.parametrize("first, second", [(FALLING_EARLY, FALLING_LATE), (FALLING_LATE, FALLING_EARLY)])
def test_gmid_range_between_lengths_is_the_narrower(first, second):
    table = made_up_table([first, second])
    between = math.sqrt(2.0)
    # The greatest gm/ID reachable is the lesser of the two peaks, 25, and the least is the greater of the two ends, 7.
    with pytest.raises(gmid.GmidError, match="gm/ID = 26"):
        table.at_gmid(26, between, 0.75)
    with pytest.raises(gmid.GmidError, match="gm/ID = 6"):
        table.at_gmid(6, between, 0.75)
    assert table.at_gmid(24, between, 0.75)["gm_id"] == pytest.approx(24)
    assert table.at_gmid(8, between, 0.75)["gm_id"] == pytest.approx(8)


@pytest.mark.parametrize("ratios, peak_vgs", [(FALLING_EARLY, 1 / 6), (FALLING_LATE, 3 / 6)])
def test_gmid_branch_starts_at_the_greatest(ratios, peak_vgs):
    table = made_up_table([ratios, ratios])
    # Below the peak the curve rises, so a query there must come from the falling branch.
    vgs = table.at_gmid(20, 1.0, 0.75)["vgs"]
    assert vgs > peak_vgs
    assert table.at_gmid(max(ratios), 1.0, 0.75)["vgs"] == pytest.approx(peak_vgs)


def test_gmid_branch_that_rises_again_fails():
    table = made_up_table([[10, 30, 25, 26, 15, 10, 5], FALLING_EARLY])
    with pytest.raises(gmid.GmidError, match="does not fall steadily"):
        table.at_gmid(20, 1.0, 0.75)


# RAW FILES
@pytest.fixture(scope="module")
def small_raw(kit, tmp_path_factory):
    """One device over the table's full sweep at VSB = 0, with the builder's vector names."""
    models, osdi = kit
    folder = tmp_path_factory.mktemp("raw")
    names = ["v(gate)", "v(drain)", "v(bulkn)"] + [f"@n.xn0.nsg13_lv_nmos[{quantity}]" for quantity in gmid.QUANTITIES]
    modules = "\n".join(f"pre_osdi {module}" for module in osdi)
    deck = f"""* one device over the table's sweep
.lib {models} mos_tt
VGS gate 0 0
VDS drain 0 0
VSB 0 bulkn 0
XN0 drain gate 0 bulkn sg13_lv_nmos w={gmid.WIDTH_UM}u l=0.25u ng={gmid.FINGERS}
.control
{modules}
set num_threads=1
save {" ".join(names)}
dc VGS 0 1.2 0.01 VDS 0 1.2 0.025
write small.raw
.endc
.end
"""
    (folder / "small.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "small.sp"], cwd=folder, capture_output=True, timeout=300)
    return folder / "small.raw", names


def test_raw_file_reads(small_raw):
    path, names = small_raw
    grids = gmid.read_sweep(path, 0.0, names)
    assert grids["@n.xn0.nsg13_lv_nmos[ids]"].shape == (len(gmid.VGS), len(gmid.VDS))


def test_truncated_raw_file_fails(small_raw, tmp_path):
    path, names = small_raw
    data = path.read_bytes()
    (tmp_path / "short.raw").write_bytes(data[: len(data) * 3 // 4])
    with pytest.raises(gmid.GmidError):
        gmid.read_sweep(tmp_path / "short.raw", 0.0, names)


def test_raw_file_lacking_a_vector_fails(small_raw):
    path, names = small_raw
    with pytest.raises(gmid.GmidError, match="lacks 1 vectors"):
        gmid.read_sweep(path, 0.0, names + ["@n.xp0.nsg13_lv_pmos[ids]"])


def test_raw_file_at_another_vsb_fails(small_raw):
    path, names = small_raw
    with pytest.raises(gmid.GmidError, match="v\\(bulkn\\) does not follow the sweep grid"):
        gmid.read_sweep(path, 0.1, names)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="not written"):
        gmid.read_sweep(tmp_path / "none.raw", 0.0, ["v(gate)"])


# PLOT
def test_plot_is_drawn_from_the_tables(tables, tmp_path):
    gmid.plot(tables, tmp_path / "gmid.png")
    assert (tmp_path / "gmid.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
