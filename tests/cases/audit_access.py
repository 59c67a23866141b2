from pathlib import Path

import klayout.db as db

from subcell_audit.library import Library

SITE = 480
ROW = 3330


# A CELL FOR THE ACCESS CHECK
# The check reads the LEF alone; the GDS holds the boundary so that the library finds the cell.

def rect(box):
    return "RECT " + " ".join(f"{value / 1000:.3f}" for value in box) + " ;"


def port(layers):
    """PORT lines of {LEF layer: [box in database units]}."""
    lines = ["    PORT"]
    for layer, boxes in layers.items():
        lines.append(f"      LAYER {layer} ;")
        lines += [f"        {rect(box)}" for box in boxes]
    return lines + ["    END"]


def lef_text(name, width, pins, obstructions=None):
    """pins: {pin: {LEF layer: [box]}}, signal inputs; the rails are VGND and VPWR on met1 and li1."""
    text = ["VERSION 5.7 ;", "  BUSBITCHARS \"[]\" ;", "  DIVIDERCHAR \"/\" ;", f"MACRO {name}", "  CLASS CORE ;",
            f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;", f"  SIZE {width / 1000:.3f} BY {ROW / 1000:.3f} ;",
            "  SYMMETRY X Y ;", "  SITE unit ;"]
    for pin, layers in pins.items():
        text += [f"  PIN {pin}", "    DIRECTION INPUT ;", "    USE SIGNAL ;"] + port(layers) + [f"  END {pin}"]
    for pin, use, y in (("VGND", "GROUND", 0), ("VPWR", "POWER", ROW)):
        rails = {"met1": [(0, y - 240, width, y + 240)], "li1": [(0, y - 85, width, y + 85)]}
        text += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {use} ;"] + port(rails) + [f"  END {pin}"]
    if obstructions:
        text.append("  OBS")
        for layer, boxes in obstructions.items():
            text.append(f"    LAYER {layer} ;")
            text += [f"      {rect(box)}" for box in boxes]
        text.append("  END")
    text += [f"END {name}", "END LIBRARY", ""]
    return "\n".join(text)


def write_gds(path, name, width):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer in ((235, 4), (81, 4)):
        cell.shapes(layout.layer(*layer)).insert(db.Box(0, 0, width, ROW))
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


def library(template, folder, pins, obstructions=None, width=2 * SITE, name="t"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = write_gds(folder / f"{name}.gds", name, width)
    lef = folder / f"{name}.lef"
    lef.write_text(lef_text(name, width, pins, obstructions))
    return Library(template, [str(gds)], [str(lef)])


def mcon_box(x, y, half=85):
    """The li1 that an mcon centred on (x, y) needs, with the kit's enclosure of 0."""
    return (x - half, y - half, x + half, y + half)
