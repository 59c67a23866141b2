#!/usr/bin/env python3
import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from hold import measure, overwrite_margin  # noqa: E402
import hold_carrymux  # noqa: E402
from sim import SimError  # noqa: E402
from sim.corners import corners as lock_corners  # noqa: E402

LEAKAGE_LIMIT = 2.0          # the specification's carrymux_hold_leakage
KEEPER_MARGIN_PCT = 10.0     # least overwrite margin of a keeper, % of vdd

# DIFFUSION CHAIN WIDTHS, nm (see doc/template.rst)
SITE = 480
END_REGION = 285             # licon.5c, licon, licon.11
CONTACT_REGION = 280         # licon.11, licon, licon.11
STACK_REGION = 210           # poly.2
CHAIN_SPACE = 270            # difftap.3
EDGE_KEEP = 145
LVT_PENALTY = 590            # lvtn.9 (Magic) to the next hvt gate, and lvtn.9 to the edge

# FORMS
# Each chain lists the pfet row with the gate columns between bars; the nfet row holds the same columns,
# and a column 'P/N' has split poly. A column marked ^ holds the pass devices and one marked * a keeper.
# Stack nodes (KP) need no contact.
CHAINS = {
    "full": ["B |A^| M |MB*| KP |MB*| VPWR |MB| X", "MB |M| VPWR"],
    "conditional": ["B |A^| M |MB*| KP |AB*| VPWR |A| AB", "MB |M| VPWR |MB| X"],
    "assist_down": ["B |A^| M |AB*| KP |MB*/BB| VPWR |B| BB", "AB |A| VPWR |M| MB", "X |MB| VPWR"],
    "assist_up": ["B |A^| M |AB*| KP |CB/MB*| VPWR |C| CB", "AB |A| VPWR |M| MB", "X |MB| VPWR"],
    "assist_both": ["B |A^| M |AB| KP |CB/BB| VPWR |C| CB", "AB |A| VPWR |B| BB", "MB |M| VPWR |MB| X"],
}
KEPT = {"full": ["MB"], "conditional": ["MB", "AB"], "assist_down": ["MB", "AB"], "assist_up": ["MB", "AB"],
        "assist_both": []}


def hvt(w, l=0.15):
    return ("pfet_01v8_hvt", w, l)


def nfet(w, l=0.15):
    return ("nfet_01v8", w, l)


def schematic(design):
    """The candidate as a subcircuit with the library cell's name and ports."""
    form = design["form"]
    kl = design.get("kl", 0.15)
    kw = design.get("kw", 0.42)
    pass_p = (design["pp"], design["pw"], design["pl"])
    devices = [("XPP", "M A B VPB", pass_p), ("XNP", "M A C VNB", nfet(design["nw"])),
               ("XPI", "MB M VPWR VPB", hvt(design["ip"])), ("XNI", "MB M VGND VNB", nfet(design["in"])),
               ("XPO", "X MB VPWR VPB", hvt(1.0)), ("XNO", "X MB VGND VNB", nfet(0.65))]
    if form != "full":
        devices += [("XPA", "AB A VPWR VPB", hvt(0.42)), ("XNA", "AB A VGND VNB", nfet(0.42))]
    if form in ("assist_down", "assist_both"):
        devices += [("XPB", "BB B VPWR VPB", hvt(0.42)), ("XNB", "BB B VGND VNB", nfet(0.42)),
                    ("XND1", "M AB KN VNB", nfet(0.42)), ("XND2", "KN BB VGND VNB", nfet(0.42))]
    if form in ("assist_up", "assist_both"):
        devices += [("XPC", "CB C VPWR VPB", hvt(0.42)), ("XNC", "CB C VGND VNB", nfet(0.42)),
                    ("XPU1", "M AB KP VPB", hvt(0.42)), ("XPU2", "KP CB VPWR VPB", hvt(0.42))]
    if form == "full":
        devices += [("XPK1", "M MB KP VPB", hvt(kw, kl)), ("XPK2", "KP MB VPWR VPB", hvt(kw, kl)),
                    ("XNK1", "M MB KN VNB", nfet(kw, kl)), ("XNK2", "KN MB VGND VNB", nfet(kw, kl))]
    if form in ("conditional", "assist_down"):
        devices += [("XPK1", "M AB KP VPB", hvt(kw, kl)), ("XPK2", "KP MB VPWR VPB", hvt(kw, kl))]
    if form in ("conditional", "assist_up"):
        devices += [("XNK1", "M MB KN VNB", nfet(kw, design.get("knl", kl))),
                    ("XNK2", "KN AB VGND VNB", nfet(kw, design.get("knl", kl)))]
    lines = [f".subckt {hold_carrymux.CELL} A B C VGND VNB VPB VPWR X"]
    lines += [f"{name} {nodes} sky130_fd_pr__{model} w={w:g} l={l:g}" for name, nodes, (model, w, l) in devices]
    return "\n".join(lines + [".ends"]) + "\n", len(devices)


def column_length(column, design):
    lengths = []
    for gate in column.split("/"):
        if gate.endswith("^"):
            lengths.append(design["pl"])
        elif gate.endswith("*"):
            lengths.append(max(design.get("kl", 0.15), design.get("knl", 0.15)))
        else:
            lengths.append(0.15)
    return round(max(lengths) * 1000)


def estimated_sites(design):
    """Sites from the diffusion chains' widths alone, before any layout."""
    chains = CHAINS[design["form"]]
    total = 2 * EDGE_KEEP + (len(chains) - 1) * CHAIN_SPACE
    for chain in chains:
        tokens = [token.strip() for token in chain.split("|")]
        regions, columns = tokens[0::2], tokens[1::2]
        total += 2 * END_REGION
        total += sum(STACK_REGION if region.startswith("K") else CONTACT_REGION for region in regions[1:-1])
        total += sum(column_length(column, design) for column in columns)
    if design["pp"] != "pfet_01v8_hvt":
        total += LVT_PENALTY
    return math.ceil(total / SITE), total / 1000


# ONE CANDIDATE AT ONE CORNER

def evaluate(design, corner, folder, netlist=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        text, _ = schematic(design)
        netlist = folder / "candidate.spice"
        netlist.write_text(text)
    hold = hold_carrymux.bench(netlist, lock_corners()[corner], folder)
    try:
        results, values, failures = measure(hold)
    except SimError as error:
        return {"error": str(error)}
    record = {name: values[name] for name in ("leakage_max_pw", "peer_leakage_max_pw", "leakage_ratio",
                                               "node_swing_pct", "output_swing_pct", "delay_max_ns",
                                               "peer_delay_max_ns", "node_settle_ns") if name in values}
    failed = {message.split(":")[0].split(" ", 1)[1] for message in results["d"].wrong}
    record["wrong"] = len(failed)
    record["first_wrong"] = results["d"].wrong[:2]
    record["unsettled"] = len(set(results["d"].unsettled) - failed)
    record["self_checks"] = [failure for failure in failures if failure not in results["d"].wrong]
    if KEPT[design["form"]]:
        try:
            record["keeper_margin_pct"], record["threshold_v"] = overwrite_margin(
                hold, hold.parts[0], results, KEPT[design["form"]])
        except SimError as error:
            record["keeper_error"] = str(error)
    return record


def correct(records):
    """Right at every corner: every level, every node settled, every keeper overwritten, and the bench's
    own cross-checks held."""
    for record in records.values():
        if "error" in record or record["wrong"] or record["unsettled"] or "keeper_error" in record \
                or record["self_checks"]:
            return False
        if record.get("keeper_margin_pct", math.inf) < KEEPER_MARGIN_PCT:
            return False
    return True


def choose(candidates):
    """First right at every corner and within the leakage limit at tt, then fewest sites, then fastest."""
    fitting = [c for c in candidates if correct(c["corners"]) and c["corners"]["tt"]["leakage_ratio"] <= LEAKAGE_LIMIT]
    if not fitting:
        return None
    return min(fitting, key=lambda c: (c["sites"], max(r["delay_max_ns"] for r in c["corners"].values())))


def designs():
    found = []
    for pp, pw, pl in (("pfet_01v8_lvt", 0.84, 1.0), ("pfet_01v8_lvt", 0.42, 1.0)):
        found.append({"form": "full", "pp": pp, "pw": pw, "pl": pl, "nw": 0.65, "ip": 0.84, "in": 0.42, "kl": 4.0})
    found += [
        {"form": "conditional", "pp": "pfet_01v8_hvt", "pw": 1.68, "pl": 0.15, "nw": 0.65, "ip": 1.68, "in": 0.42},
        {"form": "conditional", "pp": "pfet_01v8_hvt", "pw": 0.84, "pl": 0.15, "nw": 0.65, "ip": 0.84, "in": 0.42},
        {"form": "conditional", "pp": "pfet_01v8_lvt", "pw": 0.84, "pl": 1.0, "nw": 0.65, "ip": 0.84, "in": 0.42,
         "knl": 1.0},
    ]
    for ip, in_, kl in ((0.84, 0.42, 0.15), (0.42, 0.84, 0.15), (0.42, 0.84, 1.0)):
        found.append({"form": "assist_down", "pp": "pfet_01v8_hvt", "pw": 0.84, "pl": 0.15, "nw": 0.65,
                      "ip": ip, "in": in_, "kl": kl})
    for ip, in_ in ((0.84, 0.42), (1.68, 0.42)):
        found.append({"form": "assist_up", "pp": "pfet_01v8_hvt", "pw": 0.84, "pl": 0.15, "nw": 0.65,
                      "ip": ip, "in": in_})
    for pw in (0.42, 0.84):
        for nw in (0.42, 0.65):
            for ip, in_ in ((0.42, 0.42), (0.84, 0.42), (0.42, 0.84)):
                found.append({"form": "assist_both", "pp": "pfet_01v8_hvt", "pw": pw, "pl": 0.15, "nw": nw,
                              "ip": ip, "in": in_})
    found.append({"form": "assist_both", "pp": "pfet_01v8_lvt", "pw": 0.84, "pl": 0.35, "nw": 0.65,
                  "ip": 0.84, "in": 0.42})
    return found


def describe(design):
    flavour = design["pp"].split("_")[-1]
    text = f"{design['form']}, pass p {flavour} {design['pw']:g}/{design['pl']:g}, pass n {design['nw']:g}, " \
           f"inverter {design['ip']:g}/{design['in']:g}"
    if design["form"] != "assist_both":
        text += f", keeper L {design.get('kl', 0.15):g}"
        if "knl" in design:
            text += f" (n {design['knl']:g})"
    return text


# TABLE

def cell(record, key, digits=3):
    value = record.get(key)
    return "" if value is None else f"{value:.{digits}g}"


def table_rst(table, extracted, chosen, run):
    names = list(lock_corners())
    rows = []
    for row in table + extracted:
        corners = row["corners"]
        if any("error" in corners[corner] for corner in names):
            rows.append([row["label"], describe(row["design"]), str(row["devices"]), str(row["sites"]),
                         "error: " + next(corners[c]["error"] for c in names if "error" in corners[c])[:60],
                         "", "", ""])
            continue
        tt = corners["tt"]
        margins = [corners[c].get("keeper_margin_pct") for c in names]
        rows.append([
            row["label"] + (" (chosen)" if chosen is not None and row.get("number") == chosen and
                            row["label"].isdigit() else ""),
            describe(row["design"]), str(row["devices"]), str(row["sites"]),
            f"{cell(tt, 'leakage_max_pw')} / {cell(tt, 'peer_leakage_max_pw')} ({cell(tt, 'leakage_ratio')})",
            " / ".join(str(corners[c]["wrong"] + corners[c]["unsettled"]) for c in names),
            " / ".join(f"{cell(corners[c], 'delay_max_ns')} ({cell(corners[c], 'peer_delay_max_ns')})"
                       for c in names),
            "" if margins[0] is None else " / ".join(f"{m:.1f}" for m in margins),
        ])
    header = ["Design", "Form and sizes (W/L um)", "Devices", "Sites", "Hold power at tt, pW: cell / mux2_1 (ratio)",
              "Arrivals of 57 with a wrong level or an unsettled node, tt / ss / ss_cold", "Slowest output edge, ns (mux2_1)",
              "Least keeper margin, % of vdd"]
    lines = [f".. Written by benches/carrymux_sweep.py; do not edit. {run}", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 6 30 6 6 14 12 18 8", ""]
    for entries in [header] + rows:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}" for entry in entries[1:]]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="carry-mux restoring forms at tt, ss and ss_cold")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--out", default=str(ROOT / "build" / "sweep"))
    parser.add_argument("--extracted", help="run the drawn cell's extracted netlist instead of the candidates")
    parser.add_argument("--sites", type=int, help="the drawn cell's width, with --extracted")
    parser.add_argument("--design", type=int, action="append", help="only these candidates, by number")
    parser.add_argument("--table", default=str(ROOT / "doc" / "carrymux_sweep.rst"),
                        help="where the reST table of every run so far goes")
    parser.add_argument("--run", default="make sweep", help="names the run in the table")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    candidates = designs()
    numbers = arguments.design or range(len(candidates))
    chosen = bool(arguments.extracted)
    jobs = [(number, corner) for number in numbers for corner in lock_corners()]

    def run(job):
        number, corner = job
        folder = out / ("extracted" if chosen else f"design{number}") / corner
        record = evaluate(candidates[number], corner, folder, arguments.extracted)
        print(f"design {number} {corner}: {json.dumps(record)}", file=sys.stderr, flush=True)
        return job, record

    records = {}
    with ThreadPoolExecutor(arguments.jobs) as pool:
        for (number, corner), record in pool.map(run, jobs):
            records.setdefault(number, {})[corner] = record
    table = []
    for number in numbers:
        design = candidates[number]
        sites, width = estimated_sites(design)
        table.append({"number": number, "label": f"{number} extracted" if chosen else str(number),
                      "design": design, "devices": schematic(design)[1], "sites": sites,
                      "width_um": width, "corners": records[number], "run": arguments.run})
    if chosen:
        table[0]["sites"] = arguments.sites
    (out / ("extracted.json" if chosen else "sweep.json")).write_text(json.dumps(table, indent=1) + "\n")
    schematics = json.loads((out / "sweep.json").read_text()) if (out / "sweep.json").is_file() else []
    drawn = json.loads((out / "extracted.json").read_text()) if (out / "extracted.json").is_file() else []
    best = choose(schematics)
    runs = [f"{kind} rows: {', '.join(sorted({row['run'] for row in rows}))}."
            for kind, rows in (("Schematic", schematics), ("Extracted", drawn)) if rows]
    Path(arguments.table).write_text(table_rst(schematics, drawn, best["number"] if best else None, " ".join(runs)))
    print(f"chosen: {best['number'] if best else 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
