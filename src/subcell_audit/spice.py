import re
from dataclasses import dataclass, field
from pathlib import Path


class SpiceError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict
    line: str = ""

    @property
    def w(self):
        return self.params["w"] * self.params.get("mult", 1.0)

    @property
    def l(self):
        return self.params["l"]


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    lines: list = field(default_factory=list)      # every element line, continuations joined
    nets: list = field(default_factory=list)       # inner nets in the order they first appear

    @property
    def inputs(self):
        return self.ports[:self.ports.index("VGND")]

    @property
    def outputs(self):
        return self.ports[self.ports.index("VPWR") + 1:]

    def device(self, name):
        for device in self.devices:
            if device.name.lower() == name.lower():
                return device
        raise SpiceError(f"{self.name} has no device {name}")

    def text(self, name=None, extra_ports=(), drop=()):
        """The subcircuit as a SPICE card, renamed, with more ports or without some elements."""
        head = f".subckt {name or self.name} {' '.join(self.ports + list(extra_ports))}"
        body = [line for line in self.lines if line.split()[0] not in drop]
        return "\n".join([head, *body, ".ends"]) + "\n"


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise SpiceError(f"'{text}' is not a number")
    value = float(match.group(1))
    return value * _SCALE[match.group(2)] if match.group(2) else value


def _logical_lines(path):
    text = Path(path).read_text()
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].strip()
        if line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"{path}:{number_}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line:
            lines.append((number_, line))
    return lines


def _device(path, line_no, line):
    fields = line.split()
    positional = [item for item in fields[1:] if "=" not in item]
    params = {}
    for item in fields[1:]:
        if "=" in item:
            key, value = item.split("=", 1)
            try:
                params[key.lower()] = number(value)
            except SpiceError as error:
                raise SpiceError(f"{path}:{line_no}: {error}") from None
    if len(positional) < 2 or "w" not in params or "l" not in params:
        raise SpiceError(f"{path}:{line_no}: device line needs nodes, a model, w and l")
    return Device(fields[0], positional[:-1], positional[-1], params, line)


def _parasitic(path, line_no, line):
    """The nodes of a C or R element, which has two nodes and a value."""
    fields = line.split()
    if len(fields) != 4:
        raise SpiceError(f"{path}:{line_no}: {fields[0][0].upper()} element needs two nodes and a value")
    try:
        number(fields[3])
    except SpiceError as error:
        raise SpiceError(f"{path}:{line_no}: {error}") from None
    return fields[1:3]


def read_subckts(path, parasitics=False):
    """Subcircuits of a cell netlist: X devices of the kit's primitives and, where parasitics are allowed,
    as in an extracted netlist, C and R elements. Any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such netlist")
    kinds = "xcr" if parasitics else "x"
    subckts = {}
    current = None
    for line_no, line in _logical_lines(path):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            if current is not None or len(fields) < 2:
                raise SpiceError(f"{path}:{line_no}: unexpected .subckt")
            current = Subckt(fields[1], fields[2:])
        elif word == ".ends":
            if current is None:
                raise SpiceError(f"{path}:{line_no}: .ends outside a subcircuit")
            if current.name in subckts:
                raise SpiceError(f"{path}:{line_no}: subcircuit {current.name} is defined twice")
            subckts[current.name] = current
            current = None
        elif word[0] in kinds and current is not None:
            if word[0] == "x":
                device = _device(path, line_no, line)
                current.devices.append(device)
                nodes = device.nodes
            else:
                nodes = _parasitic(path, line_no, line)
            current.lines.append(line)
            for node in nodes:
                if node not in current.ports and node not in current.nets and node != "0":
                    current.nets.append(node)
        else:
            raise SpiceError(f"{path}:{line_no}: unparsed line: {line}")
    if current is not None:
        raise SpiceError(f"{path}: subcircuit {current.name} has no .ends, so the netlist is cut short")
    if not subckts:
        raise SpiceError(f"{path}: no subcircuit")
    return subckts


def read_cell(path, name=None, parasitics=False):
    subckts = read_subckts(path, parasitics)
    name = name or Path(path).stem
    if name not in subckts:
        raise SpiceError(f"{path}: no subcircuit {name}")
    return subckts[name]
