import re

import klayout.db as db
import pytest

from subcell_audit.audit import audit_cell
from subcell_audit.checks.access import LI1_PAD_NOTCH, Surroundings, cell_access, li1_errors, li1_refusal, via
from subcell_audit.cli import main
from subcell_audit.library import Library
from subcell_audit.report import cell_report, library_report
from subcell_audit.template import TemplateError, load_template
from support import LEF, ROOT, changed_template, load_case, require_file

TEMPLATES = ROOT / "templates"
HD = "sky130_fd_sc_hd"

case = load_case("audit_access")
box = case.mcon_box


@pytest.fixture(scope="module")
def ours():
    return load_template(TEMPLATES / "subcell.toml")


def access(tmp_path, template, pins, obstructions=None, width=960):
    library = case.library(template, tmp_path / "cells", pins, obstructions, width)
    result = audit_cell(library, "t", ("access",))
    assert result.errors == {}, result.errors
    return result


def points(result, pin):
    found = next(item for item in result.access.pins if item.name == pin)
    return [[(x / 1000, y / 1000) for x, y in frame] for frame in found.points]


def access_findings(result):
    return [(finding.severity, finding.kind, finding.measured) for finding in result.findings]


# LI1 AROUND THE MCON
# The pin's li1 is exactly the mcon at the crossing (0.24, 1.665) um, its only crossing, or short of it at one
# side, so that the via's li1 pad reaches past the pin there.

def test_li1_exactly_the_mcon_gives_one_point(tmp_path, ours):
    result = access(tmp_path, ours, {"P": {"li1": [box(240, 1665)]}})
    assert points(result, "P") == [[(0.24, 1.665)]]
    assert [(severity, kind) for severity, kind, _ in access_findings(result)] == [
        ("warning", "signal pin with one on-track access point only")]


@pytest.mark.parametrize("short", [1, 5, 85])
@pytest.mark.parametrize("side", range(4))
def test_pad_past_the_pin_edge_is_a_point(tmp_path, ours, side, short):
    li1 = list(box(240, 1665))
    li1[side] += short if side < 2 else -short
    result = access(tmp_path, ours, {"P": {"li1": [tuple(li1)]}})
    assert points(result, "P") == [[(0.24, 1.665)]]


@pytest.mark.parametrize("left, expected", [(240, [(0.24, 1.665)]), (241, [])])
def test_crossing_on_the_pin_edge_and_one_unit_off_it(tmp_path, ours, left, expected):
    result = access(tmp_path, ours, {"P": {"li1": [(left, 1500, 600, 1830)]}})
    assert points(result, "P") == [expected]
    if not expected:
        [(severity, kind, measured)] = access_findings(result)
        assert (severity, kind) == ("error", "signal pin with no on-track access point")
        assert measured == ("pin P on li1, no crossing in its extent in every flip; nearest crossing (0.24, 1.665) um "
                            "lies 0.001 um off the pin's li1")


def test_li1_between_tracks_has_no_crossing(tmp_path, ours):
    result = access(tmp_path, ours, {"P": {"li1": [(330, 1400, 630, 1900)]}})
    [(severity, _, measured)] = access_findings(result)
    assert severity == "error"
    assert measured == ("pin P on li1, no crossing in its extent in every flip; nearest crossing (0.24, 1.665) um "
                        "lies 0.09 um off the pin's li1")


def test_two_points_are_clean_and_listed_in_um(tmp_path, ours):
    result = access(tmp_path, ours, {"P": {"li1": [(155, 1210, 325, 1750)]}})
    assert points(result, "P") == [[(0.24, 1.295), (0.24, 1.665)]]
    assert result.findings == []
    report = cell_report(result, "subcell", TEMPLATES / "subcell.toml")
    assert "access points (um), alike in every flip:\n  P on li1: 2: (0.240, 1.295) (0.240, 1.665)" in report


# LI1 PAD AGAINST THE PIN'S OWN LI1
# P runs up the li1 x track at 0.24 um on its left edge from y 1.30 um, with an arm to the cell's left edge
# below. The pad at (0.24, 2.035) um reaches 0.085 um left of the pin, and its bottom edge at y 1.95 um faces
# the arm's top. A gap of 0.165 um there is a notch under li.3; 0.17 um is clean. (0.24, 1.665) um lies inside
# the pin and is a point in both.

@pytest.mark.parametrize("arm_top, expected", [
    (1785, [(0.24, 1.665)]),
    (1780, [(0.24, 1.665), (0.24, 2.035)]),
])
def test_pad_notch_to_the_pins_own_li1(tmp_path, ours, arm_top, expected):
    result = access(tmp_path, ours, {"P": {"li1": [(240, 1300, 600, 2400), (0, 1300, 240, arm_top)]}})
    assert points(result, "P") == [expected]
    if len(expected) == 1:
        measured = access_findings(result)[0][2]
        assert measured == ("pin P on li1, one point at (0.24, 1.665) um in every flip; the only other crossing in its "
                            "extent refused: li1 pad makes a width or spacing error with the pin's li1")


def test_width_error_of_the_pin_alone_is_not_held_against_the_pad(tmp_path, ours):
    result = access(tmp_path, ours, {"P": {"li1": [(200, 1300, 365, 2100)]}})
    assert points(result, "P") == [[(0.24, 1.665), (0.24, 2.035)]]


def test_hd_fa_2_cin_pad_leaves_a_notch(pdk_root):
    template = load_template(TEMPLATES / f"{HD}.toml")
    cell = Library(template).cell(f"{HD}__fa_2")
    rules = via(cell, template)
    li1 = cell.pins["CIN"].shapes["li1"].merged()
    around = Surroundings(li1, li1_errors(rules, li1), db.Region(), db.Region(), db.Region(), db.Region(), db.Region(),
                          db.Region())
    assert li1_refusal(rules, around, 5750, 1870) == (LI1_PAD_NOTCH, 100)
    result, _ = cell_access(cell, template)
    pin = next(item for item in result.pins if item.name == "CIN")
    assert (5750, 1870) not in pin.points[0]


# LI1 PAD AGAINST OTHER PINS AND OBS
# P's top edge holds the crossing (0.24, 1.665) um, so the pad reaches 0.085 um above it, to y 1.75 um. The
# li1 above starts 0.165 or 0.17 um higher.

@pytest.mark.parametrize("bottom, expected", [(1915, 0), (1920, 1)])
@pytest.mark.parametrize("owner", ["OBS", "pin"])
def test_pad_at_the_li1_spacing_and_one_step_inside_it(tmp_path, ours, bottom, expected, owner):
    neighbour = [(0, bottom, 700, 2300)]
    pins = {"P": {"li1": [(100, 1400, 600, 1665)]}}
    obstructions = None
    if owner == "OBS":
        obstructions = {"li1": neighbour}
    else:
        pins["Q"] = {"li1": neighbour}
    result = access(tmp_path, ours, pins, obstructions)
    assert len(points(result, "P")[0]) == expected
    if not expected:
        measured = next(measured for _, _, measured in access_findings(result) if "pin P" in measured)
        assert measured == ("pin P on li1, its only crossing in its extent in every flip refused: li1 pad too close to "
                            "another pin or OBS; nearest crossing (0.24, 1.665) um: li1: li1 pad too close to another "
                            "pin or OBS (0.165 um)")


# CROSSINGS REFUSED FOR TWO REASONS
# P is an L of li1, a bar along y 1.295 um from x 0.24 to 0.72 um and an arm up x 0.24 um to 1.665 um, so that
# (0.72, 1.665) um lies in its extent off its li1. Small li1 OBS boxes over the pads of (0.72, 1.295) and
# (0.24, 1.665) um, and of (0.24, 1.295) um too in the second case, refuse them; each lies 0.27 um or more from
# every other pad.

L_PIN = {"P": {"li1": [(155, 1210, 805, 1380), (155, 1210, 325, 1750)]}}
OBS_ON = {(720, 1295): (700, 1280, 740, 1310), (240, 1665): (220, 1650, 260, 1680), (240, 1295): (220, 1280, 260, 1310)}


def test_one_point_with_the_other_crossings_refused_by_reason(tmp_path, ours):
    obstructions = {"li1": [OBS_ON[(720, 1295)], OBS_ON[(240, 1665)]]}
    result = access(tmp_path, ours, L_PIN, obstructions)
    assert points(result, "P") == [[(0.24, 1.295)]]
    assert access_findings(result) == [(
        "warning", "signal pin with one on-track access point only",
        "pin P on li1, one point at (0.24, 1.295) um in every flip; of the 3 other crossings in its extent, "
        "2 mcon or li1 pad under OBS, 1 off the pin's li1")]


def test_no_point_with_every_crossing_refused_by_reason(tmp_path, ours):
    result = access(tmp_path, ours, L_PIN, {"li1": list(OBS_ON.values())})
    assert points(result, "P") == [[]]
    assert access_findings(result) == [(
        "error", "signal pin with no on-track access point",
        "pin P on li1, none of its 4 crossings in its extent in every flip: 3 mcon or li1 pad under OBS, 1 off the "
        "pin's li1; nearest crossing (0.24, 1.295) um: li1: mcon or li1 pad under OBS")]


# MET1 PAD SPACING
# The pad is 0.29 by 0.23 um either way round. Met1 to the right at 0.525 um keeps 0.14 um from the wide
# pad and 0.17 um from the tall one; met1 above at 1.95 um keeps 0.14 um from the tall pad and 0.17 um from
# the wide one. A point needs one pad of the two to keep the spacing.

@pytest.mark.parametrize("right, top, expected", [(525, 1950, 1), (524, 1949, 0), (524, 1950, 1), (525, 1949, 1)])
@pytest.mark.parametrize("owner", ["OBS", "pin"])
def test_pad_at_the_spacing_and_one_unit_inside_it(tmp_path, ours, right, top, expected, owner):
    neighbours = [(right, 1300, 900, 1900), (0, top, 450, 2300)]
    pins = {"P": {"li1": [box(240, 1665)]}}
    obstructions = None
    if owner == "OBS":
        obstructions = {"met1": neighbours}
    else:
        pins["Q"] = {"met1": neighbours}
    result = access(tmp_path, ours, pins, obstructions)
    assert len(points(result, "P")[0]) == expected
    if not expected:
        measured = next(measured for _, _, measured in access_findings(result) if "pin P" in measured)
        assert "its only crossing in its extent in every flip refused: met1 pad too close to other met1;" in measured


def test_pad_over_a_rail_is_refused(tmp_path, ours):
    result = access(tmp_path, ours, {"P": {"li1": [box(240, 185), box(240, 555)]}})
    assert points(result, "P") == [[(0.24, 0.555)]]
    assert access_findings(result)[0][2] == ("pin P on li1, one point at (0.24, 0.555) um in every flip; the only "
                                             "other crossing in its extent refused: li1 pad too close to another pin "
                                             "or OBS")


def test_met1_pad_alone_too_close_is_refused(tmp_path, ours):
    result = access(tmp_path, ours, {"P": {"li1": [box(240, 555)]}}, {"met1": [(0, 700, 960, 900)]})
    assert points(result, "P") == [[]]
    measured = access_findings(result)[0][2]
    assert measured == ("pin P on li1, its only crossing in its extent in every flip refused: met1 pad too close to "
                        "other met1; nearest crossing (0.24, 0.555) um: li1: met1 pad too close to other met1 "
                        "(0.03 um)")


# OBS

@pytest.mark.parametrize("layer, obstruction, expected", [
    ("li1", (200, 1600, 300, 1700), 0),          # over the mcon
    ("li1", (325, 1580, 500, 1750), 0),          # touching the pad at its right side
    ("li1", (495, 1580, 700, 1750), 1),          # 0.17 um from the pad
    ("mcon", (155, 1580, 325, 1750), 0),
    ("met1", (200, 1600, 300, 1700), 0),         # over the pad
])
def test_obs_over_the_only_point(tmp_path, ours, layer, obstruction, expected):
    result = access(tmp_path, ours, {"P": {"li1": [box(240, 1665)]}}, {layer: [obstruction]})
    assert len(points(result, "P")[0]) == expected
    if not expected:
        assert "error" == access_findings(result)[0][0]


# PINS ON MET1
# The crossing must lie in the pin's met1, its edge included, and under no met1 OBS.

@pytest.mark.parametrize("met1, expected", [
    ((100, 1600, 800, 1730), [(0.24, 1.665), (0.72, 1.665)]),
    ((240, 1600, 720, 1665), [(0.24, 1.665), (0.72, 1.665)]),
    ((241, 1600, 719, 1665), []),
    ((240, 1600, 720, 1664), []),
])
def test_met1_pin_points_in_its_met1(tmp_path, ours, met1, expected):
    result = access(tmp_path, ours, {"P": {"met1": [met1]}})
    assert points(result, "P") == [expected]


def test_met1_pin_point_under_obs(tmp_path, ours):
    result = access(tmp_path, ours, {"P": {"met1": [(100, 1600, 800, 1730)]}}, {"met1": [(600, 1500, 800, 1800)]})
    assert points(result, "P") == [[(0.24, 1.665)]]


def test_pin_on_li1_and_met1_counts_a_crossing_once(tmp_path, ours):
    result = access(tmp_path, ours, {"P": {"li1": [box(240, 1665)], "met1": [(100, 1600, 800, 1730)]}})
    assert points(result, "P") == [[(0.24, 1.665), (0.72, 1.665)]]


# FLIPS
# With the li1 x tracks at 0.16 um, a two-site cell has tracks at 0.16 and 0.64 um in N and at 0.32 and
# 0.80 um when mirrored, each 0.16 um from the nearest of the other flip, farther than a pad reaches. P has two
# points in N and one mirrored, Q the reverse; each is counted where it has fewer. Q's squares lie two met1
# tracks lower, so that each pad keeps li.3 to the other pin.

def test_least_count_over_flips_in_both_orders(tmp_path):
    template = load_template(changed_template(tmp_path, lambda text: text.replace(
        "li1_x_offset_um = 0.24", "li1_x_offset_um = 0.16")))
    pins = {"P": {"li1": [box(160, 1665), box(640, 1665), box(320, 2035)]},
            "Q": {"li1": [box(320, 1295), box(800, 1295), box(160, 925)]}}
    result = access(tmp_path, template, pins)
    assert [frame.labels for frame in result.access.frames] == [("N", "FS"), ("FN", "S")]
    assert points(result, "P") == [[(0.16, 1.665), (0.64, 1.665)], [(0.32, 2.035)]]
    assert points(result, "Q") == [[(0.16, 0.925)], [(0.32, 1.295), (0.8, 1.295)]]
    found = {measured.split(",")[0]: measured for _, _, measured in access_findings(result)}
    assert "in FN/S" in found["pin P on li1"] and "(0.32, 2.035)" in found["pin P on li1"]
    assert "in N/FS" in found["pin Q on li1"] and "(0.16, 0.925)" in found["pin Q on li1"]


def test_site_that_is_no_whole_number_of_pitches_gives_a_frame_for_each_phase(tmp_path):
    template = load_template(changed_template(tmp_path, lambda text: text.replace(
        "li1_x_pitch_um = 0.48\nli1_x_offset_um = 0.24", "li1_x_pitch_um = 0.46\nli1_x_offset_um = 0.23")))
    result = access(tmp_path, template, {"P": {"li1": [(0, 1210, 960, 1750)]}})
    assert len(result.access.frames) > 4
    assert all("phase" in label for frame in result.access.frames for label in frame.labels)
    report = library_report([result], "t", [("template", "changed.toml")], ["access"])
    assert "fall differently under flips or site offsets in 1 cell" in report


# LIBRARY COUNTS

def test_library_report_counts_pins_by_points(tmp_path, ours):
    pins = {"NONE": {"li1": [(330, 1400, 630, 1900)]}, "ONE": {"li1": [box(240, 2405)]},
            "TWO": {"li1": [(155, 470, 325, 1010)]}, "HIGH": {"met2": [(100, 1000, 300, 2000)]}}
    result = access(tmp_path, ours, pins)
    report = library_report([result], "t", [("template", "subcell.toml")], ["access"])
    counts = dict(re.findall(r"^  (0|1|2 or more|not read) +(\d+)", report, re.M))
    assert counts == {"0": "1", "1": "1", "2 or more": "1", "not read": "1"}
    assert [item.line() for item in result.unmeasured] == [
        "access: pin HIGH: on met2 alone, which the access check does not read"]
    assert "alike in every flip, site and row of the 1 cell read" in report


# INPUTS THAT CANNOT BE READ

def test_pin_with_no_shape_could_not_run(tmp_path, ours):
    result = audit_cell(case.library(ours, tmp_path, {"P": {}}), "t", ("access",))
    assert result.errors == {"access": "signal pin P has no LEF shape on any layer"}


def test_pin_with_no_shape_exits_2(tmp_path, ours):
    """The cell also draws every layer that a library must draw, so that the run reaches the access check."""
    case.library(ours, tmp_path / "cells", {"P": {}})
    load_case("audit_inputs").draw_required_layers(tmp_path / "cells" / "t.gds", "t")
    arguments = ["--template", str(TEMPLATES / "subcell.toml"), "--gds", str(tmp_path / "cells" / "t.gds"),
                 "--lef", str(tmp_path / "cells" / "t.lef"), "--out", str(tmp_path / "out"), "--survey"]
    assert main(arguments) == 2
    report = (tmp_path / "out" / "subcell" / "t.txt").read_text()
    assert "\n  access: signal pin P has no LEF shape on any layer\n" in report


def test_odd_mcon_could_not_run(tmp_path):
    template = load_template(changed_template(tmp_path, lambda text: text.replace("mcon_um = 0.17", "mcon_um = 0.171")))
    result = audit_cell(case.library(template, tmp_path, {"P": {"li1": [box(240, 1665)]}}), "t", ("access",))
    assert "even number of database units" in result.errors["access"]


@pytest.mark.parametrize("change, words", [
    (lambda text: re.sub(r"\[tracks\]\n(.*\n)*?source = .*\n", "", text), "no table [tracks]"),
    (lambda text: text.replace("li1_x_offset_um = 0.24", "li1_x_offset_um = 0.48"), "less than the pitch"),
    (lambda text: text.replace("met1_y_offset_um = 0.185", "met1_y_offset_um = -0.185"), "less than the pitch"),
    (lambda text: re.sub(r"\n\[access\]\n(.*\n)*", "\n", text), "no table [access]"),
    (lambda text: text.replace("met1_space_um = 0.14", "met1_space_um = 0"), "positive figure"),
    (lambda text: text.replace('met1_space_rule = "m1.2"', 'met1_space_rule = ""'), "must name the kit rule"),
    (lambda text: text.replace('met1_space_rule = "m1.2"\n', ""), "no key met1_space_rule"),
    (lambda text: text.replace("li1_enclosure_um = 0", "li1_enclosure_um = -0.01"), "positive figure"),
    (lambda text: text.replace("li1_space_um = 0.17\n", ""), "no key li1_space_um"),
    (lambda text: text.replace("li1_width_um = 0.17", "li1_width_um = 0"), "positive figure"),
    (lambda text: text.replace('li1_space_rule = "li.3"', 'li1_space_rule = " "'), "must name the kit rule"),
])
def test_bad_access_template_fails(tmp_path, change, words):
    with pytest.raises(TemplateError, match=re.escape(words)):
        load_template(changed_template(tmp_path, change))


def test_template_with_no_tracks_exits_2(tmp_path):
    path = changed_template(tmp_path, lambda text: re.sub(r"\[tracks\]\n(.*\n)*?source = .*\n", "", text))
    assert main(["--template", str(path), "--out", str(tmp_path / "out")]) == 2


# A COUNT FROM THE COORDINATES
# sky130_fd_sc_hd__nand2_1, pin A: LEF RECT 0.940 1.075 1.275 1.325 on li1, no OBS on li1, mcon or met1
# near it. hd tracks: li1 x at 0.23 + 0.46 k, met1 y at 0.17 + 0.34 k; the cell is 1.38 um wide, so
# x = 0.23, 0.69, 1.15 and y = 0.17, 0.51, 0.85, 1.19, 1.53, 1.87, 2.21, 2.55.
# The mcon (0.17 um, li1 enclosure 0) needs its centre 0.085 um inside the RECT: x in [1.025, 1.19] and
# y in [1.16, 1.24]. Only x = 1.15 and y = 1.19 fall there: one point, (1.15, 1.19). The pad at that point
# reaches y = 1.19 + 0.145 = 1.335 at most, 1.145 um below the VPWR rail at 2.48, and x = 1.295 at most,
# inside the 1.38 um cell with no other met1 in it.

def test_hd_nand2_pin_a_against_its_coordinates(pdk_root):
    template = load_template(TEMPLATES / f"{HD}.toml")
    library = Library(template)
    rect = (0.940, 1.075, 1.275, 1.325)
    half = 0.17 / 2
    xs = [round(0.23 + 0.46 * k, 3) for k in range(3)]
    ys = [round(0.17 + 0.34 * k, 3) for k in range(8)]
    by_hand = [(x, y) for x in xs for y in ys
               if rect[0] + half <= x <= rect[2] - half and rect[1] + half <= y <= rect[3] - half]
    assert by_hand == [(1.15, 1.19)]
    cell = library.cell(f"{HD}__nand2_1")
    shape = cell.pins["A"].shapes["li1"]
    assert shape.count() == 1 and shape.is_box() and list(cell.pins["A"].shapes) == ["li1"]
    assert [value / 1000 for value in (shape.bbox().left, shape.bbox().bottom, shape.bbox().right,
                                       shape.bbox().top)] == list(rect)
    result, _ = cell_access(cell, template)
    pin = next(item for item in result.pins if item.name == "A")
    assert [[(x / 1000, y / 1000) for x, y in frame] for frame in pin.points] == [by_hand]


# OUR LIBRARY
# Every signal pin of the committed LEF has two points or more in every flip.

def test_hd_met1_only_pin_keeps_its_points(pdk_root):
    template = load_template(TEMPLATES / f"{HD}.toml")
    result, _ = cell_access(Library(template).cell(f"{HD}__a211oi_4"), template)
    pin = next(item for item in result.pins if item.name == "B1")
    assert pin.layers == ("met1",)
    assert [(x / 1000, y / 1000) for x, y in pin.points[0]] == [(x, 1.53) for x in (3.91, 4.37, 4.83, 5.29, 5.75,
                                                                                      6.21, 6.67)]


def test_carrymux_a_keeps_its_met1_strap_point(ours):
    require_file(ROOT / "build" / "gds" / "subcell__carrymux_1.gds")
    library = Library(ours, [str(ROOT / "build" / "gds" / "subcell__carrymux_1.gds")],
                      [str(LEF / "subcell__carrymux_1.lef")])
    result, _ = cell_access(library.cell("subcell__carrymux_1"), ours)
    pin = next(item for item in result.pins if item.name == "A")
    assert [(x / 1000, y / 1000) for x, y in pin.points[0]] == [(0.72, 1.295), (1.2, 1.295)]


def test_our_library_has_two_points_on_every_pin_in_every_flip(ours):
    require_file(ROOT / "build" / "gds" / "subcell__inv_1.gds")
    library = Library(ours, [str(ROOT / "build" / "gds" / "subcell__*.gds")], [str(LEF / "subcell__*.lef")])
    counted = 0
    for name in library.cells:
        result, _ = cell_access(library.cell(name), ours)
        assert len(result.frames) == 1 and set(result.frames[0].labels) == {"N", "FN", "FS", "S"}
        for pin in result.pins:
            assert len(pin.least()[1]) >= 2, f"{name} {pin.name}: {pin.points}"
            counted += 1
        assert result.unread == []
    assert counted >= 6
