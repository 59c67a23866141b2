import klayout.db as db

from subcell_audit.checks import CheckError, Finding, um
from subcell_audit.checks.grid import boundary
from subcell_audit.library import AuditError

NAME = "rails"


def extent_at(region, x, y, reach):
    """The vertical extent (low, high) of the region's piece that covers (x, y) on both sides of y, or None."""
    probe = region & db.Region(db.Box(x, y - reach, x + 1, y + reach))
    for polygon in probe.each_merged():
        box = polygon.bbox()
        if box.bottom < y < box.top:
            return box.bottom, box.top
    return None


def samples(region, left, right):
    """The middle of every stretch between the region's distinct x edges within [left, right], holes included."""
    edges = {left, right}
    for polygon in region.each():
        points = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points += list(polygon.each_point_hole(hole))
        edges.update(point.x for point in points if left < point.x < right)
    edges = sorted(edges)
    return [(a + b) // 2 for a, b in zip(edges, edges[1:]) if b > a]


def line_cover(region, y, left, right):
    """The stretches of the row-edge line that the region covers on both sides of y, as boxes one unit high."""
    below = region & db.Region(db.Box(left, y - 1, right, y))
    above = (region & db.Region(db.Box(left, y, right, y + 1))).moved(0, -1)
    return below & above


def rail(cell, metal, region, y, left, right, width, name, inner=False):
    """Findings of one rail: missing, short, narrow or misplaced. region holds the rail's pieces alone."""
    found = []
    line = line_cover(region, y, left, right)
    covered = line.area()
    span = right - left
    place = f"{metal} rail at y = {um(cell, y)} um"
    if covered == 0:
        return [Finding(NAME, f"missing {metal} rail", cell.name, f"rails.{metal}", um(cell, left), um(cell, y),
                        f"no {metal} on the {name} line", f"{metal} across the cell, {um(cell, width)} um wide")]
    if covered < span:
        gaps = sorted((polygon.bbox() for polygon in (db.Region(db.Box(left, y - 1, right, y)) - line).each()),
                      key=lambda box: box.left)
        first, which = gaps[0], "first gap"
        kind = f"short {metal} rail"
        # At an inner row edge nothing abuts the rail's length, but a gap that reaches a side edge
        # meets the ends of the neighbours' li1 rails.
        if inner and metal == "li1":
            open_ends = [box for box in gaps if box.left == left or box.right == right]
            kind = "inner li1 rail open at a side edge" if open_ends else "short li1 rail at an inner row edge"
            if open_ends:
                first, which = open_ends[0], "gap at the side edge"
        found.append(Finding(NAME, kind, cell.name, f"rails.{metal}", um(cell, first.left), um(cell, y),
                             f"{place} covers {um(cell, covered)} um of the width, {which} from "
                             f"x = {um(cell, first.left)} to {um(cell, first.right)} um", f"{um(cell, span)} um"))
    reach = 3 * width
    narrowest, shifted = None, None
    for x in samples(region & db.Region(db.Box(left, y - reach, right, y + reach)), left, right):
        extent = extent_at(region, x, y, reach)
        if extent is None:
            continue
        low, high = extent
        if high - low < width:
            if narrowest is None or high - low < narrowest[0]:
                narrowest = (high - low, x)
        elif low > y - width // 2 or high < y + width - width // 2:
            centre = (low + high) // 2
            if shifted is None or abs(centre - y) > abs(shifted[0] - y):
                shifted = (centre, x)
    if narrowest:
        found.append(Finding(NAME, f"narrow {metal} rail", cell.name, f"rails.{metal}", um(cell, narrowest[1]),
                             um(cell, y), f"{um(cell, narrowest[0])} um wide", f"{um(cell, width)} um"))
    if shifted:
        found.append(Finding(NAME, f"misplaced {metal} rail", cell.name, f"rails.{metal}", um(cell, shifted[1]),
                             um(cell, shifted[0]), f"centred at y = {um(cell, shifted[0])} um",
                             f"centred on the row edge at y = {um(cell, y)} um"))
    return found


def rail_pieces(cell, template, y, left, right):
    """{metal: the pieces that make the rail on the row edge at y}. Every met1 piece that crosses the line
    is rail. An li1 piece that crosses it is rail where it is joined by an mcon to such a met1 piece, so that
    a strap of another net crossing the line is no rail; a cell with no met1 on the line takes every li1 piece."""
    crossing = {}
    for metal in ("li1", "met1"):
        drawn = cell.region(template.layers[metal].drawing)
        crossing[metal] = drawn.interacting(line_cover(drawn, y, left, right))
    met1, li1 = crossing["met1"], crossing["li1"]
    if not met1.is_empty():
        cuts = cell.region(template.layers["mcon"].drawing).interacting(met1)
        li1 = li1.interacting(cuts)
    return {"li1": li1, "met1": met1}


def run(cell, template):
    _, box = boundary(cell, template)[0]
    try:
        row = cell.dbu_of(template.row_height)
        widths = {metal: cell.dbu_of(width) for metal, width in template.rails.items()}
    except AuditError as error:
        raise CheckError(str(error)) from None
    rows = box.height() // row
    if rows < 1:
        raise CheckError(f"the boundary is {um(cell, box.height())} um high, less than a row")
    found = []
    for edge in range(rows + 1):
        y = box.bottom + edge * row
        name = "VGND" if edge % 2 == 0 else "VPWR"
        pieces = rail_pieces(cell, template, y, box.left, box.right)
        for metal, width in widths.items():
            found += rail(cell, metal, pieces[metal], y, box.left, box.right, width, name, 0 < edge < rows)
    return found
