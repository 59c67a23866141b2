#!/usr/bin/env python3
import argparse
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from hold import (CORNERS, EDGE_NS, END_GAP_NS, GMIN_LIMIT_PCT, GROUND_PORTS, NODE_STEP_V, STATE_NS,  # noqa: E402
                  SUPPLY_PORTS, BenchError, HoldBench, Part, element_nodes, figures, limit_failures, move_pct,
                  node_agrees, printed, read_raw, read_subckt, run_ngspice, swing_pct, worst, zero_crossings)
from carrymux_sweep import (CHAIN_SPACE, CONTACT_REGION, EDGE_KEEP, END_REGION, SITE,  # noqa: E402
                            STACK_REGION)

CELL = "subcell__fullcarry_1"
PEER = "sky130_fd_sc_hd__maj3_1"
ROOT = Path(__file__).resolve().parents[1]
PEER_NETLIST = ROOT / "build" / "extracted" / f"{PEER}.spice"
DRIVER_NETLIST = ROOT / "build" / "extracted" / "subcell__inv_1.spice"
PORTS = ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT"]
PINS = {"A": "A", "B": "B", "C": "CIN"}
PEER_PINS = {"A": "A", "B": "B", "C": "C"}
LEAKAGE_LIMIT = 2.0          # the specification's fullcarry_hold_leakage, at tt
MODELS = {"hvt": "pfet_01v8_hvt", "pstd": "pfet_01v8", "plvt": "pfet_01v8_lvt",
          "nstd": "nfet_01v8", "nlvt": "nfet_01v8_lvt"}

# GDI NODES
# The engine judges the first node. Once its Part takes a list, the Part line in bench() passes NODES whole;
# this module measures every node itself either way.
NODES = ("M", "X")


def carry(levels):
    return int(levels["A"] + levels["B"] + levels["C"] >= 2)


def xor(levels):
    return levels["A"] ^ levels["B"]


NODE_FUNCTIONS = {"M": carry, "X": xor}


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

class CarryBench(HoldBench):
    """The hold bench engine, with every inner net of the cell printed at each DC point, so that every GDI node
    is judged from the same runs."""

    def copy(self, part, label, levels):
        lines = super().copy(part, label, levels)
        if part.tag == "d":
            self.prints += [f"v(x{label}.{net})" for net in part.cell.nets]
        return lines

    def dc(self, results):
        super().dc(results)
        values = printed((self.folder / "dc.out").read_text())
        self.inner = {}
        for number, group in enumerate(self.groups(results["d"])):
            nets = {net: (self.one(values, f"v(xd{number}.{net})"), self.one(values, f"v(xd{number}.{net})", 1))
                    for net in results["d"].part.cell.nets}
            for entry in group:
                self.inner[entry.index] = nets
        return results

    def port_levels(self, part, state):
        levels = self.levels(state)
        found = {part.pins[name]: levels[name] * self.vdd for name in self.inputs}
        found.update({port: 0.0 for port in GROUND_PORTS})
        found.update({port: self.vdd for port in SUPPLY_PORTS})
        return found

    def pass_device(self, part, entry, node, gate):
        """The pass device that conducts in an arrival: gate on the select net, one diffusion on the node."""
        ports = self.port_levels(part, entry.state)
        level = ports[gate] if gate in ports else self.inner[entry.index][gate][0]
        kind = "nfet" if level > self.vdd / 2 else "pfet"
        found = []
        for line in part.cell.devices():
            nodes = element_nodes(line)
            model = line.split()[len(nodes) + 1]
            if len(nodes) == 4 and nodes[1] == gate and node in (nodes[0], nodes[2]) and kind in model:
                found.append(line)
        if len(found) != 1:
            raise BenchError(f"{part.cell.name}: {len(found)} {kind} pass devices on {node}")
        return found[0]

    def node_deck(self, part, entry, node, gate):
        """The conducting pass device alone, its other terminals at their DC levels, and the rest of the cell,
        each against one swept node voltage."""
        line = self.pass_device(part, entry, node, gate)
        tokens = line.split()
        nodes = element_nodes(line)
        ports = self.port_levels(part, entry.state)
        levels = self.levels(entry.state)
        deck = [f"* level of {node} in {part.cell.name}, {entry.label()} at {self.corner.name}\n",
                self.corner.header_lines()]
        mapped = []
        for position, terminal in enumerate(nodes):
            if terminal == node:
                mapped.append("alone")
                continue
            value = ports[terminal] if terminal in ports else self.inner[entry.index][terminal][0]
            mapped.append(f"t{position}")
            deck.append(f"vt{position} t{position} 0 {value:.6g}\n")
        deck.append(f"{tokens[0]}alone {' '.join(mapped)} {' '.join(tokens[len(nodes) + 1:])}\n")
        rest = f"{part.cell.name}_rest"
        deck.append(part.cell.text(rest, extra_ports=[node], drop=(tokens[0],)))
        inputs = {}
        for name in self.inputs:
            deck.append(f"v{name.lower()}_rest {name.lower()}_rest 0 {levels[name] * self.vdd:g}\n")
            inputs[part.pins[name]] = f"{name.lower()}_rest"
        deck.append(f"vsup sup 0 {self.vdd:g}\n")
        deck.append(part.instance("rest", inputs, "sup", "out", extra=["inrest"], name=rest))
        seeds = [f"v(xrest.{net})={value:.6g}" for net, value in entry.seeds.items() if net not in ("out", node)]
        if seeds:
            deck.append(".nodeset " + " ".join(seeds) + "\n")
        deck.append("vnode swept 0 0\nvalone swept alone 0\nvrest swept inrest 0\n")
        deck.append(f".control\nset filetype=binary\ndc vnode 0 {self.vdd:g} {NODE_STEP_V:g}\n"
                    f"write node_{node.lower()}.raw\n.endc\n.end\n")
        return "".join(deck)

    def node_level(self, part, entry, node, gate):
        run_ngspice(self.node_deck(part, entry, node, gate), self.folder, f"node_{node.lower()}")
        waves = read_raw(self.folder / f"node_{node.lower()}.raw")
        sweep = waves.get("v(swept)") or waves.get("v-sweep")
        if sweep is None:
            raise BenchError("the node sweep wrote no v(swept)")
        total = [a + b for a, b in zip(waves["i(valone)"], waves["i(vrest)"])]
        crossings = zero_crossings(sweep, total)
        if not crossings:
            raise BenchError(f"no level of {node} balances the pass device in {entry.label()}")
        return min(crossings, key=lambda level: abs(level - entry.seeds[node]))


def single_net(cell, name):
    # Extraction lower-cases inner nets.
    matches = [net for net in cell.nets if net.lower() == name.lower()]
    if len(matches) != 1:
        raise BenchError(f"{cell.name}: no single net {name}")
    return matches[0]


def bench(netlist, corner, folder, peer_netlist=PEER_NETLIST, driver_netlist=DRIVER_NETLIST):
    cell = read_subckt(netlist, CELL)
    if cell.ports != PORTS:
        raise BenchError(f"{netlist}: ports {' '.join(cell.ports)}, want {' '.join(PORTS)}")
    parts = [Part("d", cell, PINS, carry, node=NODES[0]),
             Part("p", read_subckt(peer_netlist, PEER), PEER_PINS, carry)]
    drivers = read_subckt(driver_netlist, "subcell__inv_1") if driver_netlist else None
    return CarryBench(parts, corner, folder, drivers=drivers)


def node_figures(hold, result, node, gate):
    """Levels, swing, settling and the second simulation of one GDI node, from the bench's runs."""
    part = result.part
    net = single_net(part.cell, node)
    gate = single_net(part.cell, gate) if gate not in part.cell.ports else gate
    function = NODE_FUNCTIONS[node]
    times = hold.waves["time"]
    wave = hold.wave(f"v(xd.{net})")
    pairs, cut_pairs, settles, unsettled, distances = [], [], [], [], {}
    for entry in result.entries:
        want = function(hold.levels(entry.state))
        level, cut = hold.inner[entry.index][net]
        pairs.append((level, want))
        cut_pairs.append((cut, want))
        distances[entry.index] = hold.vdd - level if want else level
        if entry.index:
            start = (entry.index * STATE_NS + EDGE_NS / 2) * 1e-9
            end = ((entry.index + 1) * STATE_NS - END_GAP_NS) * 1e-9
            settle = hold.settle(times, wave, start, end, want)
            if settle is None:
                unsettled.append(entry.label())
            else:
                settles.append(settle)
    swing = swing_pct(pairs, hold.vdd)
    index = worst(distances)
    entry = result.entries[index]
    second = hold.node_level(part, entry, net, gate)
    want = function(hold.levels(entry.state))
    second_distance = hold.vdd - second if want else second
    distance = distances[index]
    return {
        "swing_pct": swing,
        "gmin_move_pct": move_pct(swing, swing_pct(cut_pairs, hold.vdd)),
        "unsettled": unsettled,
        "settle_ns": max(settles) if settles and not unsettled else None,
        "worst": entry.label(),
        "worst_v": hold.inner[index][net][0],
        "second_v": second,
        "cross_pct": 100.0 * abs(second_distance - distance) / distance if distance > 0 else math.inf,
        "agrees": node_agrees(distance, second_distance),
    }


def measure(hold, form):
    """Figures of one corner, each node's figures, and the list of failed self-checks."""
    results = hold.run()
    values = figures(hold, results, "d", "p")
    failures = results["p"].wrong + limit_failures(values)
    nodes = {}
    for node, gate in selects(form).items():
        found = node_figures(hold, results["d"], node, gate)
        nodes[node] = found
        if not found["agrees"]:
            failures.append(f"{node} at {found['worst_v']:.4f} V in {found['worst']} against {found['second_v']:.4f} V "
                            "from the pass device and its load alone")
        if found["gmin_move_pct"] >= GMIN_LIMIT_PCT:
            failures.append(f"a tenfold cut of gmin moves the swing of {node} by {found['gmin_move_pct']:.3g} %")
    if abs(nodes[NODES[0]]["swing_pct"] - values["node_swing_pct"]) > 1e-9:
        failures.append(f"the engine's swing of {NODES[0]} differs from the sweep's")
    return results, values, nodes, failures


def report(hold, results, values, nodes, failures):
    lines = [f"{CELL} hold bench at {hold.corner.name}, {hold.vdd:g} V, {hold.corner.temp:g} C"]
    for tag in ("d", "p"):
        result = results[tag]
        lines.append(result.part.cell.name)
        for entry in result.entries:
            inner = ""
            if tag == "d":
                inner = "".join(f" {node} {hold.inner[entry.index][single_net(result.part.cell, node)][0]:.4f} V"
                                for node in NODES)
            delay = f" delay {entry.delay_ns:.4f} ns" if entry.delay_ns is not None else ""
            lines.append(f"  {entry.label():>8}  {entry.power_w * 1e12:9.3f} pW  out {entry.output_v:.4f} V"
                         f"{inner}{delay}")
        for state, power in sorted(result.driven_w.items()):
            lines.append(f"  state {state} with inverter-driven inputs: {power * 1e12:.3f} pW")
    lines += [f"{name} = {value:.6g}" for name, value in values.items()]
    for node, found in nodes.items():
        lines.append(f"{node}: swing {found['swing_pct']:.4g} %, unsettled {len(found['unsettled'])}, worst "
                     f"{found['worst']} at {found['worst_v']:.4g} V, second simulation {found['second_v']:.4g} V")
    lines += [f"failed: {failure}" for failure in failures] or ["no self-check failed"]
    return "\n".join(lines) + "\n"


# ONE CANDIDATE AT ONE CORNER

def evaluate(design, corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "candidate.spice"
    netlist.write_text(schematic(design)[0])
    try:
        hold = bench(netlist, CORNERS[corner], folder)
        results, values, nodes, failures = measure(hold, design["form"])
    except BenchError as error:
        return {"error": str(error)}
    (folder / "hold_fullcarry.txt").write_text(report(hold, results, values, nodes, failures))
    record = {name: values.get(name) for name in ("leakage_max_pw", "peer_leakage_max_pw", "leakage_ratio",
                                                  "output_swing_pct", "delay_max_ns", "peer_delay_max_ns",
                                                  "gmin_move_pct", "leakage_cross_pct")}
    wrong = {message.split(":")[0].split(" ", 1)[1] for message in results["d"].wrong}
    unsettled = set().union(*(found["unsettled"] for found in nodes.values()))
    record["wrong"] = len(wrong | unsettled)
    record["wrong_output"] = len(wrong)
    record["first_wrong"] = results["d"].wrong[:2]
    record["nodes"] = {node: {key: found[key] for key in ("swing_pct", "settle_ns", "worst", "worst_v", "second_v",
                                                          "cross_pct")} | {"unsettled": len(found["unsettled"])}
                       for node, found in nodes.items()}
    record["self_checks"] = failures
    return record


# CHOICE

def checked(candidate):
    """A candidate's record, each corner either an error or complete; anything else stops the sweep."""
    try:
        corners = candidate["corners"]
        if sorted(corners) != sorted(CORNERS):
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


def choose(candidates, count=None):
    """Right at every corner and within the leakage limit at tt, then fewest sites, then the fastest slowest edge
    over the three corners. Every candidate must have a sound record; count, when given, is how many there are."""
    if count is not None:
        numbers = sorted(candidate.get("number") for candidate in candidates)
        if numbers != list(range(count)):
            missing = sorted(set(range(count)) - set(numbers))
            raise SweepError(f"no record of candidates {missing}" if missing else f"candidate records {numbers}")
    fitting = [candidate for candidate in map(checked, candidates)
               if correct(candidate["corners"]) and candidate["corners"]["tt"]["leakage_ratio"] <= LEAKAGE_LIMIT]
    if not fitting:
        return None
    return min(fitting, key=lambda c: (c["sites"], max(r["delay_max_ns"] for r in c["corners"].values())))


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


def table_rst(table, chosen, run):
    rows = []
    for row in table:
        corners = [row["corners"][corner] for corner in CORNERS]
        label = str(row["number"]) + (" (chosen)" if row["number"] == chosen else "")
        head = [label, row["design"]["form"], describe(row["design"]), str(row["devices"]), str(row["sites"])]
        if any("error" in record for record in corners):
            error = next(record["error"] for record in corners if "error" in record)
            rows.append(head + [f"error: {error[:80]}"] + [""] * 6)
            continue
        tt = corners[0]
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
              "Arrivals of 57 with a wrong level or an unsettled node, tt / ss / ss_cold",
              "X swing, % of vdd, tt / ss / ss_cold", "M swing, % of vdd", "Output swing, % of vdd",
              "Slowest output edge, ns (maj3_1)"]
    lines = [f".. Written by benches/fullcarry_sweep.py; do not edit. {run}", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 6 8 18 5 5 12 10 9 9 9 14", ""]
    for entries in [header] + rows:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}" for entry in entries[1:]]
    return "\n".join(lines) + "\n"


def run_name():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    dirty = " with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    return f"make sweep-fullcarry at {commit}{dirty}, {date.today().isoformat()}"


def main():
    parser = argparse.ArgumentParser(description="full-adder carry forms at tt, ss and ss_cold beside maj3_1")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--out", default=str(ROOT / "build" / "fullcarry_sweep"))
    parser.add_argument("--design", type=int, action="append", help="only these candidates, by number")
    parser.add_argument("--table", default=str(ROOT / "doc" / "fullcarry_sweep.rst"))
    parser.add_argument("--run", help="names the run in the table (default: the target, commit and date)")
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from the record of earlier runs")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    candidates = designs()
    numbers = arguments.design or list(range(len(candidates)))
    if any(not 0 <= number < len(candidates) for number in numbers):
        parser.error(f"designs are numbered 0 to {len(candidates) - 1}")
    run = arguments.run or run_name()
    jobs = [] if arguments.table_only else [(number, corner) for number in numbers for corner in CORNERS]

    def one(job):
        number, corner = job
        record = evaluate(candidates[number], corner, out / f"design{number}" / corner)
        print(f"design {number} {corner}: {json.dumps(record)}", file=sys.stderr, flush=True)
        return job, record

    records = {}
    with ThreadPoolExecutor(arguments.jobs) as pool:
        for (number, corner), record in pool.map(one, jobs):
            records.setdefault(number, {})[corner] = record

    # Rows of earlier runs stay only while their candidate is unchanged.
    path = out / "sweep.json"
    rows = {row["number"]: row for row in json.loads(path.read_text())} if path.is_file() else {}
    rows = {key: row for key, row in rows.items() if key < len(candidates) and row.get("design") == candidates[key]}
    for number in sorted(records):
        sites, width = estimated_sites(candidates[number])
        rows[number] = {"number": number, "design": candidates[number], "devices": schematic(candidates[number])[1],
                        "sites": sites, "width_um": width, "corners": records[number], "run": run}
    table = [rows[key] for key in sorted(rows)]
    path.write_text(json.dumps(table, indent=1) + "\n")
    try:
        best = choose(table, len(candidates))
    except SweepError as error:
        print(f"fullcarry_sweep: {error}", file=sys.stderr)
        return 1
    runs = ", ".join(sorted({row["run"] for row in table}))
    Path(arguments.table).write_text(table_rst(table, best["number"] if best else None, f"Runs: {runs}."))
    print(f"chosen: {best['number'] if best else 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
