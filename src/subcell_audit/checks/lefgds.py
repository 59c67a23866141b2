import klayout.db as db

from subcell_audit.checks import Finding, Unmeasured, um
from subcell_audit.template import CONDUCTORS, METALS

NAME = "lefgds"


# NETS
# A net is traced in the flattened GDS through li1, mcon and met1, and where asked also through licon and
# poly. A licon on diffusion joins nothing here, because only the licons over poly are followed.

def drawn_layers(cell, template):
    drawn = {name: cell.region(template.layers[name].drawing) for name in CONDUCTORS}
    drawn["licon"] = drawn["licon"] & drawn["poly"]
    return drawn


def trace(drawn, seed, poly=False):
    """The net that holds seed ({layer: Region} or a label (metal, x, y)), as {layer: Region}."""
    if isinstance(seed, tuple):
        metal, x, y = seed
        seed = {metal: drawn[metal].interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))}
    net = {name: seed.get(name, db.Region()).dup() for name in CONDUCTORS}
    while True:
        mcons = drawn["mcon"].interacting(net["li1"]) + drawn["mcon"].interacting(net["met1"])
        grown = {"li1": net["li1"] + drawn["li1"].interacting(mcons),
                 "met1": net["met1"] + drawn["met1"].interacting(mcons),
                 "mcon": mcons, "poly": net["poly"], "licon": net["licon"]}
        if poly:
            licons = drawn["licon"].interacting(net["li1"]) + drawn["licon"].interacting(net["poly"])
            grown["licon"] = licons
            grown["li1"] += drawn["li1"].interacting(licons)
            grown["poly"] += drawn["poly"].interacting(licons)
        for region in grown.values():
            region.merge()
        if all(grown[name].area() == net[name].area() for name in CONDUCTORS):
            return net
        net = grown


def merged(regions):
    total = {name: db.Region() for name in CONDUCTORS}
    for region in regions:
        for name in CONDUCTORS:
            total[name] += region[name]
    for region in total.values():
        region.merge()
    return total


def touches(net, lef):
    """Whether a traced net reaches any metal shape of a LEF pin."""
    return any(not (net[metal] & lef[metal]).is_empty() for metal in METALS)


# LABELS

def labels(cell, template, own):
    """{pin name: [(metal, x, y)]} of the labels on the metals' label layers."""
    found = {}
    for metal in METALS:
        for text, x, y in cell.texts(template.layers[metal].label, own=own):
            found.setdefault(text, []).append((metal, x, y))
    return found


def area_um2(cell, region):
    return round(region.area() * cell.dbu * cell.dbu, 4)


def share(part, whole):
    return 100 * part.area() / whole.area() if whole.area() else 100.0


def at(cell, region):
    box = region.bbox()
    return um(cell, box.left), um(cell, box.bottom)


# ONE PIN AGAINST ITS NET

def check_pin(cell, template, drawn, name, starts, pin_shapes):
    """Findings of one LEF pin on metal whose labels are starts; pin_shapes holds {metal: Region} of the
    pin-purpose shapes to be covered (the cell's own, or its children's where the pin is labelled only there)."""
    found = []
    lef = {metal: cell.pins[name].shapes.get(template.layers[metal].lef, db.Region()) for metal in METALS}
    net = merged(trace(drawn, start) for start in starts)

    # LEF SHAPES OFF THE NET
    joined = None
    for metal in METALS:
        off = lef[metal] - net[metal]
        if off.is_empty():
            continue
        joined = joined or merged(trace(drawn, start, poly=True) for start in starts)
        still_off = off - joined[metal]
        if still_off.is_empty():
            found.append(Finding(NAME, "LEF pin shape joined to its net through poly", cell.name, "layers",
                                 *at(cell, off), f"{area_um2(cell, off)} um2 of pin {name} on {metal} joined "
                                 "to the labelled net through licon and poly", "every LEF pin shape on its net"))
        else:
            found.append(Finding(NAME, "LEF pin shape off its net", cell.name, "layers", *at(cell, still_off),
                                 f"{area_um2(cell, still_off)} um2 of pin {name} on {metal} off the net, "
                                 f"{share(lef[metal] & net[metal], lef[metal]):.2f} % on it",
                                 "every LEF pin shape on its net's metal"))

    # PIN METAL UNDER OBS
    # A piece of metal that is partly PIN and partly OBS is an error. A second piece of the net, joined to
    # the pin through another layer and listed as OBS, is the LEF writer's choice (a note).
    for metal in METALS:
        obstruction = cell.obstructions.get(template.layers[metal].lef, db.Region())
        if lef[metal].is_empty() or obstruction.is_empty():
            continue
        pieces = net[metal].interacting(lef[metal])
        for label_metal, x, y in starts:
            if label_metal == metal:
                pieces += net[metal].interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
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
    shapes = {metal: pin_shapes[metal] & net[metal] for metal in METALS}
    for metal, x, y in starts:
        marker = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        shapes[metal] += pin_shapes[metal].interacting(marker)
    total = sum(shapes[metal].area() for metal in METALS)
    if total == 0:
        layers = " or ".join(f"{template.layers[metal].pin[0]}/{template.layers[metal].pin[1]}"
                             for metal in METALS if template.layers[metal].pin)
        return found, [Unmeasured(NAME, f"coverage of pin {name}", f"no pin shape on {layers} on its net")]
    above = lef["li1"] + lef["met1"]
    kinds, joins = {}, {}
    for metal in METALS:
        pieces = drawn[metal].interacting(shapes[metal])
        for metal_label, x, y in starts:
            if metal_label == metal:
                pieces += drawn[metal].interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        pieces.merge()
        for piece in pieces.each():
            # Each piece is traced on its own, because a trace from every label together joins a cut
            # piece back to the pin through its other labels.
            seed = {metal: db.Region(piece)}
            own_shapes = shapes[metal].interacting(seed[metal])
            if touches(trace(drawn, seed), lef):
                if (own_shapes - lef[metal]).is_empty():
                    continue
                kind = ("met1 pin over its li1 pin shape through an mcon"
                        if metal == "li1" and (own_shapes - above).is_empty()
                        else "pin shape outside the LEF pin, joined to it through metal")
                join = f"the same {metal}" if not (seed[metal] & lef[metal]).is_empty() else "an mcon"
            elif touches(trace(drawn, seed, poly=True), lef):
                kind, join = "pin shape joined to its LEF pin through poly", "licon and poly"
            else:
                kind, join = "pin shape that no metal of the LEF pin reaches", None
            joins.setdefault(kind, set()).add(join)
            kinds.setdefault(kind, db.Region())
            kinds[kind] += own_shapes if not own_shapes.is_empty() else seed[metal]
    covered = sum((shapes[metal] & above).area() for metal in METALS)
    for kind, region in kinds.items():
        region.merge()
        x_um, y_um = at(cell, region)
        if kind == "pin shape that no metal of the LEF pin reaches":
            measured = f"pin {name}: {area_um2(cell, region)} um2 of labelled {metal_of(region, shapes)} joined " \
                       "to no LEF shape of the pin through li1, mcon, met1 or poly"
        else:
            measured = (f"pin {name} covers {100 * covered / total:.2f} % of its pin shapes from above, "
                        f"joined through {' and '.join(sorted(joins[kind]))}")
        found.append(Finding(NAME, kind, cell.name, "layers", x_um, y_um, measured,
                             "each labelled pin shape covered by the LEF pin or joined to it"))
    return found, []


def metal_of(region, shapes):
    return " and ".join(metal for metal in METALS if not (shapes[metal] & region).is_empty()) or "metal"


def run(cell, template):
    found, unmeasured = [], []
    lef_names = {template.layers[metal].lef for metal in METALS}
    on_metal = {name for name, pin in cell.pins.items() if set(pin.shapes) & lef_names}
    own = labels(cell, template, own=True)
    every = labels(cell, template, own=False)
    drawn = drawn_layers(cell, template)
    own_shapes = {metal: cell.region(template.layers[metal].pin, own=True) if template.layers[metal].pin else db.Region()
                  for metal in METALS}
    every_shapes = {metal: cell.region(template.layers[metal].pin) if template.layers[metal].pin else db.Region()
                    for metal in METALS}

    # PIN SETS
    # Labels and pin shapes are read from the cell itself. A pin labelled only in a child cell is an error,
    # and its net is still checked from the child's labels.
    starts = {}
    for name in sorted(on_metal):
        shapes = next(region for layer, region in cell.pins[name].shapes.items() if layer in lef_names)
        if name in own:
            starts[name] = (own[name], own_shapes)
        elif name in every:
            metal, x, y = every[name][0]
            found.append(Finding(NAME, "pin labelled only in a child cell", cell.name, "layers", um(cell, x),
                                 um(cell, y), f"pin {name} labelled on {metal} in a child cell alone",
                                 "the pin's label in the cell itself"))
            starts[name] = (every[name], every_shapes)
        else:
            found.append(Finding(NAME, "LEF pin with no label in the GDS", cell.name, "layers",
                                 *at(cell, shapes), f"pin {name} on metal in the LEF, no metal label",
                                 "the same pins in LEF and GDS"))
    for name in sorted(set(own) - on_metal):
        metal, x, y = own[name][0]
        layers = sorted(cell.pins[name].shapes) if name in cell.pins else []
        if layers:
            found.append(Finding(NAME, "pin on layers that the audit does not trace", cell.name, "layers",
                                 um(cell, x), um(cell, y), f"label {name} on {metal}, LEF pin on "
                                 + ", ".join(layers), "a LEF pin on li1 or met1 to compare"))
        else:
            found.append(Finding(NAME, "GDS label with no LEF pin", cell.name, "layers", um(cell, x), um(cell, y),
                                 f"label {name} on {metal}", "the same pins in LEF and GDS"))

    # EACH PIN AGAINST ITS NET
    for name, (pin_labels, pin_shapes) in starts.items():
        pin_found, pin_unmeasured = check_pin(cell, template, drawn, name, pin_labels, pin_shapes)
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
