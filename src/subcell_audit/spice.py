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

    def device(self, name):
        for device in self.devices:
            if device.name.lower() == name.lower():
                return device
        raise SpiceError(f"{self.name} has no device {name}")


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
        line = raw.split("$")[0].rstrip() if not raw.startswith("*") else ""
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"{path}:{number_}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip():
            lines.append((number_, line.strip()))
    return lines


def read_subckts(path):
    """Subcircuits of a hand-written cell schematic: X devices of the kit's primitives, nothing else."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such schematic")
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
        elif word.startswith("x") and current is not None:
            positional = [f for f in fields[1:] if "=" not in f]
            params = {}
            for item in fields[1:]:
                if "=" in item:
                    key, value = item.split("=", 1)
                    params[key.lower()] = number(value)
            if len(positional) < 2 or "w" not in params or "l" not in params:
                raise SpiceError(f"{path}:{line_no}: device line needs nodes, a model, w and l")
            current.devices.append(Device(fields[0], positional[:-1], positional[-1], params))
        else:
            raise SpiceError(f"{path}:{line_no}: unparsed line: {line}")
    if current is not None:
        raise SpiceError(f"{path}: subcircuit {current.name} has no .ends")
    if not subckts:
        raise SpiceError(f"{path}: no subcircuit")
    return subckts


def read_cell(path, name=None):
    subckts = read_subckts(path)
    name = name or Path(path).stem
    if name not in subckts:
        raise SpiceError(f"{path}: no subcircuit {name}")
    return subckts[name]
