import itertools
from dataclasses import dataclass, field
from pathlib import Path

from char.function import Function, FunctionError
from sim import SimError
from sim.corners import CONFIG, SPEC, corners as lock_corners, read_toml as sim_read_toml
from sim.netlist import read_subckt

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = Path(__file__).resolve().parent / "library.toml"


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
    subckt: object                   # the netlist, as sim.netlist reads it
    functions: dict = field(default_factory=dict)     # output -> Function

    @property
    def ports(self):
        return self.subckt.ports

    @property
    def inputs(self):
        return self.subckt.inputs

    @property
    def outputs(self):
        return self.subckt.outputs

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


def read_toml(path):
    try:
        return sim_read_toml(path)
    except SimError as error:
        raise PlanError(str(error)) from None


def corners(spec=SPEC, config=CONFIG):
    """The specification's corners, with the simulation options of the sign-off configuration."""
    try:
        return lock_corners(spec, config)
    except SimError as error:
        raise PlanError(str(error)) from None


def load_library(path=LIBRARY):
    data = read_toml(path)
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
    # A cell with no logic needs no device, and a tap has no well ports.
    logic = bool(entry.get("function"))
    try:
        subckt = read_subckt(netlist, name) if logic else read_subckt(netlist, name, ("VGND", "VPWR"), False)
    except SimError as error:
        raise PlanError(str(error)) from None
    cell = Cell(name, subckt)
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
