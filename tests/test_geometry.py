import klayout.db as db
import pytest

from subcell_audit.pcells import rules
from subcell_audit.pcells.geometry import frame_shapes, licon_column, mos_plan, mos_shapes, parse_holes, tap_shapes

DBU_UM = 0.001
GRID = 5          # 0.005 um manufacturing grid, in database units of 1 nm
PITCH = rules.LICON + rules.LICON_SPACE


# MOS PLAN

@pytest.mark.parametrize("contacts", ["1", "111", ""])
def test_mos_plan_refuses_contacts_of_wrong_length(contacts):
    with pytest.raises(ValueError, match="needs 2 characters"):
        mos_plan(420, [150], contacts)


def test_mos_plan_refuses_a_narrow_channel():
    with pytest.raises(ValueError, match="below 420 nm"):
        mos_plan(415, [150], "11")


def test_mos_plan_takes_the_narrowest_channel():
    plan = mos_plan(420, [150, 150], "101")

    assert plan["w"] == 420
    assert len(plan["gates"]) == 2
    assert [region["contact"] for region in plan["regions"]] == [True, False, True]


def test_mos_plan_refuses_a_strip_without_gates():
    with pytest.raises(ValueError):
        mos_plan(420, [], "1")


def test_mos_plan_refuses_contacts_other_than_0_and_1():
    with pytest.raises(ValueError):
        mos_plan(420, [150], "1x")


def test_mos_plan_refuses_a_gate_shorter_than_poly_width():
    with pytest.raises(ValueError):
        mos_plan(420, [145], "11")


# THRESHOLD MARKERS

@pytest.mark.parametrize("flavour, marker, enclosure", [("nfet_01v8_lvt", "lvtn", rules.LVTN_ENC_GATE),
                                                        ("pfet_01v8_hvt", "hvtp", rules.HVTP_ENC_GATE)])
def test_marker_encloses_every_gate(flavour, marker, enclosure):
    shapes, plan = mos_shapes(flavour, 420, [150, 150], "111")
    region = shapes.merged()[marker]

    first, last = plan["gates"][0][0], plan["gates"][-1][1]
    assert region.count() == 1
    assert region.bbox() == db.Box(first - enclosure, -enclosure, last + enclosure, 420 + enclosure)


def test_lvt_nfet_lvtn_keeps_its_least_width():
    shapes, _ = mos_shapes("nfet_01v8_lvt", 420, [150], "11")
    lvtn = shapes.merged()["lvtn"]

    assert lvtn.width_check(rules.IMPLANT_W).is_empty()


@pytest.mark.parametrize("flavour, implant, absent", [("nfet_01v8_lvt", "nsdm", {"hvtp", "nwell", "psdm"}),
                                                      ("nfet_01v8", "nsdm", {"lvtn", "hvtp", "nwell", "psdm"})])
def test_nfet_layers_by_threshold(flavour, implant, absent):
    shapes, _ = mos_shapes(flavour, 420, [150, 150], "111")
    layers = shapes.merged()

    assert implant in layers
    assert not absent & set(layers)


# LICON COLUMNS

def limit(count, end_enc):
    """The shortest span that holds count licons with the end enclosure."""
    return 2 * end_enc + count * rules.LICON + (count - 1) * rules.LICON_SPACE


def enclosures(y0, y1, centres):
    half = rules.LICON // 2
    return centres[0] - half - y0, y1 - (centres[-1] + half)


@pytest.mark.parametrize("end_enc", [rules.LICON_DIFF_ENC, rules.LICON_TAP_ENC_END])
@pytest.mark.parametrize("count", [1, 2, 3])
def test_licon_column_at_its_limit(count, end_enc):
    y0 = 1000
    y1 = y0 + limit(count, end_enc)

    centres = licon_column(y0, y1, end_enc)

    assert len(centres) == count
    assert enclosures(y0, y1, centres) == (end_enc, end_enc)
    assert [b - a for a, b in zip(centres, centres[1:])] == [PITCH] * (count - 1)


@pytest.mark.parametrize("end_enc", [rules.LICON_DIFF_ENC, rules.LICON_TAP_ENC_END])
@pytest.mark.parametrize("count", [2, 3])
def test_licon_column_just_below_its_limit(count, end_enc):
    y0 = 1000
    y1 = y0 + limit(count, end_enc) - GRID

    centres = licon_column(y0, y1, end_enc)

    assert len(centres) == count - 1
    assert min(enclosures(y0, y1, centres)) >= end_enc


@pytest.mark.parametrize("end_enc", [rules.LICON_DIFF_ENC, rules.LICON_TAP_ENC_END])
@pytest.mark.parametrize("count", [1, 2])
def test_licon_column_one_pitch_longer(count, end_enc):
    y0 = 1000
    longer = y0 + limit(count, end_enc) + PITCH

    assert len(licon_column(y0, longer, end_enc)) == count + 1
    assert enclosures(y0, longer, licon_column(y0, longer, end_enc)) == (end_enc, end_enc)
    assert len(licon_column(y0, longer - GRID, end_enc)) == count


@pytest.mark.parametrize("end_enc", [rules.LICON_DIFF_ENC, rules.LICON_TAP_ENC_END])
@pytest.mark.parametrize("extra", [GRID, 3 * GRID, PITCH - GRID])
def test_licon_column_centres_stay_on_grid(end_enc, extra):
    y0 = 1005
    y1 = y0 + limit(2, end_enc) + extra

    centres = licon_column(y0, y1, end_enc)

    assert all((centre - rules.LICON // 2) % GRID == 0 for centre in centres)
    assert min(enclosures(y0, y1, centres)) >= end_enc


def test_licon_column_refuses_a_span_too_short_for_one_licon():
    end_enc = rules.LICON_TAP_ENC_END

    with pytest.raises(ValueError):
        licon_column(0, limit(1, end_enc) - GRID, end_enc)


def test_tap_refuses_a_length_too_short_for_its_licon():
    with pytest.raises(ValueError):
        tap_shapes("ptap", limit(1, rules.LICON_TAP_ENC_END) - GRID)


# FRAME

@pytest.mark.parametrize("sites", [0, -1])
def test_frame_refuses_no_sites(sites):
    with pytest.raises(ValueError, match="at least one site"):
        frame_shapes(sites)


def test_frame_of_one_site():
    boundary = frame_shapes(1).merged()["boundary"]

    assert boundary.bbox() == db.Box(0, 0, rules.SITE_W, rules.ROW_H)


@pytest.mark.parametrize("text", ["0.5", "0.1 0.2 0.3", "a b", "0 1.44; 2", "0,1.44"])
def test_parse_holes_refuses_a_garbled_hole(text):
    with pytest.raises(ValueError):
        parse_holes(text)


def test_parse_holes():
    assert parse_holes("") == []
    assert parse_holes("0 1.445; 2 3;") == [(0, 1445), (2000, 3000)]


# MANUFACTURING GRID

def off_grid(layout, cell):
    """Vertices and text origins of a flat cell that are off the grid, as (layer, x, y)."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                points = [db.Point(shape.text.x, shape.text.y)]
            else:
                points = list(shape.polygon.each_point_hull())
            found += [(f"{info.layer}/{info.datatype}", point.x, point.y)
                      for point in points if point.x % GRID or point.y % GRID]
    return found


def read_flat(path):
    layout = db.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(DBU_UM)
    tops = layout.top_cells()
    assert len(tops) == 1 and tops[0].child_instances() == 0
    return layout, tops[0]


def test_every_shape_is_on_grid(cell_name, build_cell):
    _, path = build_cell(cell_name)
    layout, top = read_flat(path)
    assert sum(top.shapes(index).size() for index in layout.layer_indexes()) > 0

    assert off_grid(layout, top) == []


def test_grid_check_finds_a_one_unit_shift(build_cell):
    _, path = build_cell("subcell__inv_1")
    layout, top = read_flat(path)
    top.transform(db.Trans(1, 0))

    assert len(off_grid(layout, top)) > 10
