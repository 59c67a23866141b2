from itertools import combinations

import klayout.db as db

from subcell_audit.checks import Finding, Unmeasured, um
from subcell_audit.nets import DIFFUSION_CONTACT, GATE, SHORT, Nets, drawn_layers, marker
from subcell_audit.template import METALS

NAME = "lefgds"
SUPPLY_USES = ("POWER", "GROUND")
OVER_NO_METAL = "LEF pin shape over no drawn metal"
OVER_UNLABELLED = "LEF pin shape over metal of an unlabelled net"


# LABELS AND PINS

def labels(cell, template, own):
    """{pin name: [(metal, x, y)]} of the labels on the metals' label layers."""
    found = {}
    for metal in METALS:
        for text, x, y in cell.texts(template.layers[metal].label, own=own):
            found.setdefault(text, []).append((metal, x, y))
    return found


def header_pin(cell, name):
    return next((pin for pin in cell.macro.pins if pin.name == name), None)


def is_input(cell, name):
    pin = header_pin(cell, name)
    return pin is not None and pin.direction == "INPUT"


def supply_use(cell, names):
    """The USE that every pin of names shares, where it is POWER or GROUND, else None."""
    uses = {getattr(header_pin(cell, name), "use", None) for name in names}
    return uses.pop() if len(uses) == 1 and uses <= set(SUPPLY_USES) else None


def area_um2(cell, region):
    return round(region.area() * cell.dbu * cell.dbu, 4)


def share(part, whole):
    return 100 * part.area() / whole.area() if whole.area() else 100.0


def at(cell, region):
    """The lowest of the leftmost vertices of the region's leftmost piece, which lies on the region."""
    piece = min(region.each_merged(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    point = min(piece.each_point_hull(), key=lambda vertex: (vertex.x, vertex.y))
    return um(cell, point.x), um(cell, point.y)


def in_words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# CONNECTIVITY

class Connectivity:
    """The nets of one cell through metal alone and through poly too, and the labelled names on each net."""

    def __init__(self, cell, drawn, named):
        self.cell = cell
        self.drawn = drawn
        self.named = named
        self.metal = Nets(cell.name, cell.dbu, drawn)
        self.poly = Nets(cell.name, cell.dbu, drawn, drawn["poly"])
        self.owners = self._owners(self.metal)
        self.poly_owners = self._owners(self.poly)

    def _owners(self, nets):
        """{net index: set of the names labelled on it}."""
        owners = {}
        for name, pin_labels in self.named.items():
            for label in pin_labels:
                for index in nets.at(label):
                    owners.setdefault(index, set()).add(name)
        return owners

    def without_short_poly(self):
        """Nets through poly with every poly piece under poly.short left out, and their labelled names."""
        poly = self.drawn["poly"] - self.drawn["poly"].interacting(self.drawn[SHORT])
        nets = Nets(self.cell.name, self.cell.dbu, self.drawn, poly)
        return self._owners(nets)


def pin_join(cell, names, where, measured):
    kind = "two supply pins of one use on one net" if supply_use(cell, names) else "two pins on one net"
    return Finding(NAME, kind, cell.name, "layers", *where, measured, "one pin on each net")


def lef_on_other_pins(cell, connectivity, name, metal, shapes):
    """Joins of pin name to other labelled pins through its LEF shapes on metal, the names joined, and the
    part of shapes that lies on no other pin's net."""
    found, joined = [], set()
    for index in connectivity.metal.overlapping(metal, shapes):
        others = sorted(connectivity.owners.get(index, set()) - {name})
        if not others:
            continue
        on_other = shapes & connectivity.metal.shapes(index, metal)
        found.append(pin_join(cell, [name] + others, at(cell, on_other),
                              f"LEF shape of pin {name} on {metal} lies on the net of {in_words(others)}"))
        joined.update(others)
        shapes = shapes - on_other
    return found, joined, shapes


def off_net(cell, connectivity, name, metal, off, on_net):
    """Findings of off, the part of pin name's LEF shapes on metal that no labelled net holds, split into the
    part over no drawn metal of that layer and the part over the metal of an unlabelled net. on_net ends each
    measured text."""
    bare = off - connectivity.drawn[metal]
    found = []
    for kind, part, over in ((OVER_NO_METAL, bare, f"no drawn {metal}"),
                             (OVER_UNLABELLED, off - bare, f"{metal} of an unlabelled net")):
        if not part.is_empty():
            found.append(Finding(NAME, kind, cell.name, "layers", *at(cell, part),
                                 f"{area_um2(cell, part)} um2 of pin {name}'s LEF {metal} over {over}, {on_net}",
                                 "every LEF pin shape on its net's metal"))
    return found


# PINS JOINED TO EACH OTHER

def joined_pins(cell, connectivity):
    """Two labelled names on one net through metal, and two joined only through poly."""
    found = []
    for index, names in sorted(connectivity.owners.items()):
        if len(names) < 2:
            continue
        names = sorted(names)
        metal, x, y = next(label for label in connectivity.named[names[1]] if index in connectivity.metal.at(label))
        layers = [layer for layer in connectivity.metal.layers
                  if not connectivity.metal.shapes(index, layer).is_empty()]
        found.append(pin_join(cell, names, (um(cell, x), um(cell, y)),
                              f"labels {in_words(names)} on one net through {in_words(layers)}"))

    by_metal = {name: {index for index, names in connectivity.owners.items() if name in names}
                for name in connectivity.named}
    short_free = None
    for index, names in sorted(connectivity.poly_owners.items()):
        pairs = [pair for pair in combinations(sorted(names), 2) if not by_metal[pair[0]] & by_metal[pair[1]]]
        if not pairs:
            continue
        if short_free is None:
            short_free = (connectivity.without_short_poly() if not connectivity.drawn[SHORT].is_empty()
                          else connectivity.poly_owners)
        still = [pair for pair in pairs if any(set(pair) <= names for names in short_free.values())]
        joined = sorted({name for pair in pairs for name in pair})
        poly = connectivity.poly.shapes(index, "poly")
        kind = "two pins joined through poly" if still else "two pins joined through poly.short"
        found.append(Finding(NAME, kind, cell.name, "layers", *at(cell, poly),
                             f"labels {in_words(joined)} on one net through licon and poly",
                             "one pin on each net, or a join through poly under poly.short"))
    return found


# GATES

def isolated_gates(cell, connectivity):
    """A gate whose net, through poly, licon, li1 and the metals, holds no label and no licon on diff or tap."""
    nets = connectivity.poly
    gates = {}
    for gate in connectivity.drawn[GATE].each():
        gates.setdefault(nets.of_piece("poly", gate), db.Region()).insert(gate)
    found = []
    for index, region in sorted(gates.items(), key=lambda item: (item[1].bbox().left, item[1].bbox().bottom)):
        if index in connectivity.poly_owners or not nets.shapes(index, DIFFUSION_CONTACT).is_empty():
            continue
        count = region.count()
        found.append(Finding(NAME, "isolated gate", cell.name, "layers", *at(cell, region),
                             f"{count} gate{'s' if count > 1 else ''} on a net with no label and no licon on diff "
                             "or tap", "every gate driven from a label, a source, a drain or a tie"))
    return found


# ONE PIN AGAINST ITS NET

def check_pin(cell, template, connectivity, name, starts, pin_shapes):
    """Findings of one LEF pin on metal whose labels are starts; pin_shapes holds {metal: Region} of the
    pin-purpose shapes to be covered (the cell's own, or its children's where the pin is labelled only there)."""
    found = []
    metal_nets, poly_nets = connectivity.metal, connectivity.poly
    lef = {metal: cell.pins[name].shapes.get(template.layers[metal].lef, db.Region()) for metal in METALS}
    own_nets = sorted({index for label in starts for index in metal_nets.at(label)})
    net = metal_nets.union(own_nets)
    input_pin = is_input(cell, name)

    # LEF SHAPES OFF THE NET
    # A shape on another labelled net joins two pins. What is left is joined through poly, or lies over no
    # drawn metal or over an unlabelled net's metal.
    joined = None
    for metal in METALS:
        off = lef[metal] - net[metal]
        if off.is_empty():
            continue
        before = off.area()
        joins, others, off = lef_on_other_pins(cell, connectivity, name, metal, off)
        found += joins
        if off.is_empty():
            continue
        elsewhere = (f", {round((before - off.area()) * cell.dbu * cell.dbu, 4)} um2 on the net of "
                     f"{in_words(sorted(others))}" if others else "")
        if joined is None:
            joined = poly_nets.union({index for label in starts for index in poly_nets.at(label)})
        still_off = off - joined[metal]
        if still_off.is_empty():
            kind = "LEF pin shape joined to its net through poly" + ("" if input_pin else " on an output")
            found.append(Finding(NAME, kind, cell.name, "layers", *at(cell, off),
                                 f"{area_um2(cell, off)} um2 of pin {name} on {metal} joined to the labelled net "
                                 "through licon and poly", "every LEF pin shape on its net"))
        else:
            found += off_net(cell, connectivity, name, metal, still_off,
                             f"{share(lef[metal] & net[metal], lef[metal]):.2f} % of its LEF {metal} on the pin's "
                             f"net{elsewhere}")

    # PIN METAL UNDER OBS
    # A piece of metal that is partly PIN and partly OBS is an error. A second piece of the net, joined to
    # the pin through another layer and listed as OBS, is the LEF writer's choice (a note).
    for metal in METALS:
        obstruction = cell.obstructions.get(template.layers[metal].lef, db.Region())
        if lef[metal].is_empty() or obstruction.is_empty():
            continue
        pieces = net[metal].interacting(lef[metal])
        for label in starts:
            if label[0] == metal:
                pieces += net[metal].interacting(marker(*label[1:]))
        hidden = pieces & obstruction
        if not hidden.is_empty():
            found.append(Finding(NAME, "pin metal under OBS", cell.name, "layers", *at(cell, hidden),
                                 f"{area_um2(cell, hidden)} um2 of pin {name}'s {metal} under a LEF OBS",
                                 f"the pin's {metal} in its PORT, not in OBS"))
        elsewhere = (net[metal] - pieces) & obstruction
        if not elsewhere.is_empty():
            found.append(Finding(NAME, "second piece of the pin's net in OBS", cell.name, "layers",
                                 *at(cell, elsewhere), f"{area_um2(cell, elsewhere)} um2 of {metal} joined to pin "
                                 f"{name} through another layer, listed as OBS", f"the pin's {metal} in its PORT"))

    # COVERAGE SEEN FROM ABOVE
    # Each labelled piece is looked up on its own net, so that a cut piece is never joined back to the pin
    # through the pin's other labels. A piece whose net also holds another pin is left to the join finding.
    shapes = {metal: pin_shapes[metal] & net[metal] for metal in METALS}
    for metal, x, y in starts:
        shapes[metal] += pin_shapes[metal].interacting(marker(x, y))
    total = sum(shapes[metal].area() for metal in METALS)
    if total == 0:
        layers = [metal for metal in METALS if not net[metal].is_empty()] or list(METALS)
        pin_layers = " or ".join(f"{template.layers[metal].pin[0]}/{template.layers[metal].pin[1]}"
                                 for metal in layers)
        return found, [Unmeasured(NAME, f"coverage of pin {name}", f"no pin shape on {pin_layers} on its net")]
    above = db.Region()
    for metal in METALS:
        above += lef[metal]
    lef_nets = {}

    def on_lef(nets, index):
        """Whether net index of nets holds a LEF shape of the pin; the nets under the LEF pin are found once."""
        if nets not in lef_nets:
            lef_nets[nets] = {found for metal in METALS for found in nets.overlapping(metal, lef[metal])}
        return index in lef_nets[nets]

    kinds, joins = {}, {}
    for metal in METALS:
        metal_labels = [label for label in starts if label[0] == metal]
        if shapes[metal].is_empty() and not metal_labels:
            continue
        pieces = connectivity.drawn[metal].interacting(shapes[metal])
        for label in metal_labels:
            pieces += connectivity.drawn[metal].interacting(marker(*label[1:]))
        pieces.merge()
        for piece in pieces.each():
            piece_region = db.Region(piece)
            own_shapes = shapes[metal].interacting(piece_region)
            if not own_shapes.is_empty() and (own_shapes - lef[metal]).is_empty():
                continue
            piece_net = metal_nets.of_piece(metal, piece)
            if on_lef(metal_nets, piece_net):
                if own_shapes.is_empty():
                    continue
                if connectivity.owners.get(piece_net, set()) - {name}:
                    continue
                kind = ("met1 pin over its li1 pin shape through an mcon"
                        if metal == "li1" and (own_shapes - above).is_empty()
                        else "pin shape outside the LEF pin, joined to it through metal")
                join = (f"the same {metal}" if not (piece_region & lef[metal]).is_empty()
                        else "an mcon" if metal == "li1" else "a via")
            elif on_lef(poly_nets, poly_nets.of_piece(metal, piece)):
                kind = "pin shape joined to its LEF pin through poly" + ("" if input_pin else " on an output")
                join = "licon and poly"
            else:
                kind, join = "pin shape that no metal of the LEF pin reaches", None
            joins.setdefault(kind, set()).add(join)
            kinds.setdefault(kind, db.Region())
            kinds[kind] += own_shapes if not own_shapes.is_empty() else piece_region
    covered = sum((shapes[metal] & above).area() for metal in METALS)
    for kind, region in kinds.items():
        region.merge()
        if kind == "pin shape that no metal of the LEF pin reaches":
            measured = f"pin {name}: {area_um2(cell, region)} um2 of labelled {metal_of(region, shapes)} joined " \
                       "to no LEF shape of the pin through the metals, their vias or poly"
        else:
            measured = (f"pin {name} covers {100 * covered / total:.2f} % of its pin shapes from above, "
                        f"joined through {' and '.join(sorted(joins[kind]))}")
        found.append(Finding(NAME, kind, cell.name, "layers", *at(cell, region), measured,
                             "each labelled pin shape covered by the LEF pin or joined to it"))
    return found, []


def metal_of(region, shapes):
    return " and ".join(metal for metal in METALS if not (shapes[metal] & region).is_empty()) or "metal"


# A LEF PIN WITH NO LABEL

def unlabelled_pin(cell, template, connectivity, name):
    """A LEF pin on metal with no label. Where its shapes lie on other pins' nets, it joins them and is held
    to their metal; where they lie on no labelled net at all, the pin has no label in the GDS."""
    found, loose, joined = [], {}, set()
    for metal in METALS:
        shapes = cell.pins[name].shapes.get(template.layers[metal].lef, db.Region())
        joins, names, shapes = lef_on_other_pins(cell, connectivity, name, metal, shapes)
        found += joins
        joined |= names
        if not shapes.is_empty():
            loose[metal] = shapes
    if not joined:
        every = db.Region()
        for region in cell.pins[name].shapes.values():
            every += region
        return [Finding(NAME, "LEF pin with no label in the GDS", cell.name, "layers", *at(cell, every),
                        f"pin {name} on metal in the LEF, no metal label", "the same pins in LEF and GDS")]
    for metal, shapes in loose.items():
        whole = cell.pins[name].shapes[template.layers[metal].lef]
        found += off_net(cell, connectivity, name, metal, shapes,
                         f"{share(whole - shapes, whole):.2f} % of its LEF {metal} on the net of "
                         f"{in_words(sorted(joined))}")
    return found


def run(cell, template):
    found, unmeasured = [], []
    lef_names = {template.layers[metal].lef for metal in METALS}
    on_metal = {name for name, pin in cell.pins.items() if set(pin.shapes) & lef_names}
    own = labels(cell, template, own=True)
    every = labels(cell, template, own=False)
    drawn = drawn_layers(cell, template)
    own_shapes = {metal: cell.region(template.layers[metal].pin, own=True) for metal in METALS}

    # PIN SETS
    # Labels and pin shapes are read from the cell itself. A pin labelled only in a child cell is an error,
    # and its net is still checked from the child's labels.
    starts, unlabelled = {}, []
    for name in sorted(on_metal):
        if name in own:
            starts[name] = (own[name], own_shapes)
        elif name in every:
            metal, x, y = every[name][0]
            found.append(Finding(NAME, "pin labelled only in a child cell", cell.name, "layers", um(cell, x),
                                 um(cell, y), f"pin {name} labelled on {metal} in a child cell alone",
                                 "the pin's label in the cell itself"))
            starts[name] = (every[name], {metal: cell.region(template.layers[metal].pin) for metal in METALS})
        else:
            unlabelled.append(name)
    for name in sorted(set(own) - on_metal):
        metal, x, y = own[name][0]
        layers = sorted(cell.pins[name].shapes) if name in cell.pins else []
        if layers:
            found.append(Finding(NAME, "pin on layers that the audit does not trace", cell.name, "layers",
                                 um(cell, x), um(cell, y), f"label {name} on {metal}, LEF pin on "
                                 + ", ".join(layers), "a LEF pin on li1 or a metal to compare"))
        else:
            found.append(Finding(NAME, "GDS label with no LEF pin", cell.name, "layers", um(cell, x), um(cell, y),
                                 f"label {name} on {metal}", "the same pins in LEF and GDS"))

    # NETS
    # Every net rule starts from the same labels: the cell's own, and a child's for a pin labelled only there.
    named = {name: own_labels for name, own_labels in own.items()}
    named.update({name: pin_labels for name, (pin_labels, _) in starts.items()})
    connectivity = Connectivity(cell, drawn, named)
    found += joined_pins(cell, connectivity)
    found += isolated_gates(cell, connectivity)
    for name in unlabelled:
        found += unlabelled_pin(cell, template, connectivity, name)

    # EACH PIN AGAINST ITS NET
    for name, (pin_labels, pin_shapes) in starts.items():
        pin_found, pin_unmeasured = check_pin(cell, template, connectivity, name, pin_labels, pin_shapes)
        found += pin_found
        unmeasured += pin_unmeasured

    # METAL UNDER NEITHER PIN NOR OBS
    for metal in METALS:
        lef_layer = template.layers[metal].lef
        covered = cell.obstructions.get(lef_layer, db.Region()).dup()
        for pin in cell.pins.values():
            covered += pin.shapes.get(lef_layer, db.Region())
        bare = drawn[metal] - covered
        if not bare.is_empty():
            found.append(Finding(NAME, "metal under neither PIN nor OBS", cell.name, "layers", *at(cell, bare),
                                 f"{area_um2(cell, bare)} um2 of {metal}", "none"))
    return found + unmeasured
