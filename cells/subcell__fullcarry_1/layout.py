import math
import sys
from pathlib import Path

from subcell_audit.pcells import rules as r
from subcell_audit.pcells.builder import CellBuilder, schematic

HERE = Path(__file__).resolve().parent

POLY_DIFF_SPACE = 75       # poly.4
POLY_LICON_PDIFF_SPACE = 235   # licon.9 + psdm.5a (Magic)
NPC_LICON_SPACE = 90       # licon.4
NPC_SPACE = 270            # npc.2

END = r.LICON_DIFF_ENC_END + r.LICON + r.LICON_GATE_SPACE
SHARED = r.LICON + 2 * r.LICON_GATE_SPACE
# Between strips of unequal width the wider one ends short of the narrower gate by poly.4
STEPPED = r.DIFF_PAST_POLY + POLY_DIFF_SPACE
PAD_W = r.LICON + 2 * r.LICON_POLY_ENC
PAD_H = r.LICON + 2 * r.LICON_POLY_ENC_END
# Region between stacked gates, wide enough for a poly contact centred on the gate to its right
STACKED = r.POLY_SPACE + (PAD_W - r.POLY_W) // 2
# Poly bridges pass 0.145 inside the row edges, which keeps poly.2 to the same bridge of a mirrored row and
# to kit hs cells, whose poly comes within 0.105 of their edges.
BRIDGE_LOW = r.N_DIFF_Y0 - POLY_DIFF_SPACE - r.POLY_W
BRIDGE_HIGH = r.P_DIFF_Y1 + POLY_DIFF_SPACE

# CHAINS
# Each strip is a chain of (pfet, nfet) gate pairs from left to right, with a joint between neighbours:
# "c" a shared contacted region, "s" a stacked region without contact.
# Input inverters BB |B| PWR |A| AB.
# GDI XOR, its assists and restoring inverter B/BB |A| X |AB| KX |B/BB| PWR |X| XB.
# Carry MUX, its assists and the CIN inverter A/CIN |X| M |XB/AB| KM |CB/BB| PWR |CIN| CB.
# Restoring inverter and output MB |M| PWR |MB| COUT.
# A reaches the XOR's pass gate, and X the MUX's, on poly bridges past both diffusion rows from the gate on
# their left. The channel under each pass gate is then free for the poly of the gate after it: AB from a
# contact right of the input inverters, AB and XB from a column of two contacts right of the XOR.
INPUTS = ((("XPB", "XNB"), ("XPA", "XNA")), "c")
XOR = ((("XPX", "XNX"), ("XPXU1", "XNXD1"), ("XPXU2", "XNXD2"), ("XPXI", "XNXI")), "csc")
MUX = ((("XPM", "XNM"), ("XPMU1", "XNMD1"), ("XPMU2", "XNMD2"), ("XPC", "XNC")), "csc")
OUTPUT = ((("XPMI", "XNMI"), ("XPO", "XNO")), "c")
# The assists' split gate takes one contact low and one high, and the gate after it a third staggered
# between them. Where the channel is too short for that, the supply region between the two gates is
# spread so that the third contact clears the split gate's sideways, and the cell grows.
SPLIT = 2


class Crowded(Exception):
    """The contacts of a split gate and of its neighbour do not fit the channel staggered."""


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


def sideways(box, x0, x1):
    return max(box[0] - x1, x0 - box[2], 0)


def floor(boxes, x0, x1, space):
    """Lowest bottom of a shape over x0..x1 that keeps space to the boxes below it."""
    return max((box[3] + rise(sideways(box, x0, x1), space) for box in boxes
                if sideways(box, x0, x1) < space), default=-math.inf)


def ceiling(boxes, x0, x1, space):
    """Highest top of a shape over x0..x1 that keeps space to the boxes above it."""
    return min((box[1] - rise(sideways(box, x0, x1), space) for box in boxes
                if sideways(box, x0, x1) < space), default=math.inf)


def room(diffusions, x):
    """Lowest and highest centre of a poly licon at x between the nfet and pfet diffusions."""
    x0, x1 = x - r.LICON // 2, x + r.LICON // 2
    nfets = [box for box, pfet in diffusions if not pfet]
    pfets = [box for box, pfet in diffusions if pfet]
    return (floor(nfets, x0, x1, r.POLY_LICON_DIFF_SPACE) + r.LICON // 2,
            ceiling(pfets, x0, x1, POLY_LICON_PDIFF_SPACE) - r.LICON // 2)


def spread_apart(pairs):
    """Distance from the split gate to the next one at which a contact left of the next gate's far contact
    clears the split gate's contacts by poly.2."""
    split, after = r.um(pairs[SPLIT][0].l), r.um(pairs[SPLIT + 1][0].l)
    apart = PAD_W + r.POLY_SPACE + r.LI_SPACE + r.LICON // 2 - r.LICON_GATE_SPACE - split // 2 - after
    assert apart <= END + r.DIFF_PAST_POLY, "a spread supply region that one contact cannot hold"
    return {SPLIT: apart}


def spans(pairs, joints, x, apart=None):
    """Gates of a chain of (pfet, nfet) pairs from diffusion x to the right, and its right edge; a joint "c" is
    a shared contacted region and "s" a stacked region without contact. apart gives the distance between
    the gates at a spread joint."""
    apart = apart or {}
    gates, gate = [], x + END
    for i, pair in enumerate(pairs):
        gates.append((gate, gate + r.um(pair[0].l)))
        if i < len(joints):
            stepped = any(r.um(left.w) != r.um(right.w) for left, right in zip(pair, pairs[i + 1]))
            assert not (stepped and joints[i] == "s"), "stacked devices of unequal width"
            step = {"c": STEPPED if stepped else SHARED, "s": STACKED}[joints[i]]
            gate = gates[-1][1] + max(step, apart.get(i, 0))
    return gates, gates[-1][1] + END


def chain(cell, pairs, joints, x, diffusions, apart=None):
    """Places the strips of a chain and adds their diffusion boxes to diffusions. A shared contacted region
    is drawn by the narrower strip of each row, and a spread one by the strip on its left. Returns gates,
    pfet and nfet contact columns, and the right edge."""
    apart = apart or {}
    gates, edge = spans(pairs, joints, x, apart)
    columns = []
    for row, place in enumerate((cell.upper, cell.lower)):
        widths = [r.um(pair[row].w) for pair in pairs]
        columns.append([])
        for i, pair in enumerate(pairs):
            left = i == 0 or (joints[i - 1] == "c" and i - 1 not in apart and widths[i] < widths[i - 1])
            right = i == len(pairs) - 1 or (joints[i] == "c" and (i in apart or widths[i] <= widths[i + 1]))
            x = gates[i][0] - (END if left else r.DIFF_PAST_POLY)
            strip = place(pair[row], x, contacts=f"{left:d}{right:d}")
            diffusions.append(((strip.x, strip.y, strip.right, strip.top), row == 0))
            columns[-1] += [strip.contact_li(index) for index, flag in enumerate((left, right)) if flag]
    return gates, columns[0], columns[1], edge


def top(*devices):
    return r.N_DIFF_Y0 + max(r.um(device.w) for device in devices)


def bottom(*devices):
    return r.P_DIFF_Y1 - max(r.um(device.w) for device in devices)


def pad(x, y):
    """li1 box of an upright poly contact, which is also the extent of its poly in y."""
    return x - r.LICON // 2, y - PAD_H // 2, x + r.LICON // 2, y + PAD_H // 2


def poly_pad(x, y):
    return x - PAD_W // 2, y - PAD_H // 2, x + PAD_W // 2, y + PAD_H // 2


def contact(cell, x, y):
    cell.place("Contact", {"kind": "poly", "horizontal": False}, x, y)
    return pad(x, y)


def npc(cell, *pads):
    """One npc box over contacts that stand closer than npc.2; returns it."""
    ring = r.NPC_ENC - r.LICON_POLY_ENC_END
    box = (min(pad[0] for pad in pads) - r.NPC_ENC, min(pad[1] for pad in pads) - ring,
           max(pad[2] for pad in pads) + r.NPC_ENC, max(pad[3] for pad in pads) + ring)
    cell.box("npc", *box)
    return box


def hop(cell, x0, x1, y):
    """met1 on a track between two mcons."""
    for x in (x0, x1):
        cell.place("Contact", {"kind": "mcon"}, x, y)
    cell.box("met1", x0, y - r.M1_W // 2, x1, y + r.M1_W // 2)


def landing(x, y):
    """met1 pad of an mcon."""
    return x - r.M1_PAD // 2, y - r.M1_PAD // 2, x + r.M1_PAD // 2, y + r.M1_PAD // 2


def strap(cell, column, y):
    x0, y0, x1, y1 = column
    cell.box("li1", x0, min(y0, y), x1, max(y1, y))


def join(cell, upper, lower):
    """li1 from a pfet contact down to the nfet contact below it; returns it."""
    box = (min(upper[0], lower[0]), lower[1], max(upper[2], lower[2]), upper[3])
    cell.box("li1", *box)
    return box


def bridge(cell, left, right):
    """Poly from the left gate to the right one past the top of the pfet row and the bottom of the nfet row."""
    for y in (BRIDGE_LOW, BRIDGE_HIGH):
        cell.box("poly", left[0], y, right[1], y + r.POLY_W)
    for gate in (left, right):
        cell.box("poly", gate[0], BRIDGE_LOW, gate[1], r.N_DIFF_Y0)
        cell.box("poly", gate[0], r.P_DIFF_Y1, gate[1], BRIDGE_HIGH + r.POLY_W)


def middle(span):
    return (span[0] + span[1]) // 2


def gate_net(device):
    return device.nodes[1]


def build():
    spread = set()
    while True:
        try:
            return draw(spread)
        except Crowded as crowded:
            spread.add(str(crowded))


def draw(spread):
    spice = schematic(HERE)
    device = spice.device
    track = r.track_y
    inputs, xor, mux, output = ([(device(p), device(n)) for p, n in strip[0]] for strip in (INPUTS, XOR, MUX, OUTPUT))
    for left, right in ((inputs[-1], xor[0]), (xor[-1], mux[0])):
        assert len({gate_net(d) for d in left + right}) == 1, "bridged gates on different nets"
    apart = {name: spread_apart(pairs) for name, pairs in (("XOR", xor), ("MUX", mux)) if name in spread}

    # PLACES AND WIDTH
    # The AB contact right of the input inverters keeps its npc from the XOR's first licons. The column
    # of AB and XB contacts right of the XOR keeps clear of the XB drain on its left and of the extensions
    # of the MUX's first contacts on its right.
    (gate_b, gate_a), right = spans(inputs, INPUTS[1], r.EDGE_DIFF)
    a_x = gate_b[1] + r.POLY_SPACE + PAD_W // 2
    ab_x = a_x + PAD_W + r.POLY_SPACE
    xor_start = max(right + r.DIFF_SPACE, ab_x + r.LICON // 2 + r.NPC_ENC + NPC_LICON_SPACE - r.LICON_DIFF_ENC_END)
    xor_gates, right = spans(xor, XOR[1], xor_start, apart.get("XOR"))
    xb_right = xor_gates[-1][1] + r.LICON_GATE_SPACE + r.LICON
    column_x = max(xor_gates[-1][1] + r.POLY_SPACE + PAD_W // 2, xb_right + r.LI_SPACE + r.LICON // 2)
    mux_start = max(right + r.DIFF_SPACE, column_x + r.LICON // 2 + r.LI_SPACE - r.LICON_DIFF_ENC_END)
    _, right = spans(mux, MUX[1], mux_start, apart.get("MUX"))
    (gate_m, _), right = spans(output, OUTPUT[1], right + r.DIFF_SPACE)
    cout_left = gate_m[1] + r.POLY_SPACE + PAD_W // 2 + r.LICON // 2 + r.LI_SPACE
    width = max(right + r.EDGE_DIFF, cout_left + r.MCON // 2 + r.TRACK_X_OFFSET)
    cell = CellBuilder(spice.name, sites=-(-width // r.SITE_W))

    diffusions = []
    (gate_b, gate_a), inputs_p, inputs_n, right = chain(cell, inputs, INPUTS[1], r.EDGE_DIFF, diffusions)
    (gate_pass_x, gate_ab, gate_bx, gate_x), xor_p, xor_n, right = chain(cell, xor, XOR[1], xor_start, diffusions,
                                                                           apart.get("XOR"))
    (gate_pass_m, gate_xb, gate_cb, gate_cin), mux_p, mux_n, right = chain(cell, mux, MUX[1], mux_start, diffusions,
                                                                            apart.get("MUX"))
    (gate_m, gate_mb), output_p, output_n, right = chain(cell, output, OUTPUT[1], right + r.DIFF_SPACE,
                                                         diffusions)
    assert right + r.EDGE_DIFF <= cell.width

    # SUPPLIES
    for upper, lower in ((inputs_p[1], inputs_n[1]), (xor_p[2], xor_n[2]), (mux_p[2], mux_n[2]),
                         (output_p[1], output_n[1])):
        strap(cell, upper, r.ROW_H)
        strap(cell, lower, 0)

    # GATES
    for (x0, x1), (pfet, nfet) in ((gate_b, inputs[0]), (gate_a, inputs[1]), (gate_ab, xor[1]), (gate_x, xor[3]),
                                   (gate_cin, mux[3]), (gate_m, output[0]), (gate_mb, output[1])):
        cell.box("poly", x0, top(nfet) + r.POLY_ENDCAP, x1, bottom(pfet) - r.POLY_ENDCAP)
    bridge(cell, gate_a, gate_pass_x)
    bridge(cell, gate_x, gate_pass_m)

    # CONTACTS OF THE INPUT INVERTERS
    # B sits on its gate at track 5, lower for wide pfets; A low on its gate, clear of the nfet contacts
    # beside it.
    b_x = gate_a[0] - r.POLY_SPACE - PAD_W // 2
    b_y = min(track(5), room(diffusions, b_x)[1],
              ceiling(inputs_p, b_x - r.LICON // 2, b_x + r.LICON // 2, r.LI_SPACE) - PAD_H // 2)
    b_pad = contact(cell, b_x, b_y)
    b_reach = (*b_pad[:3], max(b_pad[3], track(5) + r.MCON // 2))
    cell.box("li1", *b_reach)
    assert all(gap(b_reach, column) >= r.LI_SPACE for column in inputs_p), "no room for B on track 5"
    a_low, a_high = room(diffusions, a_x)
    a_y = max(a_low, floor(inputs_n, a_x - r.LICON // 2, a_x + r.LICON // 2, r.LI_SPACE) + PAD_H // 2)
    assert a_y <= a_high
    a_pad = contact(cell, a_x, a_y)
    a_rise = (*a_pad[:3], max(a_pad[3], track(4) + r.MCON // 2))
    cell.box("li1", *a_rise)
    assert gap(a_rise, b_reach) >= r.LI_SPACE and all(gap(a_rise, column) >= r.LI_SPACE for column in inputs_p), \
        "no room for A up to track 4"

    # AB TO THE XOR
    # The AB drain runs right of the A contact, and the contact beside it feeds the XOR's AB gate on a
    # poly strap under the bridged pass gate.
    ab_drain = (a_pad[2] + r.LI_SPACE, inputs_n[2][1], a_pad[2] + r.LI_SPACE + r.LI_W, inputs_p[2][3])
    assert ab_drain[0] < inputs_n[2][2] and ab_drain[0] < inputs_p[2][2], "AB drain off its contacts"
    cell.box("li1", *ab_drain)
    ab_strap = top(xor[0][1]) + r.POLY_ENDCAP + r.POLY_SPACE
    ab_low, ab_high = room(diffusions, ab_x)
    ab_y = max(ab_low, ab_strap + r.POLY_W - PAD_H // 2)
    ab_pad = contact(cell, ab_x, ab_y)
    ab_strap = max(ab_strap, ab_pad[1])
    assert ab_y <= ab_high and ab_pad[0] <= ab_drain[2], "no room for AB beside its drain"
    assert ab_strap + r.POLY_W + r.POLY_SPACE <= bottom(xor[0][0]) - r.POLY_ENDCAP, \
        "no room for AB under the XOR's pass gate"
    cell.box("poly", ab_x, ab_strap, gate_ab[0], ab_strap + r.POLY_W)
    npc(cell, a_pad, ab_pad, b_pad)

    # CONTACTS OF THE XOR
    # BB sits low on the split gate and B high. X takes the XB inverter's gate left of the XB drain, and
    # its run from the XOR's drain passes between BB and B.
    split_x = middle(gate_bx)
    split_low, split_high = room(diffusions, split_x)
    split_high = min(split_high, ceiling(xor_p, split_x - r.LICON // 2, split_x + r.LICON // 2, r.LI_SPACE)
                     - PAD_H // 2)
    xor_bb_y = max(split_low, floor(xor_n, split_x - r.LICON // 2, split_x + r.LICON // 2, r.LI_SPACE) + PAD_H // 2)
    xor_bb_pad = contact(cell, split_x, xor_bb_y)
    x_x = xor_p[3][0] - r.LI_SPACE - r.LICON // 2
    assert x_x + PAD_W // 2 > gate_x[0], "the X contact misses its gate"
    if "XOR" in apart:
        x_y = xor_bb_pad[3] + r.LI_SPACE + r.LI_W // 2
        xor_b_y = x_y + r.LI_W // 2 + r.LI_SPACE + PAD_H // 2
    else:
        stagger = rise(poly_pad(x_x, 0)[0] - poly_pad(split_x, 0)[2], r.POLY_SPACE)
        x_y = xor_bb_pad[3] + stagger + PAD_H // 2
        xor_b_y = x_y + PAD_H // 2 + stagger + PAD_H // 2
    xor_b_y = max(xor_b_y, track(5) + r.MCON // 2 - PAD_H // 2)
    x_low, x_high = room(diffusions, x_x)
    x_pad = pad(x_x, x_y)
    x_run = (xor_p[1][0], x_y - r.LI_W // 2, x_pad[2], x_y + r.LI_W // 2)
    xor_b_pad = pad(split_x, xor_b_y)
    xor_b_reach = (xor_b_pad[0], min(xor_b_pad[1], track(5) - r.MCON // 2), *xor_b_pad[2:])
    fits = xor_b_y <= split_high and x_low <= x_y <= x_high
    fits = fits and min(gap(x_run, xor_bb_pad), gap(x_run, xor_b_reach)) >= r.LI_SPACE
    fits = fits and all(gap(x_pad, column) >= r.LI_SPACE for column in xor_p[2:] + xor_n[2:])
    if not fits:
        if "XOR" in apart:
            raise AssertionError("no room for BB, X and B on their gates")
        raise Crowded("XOR")
    contact(cell, x_x, x_y)
    contact(cell, split_x, xor_b_y)
    cell.box("li1", *xor_b_reach)
    cell.box("poly", gate_bx[0], top(xor[SPLIT][1]), gate_bx[1], xor_bb_pad[3])
    cell.box("poly", gate_bx[0], xor_b_pad[1], gate_bx[1], bottom(xor[SPLIT][0]))
    xor_npc = npc(cell, xor_bb_pad, x_pad, xor_b_pad)

    # X
    join(cell, xor_p[1], xor_n[1])
    cell.box("li1", *x_run)

    # BB
    # BB's met1 on track 2 lands on the stacked region left of each BB gate contact.
    bb_drain = inputs_n[0]
    dodge = b_pad[0] - r.LI_SPACE
    bb_top = b_pad[1] - rise(b_pad[0] - bb_drain[2], r.LI_SPACE)
    assert bb_top >= track(2) + r.MCON // 2, "the BB drain misses track 2"
    cell.box("li1", bb_drain[0], bb_drain[1], bb_drain[2], bb_top)
    cell.box("li1", dodge - r.LI_W, b_pad[1] - r.LI_SPACE - r.LI_W, dodge, inputs_p[0][3])
    source_bb = xor_n[0]
    bb_rise = (source_bb[0], source_bb[1], source_bb[2], max(source_bb[3], track(2) + r.MCON // 2))
    cell.box("li1", *bb_rise)
    assert gap(bb_rise, ab_pad) >= r.LI_SPACE, "BB too close to the AB contact"

    def bb_landing(gate_pad, columns_p, columns_n):
        x = max(columns_p[1][2], columns_n[1][2]) + r.LI_SPACE
        post = (x, track(2) - r.MCON // 2, x + r.LI_W, max(track(2) + r.MCON // 2, gate_pad[1] + r.LI_W))
        cell.box("li1", *post)
        cell.box("li1", x, gate_pad[1], gate_pad[2], gate_pad[1] + r.LI_W)
        assert gap(post, columns_n[2]) >= r.LI_SPACE, "BB's landing too close to the GND contact"
        return post

    xor_bb_post = bb_landing(xor_bb_pad, xor_p, xor_n)
    assert gap(xor_bb_post, x_run) >= r.LI_SPACE, "BB's landing too close to X"
    bb_points = [middle(bb_drain[::2]), middle(source_bb[::2]), middle(xor_bb_post[::2])]

    # B
    source_b = xor_p[0]
    b_drop = (source_b[0], min(source_b[1], track(5) - r.MCON // 2), *source_b[2:])
    cell.box("li1", *b_drop)
    assert gap(b_drop, ab_pad) >= r.LI_SPACE, "B too close to the AB contact"

    # AB AND XB TO THE MUX
    # The column right of the XB drain feeds the MUX's split gate under its bridged pass gate, AB low on a
    # strap to the nfet half and XB high to the pfet half.
    xb_wall = join(cell, xor_p[3], xor_n[3])
    pass_low = top(mux[0][1]) + r.POLY_ENDCAP
    pass_high = bottom(mux[0][0]) - r.POLY_ENDCAP
    column_low, column_high = room(diffusions, column_x)
    column_ab_strap = pass_low + r.POLY_SPACE
    column_ab_pad = contact(cell, column_x, max(column_low, column_ab_strap + r.POLY_W - PAD_H // 2))
    column_ab_strap = max(column_ab_strap, column_ab_pad[1])
    column_xb_y = column_ab_pad[3] + r.POLY_SPACE + PAD_H // 2
    column_xb_pad = contact(cell, column_x, column_xb_y)
    assert column_xb_y <= column_high, "no room for AB and XB right of the XOR"
    assert column_xb_pad[1] + r.POLY_W + r.POLY_SPACE <= pass_high, "no room for XB under the MUX's pass gate"
    assert poly_pad(column_x, 0)[0] - gate_x[1] >= r.POLY_SPACE
    cell.box("poly", column_x, column_ab_strap, gate_xb[0], column_ab_strap + r.POLY_W)
    cell.box("poly", column_x, column_xb_pad[1], gate_xb[0], column_xb_pad[1] + r.POLY_W)
    cell.box("poly", gate_xb[0], top(mux[1][1]), gate_xb[1], column_ab_strap + r.POLY_W)
    cell.box("poly", gate_xb[0], column_xb_pad[1], gate_xb[1], bottom(mux[1][0]))
    cell.box("li1", xb_wall[2], column_xb_y - r.LI_W // 2, column_x, column_xb_y + r.LI_W // 2)
    ab_drop = (column_ab_pad[0], track(1) - r.MCON // 2, *column_ab_pad[2:])
    cell.box("li1", *ab_drop)
    assert gap(ab_drop, xb_wall) >= r.LI_SPACE and gap(ab_drop, mux_n[0]) >= r.LI_SPACE
    column_npc = npc(cell, column_ab_pad, column_xb_pad)
    assert column_npc[0] - xor_npc[2] >= NPC_SPACE
    # AB's met1 on track 1 runs from the AB drain to below the column.
    hop(cell, middle(ab_drain[::2]), column_x, track(1))

    # CONTACTS OF THE MUX
    # BB and CB take the split gate, CIN its right neighbour between them.
    split_x = middle(gate_cb)
    split_low, split_high = room(diffusions, split_x)
    mux_bb_y = max(split_low, floor(mux_n, split_x - r.LICON // 2, split_x + r.LICON // 2, r.LI_SPACE) + PAD_H // 2)
    mux_bb_pad = contact(cell, split_x, mux_bb_y)
    run = mux_p[2][1] - r.LI_SPACE
    if "MUX" in apart:
        cin_x = mux_p[3][0] - r.LI_SPACE - r.LICON // 2
        cin_low, cin_high = room(diffusions, cin_x)
        cin_y = min(max(track(3), cin_low), cin_high)
        cb_y = mux_bb_pad[3] + r.POLY_SPACE + PAD_H // 2
    else:
        cin_x = split_x + r.LICON + r.LI_SPACE
        cin_low, cin_high = room(diffusions, cin_x)
        stagger = rise(cin_x - split_x - PAD_W, r.POLY_SPACE)
        cin_y = mux_bb_pad[3] + stagger + PAD_H // 2
        cb_y = cin_y + PAD_H // 2 + stagger + PAD_H // 2
    cin_reach = (cin_x - r.LICON // 2, min(cin_y - PAD_H // 2, track(3) - r.MCON // 2),
                 cin_x + r.LICON // 2, max(cin_y + PAD_H // 2, track(3) + r.MCON // 2))
    cb_pad = pad(split_x, cb_y)
    fits = cin_low <= cin_y <= cin_high and cb_y <= split_high and cb_pad[3] <= run
    fits = fits and cin_reach[3] + r.LI_SPACE <= run - r.LI_W
    fits = fits and min(gap(cin_reach, mux_bb_pad), gap(cin_reach, cb_pad)) >= r.LI_SPACE
    fits = fits and all(gap(cin_reach, column) >= r.LI_SPACE for column in mux_p[2:] + mux_n[2:])
    if not fits:
        if "MUX" in apart:
            raise AssertionError("no room for BB, CIN and CB on their gates")
        raise Crowded("MUX")
    cin_pad = contact(cell, cin_x, cin_y)
    contact(cell, split_x, cb_y)
    cell.box("li1", *cin_reach)
    assert gate_cb[0] - gate_xb[1] >= r.POLY_SPACE + PAD_W // 2 - r.POLY_W // 2
    cell.box("poly", gate_cb[0], top(mux[SPLIT][1]), gate_cb[1], mux_bb_pad[3])
    cell.box("poly", gate_cb[0], cb_pad[1], gate_cb[1], bottom(mux[SPLIT][0]))
    npc(cell, mux_bb_pad, cin_pad, cb_pad)
    bb_points.append(middle(bb_landing(mux_bb_pad, mux_p, mux_n)[::2]))
    hop(cell, bb_points[0], bb_points[-1], track(2))
    for x in bb_points[1:-1]:
        cell.place("Contact", {"kind": "mcon"}, x, track(2))
    for x in bb_points:
        for ab in (middle(ab_drain[::2]), column_x):
            assert gap(landing(x, track(2)), landing(ab, track(1))) >= r.M1_SPACE, "BB's mcon too close to AB's"

    # CONTACTS OF THE OUTPUT CHAIN
    # M sits left on its gate, on track 4 and below both pfets; MB right on its gate and clear of COUT.
    m_x = gate_m[1] - PAD_W // 2
    m_low, m_high = room(diffusions, m_x)
    m_pad = contact(cell, m_x, min(track(4) + PAD_H // 2 - r.MCON // 2, m_high))
    assert m_pad[3] >= track(4) + r.MCON // 2, "the output pfets leave M no contact on track 4"
    assert middle(m_pad[1::2]) >= m_low, "no room for M"
    mb_x = gate_m[1] + r.POLY_SPACE + PAD_W // 2
    mb_room = room(diffusions, mb_x)
    cout_drain = output_n[2]
    mb_y = max(mb_room[0], cout_drain[3] + rise(cout_drain[0] - mb_x - r.LICON // 2, r.LI_SPACE) + PAD_H // 2,
               output_n[1][3] + r.LI_SPACE + PAD_H // 2)
    mb_pad = contact(cell, mb_x, mb_y)
    assert mb_y <= mb_room[1], "no room for MB on its gate"
    npc(cell, m_pad, mb_pad)

    # A
    # A's met1 runs on track 4 to the MUX's pfet source and steps up to track 5 there, off CIN's mcon on
    # track 3 below it.
    source_a = mux_p[0]
    a_end = middle(source_a[::2])
    a_drop = (source_a[0], min(source_a[1], track(5) - r.MCON // 2), *source_a[2:])
    cell.box("li1", *a_drop)
    assert gap(a_drop, column_xb_pad) >= r.LI_SPACE
    cell.place("Contact", {"kind": "mcon"}, a_x, track(4))
    cell.place("Contact", {"kind": "mcon"}, a_end, track(5))
    cell.box("met1", a_x, track(4) - r.M1_W // 2, a_end + r.M1_W // 2, track(4) + r.M1_W // 2)
    a_step = (a_end - r.M1_W // 2, track(4) - r.M1_W // 2, a_end + r.M1_W // 2, track(5))
    cell.box("met1", *a_step)
    cell.pin("A", *a_rise)

    # B
    b_points = [middle(b_pad[::2]), middle(source_b[::2]), middle(xor_b_pad[::2])]
    hop(cell, b_points[0], b_points[-1], track(5))
    cell.place("Contact", {"kind": "mcon"}, b_points[1], track(5))
    assert gap(landing(a_x, track(4)), landing(b_points[0], track(5))) >= r.M1_SPACE, "A's mcon too close to B's"
    assert gap(landing(a_end, track(5)), landing(b_points[-1], track(5))) >= r.M1_SPACE
    cell.pin("B", *b_drop)

    # CIN
    source_cin = mux_n[0]
    cin_rise = (*source_cin[:3], max(source_cin[3], track(3) + r.MCON // 2))
    cell.box("li1", *cin_rise)
    assert gap(cin_rise, ab_drop) >= r.LI_SPACE and gap(cin_rise, a_drop) >= r.LI_SPACE
    hop(cell, middle(source_cin[::2]), cin_x, track(3))
    assert gap(a_step, landing(middle(source_cin[::2]), track(3))) >= r.M1_SPACE, "A's step too close to CIN"
    cell.pin("CIN", *cin_rise)

    # CB
    cb_drain = mux_p[3]
    cb_left = cin_pad[2] + r.LI_SPACE
    assert cb_left < cb_drain[2]
    cb_right = max(cb_left + r.LI_W, cb_drain[2])
    cell.box("li1", cb_left, mux_n[3][1], cb_right, cb_drain[3])
    cell.box("li1", cb_pad[0], run - r.LI_W, cb_right, run)
    cell.box("li1", cb_pad[0], cb_pad[1], cb_pad[2], run)

    # M
    m_drain = mux_p[1]
    join(cell, m_drain, mux_n[1])
    hop(cell, middle(m_drain[::2]), middle(m_pad[::2]), track(4))
    assert gap(landing(middle(m_drain[::2]), track(4)), a_step) >= r.M1_SPACE, "M's mcon too close to A"

    # MB
    # MB steps left round the contact of M, and runs below it to the output gate.
    mb_low, mb_high = output_n[0], output_p[0]
    step = m_pad[0] - r.LI_SPACE
    mb_run = m_pad[1] - r.LI_SPACE
    assert min(mb_run - r.LI_W, mb_pad[1]) >= output_n[1][3] + r.LI_SPACE, "no room for MB below the M contact"
    assert cout_drain[0] - mb_pad[0] >= rise(mb_run - r.LI_W - cout_drain[3], r.LI_SPACE)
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

    # COUT
    cout_track = r.track_x(cell.sites - 1)
    assert cout_left == mb_pad[2] + r.LI_SPACE and cout_left < output_n[2][2]
    cell.pin("COUT", cout_left, output_n[2][1], max(output_n[2][2], cout_track + r.MCON // 2), output_p[2][3])

    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
