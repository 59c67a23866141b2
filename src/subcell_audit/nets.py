import klayout.db as db

from subcell_audit.template import DEVICE_LAYERS, METALS, VIAS

# DERIVED LAYERS
GATE_CONTACT = "gate_contact"          # licon over poly
DIFFUSION_CONTACT = "diffusion_contact"    # licon on diff or tap, outside poly
GATE = "gate"                          # poly over diff
SHORT = "short"                        # poly.short


def drawn_layers(cell, template):
    """{name: Region} of every layer that the net rules read, flattened and merged."""
    drawn = {name: cell.region(template.layers[name].drawing) for name in DEVICE_LAYERS + METALS + VIAS}
    poly = drawn["poly"]
    drawn[GATE_CONTACT] = drawn["licon"] & poly
    drawn[DIFFUSION_CONTACT] = (drawn["licon"] & (drawn["diff"] + drawn["tap"])) - poly
    drawn[GATE] = poly & drawn["diff"]
    drawn[SHORT] = cell.region(template.layers["poly"].short)
    return drawn


def marker(x, y):
    """A box of two database units around a label, which finds the shape that the label sits on or touches."""
    return db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))


class Nets:
    """The nets of one flattened cell, extracted once with LayoutToNetlist and known by their index.

    The metals and their vias are always conductors. Where poly is given, the licons over poly join it to
    li1, and each licon on diff or tap is attached to its li1 alone. Diffusion is no conductor here, so such
    a licon joins nothing and only marks a net that reaches a source, drain or tie."""

    def __init__(self, name, dbu, drawn, poly=None):
        stack = [layer for pair in zip(METALS, VIAS + ("",)) for layer in pair if layer]
        layers = [layer for layer in stack if not drawn[layer].is_empty()]
        joins = [(METALS[index], via) for index, via in enumerate(VIAS)]
        joins += [(via, METALS[index + 1]) for index, via in enumerate(VIAS)]
        if poly is not None:
            layers += [layer for layer in (GATE_CONTACT, DIFFUSION_CONTACT) if not drawn[layer].is_empty()]
            joins += [("poly", GATE_CONTACT), (GATE_CONTACT, "li1"), (DIFFUSION_CONTACT, "li1")]
            if not poly.is_empty():
                layers.append("poly")
        sources = dict(drawn, poly=poly) if poly is not None else drawn
        extractor = db.LayoutToNetlist(name, dbu)
        registered = {}
        for layer in layers:
            registered[layer] = sources[layer].dup()
            extractor.register(registered[layer], layer)
            extractor.connect(registered[layer])
        for first, second in joins:
            if first in registered and second in registered:
                extractor.connect(registered[first], registered[second])
        extractor.extract_netlist()
        self.extractor = extractor
        self.registered = registered
        self.layers = layers
        self.nets = []
        self.index = {}
        for circuit in extractor.netlist().each_circuit_top_down():
            for net in circuit.each_net():
                self.index[net.cluster_id] = len(self.nets)
                self.nets.append(net)
            break
        self._shapes = {}

    def shapes(self, index, layer):
        """The shapes of one net on one layer, read from the extractor once."""
        key = (index, layer)
        if key not in self._shapes:
            self._shapes[key] = (self.extractor.shapes_of_net(self.nets[index], self.registered[layer], True)
                                 if layer in self.registered else db.Region())
        return self._shapes[key]

    def probe(self, layer, point):
        """The index of the net whose shapes on layer hold point or lie within one database unit of it."""
        if layer not in self.registered:
            return None
        net = self.extractor.probe_net(self.registered[layer], point)
        return None if net is None else self.index[net.cluster_id]

    def at(self, label):
        """Indexes of the nets under a label (metal, x, y): one, or none where the label sits on no metal."""
        metal, x, y = label
        index = self.probe(metal, db.Point(x, y))
        return [] if index is None else [index]

    def of_piece(self, layer, polygon):
        """The index of the net that holds a merged piece of the drawn layer."""
        return self.probe(layer, next(polygon.each_point_hull()))

    def overlapping(self, layer, region):
        """Indexes of the nets whose shapes on layer share area with region."""
        if layer not in self.registered or region.is_empty():
            return []
        box = region.bbox()
        found = []
        for index in range(len(self.nets)):
            shapes = self.shapes(index, layer)
            if shapes.bbox().overlaps(box) and not (shapes & region).is_empty():
                found.append(index)
        return found

    def union(self, indexes):
        """{metal: Region} of the nets given, merged."""
        total = {metal: db.Region() for metal in METALS}
        for metal in METALS:
            if metal not in self.registered:
                continue
            for index in indexes:
                total[metal] += self.shapes(index, metal)
            if len(indexes) > 1:
                total[metal].merge()
        return total
