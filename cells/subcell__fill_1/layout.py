import sys
from pathlib import Path

from subcell_audit.pcells.builder import CellBuilder, schematic

HERE = Path(__file__).resolve().parent


def build():
    spice = schematic(HERE)
    return CellBuilder(spice.name, sites=1)


if __name__ == "__main__":
    build().write(sys.argv[1])
