"""Abutment of every pair of cells of a library, by edge profiles.

The template gives each layer a reach, the farthest its shapes may lie past a cell edge (the nwell's
0.19 um, half a rail). A neighbour's shapes can come that far into the cell, and meet the cell's own
within the spacing rule beyond, so every profile is clipped to the spacing rule plus the reach on both
sides of its edge. A shape past an edge by more than the reach is a finding of its own.

A side profile is one layer's shapes at one side edge of one row of a cell, so clipped, and moved so that
the edge lies on x = 0 with the cell at x < 0, in a row of orientation N. Profiles that agree to the
database unit are one profile. Two cells side by side, in any of the four flips, put one profile of each
against the other, the second mirrored about the edge; each pair of profiles of a layer is checked once.

A row band is one layer's shapes near a cell's top or bottom edge, so clipped and cut to the cell's width,
moved so that the edge lies on y = 0 with the cell below it. A band meets the bands of the mirrored row
across the same rail, VPWR or VGND, at every offset by whole sites.

Both are checked on the merged shapes of the two cells with klayout.db's space and width checks. A
violation counts where its two edges are not both edges of one cell alone, so that a fault inside a cell
is left to the kit's DRC, and where neither edge lies on the line that clips a profile.
"""
from dataclasses import dataclass, field

import klayout.db as db

from subcell_audit.checks import CheckError, Finding, um
from subcell_audit.checks.edges import SIDES, frame
from subcell_audit.library import AuditError
from subcell_audit.template import ABUTMENT_LAYERS

NAME = "abutment"
RAILS = ("VGND", "VPWR")
BEYOND = "shape past an edge farther than the template's reach"
KINDS = {("side", "space"): "gap or notch across a side edge narrower than the spacing rule",
         ("side", "width"): "width across a side edge narrower than the width rule",
         ("row", "space"): "gap or notch across a row edge narrower than the spacing rule",
         ("row", "width"): "width across a row edge narrower than the width rule"}


# PROFILES OF ONE CELL

@dataclass(frozen=True)
class Place:
    """How a profile's coordinates map to the cell's: x = x0 + sx * x', y = y0 + sy * y'."""
    x0: int
    y0: int
    sx: int
    sy: int

    def trans(self):
        """The klayout transformation from the cell to the profile."""
        mirror = {(1, 1): db.Trans.R0, (-1, 1): db.Trans.M90, (1, -1): db.Trans.M0, (-1, -1): db.Trans.R180}
        return db.Trans(mirror[(self.sx, self.sy)]) * db.Trans(-self.x0, -self.y0)

    def back(self, x, y):
        return self.x0 + self.sx * x, self.y0 + self.sy * y


@dataclass
class Edge:
    """One side edge of one row, or one row edge, of a cell, with a profile of every checked layer."""
    cell: str
    label: str                       # "right edge", "left edge of row 1", "top edge (VPWR)"
    kind: str                        # "side" or "row"
    rail: str                        # for a row edge, VGND or VPWR
    width: int                       # for a row edge, the cell's width in database units
    place: Place
    keys: dict = field(default_factory=dict)       # layer -> tuple of the profile's polygons as strings
    strips: dict = field(default_factory=dict)     # layer -> strips (see regular_side, quiet_band), or None
    side: str = ""                                 # for a side edge, left or right, and its row
    row: int = 0


def key_of(region):
    return tuple(sorted(str(polygon) for polygon in region.each_merged()))


def region_of(key):
    region = db.Region()
    for text in key:
        region.insert(db.Polygon.from_s(text))
    return region


def intervals(region, x0, x1, y0, y1):
    """(bottom, top) of what the region covers on the vertical line from x0 to x1 between y0 and y1."""
    pieces = region & db.Region(db.Box(x0, y0, x1, y1))
    return tuple(sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in pieces.each_merged()))


def half(space):
    """The least whole distance d with 2 d >= space: a piece this far from the edge or farther can meet no
    piece of the neighbour as far or farther within the spacing rule."""
    return (space + 1) // 2


def regular_side(region, space, reach, height):
    """The strips of a side profile where it is regular, else None. Regular: the shapes on the line just
    inside the edge run across the whole window into the cell at full height, anything past the edge lies
    within those heights, and nothing else comes nearer the edge than half the spacing rule. Two regular
    profiles with the same strips meet without a new gap, notch or width: the strips run on, the
    neighbour's shapes past the edge lie on the cell's own strips, and every other piece lies at least half
    the rule from the edge, nearer its own cell's strip than the neighbour's."""
    window = space + reach
    strips = intervals(region, -1, 0, -window, height + window)
    inside = db.Region()
    across = db.Region()
    for bottom, top in strips:
        inside.insert(db.Box(-window, bottom, 0, top))
        across.insert(db.Box(-window, bottom, window, top))
    if not (inside - region).is_empty():
        return None
    near = region & db.Region(db.Box(-half(space), -window, window, height + window))
    return strips if (near - across).is_empty() else None


def quiet_band(region, space, reach, width):
    """The strips of a row band where it is quiet, else None. Quiet: from half the spacing rule below the
    edge up to the window's top, the band holds only strips across the cell's whole width (rails, well,
    implant bands), each of which reaches the edge and runs at least as far below it as above, so that the
    mirrored row's strip of the same heights lies within it."""
    window = space + reach
    near = region & db.Region(db.Box(0, -half(space), width, window))
    strips = intervals(region.interacting(near), 0, 1, -window, window)
    across = db.Region()
    for bottom, top in strips:
        if top < 0 or bottom > -top:
            return None
        across.insert(db.Box(0, max(bottom, -half(space)), width, top))
    return strips if (near ^ across).is_empty() else None


# Most cells share the profiles of their wells and implants, so each worker judges a profile once.
_STRIPS = {}


def strips_of(judge, key, profile, space, reach, extent):
    memo = (judge.__name__, space, reach, extent, key)
    if memo not in _STRIPS:
        _STRIPS[memo] = judge(profile, space, reach, extent)
    return _STRIPS[memo]


def layer_region(cell, template, name):
    region = db.Region()
    for layer in template.abutment[name].layers:
        region += cell.region(template.layers[layer].drawing)
    region.merge()
    return region


def beyond(cell, name, region, box, side, reach, rule):
    """A finding where the region lies past the box's side edge by more than reach. It gives how far the
    region's shapes reach past the edge, and lies on the edge, at the bottom of the part past the reach for a
    left or right edge and at its left end for a bottom or top edge."""
    far = 10 * box.width() + 10 * box.height()
    outside = {"left": db.Box(box.left - far, box.bottom - far, box.left - reach, box.top + far),
               "right": db.Box(box.right + reach, box.bottom - far, box.right + far, box.top + far),
               "bottom": db.Box(box.left, box.bottom - far, box.right, box.bottom - reach),
               "top": db.Box(box.left, box.top + reach, box.right, box.top + far)}[side]
    past = region & db.Region(outside)
    if past.is_empty():
        return []
    extent = past.bbox()
    edge, end = {"left": (box.left, extent.left), "right": (box.right, extent.right),
                 "bottom": (box.bottom, extent.bottom), "top": (box.top, extent.top)}[side]
    axis, x, y = ("x", edge, extent.bottom) if side in SIDES else ("y", extent.left, edge)
    return [Finding(NAME, BEYOND, cell.name, f"abutment.{name}", um(cell, x), um(cell, y),
                    f"{name} {um(cell, abs(end - edge))} um past the {side} edge, to {axis} {um(cell, end)} um, "
                    f"where the template's reach is {um(cell, reach)} um", f"{um(cell, reach)} um at most ({rule})")]


def profiles(cell, template):
    """([Edge], [Finding]) of one cell: each side edge of each row and the bottom and top edges, and the
    shapes that lie past an edge farther than the template's reach."""
    box, height, rows = frame(cell, template)
    try:
        spaces = {name: cell.dbu_of(template.abutment[name].space) for name in ABUTMENT_LAYERS}
        reaches = {name: cell.dbu_of(template.abutment[name].reach) for name in ABUTMENT_LAYERS}
    except AuditError as error:
        raise CheckError(str(error)) from None
    regions = {name: layer_region(cell, template, name) for name in ABUTMENT_LAYERS}
    edges, found = [], []
    for name, reach in reaches.items():
        for side in ("left", "right", "bottom", "top"):
            found += beyond(cell, name, regions[name], box, side, reach, f"abutment.{name}.reach_um")

    # SIDE EDGES
    for row in rows:
        for side in SIDES:
            x = box.left if side == "left" else box.right
            place = Place(x, row.top if row.flipped else row.bottom, -1 if side == "left" else 1,
                          -1 if row.flipped else 1)
            label = f"{side} edge" + (f" of row {row.index}" if len(rows) > 1 else "")
            edge = Edge(cell.name, label, "side", "", 0, place, side=side, row=row.index)
            trans = place.trans()
            for name, space in spaces.items():
                window = space + reaches[name]
                clip = db.Box(x - window, row.bottom - window, x + window, row.top + window)
                profile = (regions[name] & db.Region(clip)).transformed(trans)
                edge.keys[name] = key_of(profile)
                edge.strips[name] = strips_of(regular_side, edge.keys[name], profile, space, reaches[name], height)
            edges.append(edge)

    # ROW EDGES
    count = len(rows)
    for number, y, sy, where in ((0, box.bottom, -1, "bottom"), (count, box.top, 1, "top")):
        rail = RAILS[number % 2]
        place = Place(box.left, y, 1, sy)
        edge = Edge(cell.name, f"{where} edge ({rail})", "row", rail, box.width(), place)
        trans = place.trans()
        for name, space in spaces.items():
            window = space + reaches[name]
            profile = (regions[name] & db.Region(db.Box(box.left, y - window, box.right, y + window))).transformed(trans)
            edge.keys[name] = key_of(profile)
            edge.strips[name] = strips_of(quiet_band, edge.keys[name], profile, space, reaches[name], box.width())
        edges.append(edge)
    return edges, found


# CHECK OF TWO PROFILES

@dataclass(frozen=True)
class Violation:
    kind: str                        # "space" or "width"
    distance: int
    x: int                           # the middle of the violation, in the first profile's coordinates
    y: int
    x2: int = 0                      # and in the second's
    y2: int = 0

    def placed(self, to_second):
        """The violation with its coordinates in the second profile's (to_second) given as a function of the
        first's."""
        x2, y2 = to_second(self.x, self.y)
        return Violation(self.kind, self.distance, self.x, self.y, x2, y2)

    def swapped(self):
        return Violation(self.kind, self.distance, self.x2, self.y2, self.x, self.y)


def violations(first, second, space, width, clips, span=None):
    """New violations of the merged shapes of two profiles placed against each other. clips: Edges of the
    lines that clip either profile; a violation with an edge on one of them is an artefact of the clip.
    span: (left, right), where only a violation that lies between them in x counts."""
    first = first.dup()
    first.merge()
    second = second.dup()
    second.merge()
    merged = first + second
    merged.merge()
    own = (first.edges(), second.edges())
    found = []
    for kind, pairs in (("space", merged.space_check(space)), ("width", merged.width_check(width))):
        for pair in pairs.each():
            edges = (db.Edges([pair.first]), db.Edges([pair.second]))
            if any((edges[0] - lines).is_empty() and (edges[1] - lines).is_empty() for lines in own):
                continue
            if any((edge & clips).length() > 0 or (edge - clips).is_empty() for edge in edges):
                continue
            box = pair.bbox()
            if span and (box.left < span[0] or box.right > span[1]):
                continue
            centre = box.center()
            found.append(Violation(kind, pair.distance(), centre.x, centre.y))
    return found


def box_edges(*boxes):
    edges = db.Edges()
    for box in boxes:
        edges.insert(db.Region(box).edges())
    return edges


def check_sides(first, second, space, width, window, height):
    """The first profile as it is, the second mirrored about the edge."""
    mirrored = second.transformed(db.Trans(db.Trans.M90))
    clips = box_edges(db.Box(-window, -window, window, height + window))
    return [item.placed(lambda x, y: (-x, y)) for item in violations(first, mirrored, space, width, clips)]


def check_rows(first, first_width, second, second_width, space, width, window, site):
    """The first band as it is; the second mirrored about the edge, at every offset by whole sites at which
    it comes within the spacing rule of the first, as it is and flipped left to right."""
    found = []
    flipped = second.transformed(db.Trans(db.Trans.M90)).moved(second_width, 0)
    start = -((second_width + space) // site) * site
    for offset in range(start, first_width + space, site):
        if offset + second_width <= -space:
            continue
        for shape, back in ((second, lambda x, y, o=offset: (x - o, -y)),
                            (flipped, lambda x, y, o=offset: (second_width - (x - o), -y))):
            placed = shape.transformed(db.Trans(db.Trans.M0)).moved(offset, 0)
            clips = box_edges(db.Box(0, -window, first_width, window),
                              db.Box(offset, -window, offset + second_width, window))
            # Each band stops at its cell's side edges, where the neighbours' shapes go on, so a violation
            # must lie where the two bands overlap.
            span = (max(0, offset), min(first_width, offset + second_width))
            found += [item.placed(back) for item in violations(first, placed, space, width, clips, span)]
    return found


def check_strips(band, band_width, strips, space, width, window):
    """A band against the mirrored row's strips, which run across it and past both its ends."""
    across = db.Region()
    for bottom, top in strips:
        across.insert(db.Box(-2 * window, -top, band_width + 2 * window, -bottom))
    clips = box_edges(db.Box(0, -window, band_width, window),
                      db.Box(-2 * window, -window, band_width + 2 * window, window))
    inside = lambda x, y: (min(max(x, 0), band_width), -y)      # the strips' row, along the band
    return [item.placed(inside) for item in violations(band, across, space, width, clips)]


# THE LIBRARY

@dataclass
class Pair:
    layer: str
    kind: str                        # "side" or "row"
    rail: str                        # for row bands, VGND or VPWR
    first: int                       # profile numbers, first <= second
    second: int
    found: list                      # [Violation], in the first profile's coordinates


@dataclass
class Matrix:
    """Profiles of every layer and the pairs that fail."""
    numbers: dict = field(default_factory=dict)    # (kind, rail, layer) -> {key: number}, from 1
    members: dict = field(default_factory=dict)    # (kind, rail, layer, number) -> [Edge]
    checked: dict = field(default_factory=dict)    # (kind, rail, layer) -> pairs checked
    skipped: dict = field(default_factory=dict)    # (kind, rail, layer) -> pairs clean by their strips
    failing: list = field(default_factory=list)    # [Pair]
    dbu: float = 0.0


def group(edges, kind, rail, layer, matrix):
    numbers = matrix.numbers.setdefault((kind, rail, layer), {})
    for edge in edges:
        number = numbers.setdefault(edge.keys[layer], len(numbers) + 1)
        matrix.members.setdefault((kind, rail, layer, number), []).append(edge)
    return numbers


def pair_sides(edges, template, dbu_of, matrix):
    height = dbu_of(template.row_height)
    for layer in ABUTMENT_LAYERS:
        rule = template.abutment[layer]
        space, width = dbu_of(rule.space), dbu_of(rule.width)
        window = space + dbu_of(rule.reach)
        numbers = group(edges, "side", "", layer, matrix)
        keys = sorted(numbers, key=numbers.get)
        strips = {key: matrix.members[("side", "", layer, numbers[key])][0].strips[layer] for key in keys}
        regions = {}

        # Regular profiles with the same strips need no check, so they are counted by group.
        sizes = {}
        for key in keys:
            if strips[key] is not None:
                sizes[strips[key]] = sizes.get(strips[key], 0) + 1
        skipped = sum(size * (size + 1) // 2 for size in sizes.values())
        checked = 0
        for index, first in enumerate(keys):
            for second in keys[index:]:
                if strips[first] is not None and strips[first] == strips[second]:
                    continue
                for key in (first, second):
                    if key not in regions:
                        regions[key] = region_of(key)
                checked += 1
                found = check_sides(regions[first], regions[second], space, width, window, height)
                if found:
                    matrix.failing.append(Pair(layer, "side", "", numbers[first], numbers[second], found))
        matrix.checked[("side", "", layer)] = checked
        matrix.skipped[("side", "", layer)] = skipped


def pair_rows(edges, template, dbu_of, matrix):
    site = dbu_of(template.site_width)
    for rail in RAILS:
        bands = [edge for edge in edges if edge.rail == rail]
        for layer in ABUTMENT_LAYERS:
            rule = template.abutment[layer]
            space, width = dbu_of(rule.space), dbu_of(rule.width)
            window = space + dbu_of(rule.reach)
            numbers = group(bands, "row", rail, layer, matrix)
            keys = sorted(numbers, key=numbers.get)
            first_of = {key: matrix.members[("row", rail, layer, numbers[key])][0] for key in keys}
            regions = {key: region_of(key) for key in keys}
            quiet = [key for key in keys if first_of[key].strips[layer] is not None]
            active = [key for key in keys if first_of[key].strips[layer] is None]
            checked = skipped = 0
            # Quiet bands with the same strips meet cleanly; with other strips, each band is checked against
            # the other's strips alone, once for each set of strips, whatever the offset.
            by_strips = {}
            for key in quiet:
                by_strips.setdefault(first_of[key].strips[layer], []).append(key)
            against = {}
            for key in quiet:
                for strips in by_strips:
                    if strips == first_of[key].strips[layer]:
                        continue
                    checked += 1
                    against[(key, strips)] = check_strips(regions[key], first_of[key].width, strips, space, width,
                                                          window)
            for index, first in enumerate(quiet):
                for second in quiet[index:]:
                    one, two = first_of[first].strips[layer], first_of[second].strips[layer]
                    if one == two:
                        skipped += 1
                        continue
                    found = against[(first, two)] + [item.swapped() for item in against[(second, one)]]
                    if found:
                        matrix.failing.append(Pair(layer, "row", rail, numbers[first], numbers[second], found))
            for first in active:
                for second in keys:
                    if second in active and numbers[second] < numbers[first]:
                        continue
                    checked += 1
                    found = check_rows(regions[first], first_of[first].width, regions[second],
                                       first_of[second].width, space, width, window, site)
                    if found:
                        low, high = sorted((numbers[first], numbers[second]))
                        if numbers[first] > numbers[second]:
                            found = [item.swapped() for item in found]
                        matrix.failing.append(Pair(layer, "row", rail, low, high, found))
            matrix.checked[("row", rail, layer)] = checked
            matrix.skipped[("row", rail, layer)] = skipped


def pair(edges, template, dbu):
    """The matrix of every profile pair of the edges given, and the failing pairs."""
    matrix = Matrix(dbu=dbu)

    def dbu_of(microns):
        units = round(microns / dbu)
        if abs(units * dbu - microns) > dbu * 1e-6:
            raise CheckError(f"{microns} um is no whole number of database units ({dbu})")
        return units

    pair_sides([edge for edge in edges if edge.kind == "side"], template, dbu_of, matrix)
    pair_rows([edge for edge in edges if edge.kind == "row"], template, dbu_of, matrix)
    return matrix


def members_of(matrix, item, number):
    return matrix.members[(item.kind, item.rail, item.layer, number)]


def profile_name(kind, rail, layer, number):
    return f"{layer}/" + ("s" if kind == "side" else rail) + str(number)


def findings(matrix, template, dbu):
    """{cell: [Finding]}: for each edge of a cell, layer and kind of violation, the least distance over every
    profile that fails against the edge's own (on a tie, the profile of the lowest number), with the number of
    such profiles."""
    worst = {}
    for item in matrix.failing:
        sides = [(item.first, item.second, False)]
        if item.second != item.first:
            sides.append((item.second, item.first, True))
        for own, other, mirrored in sides:
            for edge in members_of(matrix, item, own):
                for violation in item.found:
                    x, y = (violation.x2, violation.y2) if mirrored else (violation.x, violation.y)
                    key = (edge.cell, edge.label, item.layer, violation.kind)
                    candidate = (violation.distance, other, x, y)
                    entry = worst.setdefault(key, {"best": candidate, "edge": edge, "item": item, "others": set()})
                    entry["others"].add(other)
                    if candidate[:2] < entry["best"][:2]:
                        entry.update(best=candidate, edge=edge, item=item)
    found = {}
    for (cell, label, layer, kind), entry in sorted(worst.items()):
        distance, other, x, y = entry["best"]
        item, edge = entry["item"], entry["edge"]
        rule = template.abutment[layer]
        required, rule_name = (rule.space, rule.space_rule) if kind == "space" else (rule.width, rule.width_rule)
        partners = members_of(matrix, item, other)
        more = len(entry["others"]) - 1
        measured = (f"{layer} {round(distance * dbu, 4)} um where its {label} meets profile "
                    f"{profile_name(item.kind, item.rail, layer, other)} ({partners[0].label} of {partners[0].cell}"
                    + (f" and {len(partners) - 1} more" if len(partners) > 1 else "") + ")"
                    + (f", and {more} more {'profile' if more == 1 else 'profiles'} fail" if more else ""))
        cx, cy = edge.place.back(x, y)
        found.setdefault(cell, []).append(Finding(NAME, KINDS[(item.kind, kind)], cell, f"abutment.{layer}",
                                                  round(cx * dbu, 4), round(cy * dbu, 4), measured,
                                                  f"{required} um ({rule_name})"))
    return found
