#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pin_access import CompareError, dump, results, shown
from subcell_audit.checks.lefgds import SUPPLY_USES
from subcell_audit.library import AuditError, Library
from subcell_audit.report import shown as shown_path
from subcell_audit.template import TemplateError, inputs, load_template

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
OUT = ROOT / "build" / "kit_pin_access"
DEF_UNITS = 1000
GAP_SITES = 4
ROWS = 4
ORIENTATIONS = ("N", "FS")
SETTINGS = ("TECH_LEF", "SC_LEF", "PLACE_SITE", "MIN_ROUTING_LAYER", "MIN_CLK_ROUTING_LAYER", "MAX_ROUTING_LAYER",
            "FASTROUTE_TCL")
SUMMARY = ("scanned instances", "unique instances", "stdCellPinCnt", "stdCellGenAp", "stdCellValidViaAp",
           "stdCellValidPlanarAp", "stdCellPinNoAp")
TIMEOUT = 300
MALLOC_TUNING = "glibc.malloc.tcache_count=65000:glibc.malloc.tcache_max=65536"


@dataclass(frozen=True)
class Kit:
    label: str
    platform: str
    template: str
    cells: tuple


KITS = (
    Kit("hd", "sky130hd", "templates/sky130_fd_sc_hd.toml", (
        "a211o_2", "a221oi_1", "mux4_1", "fa_2", "a2111oi_2", "a32oi_1", "nor4_2", "dfrbp_1", "edfxbp_1",
        "lpflow_lsbuf_lh_isowell_tap_1", "a211oi_4", "clkinv_16", "buf_1", "inv_1", "nand2_1",
        "a21oi_1", "ebufn_2", "dfxtp_1", "lpflow_lsbuf_lh_isowell_4", "xor3_1", "mux2_1", "maj3_1", "or2_2",
        "a222oi_1", "o2bb2a_1")),
    Kit("hs", "sky130hs", "templates/sky130_fd_sc_hs.toml", ("mux2_2", "buf_16", "xor3_1")),
)


# PLATFORM

def platform_settings(folder):
    """The few config.mk values that the flow's floorplan and global route read, $(PLATFORM_DIR) put in."""
    config = Path(folder) / "config.mk"
    if not config.is_file():
        raise CompareError(f"{config}: missing")
    found = {}
    for line in config.read_text().splitlines():
        match = re.match(r"export\s+(\w+)\s*\??=\s*(\S.*?)\s*$", line)
        if match and match.group(1) in SETTINGS:
            if match.group(1) in found:
                raise CompareError(f"{config}: {match.group(1)} is set twice")
            found[match.group(1)] = match.group(2).replace("$(PLATFORM_DIR)", str(folder))
    for key in SETTINGS:
        if key not in found:
            raise CompareError(f"{config}: no {key}")
        if "$" in found[key]:
            raise CompareError(f"{config}: {key} = {found[key]} names a variable that is not read here")
    for key in ("TECH_LEF", "SC_LEF", "FASTROUTE_TCL"):
        if not Path(found[key]).is_file():
            raise CompareError(f"{config}: {key} {found[key]} is missing")
    if not (Path(folder) / "make_tracks.tcl").is_file():
        raise CompareError(f"{folder}: no make_tracks.tcl")
    return found


# PLACEMENT
# Cells one row high go in row 0 (N) or row 1 (FS), two rows high from row 2, so that both their rows sit on
# rows. Every cell starts a whole number of sites from the die origin, which is where make_tracks starts the
# tracks, so the tracks fall in each cell as the access check counts them from the row origin.

@dataclass(frozen=True)
class Placed:
    name: str
    master: str
    x: int
    y: int
    orientation: str
    pins: tuple


def placement(cells, orientation, site, row):
    """(instances, die width) for cells [(master, width, height, signal pins)], all in one orientation, in the
    order given."""
    ends = {}
    instances = []
    for master, width, height, pins in cells:
        rows, left = divmod(height, row)
        if left or rows not in (1, 2):
            raise CompareError(f"{master}: {height} database units high, which is neither one row nor two")
        if width % site:
            raise CompareError(f"{master}: {width} database units wide, no whole number of sites")
        first = ORIENTATIONS.index(orientation) if rows == 1 else 2
        x = ends.get(first, GAP_SITES * site)
        instances.append(Placed(f"{master.split('__')[-1]}_{orientation}", master, x, first * row, orientation,
                                tuple(pins)))
        ends[first] = x + width + GAP_SITES * site
    return instances, max(ends.values(), default=GAP_SITES * site)


def def_text(design, instances, site_name, site, row, die_width):
    for instance in instances:
        for name in (instance.name, *instance.pins):
            if not re.fullmatch(r"\w+", name):
                raise CompareError(f"{instance.master}: {name} would need escaping in DEF")
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {design} ;",
             f"UNITS DISTANCE MICRONS {DEF_UNITS} ;", f"DIEAREA ( 0 0 ) ( {die_width} {ROWS * row} ) ;"]
    lines += [f"ROW ROW_{number} {site_name} 0 {number * row} {ORIENTATIONS[number % 2]} DO {die_width // site} BY 1 "
              f"STEP {site} 0 ;" for number in range(ROWS)]
    lines.append(f"COMPONENTS {len(instances)} ;")
    lines += [f"- {instance.name} {instance.master} + PLACED ( {instance.x} {instance.y} ) {instance.orientation} ;"
              for instance in instances]
    lines.append("END COMPONENTS")
    nets = [(instance.name, pin) for instance in instances for pin in instance.pins]
    lines.append(f"NETS {len(nets)} ;")
    lines += [f"- {name}_{pin} ( {name} {pin} ) + USE SIGNAL ;" for name, pin in nets]
    lines += ["END NETS", "END DESIGN", ""]
    return "\n".join(lines)


# ROUTER RUN

def pin_access_summary(text, where):
    """The figures of the router's pin access summary, {name: count}."""
    start = text.find("[INFO DRT-0165] Start pin access.")
    end = text.find("[INFO DRT-0166] Complete pin access.")
    if start < 0 or end < start:
        raise CompareError(f"{where}: no complete pin access in the log")
    figures = {}
    for line in text[start:end].splitlines():
        if not line.startswith("#"):
            continue
        match = re.fullmatch(r"#(\w+(?: +\w+)?) *= *(\d+) *", line)
        if match is None:
            raise CompareError(f"{where}: unparsed summary line {line!r}")
        name = " ".join(match.group(1).split())
        if name in figures:
            raise CompareError(f"{where}: #{name} given twice")
        figures[name] = int(match.group(2))
    for name in SUMMARY:
        if name not in figures:
            raise CompareError(f"{where}: no #{name} line")
    return figures


def route_access(settings, folder, placement_def):
    """Runs pin access on the placement; returns the router's dump and its summary figures."""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise CompareError("openroad is not on PATH")
    database = placement_def.with_suffix(".odb")
    log = placement_def.with_suffix(".log")
    database.unlink(missing_ok=True)
    environment = dict(os.environ, **settings, PLATFORM_DIR=str(folder), PLACEMENT_DEF=str(placement_def),
                       ACCESS_ODB=str(database))

    # Give glibc's malloc a deep per-thread cache, which cuts pin access time by about a quarter, because the
    # router's design-rule checks spend a third of their time in malloc and free.
    environment.setdefault("GLIBC_TUNABLES", MALLOC_TUNING)
    run = subprocess.run([openroad, "-no_splash", "-no_init", "-exit", "-threads", "1",
                          str(HERE / "kit_pin_access.tcl")], env=environment, capture_output=True, text=True,
                         timeout=TIMEOUT)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not database.is_file():
        tail = " | ".join((run.stdout + run.stderr).strip().splitlines()[-3:])
        raise CompareError(f"openroad failed on {placement_def.name} ({run.returncode}), see {log}: {tail}")
    errors = [line for line in run.stdout.splitlines() if line.startswith("[ERROR")]
    if errors:
        raise CompareError(f"{log}: {errors[0]}")
    return dump(database, placement_def.with_suffix(".json")), pin_access_summary(run.stdout, log)


def ports_without_points(dumped):
    """(instance, pin, port, ports) of every LEF port of a signal pin with a net where the router stored no
    point, ports counted from 1."""
    found = []
    for instance in dumped["instances"]:
        for pin, info in sorted(instance["pins"].items()):
            used = {point[3] for point in dumped["points"].get(f"{instance['master']}/{pin}", [])}
            if info["net"]:
                found += [(instance["name"], pin, port + 1, info["ports"]) for port in range(info["ports"])
                          if port not in used]
    return found


def check_summary(dumped, summary, where):
    """The router's count of ports with no point is the dump's own. #stdCellPinNoAp counts the LEF ports of
    each unique instance that got no access point, not pins, because a pin with no point on any port stops
    pin_access (DRT-0073). Every master sits once in a database, so each instance is a unique instance of its
    own."""
    if summary["unique instances"] != summary["scanned instances"]:
        raise CompareError(f"{where}: {summary['unique instances']} unique instances of "
                           f"{summary['scanned instances']}, so some instance shares its access points")
    found = ports_without_points(dumped)
    if len(found) != summary["stdCellPinNoAp"]:
        raise CompareError(f"{where}: #stdCellPinNoAp = {summary['stdCellPinNoAp']}, but the dump has "
                           f"{len(found)} ports with no point")
    return found


def check_frame(dumped, instances, template, per_um):
    """The block holds the instances as written, and the li1 x and met1 y tracks fall from every row origin as
    the access check counts them."""
    if "rows" not in dumped or "tracks" not in dumped:
        raise CompareError("the router's dump has no rows or tracks")
    placed = {instance["name"]: instance for instance in dumped["instances"]}
    for instance in instances:
        found = placed.get(instance.name)
        if found is None or (found["master"], found["orientation"], found["origin"]) != (
                instance.master, instance.orientation, [instance.x, instance.y]):
            raise CompareError(f"{instance.name}: the router's block does not hold it as placed")
    if not dumped["rows"] or any(row["site"] != template.site_name for row in dumped["rows"]):
        raise CompareError(f"the router's block has no rows, or rows of a site other than {template.site_name}")

    tracks = template.tracks
    for layer, axis, pitch_key, offset_key in (("li1", "x", "li1_x_pitch_um", "li1_x_offset_um"),
                                               ("met1", "y", "met1_y_pitch_um", "met1_y_offset_um")):
        pitch, offset = (round(tracks[key] * per_um) for key in (pitch_key, offset_key))
        patterns = dumped["tracks"].get(layer, {}).get(axis, [])
        if len(patterns) != 1:
            raise CompareError(f"the router's block has {len(patterns)} {layer} {axis} track patterns, not one")
        origin, _, step = patterns[0]
        if step != pitch:
            raise CompareError(f"{layer} {axis} tracks every {step} database units against the template's {pitch}")
        for row in dumped["rows"]:
            start = row["origin"][0 if axis == "x" else 1]
            if (origin - start - offset) % pitch:
                raise CompareError(f"{row['name']}: the {layer} {axis} tracks start at {origin}, which is no whole "
                                   f"number of pitches past {offset} from the row origin {start}")


@dataclass
class KitRun:
    kit: Kit
    template: object
    library: Library
    settings: dict
    gds: list
    template_lef: bool               # the template names the platform's LEF
    placements: list                 # (orientation, [Placed], DEF path)
    pins: list = None                # PinResult of pin_access.results
    summaries: dict = None           # orientation -> the router's pin access summary
    portless: dict = None            # orientation -> ports_without_points()
    per_um: int = None


def prepare(kit, flow_home, out):
    """A kit's platform settings, library and placements, with the DEF of each orientation written."""
    folder = Path(flow_home) / "platforms" / kit.platform
    settings = platform_settings(folder)
    template = load_template(ROOT / kit.template)
    if settings["PLACE_SITE"] != template.site_name:
        raise CompareError(f"{kit.platform} places on {settings['PLACE_SITE']}, {kit.template} on "
                           f"{template.site_name}")
    gds = sorted(str(path) for path in (folder / "gds").glob("*.gds"))
    if not gds:
        raise CompareError(f"{folder / 'gds'}: no GDS")
    library = Library(template, gds, [settings["SC_LEF"]])
    named = [Path(path).resolve() for path in inputs(template.lef, f"{template.path} lef")]

    cells = []
    for short in kit.cells:
        master = f"{template.library}__{short}"
        try:
            cell = library.cell(master)
            width, height = (cell.dbu_of(value) for value in cell.macro.size)
        except AuditError as error:
            raise CompareError(str(error)) from None
        cells.append((master, width, height, [pin.name for pin in cell.macro.pins if pin.use not in SUPPLY_USES]))
    site, row = round(template.site_width * DEF_UNITS), round(template.row_height * DEF_UNITS)

    folder_out = Path(out) / kit.label
    folder_out.mkdir(parents=True, exist_ok=True)
    placements = []
    for orientation in ORIENTATIONS:
        instances, die_width = placement(cells, orientation, site, row)
        path = folder_out / f"{kit.label}_{orientation}.def"
        path.write_text(def_text(f"kit_{kit.label}_{orientation}", instances, template.site_name, site, row,
                                 die_width))
        placements.append((orientation, instances, path))
    return KitRun(kit, template, library, settings, gds, named == [Path(settings["SC_LEF"]).resolve()], placements)


def run_kits(kits, flow_home, out, jobs):
    """Runs the router on every placement, jobs at once with one thread each, and compares each kit's points."""
    runs = [prepare(kit, flow_home, out) for kit in kits]
    work = [(run, orientation, instances, path) for run in runs for orientation, instances, path in run.placements]
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        routed = list(pool.map(lambda job: route_access(job[0].settings, Path(flow_home) / "platforms" /
                                                        job[0].kit.platform, job[3]), work))
    for run in runs:
        dumps, run.summaries, run.portless = [], {}, {}
        for (owner, orientation, instances, _), (dumped, summary) in zip(work, routed):
            if owner is run:
                check_frame(dumped, instances, run.template, dumped["dbu_per_um"])
                run.portless[orientation] = check_summary(dumped, summary, f"{run.kit.platform} {orientation}")
                dumps.append(dumped)
                run.summaries[orientation] = summary
        run.per_um = dumps[0]["dbu_per_um"]
        run.pins = results(dumps, run.library, run.template)
    return runs

# REPORT

def simple_table(header, rows):
    """Lines of a reStructuredText simple table. A cell may be a list of lines; its row then goes on over
    continuation lines, whose first column is blank."""
    rows = [[item if isinstance(item, list) else [item] for item in row] for row in rows]
    widths = [max(len(line) for line in lines) for lines in zip(header, *(
        [max(cell, key=len) for cell in row] for row in rows))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda items: "  ".join(f"{item:<{width}}" for item, width in zip(items, widths)).rstrip()
    lines = [rule, line(header), rule]
    for row in rows:
        for index in range(max(len(cell) for cell in row)):
            lines.append(line([cell[index] if index < len(cell) else "" for cell in row]))
    return lines + [rule]


def wrapped(points, per_um, count=3):
    """shown() of the points, count to a line."""
    points = sorted(points)
    return [shown(points[start:start + count], per_um) for start in range(0, len(points), count)] or ["none"]


CHECK_ROWS = ("no on-track point (error)", "one point (warning)", "two points or more")
ROUTER_COLUMNS = ("on the check's crossings", "on a crossing that the check refuses", "off the tracks only", "none")


def router_class(result):
    """Where the router reached a pin, against the check's points. A crossing that the check refuses counts
    first, because it is a disagreement wherever else the router landed."""
    if result.tracked - result.audit:
        return ROUTER_COLUMNS[1]
    if result.tracked:
        return ROUTER_COLUMNS[0]
    return ROUTER_COLUMNS[2] if result.router else ROUTER_COLUMNS[3]


def breakdown(results):
    """Rows of the pins counted by the check's points and by where the router reached them."""
    counts = {(row, column): 0 for row in CHECK_ROWS for column in ROUTER_COLUMNS}
    for result in results:
        counts[(CHECK_ROWS[min(len(result.audit), 2)], router_class(result))] += 1
    return [[row] + [str(counts[(row, column)]) for column in ROUTER_COLUMNS] for row in CHECK_ROWS]


def report(runs):
    """Lines of the comparison: the router's summaries, the inputs, the table of pins and the disagreements."""
    summary_rows, pin_rows, misses, read, ports = [], [], [], [], []
    for run in runs:
        summary_rows += [[run.kit.platform, orientation] + [str(run.summaries[orientation][name]) for name in SUMMARY]
                         for orientation in ORIENTATIONS]
        for orientation in ORIENTATIONS:
            ports.append(f"- {run.kit.platform} {orientation}: " + (", ".join(
                f"{name} {pin} port {port} of {count}" for name, pin, port, count in run.portless[orientation])
                or "none"))
        named = "the template's own" if run.template_lef else "not the LEF that the template names"
        read.append(f"- {run.kit.platform}: {shown_path(run.settings['SC_LEF'])} ({named}) and "
                    f"{', '.join(shown_path(path) for path in run.gds)}")
        for result in ordered(run):
            pin_rows.append([f"{run.kit.label} {result.master.split('__')[-1]}", result.orientation, result.pin,
                             "no" if result.misses else "yes", wrapped(result.tracked, run.per_um),
                             str(len(result.router - result.tracked)), wrapped(result.audit, run.per_um)])
            misses += result.misses

    head = ["Platform", "Flip", "Instances", "Unique", "#stdCellPinCnt", "#stdCellGenAp", "#stdCellValidViaAp",
            "#stdCellValidPlanarAp", "#stdCellPinNoAp"]
    agree = sum(1 for row in pin_rows if row[3] == "yes")
    lines = ["The router's pin access summary of each run, one database per platform and flip:", ""]
    lines += simple_table(head, summary_rows)
    lines += ["", "#stdCellPinNoAp counts the LEF ports that got no access point in each unique instance (here "
              "each instance), not pins. A pin with no point on any port stops pin_access (DRT-0073), so a port "
              "counted here belongs to a pin that the router reached through another port. The ports with no "
              "point:", ""] + ports
    lines += ["", "The router and the access check read the same cell LEF and GDS:", ""] + read
    lines += ["", f"{len(pin_rows)} pins compared, {agree} agree, {len(misses)} disagreements. Points are in um from "
              "the instance's lower left as placed, and the router's points off the tracks are counted.", ""]
    lines += ["The pins by the check's points and where the router reached them:", ""]
    lines += simple_table(["Check", *(f"Router {column}" for column in ROUTER_COLUMNS)],
                          breakdown([result for run in runs for result in ordered(run)]))
    lines += ["", "Each pin:", ""]
    lines += simple_table(["Cell", "Flip", "Pin", "Agree", "Router on track", "Off track", "Check"], pin_rows)
    lines += ["", "Disagreements:", ""] + ([f"- {miss}" for miss in misses] or ["- none"])
    return lines


def ordered(run):
    """The pins of a run in the order of the kit's cell list, N before FS."""
    order = {f"{run.template.library}__{short}": index for index, short in enumerate(run.kit.cells)}
    return sorted(run.pins, key=lambda result: (order[result.master], ORIENTATIONS.index(result.orientation)))


def expectations(runs):
    """TOML of every compared pin: an empty string where router and check agree, else the disagreements, the
    form of tests/cases/kit_pin_access.toml."""
    lines = []
    for run in runs:
        pins = {}
        for result in ordered(run):
            pins.setdefault(result.master, {}).setdefault(result.pin, []).extend(result.misses)
        for master, found in pins.items():
            lines += ["", f"[{master}]"] + [f"{pin} = {json.dumps('; '.join(misses))}" for pin, misses in found.items()]
    head = ["# Every signal pin that block/kit_pin_access.py compares, with the disagreements of the router's pin",
            "# access and the access check in N and FS, or an empty string where they agree. The script writes it",
            "# as build/kit_pin_access/kit_pin_access.toml."]
    return "\n".join(head + lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Places a fixed list of kit cells in N and FS on the sky130hd and "
                                                 "sky130hs platforms, runs the router's pin access on them and "
                                                 "compares its points with the access check's. Exit 0 once the "
                                                 "comparison is written, whatever it found, and 2 where it could "
                                                 "not run.")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=2, help="router runs at once, one thread each")
    args = parser.parse_args(argv)
    start = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME", "")
    outputs = {suffix: args.out / f"kit_pin_access.{suffix}" for suffix in ("rst", "toml", "json")}
    try:
        for path in outputs.values():
            path.unlink(missing_ok=True)
        if not flow_home or not Path(flow_home).is_dir():
            raise CompareError("$FLOW_HOME is not set or no folder")
        runs = run_kits(KITS, flow_home, args.out, args.jobs)
    except (CompareError, TemplateError, AuditError, OSError, subprocess.TimeoutExpired) as error:
        print(f"kit_pin_access: {error}", file=sys.stderr)
        return 2

    lines = report(runs)
    entries = [{"kit": run.kit.label, "master": result.master, "orientation": result.orientation, "pin": result.pin,
                "placed": result.placed, "reached": result.reached,
                "router_on_track": sorted(result.tracked), "router_off_track": sorted(result.router - result.tracked),
                "audit": sorted(result.audit), "misses": result.misses} for run in runs for result in ordered(run)]
    summaries = {f"{run.kit.platform} {orientation}": dict(run.summaries[orientation],
                                                           ports_without_points=run.portless[orientation])
                 for run in runs for orientation in ORIENTATIONS}
    outputs["rst"].write_text("\n".join(lines) + "\n")
    outputs["toml"].write_text(expectations(runs))
    outputs["json"].write_text(json.dumps({"summaries": summaries, "pins": entries}, indent=1))
    print("\n".join(lines))
    print(f"\nkit_pin_access: {len(entries)} pins, {sum(len(entry['misses']) for entry in entries)} disagreements, "
          f"{time.monotonic() - start:.1f} s")
    return 0

if __name__ == "__main__":
    sys.exit(main())
