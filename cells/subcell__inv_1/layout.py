import sys
from pathlib import Path

from subcell_audit.pcells import rules as r
from subcell_audit.pcells.builder import CellBuilder, schematic

HERE = Path(__file__).resolve().parent


def build():
    spice = schematic(HERE)
    cell = CellBuilder(spice.name, sites=3)

    # DEVICES
    x = 170
    n = cell.lower(spice.device("XN"), x)
    p = cell.upper(spice.device("XP"), x)

    # GATE
    g0, g1 = n.gate(0)
    cell.box("poly", g0, n.top, g1, p.y)
    cell.place("Contact", {"kind": "poly"}, 735, r.GATE_CONTACT_Y)
    cell.pin("A", 570, r.PIN_Y0, 1285, r.PIN_Y1)

    # OUTPUT
    _, c1 = n.contact(0)
    cell.pin("Y", r.track_x(0) - 85, n.y - 10, c1, p.top + 5)

    # SUPPLIES
    s0, s1 = n.contact(1)
    cell.box("li1", s0, 0, s1, n.top)
    cell.box("li1", s0, p.y, s1, r.ROW_H)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
