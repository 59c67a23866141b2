import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sim import SimError
from sim.corners import corner_from_environment, corner_named
from sim.netlist import GROUND_PORTS, SUPPLY_PORTS, Subckt
from sim.ngspice import printed, read_raw, run_ngspice

STATE_NS = 40.0          # time held in each state
EDGE_NS = 0.1            # input rise and fall
END_GAP_NS = 0.5         # a state is read this long before the next edge
LOAD_FF = 5.0            # on each output
MAX_STEP_PS = 100.0
LEVEL_BAND = 0.10        # a level within 10 % of vdd counts as its rail
GMIN_CUT = 1e-16         # a tenfold cut of the 1e-15 that [spice] sets
GMIN_LIMIT_PCT = 1.0
LEAK_AGREE_PCT = 10.0    # hold power against the inverter-driven run
NODE_AGREE_PCT = 10.0    # node level against the second simulation
NODE_STEP_V = 1e-4       # node sweep of the second simulation


class BenchError(SimError):
    pass


# STATES

def state_levels(state, count):
    """Input levels of a state, the first input as the highest bit."""
    return [(state >> (count - 1 - index)) & 1 for index in range(count)]


def sequence(count):
    """An Euler circuit of the complete directed graph on 2**count states: every state from every other."""
    states = 1 << count
    remaining = {state: [other for other in range(states) if other != state] for state in range(states)}
    stack, path = [0], []
    while stack:
        state = stack[-1]
        if remaining[state]:
            stack.append(remaining[state].pop())
        else:
            path.append(stack.pop())
    return path[::-1]


def worst(values):
    """The key of the greatest value; a tie keeps the first key."""
    if not values:
        raise BenchError("no value to pick the worst of")
    best = None
    for key, value in values.items():
        if value is None or math.isnan(value):
            raise BenchError(f"no value for {key}")
        if best is None or value > values[best]:
            best = key
    return best


# WAVEFORMS

def at(times, values, time):
    """Linear interpolation of a waveform."""
    low, high = 0, len(times) - 1
    if not times[0] <= time <= times[high]:
        raise BenchError(f"time {time} is outside the waveform")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    return values[low] + (time - times[low]) / (times[high] - times[low]) * (values[high] - values[low])


def zero_crossings(xs, ys):
    found = []
    for k in range(1, len(xs)):
        a, b = ys[k - 1], ys[k]
        if a == 0:
            found.append(xs[k - 1])
        elif a * b < 0:
            found.append(xs[k - 1] + (xs[k] - xs[k - 1]) * a / (a - b))
    return found


# THE CELLS OF A BENCH

def single_net(cell, name):
    """The inner net of a cell by name. Extraction lower-cases inner nets, so M of the schematic is m after
    extraction."""
    matches = [net for net in cell.nets if net.lower() == name.lower()]
    if len(matches) != 1:
        raise BenchError(f"{cell.name}: no single net {name}")
    return matches[0]


def covers(cell, pins):
    if sorted(pins.values()) != sorted(cell.inputs):
        raise BenchError(f"{cell.name}: pins {pins} do not cover the inputs {cell.inputs}")


def group(name, cells, pins):
    """Several cells as one subcircuit on one supply, so that one copy's power sums theirs. Its inputs are
    the bench inputs that the cells read. Its outputs keep the cells' names, and an output whose name an
    earlier cell took gets its cell's index after it (Y, then Y1)."""
    if len(cells) != len(pins) or len(cells) < 2:
        raise BenchError(f"{name}: give two or more cells, each with its pins")
    inputs, outputs, lines, nets = [], [], [], []
    for index, (cell, mapping) in enumerate(zip(cells, pins)):
        covers(cell, mapping)
        inputs += [bench_input for bench_input in mapping if bench_input not in inputs]
        by_port = {port: bench_input for bench_input, port in mapping.items()}
        for port in cell.outputs:
            by_port[port] = port if port not in outputs else f"{port}{index}"
            if by_port[port] in outputs:
                raise BenchError(f"{name}: output {by_port[port]} is named twice")
            outputs.append(by_port[port])
        lines.append(f"x{index} {' '.join(by_port.get(port, port) for port in cell.ports)} {cell.name}")
        nets += [f"x{index}.{net}" for net in cell.nets]
    overlap = set(inputs) & set(outputs)
    if overlap:
        raise BenchError(f"{name}: {sorted(overlap)[0]} is both a bench input and an output")
    ports = inputs + ["VGND", "VNB", "VPB", "VPWR"] + outputs
    return Subckt(name, ports, lines=lines, nets=nets)


@dataclass
class Node:
    """A GDI node whose level is judged."""
    net: str
    function: object = None           # {bench input: level} -> level; the part's one output where not given
    select: str = ""                  # bench input or inner net on the pass devices' gates


@dataclass
class Part:
    """Cells in the bench on one supply: their netlists, their pins on the bench's inputs, their logic, and
    the GDI nodes whose levels are judged."""
    tag: str
    cell: object                      # a Subckt, or a list of them whose power is summed
    pins: dict                        # bench input -> cell input, or a list of them with a list of cells
    function: object                  # {bench input: level} -> output level, or {output: level}
    node: str = ""                    # shorthand for nodes=[Node(node, select=select)]
    select: str = ""
    nodes: list = field(default_factory=list)     # Node, or a net that follows the one output
    members: list = field(default_factory=list, init=False)   # the cells of a group

    def __post_init__(self):
        if isinstance(self.cell, (list, tuple)):
            self.members = list(self.cell)
            self.cell = group(f"{self.tag}_group", self.members, list(self.pins))
            self.pins = {name: name for name in self.cell.inputs}
        covers(self.cell, self.pins)
        if not self.cell.outputs:
            raise BenchError(f"{self.cell.name}: no output")
        if self.node:
            if self.nodes:
                raise BenchError(f"{self.cell.name}: give node or nodes, not both")
            self.nodes = [Node(self.node, select=self.select)]
        elif self.select:
            raise BenchError(f"{self.cell.name}: a select with no node")
        nodes = []
        for node in self.nodes:
            node = Node(node) if isinstance(node, str) else Node(node.net, node.function, node.select)
            node.net = single_net(self.cell, node.net)
            if node.function is None:
                if len(self.outputs) != 1:
                    raise BenchError(f"{self.cell.name}: node {node.net} needs a function of its own")
                node.function = self.output_function
            if node.select and node.select not in self.pins:
                node.select = single_net(self.cell, node.select)
            nodes.append(node)
        if len({node.net for node in nodes}) != len(nodes):
            raise BenchError(f"{self.cell.name}: a node is named twice")
        self.nodes = nodes

    @property
    def outputs(self):
        return self.cell.outputs

    def output_function(self, levels):
        return self.outputs_at(levels)[self.outputs[0]]

    def outputs_at(self, levels):
        found = self.function(levels)
        if not isinstance(found, dict):
            if len(self.outputs) != 1:
                raise BenchError(f"{self.cell.name}: the function gives one level for outputs {self.outputs}")
            found = {self.outputs[0]: found}
        if sorted(found) != sorted(self.outputs):
            raise BenchError(f"{self.cell.name}: the function gives {sorted(found)}, outputs {self.outputs}")
        return found

    def output_nodes(self, prefix):
        """Bench nodes of the outputs: the prefix alone for one output."""
        if len(self.outputs) == 1:
            return {self.outputs[0]: prefix}
        return {output: f"{prefix}_{output.lower()}" for output in self.outputs}

    def definitions(self):
        """The cards of the part's subcircuits, each cell once."""
        cards = {member.name: member.text() for member in self.members}
        return list(cards.values()) + [self.cell.text()]

    def instance(self, label, inputs, supply, outputs, extra=(), name=None):
        """An instance line; inputs maps each cell input to a node, and outputs each output to a node (or is
        the node of the one output)."""
        if isinstance(outputs, str):
            outputs = {self.outputs[0]: outputs}
        nodes = []
        for port in self.cell.ports:
            if port in GROUND_PORTS:
                nodes.append("0")
            elif port in SUPPLY_PORTS:
                nodes.append(supply)
            elif port in inputs:
                nodes.append(inputs[port])
            elif port in outputs:
                nodes.append(outputs[port])
            else:
                raise BenchError(f"{self.cell.name}: port {port} is neither driven nor read")
        return f"x{label} {' '.join(nodes + list(extra))} {name or self.cell.name}\n"


@dataclass
class Entry:
    """One arrival in a state, and what was measured there."""
    index: int
    state: int
    previous: int
    seeds: dict                       # every inner net at the end of the transient
    transient_outputs: dict = field(default_factory=dict)   # every output there
    delay_ns: float = None            # slowest output edge
    settle_ns: float = None           # slowest node
    node_settle_ns: dict = field(default_factory=dict)   # each node, None where it does not settle
    power_w: float = None
    output_v: dict = field(default_factory=dict)
    node_v: dict = field(default_factory=dict)
    cut: dict = field(default_factory=dict)   # the same after the gmin cut

    def label(self):
        return f"{self.previous}->{self.state}" if self.previous is not None else f"start {self.state}"


@dataclass
class Result:
    part: Part
    entries: list = field(default_factory=list)
    wrong: list = field(default_factory=list)
    unsettled: list = field(default_factory=list)
    driven_w: dict = field(default_factory=dict)   # state -> power with inverter-driven inputs
    crosses: dict = field(default_factory=dict)    # node -> (entry, level, pct) of the second simulation


class HoldBench:
    """Each state is reached from every other by a transient, then solved as a DC point seeded
    from that transient's end. Power is counted from every source, inputs included."""

    def __init__(self, parts, corner, folder, inputs=("A", "B", "C"), drivers=None):
        self.parts = parts
        self.corner = corner
        self.vdd = corner.vdd
        self.folder = Path(folder)
        self.inputs = list(inputs)
        self.order = sequence(len(self.inputs))
        self.driver = Part("drv", drivers, {"A": drivers.inputs[0]}, lambda levels: 1 - levels["A"]) \
            if drivers is not None else None
        self.sources = {}
        for part in parts:
            strangers = set(part.pins) - set(self.inputs)
            if strangers:
                raise BenchError(f"{part.cell.name}: {sorted(strangers)[0]} is no input of the bench")

    def read(self, part):
        """The bench inputs that a part reads, in the bench's order."""
        return [name for name in self.inputs if name in part.pins]

    def levels(self, state):
        return dict(zip(self.inputs, state_levels(state, len(self.inputs))))

    def is_level(self, value, want):
        return value > (1 - LEVEL_BAND) * self.vdd if want else value < LEVEL_BAND * self.vdd

    def run(self):
        results = self.transient()
        self.dc(results)
        return results

    @staticmethod
    def output_name(part, output):
        return "output" if len(part.outputs) == 1 else f"output {output}"

    # TRANSIENT

    def pwl(self, name):
        bit = self.inputs.index(name)
        count = len(self.inputs)
        points = [(0.0, state_levels(self.order[0], count)[bit])]
        for index in range(1, len(self.order)):
            time = index * STATE_NS
            points += [(time, state_levels(self.order[index - 1], count)[bit]),
                       (time + EDGE_NS, state_levels(self.order[index], count)[bit])]
        return " ".join(f"{time:g}n {level * self.vdd:g}" for time, level in points)

    def transient_deck(self):
        deck = [f"* hold bench transient at {self.corner.name}\n", self.corner.header_lines()]
        deck += [text for part in self.parts for text in part.definitions()]
        saves = []
        for part in self.parts:
            tag = part.tag
            inputs = {}
            for name in self.read(part):
                node = f"{name.lower()}_{tag}"
                deck.append(f"v{node} {node} 0 pwl({self.pwl(name)})\n")
                inputs[part.pins[name]] = node
                saves += [f"v({node})", f"i(v{node})"]
            outputs = part.output_nodes(f"out_{tag}")
            deck.append(f"vsup_{tag} sup_{tag} 0 {self.vdd:g}\n")
            deck.append(part.instance(tag, inputs, f"sup_{tag}", outputs))
            loads = part.output_nodes(f"cload_{tag}")
            for output, node in outputs.items():
                deck.append(f"{loads[output]} {node} 0 {LOAD_FF:g}f\n")
            saves += [f"v(sup_{tag})", f"i(vsup_{tag})"] + [f"v({node})" for node in outputs.values()]
            saves += [f"v(x{tag}.{net})" for net in part.cell.nets]
        stop = len(self.order) * STATE_NS
        deck.append(".save " + " ".join(saves) + "\n")
        deck.append(f".control\nset filetype=binary\ntran 1p {stop:g}n 0 {MAX_STEP_PS:g}p\n"
                    "write transient.raw\n.endc\n.end\n")
        return "".join(deck)

    def transient(self):
        run_ngspice(self.transient_deck(), self.folder, "transient")
        self.waves = read_raw(self.folder / "transient.raw")
        times = self.waves["time"]
        results = {}
        for part in self.parts:
            tag = part.tag
            outputs = {output: self.wave(f"v({node})") for output, node in part.output_nodes(f"out_{tag}").items()}
            crossings = {output: zero_crossings(times, [value - self.vdd / 2 for value in wave])
                         for output, wave in outputs.items()}
            result = Result(part)
            for index, state in enumerate(self.order):
                start = (index * STATE_NS + EDGE_NS / 2) * 1e-9
                end = ((index + 1) * STATE_NS - END_GAP_NS) * 1e-9
                seeds = {net: at(times, self.wave(f"v(x{tag}.{net})"), end) for net in part.cell.nets}
                ends = {output: at(times, wave, end) for output, wave in outputs.items()}
                entry = Entry(index, state, self.order[index - 1] if index else None, seeds, ends)
                levels = self.levels(state)
                wants = part.outputs_at(levels)
                before = part.outputs_at(self.levels(entry.previous)) if index else None
                delays = []
                for output, want in wants.items():
                    if not self.is_level(ends[output], want):
                        result.wrong.append(f"{tag} {entry.label()}: {self.output_name(part, output)} "
                                            f"{ends[output]:.3f} V {STATE_NS - END_GAP_NS:g} ns after the edge, "
                                            f"want {want}")
                    if index and before[output] != want:
                        inside = [time for time in crossings[output] if start - EDGE_NS * 0.5e-9 <= time <= end]
                        if inside:
                            delays.append((inside[-1] - start) * 1e9)
                        else:
                            result.wrong.append(f"{tag} {entry.label()}: {self.output_name(part, output)} "
                                                "never crosses vdd/2")
                if delays:
                    entry.delay_ns = max(delays)
                if index and part.nodes:
                    entry.node_settle_ns = {node.net: self.settle(times, self.wave(f"v(x{tag}.{node.net})"), start,
                                                                  end, node.function(levels))
                                            for node in part.nodes}
                    if None in entry.node_settle_ns.values():
                        result.unsettled.append(entry.label())
                    else:
                        entry.settle_ns = max(entry.node_settle_ns.values())
                result.entries.append(entry)
            results[tag] = result
        return results

    def wave(self, name):
        try:
            return self.waves[name.lower()]
        except KeyError:
            raise BenchError(f"the transient saved no {name}") from None

    def settle(self, times, values, start, end, want):
        """Time from the edge until the node stays within 10 % of its rail, interpolated at the band's edge;
        None if it does not."""
        if not self.is_level(at(times, values, end), want):
            return None
        band = (1 - LEVEL_BAND) * self.vdd if want else LEVEL_BAND * self.vdd
        last_out = None
        for k in range(len(times) - 1):
            if start <= times[k] <= end and not self.is_level(values[k], want):
                last_out = k
        if last_out is None:
            return 0.0
        k = last_out
        share = (band - values[k]) / (values[k + 1] - values[k]) if values[k + 1] != values[k] else 0.0
        return (times[k] + share * (times[k + 1] - times[k]) - start) * 1e9

    # DC POINTS

    def groups(self, result):
        """Arrivals in a state that leave every net on the same side of vdd/2 share one DC point, seeded
        from the first of them. Stack nodes between off devices end anywhere from -0.3 V to vdd + 0.5 V
        after 40 ns, so closer matching would solve each of the 57 arrivals, and ngspice takes about
        0.4 s to expand each copy of a cell."""
        groups = {}
        for entry in result.entries:
            key = (entry.state, tuple(entry.seeds[net] > self.vdd / 2 for net in sorted(entry.seeds)),
                   tuple(entry.transient_outputs[output] > self.vdd / 2 for output in sorted(entry.transient_outputs)))
            groups.setdefault(key, []).append(entry)
        return list(groups.values())

    def dc_deck(self, results):
        self.sources = {}
        self.prints = []
        deck = [f"* hold bench DC points at {self.corner.name}\n", self.corner.header_lines()]
        deck += [text for part in self.parts for text in part.definitions()]
        for part in self.parts:
            for number, group in enumerate(self.groups(results[part.tag])):
                label = f"{part.tag}{number}"
                deck += self.copy(part, label, self.levels(group[0].state))
                deck.append(self.nodeset(part, label, group[0]))
                self.prints += [f"v({node})" for node in part.output_nodes(f"out_{label}").values()]
                self.prints += [f"v(x{label}.{node.net})" for node in part.nodes]
        if self.driver is not None:
            deck.append(self.driver.cell.text())
            deck += self.idle_drivers()
            for part in self.parts:
                if part.nodes:
                    for state, entry in self.last_entries(results[part.tag]).items():
                        label = f"{part.tag}drv{state}"
                        deck += self.driven_copy(part, label, self.levels(state))
                        deck.append(self.nodeset(part, label, entry))
        deck.append(".control\nop\n")
        deck += self.reads()
        deck.append(f"option gmin={GMIN_CUT:g}\nop\n")
        deck += self.reads()
        deck.append(".endc\n.end\n")
        return "".join(deck)

    def reads(self):
        lines = []
        for name, sources in self.sources.items():
            terms = " + ".join(f"v({node})*i({source})" for source, node in sources)
            lines.append(f"let {name} = -({terms})\nprint {name}\n")
        lines += [f"print {name}\n" for name in self.prints]
        return lines

    def copy(self, part, label, levels):
        lines, inputs, sources = [], {}, []
        for name in self.read(part):
            node = f"{name.lower()}_{label}"
            lines.append(f"v{node} {node} 0 {levels[name] * self.vdd:g}\n")
            inputs[part.pins[name]] = node
            sources.append((f"v{node}", node))
        lines.append(f"vsup_{label} sup_{label} 0 {self.vdd:g}\n")
        sources.append((f"vsup_{label}", f"sup_{label}"))
        lines.append(part.instance(label, inputs, f"sup_{label}", part.output_nodes(f"out_{label}")))
        self.sources[f"p_{label}"] = sources
        return lines

    def idle_drivers(self):
        """One unloaded inverter for each input level, on supplies of their own."""
        lines = []
        for level in (0, 1):
            label = f"idle{level}"
            lines.append(f"vin_{label} in_{label} 0 {level * self.vdd:g}\n")
            lines.append(f"vdrv_{label} drv_{label} 0 {self.vdd:g}\n")
            lines.append(self.driver.instance(label, {self.driver.cell.inputs[0]: f"in_{label}"},
                                              f"drv_{label}", f"out_{label}"))
            self.sources[f"p_{label}"] = [(f"vdrv_{label}", f"drv_{label}")]
        return lines

    def driven_copy(self, part, label, levels):
        """The cell with each input driven by an inverter on a supply of its own."""
        supply = f"drv_{label}"
        lines = [f"vsup_{label} sup_{label} 0 {self.vdd:g}\n", f"v{supply} {supply} 0 {self.vdd:g}\n"]
        inputs = {}
        for name in self.read(part):
            node = f"{name.lower()}_{label}"
            lines.append(f"v{node}n {node}n 0 {(1 - levels[name]) * self.vdd:g}\n")
            lines.append(self.driver.instance(f"{name.lower()}{supply}", {self.driver.cell.inputs[0]: f"{node}n"},
                                              supply, node))
            inputs[part.pins[name]] = node
        lines.append(part.instance(label, inputs, f"sup_{label}", part.output_nodes(f"out_{label}")))
        self.sources[f"p_{label}"] = [(f"vsup_{label}", f"sup_{label}"), (f"v{supply}", supply)]
        return lines

    @staticmethod
    def nodeset(part, label, entry):
        values = [f"v(x{label}.{net})={value:.6g}" for net, value in entry.seeds.items()]
        outputs = part.output_nodes(f"out_{label}")
        values += [f"v({outputs[output]})={value:.6g}" for output, value in entry.transient_outputs.items()]
        return ".nodeset " + " ".join(values) + "\n"

    @staticmethod
    def last_entries(result):
        last = {}
        for entry in result.entries:
            last[entry.state] = entry
        return last

    def dc(self, results):
        values = printed(run_ngspice(self.dc_deck(results), self.folder, "dc"))
        for part in self.parts:
            result = results[part.tag]
            for number, group in enumerate(self.groups(result)):
                label = f"{part.tag}{number}"
                outputs = part.output_nodes(f"out_{label}")
                for entry in group:
                    entry.power_w = self.one(values, f"p_{label}")
                    entry.output_v = {output: self.one(values, f"v({node})") for output, node in outputs.items()}
                    entry.cut = {"power_w": self.one(values, f"p_{label}", 1),
                                 "output_v": {output: self.one(values, f"v({node})", 1)
                                              for output, node in outputs.items()}}
                    if part.nodes:
                        entry.node_v = {node.net: self.one(values, f"v(x{label}.{node.net})")
                                        for node in part.nodes}
                        entry.cut["node_v"] = {node.net: self.one(values, f"v(x{label}.{node.net})", 1)
                                               for node in part.nodes}
            for entry in result.entries:
                for output, want in part.outputs_at(self.levels(entry.state)).items():
                    name = self.output_name(part, output)
                    level, before = entry.output_v[output], entry.transient_outputs[output]
                    if (level > self.vdd / 2) != (before > self.vdd / 2):
                        result.wrong.append(f"{part.tag} {entry.label()}: {name} goes from "
                                            f"{before:.3f} V to {level:.3f} V in the DC step")
                    elif not self.is_level(level, want):
                        result.wrong.append(f"{part.tag} {entry.label()}: DC {name} {level:.3f} V, want {want}")
            if self.driver is not None and part.nodes:
                idle = {level: self.one(values, f"p_idle{level}") for level in (0, 1)}
                for state in self.last_entries(result):
                    levels = self.levels(state)
                    drivers = sum(idle[1 - levels[name]] for name in self.read(part))
                    result.driven_w[state] = self.one(values, f"p_{part.tag}drv{state}") - drivers
        return results

    @staticmethod
    def one(values, name, index=0):
        found = values.get(name.lower())
        if not found or len(found) <= index:
            raise BenchError(f"the DC run printed no {name}")
        return found[index]

    # NODE LEVEL, SECOND SIMULATION

    def select_level(self, part, node, entry):
        if not node.select:
            raise BenchError(f"{part.cell.name}: node {node.net} has no select")
        if node.select in part.pins:
            return part.pins[node.select], self.levels(entry.state)[node.select]
        return node.select, int(entry.seeds[node.select] > self.vdd / 2)

    def pass_device(self, part, node, entry):
        """The pass device that conducts in a state: gate on the select, one diffusion on the node."""
        gate, level = self.select_level(part, node, entry)
        kind = "nfet" if level else "pfet"
        found = [device for device in part.cell.devices if len(device.nodes) == 4 and device.nodes[1] == gate
                 and node.net in (device.nodes[0], device.nodes[2]) and kind in device.model]
        if len(found) != 1:
            raise BenchError(f"{part.cell.name}: {len(found)} {kind} pass devices on {node.net}")
        return found[0]

    def node_deck(self, part, node, entry):
        """The pass device alone and the rest of the cell, each against one swept node voltage. A terminal of
        the pass device on an inner net is tied to that net of the rest."""
        device = self.pass_device(part, node, entry)
        tokens = device.line.split()
        levels = self.levels(entry.state)
        port_level = {part.pins[name]: levels[name] * self.vdd for name in self.read(part)}
        port_level.update({port: 0.0 for port in GROUND_PORTS})
        port_level.update({port: self.vdd for port in SUPPLY_PORTS})
        mapped, inner = [], []
        deck = [f"* node level of {part.cell.name} in state {entry.label()} at {self.corner.name}\n",
                self.corner.header_lines()]
        for position, terminal in enumerate(device.nodes):
            if terminal == node.net:
                mapped.append("alone")
            elif terminal in port_level:
                mapped.append(f"t{position}")
                deck.append(f"vt{position} t{position} 0 {port_level[terminal]:g}\n")
            elif terminal in part.cell.nets:
                mapped.append(f"rest_{terminal}")
                if terminal not in inner:
                    inner.append(terminal)
            else:
                raise BenchError(f"{part.cell.name}: pass device terminal {terminal} is neither a port nor a net")
        deck.append(f"{tokens[0]}alone {' '.join(mapped)} {' '.join(tokens[len(device.nodes) + 1:])}\n")
        rest = f"{part.cell.name}_rest"
        deck.append(part.cell.text(rest, extra_ports=[node.net] + inner, drop=(device.name,)))
        inputs = {}
        for name in self.read(part):
            input_node = f"{name.lower()}_rest"
            deck.append(f"v{input_node} {input_node} 0 {levels[name] * self.vdd:g}\n")
            inputs[part.pins[name]] = input_node
        deck.append(f"vsup sup 0 {self.vdd:g}\n")
        deck.append(part.instance("rest", inputs, "sup", part.output_nodes("out"),
                                  extra=["inrest"] + [f"rest_{net}" for net in inner], name=rest))
        seeds = [f"v(xrest.{net})={value:.6g}" for net, value in entry.seeds.items() if net != node.net]
        if seeds:
            deck.append(".nodeset " + " ".join(seeds) + "\n")
        deck.append("vnode swept 0 0\nvalone swept alone 0\nvrest swept inrest 0\n")
        deck.append(f".control\nset filetype=binary\ndc vnode 0 {self.vdd:g} {NODE_STEP_V:g}\n"
                    "write node.raw\n.endc\n.end\n")
        return "".join(deck)

    def node_level(self, part, node, entry):
        """The node's level where the pass device's current meets its DC load's."""
        folder = self.folder if len(part.nodes) == 1 else self.folder / f"node_{node.net}"
        run_ngspice(self.node_deck(part, node, entry), folder, "node")
        waves = read_raw(folder / "node.raw")
        sweep = waves.get("v(swept)") or waves.get("v-sweep")
        if sweep is None:
            raise BenchError("the node sweep wrote no v(swept)")
        total = [a + b for a, b in zip(waves["i(valone)"], waves["i(vrest)"])]
        crossings = zero_crossings(sweep, total)
        if not crossings:
            raise BenchError(f"no level of {node.net} balances the pass device in {entry.label()}")
        seed = entry.seeds[node.net]
        return min(crossings, key=lambda level: abs(level - seed))


# KEEPER OVERWRITE MARGIN

def overwrite_margin(bench, part, results, kept, node=None):
    """Least margin by which the new level overcomes a keeper that still holds the old one, % of vdd.
    Each transition is solved as a DC point with the keeper's gate and enable held at the old state. The node
    is the part's first where none is given."""
    node = node or part.nodes[0]
    nets = [single_net(part.cell, name) for name in kept]
    entries = results[part.tag].entries
    cases = {}
    for entry in entries[1:]:
        before = entries[entry.index - 1]
        held = tuple(bench.vdd if before.seeds[net] > bench.vdd / 2 else 0.0 for net in nets)
        cases.setdefault((entry.state, held), []).append(entry)
    held_cell = f"{part.cell.name}_held"
    deck = [f"* keeper overwrite at {bench.corner.name}\n", bench.corner.header_lines(),
            part.cell.text(held_cell, extra_ports=nets)]
    for number, (state, held) in enumerate(cases):
        levels = bench.levels(state)
        inputs = {}
        for name in bench.read(part):
            deck.append(f"v{name.lower()}{number} {name.lower()}{number} 0 {levels[name] * bench.vdd:g}\n")
            inputs[part.pins[name]] = f"{name.lower()}{number}"
        extra = []
        for net, value in zip(nets, held):
            deck.append(f"vh{net}{number} h{net}{number} 0 {value:g}\n")
            extra.append(f"h{net}{number}")
        deck.append(f"vsup{number} sup{number} 0 {bench.vdd:g}\n")
        deck.append(part.instance(f"k{number}", inputs, f"sup{number}", part.output_nodes(f"out{number}"), extra,
                                  held_cell))

    # restoring inverter threshold: the node forced, the rest free
    deck.append(part.cell.text(f"{part.cell.name}_forced", extra_ports=[node.net]))
    deck.append(f"vsupt supt 0 {bench.vdd:g}\nvforce forced 0 0\n")
    deck.append(part.instance("t", {port: "0" for port in part.cell.inputs}, "supt", part.output_nodes("outt"),
                              ["forced"], f"{part.cell.name}_forced"))
    deck.append(".control\nop\n" + "".join(f"print v(xk{n}.{node.net})\n" for n in range(len(cases))))
    restoring = single_net(part.cell, "mb")
    deck.append(f"set filetype=binary\ndc vforce 0 {bench.vdd:g} 1m\nlet gap = v(xt.{restoring}) - v(forced)\n"
                "write threshold.raw v(forced) gap\n.endc\n.end\n")
    values = printed(run_ngspice("".join(deck), bench.folder, "keeper"))
    waves = read_raw(bench.folder / "threshold.raw")
    crossings = zero_crossings(waves["v(forced)"], waves["gap"])
    if len(crossings) != 1:
        raise BenchError(f"{len(crossings)} switching points of the restoring inverter")
    threshold = crossings[0]
    margins = []
    for number, (state, held) in enumerate(cases):
        level = values[f"v(xk{number}.{node.net})".lower()][0]
        want = node.function(bench.levels(state))
        margins.append(100.0 * ((level - threshold) if want else (threshold - level)) / bench.vdd)
    return min(margins), threshold


# FIGURES

def swing_pct(pairs, vdd):
    """Lowest high level less highest low level, in % of vdd; pairs are (level, wanted)."""
    highs = [level for level, want in pairs if want]
    lows = [level for level, want in pairs if not want]
    if not highs or not lows:
        raise BenchError("a swing needs both levels")
    return 100.0 * (min(highs) - max(lows)) / vdd


def least_swing_pct(entries, name, wants, vdd, cut=False):
    """The least swing over the outputs or nodes: name is output_v or node_v, and wants maps each output or
    node to its wanted level by arrival."""
    swings = {}
    for key, want in wants.items():
        pairs = [((entry.cut[name] if cut else getattr(entry, name))[key], want[entry.index]) for entry in entries]
        swings[key] = -swing_pct(pairs, vdd)
    return -swings[worst(swings)]


def state_powers(entries, cut=False):
    """The worst power of each state over its arrivals."""
    powers = {}
    for entry in entries:
        value = entry.cut["power_w"] if cut else entry.power_w
        powers[entry.state] = max(powers.get(entry.state, -math.inf), value)
    return powers


def move_pct(before, after):
    if before == 0:
        return math.inf if after else 0.0
    return 100.0 * abs(after - before) / abs(before)


def figures(bench, results, dut, peer):
    """The hold figures of a GDI cell beside its peer, and the cross-checks that back them. Each swing is the
    least over the cell's outputs, or over its GDI nodes."""
    cell, other = results[dut], results[peer]
    part = cell.part
    if not part.nodes:
        raise BenchError(f"{part.cell.name}: no GDI node to judge")
    output_wants = {output: {entry.index: part.outputs_at(bench.levels(entry.state))[output]
                             for entry in cell.entries} for output in part.outputs}
    node_wants = {node.net: {entry.index: node.function(bench.levels(entry.state)) for entry in cell.entries}
                  for node in part.nodes}
    values = {}

    def main(cut):
        powers = state_powers(cell.entries, cut)
        peer_powers = state_powers(other.entries, cut)
        leak = powers[worst(powers)]
        peer_leak = peer_powers[worst(peer_powers)]
        return {
            "leakage_max_pw": leak * 1e12,
            "peer_leakage_max_pw": peer_leak * 1e12,
            "leakage_ratio": leak / peer_leak,
            "node_swing_pct": least_swing_pct(cell.entries, "node_v", node_wants, bench.vdd, cut),
            "output_swing_pct": least_swing_pct(cell.entries, "output_v", output_wants, bench.vdd, cut),
        }

    values.update(main(False))
    cut = main(True)
    values["gmin_move_pct"] = max(move_pct(values[name], cut[name]) for name in cut)

    if not cell.unsettled:
        values["node_settle_ns"] = max(entry.settle_ns for entry in cell.entries if entry.settle_ns is not None)
    values["node_unsettled"] = len(cell.unsettled)
    delays = [entry.delay_ns for entry in cell.entries if entry.delay_ns is not None]
    peer_delays = [entry.delay_ns for entry in other.entries if entry.delay_ns is not None]
    if delays and peer_delays:
        values["delay_max_ns"] = max(delays)
        values["peer_delay_max_ns"] = max(peer_delays)
    for state, power in sorted(state_powers(cell.entries).items()):
        values[f"leakage_{state_name(bench, state)}_pw"] = power * 1e12
    for state, power in sorted(state_powers(other.entries).items()):
        values[f"peer_leakage_{state_name(bench, state)}_pw"] = power * 1e12

    if cell.driven_w:
        last = HoldBench.last_entries(cell)
        moves = {state: move_pct(last[state].power_w, driven) for state, driven in cell.driven_w.items()}
        values["leakage_cross_pct"] = moves[worst(moves)]

    return values


def state_name(bench, state):
    return "".join(f"{name.lower()}{level}" for name, level in bench.levels(state).items())


def worst_node_entry(bench, result, node):
    """The arrival whose node lies farthest from the rail that it should reach."""
    distances = {}
    for entry in result.entries:
        want = node.function(bench.levels(entry.state))
        distances[entry.index] = bench.vdd - entry.node_v[node.net] if want else entry.node_v[node.net]
    index = worst(distances)
    return result.entries[index], distances[index]


def node_cross_check(bench, result, node=None):
    """Level of a node (the part's first where none is given) at its worst arrival against the pass device and
    its DC load alone: (entry, level, pct, agrees)."""
    node = node or result.part.nodes[0]
    entry, distance = worst_node_entry(bench, result, node)
    level = bench.node_level(result.part, node, entry)
    want = node.function(bench.levels(entry.state))
    second = bench.vdd - level if want else level
    pct = 100.0 * abs(second - distance) / distance if distance > 0 else math.inf
    return entry, level, pct, node_agrees(distance, second)


def node_agrees(distance, second):
    """Two distances of the node from its rail agree within NODE_AGREE_PCT, or one sweep step."""
    return abs(second - distance) <= NODE_AGREE_PCT / 100.0 * abs(distance) + NODE_STEP_V


def limit_failures(values):
    """The bench's own limits: the gmin cut, and hold power against the inverter-driven run."""
    failures = []
    if values["gmin_move_pct"] >= GMIN_LIMIT_PCT:
        failures.append(f"a tenfold cut of gmin moves a figure by {values['gmin_move_pct']:.3g} %")
    if "leakage_cross_pct" not in values:
        failures.append("no inverter-driven run to check hold power against")
    elif values["leakage_cross_pct"] > LEAK_AGREE_PCT:
        failures.append(f"hold power and the inverter-driven run differ by {values['leakage_cross_pct']:.3g} %")
    return failures


# ONE CORNER OF A BENCH

def measure(hold, dut="d", peer="p"):
    """Figures and the list of failed self-checks of one corner."""
    results = hold.run()
    values = figures(hold, results, dut, peer)
    failures = results[dut].wrong + results[peer].wrong + limit_failures(values)
    crosses = []
    for node in results[dut].part.nodes:
        entry, level, pct, agrees = node_cross_check(hold, results[dut], node)
        results[dut].crosses[node.net] = (entry, level, pct)
        crosses.append(pct)
        if not agrees:
            failures.append(f"node {node.net} at {entry.node_v[node.net]:.4f} V in {entry.label()} against "
                            f"{level:.4f} V from the pass device and its load alone")
    values["node_cross_pct"] = max(crosses)
    return results, values, failures


def report(hold, results, values, failures):
    dut = next(iter(results.values())).part
    lines = [f"{dut.cell.name} hold bench at {hold.corner.name}, {hold.vdd:g} V, {hold.corner.temp:g} C"]
    for result in results.values():
        part = result.part
        lines.append(f"{', '.join(member.name for member in part.members) or part.cell.name}")
        for entry in result.entries:
            outputs = "".join(f" {'out' if len(part.outputs) == 1 else output} {level:.4f} V"
                              for output, level in entry.output_v.items())
            nodes = "".join(f" node{'' if len(part.nodes) == 1 else ' ' + net} {level:.4f} V"
                            for net, level in entry.node_v.items())
            delay = f" delay {entry.delay_ns:.4f} ns" if entry.delay_ns is not None else ""
            settle = f" settle {entry.settle_ns:.4f} ns" if entry.settle_ns is not None else ""
            lines.append(f"  {entry.label():>8}  {entry.power_w * 1e12:9.3f} pW {outputs}{nodes}{delay}{settle}")
        for state, power in sorted(result.driven_w.items()):
            lines.append(f"  state {state} with inverter-driven inputs: {power * 1e12:.3f} pW")
    lines += [f"{name} = {value:.6g}" for name, value in values.items()]
    lines += [f"failed: {failure}" for failure in failures] or ["no self-check failed"]
    return "\n".join(lines) + "\n"


def main(name, description, bench, argv=None):
    """A hold bench's command line. bench(netlist, corner, folder) gives the HoldBench of one corner, whose
    first part is the cell and second its peer."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--netlist", help="cell netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help="corner of signoff/subcell.limits.toml (default: from signoff)")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        corner = corner_named(arguments.corner) if arguments.corner else corner_from_environment()
        netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not netlist or not folder:
            raise BenchError("give --netlist and --folder, or run under signoff")
        hold = bench(netlist, corner, folder)
        dut, peer = (part.tag for part in hold.parts[:2])
        results, values, failures = measure(hold, dut, peer)
    except SimError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    Path(folder, f"{name}.txt").write_text(report(hold, results, values, failures))
    for figure, value in values.items():
        print(f"{figure} = {value:.6g}")
    for failure in failures:
        print(f"{name}: {failure}", file=sys.stderr)
    return 1 if failures else 0
