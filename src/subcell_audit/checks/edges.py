"""Rows and side edges of a cell, as the wells, implants and abutment checks read them."""
from dataclasses import dataclass

import klayout.db as db

from subcell_audit.checks import CheckError, um
from subcell_audit.checks.grid import boundary
from subcell_audit.library import AuditError

SIDES = ("left", "right")


@dataclass(frozen=True)
class Row:
    """Row index of a cell, counted from the bottom, with its extent in database units. Row 0 has
    orientation N, so that VGND is its bottom edge; the rows above it alternate, FS and N."""
    index: int
    bottom: int
    top: int

    @property
    def flipped(self):
        return self.index % 2 == 1

    def normal(self, y):
        """A height in the row as it would be in a row of orientation N, from its bottom edge."""
        return self.top - y if self.flipped else y - self.bottom

    def actual(self, height):
        """The cell's y of a height given in a row of orientation N."""
        return self.top - height if self.flipped else self.bottom + height


def frame(cell, template):
    """(boundary box, row height in database units, [Row])."""
    _, box = boundary(cell, template)[0]
    try:
        height = cell.dbu_of(template.row_height)
    except AuditError as error:
        raise CheckError(str(error)) from None
    count = box.height() // height
    if count < 1 or box.height() != count * height:
        raise CheckError(f"the boundary is {um(cell, box.height())} um high, no whole number of "
                         f"{template.row_height} um rows")
    return box, height, [Row(index, box.bottom + index * height, box.bottom + (index + 1) * height)
                         for index in range(count)]


def column(box, side):
    """The line of database units just inside a side edge, as (x0, x1)."""
    return (box.left, box.left + 1) if side == "left" else (box.right - 1, box.right)


def edge_x(box, side):
    return box.left if side == "left" else box.right


def cover(region, box, side, row):
    """The intervals (bottom, top) in database units, heights of a row of orientation N, that the region
    covers on the line just inside the side edge, within the row."""
    x0, x1 = column(box, side)
    pieces = region & db.Region(db.Box(x0, row.bottom, x1, row.top))
    intervals = sorted(tuple(sorted((row.normal(polygon.bbox().bottom), row.normal(polygon.bbox().top))))
                       for polygon in pieces.each_merged())
    return intervals


def gaps(intervals, low, high):
    """The parts of [low, high] that the sorted intervals leave uncovered."""
    found, at = [], low
    for bottom, top in intervals:
        if top <= at:
            continue
        if bottom > at:
            found.append((at, min(bottom, high)))
        at = max(at, top)
        if at >= high:
            break
    if at < high:
        found.append((at, high))
    return [(bottom, top) for bottom, top in found if top > bottom]


def show(cell, intervals):
    return ", ".join(f"{um(cell, bottom)} to {um(cell, top)}" for bottom, top in intervals) or "none"
