from pathlib import Path

import klayout.db as db

from subcell_audit.library import Library

LAYERS = {"boundary": (235, 4), "standardc": (81, 4), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
          "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
          "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "lvtn": (125, 44)}
SITE = 480
ROW = 3330


# A LOGIC CELL OF OUR TEMPLATE
# Heights are given in a row of orientation N; rows above the first alternate FS and N, as in the placer's
# rows, so that a cell of two rows has VGND at its bottom and top edges and VPWR between.

def band(row, bottom, top):
    """The cell's y span of a height span of one row, given as in a row of orientation N."""
    if row % 2 == 0:
        return row * ROW + bottom, row * ROW + top
    return (row + 1) * ROW - top, (row + 1) * ROW - bottom


def logic(width=2 * SITE, rows=1):
    """{layer name: Region} of an empty logic cell: boundary, rails on li1 and met1 tied by an mcon in each
    site, nwell 0.19 um past both side edges, nsdm below the band, psdm above it and hvtp within it."""
    shapes = {name: db.Region() for name in LAYERS}
    add(shapes, "boundary", 0, 0, width, rows * ROW)
    add(shapes, "standardc", 0, 0, width, rows * ROW)
    for row in range(rows):
        for layer, left, right, bottom, top in (("nwell", -190, width + 190, 1660, 3520),
                                                ("nsdm", 0, width, -190, 1660),
                                                ("psdm", 0, width, 1660, 3520),
                                                ("hvtp", 0, width, 1660, 3140)):
            low, high = band(row, bottom, top)
            add(shapes, layer, left, low, right, high)
    for edge in range(rows + 1):
        y = edge * ROW
        add(shapes, "met1", 0, y - 240, width, y + 240)
        add(shapes, "li1", 0, y - 85, width, y + 85)
        for x in range(155, width, SITE):
            add(shapes, "mcon", x, y - 85, x + 170, y + 85)
    return shapes


def add(shapes, layer, *corners):
    shapes[layer].insert(db.Box(*corners))
    shapes[layer].merge()
    return shapes


def cut(shapes, layer, *corners):
    shapes[layer] -= db.Region(db.Box(*corners))
    return shapes


# FILES

def write_gds(path, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, region in shapes.items():
        cell.shapes(layout.layer(*LAYERS[layer])).insert(region)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


def lef_text(name, width, rows=1):
    size = f"{width / 1000:.3f} BY {rows * ROW / 1000:.3f}"
    text = ["VERSION 5.7 ;", "  BUSBITCHARS \"[]\" ;", "  DIVIDERCHAR \"/\" ;", f"MACRO {name}", "  CLASS CORE ;",
            f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;", f"  SIZE {size} ;", "  SYMMETRY X Y ;",
            "  SITE unit ;"]
    for pin, use, edges in (("VGND", "GROUND", range(0, rows + 1, 2)), ("VPWR", "POWER", range(1, rows + 1, 2))):
        text += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT", "      LAYER met1 ;"]
        text += [f"        RECT 0.000 {(edge * ROW - 240) / 1000:.3f} {width / 1000:.3f} "
                 f"{(edge * ROW + 240) / 1000:.3f} ;" for edge in edges]
        text += ["    END", f"  END {pin}"]
    text += [f"END {name}", "END LIBRARY", ""]
    return "\n".join(text)


def library(template, folder, cells):
    """The Library of drawn cells, {name: (shapes, width in database units, rows)}, written under folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds, lef = [], []
    for name, (shapes, width, rows) in cells.items():
        gds.append(str(write_gds(folder / f"{name}.gds", name, shapes)))
        path = folder / f"{name}.lef"
        path.write_text(lef_text(name, width, rows))
        lef.append(str(path))
    return Library(template, gds, lef)
