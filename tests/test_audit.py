import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from subcell_audit.audit import CHECKS, audit_cell
from subcell_audit.checks import SEVERITIES, Finding, lefgds, rails
from subcell_audit.cli import main
from subcell_audit.library import Library
from subcell_audit.nets import Nets, drawn_layers
from subcell_audit.template import TemplateError, load_template
from support import CASES, ROOT, cell_names, changed_template, require_file

TEMPLATES = ROOT / "templates"
WIDTH = 960                         # two sites of our template, in database units


# A TEST CELL, DRAWN HERE
# Two sites wide, with both rails on li1 and met1 tied by mcons, and one input A on li1. A diff, a poly and a
# tap with its licon lie apart, more than the spacing rule plus the reach from every edge, so that the cell
# draws every layer that a library must draw and abuts itself cleanly.

def draw(path, move=None):
    """The test cell t; move maps a part ('vertex', 'met1_rail', 'li1_rail', 'nwell') to its changed box,
    'extra' to a list of (layer, box) drawn besides and 'labels' to a list of (layer, text, x, y)."""
    move = move or {}
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")

    def box(layer, *corners):
        cell.shapes(layout.layer(*layer)).insert(db.Box(*corners))

    box((235, 4), 0, 0, WIDTH, 3330)
    box((81, 4), 0, 0, WIDTH, 3330)
    box((64, 20), *move.get("nwell", (-190, 1660, WIDTH + 190, 3520)))
    box((93, 44), 0, -190, WIDTH, 1660)
    box((94, 20), 0, 1660, WIDTH, 3520)
    box((78, 44), 0, 1660, WIDTH, 3140)
    box((65, 20), 300, 2850, 660, 3000)
    box((66, 20), 300, 2360, 660, 2420)
    box((65, 44), 300, 2480, 660, 2780)
    box((66, 44), 395, 2545, 565, 2715)
    box((68, 20), *move.get("met1_rail", (0, -240, WIDTH, 240)))
    box((68, 20), 0, 3090, WIDTH, 3570)
    box((68, 16), 0, -240, WIDTH, 240)
    box((68, 16), 0, 3090, WIDTH, 3570)
    box((67, 20), *move.get("li1_rail", (0, -85, WIDTH, 85)))
    box((67, 20), 0, 3245, WIDTH, 3415)
    for x in (155, 635):
        box((67, 44), x, -85, x + 170, 85)
        box((67, 44), x, 3245, x + 170, 3415)
    pin = (155, 1000, 370, 1750)
    box((67, 20), *pin)
    box((67, 16), *pin)
    cell.shapes(layout.layer(67, 5)).insert(db.Text("A", db.Trans(285, 1250)))
    cell.shapes(layout.layer(68, 5)).insert(db.Text("VGND", db.Trans(480, 0)))
    cell.shapes(layout.layer(68, 5)).insert(db.Text("VPWR", db.Trans(480, 3330)))
    if "vertex" in move:
        box((66, 20), *move["vertex"])
    for layer, corners in move.get("extra", ()):
        box(layer, *corners)
    for layer, text, x, y in move.get("labels", ()):
        cell.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


def lef_text(pin=(0.155, 1.000, 0.370, 1.750), size="0.960 BY 3.330"):
    rect = " ".join(f"{value:.3f}" for value in pin)
    rails = {"VGND": ("-0.240 0.960 0.240", "-0.085 0.960 0.085"), "VPWR": ("3.090 0.960 3.570", "3.245 0.960 3.415")}
    text = ["VERSION 5.7 ;", "  BUSBITCHARS \"[]\" ;", "  DIVIDERCHAR \"/\" ;", "MACRO t", "  CLASS CORE ;",
            "  FOREIGN t ;", "  ORIGIN 0.000 0.000 ;", f"  SIZE {size} ;", "  SYMMETRY X Y ;", "  SITE unit ;",
            "  PIN A", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT", "      LAYER li1 ;",
            f"        RECT {rect} ;", "    END", "  END A"]
    for name, (met1, li1) in rails.items():
        low, right, high = met1.split()
        li1_low, _, li1_high = li1.split()
        text += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {'GROUND' if name == 'VGND' else 'POWER'} ;",
                 "    PORT", "      LAYER met1 ;", f"        RECT 0.000 {low} {right} {high} ;",
                 "      LAYER li1 ;", f"        RECT 0.000 {li1_low} {right} {li1_high} ;", "    END", f"  END {name}"]
    text += ["END t", "END LIBRARY", ""]
    return "\n".join(text)


@pytest.fixture
def ours():
    return load_template(TEMPLATES / "subcell.toml")


def audit_test_cell(tmp_path, template, move=None, lef=None):
    gds = draw(tmp_path / "t.gds", move)
    path = tmp_path / "t.lef"
    path.write_text(lef or lef_text())
    library = Library(template, [str(gds)], [str(path)])
    return audit_cell(library, "t")


def kinds(result, check=None):
    return sorted(finding.kind for finding in result.findings if check is None or finding.check == check)


def test_test_cell_is_clean(tmp_path, ours):
    result = audit_test_cell(tmp_path, ours)
    assert result.errors == {} and result.findings == [], [finding.line() for finding in result.findings]


# GRID

def test_vertex_one_unit_off_the_grid(tmp_path, ours):
    assert kinds(audit_test_cell(tmp_path, ours, {"vertex": (400, 2000, 600, 2200)}), "grid") == []
    result = audit_test_cell(tmp_path, ours, {"vertex": (401, 2000, 600, 2200)})
    assert kinds(result, "grid") == ["vertex off the manufacturing grid on a mask layer"]
    assert result.findings[0].measured == "2 vertices off it on 66/20"
    assert result.findings[0].severity == "error"


def test_vertex_off_the_grid_under_a_larger_shape(tmp_path, ours):
    """The grid check reads the shapes as drawn: a merge would hide the inner box's vertices."""
    result = audit_test_cell(tmp_path, ours, {"extra": [((66, 20), (400, 2000, 700, 2300)),
                                                        ((66, 20), (451, 2050, 600, 2200))]})
    assert kinds(result, "grid") == ["vertex off the manufacturing grid on a mask layer"]
    assert [finding.measured for finding in result.findings if finding.check == "grid"] == ["2 vertices off it on 66/20"]


@pytest.mark.parametrize("marker_first", [False, True])
def test_mask_and_marker_vertices_are_two_findings_in_either_order(tmp_path, ours, marker_first):
    """The lower-left off-grid vertex is on the marker layer in one order and on poly in the other: the mask
    finding is an error of its own either way."""
    low, high = (401, 1800, 600, 1900), (601, 2000, 700, 2200)
    marker, poly = (low, high) if marker_first else (high, low)
    result = audit_test_cell(tmp_path, ours, {"extra": [((122, 16), marker), ((66, 20), poly)]})
    found = {finding.kind: finding for finding in result.findings if finding.check == "grid"}
    assert sorted(found) == ["vertex off the manufacturing grid on a marker layer",
                             "vertex off the manufacturing grid on a mask layer"]
    assert found["vertex off the manufacturing grid on a mask layer"].measured == "2 vertices off it on 66/20"
    assert found["vertex off the manufacturing grid on a mask layer"].x_um == poly[0] / 1000
    assert found["vertex off the manufacturing grid on a marker layer"].severity == "warning"


def test_lef_size_one_unit_off_the_boundary(tmp_path, ours):
    result = audit_test_cell(tmp_path, ours, lef=lef_text(size="0.965 BY 3.330"))
    assert kinds(result, "grid") == ["LEF SIZE differs from the boundary"]


def test_width_off_the_site(tmp_path):
    template = load_template(TEMPLATES / "subcell.toml")
    template.site_width = 0.5
    result = audit_test_cell(tmp_path, template)
    assert kinds(result, "grid") == ["width is no whole number of sites"]


# RAILS

def test_rail_one_unit_narrow(tmp_path, ours):
    assert kinds(audit_test_cell(tmp_path, ours, {"met1_rail": (0, -240, WIDTH, 240)}), "rails") == []
    result = audit_test_cell(tmp_path, ours, {"met1_rail": (0, -239, WIDTH, 240)})
    assert kinds(result, "rails") == ["narrow met1 rail"]
    assert next(finding.measured for finding in result.findings if finding.check == "rails") == "0.479 um wide"


def test_rail_one_unit_short(tmp_path, ours):
    result = audit_test_cell(tmp_path, ours, {"li1_rail": (1, -85, WIDTH, 85)})
    assert "short li1 rail" in kinds(result, "rails")


def test_rail_shifted_is_misplaced(tmp_path, ours):
    result = audit_test_cell(tmp_path, ours, {"met1_rail": (0, -200, WIDTH, 280)})
    assert kinds(result, "rails") == ["misplaced met1 rail"]
    assert "y = 0.04 um" in next(finding.measured for finding in result.findings if finding.check == "rails")


@pytest.mark.parametrize("wide_first", [False, True])
def test_rail_gaps_are_summed_and_the_first_is_named(tmp_path, ours, wide_first):
    """Two gaps of 100 and 200 units in the li1 rail, in both orders: the covered length is the width less
    both, and the finding names the leftmost gap. Each piece has an mcon to the met1 rail, so each is rail."""
    gaps = [(220, 320), (540, 740)] if not wide_first else [(220, 420), (640, 740)]
    pieces = [(0, gaps[0][0]), (gaps[0][1], gaps[1][0]), (gaps[1][1], WIDTH)]
    extra = [((67, 20), (left, -85, right, 85)) for left, right in pieces]
    extra += [((67, 44), (left + 25, -85, left + 195, 85)) for left, _ in pieces]
    result = audit_test_cell(tmp_path, ours, {"li1_rail": (0, 0, 1, 1), "extra": extra})
    rail = [finding for finding in result.findings if finding.check == "rails"]
    assert [(finding.severity, finding.kind) for finding in rail] == [("error", "short li1 rail")]
    assert rail[0].measured == (f"li1 rail at y = 0.0 um covers 0.66 um of the width, first gap from "
                                f"x = {gaps[0][0] / 1000:g} to {gaps[0][1] / 1000:g} um")


def test_li1_strap_with_no_mcon_is_no_rail(tmp_path, ours):
    """An li1 strap crosses the VGND line in a gap of the li1 rail; with no mcon to the met1 rail it is
    another net's li1, so the gap stays a gap."""
    extra = [((67, 20), (0, -85, 400, 85)), ((67, 20), (560, -85, WIDTH, 85)), ((67, 20), (430, -200, 530, 300))]
    result = audit_test_cell(tmp_path, ours, {"li1_rail": (0, 0, 1, 1), "extra": extra})
    rail = [finding for finding in result.findings if finding.check == "rails"]
    assert [finding.kind for finding in rail] == ["short li1 rail"]
    assert "first gap from x = 0.4 to 0.56 um" in rail[0].measured


def test_missing_rail(tmp_path, ours):
    result = audit_test_cell(tmp_path, ours, {"met1_rail": (0, 100, WIDTH, 240)})
    assert "missing met1 rail" in kinds(result, "rails")


def test_li1_rail_with_no_met1_on_the_line_is_still_rail(tmp_path, ours):
    """With the VGND met1 rail gone, every li1 piece on the line is rail, so the li1 rail stays whole."""
    result = audit_test_cell(tmp_path, ours, {"met1_rail": (0, 1000, 1, 1001)})
    assert kinds(result, "rails") == ["missing met1 rail"]


@pytest.mark.parametrize("flip", [False, True])
def test_rail_report_names_the_narrowest_in_both_orders(flip):
    """Two narrow stretches of unequal width: the finding gives the narrower, whichever comes first."""
    region = db.Region()
    stretches = [(0, 400, 460), (400, 960, 430)]
    if flip:
        stretches = [(0, 560, 430), (560, 960, 460)]
    for left, right, height in stretches:
        region.insert(db.Box(left, -height // 2, right, height - height // 2))

    class Cell:
        name = "t"
        dbu = 0.001

    found = rails.rail(Cell(), "met1", region, 0, 0, WIDTH, 480, "VGND")
    assert [finding.measured for finding in found] == ["0.43 um wide"]


@pytest.mark.parametrize("flip", [False, True])
def test_rail_report_names_the_farthest_shift_in_both_orders(flip):
    region = db.Region()
    stretches = [(0, 400, 40), (400, 960, 90)]
    if flip:
        stretches = [(0, 560, 90), (560, 960, 40)]
    for left, right, shift in stretches:
        region.insert(db.Box(left, -240 + shift, right, 240 + shift))

    class Cell:
        name = "t"
        dbu = 0.001

    found = rails.rail(Cell(), "met1", region, 0, 0, WIDTH, 480, "VGND")
    assert [finding.measured for finding in found] == ["centred at y = 0.09 um"]


@pytest.mark.parametrize("gap, kind", [((0, 100), "inner li1 rail open at a side edge"),
                                       ((1, 100), "short li1 rail at an inner row edge"),
                                       ((WIDTH - 100, WIDTH), "inner li1 rail open at a side edge"),
                                       ((WIDTH - 100, WIDTH - 1), "short li1 rail at an inner row edge")])
def test_inner_li1_rail_gap_at_or_one_unit_inside_a_side_edge(gap, kind):
    region = db.Region(db.Box(0, -85, WIDTH, 85)) - db.Region(db.Box(gap[0], -85, gap[1], 85))

    class Cell:
        name = "t"
        dbu = 0.001

    found = rails.rail(Cell(), "li1", region, 0, 0, WIDTH, 170, "VPWR", inner=True)
    assert [(finding.severity, finding.kind) for finding in found] == [(SEVERITIES["rails"][kind], kind)]
    assert f"from x = {gap[0] / 1000} to {gap[1] / 1000} um" in found[0].measured


# SHAPES PAST AN EDGE
# A met1 tab on a rail reaches past one edge by the template's 0.24 um, or by one database unit more.

REACH = 240
TABS = {"left": (-REACH, -130, 160, 130), "right": (800, -130, WIDTH + REACH, 130),
        "bottom": (100, -REACH, 300, 0), "top": (100, 3330, 300, 3330 + REACH)}
PAST = {"left": ("x -0.241", (0.0, -0.13)), "right": ("x 1.201", (0.96, -0.13)),
        "bottom": ("y -0.241", (0.1, 0.0)), "top": ("y 3.571", (0.1, 3.33))}


def past_edge(result):
    return [finding for finding in result.findings if finding.check == "abutment"]


@pytest.mark.parametrize("side", list(TABS))
@pytest.mark.parametrize("more", [0, 1])
def test_tab_at_the_reach_and_one_unit_past_it(tmp_path, ours, side, more):
    tab = list(TABS[side])
    index = {"left": 0, "right": 2, "bottom": 1, "top": 3}[side]
    tab[index] += more if index > 1 else -more
    result = audit_test_cell(tmp_path, ours, {"extra": [((68, 20), tuple(tab))]})
    if not more:
        assert past_edge(result) == []
        return
    [finding] = past_edge(result)
    end, place = PAST[side]
    assert (finding.severity, finding.kind) == ("error", "shape past an edge farther than the template's reach")
    assert finding.measured == f"met1 0.241 um past the {side} edge, to {end} um, where the template's reach is 0.24 um"
    assert (finding.x_um, finding.y_um) == place
    assert finding.required == "0.24 um at most (abutment.met1.reach_um)"


@pytest.mark.parametrize("lower_farther", [False, True])
def test_tab_past_the_edge_is_measured_to_the_farthest(tmp_path, ours, lower_farther):
    """Tabs on both rails, reaching 0.29 and 0.34 um past the right edge in either order: the finding gives
    the farther, and lies at the bottom of the lower tab."""
    ends = (1300, 1250) if lower_farther else (1250, 1300)
    extra = [((68, 20), (800, -130, ends[0], 130)), ((68, 20), (800, 3200, ends[1], 3460))]
    [finding] = past_edge(audit_test_cell(tmp_path, ours, {"extra": extra}))
    assert finding.measured == "met1 0.34 um past the right edge, to x 1.3 um, where the template's reach is 0.24 um"
    assert (finding.x_um, finding.y_um) == (0.96, -0.13)


# LEF AGAINST GDS

def test_pin_one_unit_short_of_its_li1(tmp_path, ours):
    inside = audit_test_cell(tmp_path, ours, lef=lef_text(pin=(0.155, 1.000, 0.370, 1.750)))
    assert kinds(inside, "lefgds") == []
    past = audit_test_cell(tmp_path, ours, lef=lef_text(pin=(0.155, 1.000, 0.370, 1.751)))
    assert kinds(past, "lefgds") == ["LEF pin shape over no drawn metal"]


def test_pin_that_leaves_part_of_its_li1_uncovered(tmp_path, ours):
    result = audit_test_cell(tmp_path, ours, lef=lef_text(pin=(0.155, 1.000, 0.370, 1.375)))
    assert kinds(result, "lefgds") == ["metal under neither PIN nor OBS",
                                       "pin shape outside the LEF pin, joined to it through metal"]
    assert "covers 50.00 % of its pin shapes from above" in next(
        finding.measured for finding in result.findings if "outside" in finding.kind)


def test_net_is_traced_through_mcon(tmp_path, ours):
    """The li1 rails carry no label: only the mcons put them on the nets of VGND and VPWR."""
    gds = draw(tmp_path / "t.gds")
    (tmp_path / "t.lef").write_text(lef_text())
    cell = Library(ours, [str(gds)], [str(tmp_path / "t.lef")]).cell("t")
    nets = Nets(cell.name, cell.dbu, drawn_layers(cell, ours))
    ground = nets.at(("met1", 480, 0))
    assert len(ground) == 1 and nets.shapes(ground[0], "li1").bbox() == db.Box(0, -85, WIDTH, 85)
    assert nets.at(("li1", 285, 1250)) != ground


def test_pin_set_that_differs(tmp_path, ours):
    """Pin B of the LEF on no drawn metal has no label; on the li1 labelled A it joins B to A."""
    text = lef_text(pin=(0.500, 1.000, 0.670, 1.500)).replace("  PIN A", "  PIN B").replace("  END A", "  END B")
    result = audit_test_cell(tmp_path, ours, lef=text)
    assert kinds(result, "lefgds") == ["GDS label with no LEF pin", "LEF pin with no label in the GDS",
                                       "metal under neither PIN nor OBS"]
    text = lef_text().replace("  PIN A", "  PIN B").replace("  END A", "  END B")
    result = audit_test_cell(tmp_path, ours, lef=text)
    assert kinds(result, "lefgds") == ["GDS label with no LEF pin", "two pins on one net"]
    join = next(finding for finding in result.findings if finding.kind == "two pins on one net")
    assert join.measured == "LEF shape of pin B on li1 lies on the net of A" and join.severity == "error"


def test_hd_pin_coverage_against_coordinates(pdk_root):
    """sky130_fd_sc_hd__sdfrtp_1, pin RESET_B: two li1 pin shapes (67/16) of 0.17 x 0.17 um under a met1-only
    LEF pin. The shape at x 9.945 to 10.115, y 0.765 to 0.935 lies under the LEF rectangles 9.885 0.735 10.175
    0.780, 6.445 0.780 10.175 0.920 and 9.630 0.920 10.175 0.965, so it is covered whole. The shape at x 9.825
    to 9.995, y 1.105 to 1.275 lies under the rectangle 9.630 0.965 9.920 1.305 from x 9.825 to 9.920 only."""
    template = load_template(TEMPLATES / "sky130_fd_sc_hd.toml")
    library = Library(template)
    layout, index, _ = library.layouts["sky130_fd_sc_hd__sdfrtp_1"]
    shapes = sorted(shape.bbox() for shape in layout.cell(index).shapes(layout.find_layer(67, 16)).each()
                    if shape.bbox() in (db.Box(9945, 765, 10115, 935), db.Box(9825, 1105, 9995, 1275)))
    assert len(shapes) == 2
    whole = 0.17 * 0.17
    part = (9.920 - 9.825) * 0.17
    by_hand = (whole + part) / (2 * whole)
    result = audit_cell(library, "sky130_fd_sc_hd__sdfrtp_1")
    finding = next(finding for finding in result.findings if "pin RESET_B covers" in finding.measured)
    share = float(re.search(r"covers ([\d.]+) %", finding.measured).group(1)) / 100
    assert share == pytest.approx(by_hand, abs=0.0001)
    assert (finding.severity, finding.kind) == ("note", "pin shape outside the LEF pin, joined to it through metal")


# LEF PIN SHAPES OFF THE NET
# Pin A's li1 is 215 x 750 units, 161250 units2. Each case adds a LEF rectangle of pin A beside it, over no
# drawn li1, over an li1 piece that no label reaches, or partly over each.

def pin_a_lef(*rects):
    shapes = "".join(f"        RECT {' '.join(f'{value:.3f}' for value in rect)} ;\n" for rect in rects)
    text = lef_text()
    return text.replace("        RECT 0.155 1.000 0.370 1.750 ;\n", "        RECT 0.155 1.000 0.370 1.750 ;\n" + shapes)


def off_net(result):
    return sorted((finding.kind, finding.x_um, finding.y_um, finding.measured) for finding in result.findings
                  if finding.kind.startswith("LEF pin shape over"))


def test_lef_shape_beside_the_pin_over_no_drawn_li1(tmp_path, ours):
    """200 x 200 units over nothing, 0.04 um2; 161250 of 201250 units on the net, 80.124 %."""
    result = audit_test_cell(tmp_path, ours, lef=pin_a_lef((0.370, 1.000, 0.570, 1.200)))
    assert off_net(result) == [("LEF pin shape over no drawn metal", 0.37, 1.0, "0.04 um2 of pin A's LEF li1 over no "
                                "drawn li1, 80.12 % of its LEF li1 on the pin's net")]
    assert kinds(result, "lefgds") == ["LEF pin shape over no drawn metal"]
    assert result.findings[0].severity == "error"


def test_lef_shape_over_the_li1_of_an_unlabelled_net(tmp_path, ours):
    """170 x 200 units over the piece, 0.034 um2; 161250 of 195250 units on the net, 82.586 %."""
    extra = [((67, 20), (500, 1000, 670, 1200))]
    result = audit_test_cell(tmp_path, ours, {"extra": extra}, pin_a_lef((0.500, 1.000, 0.670, 1.200)))
    assert off_net(result) == [("LEF pin shape over metal of an unlabelled net", 0.5, 1.0, "0.034 um2 of pin A's "
                                "LEF li1 over li1 of an unlabelled net, 82.59 % of its LEF li1 on the pin's net")]
    assert kinds(result, "lefgds") == ["LEF pin shape over metal of an unlabelled net"]
    assert result.findings[0].severity == "error"


def test_lef_shape_partly_over_no_li1_and_partly_over_an_unlabelled_net(tmp_path, ours):
    """The LEF rectangle runs on 300 units above the same piece: 170 x 300 units over nothing, 0.051 um2,
    and 170 x 200 over the piece, 0.034 um2; 161250 of 246250 units on the net, 65.482 %."""
    extra = [((67, 20), (500, 1000, 670, 1200))]
    result = audit_test_cell(tmp_path, ours, {"extra": extra}, pin_a_lef((0.500, 1.000, 0.670, 1.500)))
    assert off_net(result) == [
        ("LEF pin shape over metal of an unlabelled net", 0.5, 1.0, "0.034 um2 of pin A's LEF li1 over li1 of an "
         "unlabelled net, 65.48 % of its LEF li1 on the pin's net"),
        ("LEF pin shape over no drawn metal", 0.5, 1.2, "0.051 um2 of pin A's LEF li1 over no drawn li1, 65.48 % of "
         "its LEF li1 on the pin's net")]
    assert kinds(result, "lefgds") == ["LEF pin shape over metal of an unlabelled net",
                                       "LEF pin shape over no drawn metal"]


# A PIN JOINED THROUGH POLY
# Pin A is on met1 alone. Its labelled li1 piece has no mcon and is joined through licon, poly and licon to a
# second li1 piece, whose mcon reaches the met1 pin.

POLY_JOIN = [((67, 20), (200, 1500, 370, 1850)), ((67, 20), (590, 1000, 760, 1850)), ((67, 44), (590, 1165, 760, 1335)),
             ((68, 20), (150, 950, 810, 1550)), ((66, 20), (150, 1600, 810, 1850)), ((66, 44), (200, 1640, 370, 1810)),
             ((66, 44), (590, 1640, 760, 1810))]


def poly_join_lef():
    text = lef_text()
    return text.replace("      LAYER li1 ;\n        RECT 0.155 1.000 0.370 1.750 ;",
                        "      LAYER met1 ;\n        RECT 0.150 0.950 0.810 1.550 ;").replace(
        "END t\n", "  OBS\n    LAYER li1 ;\n      RECT 0.155 1.000 0.370 1.750 ;\n"
                   "      RECT 0.200 1.750 0.370 1.850 ;\n      RECT 0.590 1.000 0.760 1.850 ;\n  END\nEND t\n")


def test_pin_joined_through_poly_is_a_note(tmp_path, ours):
    result = audit_test_cell(tmp_path, ours, {"extra": POLY_JOIN}, poly_join_lef())
    assert sorted((finding.severity, finding.kind) for finding in result.findings) == [
        ("note", "LEF pin shape joined to its net through poly"),
        ("note", "pin shape joined to its LEF pin through poly")], [finding.line() for finding in result.findings]


def test_output_joined_through_poly_is_a_warning(tmp_path, ours):
    lef = poly_join_lef().replace("    DIRECTION INPUT ;", "    DIRECTION OUTPUT ;", 1)
    result = audit_test_cell(tmp_path, ours, {"extra": POLY_JOIN}, lef)
    assert sorted((finding.severity, finding.kind) for finding in result.findings) == [
        ("warning", "LEF pin shape joined to its net through poly on an output"),
        ("warning", "pin shape joined to its LEF pin through poly on an output")]


def test_pin_with_no_licon_to_the_poly_is_an_error(tmp_path, ours):
    extra = [item for item in POLY_JOIN if item != ((66, 44), (590, 1640, 760, 1810))]
    result = audit_test_cell(tmp_path, ours, {"extra": extra}, poly_join_lef())
    assert sorted((finding.severity, finding.kind) for finding in result.findings) == [
        ("error", "LEF pin shape over metal of an unlabelled net"),
        ("error", "pin shape that no metal of the LEF pin reaches")]


@pytest.mark.parametrize("left_first", [False, True])
def test_finding_place_lies_on_a_piece_in_either_order(left_first):
    """Two pieces whose common bounding box has its lower left corner on neither: the place is the lowest
    vertex of the leftmost piece, whichever piece was drawn first."""
    pieces = [db.Box(0, 100, 10, 200), db.Box(50, 0, 100, 50)]
    region = db.Region()
    for box in (pieces if left_first else pieces[::-1]):
        region.insert(box)

    class Cell:
        dbu = 0.001

    assert lefgds.at(Cell(), region) == (0.0, 0.1)


# TWO PINS ON ONE NET

@pytest.mark.parametrize("name", ["B", "0"])
def test_second_label_on_the_pin_li1_joins_two_pins(tmp_path, ours, name):
    """A second name on A's li1 is a join whichever name sorts first; the finding sits at the second name's
    label."""
    result = audit_test_cell(tmp_path, ours, {"labels": [((67, 5), name, 285, 1400)]})
    joins = [finding for finding in result.findings if finding.kind == "two pins on one net"]
    first, second = sorted(["A", name])
    assert [(join.severity, join.measured) for join in joins] == [
        ("error", f"labels {first} and {second} on one net through li1")]
    assert (joins[0].x_um, joins[0].y_um) == ((0.285, 1.4) if second == name else (0.285, 1.25))


@pytest.mark.parametrize("gap, joined", [(0, True), (1, False)])
def test_second_label_one_unit_apart_is_no_join(tmp_path, ours, gap, joined):
    """A second li1 piece labelled B, abutting A's li1 or one database unit away from it."""
    extra = [((67, 20), (370 + gap, 1000, 540 + gap, 1500))]
    result = audit_test_cell(tmp_path, ours, {"extra": extra, "labels": [((67, 5), "B", 455 + gap, 1250)]})
    assert ("two pins on one net" in kinds(result, "lefgds")) == joined
    assert "GDS label with no LEF pin" in kinds(result, "lefgds")


def body_pin_lef(use):
    """A LEF pin VNB of the given use as a 0.25 um square on the VGND met1 rail."""
    pin = ["  PIN VNB", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT", "      LAYER met1 ;",
           "        RECT 0.000 0.000 0.250 0.240 ;", "    END", "  END VNB", ""]
    return lef_text().replace("END t\n", "\n".join(pin) + "END t\n")


@pytest.mark.parametrize("use, severity, kind", [("GROUND", "warning", "two supply pins of one use on one net"),
                                                 ("POWER", "error", "two pins on one net"),
                                                 ("SIGNAL", "error", "two pins on one net")])
def test_lef_pin_on_a_supply_rail_by_its_use(tmp_path, ours, use, severity, kind):
    result = audit_test_cell(tmp_path, ours, lef=body_pin_lef(use))
    assert [(finding.severity, finding.kind, finding.measured) for finding in result.findings
            if finding.check == "lefgds"] == [
        (severity, kind, "LEF shape of pin VNB on met1 lies on the net of VGND")]


def test_lef_pin_past_the_rail_is_off_the_net_it_joins(tmp_path, ours):
    """The same square one database unit taller than the rail's upper half: 250 x 241 units, of which
    250 x 1 lie past the rail over no met1, 0.00025 um2, and 60000 of 60250 units on it, 99.585 %."""
    lef = body_pin_lef("GROUND").replace("RECT 0.000 0.000 0.250 0.240", "RECT 0.000 0.000 0.250 0.241")
    result = audit_test_cell(tmp_path, ours, lef=lef)
    assert sorted((finding.severity, finding.kind) for finding in result.findings) == [
        ("error", "LEF pin shape over no drawn metal"), ("warning", "two supply pins of one use on one net")]
    off = next(finding for finding in result.findings if finding.kind == "LEF pin shape over no drawn metal")
    assert off.measured == ("0.0003 um2 of pin VNB's LEF met1 over no drawn met1, 99.59 % of its LEF met1 on the net "
                            "of VGND")
    assert (off.x_um, off.y_um) == (0.0, 0.24)


def test_lef_pin_past_the_rail_over_no_metal_and_over_an_unlabelled_net(tmp_path, ours):
    """The square 0.40 um tall, over a met1 piece from y 0.30 to 0.40 um that no label reaches: 250 x 60
    units over no met1, 0.015 um2, and 250 x 100 over the piece, 0.025 um2; 60000 of 100000 units on VGND."""
    lef = body_pin_lef("GROUND").replace("RECT 0.000 0.000 0.250 0.240", "RECT 0.000 0.000 0.250 0.400")
    result = audit_test_cell(tmp_path, ours, {"extra": [((68, 20), (0, 300, 250, 400))]}, lef)
    assert off_net(result) == [
        ("LEF pin shape over metal of an unlabelled net", 0.0, 0.3, "0.025 um2 of pin VNB's LEF met1 over met1 of an "
         "unlabelled net, 60.00 % of its LEF met1 on the net of VGND"),
        ("LEF pin shape over no drawn metal", 0.0, 0.24, "0.015 um2 of pin VNB's LEF met1 over no drawn met1, 60.00 % "
         "of its LEF met1 on the net of VGND")]


# ISOLATED GATES
# A gate of poly over diff, whose poly reaches an L-shaped li1 island through a licon; the island also covers
# a licon at the left of the diff, which touches the diff at its edge or overlaps it by one database unit.

def gate_parts(contact_left):
    return [((65, 20), (400, 600, 1000, 800)), ((66, 20), (620, 450, 790, 1100)),
            ((66, 44), (620, 900, 790, 1070)), ((67, 20), (contact_left - 10, 590, 810, 800)),
            ((67, 20), (600, 590, 810, 1090)), ((66, 44), (contact_left, 615, contact_left + 170, 785))]


@pytest.mark.parametrize("contact_left, isolated", [(230, True), (231, False)])
def test_gate_with_a_licon_one_unit_onto_the_diff(tmp_path, ours, contact_left, isolated):
    result = audit_test_cell(tmp_path, ours, {"extra": gate_parts(contact_left)})
    gates = [finding for finding in result.findings if finding.kind == "isolated gate"]
    assert [finding.severity for finding in gates] == (["error"] if isolated else [])
    if isolated:
        assert (gates[0].x_um, gates[0].y_um) == (0.62, 0.6)


def test_gate_with_no_licon_at_all_is_isolated(tmp_path, ours):
    result = audit_test_cell(tmp_path, ours, {"extra": gate_parts(230)[:2]})
    assert [finding.kind for finding in result.findings if finding.check == "lefgds"] == ["isolated gate"]


def test_finding_of_an_unknown_kind_is_refused():
    with pytest.raises(ValueError, match="no severity"):
        Finding("lefgds", "pin looks odd", "t", "layers", 0.0, 0.0, "", "")


def test_severity_table_of_the_document_is_the_code_table():
    """doc/audit.rst lists every kind with its severity in one list-table; the code must agree row by row."""
    text = require_file(ROOT / "doc" / "audit.rst").read_text()
    rows = re.findall(r"^   \* - (\w+)\n     - (.+)\n     - (error|warning|note)\n", text, re.M)
    documented = {(check, kind.replace("``", "")): severity for check, kind, severity in rows}
    coded = {(check, kind): severity for check, kinds in SEVERITIES.items() for kind, severity in kinds.items()}
    assert documented == coded


# THE KIT'S INVERTERS

@pytest.mark.parametrize("library, cell", [("sky130_fd_sc_hd", "sky130_fd_sc_hd__inv_1"),
                                           ("sky130_fd_sc_hs", "sky130_fd_sc_hs__inv_1")])
def test_kit_inverter_has_no_grid_or_rail_finding(library, cell, pdk_root, flow_home):
    result = audit_cell(Library(load_template(TEMPLATES / f"{library}.toml")), cell)
    assert result.errors == {}
    assert kinds(result, "grid") == [] and kinds(result, "rails") == []


def test_hs_grid_in_whole_database_units(flow_home):
    library = Library(load_template(TEMPLATES / "sky130_fd_sc_hs.toml"))
    cell = library.cell("sky130_fd_sc_hs__inv_1")
    assert cell.dbu != 0.001 and cell.dbu_of(0.48) == 480 and cell.dbu_of(3.33) == 3330


# TEMPLATES

@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace('kit = "sky130A"', 'kit = "nokit"'), "not under $PDK_ROOT"),
    (lambda text: text.replace("manufacturing_um = 0.005\n", ""), "no key manufacturing_um"),
    (lambda text: re.sub(r"mask_layers = \[[^\]]*\]\n", "", text), "no key mask_layers"),
    (lambda text: re.sub(r"mask_layers = \[[^\]]*\]", "mask_layers = []", text), "at least one layer"),
    (lambda text: text.replace('lef = "met1"', 'lef = ["met1.lef"]'), "must be strings"),
    (lambda text: re.sub(r'mask_source = "[^"]*"', 'mask_source = ""', text), "mask_source must name"),
    (lambda text: text.replace("[grid]\n", "[grid]\nspacing_um = 0.1\n"), "unknown key spacing_um"),
    (lambda text: text.replace('library = "subcell"\n', 'library = "subcell"\ncolour = "red"\n'), "unknown key colour"),
    (lambda text: text.replace('drawing = "67/20"', 'drawing = "li1"'), "no GDS layer"),
    (lambda text: text.replace("width_um = 0.17", "width_um = -0.17"), "positive"),
    (lambda text: text[:len(text) // 2], None),
    (lambda text: text.replace("[site]", "[site"), None),
    (lambda text: text.replace('pin = "67/16"\n', ""), "[layers.li1]: no key pin"),
    (lambda text: text.replace('label = "72/5"\n', ""), "[layers.met5]: no key label"),
    (lambda text: text.replace('pin = "68/16"', 'pin = ""'), "must be strings that are not empty"),
    (lambda text: text.replace('short = "66/15"\n', ""), "[layers.poly]: no key short"),
    (lambda text: text.replace('[layers.via2]\ndrawing = "69/44"\n', ""), "no key via2"),
    (lambda text: text.replace('[layers.tap]\ndrawing = "65/44"\n', ""), "no key tap"),
    (lambda text: text.replace('[layers.mcon]\ndrawing = "67/44"', '[layers.mcon]\ndrawing = "67/44"\nlef = "mcon"'),
     "[layers.mcon]: unknown key lef"),
    (lambda text: text.replace('lef = "met2"', 'lef = "met1"'), "two metals share a LEF layer name"),
])
def test_bad_template_fails(tmp_path, change, words):
    with pytest.raises(TemplateError, match=re.escape(words) if words else None):
        load_template(changed_template(tmp_path, change))


# COMMAND LINE

def run_cli(tmp_path, *arguments, template=TEMPLATES / "subcell.toml"):
    return main(["--template", str(template), "--out", str(tmp_path / "out"), *arguments])


def untapped(tmp_path):
    """Our template with no tap cell, for a library of the test cell alone, which the taps rule would
    otherwise find lacking subcell__tap_1."""
    return changed_template(tmp_path, lambda text: text.replace('cells = ["subcell__tap_1"]', "cells = []"))


def test_our_library_is_clean(tmp_path):
    for cell in ("subcell__inv_1", "subcell__carrymux_1"):
        require_file(ROOT / "build" / "gds" / f"{cell}.gds")
    assert run_cli(tmp_path) == 0
    report = (tmp_path / "out" / "subcell.txt").read_text()
    assert f"{len(cell_names())} cells audited" in report and "could not run on 0 cells" in report
    assert (tmp_path / "out" / "subcell" / "subcell__carrymux_1.txt").is_file()


def test_abutment_table_figures_stand_under_their_headings(tmp_path):
    gds = draw(tmp_path / "t.gds")
    (tmp_path / "t.lef").write_text(lef_text())
    assert run_cli(tmp_path, "--gds", str(gds), "--lef", str(tmp_path / "t.lef"), template=untapped(tmp_path)) == 0
    report = (tmp_path / "out" / "subcell.txt").read_text().splitlines()
    start = report.index("  edges      layer    profiles  pairs checked  pairs clean by strips  pairs failing")
    ends = [report[start].index(name) + len(name)
            for name in ("profiles", "pairs checked", "pairs clean by strips", "pairs failing")]
    rows = report[start + 1:report.index("", start)]
    assert len(rows) == 27
    for row in rows:
        assert [match.end() for match in re.finditer(r"(?<= )\d+\b", row)] == ends, row


def test_findings_exit_1_and_0_with_survey(tmp_path, ours):
    gds = draw(tmp_path / "t.gds", {"vertex": (401, 2000, 600, 2200)})
    (tmp_path / "t.lef").write_text(lef_text())
    arguments = ["--gds", str(gds), "--lef", str(tmp_path / "t.lef")]
    assert run_cli(tmp_path, *arguments, template=untapped(tmp_path)) == 1
    assert run_cli(tmp_path, *arguments, "--survey", template=untapped(tmp_path)) == 0
    assert "error grid: vertex off the manufacturing grid on a mask layer" in (
        tmp_path / "out" / "subcell" / "t.txt").read_text()


def test_warning_alone_exits_0_and_1_when_warnings_fail(tmp_path, ours):
    gds = draw(tmp_path / "t.gds", {"extra": [((122, 16), (401, 2000, 600, 2200))]})
    (tmp_path / "t.lef").write_text(lef_text())
    arguments = ["--gds", str(gds), "--lef", str(tmp_path / "t.lef")]
    template = untapped(tmp_path)
    assert run_cli(tmp_path, *arguments, template=template) == 0
    assert run_cli(tmp_path, *arguments, "--fail-on", "warning", template=template) == 1
    assert run_cli(tmp_path, *arguments, "--fail-on", "warning", "--survey", template=template) == 0
    report = (tmp_path / "out" / "subcell.txt").read_text()
    assert re.search(r"^  grid +0 +1 +0  0 +0$", report, re.M), report


def test_cells_leaves_other_reports_in_place(tmp_path):
    require_file(ROOT / "build" / "gds" / "subcell__inv_1.gds")
    assert run_cli(tmp_path) == 0
    mux = tmp_path / "out" / "subcell" / "subcell__carrymux_1.txt"
    before = mux.read_text()
    assert run_cli(tmp_path, "--cells", "subcell__inv_1") == 0
    assert mux.read_text() == before
    report = (tmp_path / "out" / "subcell.txt").read_text()
    assert "1 cell audited" in report and "only the cells given with --cells:\n    subcell__inv_1\n" in report


def bad_gds(tmp_path, kind):
    good = draw(tmp_path / "good.gds")
    path = tmp_path / f"{kind}.gds"
    if kind == "truncated":
        path.write_bytes(good.read_bytes()[:200])
    elif kind == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + os.urandom(64))
    return path


@pytest.mark.parametrize("kind", ["missing", "truncated", "garbled"])
def test_bad_gds_exits_2(tmp_path, kind):
    (tmp_path / "t.lef").write_text(lef_text())
    assert run_cli(tmp_path, "--gds", str(bad_gds(tmp_path, kind)), "--lef", str(tmp_path / "t.lef")) == 2


@pytest.mark.parametrize("case", ["no_such.lef", "lef_truncated.lef", "lef_garbled_rect.lef"])
def test_bad_lef_exits_2(tmp_path, case):
    gds = draw(tmp_path / "t.gds")
    assert run_cli(tmp_path, "--gds", str(gds), "--lef", str(CASES / case)) == 2


@pytest.mark.parametrize("kind", ["missing", "truncated", "garbled"])
def test_bad_template_exits_2(tmp_path, kind):
    path = tmp_path / "template.toml"
    if kind == "truncated":
        path.write_text((TEMPLATES / "subcell.toml").read_text()[:300])
    elif kind == "garbled":
        path.write_bytes(os.urandom(200))
    assert main(["--template", str(path), "--out", str(tmp_path / "out")]) == 2


def test_template_without_its_pin_layers_exits_2(tmp_path):
    path = changed_template(tmp_path, lambda text: re.sub(r'pin = "\d+/16"\n', "", text))
    assert main(["--template", str(path), "--out", str(tmp_path / "out")]) == 2


def without_li1_pin_shape(tmp_path):
    """The test cell with no pin shape on 67/16, so that coverage of A cannot be measured, and its LEF."""
    gds = draw(tmp_path / "t.gds")
    layout = db.Layout()
    layout.read(str(gds))
    layout.clear_layer(layout.find_layer(67, 16))
    layout.write(str(gds))
    (tmp_path / "t.lef").write_text(lef_text())
    return gds, tmp_path / "t.lef"


def test_rule_not_measured_exits_1_and_0_with_survey(tmp_path, ours):
    gds, lef = without_li1_pin_shape(tmp_path)
    arguments = ["--gds", str(gds), "--lef", str(lef)]
    assert run_cli(tmp_path, *arguments, template=untapped(tmp_path)) == 1
    assert run_cli(tmp_path, *arguments, "--survey", template=untapped(tmp_path)) == 0
    report = (tmp_path / "out" / "subcell.txt").read_text()
    assert "rules not measured: 1 on 1 cell\n" in report
    assert "t lefgds: coverage of pin A: no pin shape on 67/16 on its net" in report


def test_unknown_cell_exits_2(tmp_path):
    assert run_cli(tmp_path, "--cells", "subcell__nand9_1") == 2


def test_check_that_cannot_run_exits_2_even_in_a_survey(tmp_path):
    """The test cell with a second box on its boundary layer, which leaves no single box to check against."""
    gds = draw(tmp_path / "t.gds", {"extra": [((235, 4), (WIDTH, 0, WIDTH + 480, 1000))]})
    (tmp_path / "t.lef").write_text(lef_text())
    arguments = ["--gds", str(gds), "--lef", str(tmp_path / "t.lef"), "--survey"]
    assert run_cli(tmp_path, *arguments, template=untapped(tmp_path)) == 2
    assert "grid: the boundary on 235/4 is no single box" in (tmp_path / "out" / "subcell" / "t.txt").read_text()


def test_jobs_give_the_same_report(tmp_path):
    assert main(["--template", str(TEMPLATES / "subcell.toml"), "--out", str(tmp_path / "one")]) == 0
    assert main(["--template", str(TEMPLATES / "subcell.toml"), "--out", str(tmp_path / "two"), "--jobs", "2"]) == 0
    assert (tmp_path / "one" / "subcell.txt").read_text() == (tmp_path / "two" / "subcell.txt").read_text()


def test_command_line_prints_progress(tmp_path):
    command = [sys.executable, "-m", "subcell_audit", "--template", "templates/subcell.toml", "--out",
               str(tmp_path / "out")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    count = len(cell_names())
    assert f"subcell-audit: subcell {count} of {count} cells" in result.stderr


def test_committed_reports_name_their_inputs():
    for name in ("subcell", "sky130_fd_sc_hd", "sky130_fd_sc_hs"):
        text = require_file(ROOT / "reports" / "audit" / f"{name}.txt").read_text()
        assert text.startswith(f"Audit of {name}\n")
        assert "could not run on 0 cells" in text
    assert "merged LEF of the sky130hs platform" in (ROOT / "reports" / "audit" / "sky130_fd_sc_hs.txt").read_text()
    ours = (ROOT / "reports" / "audit" / "subcell.txt").read_text()
    assert len(re.findall(r"^  (grid|rails|lefgds) +0 +0 +0  0 +0$", ours, re.M)) == 3


def run_plugin(tmp_path, gds, lef, *extra):
    """pytest with the audit plugin on one GDS and LEF, in an empty folder of tests, with a template that
    names no tap cell."""
    folder = tmp_path / "suite"
    folder.mkdir(exist_ok=True)
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(folder), "--audit-template",
               str(untapped(tmp_path)), "--audit-gds", str(gds), "--audit-lef", str(lef), *extra]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


def test_pytest_plugin_fails_a_cell_with_a_finding(tmp_path):
    gds = draw(tmp_path / "t.gds", {"vertex": (401, 2000, 600, 2200)})
    (tmp_path / "t.lef").write_text(lef_text())
    result = run_plugin(tmp_path, gds, tmp_path / "t.lef")
    assert result.returncode == 1, result.stdout
    assert "1 failed, 8 passed" in result.stdout
    assert "error grid: vertex off the manufacturing grid on a mask layer" in result.stdout


def test_pytest_plugin_fails_a_rule_not_measured(tmp_path):
    result = run_plugin(tmp_path, *without_li1_pin_shape(tmp_path))
    assert result.returncode == 1 and "1 failed, 8 passed" in result.stdout
    assert "not measured lefgds: coverage of pin A" in result.stdout


def test_pytest_plugin_fails_a_warning_only_when_asked(tmp_path):
    gds = draw(tmp_path / "t.gds", {"extra": [((122, 16), (401, 2000, 600, 2200))]})
    (tmp_path / "t.lef").write_text(lef_text())
    assert "9 passed" in run_plugin(tmp_path, gds, tmp_path / "t.lef").stdout
    result = run_plugin(tmp_path, gds, tmp_path / "t.lef", "--audit-fail-on", "warning")
    assert result.returncode == 1 and "1 failed, 8 passed" in result.stdout
    assert "warning grid: vertex off the manufacturing grid on a marker layer" in result.stdout


def test_pytest_plugin_grades_an_implant_profile_by_its_pairs(tmp_path):
    """An hvtp stub at the right edge, outside the template's profiles, that passes beside its own mirror."""
    gds = draw(tmp_path / "t.gds", {"extra": [((78, 44), (WIDTH - 200, 500, WIDTH, 1000))]})
    (tmp_path / "t.lef").write_text(lef_text())
    assert "9 passed" in run_plugin(tmp_path, gds, tmp_path / "t.lef").stdout
    result = run_plugin(tmp_path, gds, tmp_path / "t.lef", "--audit-fail-on", "warning")
    assert result.returncode == 1 and "1 failed, 8 passed" in result.stdout
    assert ("warning implants: implant profile at a side edge outside the allowed set, clean beside every cell "
            "audited") in result.stdout


# PYTEST PLUGIN, COLLECTION
# A new user's folder holds the template, the test cell's GDS and LEF and an ordinary test, and pytest runs
# there with no configuration file. pytest takes its rootdir from the paths on the command line, option values
# among them, so with every file inside the folder the rootdir is the folder and node IDs are relative to it.

OFF_GRID = {"vertex": (401, 2000, 600, 2200)}


def user_folder(tmp_path, move=None):
    """The folder, and the options that name its GDS and LEF."""
    folder = tmp_path / "mylib"
    folder.mkdir()
    untapped(folder)
    (folder / "test_neighbour.py").write_text("def test_neighbour():\n    pass\n")
    draw(folder / "t.gds", move)
    (folder / "t.lef").write_text(lef_text())
    return folder, ["--audit-gds", "t.gds", "--audit-lef", "t.lef"]


def run_pytest(folder, *arguments):
    command = [sys.executable, "-m", "pytest", *arguments]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


def node_ids(result):
    return [line for line in result.stdout.splitlines() if "::" in line]


def test_pytest_plugin_counts_its_items_among_those_collected(tmp_path):
    folder, inputs = user_folder(tmp_path)
    result = run_pytest(folder, "-p", "no:cacheprovider", "--audit-template", "changed.toml", *inputs)
    assert result.returncode == 0, result.stdout
    assert "collected 10 items" in result.stdout and "10 passed" in result.stdout
    listed = run_pytest(folder, "-p", "no:cacheprovider", "--collect-only", "-q", "--audit-template", "changed.toml",
                        *inputs)
    assert listed.returncode == 0 and "10 tests collected" in listed.stdout, listed.stdout
    assert sorted(node_ids(listed)) == sorted(["test_neighbour.py::test_neighbour",
                                               "changed.toml::audit[subcell-library-taps]",
                                               *(f"changed.toml::audit[subcell-t-{check}]" for check in CHECKS)])


def test_pytest_plugin_runs_one_item_by_its_node_id(tmp_path):
    folder, inputs = user_folder(tmp_path, OFF_GRID)
    options = ["-q", "-p", "no:cacheprovider", "--audit-template", "changed.toml", *inputs]
    listed = run_pytest(folder, "--collect-only", *options)
    found = {node.rsplit("-", 1)[-1].rstrip("]"): node for node in node_ids(listed) if "audit[" in node}
    assert set(found) == {*CHECKS, "taps"}, listed.stdout

    failed = run_pytest(folder, *options, found["grid"])
    assert failed.returncode == 1 and "1 failed in" in failed.stdout, failed.stdout
    assert "error grid: vertex off the manufacturing grid on a mask layer" in failed.stdout

    # The implants item alone audits and pairs every cell before it grades its own.
    for check in ("rails", "implants", "taps"):
        passed = run_pytest(folder, *options, found[check])
        assert passed.returncode == 0 and "1 passed in" in passed.stdout, passed.stdout


def test_pytest_plugin_selects_items_by_keyword(tmp_path):
    folder, inputs = user_folder(tmp_path, OFF_GRID)
    result = run_pytest(folder, "-q", "-p", "no:cacheprovider", "--audit-template", "changed.toml", *inputs, "-k",
                        "grid or lefgds")
    assert result.returncode == 1 and "1 failed, 1 passed, 8 deselected" in result.stdout, result.stdout


def test_pytest_plugin_reruns_only_the_failed_item(tmp_path):
    folder, inputs = user_folder(tmp_path, OFF_GRID)
    first = run_pytest(folder, "-q", "--audit-template", "changed.toml", *inputs)
    assert first.returncode == 1 and "1 failed, 9 passed" in first.stdout, first.stdout
    again = run_pytest(folder, "--lf", "--audit-template", "changed.toml", *inputs)
    assert again.returncode == 1 and "run-last-failure: rerun previous 1 failure" in again.stdout, again.stdout
    assert re.search(r"^=+ 1 failed in ", again.stdout, re.M)
    assert "FAILED changed.toml::audit[subcell-t-grid]" in again.stdout


def test_pytest_plugin_collects_a_template_inside_a_collected_folder_once(tmp_path):
    folder, inputs = user_folder(tmp_path)
    runs = [([], "changed.toml"), (["."], str(folder / "changed.toml")), ([str(folder)], "../mylib/changed.toml"),
            ([".", "changed.toml"], "changed.toml")]
    for arguments, template in runs:
        result = run_pytest(folder, "-p", "no:cacheprovider", "--collect-only", "-q", *arguments, "--audit-template",
                            template, *inputs)
        assert result.returncode == 0 and "10 tests collected" in result.stdout, (arguments, template, result.stdout)


def test_pytest_plugin_collects_a_template_outside_the_folders_collected(tmp_path):
    """A project laid out as ours, with tests/ as its testpaths and the template in templates/."""
    project = tmp_path / "project"
    (project / "tests").mkdir(parents=True)
    (project / "templates").mkdir()
    (project / "pytest.ini").write_text("[pytest]\ntestpaths = tests\n")
    (project / "tests" / "test_neighbour.py").write_text("def test_neighbour():\n    pass\n")
    template = untapped(project / "templates")
    gds = draw(tmp_path / "t.gds", OFF_GRID)
    (tmp_path / "t.lef").write_text(lef_text())
    inputs = ["--audit-gds", str(gds), "--audit-lef", str(tmp_path / "t.lef")]

    for arguments, name in (([], "templates/changed.toml"), (["tests"], str(template))):
        listed = run_pytest(project, "-q", "-p", "no:cacheprovider", "--collect-only", *arguments, "--audit-template",
                            name, *inputs)
        assert "10 tests collected" in listed.stdout, (arguments, name, listed.stdout)
        assert "templates/changed.toml::audit[subcell-t-grid]" in node_ids(listed)

    options = ["-q", "-p", "no:cacheprovider", "--audit-template", "templates/changed.toml", *inputs]
    result = run_pytest(project, *options, "tests")
    assert result.returncode == 1 and "1 failed, 9 passed" in result.stdout, result.stdout
    alone = run_pytest(project, *options, "templates/changed.toml::audit[subcell-t-wells]")
    assert alone.returncode == 0 and "1 passed in" in alone.stdout, alone.stdout


def test_pytest_plugin_refuses_a_template_in_a_collected_folder_with_exit_4(tmp_path):
    folder, inputs = user_folder(tmp_path)
    template = folder / "changed.toml"
    template.write_text(template.read_text().replace('library = "subcell"', 'library = "../keep"', 1))
    for mode in ([], ["--collect-only"]):
        result = run_pytest(folder, "-q", "-p", "no:cacheprovider", *mode, "--audit-template", "changed.toml", *inputs)
        assert result.returncode == 4, result.stdout
        assert "ERROR: subcell-audit: changed.toml: library = '../keep' must be a plain name" in result.stderr


def test_pytest_plugin_refuses_a_missing_template_with_exit_4(tmp_path):
    folder, inputs = user_folder(tmp_path)
    result = run_pytest(folder, "-q", "-p", "no:cacheprovider", "--audit-template", "absent.toml", *inputs)
    assert result.returncode == 4, result.stdout
    assert "ERROR: subcell-audit: absent.toml: no such template" in result.stderr
