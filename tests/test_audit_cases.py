import re

import klayout.db as db
import pytest

from subcell_audit.audit import abut, audit_cell
from subcell_audit.library import Library
from subcell_audit.template import load_template
from support import FAULTS, LEF, ROOT, load_case, require_file

TEMPLATES = ROOT / "templates"
HD = "sky130_fd_sc_hd"

copies = load_case("audit_copies")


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
    """Its only net finding is the tie of LO to VGND through the poly.short resistor of its conb_1."""
    result = audit_copy(hd, tmp_path, "macro_sparecell")
    assert found(result, "lefgds") == [("note", "two pins joined through poly.short")], lines(result)


# CASE 4: NO PIN SHAPE, AND PART OF A PIN IN OBS

def test_pin_with_no_pin_shape_is_not_measured_and_obs_part_is_found(hd, tmp_path):
    result = audit_copy(hd, tmp_path, "buf_1", copies.no_pin_shapes, copies.x_partly_in_obs)
    assert ("error", "pin metal under OBS") in found(result, "lefgds"), lines(result)
    obstruction = next(finding for finding in result.findings if finding.kind == "pin metal under OBS")
    assert "pin X's li1" in obstruction.measured and (obstruction.x_um, obstruction.y_um) == (1.025, 1.56)
    unmeasured = {item.what: item.why for item in result.unmeasured}
    assert unmeasured["coverage of pin X"] == "no pin shape on 67/16 on its net"


# CASE 5: A MET1 PIN OVER ITS LI1 PIN SHAPE

@pytest.mark.parametrize("cell, pin", [("buf_1", "VGND"), ("dfsbp_1", "SET_B"), ("xor2_2", "B"), ("clkinv_16", "A")])
def test_met1_pin_over_li1_pin_shape_is_a_note(hd, tmp_path, cell, pin):
    result = audit_copy(hd, tmp_path, cell)
    checked = [finding for finding in result.findings if finding.check == "lefgds"]
    notes = [finding for finding in checked if f"pin {pin} " in finding.measured]
    assert [(finding.severity, finding.kind) for finding in notes] == [
        ("note", "met1 pin over its li1 pin shape through an mcon")], lines(result)
    assert "covers 100.00 % of its pin shapes from above" in notes[0].measured
    assert [finding for finding in checked if finding.severity != "note"] == []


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
    assert found(result, "lefgds") == [("error", "LEF pin shape over metal of an unlabelled net")], lines(result)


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

CARRYMUX = "subcell__carrymux_1"


def carrymux_with_labels_in_a_child(tmp_path):
    source = db.Layout()
    source.read(str(require_file(ROOT / "build" / "gds" / f"{CARRYMUX}.gds")))
    copies.labels_into_child(source, source.cell(CARRYMUX))
    return copies.copy_gds(source, CARRYMUX, tmp_path / f"{CARRYMUX}.gds")


def test_labels_in_a_child_cell_with_the_uncovered_pin(tmp_path):
    gds = carrymux_with_labels_in_a_child(tmp_path)
    lef = copies.patched_lef(LEF / f"{CARRYMUX}.lef", FAULTS / "lef_pin_uncovered.patch", tmp_path / "project")
    result = audit_cell(Library(load_template(TEMPLATES / "subcell.toml"), [str(gds)], [str(lef)]), CARRYMUX)
    kinds = found(result, "lefgds")
    assert kinds.count(("error", "pin labelled only in a child cell")) == 6, lines(result)
    assert ("error", "LEF pin shape over no drawn metal") in kinds
    assert "pin A's LEF li1 over no drawn li1" in next(finding.measured for finding in result.findings
                                                      if finding.kind == "LEF pin shape over no drawn metal")


def test_clean_carrymux_with_labels_in_the_cell_itself(tmp_path):
    gds = require_file(ROOT / "build" / "gds" / f"{CARRYMUX}.gds")
    result = audit_cell(Library(load_template(TEMPLATES / "subcell.toml"), [str(gds)], [str(LEF / f"{CARRYMUX}.lef")]),
                        CARRYMUX)
    assert found(result) == [] and result.unmeasured == []


# THE NET RULES
# Each case is a copy of a kit cell with one defect drawn in, beside the clean copy of the same cell.

HS = "sky130_fd_sc_hs"


@pytest.fixture(scope="module")
def hs(flow_home):
    template = load_template(TEMPLATES / f"{HS}.toml")
    gds = require_file(flow_home / "platforms" / "sky130hs" / "gds" / f"{HS}.gds")
    layout = db.Layout()
    layout.read(str(gds))
    return template, layout, require_file(flow_home / "platforms" / "sky130hs" / "lef" / f"{HS}_merged.lef")


def audit_hs_copy(hs, tmp_path, cell, edit_gds=None, edit_lef=None):
    template, layout, lef = hs
    gds, lef_copy = copies.kit_copy(layout, lef, f"{HS}__{cell}", tmp_path, edit_gds, edit_lef)
    return audit_cell(Library(template, [str(gds)], [str(lef_copy)]), f"{HS}__{cell}")


def of_kind(result, kind):
    return [finding for finding in result.findings if finding.kind == kind]


# CASE 1 OF THE NET RULES: TWO PINS ON ONE NET (DR-31)

def test_inv_1_clean_has_no_join(hd, tmp_path):
    result = audit_copy(hd, tmp_path, "inv_1")
    assert found(result, "lefgds") == [], lines(result)


def test_inv_1_with_a_and_y_bridged_on_met1_is_an_error(hd, tmp_path):
    result = audit_copy(hd, tmp_path, "inv_1", copies.bridge_a_to_y, copies.bridge_in_obs)
    assert found(result, "lefgds") == [("error", "two pins on one net")], lines(result)
    assert result.findings[0].measured == "labels A and Y on one net through li1, mcon and met1"


def test_conb_1_joins_through_poly_short_are_notes(hd, tmp_path):
    result = audit_copy(hd, tmp_path, "conb_1")
    assert found(result, "lefgds") == [("note", "two pins joined through poly.short")] * 2, lines(result)
    assert sorted(finding.measured for finding in result.findings) == [
        "labels HI and VPWR on one net through licon and poly", "labels LO and VGND on one net through licon and poly"]


def test_conb_1_join_through_poly_without_short_is_an_error(hd, tmp_path):
    """The same cell with the poly.short marker of the HI resistor removed."""

    def no_short_over_hi(layout, cell):
        short = db.Region(cell.shapes(layout.layer(66, 15)))
        copies.replace(layout, cell, (66, 15), short - short.interacting(db.Region(db.Box(105, 1160, 585, 1205))))

    result = audit_copy(hd, tmp_path, "conb_1", no_short_over_hi)
    assert found(result, "lefgds") == [("error", "two pins joined through poly"),
                                       ("note", "two pins joined through poly.short")], lines(result)
    assert of_kind(result, "two pins joined through poly")[0].measured == \
        "labels HI and VPWR on one net through licon and poly"


def test_hs_platform_body_squares_are_joins_of_one_supply_use(hs, tmp_path):
    """The sky130hs platform's merged LEF puts VNB and VPB as 0.25 um squares on met1 over the rails, 5 nm
    past each rail's inner edge."""
    result = audit_hs_copy(hs, tmp_path, "inv_1")
    joins = of_kind(result, "two supply pins of one use on one net")
    assert sorted(finding.measured for finding in joins) == [
        "LEF shape of pin VNB on met1 lies on the net of VGND", "LEF shape of pin VPB on met1 lies on the net of VPWR"]
    assert {finding.severity for finding in joins} == {"warning"}
    assert of_kind(result, "LEF pin with no label in the GDS") == []
    slivers = sorted(finding.measured for finding in of_kind(result, "LEF pin shape over no drawn metal"))
    assert slivers == ["0.0012 um2 of pin VNB's LEF met1 over no drawn met1, 98.00 % of its LEF met1 on the net of VGND",
                       "0.0012 um2 of pin VPB's LEF met1 over no drawn met1, 98.00 % of its LEF met1 on the net of VPWR"]
    assert of_kind(result, "LEF pin shape over metal of an unlabelled net") == []


def test_hs_sdfrtp_1_clk_lef_li1_over_no_drawn_li1(hs, tmp_path):
    """CLK's LEF li1 is the two rectangles of its PORT, read from the copy's LEF text, against the li1 (67/20)
    of the copy's GDS, flattened. Every drawn li1 under them is CLK's, so the part under no li1 is all that is
    off the net."""
    result = audit_hs_copy(hs, tmp_path, "sdfrtp_1")
    name = f"{HS}__sdfrtp_1"
    text = (tmp_path / f"{name}.lef").read_text()
    port = re.search(r"PIN CLK\n.*?LAYER li1 ;\n(.*?)\n    END", text, re.S).group(1)
    lef = db.Region()
    for corners in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", port):
        lef.insert(db.Box(*(round(float(value) * 1000) for value in corners)))
    assert lef.count() == 2
    layout = db.Layout()
    layout.read(str(tmp_path / f"{name}.gds"))
    li1 = db.Region(layout.cell(name).begin_shapes_rec(layout.find_layer(67, 20)))
    bare = round((lef - li1).area() / 1e6, 4)
    on = 100 * (lef & li1).area() / lef.area()
    clk = [finding for finding in result.findings if "pin CLK's" in finding.measured]
    assert [(finding.kind, finding.measured) for finding in clk] == [
        ("LEF pin shape over no drawn metal",
         f"{bare} um2 of pin CLK's LEF li1 over no drawn li1, {on:.2f} % of its LEF li1 on the pin's net")]
    assert clk[0].measured.startswith("0.2317 um2") and (clk[0].x_um, clk[0].y_um) == (3.785, 0.92)


# CASE 2 OF THE NET RULES: AN ISOLATED GATE (DR-32)

def test_dfstp_1_clean_has_no_isolated_gate(hs, tmp_path):
    result = audit_hs_copy(hs, tmp_path, "dfstp_1")
    assert of_kind(result, "isolated gate") == [], lines(result)


def test_dfstp_1_with_set_b_cut_from_its_gate_is_an_error(hs, tmp_path):
    result = audit_hs_copy(hs, tmp_path, "dfstp_1", copies.set_b_li1_cut)
    gates = of_kind(result, "isolated gate")
    assert [finding.severity for finding in gates] == ["error"], lines(result)
    assert 4.5 < gates[0].x_um < 5.4


def test_carrymux_with_labels_in_a_child_has_no_gate_finding(tmp_path):
    gds = carrymux_with_labels_in_a_child(tmp_path)
    result = audit_cell(Library(load_template(TEMPLATES / "subcell.toml"), [str(gds)], [str(LEF / f"{CARRYMUX}.lef")]),
                        CARRYMUX)
    assert found(result, "lefgds") == [("error", "pin labelled only in a child cell")] * 6, lines(result)


# CASE 3 OF THE NET RULES, AND CASE 9: PINS ON THE UPPER METALS (DR-34)

def test_probec_p_8_intact_shows_the_findings_of_its_own_lef(hd, tmp_path):
    result = audit_copy(hd, tmp_path, "probec_p_8")
    errors = sorted((finding.kind, finding.x_um, finding.y_um, finding.measured) for finding in result.findings
                    if finding.severity == "error" and finding.check == "lefgds")
    assert errors == [
        ("metal under neither PIN nor OBS", 1.06, 0.56, "0.26 um2 of met5"),
        ("pin metal under OBS", -0.715, 1.03, "0.2496 um2 of pin X's met3 under a LEF OBS"),
        ("pin metal under OBS", 4.36, -0.355, "0.01 um2 of pin VGND's met5 under a LEF OBS"),
        ("pin metal under OBS", 4.36, 2.975, "0.01 um2 of pin VPWR's met5 under a LEF OBS")], lines(result)
    assert of_kind(result, "pin on layers that the audit does not trace") == []
    # Its met1 rail tabs, from y -0.13 to 0.13 um and from 2.59 to 2.85 um, run to x 5.84 um, 0.32 um past the
    # right edge at 5.52 um and past the template's 0.24 um.
    assert [(finding.kind, finding.x_um, finding.y_um, finding.measured) for finding in result.findings
            if finding.check == "abutment"] == [
        ("shape past an edge farther than the template's reach", 5.52, -0.13,
         "met1 0.32 um past the right edge, to x 5.84 um, where the template's reach is 0.24 um")], lines(result)


def test_probec_p_8_with_its_upper_metals_deleted_is_an_error(hd, tmp_path):
    """Every LEF shape on met3 to met5 is left over no metal, X's met2 over a met2 piece that no label reaches
    once via2 is gone, and the labelled rails reach no LEF shape."""
    result = audit_copy(hd, tmp_path, "probec_p_8", copies.upper_metals_deleted)
    off = sorted(re.match(r"[\d.]+ um2 of pin (\w+)'s LEF (\w+) over no drawn \2, 0.00 % of its LEF \2 on the pin's "
                          r"net$", finding.measured).groups()
                 for finding in of_kind(result, "LEF pin shape over no drawn metal"))
    assert off == [(pin, metal) for pin in ("VGND", "VPWR", "X") for metal in ("met3", "met4", "met5")], lines(result)
    [met2] = of_kind(result, "LEF pin shape over metal of an unlabelled net")
    assert met2.measured == ("0.2156 um2 of pin X's LEF met2 over met2 of an unlabelled net, 0.00 % of its LEF met2 on "
                             "the pin's net")
    open_rails = of_kind(result, "pin shape that no metal of the LEF pin reaches")
    assert sorted(finding.measured.split(":")[0] for finding in open_rails) == ["pin VGND", "pin VPWR"]
    assert {finding.severity for finding in result.findings} == {"error"}


# CASE 4 OF THE NET RULES: AN INNER LI1 RAIL OPEN AT A SIDE EDGE

@pytest.mark.parametrize("edit, gap", [(copies.inner_rail_cut_at_left, "x = 0.0 to 0.1 um"),
                                       (copies.inner_rail_left_short, "x = 0.0 to 1.49 um")])
def test_inner_rail_gap_at_a_side_edge_is_an_error(hd, tmp_path, edit, gap):
    result = audit_copy(hd, tmp_path, "lpflow_lsbuf_lh_isowell_4", edit)
    rails = [finding for finding in result.findings if finding.check == "rails"]
    assert [(finding.severity, finding.kind) for finding in rails] == [
        ("error", "inner li1 rail open at a side edge")], lines(result)
    assert f"gap at the side edge from {gap}" in rails[0].measured


# CASE 6 OF THE NET RULES: A PIN JOINED THROUGH POLY ON AN OUTPUT

def test_a31oi_2_a1_as_an_output_joined_through_poly_is_a_warning(hd, tmp_path):
    result = audit_copy(hd, tmp_path, "a31oi_2", edit_lef=copies.a1_as_output)
    assert found(result, "lefgds") == [("warning", "LEF pin shape joined to its net through poly on an output")]


# HD PROFILES AGAINST EACH OTHER
# The hd template lets a logic edge start its psdm at 1.015 um, and its tap profile ends psdm at 0.975 um, so
# two edges that each match a profile leave psdm 0.04 um apart across the joint.

@pytest.mark.xfail(strict=True, reason="plan:miss:hd_profiles_clash in signoff/pending: the hd template's logic "
                                       "and tap profiles do not abut cleanly at every end that they allow")
def test_edges_that_match_the_hd_profiles_abut_cleanly(hd, tmp_path):
    template, layout, lef = hd
    files = [copies.kit_copy(layout, lef, f"{HD}__tapvpwrvgnd_1", tmp_path / "tap"),
             copies.kit_copy(layout, lef, f"{HD}__inv_1", tmp_path / "inv", copies.psdm_from_the_nsdm_top)]
    library = Library(template, [str(gds) for gds, _ in files], [str(lef_copy) for _, lef_copy in files])
    results = [audit_cell(library, name, ("implants", "abutment")) for name in (f"{HD}__tapvpwrvgnd_1", f"{HD}__inv_1")]
    assert all(result.errors == {} for result in results)
    assert [found(result, "implants") for result in results] == [[], []]
    abut(results, template)
    assert [found(result, "abutment") for result in results] == [[], []]
