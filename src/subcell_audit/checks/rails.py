import klayout.db as db

from subcell_audit.checks import CheckError, Finding, um
from subcell_audit.checks.grid import boundary
from subcell_audit.library import AuditError

NAME = "rails"


def extent_at(region, x, y, reach):
    """The vertical extent (low, high) of the region's piece that holds (x, y), within y +- reach, or None."""
    probe = region & db.Region(db.Box(x, y - reach, x + 1, y + reach))
    for polygon in probe.each_merged():
        box = polygon.bbox()
        if box.bottom <= y <= box.top:
            return box.bottom, box.top
    return None


def samples(region, left, right):
    """The middle of every stretch between the region's distinct x edges within [left, right]."""
    edges = {left, right}
    for polygon in region.each():
        for point in polygon.each_point_hull():
            if left < point.x < right:
                edges.add(point.x)
    edges = sorted(edges)
    return [(a + b) // 2 for a, b in zip(edges, edges[1:]) if b > a]


def rail(cell, metal, region, y, left, right, width, name):
    """Findings of one rail: missing, short, narrow or misplaced."""
    found = []
    line = region & db.Region(db.Box(left, y - 1, right, y + 1))
    covered = line.area() // 2
    span = right - left
    place = f"{metal} rail at y = {um(cell, y)} um"
    if covered == 0:
        return [Finding(NAME, f"missing {metal} rail", cell.name, f"rails.{metal}", um(cell, left), um(cell, y),
                        f"no {metal} on the {name} line", f"{metal} across the cell, {um(cell, width)} um wide")]
    if covered < span:
        gaps = db.Region(db.Box(left, y - 1, right, y + 1)) - line
        first = gaps.bbox()
        found.append(Finding(NAME, f"short {metal} rail", cell.name, f"rails.{metal}", um(cell, first.left),
                             um(cell, y), f"{place} covers {um(cell, covered)} um of the width",
                             f"{um(cell, span)} um"))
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
    for metal, width in widths.items():
        region = cell.region(template.layers[metal].drawing)
        for edge in range(rows + 1):
            y = box.bottom + edge * row
            name = "VGND" if edge % 2 == 0 else "VPWR"
            found += rail(cell, metal, region, y, box.left, box.right, width, name)
    return found
