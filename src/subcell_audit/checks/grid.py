import klayout.db as db

from subcell_audit.checks import CheckError, Finding, um
from subcell_audit.library import AuditError

NAME = "grid"


def boundary(cell, template):
    """The cell's boundary: one box on the first of the template's boundary layers that the cell carries,
    then every other such layer that it carries, for comparison. A cell with none cannot be checked."""
    boxes = []
    for layer in template.boundary:
        region = cell.region(layer)
        if region.is_empty():
            continue
        if region.count() != 1 or not region.is_box():
            raise CheckError(f"the boundary on {layer[0]}/{layer[1]} is no single box")
        boxes.append((layer, region.bbox()))
    if not boxes:
        raise CheckError("no boundary on " + " or ".join(f"{layer[0]}/{layer[1]}" for layer in template.boundary))
    return boxes


def span(cell, box):
    return f"({um(cell, box.left)}, {um(cell, box.bottom)}) to ({um(cell, box.right)}, {um(cell, box.top)}) um"


def off_grid(cell, step):
    """Indexes of the layers with a vertex off the grid, by klayout.db's grid check on the shapes as drawn,
    unmerged, so that no vertex hidden under another shape is lost."""
    top = cell.layout.cell(cell.index)
    found = []
    for layer_index in cell.layout.layer_indexes():
        region = db.Region(top.begin_shapes_rec(layer_index))
        region.merged_semantics = False
        if not region.grid_check(step, step).is_empty():
            found.append(layer_index)
    return found


def vertices(cell, layer_indexes):
    """Every vertex of every shape of the flattened cell on the layers given; labels aside."""
    layout = cell.layout
    top = layout.cell(cell.index)
    for layer_index in layer_indexes:
        shapes = top.begin_shapes_rec(layer_index)
        while not shapes.at_end():
            shape = shapes.shape()
            if not shape.is_text():
                polygon = shape.polygon
                if polygon is not None:
                    polygon = polygon.transformed(shapes.trans())
                    info = layout.get_info(layer_index)
                    for point in polygon.each_point_hull():
                        yield point, (info.layer, info.datatype)
                    for hole in range(polygon.holes()):
                        for point in polygon.each_point_hole(hole):
                            yield point, (info.layer, info.datatype)
            shapes.next()


def run(cell, template):
    try:
        step = cell.dbu_of(template.grid)
        site = cell.dbu_of(template.site_width)
        row = cell.dbu_of(template.row_height)
    except AuditError as error:
        raise CheckError(str(error)) from None
    found = []

    # VERTICES
    # A mask layer and a marker layer are separate findings, so that a marker never hides a mask defect.
    off = {True: [], False: []}
    for point, layer in vertices(cell, off_grid(cell, step)):
        if point.x % step or point.y % step:
            off[layer in template.mask_layers].append((point.x, point.y, layer))
    for mask, kind in ((True, "mask"), (False, "marker")):
        if off[mask]:
            x, y, _ = min(off[mask])
            layers = sorted({layer for _, _, layer in off[mask]})
            found.append(Finding(NAME, f"vertex off the manufacturing grid on a {kind} layer", cell.name,
                                 "grid.manufacturing_um", um(cell, x), um(cell, y),
                                 f"{len(off[mask])} vertices off it on "
                                 + ", ".join(f"{number}/{datatype}" for number, datatype in layers),
                                 f"a multiple of {template.grid} um"))

    # BOUNDARY
    boxes = boundary(cell, template)
    layer, box = boxes[0]
    for other, other_box in boxes[1:]:
        if other_box != box:
            found.append(Finding(NAME, "boundary layers disagree", cell.name, "boundary.layers",
                                 um(cell, other_box.left), um(cell, other_box.bottom),
                                 f"{other[0]}/{other[1]} is {span(cell, other_box)}",
                                 f"{span(cell, box)} as on {layer[0]}/{layer[1]}"))
    if box.left != 0 or box.bottom != 0:
        found.append(Finding(NAME, "origin is not (0, 0)", cell.name, "boundary.layers", um(cell, box.left),
                             um(cell, box.bottom), f"lower left at ({um(cell, box.left)}, {um(cell, box.bottom)}) um",
                             "(0, 0)"))
    if box.width() % site:
        found.append(Finding(NAME, "width is no whole number of sites", cell.name, "site.width_um",
                             um(cell, box.right), um(cell, box.bottom), f"{um(cell, box.width())} um",
                             f"a multiple of {template.site_width} um"))
    if box.height() % row:
        found.append(Finding(NAME, "height is no whole number of rows", cell.name, "site.height_um",
                             um(cell, box.left), um(cell, box.top), f"{um(cell, box.height())} um",
                             f"a multiple of {template.row_height} um"))

    # LEF SIZE AND ORIGIN
    macro = cell.macro
    try:
        width, height = (cell.dbu_of(value) for value in macro.size)
    except AuditError as error:
        raise CheckError(f"LEF SIZE: {error}") from None
    if (width, height) != (box.width(), box.height()):
        found.append(Finding(NAME, "LEF SIZE differs from the boundary", cell.name, "boundary.layers",
                             um(cell, box.right), um(cell, box.top),
                             f"SIZE {macro.size[0]} BY {macro.size[1]}",
                             f"{um(cell, box.width())} BY {um(cell, box.height())} as the boundary"))
    if macro.origin is not None and any(value != 0 for value in macro.origin):
        found.append(Finding(NAME, "LEF ORIGIN is not (0, 0)", cell.name, "boundary.layers", 0.0, 0.0,
                             f"ORIGIN {macro.origin[0]} {macro.origin[1]}", "ORIGIN 0 0"))
    return found


