import time
from pathlib import Path

from char.measure import MeasureError, crossing, integral, value_at
from sim import SimError
from sim.ngspice import printed, read_raw, run_ngspice

SLEW_SHARE = 0.6                 # a straight ramp's 20 % to 80 % share of its full swing
START_NS = 0.2
BASE_WINDOW_NS = 1.5
WINDOW_NS_PER_PF = 100.0         # about 2.5 time constants of the weakest pull-up at ss_cold
SETTLED = 0.01                   # of vdd, at every window's end
STATE_NS = 20.0                  # leakage walk
EDGE_NS = 0.1
SEED_GAP_NS = 0.5
LEAKAGE_LOAD_PF = 0.005
LEVEL_BAND = 0.10
MAX_STEP_NS = 0.02


class CharError(Exception):
    pass


def window_ns(slew_ns, load_pf):
    return 2 * slew_ns / SLEW_SHARE + BASE_WINDOW_NS + WINDOW_NS_PER_PF * load_pf


# DECK

class Run:
    """Every grid point of one cell at one corner, then its leakage states, in one ngspice process."""

    def __init__(self, cell, corner, folder, slews, loads):
        self.cell = cell
        self.subckt = cell.subckt
        self.corner = corner
        self.vdd = corner.vdd
        self.folder = Path(folder)
        self.slews = list(slews)
        self.loads = list(loads)
        self.cases = cell.cases()

    def timeline(self, slew_ns, load_pf):
        """Window starts and input levels: each case sets its side state, raises its pin, then drops it."""
        window = window_ns(slew_ns, load_pf)
        windows = []
        levels = {name: 0 for name in self.cell.inputs}
        start = START_NS
        for case in self.cases:
            for pin_level, kind in ((0, "set"), (1, "rise"), (0, "fall")):
                levels = {**levels, **case.side, case.pin: pin_level}
                windows.append((kind, case, start, dict(levels)))
                start += window
        return windows, window, start

    def pwl(self, name, windows, ramp_ns):
        points, level = [(0.0, 0)], 0
        for _, _, start, levels in windows:
            if levels[name] != level:
                points += [(start, level), (start + ramp_ns, levels[name])]
                level = levels[name]
        return " ".join(f"{time:.6g}n {value * self.vdd:g}" for time, value in points)

    def instance(self):
        nodes = []
        for port in self.cell.ports:
            if port in ("VGND", "VNB"):
                nodes.append("0")
            elif port in ("VPWR", "VPB"):
                nodes.append("vdd")
            else:
                nodes.append(port.lower())
        return f"xdut {' '.join(nodes)} {self.cell.name}\n"

    def deck(self):
        states = self.cell.states()
        # The default chgtol and trtol let the step grow to 40 ps across a 25 ps output edge that
        # follows a slow input ramp, which read its slew 70 % high.
        lines = [f"* {self.cell.name} characterisation at {self.corner.name}\n", self.corner.header_lines(),
                 ".option chgtol=1e-17 trtol=1\n",
                 self.subckt.text(), f"vdd vdd 0 {self.vdd:g}\n", self.instance()]
        for name in self.cell.inputs:
            lines.append(f"v{name.lower()} {name.lower()} 0 pwl(0 0 1n 0)\n")
        for output in self.cell.outputs:
            lines.append(f"cload_{output.lower()} {output.lower()} 0 {LEAKAGE_LOAD_PF:g}p\n")
        seeds = [f"xdut.{net}" for net in self.subckt.nets] + [output.lower() for output in self.cell.outputs]
        lines.append(".param " + " ".join(f"seed_{index}=0" for index in range(len(seeds))) + "\n")
        lines.append(".nodeset " + " ".join(f"v({net})={{seed_{index}}}"
                                            for index, net in enumerate(seeds)) + "\n")
        vectors = " ".join([f"v({name.lower()})" for name in self.cell.inputs + self.cell.outputs]
                           + ["i(vdd)"] + [f"i(v{name.lower()})" for name in self.cell.inputs])
        lines.append(".control\nset filetype=binary\n")

        # TIMING POINTS
        for slew_index, slew in enumerate(self.slews):
            ramp = slew / SLEW_SHARE
            for load_index, load in enumerate(self.loads):
                windows, window, stop = self.timeline(slew, load)
                for output in self.cell.outputs:
                    lines.append(f"alter cload_{output.lower()} = {load:g}p\n")
                for name in self.cell.inputs:
                    lines.append(f"alter @v{name.lower()}[pwl] = [ {self.pwl(name, windows, ramp)} ]\n")
                step = min(ramp / 4, window / 200)
                lines.append(f"tran {step:.4g}n {stop + 0.01:.6g}n 0 {min(window / 100, MAX_STEP_NS):.4g}n\n")
                lines.append(f"write point_{slew_index}_{load_index}.raw {vectors}\ndestroy all\n")

        # LEAKAGE WALK
        order = [index ^ (index >> 1) for index in range(len(states))]
        walk = [(0.0, states[order[0]])] + [(START_NS + step * STATE_NS, states[state])
                                            for step, state in enumerate(order[1:])]
        for output in self.cell.outputs:
            lines.append(f"alter cload_{output.lower()} = {LEAKAGE_LOAD_PF:g}p\n")
        for name in self.cell.inputs:
            points, level = [], walk[0][1][name]
            points.append(f"0 {level * self.vdd:g}")
            for start, levels in walk[1:]:
                if levels[name] != level:
                    points.append(f"{start:g}n {level * self.vdd:g} {start + EDGE_NS:g}n {levels[name] * self.vdd:g}")
                    level = levels[name]
            lines.append(f"alter @v{name.lower()}[pwl] = [ {' '.join(points)} ]\n")
        stop = START_NS + len(order) * STATE_NS
        lines.append(f"tran 0.05n {stop:g}n 0 0.5n\n")
        for step, state in enumerate(order):
            end = START_NS + (step + 1) * STATE_NS - SEED_GAP_NS
            for index, net in enumerate(seeds):
                lines.append(f"meas tran s{state}_{index} find v({net}) at={end:g}n\n")
        for state in order:
            for index in range(len(seeds)):
                lines.append(f"set s{state}_{index} = \"$&s{state}_{index}\"\n")

        # LEAKAGE STATES
        for state in order:
            levels = states[state]
            for index in range(len(seeds)):
                lines.append(f"alterparam seed_{index} = $s{state}_{index}\n")
            lines.append("reset\n")
            for name in self.cell.inputs:
                value = levels[name] * self.vdd
                lines.append(f"alter @v{name.lower()}[pwl] = [ 0 {value:g} 1 {value:g} ]\n")
            lines.append("op\n")
            terms = " + ".join([f"{self.vdd:g}*i(vdd)"] + [f"v({name.lower()})*i(v{name.lower()})"
                                                          for name in self.cell.inputs])
            lines.append(f"let leak_{state} = -({terms})\nprint leak_{state}\n")
            lines.append(f"let supply_{state} = -{self.vdd:g}*i(vdd)\nprint supply_{state}\n")
            for output in self.cell.outputs:
                lines.append(f"let out_{state}_{output.lower()} = v({output.lower()})\n"
                             f"print out_{state}_{output.lower()}\n")
            lines.append("destroy all\n")
        lines.append(".endc\n.end\n")
        return "".join(lines)

    # RUN AND MEASURE

    def run(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        for old in self.folder.glob("point_*.raw"):
            old.unlink()
        started = time.monotonic()
        try:
            log = run_ngspice(self.deck(), self.folder, "char")
        except SimError as error:
            raise CharError(str(error)) from None
        seconds = time.monotonic() - started
        result = {"cell": self.cell.name, "corner": self.corner.name, "vdd": self.vdd,
                  "temp": self.corner.temp, "slews_ns": self.slews, "loads_pf": self.loads,
                  "ngspice_s": round(seconds, 1)}
        result["leakage"], self.supply_leakage = self.leakage(log)
        try:
            result.update(self.timing())
        except MeasureError as error:
            raise CharError(f"{self.cell.name} at {self.corner.name}: {error}") from None
        return result

    def timing(self):
        arcs = {}
        quiet = {}
        caps = {}
        reference = (len(self.slews) // 2, len(self.loads) // 2)
        for slew_index, slew in enumerate(self.slews):
            for load_index, load in enumerate(self.loads):
                path = self.folder / f"point_{slew_index}_{load_index}.raw"
                try:
                    waves = read_raw(path)
                except SimError as error:
                    raise CharError(str(error)) from None
                windows, window, _ = self.timeline(slew, load)
                point = self.point(waves, windows, window, slew, load)
                for (label, kind), (case, figures) in point.items():
                    if case.moves:
                        for output in case.moves:
                            edge = figures[output]["edge"]
                            arcs.setdefault((case.label(), output, edge), {})[(slew_index, load_index)] = \
                                figures[output]
                    elif load_index == 0:
                        quiet.setdefault((case.label(), kind), {})[slew_index] = figures["energy_pj"]
                    if (slew_index, load_index) == reference:
                        caps.setdefault((case.pin, kind), []).append(figures["cap_pf"])
        return {"cases": {f"{label}/{output}/{edge}": self.table(values)
                          for (label, output, edge), values in arcs.items()},
                "quiet": {f"{label}/{kind}": [values[index] for index in range(len(self.slews))]
                          for (label, kind), values in quiet.items()},
                "caps": {f"{pin}/{kind}": max(values) for (pin, kind), values in caps.items()}}

    def table(self, values):
        return {name: [[values[(i, j)][name] for j in range(len(self.loads))] for i in range(len(self.slews))]
                for name in ("delay_ns", "slew_ns", "energy_pj")}

    def point(self, waves, windows, window, slew, load):
        times = waves["time"]
        supply = waves["i(vdd)"]
        vdd = self.vdd
        ramp = slew / SLEW_SHARE
        found = {}
        for kind, case, start_ns, levels in windows:
            start, end = start_ns * 1e-9, (start_ns + window) * 1e-9
            outputs = self.cell.outputs_at(levels)
            for output, level in outputs.items():
                settled = value_at(times, waves[f"v({output.lower()})"], end)
                if abs(settled - level * vdd) > SETTLED * vdd:
                    raise CharError(f"{self.cell.name} {case.label()} {kind} at slew {slew:g} ns, load {load:g} pF: "
                                    f"{output} at {settled:.4f} V at the window's end, want {level * vdd:g} V")
            if kind == "set":
                continue
            rising = kind == "rise"
            source = waves[f"i(v{case.pin.lower()})"]
            charge = integral(times, source, start, end)
            figures = {"cap_pf": (-charge if rising else charge) / vdd * 1e12}
            leak = self.supply_leakage[self.cell.when(levels)]
            supplied = -integral(times, supply, start, end) * vdd - leak * (end - start)
            if not case.moves:
                figures["energy_pj"] = supplied * 1e12
            for output, high in case.moves.items():
                up = high if rising else 1 - high
                wave = waves[f"v({output.lower()})"]
                try:
                    middle = crossing(times, wave, vdd / 2, up, start, end)
                    low_time = crossing(times, wave, 0.2 * vdd, up, start, end)
                    high_time = crossing(times, wave, 0.8 * vdd, up, start, end)
                except MeasureError as error:
                    raise CharError(f"{self.cell.name} {case.label()} {kind}: {error}") from None
                # The load's share is C V dV over the window, so a tail still charging at its end cancels.
                swing = value_at(times, wave, end) - value_at(times, wave, start)
                energy = supplied - (load * 1e-12 * vdd * swing if up else 0.0)
                figures[output] = {"delay_ns": (middle - (start + ramp * 1e-9 / 2)) * 1e9,
                                   "slew_ns": abs(high_time - low_time) * 1e9,
                                   "energy_pj": energy * 1e12, "edge": "rise" if up else "fall"}
            found[(case.label(), kind)] = (case, figures)
        return found

    def leakage(self, log):
        values = printed(log)
        states, supplies = {}, {}
        for index, levels in enumerate(self.cell.states()):
            power = values.get(f"leak_{index}")
            if not power or len(power) != 1:
                raise CharError(f"{self.folder}: no single leakage value for state {self.cell.when(levels)}")
            for output, want in self.cell.outputs_at(levels).items():
                level = values.get(f"out_{index}_{output.lower()}")
                if not level:
                    raise CharError(f"{self.folder}: no output level for state {self.cell.when(levels)}")
                good = level[0] > (1 - LEVEL_BAND) * self.vdd if want else level[0] < LEVEL_BAND * self.vdd
                if not good:
                    raise CharError(f"{self.cell.name} at {self.corner.name}: {output} at {level[0]:.4f} V in the "
                                    f"DC point of {self.cell.when(levels)}, want {want}")
            supply = values.get(f"supply_{index}")
            if not supply or len(supply) != 1:
                raise CharError(f"{self.folder}: no single supply leakage for state {self.cell.when(levels)}")
            states[self.cell.when(levels)] = power[0]
            supplies[self.cell.when(levels)] = supply[0]
        return states, supplies
