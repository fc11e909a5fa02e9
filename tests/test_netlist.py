import copy
import json
import re

import pytest

from conftest import ROOT
from tool import netlist

HAND_SIZING = ROOT / "tests" / "cases" / "hand_sizing.json"


def write_sizing(folder, sizing):
    path = folder / "sizing.json"
    path.write_text(json.dumps(sizing))
    return path


def test_renders_every_instance_without_multiplier(tmp_path):
    assert netlist.main(["--sizing", str(HAND_SIZING), "--out", str(tmp_path)]) == 0
    text = (tmp_path / "sbmixer.spice").read_text()
    sizing = json.loads(HAND_SIZING.read_text())
    assert ".subckt sbmixer VDD VSS RF LOP LON IFP IFN" in text
    for name, device in sizing["devices"].items():
        pattern = re.compile(rf"^X{name}(_\d+)? ")
        lines = [line for line in text.splitlines() if pattern.match(line)]
        assert len(lines) == device.get("count", 1), name
    assert " m=" not in text


def test_missing_key_fails_with_its_name(tmp_path, capsys):
    sizing = json.loads(HAND_SIZING.read_text())
    broken = copy.deepcopy(sizing)
    del broken["devices"]["M2"]["ng"]
    path = write_sizing(tmp_path, broken)
    assert netlist.main(["--sizing", str(path), "--out", str(tmp_path / "out")]) == 1
    message = capsys.readouterr().err
    assert "sizing lacks a key" in message and "ng" in message


def test_missing_device_fails(tmp_path, capsys):
    sizing = json.loads(HAND_SIZING.read_text())
    del sizing["devices"]["RS"]
    path = write_sizing(tmp_path, sizing)
    assert netlist.main(["--sizing", str(path), "--out", str(tmp_path / "out")]) == 1
    assert "RS" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert netlist.main(["--sizing", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text('{"devices": {"M1": ')
    assert netlist.main(["--sizing", str(path), "--out", str(tmp_path)]) == 1
    assert "not JSON" in capsys.readouterr().err


def test_no_devices_table_fails(tmp_path, capsys):
    path = write_sizing(tmp_path, {"cell": "sbmixer"})
    assert netlist.main(["--sizing", str(path), "--out", str(tmp_path)]) == 1
    assert "no 'devices'" in capsys.readouterr().err
