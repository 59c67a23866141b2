import re
from pathlib import Path

import klayout.db as db

HS = "sky130_fd_sc_hs"
HEADER = 'VERSION 5.7 ;\n  DIVIDERCHAR "/" ;\n  BUSBITCHARS "[]" ;\n'

# A NEW USER'S LIBRARY
# Six cells of the kit's hs library, copied from the sky130hs platform's GDS and merged LEF into one GDS and
# one LEF, under a template copied from templates/sky130_fd_sc_hs.toml.
SIX = tuple(f"{HS}__{name}" for name in ("inv_1", "buf_1", "nand2_1", "nor2_1", "conb_1", "tapvpwrvgnd_1"))


def hs_library(flow_home, folder, edit_gds=None):
    """(GDS, LEF) of the six cells in folder; edit_gds changes the read copy before it is written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    platform = Path(flow_home) / "platforms" / "sky130hs"
    layout = db.Layout()
    layout.read(str(platform / "gds" / f"{HS}.gds"))
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    for name in SIX:
        options.add_cell(layout.cell(name).cell_index())
    if edit_gds:
        edit_gds(layout)
    gds = folder / "mylib.gds"
    layout.write(str(gds), options)
    text = (platform / "lef" / f"{HS}_merged.lef").read_text()
    macros = []
    for name in SIX:
        match = re.search(rf"^MACRO {name}\n.*?^END {name}\n", text, re.M | re.S)
        if match is None:
            raise ValueError(f"the merged LEF has no MACRO {name}")
        macros.append(match.group(0))
    lef = folder / "mylib.lef"
    lef.write_text(HEADER + "".join(macros) + "END LIBRARY\n")
    return gds, lef


def without_boundary(layout):
    """Every shape of 81/4 and 236/0, the hs template's boundary layers, taken out of the copy."""
    for layer in ((81, 4), (236, 0)):
        index = layout.find_layer(*layer)
        if index is None:
            raise ValueError(f"the hs GDS has no {layer[0]}/{layer[1]}")
        layout.clear_layer(index)


# TEMPLATE EDITS
# Each takes a template's text and gives the changed text; a change that does not apply fails in
# support.changed_template.

def library_name(value):
    """The key library set to a TOML value, given as it is written in the file."""
    return lambda text: re.sub(r"^library = .*$", f"library = {value}", text, count=1, flags=re.M)


def layer_drawing(name, layer):
    """The drawing layer of [layers.NAME] set to layer."""
    return lambda text: re.sub(rf"(^\[layers\.{name}\]\ndrawing = )\"[^\"]*\"", rf'\g<1>"{layer}"', text,
                               count=1, flags=re.M)


def layer_lef(name, lef):
    """The LEF layer name of one metal of [layers]."""
    return lambda text: re.sub(rf'(\[layers\.{name}\]\n(?:.*\n)*?lef = )"[^"]*"', rf'\g<1>"{lef}"', text, count=1)


def boundary_layers(layers):
    return lambda text: re.sub(r"^(\[boundary\]\nlayers = )\[[^\]]*\]",
                               lambda match: match.group(1) + "[" + ", ".join(f'"{layer}"' for layer in layers)
                               + "]", text, count=1, flags=re.M)


def figure(table, key, value, occurrence=0):
    """KEY of [TABLE] set to a TOML value; occurrence counts the tables of that header from 0, as for
    [[implants.profile]], given as the table "[implants.profile]"."""
    def change(text):
        start = -1
        for _ in range(occurrence + 1):
            start = text.index(f"[{table}]\n", start + 1)
        end = text.find("\n[", start + 1)
        end = len(text) if end < 0 else end
        body = re.sub(rf"^{key} = .*$", f"{key} = {value}", text[start:end], count=1, flags=re.M)
        return text[:start] + body + text[end:]
    return change


def tap_cells(names):
    return lambda text: re.sub(r"^cells = \[[^\]]*\]", "cells = [" + ", ".join(f'"{name}"' for name in names) + "]",
                               text, count=1, flags=re.M)


def both(*changes):
    def change(text):
        for one in changes:
            text = one(text)
        return text
    return change


# LEF TEXT

def macro(name, width_um, row_um=3.33):
    """A LEF of one macro with its SIZE and no pin."""
    return (HEADER + f"MACRO {name}\n  CLASS CORE ;\n  ORIGIN 0.000 0.000 ;\n  SIZE {width_um:.3f} BY {row_um:.3f} ;\n"
            f"  SYMMETRY X Y ;\n  SITE unit ;\nEND {name}\nEND LIBRARY\n")


def size_off_the_unit(text):
    """A LEF whose SIZE width lies half a database unit of 0.001 um past its own."""
    changed, count = re.subn(r"^(\s*SIZE )([\d.]+)( BY [\d.]+ ;)$",
                             lambda match: f"{match.group(1)}{float(match.group(2)) + 0.0005:.4f}{match.group(3)}",
                             text, count=1, flags=re.M)
    if count != 1:
        raise ValueError("the LEF has no SIZE line")
    return changed


# A CELL THAT DRAWS EVERY LAYER A LIBRARY NEEDS
# Boxes on each layer that the library must draw, added to a cell of a written GDS, for a case whose cells
# are drawn for one check alone.

REQUIRED = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
            "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "nsdm": (93, 44), "psdm": (94, 20)}


def draw_required_layers(path, name, box=(400, 1500, 560, 1660)):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    for layer in REQUIRED.values():
        cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path
