import re

import pytest

from subcell_audit.spice import SpiceError, number, read_cell, read_subckts
from support import CASES, EXTRACTED, ROOT, require_file


# GOOD SCHEMATICS

def test_good_schematic_reads():
    subckts = read_subckts(CASES / "spice_good.spice")

    assert list(subckts) == ["subcell__inv_1", "subcell__wide_1"]
    inverter = subckts["subcell__inv_1"]
    assert inverter.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [device.name for device in inverter.devices] == ["XP", "XN"]
    pull_down = inverter.device("xn")
    assert pull_down.nodes == ["Y", "A", "VGND", "VNB"]
    assert pull_down.model == "sky130_fd_pr__nfet_01v8"
    assert (pull_down.w, pull_down.l) == (pytest.approx(0.65), pytest.approx(0.15))


def test_continued_ports_suffixes_and_mult():
    wide = read_cell(CASES / "spice_good.spice", "subcell__wide_1")

    assert wide.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert wide.device("XP").w == pytest.approx(2.0)
    assert wide.device("XP").l == pytest.approx(0.15)


def test_every_cell_schematic_reads(cell_name):
    subckt = read_cell(require_file(ROOT / "cells" / cell_name / f"{cell_name}.spice"))

    assert subckt.name == cell_name
    assert {"VGND", "VPWR"} <= set(subckt.ports)


@pytest.mark.parametrize("text, value", [("0.65", 0.65), ("150m", 0.15), ("1meg", 1e6), ("2e-3", 0.002), (".5", 0.5)])
def test_number(text, value):
    assert number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "0.65um", "1..2", "w"])
def test_number_refuses(text):
    with pytest.raises(SpiceError):
        number(text)


# BAD SCHEMATICS

@pytest.mark.parametrize("case, message", [
    ("spice_unparsed.spice", ":4: unparsed line: MN Y A VGND VNB nfet w=0.65 l=0.15"),
    ("spice_no_w.spice", ":4: device line needs nodes, a model, w and l"),
    ("spice_no_ends.spice", ": subcircuit subcell__inv_1 has no .ends, so the netlist is cut short"),
    ("spice_no_subckt.spice", ": no subcircuit"),
])
def test_bad_schematic_raises(case, message):
    path = CASES / case

    with pytest.raises(SpiceError) as error:
        read_subckts(path)

    assert str(error.value) == f"{path}{message}"


def test_missing_schematic_raises():
    path = CASES / "spice_absent.spice"
    assert not path.exists()

    with pytest.raises(SpiceError, match=re.escape(f"{path}: no such netlist")):
        read_subckts(path)


def test_unknown_cell_raises():
    with pytest.raises(SpiceError, match="no subcircuit subcell__nand2_1"):
        read_cell(CASES / "spice_good.spice", "subcell__nand2_1")


def test_unknown_device_raises():
    with pytest.raises(SpiceError, match="subcell__inv_1 has no device XK"):
        read_cell(CASES / "spice_good.spice", "subcell__inv_1").device("XK")


def test_subcircuit_defined_twice_raises():
    # scripts/write_lef.tcl takes its ports from the first definition and the layouts read
    # their sizes from whichever definition the reader keeps, so a second one must be refused.
    with pytest.raises(SpiceError, match="subcell__inv_1"):
        read_subckts(CASES / "spice_twice.spice")


# EXTRACTED NETLISTS

def test_parasitics_read_only_where_allowed():
    path = CASES / "spice_parasitics.spice"

    inverter = read_cell(path, "subcell__inv_1", parasitics=True)

    assert [device.name for device in inverter.devices] == ["X0", "X1"]
    assert inverter.lines[2:] == ["C0 A Y 1.5e-16", "C1 y_stub VGND 2e-17", "R0 Y y_stub 12.5"]
    assert inverter.nets == ["y_stub"]
    assert (inverter.inputs, inverter.outputs) == (["A"], ["Y"])
    with pytest.raises(SpiceError, match=re.escape(f"{path}:5: unparsed line: C0 A Y 1.5e-16")):
        read_cell(path, "subcell__inv_1")


@pytest.mark.parametrize("case, message", [
    ("spice_garbled_c.spice", ":4: C element needs two nodes and a value"),
    ("spice_garbled_value.spice", ":4: '1,5e-16' is not a number"),
    ("spice_garbled_x.spice", ":3: device line needs nodes, a model, w and l"),
])
def test_garbled_extracted_netlist_raises(case, message):
    path = CASES / case

    with pytest.raises(SpiceError) as error:
        read_subckts(path, parasitics=True)

    assert str(error.value) == f"{path}{message}"


def test_text_keeps_the_element_lines():
    inverter = read_cell(CASES / "spice_parasitics.spice", "subcell__inv_1", parasitics=True)

    text = inverter.text("inv_rest", extra_ports=["y_stub"], drop=("X0",))

    assert text.splitlines() == [".subckt inv_rest A VGND VNB VPB VPWR Y y_stub",
                                 "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                                 "C0 A Y 1.5e-16", "C1 y_stub VGND 2e-17", "R0 Y y_stub 12.5", ".ends"]


def test_every_extracted_netlist_reads(cell_name):
    subckt = read_cell(require_file(EXTRACTED / f"{cell_name}.spice"), cell_name, parasitics=True)

    assert subckt.name == cell_name
    assert subckt.ports == read_cell(ROOT / "cells" / cell_name / f"{cell_name}.spice").ports
