#!/usr/bin/env python3
import argparse
import json
import shutil
import subprocess
import sys
import tempfile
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
    try:
        return json.loads(Path(out).read_text())
    except json.JSONDecodeError as error:
        raise CompareError(f"{out}: {error}") from None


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


def compare(dumped, library, template):
    """(lines of the report, [listed misses]) of every master, orientation and signal pin in the block."""
    if dumped.get("dbu_per_um") is None or "instances" not in dumped or "points" not in dumped:
        raise CompareError("the router's dump has no dbu_per_um, instances or points")
    per_um = dumped["dbu_per_um"]
    classes = {}
    for instance in dumped["instances"]:
        if instance["orientation"] not in FLIPS:
            raise CompareError(f"{instance['name']}: orientation {instance['orientation']} is no flip of a row")
        if instance["pins"]:
            classes.setdefault((instance["master"], instance["orientation"]), []).append(instance)

    lines, misses = [], []
    totals = dict.fromkeys(("pins", "reached", "router on track", "confirmed", "router off track",
                            "audit points", "found by the router"), 0)
    cells = {}
    for (master, orientation), members in sorted(classes.items()):
        if master not in cells:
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
            cells[master] = (cell, access, width, height)
        cell, access, width, height = cells[master]
        frame = next((index for index, item in enumerate(access.frames) if orientation in item.labels), None)
        if frame is None:
            raise CompareError(f"{master}: the access check has no frame for {orientation} alone, so its tracks "
                               "fall differently at some site and the instance's site would be needed")

        for pin in access.pins:
            placed = [instance for instance in members if instance["pins"].get(pin.name, {}).get("net")]
            name = f"{master} {orientation} {pin.name}"
            if not placed:
                lines.append(f"  {name}: no instance with a net on it, so the router did not analyse it")
                continue
            audit = {oriented(point, orientation, width, height) for point in pin.points[frame]}
            preferred = {tuple(point[:2]) for instance in placed for point in instance["pins"][pin.name]["preferred"]}
            found = {tuple(point[:2]) for point in dumped["points"].get(f"{master}/{pin.name}", [])
                     if point[2] in pin.layers
                     and on_pin(cell, pin.name, point[2], oriented(point[:2], orientation, width, height))}
            router = found | preferred
            reached = all(instance["pins"][pin.name]["preferred"] for instance in placed)
            tracked = {point for point in router if on_tracks(point, access.frames[frame], orientation, width, height)}
            totals["pins"] += 1
            totals["reached"] += reached
            totals["router on track"] += len(tracked)
            totals["confirmed"] += len(tracked & audit)
            totals["router off track"] += len(router - tracked)
            totals["audit points"] += len(audit)
            totals["found by the router"] += len(audit & router)
            lines.append(f"  {name}: router {'reached' if reached else 'did not reach'} it on {len(router)} points "
                         f"({len(tracked)} on track), the audit lists {len(audit)}")
            if reached and not audit:
                misses.append(f"{name}: the router reached it at {shown(preferred, per_um)} um and the audit finds "
                              "no point")
            if not reached and audit:
                misses.append(f"{name}: the audit lists {shown(audit, per_um)} um and the router reached it on no "
                              "instance")
            for point in sorted(tracked - audit):
                misses.append(f"{name}: the router uses the track crossing {shown([point], per_um)} um, which the "
                              "audit refuses")

    head = ["Pin access of the routed block against the audit, points in um from each instance's lower left",
            f"  {len(classes)} master and orientation classes, {totals['pins']} signal pins with a net",
            f"  pins the router reached             {totals['reached']} of {totals['pins']}",
            f"  router points on a track crossing   {totals['router on track']}, of which the audit lists "
            f"{totals['confirmed']}",
            f"  router points off the tracks        {totals['router off track']}",
            f"  audit points the router also found  {totals['found by the router']} of {totals['audit points']}",
            f"  disagreements                       {len(misses)}", ""]
    return head + lines + [""] + [f"  miss: {miss}" for miss in misses], misses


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
