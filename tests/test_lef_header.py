import re
from decimal import Decimal
from pathlib import Path

import pytest

from subcell_audit.lefheader import LefError, read_macro, read_macros
from subcell_audit.spice import read_cell
from support import CASES, LEF, ROOT, cell_names, lef_class, require_file

# TEMPLATE
ROW_HEIGHT = Decimal("3.33")
SITE_WIDTH = Decimal("0.48")
SUPPLY_USES = {"VGND": "GROUND", "VNB": "GROUND", "VPB": "POWER", "VPWR": "POWER"}


# HEADER AGAINST SCHEMATIC

def expected_pins(ports):
    """DIRECTION and USE of each port in the kit's order: inputs, VGND, VNB, VPB, VPWR, outputs."""
    for name in ("VGND", "VPWR"):
        if name not in ports:
            raise AssertionError(f"schematic ports {ports} have no {name}")
    supplies = [name for name in ports if name in SUPPLY_USES]
    if supplies != [name for name in SUPPLY_USES if name in ports]:
        raise AssertionError(f"schematic supplies {supplies} are out of the order VGND, VNB, VPB, VPWR")
    first, last = ports.index("VGND"), ports.index("VPWR")
    pins = {}
    for index, name in enumerate(ports):
        if name in SUPPLY_USES:
            pins[name] = ("INOUT", SUPPLY_USES[name])
        elif index < first:
            pins[name] = ("INPUT", "SIGNAL")
        elif index > last:
            pins[name] = ("OUTPUT", "SIGNAL")
        else:
            raise AssertionError(f"port {name} sits among the supplies in {ports}")
    return pins


def header_mismatches(macro, subckt):
    found = []

    def expect(what, actual, wanted):
        if actual != wanted:
            found.append(f"{what} is {actual!r}, not {wanted!r}")

    expect("MACRO", macro.name, subckt.name)
    expect("FOREIGN", macro.foreign, subckt.name)
    expect("CLASS", macro.macro_class, lef_class(subckt.name))
    expect("SITE", macro.site, "unit")
    expect("SYMMETRY", macro.symmetry, ("X", "Y"))
    expect("ORIGIN", macro.origin, (Decimal(0), Decimal(0)))
    if macro.size is None:
        found.append("SIZE is missing")
    else:
        width, height = macro.size
        expect("SIZE height", height, ROW_HEIGHT)
        if width <= 0 or width % SITE_WIDTH:
            found.append(f"SIZE width {width} is no multiple of the site width {SITE_WIDTH}")
    expect("pin order", macro.pin_names, subckt.ports)
    for name, (direction, use) in expected_pins(subckt.ports).items():
        if name in macro.pin_names:
            pin = macro.pin(name)
            expect(f"PIN {name} DIRECTION", pin.direction, direction)
            expect(f"PIN {name} USE", pin.use, use)
    return found


def schematic_of(name):
    return read_cell(require_file(ROOT / "cells" / name / f"{name}.spice"))


def subjects(found):
    return {line.split(" is ")[0] for line in found}


def test_committed_lef_header_matches_schematic(cell_name):
    subckt = schematic_of(cell_name)
    macros = read_macros(require_file(LEF / f"{cell_name}.lef"))

    assert list(macros) == [cell_name]
    assert header_mismatches(macros[cell_name], subckt) == []


def test_every_committed_lef_has_a_cell():
    assert sorted(path.stem for path in LEF.glob("*.lef")) == cell_names()


def test_magic_default_header_fails():
    macro = read_macro(CASES / "lef_magic_plain.lef", "subcell__inv_1")

    found = header_mismatches(macro, schematic_of("subcell__inv_1"))

    assert macro.macro_class == "BLOCK" and macro.site is None
    assert {"CLASS", "SITE", "SYMMETRY", "pin order", "PIN A DIRECTION", "PIN VPB USE"} <= subjects(found), found


def test_swapped_pins_fail():
    macro = read_macro(CASES / "lef_swapped_pins.lef", "subcell__inv_1")

    found = header_mismatches(macro, schematic_of("subcell__inv_1"))

    assert found == ["pin order is ['A', 'VGND', 'VPB', 'VNB', 'VPWR', 'Y'], "
                     "not ['A', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y']"]


def test_size_off_the_site_fails():
    macro = read_macro(LEF / "subcell__inv_1.lef", "subcell__inv_1")
    macro.size = (Decimal("1.445"), Decimal("3.330"))

    found = header_mismatches(macro, schematic_of("subcell__inv_1"))

    assert found == ["SIZE width 1.445 is no multiple of the site width 0.48"]


# READER ERRORS

@pytest.mark.parametrize("case, line, words", [
    ("lef_garbled_size.lef", 7, "unparsed line: SIZE 1.440 BY 3.33O ;"),
    ("lef_garbled_rect.lef", 11, "unparsed line: RECT 0.570 1.415 1.285 ;"),
    ("lef_unknown_statement.lef", 5, "unparsed line: SOURCE USER ;"),
    ("lef_rect_before_layer.lef", 7, "RECT before any LAYER in OBS"),
    ("lef_end_mismatch.lef", 8, "END A inside PIN Y"),
    ("lef_second_use.lef", 8, "second USE in VPWR"),
    ("lef_truncated.lef", 7, "file ends inside PIN A of MACRO subcell__inv_1"),
    ("lef_no_end_library.lef", 6, "file ends without END LIBRARY"),
    ("lef_no_size.lef", 3, "MACRO subcell__inv_1 has no SIZE"),
])
def test_reader_names_file_and_line(case, line, words):
    path = CASES / case

    with pytest.raises(LefError) as error:
        read_macros(path)

    assert str(error.value) == f"{path}:{line}: {words}"


def test_reader_refuses_a_library_without_macro():
    path = CASES / "lef_no_macro.lef"

    with pytest.raises(LefError, match="no MACRO"):
        read_macros(path)


def test_reader_refuses_a_missing_file():
    path = CASES / "lef_absent.lef"
    assert not path.exists()

    with pytest.raises(LefError, match=re.escape(f"{path}: no such LEF file")):
        read_macros(path)


def test_reader_refuses_a_folder(tmp_path):
    with pytest.raises(LefError, match=re.escape(f"{tmp_path}: a folder, not a LEF file")):
        read_macros(tmp_path)


def test_reader_refuses_an_unknown_macro():
    with pytest.raises(LefError, match="no MACRO subcell__nand2_1"):
        read_macro(LEF / "subcell__inv_1.lef", "subcell__nand2_1")


# THE KIT'S LEF

def macro_lines(path):
    return len(re.findall(r"^MACRO \S+[ \t]*$", Path(path).read_text(), flags=re.MULTILINE))


@pytest.fixture(scope="module")
def hs_lef(flow_home):
    return require_file(flow_home / "platforms" / "sky130hs" / "lef" / "sky130_fd_sc_hs_merged.lef")


@pytest.fixture(scope="module")
def hd_lef(pdk_root):
    return require_file(pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef")


@pytest.fixture(scope="module")
def hs_macros(hs_lef):
    return read_macros(hs_lef)


@pytest.fixture(scope="module")
def hd_macros(hd_lef):
    return read_macros(hd_lef)


def test_reads_every_hs_macro(hs_lef, hs_macros):
    assert len(hs_macros) == macro_lines(hs_lef) > 300


def test_reads_every_hd_macro(hd_lef, hd_macros):
    assert len(hd_macros) == macro_lines(hd_lef) > 400


def test_hs_inv_1(hs_macros):
    macro = hs_macros["sky130_fd_sc_hs__inv_1"]

    assert macro.macro_class == "CORE"
    assert macro.foreign is None
    assert macro.origin == (0, 0)
    assert macro.size == (Decimal("1.44"), Decimal("3.33"))
    assert macro.symmetry == ("X", "Y")
    assert macro.site == "unit"
    assert [(pin.name, pin.direction, pin.use) for pin in macro.pins] == [
        ("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"), ("VGND", "INOUT", "GROUND"),
        ("VNB", "INOUT", "GROUND"), ("VPB", "INOUT", "POWER"), ("VPWR", "INOUT", "POWER")]


def test_hs_pin_without_use(hs_macros):
    macro = hs_macros["sky130_fd_sc_hs__diode_2"]

    assert macro.macro_class == "CORE ANTENNACELL"
    assert (macro.pin("DIODE").direction, macro.pin("DIODE").use) == ("INPUT", None)


def test_hs_tap(hs_macros):
    macro = hs_macros["sky130_fd_sc_hs__tapvpwrvgnd_1"]

    assert macro.macro_class == "CORE WELLTAP"
    assert macro.pin_names == ["VGND", "VPWR"]


def test_hd_inv_1(hd_macros):
    macro = hd_macros["sky130_fd_sc_hd__inv_1"]

    assert macro.foreign == "sky130_fd_sc_hd__inv_1"
    assert macro.size == (Decimal("1.38"), Decimal("2.72"))
    assert macro.symmetry == ("X", "Y", "R90")
    assert macro.site == "unithd"
    assert macro.pin_names == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert macro.pin("Y").direction == "OUTPUT"


def test_hd_fill_and_double_row_tap(hd_macros):
    fill = hd_macros["sky130_fd_sc_hd__fill_1"]
    tap = hd_macros["sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"]

    assert fill.macro_class == "CORE SPACER"
    assert tap.macro_class == "CORE WELLTAP"
    assert (tap.size[1], tap.site) == (Decimal("5.44"), "unithddbl")
