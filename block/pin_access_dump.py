# Run by openroad -python from block/pin_access.py: writes the router's access points of a database after pin
# access or routing as JSON, points in database units from the lower left of the placed instance, as odb gives
# them.
import json
import sys

import odb

ORIENTATIONS = {"R0": "N", "MX": "FS", "MY": "FN", "R180": "S"}
SUPPLIES = ("POWER", "GROUND")


def main(database_path, out_path):
    database = odb.dbDatabase.create()
    if odb.read_db(database, database_path) is None:
        raise SystemExit(f"pin_access_dump: {database_path}: unreadable")
    block = database.getChip().getBlock()

    # EVERY ACCESS POINT OF A MASTER PIN, WITH ITS LEF PORT
    points = {}
    for point in block.getAccessPoints():
        pin = point.getMPin()
        if pin is None:
            continue
        term = pin.getMTerm()
        key = f"{term.getMaster().getName()}/{term.getName()}"
        port = [other.getId() for other in term.getMPins()].index(pin.getId())
        x, y = point.getPoint()
        points.setdefault(key, []).append([x, y, point.getLayer().getName(), port])

    # INSTANCES AND THEIR PREFERRED POINTS
    instances = []
    for instance in block.getInsts():
        orientation = instance.getOrient()
        pins = {}
        for term in instance.getITerms():
            master_term = term.getMTerm()
            if master_term.getSigType() in SUPPLIES:
                continue
            preferred = [[*point.getPoint(), point.getLayer().getName()] for point in term.getPrefAccessPoints()]
            pins[master_term.getName()] = {"net": term.getNet() is not None, "preferred": preferred,
                                           "ports": len(master_term.getMPins())}
        instances.append({"name": instance.getName(), "master": instance.getMaster().getName(),
                          "orientation": ORIENTATIONS.get(orientation, orientation),
                          "origin": list(instance.getLocation()), "pins": pins})

    # ROWS AND TRACKS
    rows = [{"name": row.getName(), "site": row.getSite().getName(), "origin": list(row.getOrigin()),
             "orientation": ORIENTATIONS.get(row.getOrient(), row.getOrient())} for row in block.getRows()]
    tracks = {}
    for grid in block.getTrackGrids():
        tracks[grid.getTechLayer().getName()] = {
            "x": [list(grid.getGridPatternX(index)) for index in range(grid.getNumGridPatternsX())],
            "y": [list(grid.getGridPatternY(index)) for index in range(grid.getNumGridPatternsY())]}
    with open(out_path, "w") as out:
        json.dump({"dbu_per_um": block.getDbUnitsPerMicron(), "points": points, "instances": instances,
                   "rows": rows, "tracks": tracks}, out, indent=1)


main(sys.argv[1], sys.argv[2])
