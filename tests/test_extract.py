import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import extract  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_ports_come_from_the_schematic_in_its_order():
    ports = extract.schematic_ports(CASES / "extract_schematic.spice", "demo")
    assert ports == ["in", "out", "vdd", "vss"]


def test_wrapped_netlist_keeps_devices_and_renames_hashed_nets():
    flat = (CASES / "extract_flat.spice").read_text()
    text = extract.wrap(flat, "demo", ["in", "out", "vdd", "vss"])
    lines = text.splitlines()
    assert lines[1] == ".subckt demo in out vdd vss"
    assert lines[-1] == ".ends demo"
    assert "X1 a_580_0_ in vdd vdd sky130_fd_pr__pfet_01v8" in text
    assert "M=4" in text
    assert "C0 out vss 2.5f" in lines
    assert "#" not in text and "FLOATING" not in text


def test_shorted_dummies_are_dropped_and_the_rest_kept():
    flat = (CASES / "extract_flat.spice").read_text()
    text = extract.wrap(flat, "demo", ["in", "out", "vdd", "vss"])
    assert "X3 " not in text and "X4 " not in text
    assert sum(line.startswith("X") for line in text.splitlines()) == 3


def test_missing_cell_fails():
    with pytest.raises(extract.ExtractError, match="no .subckt other"):
        extract.schematic_ports(CASES / "extract_schematic.spice", "other")


def test_port_on_no_device_fails():
    flat = (CASES / "extract_flat.spice").read_text()
    with pytest.raises(extract.ExtractError, match="enable"):
        extract.wrap(flat, "demo", ["in", "out", "vdd", "vss", "enable"])
