#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from hold import (CORNERS, BenchError, HoldBench, Part, corner_from_environment, figures,  # noqa: E402
                  limit_failures, node_cross_check, read_subckt)

CELL = "subcell__carrymux_1"
PEER = "sky130_fd_sc_hd__mux2_1"
ROOT = Path(__file__).resolve().parents[1]
PEER_NETLIST = ROOT / "build" / "extracted" / f"{PEER}.spice"
DRIVER_NETLIST = ROOT / "build" / "extracted" / "subcell__inv_1.spice"


def carry(levels):
    return levels["C"] if levels["A"] else levels["B"]


def bench(netlist, corner, folder, cell=CELL, peer_netlist=PEER_NETLIST, driver_netlist=DRIVER_NETLIST):
    parts = [Part("d", read_subckt(netlist, cell), {"A": "A", "B": "B", "C": "C"}, carry, node="M", select="A"),
             Part("p", read_subckt(peer_netlist, PEER), {"A": "S", "B": "A0", "C": "A1"}, carry)]
    drivers = read_subckt(driver_netlist, "subcell__inv_1") if driver_netlist else None
    return HoldBench(parts, corner, folder, drivers=drivers)


def measure(hold):
    """Figures and the list of failed self-checks of one corner."""
    results = hold.run()
    values = figures(hold, results, "d", "p")
    failures = results["d"].wrong + results["p"].wrong + limit_failures(values)
    entry, level, pct, agrees = node_cross_check(hold, results["d"])
    values["node_cross_pct"] = pct
    if not agrees:
        failures.append(f"node level {entry.node_v:.4f} V in {entry.label()} against {level:.4f} V "
                        "from the pass device and its load alone")
    return results, values, failures


def report(hold, results, values, failures):
    lines = [f"{CELL} hold bench at {hold.corner.name}, {hold.vdd:g} V, {hold.corner.temp:g} C"]
    for tag in ("d", "p"):
        result = results[tag]
        lines.append(f"{result.part.cell.name}")
        for entry in result.entries:
            node = f" node {entry.node_v:.4f} V" if entry.node_v is not None else ""
            delay = f" delay {entry.delay_ns:.4f} ns" if entry.delay_ns is not None else ""
            settle = f" settle {entry.settle_ns:.4f} ns" if entry.settle_ns is not None else ""
            lines.append(f"  {entry.label():>8}  {entry.power_w * 1e12:9.3f} pW  out {entry.output_v:.4f} V"
                         f"{node}{delay}{settle}")
        if result.driven_w:
            for state, power in sorted(result.driven_w.items()):
                lines.append(f"  state {state} with inverter-driven inputs: {power * 1e12:.3f} pW")
    lines += [f"{name} = {value:.6g}" for name, value in values.items()]
    lines += [f"failed: {failure}" for failure in failures] or ["no self-check failed"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="hold bench of subcell__carrymux_1 beside mux2_1")
    parser.add_argument("--netlist", help="cell netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="corner (default: from signoff)")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    try:
        corner = CORNERS[arguments.corner] if arguments.corner else corner_from_environment()
        netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not netlist or not folder:
            raise BenchError("give --netlist and --folder, or run under signoff")
        hold = bench(netlist, corner, folder)
        results, values, failures = measure(hold)
    except BenchError as error:
        print(f"hold_carrymux: {error}", file=sys.stderr)
        return 2
    Path(folder, "hold_carrymux.txt").write_text(report(hold, results, values, failures))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"hold_carrymux: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
