import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "views" / "symbol.py"
SYMBOL = ROOT / "views" / "sbmixer.sym"
CONFIGURATION = ROOT / "signoff" / "sbmixer.toml"
PORTS = next(cell for cell in tomllib.loads(CONFIGURATION.read_text())["cell"] if cell["name"] == "sbmixer")["ports"]
PORTS = PORTS.split()
DIRECTIONS = {"VDD": "inout", "VSS": "inout", "RF": "in", "LOP": "in", "LON": "in", "IFP": "out", "IFN": "out",
              **{f"D{bit}": "in" for bit in range(5)}}
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$", re.MULTILINE)
# Each net is the pin's name with this prefix, so that the instance line shows which pin took which place.
NET = "net_"
# The test schematic's own ports drive its nets, as xschem's rule check exits 10 on a net that only inputs reach.
DRIVERS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
XSCHEM_TIMEOUT_S = 60


class PinOrderError(Exception):
    pass


def run_script(arguments, cwd=ROOT):
    return subprocess.run([sys.executable, str(SCRIPT)] + arguments, capture_output=True, text=True, cwd=cwd,
                          timeout=60)


# SYMBOL FILE
def pins(text):
    """Each pin's attributes and end point, in the order drawn."""
    found = []
    for match in PIN.finditer(text):
        attributes = dict(re.findall(r"(\w+)=(\S+)", match.group(5)))
        x1, y1, x2, y2 = (float(value) for value in match.group(1, 2, 3, 4))
        found.append({**attributes, "x": (x1 + x2) / 2, "y": (y1 + y2) / 2})
    return found


def swap_pin_numbers(text, first, second):
    numbers = {pin["name"]: pin["sim_pinnumber"] for pin in pins(text)}
    lines = []
    for line in text.splitlines():
        for name, other in ((first, second), (second, first)):
            if line.startswith("B 5 ") and f"name={name} " in line:
                line = line.replace(f"sim_pinnumber={numbers[name]}", f"sim_pinnumber={numbers[other]}")
                break
        lines.append(line)
    return "\n".join(lines) + "\n"


# NETLISTING
def schematic(symbol_text, symbol_name):
    """The symbol at the origin, a label on each pin's end and a port of the schematic on each net."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol_name}}} 0 0 0 0 {{name=x1}}"]
    for index, pin in enumerate(pins(symbol_text)):
        net = NET + pin["name"]
        flip = 1 if pin["x"] > 0 else 0
        lines.append(f"C {{lab_pin.sym}} {pin['x']:g} {pin['y']:g} 0 {flip} "
                     f"{{name=l{index} sig_type=std_logic lab={net}}}")
        lines.append(f"C {{{DRIVERS[pin['dir']]}}} 400 {40 * index} 0 0 {{name=p{index} lab={net}}}")
    return "\n".join(lines) + "\n"


def netlist(symbol_path, folder):
    """The netlist of a schematic that places the symbol, from xschem in batch without a display."""
    folder.mkdir(parents=True, exist_ok=True)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out = folder / "netlist"
    out.mkdir(exist_ok=True)
    rcfile = folder / "xschemrc"
    rcfile.write_text(f'set XSCHEM_LIBRARY_PATH "{symbol_path.parent}:$XSCHEM_SHAREDIR/xschem_library/devices"\n')
    bench = folder / "bench.sch"
    bench.write_text(schematic(symbol_path.read_text(), symbol_path.name))

    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    # xschem exits 1 without a netlist where HOME has no .xschem folder, and runs that start together share the
    # undo folder unless undo is kept in memory.
    environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    environment["HOME"] = str(home)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
               "-o", str(out), "-N", "bench.spice", str(bench)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder, env=environment,
                          timeout=XSCHEM_TIMEOUT_S)
    assert done.returncode == 0, f"xschem exited {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}"
    path = out / "bench.spice"
    assert path.is_file(), f"xschem wrote no netlist:\n{done.stdout[-2000:]}{done.stderr[-2000:]}"
    return path.read_text()


def instance_nets(text):
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == ["x1"]]
    assert len(lines) == 1, f"{len(lines)} instance lines of x1 in the netlist:\n{text}"
    line = lines[0]
    assert line[-1] == "sbmixer", f"the instance line does not end in the symbol's name: {' '.join(line)}"
    return line[1:-1]


def compare_pin_order(nets, ports):
    expected = [NET + port for port in ports]
    if nets != expected:
        raise PinOrderError(f"the instance lists {' '.join(nets)}, not {' '.join(expected)}")


# COMMITTED SYMBOL
def test_committed_symbol_is_the_scripts_output(tmp_path):
    done = run_script(["signoff/sbmixer.toml", "--out", str(tmp_path / "sbmixer.sym")])
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "sbmixer.sym").read_text() == SYMBOL.read_text()


def test_output_does_not_depend_on_the_callers_folder(tmp_path):
    done = run_script([str(CONFIGURATION), "--out", str(tmp_path / "sbmixer.sym")], cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "sbmixer.sym").read_text() == SYMBOL.read_text()


def test_symbol_says_that_it_is_generated():
    first = SYMBOL.read_text().split("}", 1)[0]
    assert first.startswith("v {xschem version=")
    assert "generated by views/symbol.py from the port list of signoff/sbmixer.toml" in first.lower()


def test_pins_carry_the_cells_ports():
    found = pins(SYMBOL.read_text())
    numbered = sorted(found, key=lambda pin: int(pin["sim_pinnumber"]))
    assert [pin["name"] for pin in numbered] == PORTS
    assert [int(pin["sim_pinnumber"]) for pin in numbered] == list(range(1, len(PORTS) + 1))
    # The pins are drawn side by side, so that only sim_pinnumber keeps the port order.
    assert [pin["name"] for pin in found] != PORTS
    assert {pin["name"]: pin["dir"] for pin in found} == DIRECTIONS


def test_pins_end_on_the_grid():
    for pin in pins(SYMBOL.read_text()):
        assert pin["x"] % 10 == 0 and pin["y"] % 10 == 0, pin


# NETLIST
def test_netlist_lists_the_ports_in_order(tmp_path):
    text = netlist(SYMBOL, tmp_path)
    compare_pin_order(instance_nets(text), PORTS)
    assert ".include sbmixer.spice" in text
    assert ".subckt sbmixer" not in text


def test_swapped_pins_fail_the_order(tmp_path):
    swapped = tmp_path / "symbol" / "sbmixer.sym"
    swapped.parent.mkdir()
    swapped.write_text(swap_pin_numbers(SYMBOL.read_text(), "RF", "IFN"))
    nets = instance_nets(netlist(swapped, tmp_path / "run"))
    assert sorted(nets) == sorted(NET + port for port in PORTS)
    with pytest.raises(PinOrderError):
        compare_pin_order(nets, PORTS)


# BAD CONFIGURATIONS
CELL = '[[cell]]\nname = "{name}"\nports = "{ports}"\n'
GOOD_PORTS = " ".join(PORTS)


@pytest.mark.parametrize("text, message", [
    (CELL.format(name="sbmixer", ports=GOOD_PORTS + " XTRA"), "XTRA have no direction"),
    (CELL.format(name="other", ports=GOOD_PORTS), "0 [[cell]] entries named sbmixer"),
    ('[[cell]]\nname = "sbmixer"\n', "no ports string"),
    (CELL.format(name="sbmixer", ports=""), "no ports string"),
    (CELL.format(name="sbmixer", ports=GOOD_PORTS + " RF"), "repeats the ports RF"),
    (CELL.format(name="sbmixer", ports=GOOD_PORTS.replace(" D4", "")), "lacks the ports D4"),
    (CELL.format(name="sbmixer", ports=GOOD_PORTS) * 2, "2 [[cell]] entries named sbmixer"),
    ("[[cell]\nname = ", "not readable TOML"),
])
def test_bad_configuration_fails(text, message, tmp_path):
    configuration = tmp_path / "bad.toml"
    configuration.write_text(text)
    out = tmp_path / "sbmixer.sym"
    done = run_script([str(configuration), "--out", str(out)])
    assert done.returncode != 0 and message in done.stderr, done.stderr
    assert not out.exists()


def test_missing_configuration_fails(tmp_path):
    out = tmp_path / "sbmixer.sym"
    done = run_script([str(tmp_path / "none.toml"), "--out", str(out)])
    assert done.returncode != 0 and "not found" in done.stderr
    assert not out.exists()
