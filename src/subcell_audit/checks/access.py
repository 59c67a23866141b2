from dataclasses import dataclass, field
from math import gcd, hypot

import klayout.db as db

from subcell_audit.checks import CheckError, Finding, Unmeasured, um
from subcell_audit.checks.lefgds import SUPPLY_USES
from subcell_audit.library import AuditError

NAME = "access"
READ_LAYERS = ("li1", "met1")
FLIPS = {"N": (False, False), "FN": (True, False), "FS": (False, True), "S": (True, True)}   # x, y mirrored

# REASONS A CROSSING IS REFUSED
OFF_LI1 = "off the pin's li1"
VIA_UNDER_OBS = "mcon or li1 pad under OBS"
LI1_PAD_NEAR = "li1 pad too close to another pin or OBS"
LI1_PAD_NOTCH = "li1 pad makes a width or spacing error with the pin's li1"
MET1_PAD_NEAR = "met1 pad too close to other met1"
OFF_MET1 = "off the pin's met1"
MET1_UNDER_OBS = "under met1 OBS"
REASONS = (VIA_UNDER_OBS, LI1_PAD_NEAR, LI1_PAD_NOTCH, MET1_PAD_NEAR, MET1_UNDER_OBS, OFF_LI1, OFF_MET1)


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
    refused: list = field(default_factory=list)    # per frame, {reason: crossings in the pin's extent}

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
    pad: int             # half the li1 pad, the mcon with its li1 enclosure
    pads: tuple          # (half width, half height) of each met1 pad
    space: int           # met1 spacing
    li1_width: int
    li1_space: int


def via(cell, template):
    rules = template.access
    try:
        mcon, li1, side, end, space, li1_width, li1_space = (cell.dbu_of(rules[key]) for key in (
            "mcon_um", "li1_enclosure_um", "met1_enclosure_um", "met1_end_enclosure_um", "met1_space_um",
            "li1_width_um", "li1_space_um"))
    except AuditError as error:
        raise CheckError(str(error)) from None
    if mcon % 2:
        raise CheckError("the mcon width must be an even number of database units")
    half = mcon // 2
    return Via(half, half + li1, ((half + end, half + side), (half + side, half + end)), space, li1_width,
               li1_space)


def box(x, y, half_width, half_height=None):
    half_height = half_width if half_height is None else half_height
    return db.Region(db.Box(x - half_width, y - half_height, x + half_width, y + half_height))


def on(region, x, y):
    """The point lies inside a shape of the region or on its edge."""
    point = db.Point(x, y)
    return any(polygon.inside(point) for polygon in region.each_merged())


def overlaps(region, shape):
    """The shape overlaps the region; touching is no overlap."""
    return not region.overlapping(shape).is_empty()


def gap(shape, others, space):
    """The least distance from the shape to others in database units where it is less than space, 0 where they
    touch or overlap, and None where the spacing is kept; a shape at exactly the spacing keeps it."""
    near = others.interacting(db.Region(shape.bbox().enlarged(space, space)))
    if near.is_empty():
        return None
    if not near.interacting(shape).is_empty():
        return 0
    found = shape.separation_check(near, space)
    return min((pair.distance() for pair in found.each()), default=None)


def li1_errors(rules, li1):
    """The places of the width and spacing errors of li1, notches included, as polygons."""
    return li1.width_check(rules.li1_width).polygons(1) + li1.space_check(rules.li1_space).polygons(1)


def new_errors(rules, pin, alone, pad):
    """Width and spacing errors of the pin's li1 joined with the pad, notches included, that lie where the pin
    alone has none (alone, from li1_errors), as edge pairs."""
    joined = (pin + pad).merged()
    found = db.EdgePairs()
    for pairs in (joined.width_check(rules.li1_width), joined.space_check(rules.li1_space)):
        for pair in pairs.each():
            if not (db.Region(pair.polygon(1)) - alone).is_empty():
                found.insert(pair)
    return found


@dataclass
class Surroundings:
    """What the crossings of one pin are tried against, each merged."""
    li1: db.Region
    li1_errors: db.Region       # the places of the pin's own li1 errors
    met1: db.Region
    li1_others: db.Region       # other pins' li1 and li1 OBS
    met1_others: db.Region      # other pins' met1 and met1 OBS, rails included
    li1_obs: db.Region
    mcon_obs: db.Region
    met1_obs: db.Region


def li1_refusal(rules, around, x, y):
    """(reason, measured) where the crossing gives no via onto the pin's li1, or None where it does."""
    if not on(around.li1, x, y):
        return OFF_LI1, None
    pad = box(x, y, rules.pad)
    if overlaps(around.mcon_obs, box(x, y, rules.mcon)) or overlaps(around.li1_obs, pad):
        return VIA_UNDER_OBS, None
    distance = gap(pad, around.li1_others, rules.li1_space)
    if distance is not None:
        return LI1_PAD_NEAR, distance
    errors = new_errors(rules, around.li1, around.li1_errors, pad) if not (pad - around.li1).is_empty() else db.EdgePairs()
    if not errors.is_empty():
        return LI1_PAD_NOTCH, min(pair.distance() for pair in errors.each())
    distances = [gap(box(x, y, *half), around.met1_others, rules.space) for half in rules.pads]
    if None not in distances:
        return MET1_PAD_NEAR, max(distances)
    return None


def met1_refusal(around, x, y):
    if not on(around.met1, x, y):
        return OFF_MET1, None
    if on(around.met1_obs, x, y):
        return MET1_UNDER_OBS, None
    return None


def refusals(rules, around, x, y):
    """{layer: (reason, measured)} of the crossing on each layer of the pin; an empty dict where one layer
    takes it."""
    found = {}
    for layer, shape in (("li1", around.li1), ("met1", around.met1)):
        if shape.is_empty():
            continue
        reason = li1_refusal(rules, around, x, y) if layer == "li1" else met1_refusal(around, x, y)
        if reason is None:
            return {}
        found[layer] = reason
    return found


def first_reason(found):
    """The reason that counts for a crossing refused on every layer: one on a layer whose shape holds the
    crossing before one off a layer."""
    reasons = [reason for reason, _ in found.values()]
    return min(reasons, key=REASONS.index)


def reach(rules, around, frame):
    """Points of one frame, and the crossings within the pin's extent that were refused, {reason: count}."""
    extent = (around.li1 + around.met1).bbox()
    points, refused = [], {}
    for x in (x for x in frame.xs if extent.left <= x <= extent.right):
        for y in (y for y in frame.ys if extent.bottom <= y <= extent.top):
            found = refusals(rules, around, x, y)
            if not found:
                points.append((x, y))
            else:
                reason = first_reason(found)
                refused[reason] = refused.get(reason, 0) + 1
    return tuple(sorted(points)), {reason: refused[reason] for reason in REASONS if reason in refused}


# NEAREST CROSSING
# A pin with no point is described by the crossing nearest to its shapes and what fails there.

def distance_to(region, x, y):
    if on(region, x, y):
        return 0.0
    least = None
    for polygon in region.each_merged():
        for edge in polygon.each_edge():
            (x1, y1), (x2, y2) = (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)
            length = (x2 - x1) ** 2 + (y2 - y1) ** 2
            share = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x1) * (x2 - x1) + (y - y1) * (y2 - y1)) / length))
            distance = hypot(x - x1 - share * (x2 - x1), y - y1 - share * (y2 - y1))
            least = distance if least is None else min(least, distance)
    return least


def nearest(cell, rules, around, frame):
    """Words on the crossing nearest to the pin's shapes in the frame, or None where the frame has none."""
    shapes = around.li1 + around.met1
    extent = shapes.bbox()

    def bound(x, y):
        return hypot(max(extent.left - x, 0, x - extent.right), max(extent.bottom - y, 0, y - extent.top))

    # The distance to the extent is a lower bound, so most crossings need no exact distance.
    best = None
    for low, x, y in sorted((bound(x, y), x, y) for x in frame.xs for y in frame.ys):
        if best is not None and low > best[0]:
            break
        best = min(best or (float("inf"),), (distance_to(shapes, x, y), x, y))
    if best is None:
        return None
    distance, x, y = best
    where = f"nearest crossing ({um(cell, x)}, {um(cell, y)}) um"
    if distance > 0:
        layers = "/".join(layer for layer in READ_LAYERS if not getattr(around, layer).is_empty())
        return f"{where} lies {round(distance * cell.dbu, 4)} um off the pin's {layers}"
    parts = []
    for layer, (reason, measured) in refusals(rules, around, x, y).items():
        if reason in (OFF_LI1, OFF_MET1):
            continue
        text = f"{layer}: {reason}"
        if measured == 0:
            text += " (touching or overlapping)"
        elif measured is not None:
            text += f" ({um(cell, measured)} um)"
        parts.append(text)
    return f"{where}: " + "; ".join(parts)


# ONE CELL

def cell_access(cell, template):
    """The access points of every signal pin in every distinct frame, and the findings."""
    try:
        width, height = (cell.dbu_of(value) for value in cell.macro.size)
    except AuditError as error:
        raise CheckError(f"LEF SIZE: {error}") from None
    rules = via(cell, template)
    result = CellAccess(frames(template, cell, width, height))
    obstructions = cell.obstructions
    signals = [pin for pin in cell.macro.pins if pin.use not in SUPPLY_USES]

    def obs(layer):
        return obstructions.get(layer, db.Region()).dup()

    found, unmeasured = [], []
    for header in signals:
        pin = cell.pins.get(header.name)
        layers = tuple(sorted(pin.shapes)) if pin else ()
        if not layers:
            raise CheckError(f"signal pin {header.name} has no LEF shape on any layer")
        read = tuple(layer for layer in READ_LAYERS if layer in pin.shapes)
        if not read:
            result.unread.append(header.name)
            unmeasured.append(Unmeasured(NAME, f"pin {header.name}",
                                         f"on {', '.join(layers)} alone, which the access check does not read"))
            continue
        others = {layer: obs(layer) for layer in READ_LAYERS}
        for name, other in cell.pins.items():
            if name != header.name:
                for layer in READ_LAYERS:
                    if layer in other.shapes:
                        others[layer] += other.shapes[layer]
        li1 = pin.shapes.get("li1", db.Region()).merged()
        around = Surroundings(li1, li1_errors(rules, li1), pin.shapes.get("met1", db.Region()).merged(),
                              others["li1"].merged(), others["met1"].merged(), obs("li1").merged(),
                              obs("mcon").merged(), obs("met1").merged())
        access = PinAccess(header.name, read)
        for frame in result.frames:
            points, refused = reach(rules, around, frame)
            access.points.append(points)
            access.refused.append(refused)
        result.pins.append(access)
        found += pin_findings(cell, result, access, rules, around)
    return result, found + unmeasured


def refused_words(refused):
    """The crossings refused, by reason: '2 li1 pad too close to another pin or OBS, 1 off the pin's li1'."""
    return ", ".join(f"{count} {reason}" for reason, count in refused.items())


def pin_findings(cell, result, access, rules, around):
    index, points = access.least()
    if len(points) >= 2:
        return []
    frame = result.frames[index]
    where = frame_name(frame, len(result.frames))
    refused = access.refused[index]
    count = sum(refused.values())
    pin = f"pin {access.name} on {'/'.join(access.layers)}"
    required = ("a track crossing on the pin's li1 whose mcon, li1 pad and met1 pad fit, or on its met1 under no "
                "met1 OBS")
    if not points:
        extent = (around.li1 + around.met1).bbox()
        if count == 0:
            crossings = f"no crossing in its extent in {where}"
        elif count == 1:
            crossings = f"its only crossing in its extent in {where} refused: {next(iter(refused))}"
        else:
            crossings = f"none of its {count} crossings in its extent in {where}: {refused_words(refused)}"
        detail = nearest(cell, rules, around, frame)
        return [Finding(NAME, "signal pin with no on-track access point", cell.name, "access", um(cell, extent.left),
                        um(cell, extent.bottom), f"{pin}, {crossings}" + (f"; {detail}" if detail else ""), required)]
    x, y = points[0]
    point = f"one point at ({um(cell, x)}, {um(cell, y)}) um in {where}"
    if count == 0:
        others = "the only crossing in its extent"
    elif count == 1:
        others = f"the only other crossing in its extent refused: {next(iter(refused))}"
    else:
        others = f"of the {count} other crossings in its extent, {refused_words(refused)}"
    return [Finding(NAME, "signal pin with one on-track access point only", cell.name, "access", um(cell, x),
                    um(cell, y), f"{pin}, {point}" + (", " if count == 0 else "; ") + others,
                    "at least two such points")]
