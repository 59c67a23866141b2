"""Abutment of two cells checked directly: both whole cells side by side, with no edge profile and no clip.

A second method beside checks/abutment.py for review item DR-5, written apart from it. Each checked layer of
the two cells is merged and checked with klayout.db's space and width checks, and a violation is new where it
is no violation of either cell alone. Cells of one row only: a cell of two rows would need a partner in each
row and the profile method's rows to match it, which this check leaves aside.
"""
from dataclasses import dataclass, field

import klayout.db as db

FLIPS = ("N", "FN")


@dataclass
class Placed:
    """One cell in one flip, its boundary moved to x = 0 and y = 0, with each checked layer's shapes flattened
    and merged."""
    name: str
    flip: str
    width: int
    height: int
    rules: dict                                    # checked layer -> (space, width) in database units
    layers: dict = field(default_factory=dict)     # checked layer -> Region
    alone: dict = field(default_factory=dict)      # (checked layer, kind) -> [EdgePair], as first asked for

    def own(self, name, kind):
        """The violations of the cell alone."""
        if (name, kind) not in self.alone:
            space, width = self.rules[name]
            pairs = self.layers[name].space_check(space) if kind == "space" else self.layers[name].width_check(width)
            self.alone[(name, kind)] = list(pairs.each())
        return self.alone[(name, kind)]


def boundary_box(cell, template):
    for layer in template.boundary:
        region = cell.region(layer)
        if not region.is_empty():
            return region.bbox()
    raise ValueError(f"{cell.name}: no shape on the boundary layers")


def place(cell, template, flip):
    box = boundary_box(cell, template)
    trans = db.Trans(-box.left, -box.bottom)
    if flip == "FN":
        trans = db.Trans(box.width(), 0) * db.Trans(db.Trans.M90) * trans
    rules = {name: (cell.dbu_of(rule.space), cell.dbu_of(rule.width)) for name, rule in template.abutment.items()}
    placed = Placed(cell.name, flip, box.width(), box.height(), rules)
    for name, rule in template.abutment.items():
        region = db.Region()
        for layer in rule.layers:
            region += cell.region(template.layers[layer].drawing)
        region.merge()
        placed.layers[name] = region.transformed(trans)
    return placed


# NEW VIOLATIONS

def inside(edge, host):
    return host.contains(edge.p1) and host.contains(edge.p2)


def old(pair, own):
    """Whether both edges of a violation lie on the two edges of one violation of a cell alone: that violation,
    cut shorter where the other cell covers the rest of it."""
    for item in own:
        if inside(pair.first, item.first) and inside(pair.second, item.second):
            return True
        if inside(pair.first, item.second) and inside(pair.second, item.first):
            return True
    return False


def check(first, second):
    """{(checked layer, kind): least distance} of the new violations where the right edge of first meets the
    left edge of second, each as placed; kind is space or width."""
    offset = db.Vector(first.width, 0)
    found = {}
    for name, (space, width) in first.rules.items():
        if first.layers[name].is_empty() or second.layers[name].is_empty():
            continue
        joined = first.layers[name] + second.layers[name].moved(offset)
        joined.merge()
        for kind, pairs in (("space", joined.space_check(space)), ("width", joined.width_check(width))):
            if pairs.is_empty():
                continue
            own = first.own(name, kind) + [item.moved(offset) for item in second.own(name, kind)]
            for pair in pairs.each():
                if not old(pair, own):
                    found[(name, kind)] = min(found.get((name, kind), pair.distance()), pair.distance())
    return found


class Direct:
    """The cells of one library, each read and placed once in each flip as first asked for."""

    def __init__(self, library):
        self.library = library
        self.placed = {}

    def cell(self, name, flip="N"):
        if (name, flip) not in self.placed:
            self.placed[(name, flip)] = place(self.library.cell(name), self.library.template, flip)
        return self.placed[(name, flip)]

    def check(self, first, second, first_flip, second_flip):
        return check(self.cell(first, first_flip), self.cell(second, second_flip))
