import sys
from pathlib import Path

from subcell_audit.pcells import rules as r
from subcell_audit.pcells.builder import CellBuilder, plan_of, schematic

HERE = Path(__file__).resolve().parent

SITES = 28
M_RUN = (1075, 1245)       # li1 run of the GDI node M
MB_RUN = (1415, 1585)      # li1 run of the keeper and output gate net MB
M_LICON_Y = 1160


def strap(cell, placed, index, y_rail):
    x0, y0, x1, y1 = placed.contact_li(index)
    cell.box("li1", x0, min(y0, y_rail), x1, max(y1, y_rail))


def column(lower, upper, index_lower, index_upper, widen_to=None):
    """Joins an nfet and a pfet contact column with li1; widen_to pulls it out to an x track."""
    lx0, ly0, lx1, _ = lower.contact_li(index_lower)
    ux0, _, ux1, uy1 = upper.contact_li(index_upper)
    x0, x1 = min(lx0, ux0), max(lx1, ux1)
    if widen_to is not None:
        x0, x1 = min(x0, widen_to - r.MCON // 2), max(x1, widen_to + r.MCON // 2)
    return x0, ly0, x1, uy1


def build():
    spice = schematic(HERE)
    device = spice.device

    # GDI MUX: the lvt pass pfet sits in a hole of the hvtp band
    # The lvtn of the pass pfet keeps lvtn.9 to the band of a neighbour that reaches the left edge.
    pass_x = 275
    gate_x0, gate_x1 = plan_of(device("XPP"))["gates"][0]
    lvtn_x0 = pass_x + gate_x0 - r.LVTN_ENC_GATE
    lvtn_x1 = pass_x + gate_x1 + r.LVTN_ENC_GATE
    assert lvtn_x0 >= r.LVTN_HVTP_SPACE
    hole = f"0 {(lvtn_x1 + r.LVTN_HVTP_SPACE) / 1000}"
    cell = CellBuilder(spice.name, sites=SITES, hvtp_holes=hole)
    pp = cell.upper(device("XPP"), pass_x)
    np_ = cell.lower(device("XNP"), pp.right - plan_of(device("XNP"))["width"])

    g0, g1 = pp.gate(0)
    n0, n1 = np_.gate(0)
    cell.box("poly", n0, np_.top, n1, 1300)
    cell.box("poly", g0, 1300, g1, pp.y)
    cell.place("Contact", {"kind": "poly"}, 900, r.GATE_CONTACT_Y)
    cell.pin("A", 555, r.PIN_Y0, 1445, r.PIN_Y1)

    x0, y0, x1, y1 = pp.contact_li(0)
    cell.pin("B", r.track_x(0) - r.MCON // 2, y0, x1, y1)
    x0, y0, x1, y1 = np_.contact_li(0)
    cell.pin("C", r.track_x(2) - r.MCON // 2, y0, x1, y1)

    # GDI NODE M
    cell.box("li1", *column(np_, pp, 1, 1))

    # KEEPER: two stacked 4 um gates, shared by the nfet and pfet stacks
    keeper_x = pp.right + r.DIFF_SPACE
    kp = cell.upper(device("XPK1"), keeper_x, fingers=2, lengths=f"{device('XPK1').l} {device('XPK2').l}",
                    contacts="101")
    kn = cell.lower(device("XNK1"), keeper_x, fingers=2, lengths=f"{device('XNK1').l} {device('XNK2').l}",
                    contacts="101")
    assert device("XPK1").w == device("XPK2").w and device("XNK1").w == device("XNK2").w
    k0 = kp.gate(0)[0]
    k1 = kp.gate(1)[1]
    cell.box("poly", k0, kn.top + r.POLY_ENDCAP, k1, kp.y - r.POLY_ENDCAP)
    cell.box("li1", *column(kn, kp, 0, 0))
    strap(cell, kn, 2, 0)
    strap(cell, kp, 2, r.ROW_H)
    keeper_contact = k1 - 310
    cell.place("Contact", {"kind": "poly"}, keeper_contact, r.GATE_CONTACT_Y)

    # RESTORING INVERTER: M in, MB out
    inv_x = kp.right + r.DIFF_SPACE
    pi = cell.upper(device("XPI"), inv_x)
    ni = cell.lower(device("XNI"), inv_x)
    strap(cell, ni, 0, 0)
    strap(cell, pi, 0, r.ROW_H)
    mb_x0, _, _, _ = column(ni, pi, 1, 1)
    cell.box("li1", *column(ni, pi, 1, 1))
    i0, i1 = pi.gate(0)
    cell.box("poly", i0, ni.top, i1, pi.y)
    m_pad = mb_x0 - r.LI_SPACE - r.LI_ENC_END - r.LICON // 2
    cell.place("Contact", {"kind": "poly"}, m_pad, M_LICON_Y)

    # OUTPUT STAGE: MB in, X out
    out_x = pi.right + r.DIFF_SPACE
    po = cell.upper(device("XPO"), out_x)
    no = cell.lower(device("XNO"), out_x)
    strap(cell, no, 0, 0)
    strap(cell, po, 0, r.ROW_H)
    o0, o1 = po.gate(0)
    cell.box("poly", o0, no.top, o1, po.y)
    x_track = (po.contact(1)[0] + r.MCON // 2 - r.TRACK_X_OFFSET) // r.TRACK_X_PITCH
    x0, y0, x1, y1 = column(no, po, 1, 1, widen_to=r.track_x(x_track))
    cell.pin("X", x0, y0, x1, y1)
    mb_pad = x0 - r.LI_SPACE - r.LI_ENC_END - r.LICON // 2
    cell.place("Contact", {"kind": "poly"}, mb_pad, r.GATE_CONTACT_Y)

    # RUNS OF M AND MB
    cell.box("li1", pp.contact(1)[0], M_RUN[0], m_pad + r.LICON // 2 + r.LI_ENC_END, M_RUN[1])
    cell.box("li1", keeper_contact - r.LICON // 2 - r.LI_ENC_END, MB_RUN[0], mb_pad, MB_RUN[1])

    assert po.right + r.EDGE_DIFF <= cell.width
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
