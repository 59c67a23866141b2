import klayout.db as db

from subcell_audit.checks import CheckError, Finding, Unmeasured, um
from subcell_audit.checks.edges import SIDES, cover, edge_x, frame, gaps, show
from subcell_audit.library import AuditError

NAME = "wells"


def run(cell, template):
    box, _, rows = frame(cell, template)
    try:
        low, high = (cell.dbu_of(value) for value in template.wells_band)
    except AuditError as error:
        raise CheckError(str(error)) from None
    nwell = cell.region(template.layers["nwell"].drawing)
    band = f"nwell from y = {um(cell, low)} to {um(cell, high)} um of every row of orientation N at each side edge"
    found = []
    if nwell.is_empty():
        return [Finding(NAME, "no nwell", cell.name, "wells.band_um", um(cell, box.left), um(cell, box.bottom),
                        "no nwell in the cell", band)]

    # SIDE EDGES
    # The line one database unit inside each side edge, row by row: a gap in the band leaves the neighbour's
    # nwell to end at the edge, and nwell below the band reaches over the neighbour's nfets.
    for row in rows:
        for side in SIDES:
            covered = cover(nwell, box, side, row)
            x = edge_x(box, side)
            place = f"{side} edge of row {row.index}"
            missing = gaps(covered, low, high)
            if missing:
                bottom, top = missing[0]
                found.append(Finding(NAME, "nwell gap at a side edge", cell.name, "wells.band_um", um(cell, x),
                                     um(cell, row.actual(bottom)),
                                     f"nwell covers y = {show(cell, covered)} um of the {place}, first gap "
                                     f"from {um(cell, bottom)} to {um(cell, top)} um", band))
            below = [(bottom, min(top, low)) for bottom, top in covered if bottom < low]
            if below:
                bottom, top = below[0]
                found.append(Finding(NAME, "nwell below the band at a side edge", cell.name, "wells.band_um",
                                     um(cell, x), um(cell, row.actual(bottom)),
                                     f"nwell covers y = {um(cell, bottom)} to {um(cell, top)} um of the {place}",
                                     band))

    # DEVICES
    # A gate is poly over diff; its implant tells a pfet (psdm) from an nfet (nsdm).
    layers = template.layers
    gates = cell.region(layers["poly"].drawing) & (cell.region(layers["diff"].drawing))
    nsdm, psdm = cell.region(layers["nsdm"].drawing), cell.region(layers["psdm"].drawing)
    wrong = {"pfet outside nwell": ((gates & psdm) - nwell, "pfet", "outside", "every gate under psdm inside nwell"),
             "nfet inside nwell": ((gates & nsdm) & nwell, "nfet", "inside", "every gate under nsdm outside nwell")}
    for kind, (pieces, device, where, required) in wrong.items():
        if not pieces.is_empty():
            piece = min((polygon.bbox() for polygon in pieces.each_merged()), key=lambda box: (box.left, box.bottom))
            found.append(Finding(NAME, kind, cell.name, "layers.nwell", um(cell, piece.left), um(cell, piece.bottom),
                                 f"{pieces.count()} piece(s) of {device} gate, "
                                 f"{round(pieces.area() * cell.dbu ** 2, 4)} um2, {where} nwell", required))
    unknown = gates - nsdm - psdm
    items = []
    if not unknown.is_empty():
        piece = min((polygon.bbox() for polygon in unknown.each_merged()), key=lambda box: (box.left, box.bottom))
        items.append(Unmeasured(NAME, f"gate at ({um(cell, piece.left)}, {um(cell, piece.bottom)}) um",
                                "under neither nsdm nor psdm, so neither a pfet nor an nfet"))
    return found + items
