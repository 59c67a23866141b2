#!/usr/bin/env python3
import argparse
import json
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from subcell_audit.checks import CheckError
from subcell_audit.checks.access import FLIPS, cell_access
from subcell_audit.library import AuditError, Library
from subcell_audit.template import TemplateError, load_template

HERE = Path(__file__).resolve().parent
DATABASE = Path("results") / "sky130hs" / "subcell_demo" / "base" / "6_final.odb"


class CompareError(Exception):
    pass


def dump(database, out):
    """The router's access points, by openroad -python running pin_access_dump.py."""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise CompareError("openroad is not on PATH")
    if not Path(database).is_file():
        raise CompareError(f"{database}: missing, so the block did not finish")
    run = subprocess.run([openroad, "-python", "-exit", str(HERE / "pin_access_dump.py"), str(database), str(out)],
                         capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or not Path(out).is_file():
        raise CompareError(f"openroad -python failed ({run.returncode}): {run.stderr.strip()[-300:]}")
    return read_dump(out)


def read_dump(path):
    if not Path(path).is_file():
        raise CompareError(f"{path}: missing, so the router's points were not written")
    try:
        dumped = json.loads(Path(path).read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: {error}") from None
    if not isinstance(dumped, dict):
        raise CompareError(f"{path}: no JSON object")
    return dumped


def oriented(point, orientation, width, height):
    """A point of the master's frame in the frame of the placed instance, from its lower left; the map is its
    own inverse."""
    mirror_x, mirror_y = FLIPS[orientation]
    x, y = point
    return (width - x if mirror_x else x, height - y if mirror_y else y)


def on_pin(cell, pin, layer, point):
    shapes = cell.pins[pin].shapes.get(layer)
    return shapes is not None and not shapes.interacting(db.Region(db.Box(*point, *point).enlarged(1, 1))).is_empty()


def shown(points, per_um):
    return " ".join(f"({x / per_um:.3f}, {y / per_um:.3f})" for x, y in sorted(points)) or "none"


def on_tracks(point, frame, orientation, width, height):
    """The point lies on a track crossing of the access check's frame for the orientation."""
    x, y = oriented(point, orientation, width, height)
    return x in frame.xs and y in frame.ys


@dataclass
class PinResult:
    """One signal pin of one master in one orientation, points in database units from the instance's lower left."""
    master: str
    orientation: str
    pin: str
    placed: int = 0                  # instances with a net on the pin
    reached: int = 0                 # of those, the ones with a preferred point
    router: set = field(default_factory=set)
    tracked: set = field(default_factory=set)
    audit: set = field(default_factory=set)
    preferred: set = field(default_factory=set)
    misses: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.master} {self.orientation} {self.pin}"


def classes(dumps):
    """{(master, orientation): [(dump, instance)]} of every instance with a signal pin, over all dumps."""
    found = {}
    for dumped in dumps:
        if dumped.get("dbu_per_um") is None or "instances" not in dumped or "points" not in dumped:
            raise CompareError("the router's dump has no dbu_per_um, instances or points")
        if dumped["dbu_per_um"] != dumps[0]["dbu_per_um"]:
            raise CompareError("the router's dumps differ in their database unit")
        for instance in dumped["instances"]:
            if instance["orientation"] not in FLIPS:
                raise CompareError(f"{instance['name']}: orientation {instance['orientation']} is no flip of a row")
            if instance["pins"]:
                found.setdefault((instance["master"], instance["orientation"]), []).append((dumped, instance))
    return found


def master_access(library, template, master, per_um):
    try:
        cell = library.cell(master)
    except AuditError as error:
        raise CompareError(str(error)) from None
    if abs(cell.dbu * per_um - 1) > 1e-9:
        raise CompareError(f"{master}: GDS database unit {cell.dbu} um against the router's {1 / per_um} um")
    try:
        access, _ = cell_access(cell, template)
    except CheckError as error:
        raise CompareError(f"{master}: the access check could not run: {error}") from None
    width, height = (cell.dbu_of(value) for value in cell.macro.size)
    return cell, access, width, height


def router_points(dumped, master, pin, orientation, cell, width, height):
    """The points that a dump stored for a master pin. A dump whose block holds the master in more than one
    orientation keeps one list for all of them, so only the points on the pin in this orientation are taken."""
    orientations = {instance["orientation"] for instance in dumped["instances"] if instance["master"] == master}
    return {tuple(point[:2]) for point in dumped["points"].get(f"{master}/{pin.name}", []) if point[2] in pin.layers
            and (len(orientations) == 1
                 or on_pin(cell, pin.name, point[2], oriented(point[:2], orientation, width, height)))}


def results(dumps, library, template):
    """PinResult of every master, orientation and signal pin in the dumps, in name order."""
    found = classes(dumps)
    per_um = dumps[0]["dbu_per_um"] if dumps else None
    cells, pins = {}, []
    for (master, orientation), members in sorted(found.items()):
        if master not in cells:
            cells[master] = master_access(library, template, master, per_um)
        cell, access, width, height = cells[master]
        frame = next((index for index, item in enumerate(access.frames) if orientation in item.labels), None)
        if frame is None:
            raise CompareError(f"{master}: the access check has no frame for {orientation} alone, so its tracks "
                               "fall differently at some site and the instance's site would be needed")

        for pin in access.pins:
            result = PinResult(master, orientation, pin.name)
            placed = [(dumped, instance) for dumped, instance in members
                      if instance["pins"].get(pin.name, {}).get("net")]
            result.placed = len(placed)
            if placed:
                result.audit = {oriented(point, orientation, width, height) for point in pin.points[frame]}
                result.preferred = {tuple(point[:2]) for _, instance in placed
                                    for point in instance["pins"][pin.name]["preferred"]}
                result.reached = sum(1 for _, instance in placed if instance["pins"][pin.name]["preferred"])
                result.router = set(result.preferred)
                for dumped, _ in placed:
                    result.router |= router_points(dumped, master, pin, orientation, cell, width, height)
                result.tracked = {point for point in result.router
                                  if on_tracks(point, access.frames[frame], orientation, width, height)}
                result.misses = disagreements(result, per_um)
            pins.append(result)
    return pins


def disagreements(result, per_um):
    """Audit points on a pin that no instance reached, and track crossings that the router uses and the audit
    refuses. A pin that the router reaches off the tracks alone, where the audit finds no point, agrees with
    the audit's finding of no on-track point."""
    found = []
    if not result.reached and result.audit:
        found.append(f"{result.name}: the audit lists {shown(result.audit, per_um)} um and the router reached it on "
                     "no instance")
    for point in sorted(result.tracked - result.audit):
        found.append(f"{result.name}: the router uses the track crossing {shown([point], per_um)} um, which the "
                     "audit refuses")
    return found


def compare(dumped, library, template):
    """(lines of the report, [listed misses]) of every master, orientation and signal pin in the block."""
    pins = results([dumped], library, template)
    per_class = classes([dumped])
    lines, found = [], []
    totals = dict.fromkeys(("pins", "reached", "router on track", "confirmed", "router off track",
                            "audit points", "found by the router"), 0)
    for result in pins:
        if not result.placed:
            lines.append(f"  {result.name}: no instance with a net on it, so the router did not analyse it")
            continue
        reached = result.reached == result.placed
        totals["pins"] += 1
        totals["reached"] += reached
        totals["router on track"] += len(result.tracked)
        totals["confirmed"] += len(result.tracked & result.audit)
        totals["router off track"] += len(result.router - result.tracked)
        totals["audit points"] += len(result.audit)
        totals["found by the router"] += len(result.audit & result.router)
        lines.append(f"  {result.name}: router {'reached' if reached else 'did not reach'} it on "
                     f"{len(result.router)} points ({len(result.tracked)} on track), the audit lists "
                     f"{len(result.audit)}")
        found += result.misses

    head = ["Pin access of the routed block against the audit, points in um from each instance's lower left",
            f"  {len(per_class)} master and orientation classes, {totals['pins']} signal pins with a net",
            f"  pins the router reached             {totals['reached']} of {totals['pins']}",
            f"  router points on a track crossing   {totals['router on track']}, of which the audit lists "
            f"{totals['confirmed']}",
            f"  router points off the tracks        {totals['router off track']}",
            f"  audit points the router also found  {totals['found by the router']} of {totals['audit points']}",
            f"  disagreements                       {len(found)}", ""]
    return head + lines + [""] + [f"  miss: {miss}" for miss in found], found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the router's pin access in the routed block with the "
                                                 "audit's access points.")
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME (build/block)")
    parser.add_argument("--template", default="templates/subcell.toml")
    args = parser.parse_args(argv)
    try:
        template = load_template(args.template)
        library = Library(template)
        with tempfile.TemporaryDirectory() as folder:
            dumped = dump(args.work / DATABASE, Path(folder) / "points.json")
        lines, misses = compare(dumped, library, template)
    except (CompareError, TemplateError, AuditError, subprocess.TimeoutExpired) as error:
        print(f"pin_access: {error}", file=sys.stderr)
        return 2
    text = "\n".join(lines) + "\n"
    (args.work / "pin_access.txt").write_text(text)
    print(text, end="")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
