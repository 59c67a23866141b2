import sys
from pathlib import Path

from subcell_audit.pcells import rules as r
from subcell_audit.pcells.chains import (END, NPC_LICON_SPACE, PAD_H, PAD_W, POLY_DIFF_SPACE,
                                          POLY_LICON_PDIFF_SPACE, SHARED, STACKED, STEPPED, bottom, contact,
                                          gap, middle, output_stage, pad, rise, strap, top)
from subcell_audit.pcells.builder import CellBuilder, schematic

HERE = Path(__file__).resolve().parent


def spans(pairs, joints, x):
    """Gates of a chain of (pfet, nfet) pairs from diffusion x to the right, and its right edge; a joint "c" is
    a shared contacted region and "s" a stacked region without contact."""
    gates, gate = [], x + END
    for i, pair in enumerate(pairs):
        gates.append((gate, gate + r.um(pair[0].l)))
        if i < len(joints):
            stepped = any(r.um(left.w) != r.um(right.w) for left, right in zip(pair, pairs[i + 1]))
            assert not (stepped and joints[i] == "s"), "stacked devices of unequal width"
            gate = gates[-1][1] + {"c": STEPPED if stepped else SHARED, "s": STACKED}[joints[i]]
    return gates, gates[-1][1] + END


def chain(cell, pairs, joints, x):
    """Places the strips of a chain; a shared contacted region is drawn by the narrower strip of each row.
    Returns gates, pfet and nfet contact columns, and the right edge."""
    gates, edge = spans(pairs, joints, x)
    columns = []
    for row, place in enumerate((cell.upper, cell.lower)):
        widths = [r.um(pair[row].w) for pair in pairs]
        columns.append([])
        for i, pair in enumerate(pairs):
            left = i == 0 or (joints[i - 1] == "c" and widths[i] < widths[i - 1])
            right = i == len(pairs) - 1 or (joints[i] == "c" and widths[i] <= widths[i + 1])
            x = gates[i][0] - (END if left else r.DIFF_PAST_POLY)
            strip = place(pair[row], x, contacts=f"{left:d}{right:d}")
            columns[-1] += [strip.contact_li(index) for index, flag in enumerate((left, right)) if flag]
    return gates, columns[0], columns[1], edge


def pin_track(column):
    """The last li1 x track on which an mcon stays within the right edge of a contact column."""
    return r.track_x((column[2] - r.MCON // 2 - r.TRACK_X_OFFSET) // r.TRACK_X_PITCH)


def npc(cell, *pads):
    """One npc box over contacts that stand closer than npc.2."""
    ring = r.NPC_ENC - r.LICON_POLY_ENC_END
    cell.box("npc", min(pad[0] for pad in pads) - r.NPC_ENC, min(pad[1] for pad in pads) - ring,
             max(pad[2] for pad in pads) + r.NPC_ENC, max(pad[3] for pad in pads) + ring)


def hop(cell, x0, x1, y):
    """met1 on a track between two mcons."""
    for x in (x0, x1):
        cell.place("Contact", {"kind": "mcon"}, x, y)
    cell.box("met1", x0, y - r.M1_W // 2, x1, y + r.M1_W // 2)


def build():
    spice = schematic(HERE)
    device = spice.device
    track = r.track_y

    # DEVICES
    # Input inverters BB |B| PWR |A| AB, GDI MUX with assists B/C |A| M |AB| K |CB/BB| PWR |C| CB,
    # restoring inverter and output MB |M| PWR |MB| X.
    inputs = [(device("XPB"), device("XNB")), (device("XPA"), device("XNA"))]
    mux = [(device("XPP"), device("XNP")), (device("XPU1"), device("XND1")), (device("XPU2"), device("XND2")),
           (device("XPC"), device("XNC"))]
    output = [(device("XPI"), device("XNI")), (device("XPO"), device("XNO"))]

    # CONTACT OF AB AND THE WIDTH
    # A reaches the two halves of the pass gate on two poly straps, and AB runs between them to the
    # assist gate, so that neither net crosses the li1 of M. The AB contact left of the GDI chain and
    # the strap of A above it set the gap before the chain, and so the number of sites.
    (gate_b, gate_a), right = spans(inputs, "c", r.EDGE_DIFF)
    a_x = gate_b[1] + r.POLY_SPACE + PAD_W // 2
    ab_x = a_x + PAD_W + r.POLY_SPACE
    low = top(device("XNP"), device("XNA"), device("XNB")) + POLY_DIFF_SPACE
    high = bottom(device("XPP")) - POLY_DIFF_SPACE
    ab_y = low + r.POLY_W + r.POLY_SPACE
    assert ab_y + r.POLY_W + r.POLY_SPACE <= high - r.POLY_W, "no room for AB between the poly straps of A"
    ab_pad = pad(ab_x, ab_y + PAD_H // 2)
    over = min(ab_pad[3] + r.POLY_SPACE, high - r.POLY_W)
    jog = ab_pad[2] + r.LICON_POLY_ENC + rise(over - ab_pad[3], r.POLY_SPACE)
    mux_x = max(right + r.DIFF_SPACE, ab_pad[2] + r.NPC_ENC + NPC_LICON_SPACE - r.LICON_DIFF_ENC_END)
    if ab_pad[3] + r.POLY_SPACE + r.POLY_W + POLY_DIFF_SPACE > bottom(device("XPP")):
        mux_x = max(mux_x, jog + r.POLY_W + POLY_DIFF_SPACE)
    _, right = spans(mux, "csc", mux_x)
    (gate_m, _), right = spans(output, "c", right + r.DIFF_SPACE)
    x_left = gate_m[1] + r.POLY_SPACE + PAD_W // 2 + r.LICON // 2 + r.LI_SPACE
    width = max(right + r.EDGE_DIFF, x_left + r.MCON // 2 + r.TRACK_X_OFFSET)
    cell = CellBuilder(spice.name, sites=-(-width // r.SITE_W))

    (gate_b, gate_a), inputs_p, inputs_n, right = chain(cell, inputs, "c", r.EDGE_DIFF)
    (gate_pass, gate_ab, gate_split, gate_c), mux_p, mux_n, right = chain(cell, mux, "csc", mux_x)
    (gate_m, gate_mb), output_p, output_n, right = chain(cell, output, "c", right + r.DIFF_SPACE)

    # SUPPLIES
    for upper, lower in ((inputs_p[1], inputs_n[1]), (mux_p[2], mux_n[2]), (output_p[1], output_n[1])):
        strap(cell, upper, r.ROW_H)
        strap(cell, lower, 0)

    # GATES
    for (x0, x1), nfet, pfet in ((gate_b, "XNB", "XPB"), (gate_a, "XNA", "XPA"), (gate_ab, "XND1", "XPU1"),
                                 (gate_c, "XNC", "XPC"), (gate_m, "XNI", "XPI"), (gate_mb, "XNO", "XPO")):
        cell.box("poly", x0, top(device(nfet)) + r.POLY_ENDCAP, x1, bottom(device(pfet)) - r.POLY_ENDCAP)

    # POLY OF A AND AB
    contact(cell, ab_x, ab_y + PAD_H // 2)
    assert ab_pad[3] + r.POLY_SPACE + r.POLY_W + POLY_DIFF_SPACE <= bottom(device("XPA")), "XPA too wide for A"
    cell.box("poly", gate_a[1], low, gate_pass[1], low + r.POLY_W)
    cell.box("poly", gate_a[1], ab_pad[3] + r.POLY_SPACE, jog + r.POLY_W, ab_pad[3] + r.POLY_SPACE + r.POLY_W)
    cell.box("poly", jog, over, gate_pass[1], over + r.POLY_W)
    cell.box("poly", gate_pass[0], over, gate_pass[1], bottom(device("XPP")) - r.POLY_ENDCAP)
    cell.box("poly", gate_pass[0], top(device("XNP")) + r.POLY_ENDCAP, gate_pass[1], low + r.POLY_W)
    cell.box("poly", ab_pad[0], ab_y, gate_ab[0], ab_y + r.POLY_W)

    # CONTACTS OF THE INPUT INVERTERS
    a_y = max(top(device("XNA"), device("XNB")) + r.POLY_LICON_DIFF_SPACE + r.LICON // 2,
              max(inputs_n[1][3] + rise(a_x - r.LICON // 2 - inputs_n[1][2], r.LI_SPACE),
                  inputs_n[2][3] + rise(inputs_n[2][0] - a_x - r.LICON // 2, r.LI_SPACE)) + PAD_H // 2)
    a_pad = contact(cell, a_x, a_y)
    cell.box("poly", a_x - PAD_W // 2, min(a_pad[1], low), a_x + PAD_W // 2, max(a_pad[3], low + r.POLY_W))
    pin_a = (inputs_n[1][0], track(3) - r.MCON // 2, a_pad[2], track(3) + r.MCON // 2)
    assert a_pad[1] <= pin_a[3] and min(gap(pin_a, inputs_n[1]), gap(pin_a, inputs_n[2])) >= r.LI_SPACE, \
        "no room for the pin A on track 3"
    # The B contact drops below track 5 for a wide pfet, and its li1 still reaches the track.
    b_y = min(track(5), bottom(device("XPB"), device("XPA")) - POLY_LICON_PDIFF_SPACE - r.LICON // 2)
    b_pad = contact(cell, gate_a[0] - r.POLY_SPACE - PAD_W // 2, b_y)
    b_pad = (*b_pad[:3], max(b_pad[3], track(5) + r.MCON // 2))
    cell.box("li1", *b_pad)
    assert min(gap(b_pad, inputs_p[0]), gap(b_pad, inputs_p[1])) >= r.LI_SPACE, "no room for B on track 5"
    npc(cell, a_pad, ab_pad, b_pad)

    # CONTACTS OF THE ASSISTS
    # BB and CB take the split gate, C its right neighbour between them, moved right off the li1 of BB.
    bb_x = middle(gate_split)
    c_x = bb_x + r.LICON + r.LI_SPACE
    lift = rise(mux_n[2][0] - (bb_x + r.LICON // 2), r.LI_SPACE)
    bb_pad = contact(cell, bb_x, max(mux_n[2][3] + lift + PAD_H // 2,
                                     top(device("XND2"), device("XNC")) + r.POLY_LICON_DIFF_SPACE + r.LICON // 2))
    stagger = rise(c_x - bb_x - PAD_W, r.POLY_SPACE)
    c_pad = contact(cell, c_x, bb_pad[3] + stagger + PAD_H // 2)
    cb_pad = contact(cell, bb_x, c_pad[3] + stagger + PAD_H // 2)
    assert cb_pad[3] - r.LICON_POLY_ENC_END + POLY_LICON_PDIFF_SPACE <= bottom(device("XPU2"), device("XPC")), \
        "no room for BB, C and CB on their gates"
    cell.box("poly", gate_split[0], top(device("XND2")) + r.POLY_ENDCAP, gate_split[1], bb_pad[3])
    cell.box("poly", gate_split[0], cb_pad[1], gate_split[1], bottom(device("XPU2")) - r.POLY_ENDCAP)
    npc(cell, bb_pad, c_pad, cb_pad)

    # CONTACTS OF THE OUTPUT CHAIN
    # M sits left on its gate, on track 4 and 0.235 below both pfets; MB right on its gate and clear of X.
    pfet_low = bottom(device("XPI"), device("XPO"))
    m_y = min(track(4) + PAD_H // 2 - r.MCON // 2, pfet_low - POLY_LICON_PDIFF_SPACE - r.LICON // 2)
    m_pad = contact(cell, gate_m[1] - PAD_W // 2, m_y)
    assert m_pad[3] >= track(4) + r.MCON // 2, "the output pfets leave M no contact on track 4"
    assert m_y - r.LICON // 2 >= top(device("XNI"), device("XNO")) + r.POLY_LICON_DIFF_SPACE, "no room for M"
    mb_x = gate_m[1] + r.POLY_SPACE + PAD_W // 2
    x_drain = output_n[2]
    mb_y = max(top(device("XNI"), device("XNO")) + r.POLY_LICON_DIFF_SPACE + r.LICON // 2,
               x_drain[3] + rise(x_drain[0] - mb_x - r.LICON // 2, r.LI_SPACE) + PAD_H // 2,
               output_n[1][3] + r.LI_SPACE + PAD_H // 2)
    mb_pad = contact(cell, mb_x, mb_y)
    assert mb_y + r.LICON // 2 + POLY_LICON_PDIFF_SPACE <= pfet_low, "no room for MB on its gate"
    npc(cell, m_pad, mb_pad)

    # A
    # AB's drain holds the next li1 x track and B's contact the track above, so A's second access point is
    # a met1 strap on track 3 from its mcon to the next li1 x track.
    cell.pin("A", *pin_a)
    a_track = r.track_x((pin_a[0] + r.MCON // 2 - r.TRACK_X_OFFSET) // r.TRACK_X_PITCH)
    assert pin_a[0] <= a_track - r.MCON // 2 and a_track + r.MCON // 2 <= pin_a[2], "no mcon on the pin A"
    cell.place("Contact", {"kind": "mcon"}, a_track, track(3))
    cell.box("met1", a_track, track(3) - r.M1_W // 2, a_track + r.TRACK_X_PITCH + r.M1_W // 2, track(3) + r.M1_W // 2)

    # B AND C
    source_b, source_c = mux_p[0], mux_n[0]
    pin_x = pin_track(source_b)
    for name, source in (("B", source_b), ("C", source_c)):
        x0, y0, x1, y1 = source
        cell.pin(name, min(x0, pin_x - r.MCON // 2), y0, max(x1, pin_x + r.MCON // 2), y1)
    cell.box("li1", source_b[0], track(5) - r.MCON // 2, source_b[2], source_b[1])
    cell.box("li1", source_c[0], source_c[3], source_c[2], track(3) + r.MCON // 2)
    hop(cell, middle(b_pad[::2]), middle(source_b[::2]), track(5))
    hop(cell, middle(source_c[::2]), c_x, track(3))
    cell.box("li1", c_pad[0], track(3) - r.MCON // 2, c_pad[2], c_pad[3])

    # AB
    ab_drain = a_pad[2] + r.LI_SPACE
    cell.box("li1", ab_drain, inputs_n[2][1], ab_drain + r.LI_W, inputs_p[2][3])

    # BB
    bb_drain = inputs_n[0]
    dodge = b_pad[0] - r.LI_SPACE
    cell.box("li1", bb_drain[0], bb_drain[1], bb_drain[2], b_pad[1] - rise(b_pad[0] - bb_drain[2], r.LI_SPACE))
    cell.box("li1", dodge - r.LI_W, b_pad[1] - r.LI_SPACE - r.LI_W, dodge, inputs_p[0][3])
    landing = max(mux_p[1][2], mux_n[1][2]) + r.LI_SPACE
    cell.box("li1", landing, track(2) - r.MCON // 2, landing + r.LI_W, track(2) + r.MCON // 2)
    cell.box("li1", landing, bb_pad[1], bb_pad[2], bb_pad[1] + r.LI_W)
    hop(cell, middle(bb_drain[::2]), landing + r.MCON // 2, track(2))

    # CB
    cb_drain = mux_p[3]
    cb_x = c_pad[2] + r.LI_SPACE
    assert cb_x < cb_drain[2]
    cb_right = max(cb_x + r.LI_W, cb_drain[2])
    cell.box("li1", cb_x, mux_n[3][1], cb_right, cb_drain[3])
    run = mux_p[2][1] - r.LI_SPACE
    cell.box("li1", cb_pad[0], run - r.LI_W, cb_right, run)
    cell.box("li1", cb_pad[0], cb_pad[1], cb_pad[2], run)

    # M
    m_drain = mux_p[1]
    cell.box("li1", min(m_drain[0], mux_n[1][0]), mux_n[1][1], max(m_drain[2], mux_n[1][2]), m_drain[3])
    hop(cell, middle(m_drain[::2]), middle(m_pad[::2]), track(4))

    # MB AND X
    output_stage(cell, "X", m_pad, mb_pad, output_p, output_n, x_left)

    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
