import math
import os
import re
import subprocess
from array import array
from dataclasses import dataclass, field
from pathlib import Path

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
SUPPLY_PORTS = ("VPWR", "VPB")
GROUND_PORTS = ("VGND", "VNB")


class BenchError(Exception):
    pass


# NETLISTS

@dataclass
class Subckt:
    name: str
    ports: list
    lines: list                      # element lines, continuations joined
    nets: list = field(default_factory=list)

    @property
    def inputs(self):
        return self.ports[:self.ports.index("VGND")]

    @property
    def outputs(self):
        return self.ports[self.ports.index("VPWR") + 1:]

    def text(self, name=None, extra_ports=(), drop=()):
        head = f".subckt {name or self.name} {' '.join(self.ports + list(extra_ports))}"
        body = [line for line in self.lines if line.split()[0] not in drop]
        return "\n".join([head, *body, ".ends"]) + "\n"

    def devices(self):
        return [line for line in self.lines if line[0] in "xX"]


def element_nodes(line):
    """Nodes of an X, C or R element; an X element's nodes end at its model name."""
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind in "cr":
        if len(tokens) < 4:
            raise BenchError(f"cut short: {line}")
        return tokens[1:3]
    if kind == "x":
        plain = [token for token in tokens[1:] if "=" not in token]
        if len(plain) < 2:
            raise BenchError(f"cut short: {line}")
        return plain[:-1]
    raise BenchError(f"unexpected element: {line}")


def read_subckt(path, name, supplies=GROUND_PORTS + SUPPLY_PORTS, devices=True):
    """One .subckt of a SPICE file. A missing file or cell, a body with no .ends, a missing supply port
    and, where devices are asked for, a body with no device fail."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    joined = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            joined.append(raw.strip())
    start = next((index for index, line in enumerate(joined)
                  if line.split()[0].lower() == ".subckt" and line.split()[1:2] == [name]), None)
    if start is None:
        raise BenchError(f"{path}: no .subckt {name}")
    body = []
    for line in joined[start + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            break
        if keyword.startswith("."):
            raise BenchError(f"{path}: {line.split()[0]} inside .subckt {name}")
        body.append(line)
    else:
        raise BenchError(f"{path}: .subckt {name} has no .ends, so the netlist is cut short")
    ports = joined[start].split()[2:]
    missing = [port for port in supplies if port not in ports]
    if missing:
        raise BenchError(f"{path}: {name} has no port {missing[0]}")
    nets = []
    for line in body:
        for node in element_nodes(line):
            if node not in ports and node not in nets and node != "0":
                nets.append(node)
    if devices and not any(line[0] in "xX" for line in body):
        raise BenchError(f"{path}: {name} has no device")
    return Subckt(name, ports, body, nets)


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


# CORNERS

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: str = ""                 # models, options and temperature, as signoff writes them
    options: str = "gmin=1e-15 abstol=1e-15"    # where no header is given; [spice] of signoff/subcell.toml

    def header_lines(self):
        if self.header:
            if not Path(self.header).is_file():
                raise BenchError(f"{self.header}: no such header")
            return f".include {self.header}\n"
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise BenchError("PDK_ROOT is not set")
        library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        if not library.is_file():
            raise BenchError(f"{library} is missing")
        return f".lib {library} {self.process}\n.temp {self.temp:g}\n.option {self.options}\n"


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 25),
    "ss": Corner("ss", "ss", 1.6, 100),
    "ss_cold": Corner("ss_cold", "ss", 1.6, -40),
}


def corner_from_environment():
    """The corner that signoff sets for a command bench."""
    try:
        return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                      os.environ["SIGNOFF_HEADER"])
    except KeyError as missing:
        raise BenchError(f"${missing.args[0]} is not set") from None


# NGSPICE

_ERRORS = re.compile(r"^.*(\berror\b|\bfatal\b|timestep too small|singular matrix|no convergence"
                     r"|could not find a valid modelname|unknown subckt).*$", re.I | re.M)


def run_ngspice(deck, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # ngspice sets its own OpenMP thread count, two by default, whose threads spin while they wait.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode} on {path}")
    bad = _ERRORS.search(log)
    if bad:
        raise BenchError(f"{path}: {bad.group(0).strip()}")
    return log


def printed(log):
    """Every 'name = number' line of a log; a name printed twice keeps both values in order."""
    values = {}
    for name, number in re.findall(r"^(\S+) = ([-+0-9.eE]+)\s*$", log, re.M):
        values.setdefault(name.lower(), []).append(float(number))
    return values


def read_raw(path):
    """A binary ngspice raw file with one real plot: {vector: values}."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: not a binary raw file")
    header = data[:marker].decode()
    variables = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", header.split("\nVariables:")[1], re.M)
    if len(names) != variables:
        raise BenchError(f"{path}: {len(names)} names for {variables} variables")
    values = array("d")
    values.frombytes(data[marker + 8:marker + 8 + 8 * variables * points])
    if len(values) != variables * points:
        raise BenchError(f"{path}: cut short at {len(values)} of {variables * points} values")
    return {name.lower(): values[index::variables] for index, name in enumerate(names)}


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

@dataclass
class Part:
    """A cell in the bench: its netlist, its pins on the bench's inputs, and its logic."""
    tag: str
    cell: Subckt
    pins: dict                        # bench input -> cell input
    function: object                  # {bench input: level} -> output level
    node: str = ""                    # GDI node whose level is judged, same sense as the output
    select: str = ""                  # bench input on the pass devices' gates

    def __post_init__(self):
        if sorted(self.pins.values()) != sorted(self.cell.inputs):
            raise BenchError(f"{self.cell.name}: pins {self.pins} do not cover the inputs {self.cell.inputs}")
        if self.node:
            # Extraction lower-cases inner nets, so M of the schematic is m after extraction.
            matches = [net for net in self.cell.nets if net.lower() == self.node.lower()]
            if len(matches) != 1:
                raise BenchError(f"{self.cell.name}: no single net {self.node}")
            self.node = matches[0]

    def instance(self, label, inputs, supply, output, extra=(), name=None):
        """An instance line; inputs maps each cell input to a node."""
        nodes = []
        for port in self.cell.ports:
            if port in GROUND_PORTS:
                nodes.append("0")
            elif port in SUPPLY_PORTS:
                nodes.append(supply)
            elif port in inputs:
                nodes.append(inputs[port])
            elif port == self.cell.outputs[0]:
                nodes.append(output)
            else:
                raise BenchError(f"{self.cell.name}: port {port} is neither driven nor read")
        return f"x{label} {' '.join(nodes + list(extra))} {name or self.cell.name}\n"


@dataclass
class Entry:
    """One arrival in a state, and what was measured there."""
    index: int
    state: int
    previous: int
    seeds: dict                       # every net at the end of the transient, and 'out'
    delay_ns: float = None
    settle_ns: float = None
    power_w: float = None
    output_v: float = None
    node_v: float = None
    cut: dict = field(default_factory=dict)   # the same after the gmin cut

    @property
    def transient_output(self):
        return self.seeds["out"]

    def label(self):
        return f"{self.previous}->{self.state}" if self.previous is not None else f"start {self.state}"


@dataclass
class Result:
    part: Part
    entries: list = field(default_factory=list)
    wrong: list = field(default_factory=list)
    unsettled: list = field(default_factory=list)
    driven_w: dict = field(default_factory=dict)   # state -> power with inverter-driven inputs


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

    def levels(self, state):
        return dict(zip(self.inputs, state_levels(state, len(self.inputs))))

    def expected(self, part, state):
        return part.function(self.levels(state))

    def is_level(self, value, want):
        return value > (1 - LEVEL_BAND) * self.vdd if want else value < LEVEL_BAND * self.vdd

    def run(self):
        results = self.transient()
        self.dc(results)
        return results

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
        deck += [part.cell.text() for part in self.parts]
        saves = []
        for part in self.parts:
            tag = part.tag
            inputs = {}
            for name in self.inputs:
                node = f"{name.lower()}_{tag}"
                deck.append(f"v{node} {node} 0 pwl({self.pwl(name)})\n")
                inputs[part.pins[name]] = node
                saves += [f"v({node})", f"i(v{node})"]
            deck.append(f"vsup_{tag} sup_{tag} 0 {self.vdd:g}\n")
            deck.append(part.instance(tag, inputs, f"sup_{tag}", f"out_{tag}"))
            deck.append(f"cload_{tag} out_{tag} 0 {LOAD_FF:g}f\n")
            saves += [f"v(sup_{tag})", f"i(vsup_{tag})", f"v(out_{tag})"]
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
            output = self.wave(f"v(out_{tag})")
            crossings = zero_crossings(times, [value - self.vdd / 2 for value in output])
            result = Result(part)
            for index, state in enumerate(self.order):
                start = (index * STATE_NS + EDGE_NS / 2) * 1e-9
                end = ((index + 1) * STATE_NS - END_GAP_NS) * 1e-9
                seeds = {net: at(times, self.wave(f"v(x{tag}.{net})"), end) for net in part.cell.nets}
                seeds["out"] = at(times, output, end)
                entry = Entry(index, state, self.order[index - 1] if index else None, seeds)
                want = self.expected(part, state)
                if not self.is_level(entry.transient_output, want):
                    result.wrong.append(f"{tag} {entry.label()}: output {entry.transient_output:.3f} V "
                                        f"{STATE_NS - END_GAP_NS:g} ns after the edge, want {want}")
                if index and self.expected(part, entry.previous) != want:
                    inside = [time for time in crossings if start - EDGE_NS * 0.5e-9 <= time <= end]
                    if inside:
                        entry.delay_ns = (inside[-1] - start) * 1e9
                    else:
                        result.wrong.append(f"{tag} {entry.label()}: output never crosses vdd/2")
                if index and part.node:
                    entry.settle_ns = self.settle(times, self.wave(f"v(x{tag}.{part.node})"), start, end, want)
                    if entry.settle_ns is None:
                        result.unsettled.append(entry.label())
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
            key = (entry.state, tuple(entry.seeds[net] > self.vdd / 2 for net in sorted(entry.seeds)))
            groups.setdefault(key, []).append(entry)
        return list(groups.values())

    def dc_deck(self, results):
        self.sources = {}
        self.prints = []
        deck = [f"* hold bench DC points at {self.corner.name}\n", self.corner.header_lines()]
        deck += [part.cell.text() for part in self.parts]
        for part in self.parts:
            for number, group in enumerate(self.groups(results[part.tag])):
                label = f"{part.tag}{number}"
                deck += self.copy(part, label, self.levels(group[0].state))
                deck.append(self.nodeset(label, group[0]))
                self.prints += [f"v(out_{label})"] + ([f"v(x{label}.{part.node})"] if part.node else [])
        if self.driver is not None:
            deck.append(self.driver.cell.text())
            deck += self.idle_drivers()
            for part in self.parts:
                if part.node:
                    for state, entry in self.last_entries(results[part.tag]).items():
                        label = f"{part.tag}drv{state}"
                        deck += self.driven_copy(part, label, self.levels(state))
                        deck.append(self.nodeset(label, entry))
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
        for name in self.inputs:
            node = f"{name.lower()}_{label}"
            lines.append(f"v{node} {node} 0 {levels[name] * self.vdd:g}\n")
            inputs[part.pins[name]] = node
            sources.append((f"v{node}", node))
        lines.append(f"vsup_{label} sup_{label} 0 {self.vdd:g}\n")
        sources.append((f"vsup_{label}", f"sup_{label}"))
        lines.append(part.instance(label, inputs, f"sup_{label}", f"out_{label}"))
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
        for name in self.inputs:
            node = f"{name.lower()}_{label}"
            lines.append(f"v{node}n {node}n 0 {(1 - levels[name]) * self.vdd:g}\n")
            lines.append(self.driver.instance(f"{name.lower()}{supply}", {self.driver.cell.inputs[0]: f"{node}n"},
                                              supply, node))
            inputs[part.pins[name]] = node
        lines.append(part.instance(label, inputs, f"sup_{label}", f"out_{label}"))
        self.sources[f"p_{label}"] = [(f"vsup_{label}", f"sup_{label}"), (f"v{supply}", supply)]
        return lines

    @staticmethod
    def nodeset(label, entry):
        values = [f"v(x{label}.{net})={value:.6g}" for net, value in entry.seeds.items() if net != "out"]
        values.append(f"v(out_{label})={entry.seeds['out']:.6g}")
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
                for entry in group:
                    entry.power_w = self.one(values, f"p_{label}")
                    entry.output_v = self.one(values, f"v(out_{label})")
                    entry.cut = {"power_w": self.one(values, f"p_{label}", 1),
                                 "output_v": self.one(values, f"v(out_{label})", 1)}
                    if part.node:
                        entry.node_v = self.one(values, f"v(x{label}.{part.node})")
                        entry.cut["node_v"] = self.one(values, f"v(x{label}.{part.node})", 1)
            for entry in result.entries:
                want = self.expected(part, entry.state)
                if (entry.output_v > self.vdd / 2) != (entry.transient_output > self.vdd / 2):
                    result.wrong.append(f"{part.tag} {entry.label()}: output goes from "
                                        f"{entry.transient_output:.3f} V to {entry.output_v:.3f} V in the DC step")
                elif not self.is_level(entry.output_v, want):
                    result.wrong.append(f"{part.tag} {entry.label()}: DC output {entry.output_v:.3f} V, want {want}")
            if self.driver is not None and part.node:
                idle = {level: self.one(values, f"p_idle{level}") for level in (0, 1)}
                for state in self.last_entries(result):
                    drivers = sum(idle[1 - level] for level in self.levels(state).values())
                    result.driven_w[state] = self.one(values, f"p_{part.tag}drv{state}") - drivers
        return results

    @staticmethod
    def one(values, name, index=0):
        found = values.get(name.lower())
        if not found or len(found) <= index:
            raise BenchError(f"the DC run printed no {name}")
        return found[index]

    # NODE LEVEL, SECOND SIMULATION

    def pass_device(self, part, state):
        """The pass device that conducts in a state: gate on the select, one diffusion on the node."""
        gate = part.pins[part.select]
        kind = "nfet" if self.levels(state)[part.select] else "pfet"
        found = []
        for line in part.cell.devices():
            nodes = element_nodes(line)
            if len(nodes) == 4 and nodes[1] == gate and part.node in (nodes[0], nodes[2]) and kind in line:
                found.append(line)
        if len(found) != 1:
            raise BenchError(f"{part.cell.name}: {len(found)} {kind} pass devices on {part.node}")
        return found[0]

    def node_deck(self, part, entry):
        """The pass device alone and the rest of the cell, each against one swept node voltage."""
        line = self.pass_device(part, entry.state)
        tokens = line.split()
        nodes = element_nodes(line)
        levels = self.levels(entry.state)
        port_level = {part.pins[name]: levels[name] * self.vdd for name in self.inputs}
        port_level.update({port: 0.0 for port in GROUND_PORTS})
        port_level.update({port: self.vdd for port in SUPPLY_PORTS})
        mapped = []
        deck = [f"* node level of {part.cell.name} in state {entry.label()} at {self.corner.name}\n",
                self.corner.header_lines()]
        for position, node in enumerate(nodes):
            if node == part.node:
                mapped.append("alone")
            elif node in port_level:
                mapped.append(f"t{position}")
                deck.append(f"vt{position} t{position} 0 {port_level[node]:g}\n")
            else:
                raise BenchError(f"{part.cell.name}: pass device terminal {node} is no port")
        deck.append(f"{tokens[0]}alone {' '.join(mapped)} {' '.join(tokens[len(nodes) + 1:])}\n")
        rest = f"{part.cell.name}_rest"
        deck.append(part.cell.text(rest, extra_ports=[part.node], drop=(tokens[0],)))
        inputs = {}
        for name in self.inputs:
            node = f"{name.lower()}_rest"
            deck.append(f"v{node} {node} 0 {levels[name] * self.vdd:g}\n")
            inputs[part.pins[name]] = node
        deck.append(f"vsup sup 0 {self.vdd:g}\n")
        deck.append(part.instance("rest", inputs, "sup", "out", extra=["inrest"], name=rest))
        seeds = [f"v(xrest.{net})={value:.6g}" for net, value in entry.seeds.items()
                 if net not in ("out", part.node)]
        if seeds:
            deck.append(".nodeset " + " ".join(seeds) + "\n")
        deck.append("vnode swept 0 0\nvalone swept alone 0\nvrest swept inrest 0\n")
        deck.append(f".control\nset filetype=binary\ndc vnode 0 {self.vdd:g} {NODE_STEP_V:g}\n"
                    "write node.raw\n.endc\n.end\n")
        return "".join(deck)

    def node_level(self, part, entry):
        """The node's level where the pass device's current meets its DC load's."""
        run_ngspice(self.node_deck(part, entry), self.folder, "node")
        waves = read_raw(self.folder / "node.raw")
        sweep = waves.get("v(swept)") or waves.get("v-sweep")
        if sweep is None:
            raise BenchError("the node sweep wrote no v(swept)")
        total = [a + b for a, b in zip(waves["i(valone)"], waves["i(vrest)"])]
        crossings = zero_crossings(sweep, total)
        if not crossings:
            raise BenchError(f"no node level balances the pass device in {entry.label()}")
        seed = entry.seeds[part.node]
        return min(crossings, key=lambda level: abs(level - seed))


# KEEPER OVERWRITE MARGIN

def overwrite_margin(bench, part, results, kept):
    """Least margin by which the new level overcomes a keeper that still holds the old one, % of vdd.
    Each transition is solved as a DC point with the keeper's gate and enable held at the old state."""
    nets = []
    for name in kept:
        match = [net for net in part.cell.nets if net.lower() == name.lower()]
        if len(match) != 1:
            raise BenchError(f"{part.cell.name}: no net {name}")
        nets.append(match[0])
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
        for name in bench.inputs:
            deck.append(f"v{name.lower()}{number} {name.lower()}{number} 0 {levels[name] * bench.vdd:g}\n")
            inputs[part.pins[name]] = f"{name.lower()}{number}"
        extra = []
        for net, value in zip(nets, held):
            deck.append(f"vh{net}{number} h{net}{number} 0 {value:g}\n")
            extra.append(f"h{net}{number}")
        deck.append(f"vsup{number} sup{number} 0 {bench.vdd:g}\n")
        deck.append(part.instance(f"k{number}", inputs, f"sup{number}", f"out{number}", extra, held_cell))
    # restoring inverter threshold: the node forced, the rest free
    deck.append(part.cell.text(f"{part.cell.name}_forced", extra_ports=[part.node]))
    deck.append(f"vsupt supt 0 {bench.vdd:g}\nvforce forced 0 0\n")
    deck.append(part.instance("t", {port: "0" for port in part.cell.inputs}, "supt", "outt", ["forced"],
                              f"{part.cell.name}_forced"))
    deck.append(".control\nop\n" + "".join(f"print v(xk{n}.{part.node})\n" for n in range(len(cases))))
    restoring = [net for net in part.cell.nets if net.lower() == "mb"][0]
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
        level = values[f"v(xk{number}.{part.node})".lower()][0]
        want = bench.expected(part, state)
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
    """The hold figures of a GDI cell beside its peer, and the cross-checks that back them."""
    cell, other = results[dut], results[peer]
    part = cell.part
    want = {entry.index: bench.expected(part, entry.state) for entry in cell.entries}
    values = {}

    def main(cut):
        def pick(entry, name):
            return entry.cut[name] if cut else getattr(entry, name)

        powers = state_powers(cell.entries, cut)
        peer_powers = state_powers(other.entries, cut)
        leak = powers[worst(powers)]
        peer_leak = peer_powers[worst(peer_powers)]
        return {
            "leakage_max_pw": leak * 1e12,
            "peer_leakage_max_pw": peer_leak * 1e12,
            "leakage_ratio": leak / peer_leak,
            "node_swing_pct": swing_pct([(pick(e, "node_v"), want[e.index]) for e in cell.entries], bench.vdd),
            "output_swing_pct": swing_pct([(pick(e, "output_v"), want[e.index]) for e in cell.entries], bench.vdd),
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


def worst_node_entry(bench, result):
    """The arrival whose node lies farthest from the rail that it should reach."""
    distances = {}
    for entry in result.entries:
        want = bench.expected(result.part, entry.state)
        distances[entry.index] = bench.vdd - entry.node_v if want else entry.node_v
    index = worst(distances)
    return result.entries[index], distances[index]


def node_cross_check(bench, result):
    """Node level of the worst arrival against the pass device and its DC load alone: (pct, agrees)."""
    entry, distance = worst_node_entry(bench, result)
    level = bench.node_level(result.part, entry)
    want = bench.expected(result.part, entry.state)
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
