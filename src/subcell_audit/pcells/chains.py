import math

from subcell_audit.pcells import rules as r

POLY_DIFF_SPACE = 75       # poly.4
POLY_LICON_PDIFF_SPACE = 235   # licon.9 + psdm.5a (Magic)
NPC_LICON_SPACE = 90       # licon.4

END = r.LICON_DIFF_ENC_END + r.LICON + r.LICON_GATE_SPACE
SHARED = r.LICON + 2 * r.LICON_GATE_SPACE
# Between strips of unequal width the wider one ends short of the narrower gate by poly.4
STEPPED = r.DIFF_PAST_POLY + POLY_DIFF_SPACE
PAD_W = r.LICON + 2 * r.LICON_POLY_ENC
PAD_H = r.LICON + 2 * r.LICON_POLY_ENC_END
# Region between stacked gates, wide enough for a poly contact centred on the gate to its right
STACKED = r.POLY_SPACE + (PAD_W - r.POLY_W) // 2


def rise(dx, space):
    """Vertical offset that keeps space to a corner dx away sideways."""
    if dx <= 0:
        return space
    return r.snap(math.sqrt(max(space * space - dx * dx, 0)) + r.GRID - 1)


def gap(box, other):
    """Euclidean space between two boxes."""
    dx = max(other[0] - box[2], box[0] - other[2], 0)
    dy = max(other[1] - box[3], box[1] - other[3], 0)
    return math.hypot(dx, dy)


def top(*devices):
    return r.N_DIFF_Y0 + max(r.um(device.w) for device in devices)


def bottom(*devices):
    return r.P_DIFF_Y1 - max(r.um(device.w) for device in devices)


def pad(x, y):
    """li1 box of an upright poly contact, which is also the extent of its poly in y."""
    return x - r.LICON // 2, y - PAD_H // 2, x + r.LICON // 2, y + PAD_H // 2


def contact(cell, x, y):
    cell.place("Contact", {"kind": "poly", "horizontal": False}, x, y)
    return pad(x, y)


def strap(cell, column, y):
    x0, y0, x1, y1 = column
    cell.box("li1", x0, min(y0, y), x1, max(y1, y))


def middle(span):
    return (span[0] + span[1]) // 2
