import re

import pytest

from subcell_audit.spice import SpiceError, number, read_cell, read_subckts
from support import CASES, ROOT, require_file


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
    ("spice_no_ends.spice", ": subcircuit subcell__inv_1 has no .ends"),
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

    with pytest.raises(SpiceError, match=re.escape(f"{path}: no such schematic")):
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
