import importlib.util
import re

import klayout.db as db
import pytest

from subcell_audit.audit import audit_cell
from subcell_audit.library import Library
from subcell_audit.template import load_template
from support import CASES, FAULTS, LEF, ROOT, require_file

TEMPLATES = ROOT / "templates"
HD = "sky130_fd_sc_hd"

spec = importlib.util.spec_from_file_location("audit_copies", CASES / "audit_copies.py")
copies = importlib.util.module_from_spec(spec)
spec.loader.exec_module(copies)


@pytest.fixture(scope="module")
def hd(pdk_root):
    template = load_template(TEMPLATES / f"{HD}.toml")
    gds = require_file(pdk_root / "sky130A" / "libs.ref" / HD / "gds" / f"{HD}.gds")
    layout = db.Layout()
    layout.read(str(gds))
    return template, layout, require_file(pdk_root / "sky130A" / "libs.ref" / HD / "lef" / f"{HD}.lef")


def audit_copy(hd, tmp_path, cell, edit_gds=None, edit_lef=None):
    template, layout, lef = hd
    gds, lef_copy = copies.kit_copy(layout, lef, f"{HD}__{cell}", tmp_path, edit_gds, edit_lef)
    return audit_cell(Library(template, [str(gds)], [str(lef_copy)]), f"{HD}__{cell}")


def found(result, check=None):
    """(severity, kind) of each finding, in order."""
    assert result.errors == {}, result.errors
    return sorted((finding.severity, finding.kind) for finding in result.findings
                  if check is None or finding.check == check)


def lines(result):
    return [finding.line() for finding in result.findings]


# CASE 1: THE HD MET1 RAIL WIDTH IS THE PLATFORM'S FOLLOWPIN WIDTH

def test_hd_met1_rail_width_is_the_followpin_width(hd, flow_home):
    text = require_file(flow_home / "platforms" / "sky130hd" / "pdn.tcl").read_text()
    widths = re.findall(r"-layer \{met1\} -width \{([\d.]+)\}.*-followpins", text)
    assert widths and float(widths[0]) == hd[0].rails["met1"]


def test_met1_rail_narrow_over_600_nm(hd, tmp_path):
    result = audit_copy(hd, tmp_path, "buf_1", copies.narrow_met1_rail)
    assert found(result, "rails") == [("error", "narrow met1 rail")], lines(result)
    finding = next(finding for finding in result.findings if finding.check == "rails")
    assert finding.measured == "0.47 um wide" and 0.3 <= finding.x_um <= 0.9


# CASE 2: A SLOT INSIDE THE LI1 RAIL

def test_slot_inside_li1_rail(hd, tmp_path):
    result = audit_copy(hd, tmp_path, "buf_1", copies.li1_rail_slot)
    assert found(result, "rails") == [("error", "narrow li1 rail")], lines(result)
    finding = next(finding for finding in result.findings if finding.check == "rails")
    assert finding.measured == "0.095 um wide" and 0.96 <= finding.x_um <= 1.15


# CASE 3: LABELS AND PIN SHAPES OF THE CELL ITSELF

def test_sparecell_reads_its_own_labels(hd, tmp_path):
    result = audit_copy(hd, tmp_path, "macro_sparecell")
    assert found(result, "lefgds") == [], lines(result)


# CASE 4: NO PIN SHAPE, AND PART OF A PIN IN OBS

def test_pin_with_no_pin_shape_is_not_measured_and_obs_part_is_found(hd, tmp_path):
    result = audit_copy(hd, tmp_path, "buf_1", copies.no_pin_shapes, copies.x_partly_in_obs)
    assert ("error", "pin metal under OBS") in found(result, "lefgds"), lines(result)
    obstruction = next(finding for finding in result.findings if finding.kind == "pin metal under OBS")
    assert "pin X's li1" in obstruction.measured and (obstruction.x_um, obstruction.y_um) == (1.025, 1.56)
    unmeasured = {item.what: item.why for item in result.unmeasured}
    assert unmeasured["coverage of pin X"] == "no pin shape on 67/16 or 68/16 on its net"


# CASE 5: A MET1 PIN OVER ITS LI1 PIN SHAPE

@pytest.mark.parametrize("cell, pin", [("buf_1", "VGND"), ("dfsbp_1", "SET_B"), ("xor2_2", "B"), ("clkinv_16", "A")])
def test_met1_pin_over_li1_pin_shape_is_a_note(hd, tmp_path, cell, pin):
    result = audit_copy(hd, tmp_path, cell)
    notes = [finding for finding in result.findings if f"pin {pin} " in finding.measured]
    assert [(finding.severity, finding.kind) for finding in notes] == [
        ("note", "met1 pin over its li1 pin shape through an mcon")], lines(result)
    assert "covers 100.00 % of its pin shapes from above" in notes[0].measured
    assert [finding for finding in result.findings if finding.severity != "note"] == []


# CASE 6: A LEF SHAPE JOINED THROUGH POLY

def test_lef_shape_joined_through_poly_is_a_note(hd, tmp_path):
    result = audit_copy(hd, tmp_path, "a31oi_2")
    assert found(result, "lefgds") == [("note", "LEF pin shape joined to its net through poly")], lines(result)


def test_lef_shape_off_its_net_without_poly_is_an_error(hd, tmp_path):
    """The same A1 island with its licon removed: nothing joins it to A1 any more."""

    def no_licon_under_island(layout, cell):
        licon = db.Region(cell.shapes(layout.layer(66, 44)))
        island = db.Region(db.Box(2905, 995, 3075, 1325))
        copies.replace(layout, cell, (66, 44), licon - licon.interacting(island))

    result = audit_copy(hd, tmp_path, "a31oi_2", no_licon_under_island)
    assert found(result, "lefgds") == [("error", "LEF pin shape off its net")], lines(result)


# CASES 7 AND 10: OFF-GRID VERTICES ON A MARKER AND ON A MASK LAYER

def test_off_grid_marker_vertex_is_a_warning(hd, tmp_path):
    result = audit_copy(hd, tmp_path, "a2111oi_1")
    assert found(result, "grid") == [("warning", "vertex off the manufacturing grid on a marker layer")]
    assert "4 vertices off it on 122/16" in result.findings[0].measured


def test_off_grid_poly_vertex_is_an_error_beside_the_marker_warning(hd, tmp_path):
    result = audit_copy(hd, tmp_path, "a2111oi_1", copies.poly_vertex_moved)
    assert found(result, "grid") == [("error", "vertex off the manufacturing grid on a mask layer"),
                                     ("warning", "vertex off the manufacturing grid on a marker layer")]
    mask = next(finding for finding in result.findings if "mask" in finding.kind)
    assert mask.measured == "1 vertices off it on 66/20"


# CASE 8: ONE FINDING FOR A SHORT LI1 RAIL

def test_level_shifter_middle_rail_is_one_finding(hd, tmp_path):
    result = audit_copy(hd, tmp_path, "lpflow_lsbuf_lh_isowell_4")
    assert found(result, "rails") == [("warning", "short li1 rail at an inner row edge")], lines(result)
    rail = next(finding for finding in result.findings if finding.check == "rails")
    assert "first gap from x = 1.89 to 4.89 um" in rail.measured


def test_short_li1_rail_at_an_outer_edge_is_an_error(hd, tmp_path):
    def cut(layout, cell):
        li1 = db.Region(cell.shapes(layout.layer(67, 20)))
        copies.replace(layout, cell, (67, 20), li1 - db.Region(db.Box(0, -85, 100, 85)))

    result = audit_copy(hd, tmp_path, "buf_1", cut)
    assert found(result, "rails") == [("error", "short li1 rail")], lines(result)


# CASE 9: SUPPLY PINS ABOVE MET1

def test_probe_cell_supply_on_upper_metals_is_a_note(hd, tmp_path):
    result = audit_copy(hd, tmp_path, "probec_p_8")
    notes = [finding for finding in result.findings if finding.kind == "pin on layers that the audit does not trace"]
    assert [finding.severity for finding in notes] == ["note", "note"]
    assert all("LEF pin on met3, met4, met5" in finding.measured for finding in notes)
    assert [finding for finding in result.findings if finding.severity != "note"] == []


# CASE 11: EACH LABELLED PIECE TRACED ON ITS OWN

def test_mux4_s0_clean_is_a_note(hd, tmp_path):
    result = audit_copy(hd, tmp_path, "mux4_2")
    assert found(result, "lefgds") == [("note", "pin shape outside the LEF pin, joined to it through metal")]


def test_mux4_s0_cut_is_an_error(hd, tmp_path):
    result = audit_copy(hd, tmp_path, "mux4_2", copies.s0_li1_cut)
    kinds = found(result, "lefgds")
    assert ("error", "pin shape that no metal of the LEF pin reaches") in kinds, lines(result)
    error = next(finding for finding in result.findings if finding.severity == "error")
    assert "pin S0" in error.measured and error.x_um == 0.145 and error.y_um < 1.29


# CASE 12: LABELS ONLY IN A CHILD CELL

def test_labels_in_a_child_cell_with_the_uncovered_pin(tmp_path):
    name = "subcell__carrymux_1"
    source = db.Layout()
    source.read(str(require_file(ROOT / "build" / "gds" / f"{name}.gds")))
    copies.labels_into_child(source, source.cell(name))
    gds = copies.copy_gds(source, name, tmp_path / f"{name}.gds")
    lef = copies.patched_lef(LEF / f"{name}.lef", FAULTS / "lef_pin_uncovered.patch", tmp_path / "project")
    result = audit_cell(Library(load_template(TEMPLATES / "subcell.toml"), [str(gds)], [str(lef)]), name)
    kinds = found(result, "lefgds")
    assert kinds.count(("error", "pin labelled only in a child cell")) == 6, lines(result)
    assert ("error", "LEF pin shape off its net") in kinds
    assert "pin A on li1 off the net" in next(finding.measured for finding in result.findings
                                             if finding.kind == "LEF pin shape off its net")


def test_clean_carrymux_with_labels_in_the_cell_itself(tmp_path):
    name = "subcell__carrymux_1"
    gds = require_file(ROOT / "build" / "gds" / f"{name}.gds")
    result = audit_cell(Library(load_template(TEMPLATES / "subcell.toml"), [str(gds)], [str(LEF / f"{name}.lef")]),
                        name)
    assert found(result) == [] and result.unmeasured == []
