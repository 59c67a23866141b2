import math
import sys
from pathlib import Path

from subcell_audit.pcells import rules as r
from subcell_audit.pcells.chains import (END, NPC_LICON_SPACE, PAD_H, PAD_W, POLY_DIFF_SPACE,
                                          POLY_LICON_PDIFF_SPACE, SHARED, STACKED, STEPPED, bottom, contact,
                                          gap, middle, output_stage, pad, rise, strap, top)
from subcell_audit.pcells.builder import CellBuilder, flavour_of, schematic

HERE = Path(__file__).resolve().parent

NPC_SPACE = 270            # npc.2
LVT_APART = 415            # lvtn.3b (Magic), gate to gate along the diffusion

# Poly bridges pass 0.145 inside the row edges, which keeps poly.2 to the same bridge of a mirrored row and
# to kit hs cells, whose poly comes within 0.105 of their edges.
BRIDGE_LOW = r.N_DIFF_Y0 - POLY_DIFF_SPACE - r.POLY_W
BRIDGE_HIGH = r.P_DIFF_Y1 + POLY_DIFF_SPACE
# met1 over an mcon is the L1M1_PR via of the hs technology LEF, 0.29 along the track and 0.23 across it, so
# that landings on neighbouring tracks keep m1.2.
VIA_LONG = 290
VIA_SHORT = 230

# CHAINS
# Each strip is a chain of (pfet, nfet) gate pairs from left to right, with a joint between neighbours:
# "c" a shared contacted region, "s" a stacked region without contact. Free columns, the bridged and split
# gates, may stand at another x in each row.
# Input inverters BB |B| VPWR |A| AB.
# GDI XOR, its assists and restoring inverter B/BB |A| X |AB| KX |B/BB| VPWR |X| XB.
# Carry MUX, its assists and the CIN inverter CIN/A |XB| M |AB/X| KM |BB/CB| VPWR |CIN| CB.
# Restoring inverter and output MB |M| VPWR |MB| COUT.
# A reaches the XOR's pass gate on poly bridges past both diffusion rows from the A gate on its left, and the
# channel under the pass gate is free for AB from a contact right of the input inverters. XB reaches the
# carry MUX's pass gate on bridges from a poly line in the gap before the MUX, whose contact joins the XB
# drain, and the channel under that pass gate holds a column of X and AB contacts for the next split gate.
INPUTS = ((("XPB", "XNB"), ("XPA", "XNA")), "c", ())
XOR = ((("XPX", "XNX"), ("XPXU1", "XNXD1"), ("XPXU2", "XNXD2"), ("XPXI", "XNXI")), "csc", (0, 2))
MUX = ((("XPM", "XNM"), ("XPMU1", "XNMD1"), ("XPMU2", "XNMD2"), ("XPC", "XNC")), "csc", (0, 1, 2))
OUTPUT = ((("XPMI", "XNMI"), ("XPO", "XNO")), "c", ())
SPLIT = 2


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


def low_threshold(device):
    return flavour_of(device).endswith("_lvt")


def region(left, right, joint):
    """Width of the diffusion between two gates of one row."""
    if joint == "s":
        assert r.um(left.w) == r.um(right.w), "stacked devices of unequal width"
        width = STACKED
    else:
        width = STEPPED if r.um(left.w) != r.um(right.w) else SHARED
    if low_threshold(left) != low_threshold(right):
        width = max(width, LVT_APART)
    return width


def spans(pairs, joints, free, starts):
    """Gates of a chain in each row, (pfet gates, nfet gates), from the diffusions' left edges starts. A column
    that is not free stands at one x in both rows, the larger of the two that its rows allow."""
    rows = ([], [])
    for i, pair in enumerate(pairs):
        lows = []
        for row in (0, 1):
            if i == 0:
                lows.append(starts[row] + END)
            else:
                lows.append(rows[row][-1][1] + region(pairs[i - 1][row], pair[row], joints[i - 1]))
        if i not in free:
            lows = [max(lows)] * 2
        for row in (0, 1):
            rows[row].append((lows[row], lows[row] + r.um(pair[row].l)))
    return rows


def right_edges(rows):
    return tuple(gates[-1][1] + END for gates in rows)


def chain(cell, pairs, joints, rows, diffusions):
    """Places the strips of a chain and adds their diffusion boxes to diffusions. A shared contacted region is
    drawn by the narrower strip of each row, by the left one where they are equally wide. Returns pfet and nfet
    contact columns."""
    columns = []
    for row, place in enumerate((cell.upper, cell.lower)):
        gates = rows[row]
        widths = [r.um(pair[row].w) for pair in pairs]
        columns.append([])
        for i, pair in enumerate(pairs):
            left = i == 0 or (joints[i - 1] == "c" and widths[i] < widths[i - 1])
            right = i == len(pairs) - 1 or (joints[i] == "c" and widths[i] <= widths[i + 1])
            x = gates[i][0] - (END if left else r.DIFF_PAST_POLY)
            strip = place(pair[row], x, contacts=f"{left:d}{right:d}")
            diffusions.append(((strip.x, strip.y, strip.right, strip.top), row == 0))
            columns[-1] += [strip.contact_li(index) for index, flag in enumerate((left, right)) if flag]
            if i:
                reach = r.DIFF_PAST_POLY + (r.DIFF_PAST_POLY if joints[i - 1] == "s" else END)
                assert gates[i][0] - gates[i - 1][1] <= reach, "a region wider than its two strips reach"
    return columns[0], columns[1]


def poly_pad(x, y):
    return x - PAD_W // 2, y - PAD_H // 2, x + PAD_W // 2, y + PAD_H // 2


def npc_box(li1):
    """npc of one poly contact, from its li1 box."""
    ring = r.NPC_ENC - r.LICON_POLY_ENC_END
    return li1[0] - r.NPC_ENC, li1[1] - ring, li1[2] + r.NPC_ENC, li1[3] + ring


def npc(cell, pads, licons):
    """npc over the poly contacts, one box over each group that stands closer than npc.2, clear of the diffusion
    licons by licon.4."""
    groups = [npc_box(li1) for li1 in pads]
    while True:
        near = next(((i, j) for i in range(len(groups)) for j in range(i + 1, len(groups))
                     if gap(groups[i], groups[j]) < NPC_SPACE), None)
        if near is None:
            break
        a, b = groups.pop(near[1]), groups[near[0]]
        groups[near[0]] = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
    for box in groups:
        assert all(gap(box, licon) >= NPC_LICON_SPACE for licon in licons), f"npc {box} too close to a licon"
        cell.box("npc", *box)


def via(cell, x, y):
    """mcon with its met1 landing, long along the track."""
    cell.box("mcon", x - r.MCON // 2, y - r.MCON // 2, x + r.MCON // 2, y + r.MCON // 2)
    box = (x - VIA_LONG // 2, y - VIA_SHORT // 2, x + VIA_LONG // 2, y + VIA_SHORT // 2)
    cell.box("met1", *box)
    return box


def run(cell, x0, x1, y):
    """met1 along a track."""
    cell.box("met1", min(x0, x1), y - r.M1_W // 2, max(x0, x1), y + r.M1_W // 2)


def jog(cell, x, y0, y1):
    """met1 across tracks."""
    cell.box("met1", x - r.M1_W // 2, min(y0, y1) - r.M1_W // 2, x + r.M1_W // 2, max(y0, y1) + r.M1_W // 2)


def join(cell, upper, lower):
    """li1 from a pfet contact down to the nfet contact below it; returns it."""
    box = (min(upper[0], lower[0]), lower[1], max(upper[2], lower[2]), upper[3])
    cell.box("li1", *box)
    return box


def bridge(cell, left, halves):
    """Poly from the left gate or poly line to the pfet and nfet halves of a gate, which may stand apart in the
    rows, past the top of the pfet row and the bottom of the nfet row."""
    pfet, nfet = halves
    cell.box("poly", left[0], BRIDGE_HIGH, pfet[1], BRIDGE_HIGH + r.POLY_W)
    cell.box("poly", left[0], BRIDGE_LOW, nfet[1], BRIDGE_LOW + r.POLY_W)
    for gate in (left, nfet):
        cell.box("poly", gate[0], BRIDGE_LOW, gate[1], r.N_DIFF_Y0)
    for gate in (left, pfet):
        cell.box("poly", gate[0], r.P_DIFF_Y1, gate[1], BRIDGE_HIGH + r.POLY_W)


def gate_net(device):
    return device.nodes[1]


def build():
    spice = schematic(HERE)
    device = spice.device
    track = r.track_y
    inputs, xor, mux, output = ([(device(p), device(n)) for p, n in strip[0]] for strip in (INPUTS, XOR, MUX, OUTPUT))
    assert len({gate_net(d) for d in inputs[-1] + xor[0]}) == 1, "bridged gates on different nets"
    assert len({gate_net(d) for d in mux[0]}) == 1, "the carry MUX's pass gates on different nets"

    # PLACES AND WIDTH
    # The AB contact right of the input inverters keeps its npc from the XOR's first licons. The poly line in
    # the gap before the MUX keeps poly.4 to both chains and poly.2 to the column of contacts under the MUX's
    # pass gate, which stands left of the M drain.
    diffusions = []
    inputs_rows = spans(inputs, INPUTS[1], INPUTS[2], (r.EDGE_DIFF, r.EDGE_DIFF))
    (gate_b, gate_a) = inputs_rows[0]
    right = max(right_edges(inputs_rows))
    a_x = gate_b[1] + r.POLY_SPACE + PAD_W // 2
    ab_x = a_x + PAD_W + r.POLY_SPACE
    xor_start = max(right + r.DIFF_SPACE, ab_x + r.LICON // 2 + r.NPC_ENC + NPC_LICON_SPACE - r.LICON_DIFF_ENC_END)
    xor_rows = spans(xor, XOR[1], XOR[2], (xor_start, xor_start))
    xor_end = max(right_edges(xor_rows))
    gap_poly = (xor_end + POLY_DIFF_SPACE, xor_end + POLY_DIFF_SPACE + r.POLY_W)
    # The column's contacts sit left of the M drain's licon, which is licon.11 right of the pass gate.
    column_left = END + r.POLY_W + r.LICON_GATE_SPACE - r.LI_SPACE - r.LICON - (PAD_W - r.LICON) // 2
    mux_start = max(gap_poly[1] + POLY_DIFF_SPACE, gap_poly[1] + r.POLY_SPACE - column_left)
    mux_rows = spans(mux, MUX[1], MUX[2], (mux_start, mux_start))
    output_start = max(right_edges(mux_rows)) + r.DIFF_SPACE
    output_rows = spans(output, OUTPUT[1], OUTPUT[2], (output_start, output_start))
    (gate_m, gate_mb) = output_rows[0]
    cout_left = gate_m[1] + r.POLY_SPACE + PAD_W // 2 + r.LICON // 2 + r.LI_SPACE
    width = max(max(right_edges(output_rows)) + r.EDGE_DIFF, cout_left + r.MCON // 2 + r.TRACK_X_OFFSET)
    cell = CellBuilder(spice.name, sites=-(-width // r.SITE_W))

    inputs_p, inputs_n = chain(cell, inputs, INPUTS[1], inputs_rows, diffusions)
    xor_p, xor_n = chain(cell, xor, XOR[1], xor_rows, diffusions)
    mux_p, mux_n = chain(cell, mux, MUX[1], mux_rows, diffusions)
    output_p, output_n = chain(cell, output, OUTPUT[1], output_rows, diffusions)
    assert max(right_edges(output_rows)) + r.EDGE_DIFF <= cell.width
    licons = inputs_p + inputs_n + xor_p + xor_n + mux_p + mux_n + output_p + output_n
    pads = []

    gate_pass_x = xor_rows[0][0], xor_rows[1][0]
    gate_ab = xor_rows[0][1]
    gate_split_x = xor_rows[0][SPLIT], xor_rows[1][SPLIT]
    gate_x = xor_rows[0][3]
    gate_pass_m = mux_rows[0][0]
    gate_ab_x = mux_rows[0][1], mux_rows[1][1]
    gate_bb_cb = mux_rows[0][2], mux_rows[1][2]
    gate_cin = mux_rows[0][3]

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
    bridge(cell, gap_poly, (gate_pass_m, mux_rows[1][0]))
    cell.box("poly", gap_poly[0], BRIDGE_LOW, gap_poly[1], BRIDGE_HIGH + r.POLY_W)

    # CONTACTS OF THE INPUT INVERTERS
    # A sits low on its gate, beside of the nfet contacts beside it, and rises to track 3. B sits on its gate
    # at track 5, high enough that the BB drain below it reaches track 4.
    bb_drain = inputs_n[0]
    b_x = gate_a[0] - r.POLY_SPACE - PAD_W // 2
    b_y = track(4) + r.MCON // 2 + rise(b_x - r.LICON // 2 - bb_drain[2], r.LI_SPACE) + PAD_H // 2
    assert b_y - PAD_H // 2 <= track(5) - r.MCON // 2, "B's contact misses track 5"
    assert b_y <= min(room(diffusions, b_x)[1], ceiling(inputs_p, b_x - r.LICON // 2, b_x + r.LICON // 2,
                                                         r.LI_SPACE) - PAD_H // 2), "no room for B"
    b_pad = contact(cell, b_x, b_y)
    a_low, a_high = room(diffusions, a_x)
    a_y = max(a_low, floor(inputs_n, a_x - r.LICON // 2, a_x + r.LICON // 2, r.LI_SPACE) + PAD_H // 2)
    assert a_y <= a_high
    a_pad = contact(cell, a_x, a_y)
    a_rise = (*a_pad[:3], max(a_pad[3], track(3) + r.MCON // 2))
    cell.box("li1", *a_rise)
    assert gap(a_rise, b_pad) >= r.LI_SPACE and all(gap(a_rise, column) >= r.LI_SPACE for column in inputs_p), \
        "no room for A up to track 3"
    pads += [a_pad, b_pad]

    # AB TO THE XOR
    # The AB drain runs right of the A contact, and the contact beside it feeds the XOR's AB gate on a
    # poly strap under the bridged pass gate.
    ab_drain = (a_pad[2] + r.LI_SPACE, inputs_n[2][1], a_pad[2] + r.LI_SPACE + r.LI_W, inputs_p[2][3])
    assert ab_drain[0] < inputs_n[2][2] and ab_drain[0] < inputs_p[2][2], "AB drain off its contacts"
    cell.box("li1", *ab_drain)
    ab_strap = top(*(pair[1] for pair in xor[:2])) + r.POLY_ENDCAP + r.POLY_SPACE
    ab_low, ab_high = room(diffusions, ab_x)
    ab_y = max(ab_low, ab_strap + r.POLY_W - PAD_H // 2)
    ab_pad = contact(cell, ab_x, ab_y)
    ab_strap = max(ab_strap, ab_pad[1])
    assert ab_y <= ab_high and ab_pad[0] <= ab_drain[2], "no room for AB beside its drain"
    assert ab_strap + r.POLY_W + r.POLY_SPACE <= bottom(xor[0][0]) - r.POLY_ENDCAP, \
        "no room for AB under the XOR's pass gate"
    cell.box("poly", ab_x, ab_strap, gate_ab[0], ab_strap + r.POLY_W)
    pads.append(ab_pad)

    # CONTACTS OF THE XOR
    # BB sits low on the split gate and B high. X takes the XB inverter's gate left of the XB drain, and its
    # run from the XOR's drain passes between BB and B, high enough for BB's rise to track 3 below it.
    split_x = middle(gate_split_x[0])
    assert gate_split_x[0] == gate_split_x[1], "the XOR's split gate stands apart in its rows"
    split_low, split_high = room(diffusions, split_x)
    split_high = min(split_high, ceiling(xor_p, split_x - r.LICON // 2, split_x + r.LICON // 2, r.LI_SPACE)
                     - PAD_H // 2)
    xor_bb_y = max(split_low, floor(xor_n, split_x - r.LICON // 2, split_x + r.LICON // 2, r.LI_SPACE) + PAD_H // 2)
    xor_bb_pad = contact(cell, split_x, xor_bb_y)
    xor_bb_reach = (*xor_bb_pad[:3], max(xor_bb_pad[3], track(3) + r.MCON // 2))
    x_x = xor_p[3][0] - r.LI_SPACE - r.LICON // 2
    assert x_x + PAD_W // 2 > gate_x[0], "the X contact misses its gate"
    stagger = rise(poly_pad(x_x, 0)[0] - poly_pad(split_x, 0)[2], r.POLY_SPACE)
    x_y = max(xor_bb_pad[3] + stagger + PAD_H // 2,
              xor_bb_reach[3] + rise(x_x - r.LICON // 2 - xor_bb_reach[2], r.LI_SPACE) + PAD_H // 2,
              xor_bb_reach[3] + r.LI_SPACE + r.LI_W // 2)
    xor_b_y = max(x_y + PAD_H // 2 + stagger + PAD_H // 2, track(5) + r.MCON // 2 - PAD_H // 2)
    x_low, x_high = room(diffusions, x_x)
    x_pad = contact(cell, x_x, x_y)
    x_run = (xor_p[1][0], x_y - r.LI_W // 2, x_pad[2], x_y + r.LI_W // 2)
    xor_b_pad = contact(cell, split_x, xor_b_y)
    xor_b_reach = (xor_b_pad[0], min(xor_b_pad[1], track(5) - r.MCON // 2), *xor_b_pad[2:])
    assert xor_b_y <= split_high and x_low <= x_y <= x_high, "no room for BB, X and B on their gates"
    assert min(gap(x_run, xor_bb_reach), gap(x_run, xor_b_reach)) >= r.LI_SPACE, "X's run too close to BB or B"
    assert gap(x_pad, xor_bb_reach) >= r.LI_SPACE
    assert all(gap(x_pad, column) >= r.LI_SPACE for column in xor_p[2:] + xor_n[2:])
    cell.box("li1", *xor_bb_reach)
    cell.box("li1", *xor_b_reach)
    cell.box("poly", gate_split_x[1][0], top(xor[SPLIT][1]), gate_split_x[1][1], xor_bb_pad[3])
    cell.box("poly", gate_split_x[0][0], xor_b_pad[1], gate_split_x[0][1], bottom(xor[SPLIT][0]))
    pads += [xor_bb_pad, x_pad, xor_b_pad]

    # X
    x_wall = join(cell, xor_p[1], xor_n[1])
    cell.box("li1", *x_run)

    # XB
    # The contact on the gap's poly line joins the XB drain, low in the gap and beside of the column's
    # contacts by poly.2.
    xb_wall = join(cell, xor_p[3], xor_n[3])
    column = gate_pass_m[1] + r.LICON_GATE_SPACE - r.LI_SPACE - r.LICON // 2
    xb_x = min(gap_poly[1] - PAD_W // 2, poly_pad(column, 0)[0] - r.POLY_SPACE - PAD_W // 2)
    assert poly_pad(xb_x, 0)[0] - gate_x[1] >= r.POLY_SPACE, "the XB contact too close to the X gate"
    assert poly_pad(xb_x, 0)[2] > gap_poly[0], "the XB contact off the gap's poly line"
    xb_y = track(4)
    xb_pad = contact(cell, xb_x, xb_y)
    cell.box("li1", xb_wall[0], xb_pad[1], xb_pad[2], xb_pad[3])
    pads.append(xb_pad)

    # COLUMN UNDER THE MUX'S PASS GATE
    # X low and AB high, each on a poly strap to its half of the split gate, beside of the pass gate's
    # endcaps by poly.2.
    pass_low = top(mux[0][1]) + r.POLY_ENDCAP
    pass_high = bottom(mux[0][0]) - r.POLY_ENDCAP
    column_low, column_high = room(diffusions, column)
    column_x_y = max(column_low, pass_low + r.POLY_SPACE + PAD_H // 2)
    column_ab_y = min(column_high, pass_high - r.POLY_SPACE - PAD_H // 2)
    assert column_ab_y - column_x_y >= PAD_H + r.POLY_SPACE, "no room for X and AB under the MUX's pass gate"
    column_x_pad = contact(cell, column, column_x_y)
    column_ab_pad = contact(cell, column, column_ab_y)
    for name, box, y in (("X", column_x_pad, track(3)), ("AB", column_ab_pad, track(5))):
        assert box[1] <= y - r.MCON // 2 and box[3] >= y + r.MCON // 2, f"{name}'s column contact misses its track"
    split_n, split_p = gate_ab_x[1], gate_ab_x[0]
    x_strap = column_x_pad[1]
    ab_strap_m = column_ab_pad[3] - r.POLY_W
    cell.box("poly", poly_pad(column, 0)[0], x_strap, split_n[1], x_strap + r.POLY_W)
    cell.box("poly", split_n[0], top(mux[1][1]), split_n[1], x_strap + r.POLY_W)
    cell.box("poly", poly_pad(column, 0)[0], ab_strap_m, split_p[1], ab_strap_m + r.POLY_W)
    cell.box("poly", split_p[0], ab_strap_m, split_p[1], bottom(mux[1][0]))
    assert ab_strap_m - x_strap - r.POLY_W >= r.POLY_SPACE
    pads += [column_x_pad, column_ab_pad]

    # XB
    # The contact on the gap's poly line joins the XB drain, halfway between the column's contacts and clear
    # of them and of the X gate by poly.2.
    xb_wall = join(cell, xor_p[3], xor_n[3])
    xb_x = min(gap_poly[1] - PAD_W // 2, poly_pad(column, 0)[0] - r.POLY_SPACE - PAD_W // 2)
    assert poly_pad(xb_x, 0)[0] - gate_x[1] >= r.POLY_SPACE, "the XB contact too close to the X gate"
    assert poly_pad(xb_x, 0)[2] > gap_poly[0], "the XB contact off the gap's poly line"
    xb_pad = contact(cell, xb_x, (column_x_y + column_ab_y) // 2)
    cell.box("li1", xb_wall[0], xb_pad[1], xb_pad[2], xb_pad[3])
    pads.append(xb_pad)

    # CONTACTS OF THE MUX
    # CB sits low on the split gate and BB high, CIN on its right neighbour between them.
    split_nx, split_px = middle(gate_bb_cb[1]), middle(gate_bb_cb[0])
    split_low = room(diffusions, split_nx)[0]
    mux_cb_y = max(split_low, floor(mux_n, split_nx - r.LICON // 2, split_nx + r.LICON // 2, r.LI_SPACE)
                   + PAD_H // 2)
    mux_cb_pad = contact(cell, split_nx, mux_cb_y)
    assert poly_pad(split_nx, 0)[0] - split_n[1] >= r.POLY_SPACE, "CB's contact too close to X's half gate"
    cin_x = split_nx + r.LICON + r.LI_SPACE
    assert poly_pad(cin_x, 0)[2] > gate_cin[0], "the CIN contact misses its gate"
    stagger = rise(poly_pad(cin_x, 0)[0] - poly_pad(split_nx, 0)[2], r.POLY_SPACE)
    cin_y = mux_cb_pad[3] + stagger + PAD_H // 2
    cin_low, cin_high = room(diffusions, cin_x)
    assert cin_low <= cin_y <= cin_high
    cin_pad = contact(cell, cin_x, cin_y)
    assert cin_pad[1] <= track(4) - r.MCON // 2 and cin_pad[3] >= track(4) + r.MCON // 2, "CIN misses track 4"
    stagger = rise(poly_pad(cin_x, 0)[0] - poly_pad(split_px, 0)[2], r.POLY_SPACE)
    mux_bb_y = max(cin_pad[3] + stagger + PAD_H // 2, mux_cb_pad[3] + r.POLY_SPACE + PAD_H // 2)
    assert mux_bb_y <= min(room(diffusions, split_px)[1],
                           ceiling(mux_p, split_px - r.LICON // 2, split_px + r.LICON // 2, r.LI_SPACE)
                           - PAD_H // 2), "no room for BB on the MUX's split gate"
    mux_bb_pad = contact(cell, split_px, mux_bb_y)
    mux_bb_reach = (mux_bb_pad[0], min(mux_bb_pad[1], track(5) - r.MCON // 2), *mux_bb_pad[2:])
    assert gap(mux_bb_reach, cin_pad) >= r.LI_SPACE
    cell.box("li1", *mux_bb_reach)
    cell.box("poly", gate_bb_cb[1][0], top(mux[SPLIT][1]), gate_bb_cb[1][1], mux_cb_pad[3])
    cell.box("poly", gate_bb_cb[0][0], mux_bb_pad[1], gate_bb_cb[0][1], bottom(mux[SPLIT][0]))
    pads += [mux_cb_pad, cin_pad, mux_bb_pad]

    # CB
    # The CB drain stands right of the CIN contact, and CB runs to it low, under the CIN contact.
    cb_left = max(cin_pad[2] + r.LI_SPACE, mux_p[3][0])
    assert cb_left < mux_p[3][2] and cb_left < mux_n[3][2], "CB drain off its contacts"
    cb_wall = (cb_left, mux_n[3][1], cb_left + r.LI_W, mux_p[3][3])
    cell.box("li1", *cb_wall)
    cb_run = (mux_cb_pad[0], mux_cb_pad[1], cb_wall[2], mux_cb_pad[1] + r.LI_W)
    assert gap(cb_run, cin_pad) >= r.LI_SPACE and all(gap(cb_run, column) >= r.LI_SPACE for column in mux_n[2:3])
    cell.box("li1", *cb_run)

    # M
    m_wall = join(cell, mux_p[1], mux_n[1])
    assert gap(m_wall, column_x_pad) >= r.LI_SPACE and gap(m_wall, column_ab_pad) >= r.LI_SPACE

    # CONTACTS OF THE OUTPUT CHAIN
    # M sits left on its gate, on track 4 and below both pfets; MB right on its gate and beside of COUT.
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
    pads += [m_pad, mb_pad]

    # MB AND COUT
    output_stage(cell, "COUT", m_pad, mb_pad, output_p, output_n, cout_left)

    # MET1
    # A runs on track 1 and CIN on track 7 from the MUX's sources. X, AB and BB reach the MUX on tracks 3, 5
    # and 4, stepping there past the XOR's landings of B on track 5 and BB on track 3. Each step stands beside
    # the landings before it by m1.2.
    beside = VIA_LONG // 2 + r.M1_SPACE + r.M1_W // 2
    source_a, source_cin = mux_n[0], mux_p[0]

    # A
    via(cell, a_x, track(3))
    jog(cell, a_x, track(3), track(1))
    run(cell, a_x, middle(source_a[::2]), track(1))
    via(cell, middle(source_a[::2]), track(1))
    cell.pin("A", *a_rise)

    # B
    source_b = xor_p[0]
    b_drop = (source_b[0], min(source_b[1], track(5) - r.MCON // 2), *source_b[2:])
    cell.box("li1", *b_drop)
    assert gap(b_drop, ab_pad) >= r.LI_SPACE and gap(b_drop, x_run) >= r.LI_SPACE, "B's drop too close"
    for x in (b_x, middle(source_b[::2]), split_x):
        via(cell, x, track(5))
    run(cell, b_x, split_x, track(5))
    cell.pin("B", *b_drop)

    # BB
    # The BB drain rises to track 4 below the B contact, and its pfet half comes down left of that contact.
    dodge = b_pad[0] - r.LI_SPACE
    bb_top = b_pad[1] - rise(b_pad[0] - bb_drain[2], r.LI_SPACE)
    assert bb_top >= track(4) + r.MCON // 2, "the BB drain misses track 4"
    cell.box("li1", bb_drain[0], bb_drain[1], bb_drain[2], bb_top)
    cell.box("li1", dodge - r.LI_W, b_pad[1] - r.LI_SPACE - r.LI_W, dodge, inputs_p[0][3])
    source_bb = xor_n[0]
    bb_rise = (*source_bb[:3], max(source_bb[3], track(3) + r.MCON // 2))
    cell.box("li1", *bb_rise)
    assert gap(bb_rise, ab_pad) >= r.LI_SPACE and gap(bb_rise, x_wall) >= r.LI_SPACE, "BB's rise too close"
    bb_step = a_x + beside
    past_xor = split_x + beside
    past_column = column + beside
    assert bb_step + beside <= middle(source_bb[::2]) and past_column <= split_px
    via(cell, middle(bb_drain[::2]), track(4))
    run(cell, middle(bb_drain[::2]), bb_step, track(4))
    jog(cell, bb_step, track(4), track(3))
    for x in (middle(source_bb[::2]), split_x):
        via(cell, x, track(3))
    run(cell, bb_step, past_xor, track(3))
    jog(cell, past_xor, track(3), track(4))
    run(cell, past_xor, past_column, track(4))
    jog(cell, past_column, track(4), track(5))
    run(cell, past_column, split_px, track(5))
    via(cell, split_px, track(5))

    # AB
    via(cell, middle(ab_drain[::2]), track(6))
    run(cell, middle(ab_drain[::2]), past_xor, track(6))
    jog(cell, past_xor, track(6), track(5))
    run(cell, past_xor, column, track(5))
    via(cell, column, track(5))

    # X
    x_step = past_xor + r.M1_W + r.M1_SPACE
    assert x_step + beside <= column
    via(cell, middle(x_wall[::2]), track(2))
    run(cell, middle(x_wall[::2]), x_step, track(2))
    jog(cell, x_step, track(2), track(3))
    run(cell, x_step, column, track(3))
    via(cell, column, track(3))

    # CIN
    cin_step = max(cin_x, split_px + beside)
    via(cell, middle(source_cin[::2]), track(7))
    run(cell, middle(source_cin[::2]), cin_step, track(7))
    jog(cell, cin_step, track(7), track(4))
    run(cell, cin_x, cin_step, track(4))
    via(cell, cin_x, track(4))
    cell.pin("CIN", *source_cin)

    # M
    # M leaves its drain on track 2 under the MUX's contacts, and steps up to track 4 in the gap before the
    # output chain.
    m_step = max(right_edges(mux_rows)) + r.DIFF_SPACE // 2
    assert m_step - r.M1_W // 2 - r.M1_SPACE >= max(cin_x + VIA_LONG // 2, cin_step + r.M1_W // 2)
    assert m_step + beside <= m_x
    via(cell, middle(m_wall[::2]), track(2))
    run(cell, middle(m_wall[::2]), m_step, track(2))
    jog(cell, m_step, track(2), track(4))
    run(cell, m_step, m_x, track(4))
    via(cell, m_x, track(4))

    npc(cell, pads, licons)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
