import re

import klayout.db as db
import pytest

from subcell_audit.audit import abut, audit_cell
from subcell_audit.cli import main
from subcell_audit.library import AuditError, Library
from subcell_audit.template import TemplateError, load_template
from support import ROOT, changed_template, load_case, require_file

TEMPLATES = ROOT / "templates"
HD = "sky130_fd_sc_hd"
WIDTH = 960                         # two sites of our template, in database units
CELL_CHECKS = ("wells", "implants", "taps")


drawing = load_case("audit_edges")
copies = load_case("audit_copies")


@pytest.fixture(scope="module")
def ours():
    return load_template(TEMPLATES / "subcell.toml")


def audit(tmp_path, template, shapes, checks=CELL_CHECKS, rows=1, name="t"):
    library = drawing.library(template, tmp_path / "cells", {name: (shapes, WIDTH, rows)})
    result = audit_cell(library, name, checks)
    assert result.errors == {}, result.errors
    return result


def kinds(result, check):
    return sorted(finding.kind for finding in result.findings if finding.check == check)


def only(result, check):
    found = [finding for finding in result.findings if finding.check == check]
    assert len(found) == 1, [finding.line() for finding in result.findings]
    return found[0]


# DRAWN DEVICES

NFET = (150, 450, 810, 1050)           # the implant window over each device
PFET = (150, 1950, 810, 2850)


def inverter():
    shapes = drawing.logic()
    drawing.add(shapes, "diff", 200, 500, 760, 1000)
    drawing.add(shapes, "diff", 200, 2000, 760, 2800)
    drawing.add(shapes, "poly", 400, 350, 550, 2950)
    return shapes


def implant_over(shapes, window, implant):
    for layer in ("nsdm", "psdm"):
        drawing.cut(shapes, layer, *window)
    if implant:
        drawing.add(shapes, implant, *window)
    return shapes


@pytest.mark.parametrize("rows", [1, 2])
def test_drawn_cell_is_clean(tmp_path, ours, rows):
    shapes = inverter() if rows == 1 else drawing.logic(rows=rows)
    result = audit(tmp_path, ours, shapes, CELL_CHECKS + ("abutment",), rows)
    assert abut([result], ours) is not None
    assert result.findings == [] and result.unmeasured == [], [finding.line() for finding in result.findings]


# WELLS AT THE SIDE EDGES

@pytest.mark.parametrize("right, found", [(WIDTH - 1, ["nwell gap at a side edge"]), (WIDTH, [])])
def test_nwell_one_unit_short_of_the_right_edge(tmp_path, ours, right, found):
    shapes = drawing.logic()
    shapes["nwell"] = db.Region(db.Box(0, 1660, right, 3520))
    result = audit(tmp_path, ours, shapes)
    assert kinds(result, "wells") == found
    if found:
        finding = only(result, "wells")
        assert (finding.severity, finding.x_um, finding.y_um) == ("error", 0.96, 1.66)
        assert "right edge of row 0, first gap from 1.66 to 3.33 um" in finding.measured


@pytest.mark.parametrize("bottom, found", [(1661, 2), (1660, 0)])
def test_nwell_bottom_one_unit_above_the_band(tmp_path, ours, bottom, found):
    shapes = drawing.logic()
    shapes["nwell"] = db.Region(db.Box(-190, bottom, WIDTH + 190, 3520))
    result = audit(tmp_path, ours, shapes)
    assert kinds(result, "wells") == ["nwell gap at a side edge"] * found
    for finding in result.findings:
        assert finding.measured.endswith("first gap from 1.66 to 1.661 um")


def test_nwell_below_the_band_at_the_right_edge(tmp_path, ours):
    shapes = drawing.add(drawing.logic(), "nwell", 800, 1500, WIDTH + 190, 1660)
    finding = only(audit(tmp_path, ours, shapes), "wells")
    assert (finding.kind, finding.severity) == ("nwell below the band at a side edge", "error")
    assert (finding.x_um, finding.y_um) == (0.96, 1.5)
    assert finding.measured == "nwell covers y = 1.5 to 1.66 um of the right edge of row 0"


def test_cell_with_no_nwell(tmp_path, ours):
    shapes = inverter()
    shapes["nwell"] = db.Region()
    assert kinds(audit(tmp_path, ours, shapes), "wells") == ["no nwell"]


def test_nwell_gap_in_the_second_row_is_placed_in_the_cell(tmp_path, ours):
    """The second row is flipped: its gap from 2.46 to 2.66 um of a row of orientation N lies from y = 4.0 to
    4.2 um of the cell, and the finding sits at the band's side of it."""
    shapes = drawing.cut(drawing.logic(rows=2), "nwell", 900, 4000, WIDTH + 190, 4200)
    finding = only(audit(tmp_path, ours, shapes, rows=2), "wells")
    assert (finding.kind, finding.x_um, finding.y_um) == ("nwell gap at a side edge", 0.96, 4.2)
    assert finding.measured.endswith("right edge of row 1, first gap from 2.46 to 2.66 um")


# WELLS UNDER THE DEVICES

@pytest.mark.parametrize("window, implant, kind, place", [
    (NFET, "psdm", "pfet outside nwell", (0.4, 0.5)),
    (PFET, "nsdm", "nfet inside nwell", (0.4, 2.0)),
])
def test_device_on_the_wrong_side_of_nwell(tmp_path, ours, window, implant, kind, place):
    result = audit(tmp_path, ours, implant_over(inverter(), window, implant))
    finding = only(result, "wells")
    assert (finding.kind, finding.severity, (finding.x_um, finding.y_um)) == (kind, "error", place)
    assert finding.measured.startswith("1 piece(s) of")


def test_gate_under_neither_implant_is_not_measured(tmp_path, ours):
    result = audit(tmp_path, ours, implant_over(inverter(), NFET, None))
    assert kinds(result, "wells") == []
    assert [item.line() for item in result.unmeasured] == [
        "wells: gate at (0.4, 0.5) um: under neither nsdm nor psdm, so neither a pfet nor an nfet"]


# IMPLANTS AT THE SIDE EDGES

@pytest.mark.parametrize("right, found", [(WIDTH, 1), (WIDTH - 1, 0)])
def test_psdm_notch_at_the_right_edge(tmp_path, ours, right, found):
    """A notch that stops one unit inside the edge leaves the edge's own profile whole."""
    shapes = drawing.cut(drawing.logic(), "psdm", 900, 2000, right, 2400)
    result = audit(tmp_path, ours, shapes)
    assert kinds(result, "implants") == ["implant profile at a side edge outside the allowed set"] * found
    if found:
        finding = only(result, "implants")
        assert (finding.severity, finding.x_um, finding.y_um) == ("error", 0.96, 0.0)
        assert finding.measured == ("right edge of row 0, heights in um as in a row of orientation N: nsdm 0.0 to "
                                    "1.66; psdm 1.66 to 2.0, 2.4 to 3.33; hvtp 1.66 to 3.14; lvtn none; against the "
                                    "nearest allowed profile, logic, it lacks psdm from 2.0 to 2.4")
        assert finding.required == "one of the template's profiles (logic, tap)"


def tap_implants(nsdm_bottom=2040):
    """The implants of the template's tap profile, with the upper nsdm interval starting where given."""
    shapes = drawing.logic()
    shapes["nsdm"] = db.Region([db.Box(0, -190, WIDTH, 190), db.Box(0, nsdm_bottom, WIDTH, 3140)])
    shapes["psdm"] = db.Region([db.Box(0, 190, WIDTH, 1275), db.Box(0, 3140, WIDTH, 3520)])
    return shapes


@pytest.mark.parametrize("nsdm_bottom, found", [(2040, 0), (2041, 2), (2039, 2)])
def test_tap_profile_of_two_intervals_to_the_unit(tmp_path, ours, nsdm_bottom, found):
    result = audit(tmp_path, ours, tap_implants(nsdm_bottom))
    assert kinds(result, "implants") == ["implant profile at a side edge outside the allowed set"] * found


TAP_FIRST = '[[implants.profile]]\nname = "tap"\nnsdm = [[0, 0.19], [2.04, 3.14]]\npsdm = [[0.19, 1.275], [3.14, 3.33]]\n' \
            'hvtp = [[1.66, 3.14]]\nlvtn = []\n\n'


def tap_listed_first(text):
    block = TAP_FIRST.replace("\n\n", "\n")
    assert block in text
    text = text.replace("\n" + block, "\n")
    return text.replace("[[implants.profile]]\nname = \"logic\"", TAP_FIRST + "[[implants.profile]]\nname = \"logic\"", 1)


@pytest.mark.parametrize("tap_first", [False, True])
def test_nearest_profile_is_named_in_either_order(tmp_path, ours, tap_first):
    """An upper nsdm that starts one unit high is 0.001 um from the tap profile and far from logic, whichever
    the template lists first."""
    template = load_template(changed_template(tmp_path, tap_listed_first)) if tap_first else ours
    assert [profile.name for profile in template.implant_profiles] == (["tap", "logic"] if tap_first
                                                                        else ["logic", "tap"])
    found = audit(tmp_path, template, tap_implants(2041), ("implants",)).findings
    assert [finding.measured.split("; against ")[1] for finding in found] == [
        "the nearest allowed profile, tap, it lacks nsdm from 2.04 to 2.041"] * 2


@pytest.mark.parametrize("first, second", [("logic", "twin"), ("twin", "logic")])
def test_nearest_profile_on_a_tie_is_the_first_listed(tmp_path, first, second):
    """A copy of the logic profile under the name twin, listed after it or before it."""
    logic = '[[implants.profile]]\nname = "logic"\n'
    twin = ('[[implants.profile]]\nname = "twin"\nnsdm = [[0, 1.66]]\npsdm = [[1.66, 3.33]]\n'
            'hvtp = [[1.66, 3.14]]\nlvtn = []\n\n')
    path = changed_template(tmp_path, lambda text: text.replace(logic, twin + logic, 1) if first == "twin"
                            else text.replace("[taps]", twin + "[taps]", 1))
    template = load_template(path)
    assert [profile.name for profile in template.implant_profiles][:2] in ([first, second], [first, "tap"])
    shapes = drawing.cut(drawing.logic(), "psdm", 900, 2000, WIDTH, 2400)
    finding = only(audit(tmp_path, template, shapes, ("implants",)), "implants")
    assert f"against the nearest allowed profile, {first}, it lacks psdm from 2.0 to 2.4" in finding.measured


@pytest.mark.parametrize("hvtp_top, found", [(3140, 0), (3100, 0), (3099, 2)])
def test_profile_end_given_as_a_range(tmp_path, ours, hvtp_top, found):
    """The logic profile's hvtp top widened to the range 3.1 to 3.14 um in a copy of the template."""
    path = changed_template(tmp_path, lambda text: text.replace("hvtp = [[1.66, 3.14]]",
                                                                "hvtp = [[1.66, [3.1, 3.14]]]", 1))
    shapes = drawing.cut(drawing.logic(), "hvtp", 0, hvtp_top, WIDTH, 3140)
    result = audit(tmp_path, load_template(path), shapes)
    assert kinds(result, "implants") == ["implant profile at a side edge outside the allowed set"] * found


# TAP CELLS
# The drawn cell t is named as the tap cell in a copy of the template. Its n-tap sits in nwell under nsdm
# and its p-tap under psdm below the band; each has a licon and an li1 strap to its rail.

N_TAP = {"tap": (240, 2700, 720, 3100), "implant": (190, 2650, 770, 3150), "licon": (395, 2815, 565, 2985),
         "strap": (355, 2775, 605, 3300)}
P_TAP = {"tap": (240, 230, 720, 630), "implant": (190, 180, 770, 680), "licon": (395, 345, 565, 515),
         "strap": (355, 30, 605, 555)}


@pytest.fixture
def tap_template(tmp_path):
    return load_template(changed_template(tmp_path, lambda text: text.replace('cells = ["subcell__tap_1"]',
                                                                              'cells = ["t"]')))


def tap_cell(parts, n_strap=N_TAP["strap"]):
    shapes = drawing.logic()
    for tap, implant in ((N_TAP, "nsdm"), (P_TAP, "psdm")):
        if "taps" in parts:
            drawing.add(shapes, "tap", *tap["tap"])
            implant_over(shapes, tap["implant"], implant)
        if "licons" in parts:
            drawing.add(shapes, "licon", *tap["licon"])
        if "straps" in parts:
            drawing.add(shapes, "li1", *(n_strap if tap is N_TAP else tap["strap"]))
    return shapes


@pytest.mark.parametrize("parts, found, measured", [
    ((), ["tap cell without a p-tap outside nwell", "tap cell without an n-tap in nwell"], None),
    (("taps",), ["n-tap not contacted to its rail", "p-tap not contacted to its rail"], "no licon on it"),
    (("taps", "licons"), ["n-tap not contacted to its rail", "p-tap not contacted to its rail"],
     "1 licon(s) on it, on no net of a"),
    (("taps", "licons", "straps"), [], None),
])
def test_tap_cell_parts(tmp_path, tap_template, parts, found, measured):
    result = audit(tmp_path, tap_template, tap_cell(parts))
    assert kinds(result, "taps") == found, [finding.line() for finding in result.findings]
    assert all(finding.severity == "error" for finding in result.findings)
    if measured:
        assert all(measured in finding.measured for finding in result.findings)


def test_n_tap_strapped_to_vgnd(tmp_path, tap_template):
    """The n-tap's strap runs down over the p-tap's to the VGND rail, so both taps are on VGND."""
    result = audit(tmp_path, tap_template, tap_cell(("taps", "licons", "straps"), n_strap=(355, 30, 605, 2985)))
    finding = only(result, "taps")
    assert finding.kind == "n-tap not contacted to its rail"
    assert finding.measured == "n-tap 1 licon(s) on it, on no net of a VPWR rail"
    assert (finding.x_um, finding.y_um) == (0.24, 2.7)


def test_missing_n_tap_reads_an_n_tap(tmp_path, tap_template):
    result = audit(tmp_path, tap_template, tap_cell(()))
    finding = next(finding for finding in result.findings if "n-tap" in finding.kind)
    assert finding.required == "an n-tap in nwell, contacted to VPWR"


def test_cell_not_named_a_tap_cell_needs_no_taps(tmp_path, ours):
    assert kinds(audit(tmp_path, ours, drawing.logic()), "taps") == []


def test_our_tap_cell(ours):
    gds = require_file(ROOT / "build" / "gds" / "subcell__tap_1.gds")
    lef = require_file(ROOT / "build" / "lef" / "subcell__tap_1.lef")
    result = audit_cell(Library(ours, [str(gds)], [str(lef)]), "subcell__tap_1", CELL_CHECKS)
    assert result.errors == {} and result.findings == [], [finding.line() for finding in result.findings]
    assert result.run == list(CELL_CHECKS)


@pytest.fixture(scope="module")
def hd(pdk_root):
    template = load_template(TEMPLATES / f"{HD}.toml")
    layout = db.Layout()
    layout.read(str(require_file(pdk_root / "sky130A" / "libs.ref" / HD / "gds" / f"{HD}.gds")))
    return template, layout, require_file(pdk_root / "sky130A" / "libs.ref" / HD / "lef" / f"{HD}.lef")


def no_licon(layout, cell):
    cell.shapes(layout.layer(66, 44)).clear()


def no_nsdm(layout, cell):
    cell.shapes(layout.layer(93, 44)).clear()


@pytest.mark.parametrize("edit, found", [
    (None, []),
    (no_licon, ["n-tap not contacted to its rail", "p-tap not contacted to its rail"]),
    (no_nsdm, ["tap cell without an n-tap in nwell"]),
])
def test_hd_tap_cell_copy(hd, tmp_path, edit, found):
    template, layout, lef = hd
    name = f"{HD}__tapvpwrvgnd_1"
    gds, lef_copy = copies.kit_copy(layout, lef, name, tmp_path, edit)
    result = audit_cell(Library(template, [str(gds)], [str(lef_copy)]), name, ("taps",))
    assert result.errors == {}
    assert kinds(result, "taps") == found


# ABUTMENT

def abut_cells(tmp_path, template, cells, order):
    library = drawing.library(template, tmp_path / "cells", {name: (cells[name], WIDTH, 1) for name in order})
    results = [audit_cell(library, name, ("abutment",)) for name in order]
    matrix = abut(results, template)
    assert all(result.errors == {} for result in results), [result.errors for result in results]
    return {result.name: result.findings for result in results}, matrix


def partner(finding):
    """(distance in um, partner profile number, partner edge) from the measured text of an abutment finding."""
    match = re.match(r"\S+ ([\d.]+) um where its .+? meets profile \w+/\w+?(\d+) \((.+?)\)", finding.measured)
    assert match, finding.measured
    return float(match.group(1)), int(match.group(2)), match.group(3)


def placed(found):
    """Every finding as (cell, kind, x, y, measured), without the partner's profile number, which follows the
    order in which the cells were given."""
    return sorted((finding.cell, finding.kind, finding.x_um, finding.y_um,
                   re.sub(r"(meets profile \w+/)s\d+", r"\1s", finding.measured))
                  for findings in found.values() for finding in findings)


def only_finding(findings):
    assert len(findings) == 1, [finding.line() for finding in findings]
    return findings[0]


# PSDM AT A SIDE JOINT
# Cell a keeps psdm at its right edge from 1.66 to 2.6 um only; a cell that starts its psdm at its left edge
# some way above 2.6 um leaves that gap at the corner of the joint. Each cell is clean beside its own mirror
# and beside a full band, so the pair alone can fail.

def lower_psdm():
    return drawing.cut(drawing.logic(), "psdm", 480, 2600, WIDTH, 3520)


def upper_psdm(gap, top=3520):
    shapes = drawing.cut(drawing.logic(), "psdm", 0, 1660, 480, 2600 + gap)
    return drawing.cut(shapes, "psdm", 0, top, 480, 3520)


SIDE_GAP = "gap or notch across a side edge narrower than the spacing rule"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("gap, failing", [(379, True), (380, False)])
def test_psdm_gap_at_a_side_joint(tmp_path, ours, order, gap, failing):
    found, _ = abut_cells(tmp_path, ours, {"a": lower_psdm(), "b": upper_psdm(gap)}, order)
    if not failing:
        assert found == {"a": [], "b": []}
        return
    assert {name: [finding.kind for finding in findings] for name, findings in found.items()} == {
        "a": [SIDE_GAP], "b": [SIDE_GAP]}
    for name, edge, other, x in (("a", "right", "left edge of b", 0.96), ("b", "left", "right edge of a", 0.0)):
        finding = found[name][0]
        assert (finding.severity, finding.rule, finding.required) == ("error", "abutment.psdm", "0.38 um (psdm.1)")
        assert (finding.x_um, finding.y_um) == (x, pytest.approx(2.7895, abs=0.001))
        assert finding.measured.startswith(f"psdm 0.379 um where its {edge} edge meets profile psdm/s")
        assert partner(finding)[2] == other


def test_both_orders_give_the_same_findings(tmp_path, ours):
    cells = {"a": lower_psdm(), "b": upper_psdm(379)}
    forward, _ = abut_cells(tmp_path / "forward", ours, cells, ("a", "b"))
    backward, _ = abut_cells(tmp_path / "backward", ours, cells, ("b", "a"))
    assert placed(forward) == placed(backward) != []


# GRADE OF A PROFILE OUTSIDE THE SET
# a's right edge and b's left edge are both outside the template's profiles. Their psdm fails the abutment
# check at a gap of 0.379 um and passes at 0.38 um, so the implants finding is an error or a warning.

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("gap, severity", [(379, "error"), (380, "warning")])
def test_profile_outside_the_set_is_graded_by_its_pairs(tmp_path, ours, order, gap, severity):
    cells = {"a": lower_psdm(), "b": upper_psdm(gap)}
    library = drawing.library(ours, tmp_path / "cells", {name: (cells[name], WIDTH, 1) for name in order})
    results = {name: audit_cell(library, name, ("implants", "abutment")) for name in order}
    abut(list(results.values()), ours)
    for name, side in (("a", "right"), ("b", "left")):
        finding = only(results[name], "implants")
        assert finding.severity == severity
        assert finding.measured.startswith(f"{side} edge of row 0")
        if severity == "error":
            assert finding.kind == "implant profile at a side edge outside the allowed set"
            assert finding.measured.endswith("; its implants fail the abutment check beside a cell audited")
        else:
            assert finding.kind == ("implant profile at a side edge outside the allowed set, clean beside every "
                                    "cell audited")
            assert finding.measured.endswith("; its implants pass the abutment check beside every cell audited, "
                                             "in every flip")


def test_profile_outside_the_set_stays_an_error_without_abutment(tmp_path, ours):
    result = audit(tmp_path, ours, lower_psdm(), ("implants",))
    assert only(result, "implants").severity == "error"


# WORST PARTNER OF AN EDGE

@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a"), ("b", "a", "c")])
def test_worst_partner_is_the_nearest(tmp_path, ours, order):
    cells = {"a": lower_psdm(), "b": upper_psdm(300), "c": upper_psdm(350)}
    found, _ = abut_cells(tmp_path, ours, cells, order)
    assert partner(found["a"][0])[::2] == (0.3, "left edge of b")
    assert found["a"][0].measured.endswith(", and 1 more profile fail")
    assert partner(found["b"][0])[::2] == (0.3, "right edge of a")
    assert partner(found["c"][0])[::2] == (0.35, "right edge of a")
    assert all(len(findings) == 1 for findings in found.values())


@pytest.mark.parametrize("order", [("a", "b", "c"), ("a", "c", "b")])
def test_worst_partner_on_a_tie_has_the_lower_profile_number(tmp_path, ours, order):
    """b and c start their psdm 0.3 um above a's and differ only at the top of it, so each is a profile of
    its own at the same distance; the numbers, and so the partner named, follow the order of the cells."""
    cells = {"a": lower_psdm(), "b": upper_psdm(300), "c": upper_psdm(300, top=3500)}
    found, matrix = abut_cells(tmp_path, ours, cells, order)
    numbers = {edge.cell: number for (kind, _, layer, number), edges in matrix.members.items()
               if (kind, layer) == ("side", "psdm") for edge in edges if edge.label == "left edge"}
    first = order[1]
    assert numbers[first] < numbers[order[2]]
    assert partner(found["a"][0]) == (0.3, numbers[first], f"left edge of {first}")


# DIFFUSION AT A ROW EDGE AND AT A SIDE EDGE
# A diffusion d um inside an edge meets its own mirror 2 d away, against difftap.3 of 0.27 um.

@pytest.mark.parametrize("depth, distance", [
    (100, 0.2),
    (134, 0.268),
    (135, None),
])
def test_diffusion_below_the_top_edge(tmp_path, ours, depth, distance):
    shapes = drawing.add(drawing.logic(), "diff", 240, 2900, 720, 3330 - depth)
    found, _ = abut_cells(tmp_path, ours, {"t": shapes}, ("t",))
    if distance is None:
        assert found == {"t": []}
        return
    finding = only_finding(found["t"])
    assert (finding.kind, finding.y_um) == ("gap or notch across a row edge narrower than the spacing rule", 3.33)
    assert finding.measured == (f"difftap {distance} um where its top edge (VPWR) meets profile difftap/VPWR1 "
                                f"(top edge (VPWR) of t)")
    assert finding.required == "0.27 um (difftap.3)"


@pytest.mark.parametrize("depth, distance", [
    (100, 0.2),
    (134, 0.268),
    (135, None),
])
def test_diffusion_inside_the_right_edge(tmp_path, ours, depth, distance):
    shapes = drawing.add(drawing.logic(), "diff", 240, 400, WIDTH - depth, 1000)
    found, _ = abut_cells(tmp_path, ours, {"t": shapes}, ("t",))
    if distance is None:
        assert found == {"t": []}
        return
    finding = only_finding(found["t"])
    assert (finding.kind, finding.x_um) == (SIDE_GAP, 0.96)
    assert finding.measured.startswith(f"difftap {distance} um where its right edge meets profile difftap/s")


@pytest.mark.parametrize("top, distance", [
    (3140, None),
    (3142, 0.376),
    (3300, 0.06),
])
def test_hvtp_band_short_of_the_top_edge(tmp_path, ours, top, distance):
    """The template's hvtp band ends 0.19 um below VPWR, half of hvtp.2 from the mirrored row's band."""
    shapes = drawing.logic()
    shapes["hvtp"] = db.Region(db.Box(0, 1660, WIDTH, top))
    found, _ = abut_cells(tmp_path, ours, {"t": shapes}, ("t",))
    if distance is None:
        assert found == {"t": []}
        return
    finding = only_finding(found["t"])
    assert finding.kind == "gap or notch across a row edge narrower than the spacing rule"
    assert finding.measured.startswith(f"hvtp {distance} um where its top edge (VPWR) meets profile hvtp/VPWR1")
    assert finding.required == "0.38 um (hvtp.2)"


# A RAIL PAST THE ROW EDGE
# Cell a's VPWR met1 rail reaches the template's 0.24 um past the top edge; cell b's is 0.40 um wide, with
# a met1 piece below it that keeps m1.2 from b's own rail but comes within 0.12 um of a's mirrored rail,
# deeper in b than the spacing rule.

def narrow_rail(depth):
    shapes = drawing.cut(drawing.logic(), "met1", 0, 3090, WIDTH, 3570)
    drawing.add(shapes, "met1", 0, 3130, WIDTH, 3530)
    return drawing.add(shapes, "met1", 240, 3330 - depth - 170, 720, 3330 - depth)


@pytest.mark.parametrize("depth, distance", [(360, 0.12), (379, 0.139), (380, None)])
def test_rail_past_the_row_edge_meets_a_piece_deeper_than_the_rule(tmp_path, ours, depth, distance):
    found, _ = abut_cells(tmp_path, ours, {"a": drawing.logic(), "b": narrow_rail(depth)}, ("a", "b"))
    if distance is None:
        assert found == {"a": [], "b": []}
        return
    finding = only_finding(found["b"])
    assert finding.kind == "gap or notch across a row edge narrower than the spacing rule"
    assert finding.measured.startswith(f"met1 {distance} um where its top edge (VPWR) meets profile met1/VPWR")
    assert finding.required == "0.14 um (m1.2)"


def test_rail_past_the_reach_is_a_finding(tmp_path, ours):
    shapes = drawing.add(drawing.logic(), "met1", 0, 3090, WIDTH, 3571)
    found, _ = abut_cells(tmp_path, ours, {"t": shapes}, ("t",))
    finding = only_finding([item for item in found["t"] if item.kind != "gap or notch across a row edge "
                                                                             "narrower than the spacing rule"])
    assert finding.kind == "shape past an edge farther than the template's reach"
    assert finding.required == "0.24 um at most (abutment.met1.reach_um)"


# LI1 WIDTH ACROSS A SIDE JOINT
# Two li1 stubs, each 0.17 um high, meet at the joint offset in y; the neck between them is narrower by the
# offset. Each stub beside its own mirror is a straight bar of full width.

@pytest.mark.parametrize("offset, width", [(1, 0.169), (10, 0.16), (0, None)])
def test_li1_width_across_a_side_joint(tmp_path, ours, offset, width):
    cells = {"a": drawing.add(drawing.logic(), "li1", 660, 1000, WIDTH, 1170),
             "b": drawing.add(drawing.logic(), "li1", 0, 1000 + offset, 300, 1170 + offset)}
    found, _ = abut_cells(tmp_path, ours, cells, ("a", "b"))
    if width is None:
        assert found == {"a": [], "b": []}
        return
    for name, other in (("a", "left edge of b"), ("b", "right edge of a")):
        finding = only_finding(found[name])
        assert finding.kind == "width across a side edge narrower than the width rule"
        assert (finding.rule, finding.required) == ("abutment.li1", "0.17 um (li.1)")
        assert partner(finding)[::2] == (width, other)


# PROFILES SHARED BY EQUAL EDGES (DR-5)
# Diffusion stubs 0.2 um long at both side edges make each edge's difftap profile one that must be checked
# rather than one that is regular; the cells are mirror images of themselves.

def stubbed(top=1000):
    shapes = drawing.add(drawing.logic(), "diff", 0, 400, 200, 1000)
    return drawing.add(shapes, "diff", WIDTH - 200, 400, WIDTH, top)


def test_equal_profiles_share_one_number_and_one_check(tmp_path, ours):
    found, matrix = abut_cells(tmp_path, ours, {"a": stubbed(), "b": stubbed()}, ("a", "b"))
    assert found == {"a": [], "b": []}
    for (kind, rail, layer), numbers in matrix.numbers.items():
        assert list(numbers.values()) == [1], (kind, rail, layer)
    assert [(edge.cell, edge.label) for edge in matrix.members[("side", "", "difftap", 1)]] == [
        ("a", "left edge"), ("a", "right edge"), ("b", "left edge"), ("b", "right edge")]
    assert (matrix.checked[("side", "", "difftap")], matrix.skipped[("side", "", "difftap")]) == (1, 0)


def test_one_unit_change_makes_a_new_profile(tmp_path, ours):
    found, matrix = abut_cells(tmp_path, ours, {"a": stubbed(), "b": stubbed(top=1001)}, ("a", "b"))
    assert found == {"a": [], "b": []}
    assert list(matrix.numbers[("side", "", "difftap")].values()) == [1, 2]
    assert [(edge.cell, edge.label) for edge in matrix.members[("side", "", "difftap", 2)]] == [("b", "right edge")]
    assert matrix.checked[("side", "", "difftap")] == 3
    assert len(matrix.numbers[("side", "", "psdm")]) == 1


# GARBLED OR MISSING TEMPLATE INPUTS

TABLE_BODY = r"(?:(?!\[)[^\n]*\n)*"          # the lines of a table up to the next header


def without_table(header):
    return lambda text: re.sub(rf"^{re.escape(header)}\n{TABLE_BODY}", "", text, flags=re.M)


def with_key(table, key, value):
    """The key of one table set to value, or taken out where value is None."""
    line = "" if value is None else f"{key} = {value}\n"
    return lambda text: re.sub(rf"^(\[{re.escape(table)}\]\n{TABLE_BODY}?){key} = [^\n]*\n",
                               lambda match: match.group(1) + line, text, flags=re.M)


BAD_TEMPLATES = [
    (without_table("[wells]"), "no table [wells]"),
    (with_key("wells", "band_um", None), "[wells]: no key band_um"),
    (lambda text: text.replace("band_um = [1.66, 3.33]", "band_um = [1.66, 3.34]"), "band_um must be"),
    (lambda text: text.replace("band_um = [1.66, 3.33]", "band_um = [3.33, 1.66]"), "band_um must be"),
    (lambda text: text.replace("band_um = [1.66, 3.33]", 'band_um = "1.66 to 3.33"'), "band_um must be"),
    (with_key("abutment.psdm", "space_um", None), "[abutment.psdm]: no key space_um"),
    (with_key("abutment.psdm", "space_um", 0), "[abutment.psdm].space_um must be a positive number"),
    (without_table("[abutment.lvtn]"), "[abutment]: no key lvtn"),
    (with_key("abutment.met1", "reach_um", None), "[abutment.met1]: no key reach_um"),
    (with_key("abutment.met1", "reach_um", -0.005), "[abutment.met1].reach_um must be a figure of 0 or more"),
    (lambda text: text.replace('layers = ["diff", "tap"]', 'layers = ["diff", "taps"]'),
     "layers must list layers of the [layers] table"),
    (lambda text: text.replace('space_rule = "difftap.3"', 'space_rule = " "'), "space_rule must name the kit rule"),
    (lambda text: text.replace("nsdm = [[0, 0.19], [2.04, 3.14]]", "nsdm = [[0, 0.19], [0.1, 3.14]]"),
     "profile 2.nsdm: intervals must rise within the row without overlap"),
    (lambda text: text.replace("psdm = [[1.66, 3.33]]", "psdm = [[1.66, 3.34]]"),
     "profile 1.psdm: intervals must rise within the row without overlap"),
    (lambda text: text.replace("hvtp = [[1.66, 3.14]]", "hvtp = [[1.66, [3.14, 3.1]]]", 1),
     "an end must be a figure in um or a range [least, most]"),
    (lambda text: text.replace("lvtn = []\n", "", 1), "profile 1: no key lvtn"),
    (without_table("[[implants.profile]]"), "[implants]: no key profile"),
    (lambda text: text.replace('cells = ["subcell__tap_1"]', 'cells = "subcell__tap_1"'), "cells must list"),
]


@pytest.mark.parametrize("change, words", BAD_TEMPLATES)
def test_bad_template_fails(tmp_path, change, words):
    with pytest.raises(TemplateError, match=re.escape(words)):
        load_template(changed_template(tmp_path, change))


@pytest.mark.parametrize("change, words", [case for case in BAD_TEMPLATES if case[1] in (
    "no table [wells]", "[abutment.psdm]: no key space_um",
    "profile 2.nsdm: intervals must rise within the row without overlap")])
def test_bad_template_exits_2(tmp_path, change, words):
    assert main(["--template", str(changed_template(tmp_path, change)), "--out", str(tmp_path / "out")]) == 2


# FIGURES THAT ARE NO WHOLE NUMBER OF DATABASE UNITS
# The library refuses such a template before any cell, naming the key (tests/test_audit_inputs.py runs the
# command line). A check given one all the same stops on it.

@pytest.mark.parametrize("change, check, figure, key", [
    (lambda text: text.replace("band_um = [1.66, 3.33]", "band_um = [1.6605, 3.33]"), "wells", 1.6605,
     "[wells] band_um = [1.6605, 3.33]"),
    (lambda text: text.replace("psdm = [[1.66, 3.33]]", "psdm = [[1.6605, 3.33]]"), "implants", 1.6605,
     "[[implants.profile]] logic psdm = [[1.6605, 3.33]]"),
    (with_key("abutment.psdm", "space_um", 0.3805), "abutment", 0.3805, "[abutment.psdm] space_um = 0.3805"),
])
def test_figure_off_the_database_unit_stops_its_check(tmp_path, change, check, figure, key):
    path = changed_template(tmp_path, change)
    shapes = drawing.logic()
    for layer in ("diff", "tap", "poly", "licon"):
        drawing.add(shapes, layer, 400, 2400, 560, 2560)
    library = drawing.library(load_template(path), tmp_path / "cells", {"t": (shapes, WIDTH, 1)})
    with pytest.raises(AuditError, match=re.escape(f"no whole number of database units (0.001 um): {key}")):
        library.check_template()
    result = audit_cell(library, "t", (check,))
    assert result.errors == {check: f"{figure} um is no whole number of database units (0.001)"}


def test_cell_with_no_boundary_runs_the_checks_that_need_none(tmp_path, ours):
    """Cell b has no boundary layer beside cell a, which has one, so the template is not refused."""
    plain = drawing.logic()
    bare = drawing.logic()
    bare["boundary"] = db.Region()
    bare["standardc"] = db.Region()
    library = drawing.library(ours, tmp_path / "cells", {"a": (plain, WIDTH, 1), "b": (bare, WIDTH, 1)})
    results = [audit_cell(library, name) for name in ("a", "b")]
    abut(results, ours)
    assert results[1].run == ["lefgds", "taps", "access"]
    assert results[1].errors == dict.fromkeys(("grid", "rails", "wells", "implants", "abutment"),
                                              "no boundary on 235/4")
    assert "abutment" in results[0].run
