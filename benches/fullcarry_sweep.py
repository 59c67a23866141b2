#!/usr/bin/env python3
import argparse
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from carrymux_sweep import (CHAIN_SPACE, CONTACT_REGION, EDGE_KEEP, END_REGION, SITE,  # noqa: E402
                            STACK_REGION)
from hold import GMIN_LIMIT_PCT, BenchError, least_swing_pct, measure, move_pct, report  # noqa: E402
import hold_fullcarry  # noqa: E402
from hold_fullcarry import CELL  # noqa: E402
from sim import SimError  # noqa: E402
from sim.corners import corners as lock_corners  # noqa: E402
from sim.netlist import read_subckt  # noqa: E402

PORTS = ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT"]
LEAKAGE_LIMIT = 2.0          # the specification's fullcarry_hold_leakage, at tt
MODELS = {"hvt": "pfet_01v8_hvt", "pstd": "pfet_01v8", "plvt": "pfet_01v8_lvt",
          "nstd": "nfet_01v8", "nlvt": "nfet_01v8_lvt"}

# GDI NODES
# The nodes of hold_fullcarry by their schematic names, which key each corner's record.
NODES = ("X", "M")


class SweepError(Exception):
    pass


# FORMS
# Chains as in carrymux_sweep: the pfet row's regions with its gate columns between bars, the nfet row under the
# same columns, 'P/N' a split column. A column marked ^ holds a GDI node's pass devices. Stack nodes start with K.
# The chain that holds the XOR's pass devices comes first, so that its lvt pfet meets the cell's side edge.
# mux_gate is the net on the carry MUX's gates; assists name the nodes that have them.
FORMS = {
    "both": {
        "mux_gate": "X", "assists": ("X", "M"),
        "chains": ["B |A^| X |AB| KX |B/BB| VPWR |B| BB", "A |X^| M |XB/AB| KM |CB/BB| VPWR |CIN| CB",
                   "AB |A| VPWR |X| XB", "MB |M| VPWR |MB| COUT"]},
    "both_xr": {
        "mux_gate": "XR", "assists": ("X", "M"),
        "chains": ["B |A^| X |AB| KX |B/BB| VPWR |B| BB", "A |XR^| M |XB/AB| KM |CB/BB| VPWR |CIN| CB",
                   "XR |XB| VPWR |A| AB", "XB |X| VPWR |M| MB", "COUT |MB| VPWR"]},
    "both_xb": {
        "mux_gate": "XB", "assists": ("X", "M"),
        "chains": ["B |A^| X |AB| KX |B/BB| VPWR |B| BB", "CIN |XB^| M |AB/X| KM |BB/CB| VPWR |CIN| CB",
                   "AB |A| VPWR |X| XB", "MB |M| VPWR |MB| COUT"]},
    "x_only": {
        "mux_gate": "X", "assists": ("X",),
        "chains": ["B |A^| X |AB| KX |B/BB| VPWR |B| BB", "A |X^| M", "AB |A| VPWR |M| MB", "COUT |MB| VPWR"]},
    "m_only": {
        "mux_gate": "X", "assists": ("M",),
        "chains": ["B |A^| X", "A |X^| M |XB/AB| KM |CB/BB| VPWR |CIN| CB", "AB |A| VPWR |B| BB",
                   "XB |X| VPWR |M| MB", "COUT |MB| VPWR"]},
    "none": {
        "mux_gate": "X", "assists": (),
        "chains": ["B |A^| X", "A |X^| M", "BB |B| VPWR |M| MB", "COUT |MB| VPWR"]},
}


def selects(form):
    """The net on the pass devices' gates at each GDI node."""
    return {"X": "A", "M": FORMS[form]["mux_gate"]}


# SCHEMATICS

def schematic(design):
    """The candidate as a subcircuit with the library cell's name and ports: (text, device count)."""
    form = FORMS[design["form"]]
    gate = form["mux_gate"]
    low = design.get("all_lvt", False)
    p_plain = ("plvt", 0.42, 0.35) if low else ("hvt", 0.42, 0.15)
    n_plain = ("nlvt", 0.42, 0.15) if low else ("nstd", 0.42, 0.15)
    pass_p = (design["pp"], design["pw"], design["pl"])
    pass_n = (design["np"], design["nw"], design["nl"])
    restoring_p = (p_plain[0], design.get("ip", 0.42), p_plain[2])
    restoring_n = (n_plain[0], design.get("in", 0.42), n_plain[2])
    output_p = (p_plain[0], 1.0, p_plain[2])
    output_n = (n_plain[0], 0.65, n_plain[2])
    needs = {"BB"}
    if "X" in form["assists"]:
        needs |= {"AB"}
    if "M" in form["assists"]:
        needs |= {"AB", "CB", "XB"}
    if gate in ("XB", "XR"):
        needs |= {"XB"}

    groups = []
    inverters = [("AB", "A", "XPA", "XNA"), ("BB", "B", "XPB", "XNB"), ("CB", "CIN", "XPC", "XNC")]
    lines = []
    for out, source, pname, nname in inverters:
        if out in needs:
            lines += [(pname, f"{out} {source} VPWR VPB", p_plain), (nname, f"{out} {source} VGND VNB", n_plain)]
    groups.append(("INPUT INVERTERS", lines))
    groups.append(("GDI XOR", [("XPX", "X A B VPB", pass_p), ("XNX", "X A BB VNB", pass_n)]))
    if "X" in form["assists"]:
        groups.append(("XOR PULL-UP ASSIST, ON WHEN A IS HIGH AND B LOW",
                       [("XPXU1", "X AB KXP VPB", p_plain), ("XPXU2", "KXP B VPWR VPB", p_plain)]))
        groups.append(("XOR PULL-DOWN ASSIST, ON WHEN A AND B ARE LOW",
                       [("XNXD1", "X AB KXN VNB", n_plain), ("XNXD2", "KXN BB VGND VNB", n_plain)]))
    if "XB" in needs:
        groups.append(("XOR RESTORING INVERTER", [("XPXI", "XB X VPWR VPB", restoring_p),
                                                  ("XNXI", "XB X VGND VNB", restoring_n)]))
    if gate == "XR":
        groups.append(("RESTORED XOR", [("XPXR", "XR XB VPWR VPB", p_plain), ("XNXR", "XR XB VGND VNB", n_plain)]))
    if gate == "XB":
        groups.append(("GDI MUX OF THE CARRY", [("XPM", "M XB CIN VPB", pass_p), ("XNM", "M XB A VNB", pass_n)]))
        if "M" in form["assists"]:
            groups.append(("CARRY PULL-UP ASSIST, ON WHEN A AND B ARE HIGH",
                           [("XPMU1", "M AB KMP VPB", p_plain), ("XPMU2", "KMP BB VPWR VPB", p_plain)]))
            groups.append(("CARRY PULL-DOWN ASSIST, ON WHEN X IS HIGH AND CIN LOW",
                           [("XNMD1", "M X KMN VNB", n_plain), ("XNMD2", "KMN CB VGND VNB", n_plain)]))
    else:
        groups.append(("GDI MUX OF THE CARRY",
                       [("XPM", f"M {gate} A VPB", pass_p), ("XNM", f"M {gate} CIN VNB", pass_n)]))
        if "M" in form["assists"]:
            groups.append(("CARRY PULL-UP ASSIST, ON WHEN X AND CIN ARE HIGH",
                           [("XPMU1", "M XB KMP VPB", p_plain), ("XPMU2", "KMP CB VPWR VPB", p_plain)]))
            groups.append(("CARRY PULL-DOWN ASSIST, ON WHEN A AND B ARE LOW",
                           [("XNMD1", "M AB KMN VNB", n_plain), ("XNMD2", "KMN BB VGND VNB", n_plain)]))
    groups.append(("RESTORING INVERTER", [("XPMI", "MB M VPWR VPB", restoring_p),
                                          ("XNMI", "MB M VGND VNB", restoring_n)]))
    groups.append(("OUTPUT", [("XPO", "COUT MB VPWR VPB", output_p), ("XNO", "COUT MB VGND VNB", output_n)]))

    text = [f".subckt {CELL} {' '.join(PORTS)}"]
    count = 0
    for title, devices in groups:
        text.append(f"* {title}")
        for name, nodes, (flavour, w, l) in devices:
            text.append(f"{name} {nodes} sky130_fd_pr__{MODELS[flavour]} w={w:g} l={l:g}")
            count += 1
    return "\n".join(text + [".ends"]) + "\n", count


# SITE ESTIMATE
# The carry-mux sweep's figures: end, contact and stack regions, gate lengths, chain spacing and side keep.
# Checked on the carry-mux: its drawn chains (assist_both of carrymux_sweep) come to 5.07 um, 11 sites, which is
# what the generator draws for its design 10, and its lvt design 22 comes to carrymux_sweep's own figure
# (tests/test_fullcarry_sweep.py). Gates of unlike threshold in one chain stand apart by Magic's rules below,
# where the region between them is narrower.
PFET_APART = {frozenset(("hvt", "pstd")): 360,      # hvtp.4
              frozenset(("hvt", "plvt")): 740,      # lvtn.9 (Magic)
              frozenset(("pstd", "plvt")): 415}     # lvtn.3b
NFET_APART = {frozenset(("nstd", "nlvt")): 415}     # lvtn.3b
# A pfet that is not hvt at the cell's side edge: the rest of carrymux_sweep's LVT_PENALTY (590) once its
# 460 of lvtn.9 between gates is taken out.
SIDE_HOLE = 130


def column_flavours(column, design):
    """(pfet flavour, nfet flavour, gate length in nm) of a chain column."""
    if column.endswith("^"):
        return design["pp"], design["np"], round(max(design["pl"], design["nl"]) * 1000)
    if design.get("all_lvt"):
        return "plvt", "nlvt", 350
    return "hvt", "nstd", 150


def chains_width(chains, flavours):
    """Width in nm of diffusion chains side by side; flavours maps a column to (pfet, nfet, length nm)."""
    total = 2 * EDGE_KEEP + (len(chains) - 1) * CHAIN_SPACE
    for number, chain in enumerate(chains):
        tokens = [token.strip() for token in chain.split("|")]
        regions, columns = tokens[0::2], tokens[1::2]
        if len(regions) != len(columns) + 1 or not columns:
            raise SweepError(f"chain '{chain}' does not alternate regions and gates")
        kinds = [flavours(column) for column in columns]
        total += 2 * END_REGION + sum(kind[2] for kind in kinds)
        for index, region in enumerate(regions[1:-1]):
            base = STACK_REGION if region.startswith("K") else CONTACT_REGION
            left, right = kinds[index], kinds[index + 1]
            apart = max(PFET_APART.get(frozenset((left[0], right[0])), 0),
                        NFET_APART.get(frozenset((left[1], right[1])), 0))
            total += max(base, apart)
        if number == 0 and kinds[0][0] != "hvt":
            total += SIDE_HOLE
        if number == len(chains) - 1 and kinds[-1][0] != "hvt":
            total += SIDE_HOLE
    return total


def estimated_sites(design):
    """Sites from the diffusion chains' widths alone, before any layout: (sites, width in um)."""
    total = chains_width(FORMS[design["form"]]["chains"], lambda column: column_flavours(column, design))
    return math.ceil(total / SITE), total / 1000


# THE BENCH
# hold_fullcarry's bench, whose engine judges X and M from one transient and one DC run and solves each node
# again against its conducting pass device alone.

def bench(netlist, corner, folder, form):
    ports = read_subckt(netlist, CELL).ports
    if ports != PORTS:
        raise BenchError(f"{netlist}: ports {' '.join(ports)}, want {' '.join(PORTS)}")
    return hold_fullcarry.bench(netlist, corner, folder, carry_select=selects(form)["M"])


def node_figures(hold, result, node):
    """One GDI node's own figures from the engine's runs: swing, its move under the gmin cut, settling, and the
    second simulation at its worst arrival."""
    entries = result.entries
    wants = {node.net: {entry.index: node.function(hold.levels(entry.state)) for entry in entries}}
    swing = least_swing_pct(entries, "node_v", wants, hold.vdd)
    cut = least_swing_pct(entries, "node_v", wants, hold.vdd, cut=True)
    settles = {entry.label(): entry.node_settle_ns[node.net] for entry in entries if entry.index}
    unsettled = [label for label, settle in settles.items() if settle is None]
    worst, second, cross = result.crosses[node.net]
    return {
        "swing_pct": swing,
        "gmin_move_pct": move_pct(swing, cut),
        "unsettled": unsettled,
        "settle_ns": max(settles.values()) if settles and not unsettled else None,
        "worst": worst.label(),
        "worst_v": worst.node_v[node.net],
        "second_v": second,
        "cross_pct": cross,
    }


def measure_corner(hold):
    """The engine's figures and self-checks of one corner, and each node's own figures. The cell's wrong
    arrivals are counted apart from the self-checks."""
    results, values, failures = measure(hold)
    failures = [failure for failure in failures if failure not in results["d"].wrong]
    nodes = {}
    for node in results["d"].part.nodes:
        found = node_figures(hold, results["d"], node)
        nodes[node.net.upper()] = found

        # The engine cuts gmin on the least swing of the two nodes, so the other node's move is checked here.
        if found["gmin_move_pct"] >= GMIN_LIMIT_PCT:
            failures.append(f"a tenfold cut of gmin moves the swing of {node.net} by {found['gmin_move_pct']:.3g} %")
    return results, values, nodes, failures


def node_lines(nodes):
    return "".join(f"{node}: swing {found['swing_pct']:.4g} %, unsettled {len(found['unsettled'])}, worst "
                   f"{found['worst']} at {found['worst_v']:.4g} V, second simulation {found['second_v']:.4g} V\n"
                   for node, found in nodes.items())


# ONE CANDIDATE AT ONE CORNER

def evaluate(design, corner, folder, netlist=None):
    """One corner of a candidate's schematic, or of an extracted netlist drawn from it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        netlist = folder / "candidate.spice"
        netlist.write_text(schematic(design)[0])
    try:
        hold = bench(netlist, corner, folder, design["form"])
        results, values, nodes, failures = measure_corner(hold)
    except SimError as error:
        return {"error": str(error)}
    (folder / "hold_fullcarry.txt").write_text(report(hold, results, values, failures) + node_lines(nodes))
    record = {name: values.get(name) for name in ("leakage_max_pw", "peer_leakage_max_pw", "leakage_ratio",
                                                  "output_swing_pct", "delay_max_ns", "peer_delay_max_ns",
                                                  "gmin_move_pct", "leakage_cross_pct")}
    wrong = {message.split(":")[0].split(" ", 1)[1] for message in results["d"].wrong}
    record["wrong"] = len(wrong | set(results["d"].unsettled))
    record["wrong_output"] = len(wrong)
    record["first_wrong"] = results["d"].wrong[:2]
    record["nodes"] = {node: {key: found[key] for key in ("swing_pct", "settle_ns", "worst", "worst_v", "second_v",
                                                          "cross_pct")} | {"unsettled": len(found["unsettled"])}
                       for node, found in nodes.items()}
    record["self_checks"] = failures
    return record


# CHOICE

def checked(candidate, names):
    """A candidate's record, each corner of names either an error or complete; anything else stops the sweep."""
    try:
        corners = candidate["corners"]
        if sorted(corners) != sorted(names):
            raise SweepError(f"corners {sorted(corners)}")
        if not isinstance(candidate["sites"], int) or candidate["sites"] <= 0:
            raise SweepError(f"sites {candidate['sites']!r}")
        for corner, record in corners.items():
            if "error" in record:
                if not isinstance(record["error"], str):
                    raise SweepError(f"{corner}: error {record['error']!r}")
                continue
            for key in ("leakage_ratio", "output_swing_pct"):
                if not isinstance(record[key], (int, float)) or not math.isfinite(record[key]):
                    raise SweepError(f"{corner}: {key} {record[key]!r}")
            delay = record["delay_max_ns"]
            if delay is not None and (not isinstance(delay, (int, float)) or not math.isfinite(delay)):
                raise SweepError(f"{corner}: delay_max_ns {delay!r}")
            if not isinstance(record["wrong"], int) or record["wrong"] < 0:
                raise SweepError(f"{corner}: wrong {record['wrong']!r}")
            if not isinstance(record["self_checks"], list):
                raise SweepError(f"{corner}: self_checks {record['self_checks']!r}")
            if sorted(record["nodes"]) != sorted(NODES):
                raise SweepError(f"{corner}: nodes {sorted(record['nodes'])}")
    except (KeyError, TypeError, AttributeError) as error:
        raise SweepError(f"candidate {candidate.get('number', '?')}: garbled record ({error!r})") from None
    except SweepError as error:
        raise SweepError(f"candidate {candidate.get('number', '?')}: garbled record, {error}") from None
    return candidate


def correct(corners):
    """Right at every corner: every output level and edge, every GDI node settled, every self-check held."""
    for record in corners.values():
        if "error" in record or record["wrong"] or record["self_checks"] or record["delay_max_ns"] is None:
            return False
    return True


# Sites of the designs that cells/subcell__fullcarry_1/layout.py has drawn, which count before the estimate.
# Design 13 needs 17 because lvtn.3b keeps each lvt pass nfet 0.415 um from its neighbour along the diffusion.
DRAWN = {11: 16, 13: 17}


def sites_of(candidate):
    return DRAWN.get(candidate["number"], candidate["sites"])


def choose(candidates, count=None):
    """Right at every corner of the specification and within the leakage limit at tt, then fewest sites, drawn
    where the design has been drawn and estimated otherwise, then the fastest slowest edge over the corners.
    Every candidate must have a sound record; count, when given, is how many there are."""
    if count is not None:
        numbers = sorted(candidate.get("number") for candidate in candidates)
        if numbers != list(range(count)):
            missing = sorted(set(range(count)) - set(numbers))
            raise SweepError(f"no record of candidates {missing}" if missing else f"candidate records {numbers}")
    names = list(lock_corners())
    fitting = [candidate for candidate in (checked(candidate, names) for candidate in candidates)
               if correct(candidate["corners"]) and candidate["corners"]["tt"]["leakage_ratio"] <= LEAKAGE_LIMIT]
    if not fitting:
        return None
    return min(fitting, key=lambda c: (sites_of(c), max(r["delay_max_ns"] for r in c["corners"].values())))


# CANDIDATES

def design(form, pp="hvt", pw=0.42, pl=0.15, np="nstd", nw=0.42, nl=0.15, **more):
    return {"form": form, "pp": pp, "pw": pw, "pl": pl, "np": np, "nw": nw, "nl": nl, **more}


def designs():
    # pfet_01v8_lvt has no model bin below L 0.35.
    found = [design("both"), design("both", pw=0.84), design("both", pw=0.84, nw=0.84), design("both", nw=0.84),
             design("both", pp="pstd"), design("both", pp="plvt", pl=0.35), design("both", pp="plvt", pl=1.0),
             design("both", np="nlvt"), design("both", np="nlvt", nl=0.5),
             design("both_xr"), design("both_xr", pw=0.84),
             design("both_xb"), design("both_xb", pw=0.84, nw=0.84), design("both_xb", np="nlvt"),
             design("x_only"), design("x_only", pp="plvt", pl=0.35, np="nlvt"),
             design("m_only"), design("m_only", pp="plvt", pl=0.35, np="nlvt"),
             design("none"), design("none", pw=0.84, nw=0.84), design("none", pp="plvt", pl=0.35, np="nlvt"),
             design("none", pp="plvt", pl=0.35, np="nlvt", all_lvt=True),
             design("none", pp="plvt", pw=0.84, pl=0.35, np="nlvt", nw=0.84, all_lvt=True)]
    return found


FLAVOUR_NAMES = {"hvt": "hvt", "pstd": "std", "plvt": "lvt", "nstd": "std", "nlvt": "lvt"}


def describe(design):
    text = f"p {FLAVOUR_NAMES[design['pp']]} {design['pw']:g}/{design['pl']:g}, " \
           f"n {FLAVOUR_NAMES[design['np']]} {design['nw']:g}/{design['nl']:g}"
    if design.get("all_lvt"):
        text += ", every device lvt"
    return text


# TABLE

def number(value, digits=3):
    return "" if value is None else f"{value:.{digits}g}"


def table_rst(table, extracted, chosen, run):
    """The schematic candidates' rows, then the rows of extracted netlists, each marked with its candidate."""
    names = list(lock_corners())
    rows = []
    for row, drawn in [(row, False) for row in table] + [(row, True) for row in extracted]:
        corners = [row["corners"][name] for name in names]
        if drawn:
            label, sites = f"{row['number']} extracted", f"{row['sites']} (drawn)"
        else:
            label = str(row["number"]) + (" (chosen)" if row["number"] == chosen else "")
            sites = f"{row['sites']}, {DRAWN[row['number']]} drawn" if row["number"] in DRAWN else str(row["sites"])
        head = [label, row["design"]["form"], describe(row["design"]), str(row["devices"]), sites]
        if any("error" in record for record in corners):
            error = next(record["error"] for record in corners if "error" in record)
            rows.append(head + [f"error: {error[:80]}"] + [""] * 6)
            continue
        tt = row["corners"]["tt"]
        rows.append(head + [
            f"{number(tt['leakage_max_pw'], 4)} / {number(tt['peer_leakage_max_pw'], 4)} "
            f"({number(tt['leakage_ratio'], 4)})",
            " / ".join(str(record["wrong"]) for record in corners),
            " / ".join(f"{record['nodes']['X']['swing_pct']:.1f}" for record in corners),
            " / ".join(f"{record['nodes']['M']['swing_pct']:.1f}" for record in corners),
            " / ".join(f"{record['output_swing_pct']:.1f}" for record in corners),
            " / ".join(f"{number(record['delay_max_ns'])} ({number(record['peer_delay_max_ns'])})"
                       for record in corners),
        ])
    header = ["Design", "Form", "Pass devices, W/L um", "Devices", "Sites, estimated",
              "Hold power at tt, pW: cell / maj3_1 (ratio)",
              f"Arrivals of 57 with a wrong level or an unsettled node, {' / '.join(names)}",
              f"X swing, % of vdd, {' / '.join(names)}", "M swing, % of vdd", "Output swing, % of vdd",
              "Slowest output edge, ns (maj3_1)"]
    lines = [f".. Written by benches/fullcarry_sweep.py; do not edit. {run}", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 6 8 18 5 5 12 10 9 9 9 14", ""]
    for entries in [header] + rows:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}" for entry in entries[1:]]
    return "\n".join(lines) + "\n"


def runs_named(table, extracted):
    text = f"Runs: {', '.join(sorted({row['run'] for row in table}))}."
    if extracted:
        text += f" Extracted rows: {', '.join(sorted({row['run'] for row in extracted}))}."
    return text


def run_name(what):
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    dirty = " with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    return f"{what} at {commit}{dirty}, {date.today().isoformat()}"


def read_rows(path, candidates):
    """Rows of an earlier record, kept only while their candidate is unchanged."""
    rows = {row["number"]: row for row in json.loads(path.read_text())} if path.is_file() else {}
    return {key: row for key, row in rows.items() if key < len(candidates) and row.get("design") == candidates[key]}


def main():
    parser = argparse.ArgumentParser(description="full-adder carry forms at the specification's corners beside maj3_1")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--out", default=str(ROOT / "build" / "fullcarry_sweep"),
                        help="run folders and the records sweep.json and extracted.json")
    parser.add_argument("--design", type=int, action="append", help="only these candidates, by number")
    parser.add_argument("--extracted", help="an extracted netlist of the drawn cell, run as a row of its own "
                                            "beside the one --design that it is drawn from")
    parser.add_argument("--sites", type=int, help="the drawn cell's width in sites, with --extracted")
    parser.add_argument("--table", default=str(ROOT / "doc" / "fullcarry_sweep.rst"))
    parser.add_argument("--run", help="names the run in the table (default: the target, commit and date)")
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from the record of earlier runs")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    candidates = designs()
    numbers = arguments.design or list(range(len(candidates)))
    if any(not 0 <= number < len(candidates) for number in numbers):
        parser.error(f"designs are numbered 0 to {len(candidates) - 1}")
    if arguments.extracted and (arguments.design is None or len(numbers) != 1 or arguments.sites is None):
        parser.error("--extracted takes one --design, the candidate that the cell is drawn from, and --sites")
    if arguments.sites is not None and not arguments.extracted:
        parser.error("--sites goes with --extracted")
    if arguments.table_only and arguments.extracted:
        parser.error("--table-only runs nothing, so it takes no --extracted")

    try:
        corners = lock_corners()
        devices = len(read_subckt(arguments.extracted, CELL).devices) if arguments.extracted else None
    except SimError as error:
        print(f"fullcarry_sweep: {error}", file=sys.stderr)
        return 2
    if arguments.table_only:
        jobs, run = [], None
    else:
        jobs = [(number, name) for number in numbers for name in corners]
        what = "make sweep-fullcarry"
        if arguments.extracted:
            what = f"fullcarry_sweep.py --extracted {arguments.extracted}"
        run = arguments.run or run_name(what)

    def one(job):
        number, name = job
        folder = out / (f"extracted{number}" if arguments.extracted else f"design{number}") / name
        record = evaluate(candidates[number], corners[name], folder, arguments.extracted)
        print(f"design {number} {name}: {json.dumps(record)}", file=sys.stderr, flush=True)
        return job, record

    records = {}
    with ThreadPoolExecutor(arguments.jobs) as pool:
        for (number, name), record in pool.map(one, jobs):
            records.setdefault(number, {})[name] = record

    # RECORDS
    path, drawn_path = out / "sweep.json", out / "extracted.json"
    if arguments.table_only and not path.is_file():
        print(f"fullcarry_sweep: no record {path} to rewrite the table from", file=sys.stderr)
        return 1
    rows, drawn = read_rows(path, candidates), read_rows(drawn_path, candidates)
    for number in sorted(records):
        sites, width = estimated_sites(candidates[number])
        row = {"number": number, "design": candidates[number], "devices": schematic(candidates[number])[1],
               "sites": sites, "width_um": width, "corners": records[number], "run": run}
        if arguments.extracted:
            row.update(devices=devices, sites=arguments.sites, width_um=arguments.sites * SITE / 1000,
                       netlist=arguments.extracted)
            drawn[number] = row
        else:
            rows[number] = row
    table = [rows[key] for key in sorted(rows)]
    extracted = [drawn[key] for key in sorted(drawn)]
    if records and arguments.extracted:
        drawn_path.write_text(json.dumps(extracted, indent=1) + "\n")
    elif records:
        path.write_text(json.dumps(table, indent=1) + "\n")

    # TABLE
    try:
        best = choose(table, len(candidates))
    except SweepError as error:
        print(f"fullcarry_sweep: {error}", file=sys.stderr)
        return 1
    Path(arguments.table).write_text(table_rst(table, extracted, best["number"] if best else None,
                                               runs_named(table, extracted)))
    print(f"chosen: {best['number'] if best else 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
