import itertools
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from char.function import Function, FunctionError

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = Path(__file__).resolve().parent / "library.toml"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


class PlanError(Exception):
    pass


@dataclass
class Case:
    """One input pin pulsed up and down while the others hold a side state."""
    pin: str
    side: dict
    moves: dict                      # output -> level after the pin rises, for outputs that switch

    def label(self):
        side = ",".join(f"{name}={level}" for name, level in self.side.items())
        return f"{self.pin}({side})"


@dataclass
class Arc:
    """A timing group: one input to one output with one sense, over the side states that give it."""
    pin: str
    output: str
    sense: str                       # positive_unate or negative_unate
    cases: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    ports: list
    functions: dict = field(default_factory=dict)     # output -> Function

    @property
    def inputs(self):
        return self.ports[:self.ports.index("VGND")]

    @property
    def outputs(self):
        return self.ports[self.ports.index("VPWR") + 1:]

    @property
    def has_logic(self):
        return bool(self.functions)

    def states(self):
        """Every input vector, the first input as the highest bit."""
        return [dict(zip(self.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(self.inputs))]

    def outputs_at(self, levels):
        return {output: function(levels) for output, function in self.functions.items()}

    def cases(self):
        """Every pin under every side state: switching cases first, in pin order, then quiet ones."""
        switching, quiet = [], []
        for pin in self.inputs:
            others = [name for name in self.inputs if name != pin]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = self.outputs_at({**side, pin: 0})
                high = self.outputs_at({**side, pin: 1})
                moves = {output: high[output] for output in self.functions if low[output] != high[output]}
                (switching if moves else quiet).append(Case(pin, side, moves))
        return switching + quiet

    def arcs(self):
        arcs = {}
        for case in self.cases():
            for output, level in case.moves.items():
                sense = "positive_unate" if level else "negative_unate"
                arcs.setdefault((case.pin, output, sense), Arc(case.pin, output, sense)).cases.append(case)
        return list(arcs.values())

    def when(self, levels):
        return "&".join(name if levels[name] else f"!{name}" for name in self.inputs)


def ports_of(netlist, name):
    """Ports of a .subckt in a SPICE file; the supplies must be there in the kit's order."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PlanError(f"{netlist}: no such netlist")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            present = [port for port in ports if port in SUPPLIES]
            if present != list(SUPPLIES) and present != ["VGND", "VPWR"]:
                raise PlanError(f"{netlist}: {name} has supplies {present}, not {' '.join(SUPPLIES)}")
            return ports
    raise PlanError(f"{netlist}: no .subckt {name}")


def load_library(path=LIBRARY):
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"{path}: {error}") from None
    unknown = set(data) - {"grid", "cells", "peers"}
    if unknown:
        raise PlanError(f"{path}: unknown key {sorted(unknown)[0]}")
    grid = data.get("grid", {})
    for key in ("slews_ns", "loads_pf"):
        values = grid.get(key)
        if not values or any(not isinstance(value, (int, float)) or value <= 0 for value in values) \
                or list(values) != sorted(set(values)):
            raise PlanError(f"{path}: grid.{key} must be positive and rising")
    return data


def make_cell(name, entry, netlist):
    unknown = set(entry) - {"function"}
    if unknown:
        raise PlanError(f"{name}: unknown key {sorted(unknown)[0]}")
    ports = ports_of(netlist, name)
    cell = Cell(name, ports)
    try:
        cell.functions = {output: Function(text) for output, text in entry.get("function", {}).items()}
    except FunctionError as error:
        raise PlanError(f"{name}: {error}") from None
    if sorted(cell.functions) != sorted(cell.outputs):
        raise PlanError(f"{name}: functions for {sorted(cell.functions)}, outputs {cell.outputs}")
    for output, function in cell.functions.items():
        strangers = set(function.pins) - set(cell.inputs)
        if strangers:
            raise PlanError(f"{name}: {output} reads {sorted(strangers)[0]}, which is no input")
    return cell
