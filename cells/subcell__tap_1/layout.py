import sys
from pathlib import Path

from subcell_audit.pcells import rules as r
from subcell_audit.pcells.builder import CellBuilder, schematic

HERE = Path(__file__).resolve().parent

PTAP = (320, 1145)
NTAP = (2170, 3010)


def build():
    spice = schematic(HERE)
    cell = CellBuilder(spice.name, sites=1, tap=True, body_labels=False)
    x0 = r.track_x(0) - r.LICON // 2

    # TAPS
    cell.place("Tap", {"kind": "ptap", "length": (PTAP[1] - PTAP[0]) / 1000}, x0, PTAP[0])
    cell.place("Tap", {"kind": "ntap", "length": (NTAP[1] - NTAP[0]) / 1000}, x0, NTAP[0])

    # STRAPS TO THE RAILS
    cell.box("li1", x0, 0, x0 + r.LI_W, PTAP[1])
    cell.box("li1", x0, NTAP[0], x0 + r.LI_W, r.ROW_H)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
