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


def output_stage(cell, name, m_pad, mb_pad, output_p, output_n, left):
    """li1 of MB from the restoring inverter to the output gate, and the output pin from x left to the last li1 x
    track, for a last chain MB |M| VPWR |MB| OUT whose contact columns are output_p and output_n. MB steps left
    round the contact of M and runs below it to the output gate."""
    drain = output_n[2]
    mb_low, mb_high = output_n[0], output_p[0]
    step = m_pad[0] - r.LI_SPACE
    mb_run = m_pad[1] - r.LI_SPACE
    assert min(mb_run - r.LI_W, mb_pad[1]) >= output_n[1][3] + r.LI_SPACE, "no room for MB below the M contact"
    assert drain[0] - mb_pad[0] >= rise(mb_run - r.LI_W - drain[3], r.LI_SPACE)
    assert mb_high[1] >= m_pad[3] + r.LI_SPACE and output_p[1][1] >= m_pad[3] + r.LI_SPACE
    cell.box("li1", mb_low[0], mb_low[1], mb_low[2], mb_run)
    cell.box("li1", step - r.LI_W, mb_run - r.LI_W, mb_pad[0], mb_run)
    cell.box("li1", step - r.LI_W, mb_run - r.LI_W, step, mb_high[3])
    cell.box("li1", step - r.LI_W, mb_high[1], mb_high[2], mb_high[3])
    if mb_pad[1] > mb_run - r.LI_W:
        rising = m_pad[2] + rise(m_pad[1] - mb_pad[1] - r.LI_W, r.LI_SPACE)
        assert mb_pad[0] - rising >= r.LI_W, "no room for MB beside the M contact"
        cell.box("li1", rising, mb_pad[1], mb_pad[2], mb_pad[1] + r.LI_W)
    else:
        cell.box("li1", mb_pad[0], mb_pad[1], mb_pad[2], mb_run)

    track = r.track_x(cell.sites - 1)
    assert left == mb_pad[2] + r.LI_SPACE and left < drain[2]
    cell.pin(name, left, drain[1], max(drain[2], track + r.MCON // 2), output_p[2][3])
