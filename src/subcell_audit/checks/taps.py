import klayout.db as db

from subcell_audit.checks import Finding, um
from subcell_audit.checks.edges import frame
from subcell_audit.nets import DIFFUSION_CONTACT, Nets, drawn_layers

NAME = "taps"


def rail_nets(nets, box, rows, name):
    """Indexes of the nets of the rails named VGND (even row edges) or VPWR (odd ones), probed on met1 and
    li1 at the middle of each such edge."""
    found = set()
    edges = [rows[0].bottom] + [row.top for row in rows]
    for number, y in enumerate(edges):
        if ("VGND" if number % 2 == 0 else "VPWR") != name:
            continue
        for metal in ("met1", "li1"):
            index = nets.probe(metal, db.Point((box.left + box.right) // 2, y))
            if index is not None:
                found.add(index)
    return found


def run(cell, template):
    if cell.name not in template.tap_cells:
        return []
    box, _, rows = frame(cell, template)
    layers = template.layers
    tap = cell.region(layers["tap"].drawing)
    nwell = cell.region(layers["nwell"].drawing)
    kinds = {"n-tap": ((tap & cell.region(layers["nsdm"].drawing)) & nwell, "VPWR", "in nwell", "nsdm"),
             "p-tap": ((tap & cell.region(layers["psdm"].drawing)) - nwell, "VGND", "outside nwell", "psdm")}
    drawn = drawn_layers(cell, template)
    nets = Nets(cell.name, cell.dbu, drawn, drawn["poly"])
    found = []
    for kind, (pieces, rail, where, implant) in kinds.items():
        article = "an" if kind == "n-tap" else "a"
        if pieces.is_empty():
            found.append(Finding(NAME, f"tap cell without {article} {kind} {where}", cell.name, "taps.cells",
                                 um(cell, box.left), um(cell, box.bottom), f"no tap under {implant} {where}",
                                 f"{article} {kind} {where}, contacted to {rail}"))
            continue
        rails = rail_nets(nets, box, rows, rail)
        contacts = drawn[DIFFUSION_CONTACT] & pieces
        joined = {nets.of_piece(DIFFUSION_CONTACT, polygon) for polygon in contacts.each_merged()}
        if not joined & rails:
            piece = min((polygon.bbox() for polygon in pieces.each_merged()), key=lambda box: (box.left, box.bottom))
            measured = ("no licon on it" if contacts.is_empty()
                        else f"{contacts.count()} licon(s) on it, on no net of a {rail} rail")
            found.append(Finding(NAME, f"{kind} not contacted to its rail", cell.name, "taps.cells",
                                 um(cell, piece.left), um(cell, piece.bottom), f"{kind} {measured}",
                                 f"the {kind} joined through licon and li1 to a {rail} rail"))
    return found
