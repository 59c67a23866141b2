import random

import klayout.db as db
import pytest

from subcell_audit.audit import abut, audit_cell
from subcell_audit.library import Library
from subcell_audit.template import ABUTMENT_LAYERS, load_template
from support import ROOT, load_case

TEMPLATES = ROOT / "templates"
HD = "sky130_fd_sc_hd"
SEED = 130
PAIRS = 300


direct = load_case("abutment_direct")
copies = load_case("audit_copies")

# The edge of each cell that meets the other's: the first cell's right edge as placed, the second's left.
MEETS = {"N": ("right edge", "left edge"), "FN": ("left edge", "right edge")}


# PROFILE METHOD

def side_edges(result):
    assert result.errors == {}, result.errors
    return {edge.label: edge for edge in result.edges if edge.kind == "side"}


def failing_pairs(matrix):
    return {(item.layer, item.first, item.second): item.found for item in matrix.failing if item.kind == "side"}


def profile_check(matrix, failing, first, second, first_flip, second_flip):
    """{(checked layer, kind): least distance} of the failing profile pairs where the two edges meet."""
    one, two = first[MEETS[first_flip][0]], second[MEETS[second_flip][1]]
    found = {}
    for layer in ABUTMENT_LAYERS:
        numbers = matrix.numbers[("side", "", layer)]
        low, high = sorted((numbers[one.keys[layer]], numbers[two.keys[layer]]))
        for violation in failing.get((layer, low, high), []):
            key = (layer, violation.kind)
            found[key] = min(found.get(key, violation.distance), violation.distance)
    return found


# THE HD LIBRARY

@pytest.fixture(scope="module")
def hd(pdk_root):
    return Library(load_template(TEMPLATES / f"{HD}.toml"))


def single_row(library, name):
    cell = library.cell(name)
    return direct.boundary_box(cell, library.template).height() == cell.dbu_of(library.template.row_height)


def sample(names):
    rng = random.Random(SEED)
    drawn = []
    while len(drawn) < PAIRS:
        pair = tuple(sorted(rng.sample(names, 2)))
        if pair not in drawn:
            drawn.append(pair)
    return drawn


def differences(hd):
    checker = direct.Direct(hd)
    drawn = sample([name for name in hd.cells if single_row(hd, name)])

    results = [audit_cell(hd, name, ("abutment",)) for name in sorted({name for pair in drawn for name in pair})]
    matrix = abut(results, hd.template)
    failing = failing_pairs(matrix)
    edges = {result.name: side_edges(result) for result in results}

    found = []
    for pair in drawn:
        for first, second in (pair, pair[::-1]):
            for first_flip in direct.FLIPS:
                for second_flip in direct.FLIPS:
                    by_direct = checker.check(first, second, first_flip, second_flip)
                    by_profile = profile_check(matrix, failing, edges[first], edges[second], first_flip, second_flip)
                    if by_direct != by_profile:
                        found.append(f"{first} {first_flip} | {second} {second_flip}: direct {by_direct}, "
                                     f"profiles {by_profile}")
    return found


def test_direct_and_profile_methods_agree_on_sampled_hd_pairs(hd):
    assert differences(hd) == []


# PLANTED CASES
# Copies of inv_1 with their psdm changed. Pulled back: 0.2 um from the left edge from y = 1.355 to 2.0 um,
# where the kit's inv_1 ends its psdm at its right edge, which leaves a notch 0.2 um wide at the joint. Arm: a
# piece 0.4 um wide hanging below the psdm band, its side 0.189 or 0.19 um from the right edge; two arms
# across the joint face each other 0.378 to 0.38 um apart, and half the rule is 0.19 um.

INV = f"{HD}__inv_1"


def pull_back(region):
    return region - db.Region(db.Box(0, 1355, 200, 2000))


def arm(distance):
    def edit(region):
        return region + db.Region(db.Box(1380 - distance - 400, 1100, 1380 - distance, 1355))
    return edit


EDITS = {"pulled back": pull_back, "arm 189": arm(189), "arm 190": arm(190)}


def psdm_edit(template, change):
    def edit(layout, cell):
        psdm = template.layers["psdm"].drawing
        region = db.Region(cell.shapes(layout.layer(*psdm)))
        assert region.bbox() == db.Box(0, 1355, 1380, 2910)
        copies.replace(layout, cell, psdm, change(region).merged())
    return edit


@pytest.fixture(scope="module")
def inverters(hd, tmp_path_factory):
    """{name: a library of one inv_1}: the kit's and each edited copy."""
    layout = db.Layout()
    layout.read(hd.gds_files[0])
    found = {"kit": hd}
    for name, change in EDITS.items():
        folder = tmp_path_factory.mktemp(name.replace(" ", "_"))
        gds, lef = copies.kit_copy(layout, hd.lef_files[0], INV, folder, psdm_edit(hd.template, change))
        found[name] = Library(hd.template, [str(gds)], [str(lef)])
    return found


@pytest.mark.parametrize("first, first_flip, second, second_flip, expected", [
    ("kit", "N", "pulled back", "N", {("psdm", "space"): 200}),
    ("kit", "FN", "pulled back", "N", {("psdm", "space"): 200}),
    ("kit", "N", "pulled back", "FN", {}),
    ("kit", "FN", "pulled back", "FN", {}),
    ("arm 189", "N", "arm 189", "FN", {("psdm", "space"): 378}),
    ("arm 189", "N", "arm 190", "FN", {("psdm", "space"): 379}),
    ("arm 190", "N", "arm 190", "FN", {}),
    ("kit", "N", "kit", "N", {}),
    ("kit", "N", "kit", "FN", {}),
    ("kit", "FN", "kit", "N", {}),
    ("kit", "FN", "kit", "FN", {})])
def test_planted_inverters_by_both_methods(hd, inverters, first, first_flip, second, second_flip, expected):
    one, two = inverters[first], inverters[second]
    found = direct.check(direct.place(one.cell(INV), hd.template, first_flip),
                         direct.place(two.cell(INV), hd.template, second_flip))
    assert found == expected

    results = [audit_cell(one, INV, ("abutment",)), audit_cell(two, INV, ("abutment",))]
    matrix = abut(results, hd.template)
    one_edges, two_edges = (side_edges(result) for result in results)
    assert profile_check(matrix, failing_pairs(matrix), one_edges, two_edges, first_flip, second_flip) == expected
