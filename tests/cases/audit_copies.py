import re
import subprocess
from pathlib import Path

import klayout.db as db

HEADER = 'VERSION 5.7 ;\n  DIVIDERCHAR "/" ;\n  BUSBITCHARS "[]" ;\n'


# COPIES OF ONE CELL

def copy_gds(layout, name, path):
    """Writes one cell of a read layout, with its children, to path."""
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(layout.cell(name).cell_index())
    layout.write(str(path), options)
    return path


def macro_text(lef_path, name):
    text = Path(lef_path).read_text()
    match = re.search(rf"^MACRO {re.escape(name)}\n.*?^END {re.escape(name)}\n", text, re.M | re.S)
    if match is None:
        raise ValueError(f"{lef_path}: no MACRO {name}")
    return match.group(0)


def copy_lef(macro, path):
    Path(path).write_text(HEADER + macro + "END LIBRARY\n")
    return path


def kit_copy(layout, lef_path, name, folder, edit_gds=None, edit_lef=None):
    """GDS and LEF of one kit cell in folder, each changed by its edit where one is given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = copy_gds(layout, name, folder / f"{name}.gds")
    if edit_gds:
        copy = db.Layout()
        copy.read(str(gds))
        edit_gds(copy, copy.cell(name))
        copy_gds(copy, name, gds)
    macro = macro_text(lef_path, name)
    return gds, copy_lef(edit_lef(macro) if edit_lef else macro, folder / f"{name}.lef")


def replace(layout, cell, layer, region):
    index = layout.layer(*layer)
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


# PLANTED CASES
# Each edit draws one defect or one change into the copy; the tests say what the audit must find.

def narrow_met1_rail(layout, cell):
    """buf_1: the VGND met1 rail 0.47 um wide from x 0.3 to 0.9 um."""
    met1 = db.Region(cell.shapes(layout.layer(68, 20)))
    replace(layout, cell, (68, 20), met1 - db.Region(db.Box(300, 230, 900, 240)))


def li1_rail_slot(layout, cell):
    """buf_1: a slot inside the VGND li1 rail from x 0.96 to 1.15 um, which leaves 0.095 um of li1 below it."""
    li1 = db.Region(cell.shapes(layout.layer(67, 20)))
    replace(layout, cell, (67, 20), li1 - db.Region(db.Box(960, 10, 1150, 60)))


def no_pin_shapes(layout, cell):
    """buf_1: no shape on the pin purposes 67/16 and 68/16."""
    for layer in ((67, 16), (68, 16)):
        cell.shapes(layout.layer(*layer)).clear()


def x_partly_in_obs(macro):
    """buf_1: the upper rectangle of pin X moved from its PORT into OBS."""
    rect = "        RECT 1.025 1.560 1.295 2.465 ;\n"
    layer = "  OBS\n      LAYER li1 ;\n"
    if rect not in macro or layer not in macro:
        raise ValueError("buf_1 LEF is not as this case expects")
    return macro.replace(rect, "", 1).replace(layer, layer + rect, 1)


def poly_vertex_moved(layout, cell):
    """a2111oi_1: one vertex of the lowest, leftmost poly shape moved right by one database unit."""
    index = layout.layer(66, 20)
    shape = min(cell.shapes(index).each(), key=lambda item: (item.bbox().left, item.bbox().bottom))
    points = list(shape.polygon.each_point_hull())
    points[0] = db.Point(points[0].x + 1, points[0].y)
    shape.polygon = db.Polygon(points)


def s0_li1_cut(layout, cell):
    """mux4_2: the li1 of S0 cut from y 1.29 to 1.43 um, between its label at y 1.19 um and the mcon to the
    met1 pin."""
    li1 = db.Region(cell.shapes(layout.layer(67, 20)))
    li1.merge()
    piece = li1.interacting(db.Region(db.Box(229, 1189, 231, 1191)))
    if piece.bbox() != db.Box(145, 975, 325, 1745):
        raise ValueError(f"mux4_2 S0 li1 is {piece.bbox()}, not as this case expects")
    replace(layout, cell, (67, 20), li1 - (piece & db.Region(db.Box(145, 1290, 325, 1430))))


def labels_into_child(layout, cell):
    """Every label and pin shape of li1 and met1 moved into a child cell placed at the origin."""
    child = layout.create_cell(f"{cell.name}_labels")
    for layer in ((67, 5), (68, 5), (67, 16), (68, 16)):
        index = layout.find_layer(*layer)
        if index is None:
            continue
        child.shapes(index).insert(cell.shapes(index))
        cell.shapes(index).clear()
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))


def patched_lef(lef_path, patch, folder):
    """A copy of a LEF with a patch applied, as the faults of signoff/subcell.toml apply theirs."""
    folder = Path(folder)
    target = folder / "lef" / Path(lef_path).name
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(Path(lef_path).read_text())
    subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(patch)], check=True, capture_output=True)
    return target


# CASES OF THE NET RULES

def bridge_a_to_y(layout, cell):
    """hd inv_1: a met1 bridge on two mcons from A's li1 (x 0.32 to 0.65 um) to Y's li1 (x 0.72 to 1.05 um)."""
    li1 = db.Region(cell.shapes(layout.layer(67, 20)))
    for mcon in (db.Box(400, 1110, 570, 1280), db.Box(830, 1110, 1000, 1280)):
        if not (db.Region(mcon) - li1).is_empty():
            raise ValueError("inv_1 li1 is not as this case expects")
        cell.shapes(layout.layer(67, 44)).insert(mcon)
    cell.shapes(layout.layer(68, 20)).insert(db.Box(340, 1080, 1060, 1310))


def bridge_in_obs(macro):
    """hd inv_1: the met1 bridge of bridge_a_to_y listed as OBS."""
    obstruction = "  OBS\n      LAYER li1 ;\n"
    if obstruction not in macro or "LAYER met1 ;\n        RECT 0.340" in macro:
        raise ValueError("inv_1 LEF is not as this case expects")
    return macro.replace(obstruction, "  OBS\n      LAYER met1 ;\n        RECT 0.340 1.080 1.060 1.310 ;\n"
                                      "      LAYER li1 ;\n")


def set_b_li1_cut(layout, cell):
    """hs dfstp_1: SET_B's li1 cut between the licon to its gate poly (x 5.16 to 5.33 um) and the mcon to the
    met1 pin (x 5.435 um), so that the gate's piece keeps no label and no licon on diffusion."""
    li1 = db.Region(cell.shapes(layout.layer(67, 20)))
    li1.merge()
    piece = li1.interacting(db.Region(db.Box(5200, 1950, 5210, 1960)))
    if piece.bbox() != db.Box(5080, 1820, 5635, 2150):
        raise ValueError(f"dfstp_1 SET_B li1 is {piece.bbox()}, not as this case expects")
    replace(layout, cell, (67, 20), li1 - db.Region(db.Box(5340, 1820, 5425, 2150)))


def upper_metals_deleted(layout, cell):
    """hd probec_p_8: via2, met3, via3, met4, via4 and met5 deleted; labels and pin shapes stay."""
    for layer in ((69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)):
        index = layout.find_layer(*layer)
        if index is None or cell.shapes(index).is_empty():
            raise ValueError(f"probec_p_8 has no {layer[0]}/{layer[1]}")
        cell.shapes(index).clear()


INNER_RAIL = db.Box(0, 2635, 1890, 2805)


def inner_rail_cut_at_left(layout, cell):
    """hd lpflow_lsbuf_lh_isowell_4: the inner li1 rail at y 2.72 um cut from x 0 to 0.1 um."""
    li1 = inner_rail_li1(layout, cell)
    replace(layout, cell, (67, 20), li1 - db.Region(db.Box(0, 2635, 100, 2805)))


def inner_rail_left_short(layout, cell):
    """hd lpflow_lsbuf_lh_isowell_4: the inner li1 rail left 0.4 um long, from x 1.49 to 1.89 um."""
    li1 = inner_rail_li1(layout, cell)
    cut = db.Region(db.Box(0, 2635, 1490, 2805)) + db.Region(db.Box(4890, 2635, 7360, 2805))
    replace(layout, cell, (67, 20), li1 - cut)


def inner_rail_li1(layout, cell):
    li1 = db.Region(cell.shapes(layout.layer(67, 20)))
    li1.merge()
    if not li1.interacting(db.Region(db.Box(50, 2700, 60, 2710))).bbox() == INNER_RAIL:
        raise ValueError("lsbuf_lh_isowell_4 inner li1 rail is not as this case expects")
    return li1


def a1_as_output(macro):
    """hd a31oi_2: pin A1, whose LEF rectangle at x 2.905 um sits on an li1 island joined through licon and
    poly, declared an output."""
    block = re.search(r"  PIN A1\n.*?  END A1\n", macro, re.S)
    if block is None or "DIRECTION INPUT ;" not in block.group(0):
        raise ValueError("a31oi_2 LEF is not as this case expects")
    return macro.replace(block.group(0), block.group(0).replace("DIRECTION INPUT ;", "DIRECTION OUTPUT ;"))


def psdm_from_the_nsdm_top(layout, cell):
    """hd inv_1: psdm at both side edges carried down from 1.355 um to the top of nsdm at 1.015 um, the
    lowest bottom that the hd template's logic profile allows."""
    psdm = db.Region(cell.shapes(layout.layer(94, 20)))
    psdm.merge()
    width = cell.bbox_per_layer(layout.layer(81, 4)).width()
    for left in (0, width - 10):
        if psdm.interacting(db.Region(db.Box(left, 1355, left + 10, 1365))).is_empty():
            raise ValueError("inv_1 psdm is not as this case expects")
        psdm.insert(db.Box(left, 1015, left + 10, 1365))
    psdm.merge()
    replace(layout, cell, (94, 20), psdm)
