import klayout.db as db

from subcell_audit.checks import Finding, um
from subcell_audit.template import METALS

NAME = "lefgds"


def trace(drawn, start):
    """The net that holds a label, traced through li1, mcon and met1: {metal: Region}."""
    metal, x, y = start
    net = {name: db.Region() for name in METALS}
    net[metal] = drawn[metal].interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
    while True:
        cuts = drawn["mcon"].interacting(net["li1"]) + drawn["mcon"].interacting(net["met1"])
        grown = {name: net[name] + drawn[name].interacting(cuts) for name in METALS}
        for region in grown.values():
            region.merge()
        if all(grown[name].area() == net[name].area() for name in METALS):
            return net
        net = grown


def labels(cell, template):
    """{pin name: [(metal, x, y)]} of the labels on the metals' label layers."""
    found = {}
    for metal in METALS:
        for text, x, y in cell.texts(template.layers[metal].label):
            found.setdefault(text, []).append((metal, x, y))
    return found


def area_um2(cell, region):
    return round(region.area() * cell.dbu * cell.dbu, 4)


def fraction(part, whole):
    return part.area() / whole.area() if whole.area() else 1.0


def pin_coverage(cell, template, pin, net):
    """Share of the net's labelled pin shapes (the pin purpose of each metal) that the LEF pin covers."""
    covered, total = 0, 0
    for metal in METALS:
        marked = template.layers[metal].pin
        if marked is None:
            continue
        shapes = cell.region(marked) & net[metal]
        lef = pin.shapes.get(template.layers[metal].lef, db.Region())
        covered += (shapes & lef).area()
        total += shapes.area()
    return covered / total if total else None


def run(cell, template):
    found = []
    lef_names = {template.layers[metal].lef: metal for metal in METALS}
    on_metal = {name for name, pin in cell.pins.items() if set(pin.shapes) & set(lef_names)}
    labelled = labels(cell, template)
    drawn = {name: cell.region(template.layers[name].drawing) for name in ("li1", "mcon", "met1")}

    # PIN SETS
    for name in sorted(on_metal - set(labelled)):
        shapes = next(region for layer, region in cell.pins[name].shapes.items() if layer in lef_names)
        found.append(Finding(NAME, "LEF pin with no label in the GDS", cell.name, "layers", um(cell, shapes.bbox().left),
                             um(cell, shapes.bbox().bottom), f"pin {name} on metal in the LEF, no metal label",
                             "the same pins in LEF and GDS"))
    for name in sorted(set(labelled) - on_metal):
        metal, x, y = labelled[name][0]
        found.append(Finding(NAME, "GDS label with no LEF pin on metal", cell.name, "layers", um(cell, x), um(cell, y),
                             f"label {name} on {metal}", "the same pins in LEF and GDS"))

    # EACH PIN AGAINST ITS NET
    for name in sorted(on_metal & set(labelled)):
        pin = cell.pins[name]
        net = {metal: db.Region() for metal in METALS}
        for start in labelled[name]:
            traced = trace(drawn, start)
            for metal in METALS:
                net[metal] += traced[metal]
        for metal in METALS:
            net[metal].merge()
            lef = pin.shapes.get(template.layers[metal].lef, db.Region())
            off = lef - net[metal]
            if not off.is_empty():
                where = off.bbox()
                found.append(Finding(NAME, "LEF pin shape off its net", cell.name, "layers", um(cell, where.left),
                                     um(cell, where.bottom),
                                     f"{area_um2(cell, off)} um2 of pin {name} on {metal} off the net, "
                                     f"{100 * fraction(lef & net[metal], lef):.2f} % on it",
                                     "every LEF pin shape on its net's metal"))
        share = pin_coverage(cell, template, pin, net)
        if share is not None and share < 1.0:
            uncovered = db.Region()
            for metal in METALS:
                if template.layers[metal].pin is not None:
                    lef = pin.shapes.get(template.layers[metal].lef, db.Region())
                    uncovered += (cell.region(template.layers[metal].pin) & net[metal]) - lef
            where = uncovered.bbox()
            found.append(Finding(NAME, "labelled pin shape not covered by the LEF pin", cell.name, "layers",
                                 um(cell, where.left), um(cell, where.bottom),
                                 f"pin {name} covers {100 * share:.2f} % of its pin shapes", "100 %"))

    # METAL UNDER NEITHER PIN NOR OBS
    for metal in METALS:
        lef_layer = template.layers[metal].lef
        covered = cell.obstructions.get(lef_layer, db.Region()).dup()
        for pin in cell.pins.values():
            covered += pin.shapes.get(lef_layer, db.Region())
        bare = drawn[metal] - covered
        if not bare.is_empty():
            where = bare.bbox()
            found.append(Finding(NAME, "metal under neither PIN nor OBS", cell.name, "layers", um(cell, where.left),
                                 um(cell, where.bottom), f"{area_um2(cell, bare)} um2 of {metal}",
                                 "none"))
    return found
