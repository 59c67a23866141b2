from dataclasses import dataclass, field
from math import gcd

import klayout.db as db

from subcell_audit.checks import CheckError, Finding, Unmeasured, um
from subcell_audit.checks.lefgds import SUPPLY_USES
from subcell_audit.library import AuditError

NAME = "access"
READ_LAYERS = ("li1", "met1")
FLIPS = {"N": (False, False), "FN": (True, False), "FS": (False, True), "S": (True, True)}   # x, y mirrored
REASONS = ("li1 too small for the via", "via under OBS", "met1 pad too close to other met1",
           "crossing outside the pin's met1")


@dataclass(frozen=True)
class Frame:
    """Track positions in the cell's own coordinates, shared by the placements named in labels."""
    labels: tuple
    xs: tuple
    ys: tuple


@dataclass
class PinAccess:
    name: str
    layers: tuple
    points: list = field(default_factory=list)     # per frame, a tuple of (x, y) in database units
    refused: list = field(default_factory=list)    # per frame, {reason: crossings refused for it}

    def least(self):
        """(frame index, points) of the frame with the fewest points, the first of a tie."""
        index = min(range(len(self.points)), key=lambda number: (len(self.points[number]), number))
        return index, self.points[index]


@dataclass
class CellAccess:
    frames: list
    pins: list = field(default_factory=list)       # PinAccess of the signal pins that were read
    unread: list = field(default_factory=list)     # names of signal pins on no layer that the check reads


# TRACKS IN THE CELL'S FRAME
# A cell sits at a whole number of sites in its row, and its row at a whole number of rows, both counted from
# the track origin. Where the site is no whole number of pitches, each site offset is a phase of its own.

def positions(pitch, offset, step, span, mirrored):
    """Sets of track positions within [0, span] for every phase of a placement at multiples of step."""
    phases = sorted({(number * step) % pitch for number in range(pitch // gcd(pitch, step))})
    found = []
    for phase in phases:
        first = (offset - phase) % pitch
        tracks = range(first, span + 1, pitch)
        found.append(tuple(sorted(span - x for x in tracks)) if mirrored else tuple(tracks))
    return found


def frames(template, cell, width, height):
    try:
        pitch_x, offset_x, pitch_y, offset_y = (cell.dbu_of(template.tracks[key]) for key in (
            "li1_x_pitch_um", "li1_x_offset_um", "met1_y_pitch_um", "met1_y_offset_um"))
        site, row = cell.dbu_of(template.site_width), cell.dbu_of(template.row_height)
    except AuditError as error:
        raise CheckError(str(error)) from None
    grouped = {}
    for flip, (mirror_x, mirror_y) in FLIPS.items():
        xs_all = positions(pitch_x, offset_x, site, width, mirror_x)
        ys_all = positions(pitch_y, offset_y, row, height, mirror_y)
        for phase_x, xs in enumerate(xs_all):
            for phase_y, ys in enumerate(ys_all):
                label = flip
                if len(xs_all) > 1 or len(ys_all) > 1:
                    label += f" phase {phase_x}.{phase_y}"
                grouped.setdefault((xs, ys), []).append(label)
    return [Frame(tuple(labels), xs, ys) for (xs, ys), labels in grouped.items()]


def frame_name(frame, count):
    return "every flip" if count == 1 else "/".join(frame.labels)


# RULES

@dataclass(frozen=True)
class Via:
    mcon: int            # half the mcon width
    li1: int             # li1 enclosure of mcon
    pads: tuple          # (half width, half height) of each met1 pad
    space: int           # met1 spacing


def via(cell, template):
    rules = template.access
    try:
        mcon, li1, side, end, space = (cell.dbu_of(value) for value in (
            rules["mcon_um"], rules["li1_enclosure_um"], rules["met1_enclosure_um"],
            rules["met1_end_enclosure_um"], rules["met1_space_um"]))
    except AuditError as error:
        raise CheckError(str(error)) from None
    if mcon % 2:
        raise CheckError("the mcon width must be an even number of database units")
    half = mcon // 2
    return Via(half, li1, ((half + end, half + side), (half + side, half + end)), space)


def square(x, y, half):
    return db.Region(db.Box(x - half, y - half, x + half, y + half))


def inside(shape, x, y, half):
    return (square(x, y, half) - shape).is_empty()


def on(region, x, y):
    """The point lies inside a shape of the region or on its edge."""
    point = db.Point(x, y)
    return any(polygon.inside(point) for polygon in region.each_merged())


def under(obstructions, layers, box):
    """The box overlaps a LEF OBS of one of the layers; touching is no overlap."""
    return any(not obstructions[layer].overlapping(box).is_empty() for layer in layers if layer in obstructions)


def pad_clear(others, x, y, pad, space):
    """A met1 pad at (x, y) keeps the spacing to every other met1, a shape at exactly the spacing allowed."""
    outline = db.Box(x - pad[0], y - pad[1], x + pad[0], y + pad[1])
    box = db.Region(outline)
    near = others.interacting(db.Region(outline.enlarged(space, space)))
    if near.is_empty():
        return True
    return near.interacting(box).is_empty() and box.separation_check(near, space).is_empty()


# ONE PIN

def refusal(rules, layer, shape, others, obstructions, x, y):
    """Why the crossing (x, y) gives no access to the pin's shape on layer, or None where it does."""
    if layer == "li1":
        if not inside(shape, x, y, rules.mcon + rules.li1):
            return REASONS[0]
        if under(obstructions, ("li1", "mcon"), square(x, y, rules.mcon)):
            return REASONS[1]
        if not any(pad_clear(others, x, y, pad, rules.space) for pad in rules.pads):
            return REASONS[2]
        return None
    if not on(shape, x, y):
        return REASONS[3]
    if "met1" in obstructions and on(obstructions["met1"], x, y):
        return REASONS[1]
    return None


def reach(rules, shapes, others, obstructions, frame):
    """Points of one frame where the pin can be reached, and the crossings within its shapes' bounding boxes
    that were refused, {reason: count}; a crossing refused on every layer counts under its first reason."""
    reasons = {}
    for layer, shape in shapes.items():
        box = shape.bbox()
        for x in (x for x in frame.xs if box.left <= x <= box.right):
            for y in (y for y in frame.ys if box.bottom <= y <= box.top):
                if (x, y) in reasons and reasons[(x, y)] is None:
                    continue
                reason = refusal(rules, layer, shape, others, obstructions, x, y)
                if reason is None or (x, y) not in reasons:
                    reasons[(x, y)] = reason
    points = tuple(sorted(point for point, reason in reasons.items() if reason is None))
    refused = {reason: sum(1 for found in reasons.values() if found == reason) for reason in REASONS}
    return points, {reason: count for reason, count in refused.items() if count}


def cell_access(cell, template):
    """The access points of every signal pin in every distinct frame, and the findings."""
    if cell.macro.size is None:
        raise CheckError("the LEF macro has no SIZE")
    try:
        width, height = (cell.dbu_of(value) for value in cell.macro.size)
    except AuditError as error:
        raise CheckError(f"LEF SIZE: {error}") from None
    rules = via(cell, template)
    result = CellAccess(frames(template, cell, width, height))
    obstructions = cell.obstructions
    signals = [pin for pin in cell.macro.pins if pin.use not in SUPPLY_USES]
    metal = {}
    for name, pin in cell.pins.items():
        if "met1" in pin.shapes:
            metal[name] = pin.shapes["met1"]

    found, unmeasured = [], []
    for header in signals:
        pin = cell.pins.get(header.name)
        layers = tuple(sorted(pin.shapes)) if pin else ()
        if not layers:
            raise CheckError(f"signal pin {header.name} has no LEF shape on any layer")
        shapes = {layer: pin.shapes[layer] for layer in READ_LAYERS if layer in pin.shapes}
        if not shapes:
            result.unread.append(header.name)
            unmeasured.append(Unmeasured(NAME, f"pin {header.name}",
                                         f"on {', '.join(layers)} alone, which the access check does not read"))
            continue
        others = obstructions.get("met1", db.Region()).dup()
        for name, region in metal.items():
            if name != header.name:
                others += region
        others.merge()
        access = PinAccess(header.name, tuple(shapes))
        for frame in result.frames:
            points, refused = reach(rules, shapes, others, obstructions, frame)
            access.points.append(points)
            access.refused.append(refused)
        result.pins.append(access)
        found += pin_findings(cell, result, access)
    return result, found + unmeasured


def pin_findings(cell, result, access):
    index, points = access.least()
    if len(points) >= 2:
        return []
    frame = result.frames[index]
    where = frame_name(frame, len(result.frames))
    refused = access.refused[index]
    crossings = len(points) + sum(refused.values())
    why = (", ".join(f"{count} {reason}" for reason, count in refused.items())
           or "no crossing within the extent of its shapes")
    required = "a track crossing with room for an mcon and its met1 pad on the pin's li1, or on its met1"
    if not points:
        box = cell.pins[access.name].shapes[access.layers[0]].bbox()
        return [Finding(NAME, "signal pin with no access point", cell.name, "access", um(cell, box.left),
                        um(cell, box.bottom),
                        f"pin {access.name} on {'/'.join(access.layers)}, none of {crossings} crossings in {where}"
                        f" ({why})", required)]
    x, y = points[0]
    return [Finding(NAME, "signal pin with one access point only", cell.name, "access", um(cell, x), um(cell, y),
                    f"pin {access.name} on {'/'.join(access.layers)}, one point at ({um(cell, x)}, {um(cell, y)}) um "
                    f"of {crossings} crossings in {where} ({why})", "at least two such points")]
