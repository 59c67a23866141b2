#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from hold import HoldBench, Part, main  # noqa: E402
from sim.netlist import read_subckt  # noqa: E402

CELL = "subcell__carrymux_1"
PEER = "sky130_fd_sc_hd__mux2_1"
PEER_NETLIST = ROOT / "build" / "extracted" / f"{PEER}.spice"
DRIVER_NETLIST = ROOT / "build" / "extracted" / "subcell__inv_1.spice"


def carry(levels):
    return levels["C"] if levels["A"] else levels["B"]


def bench(netlist, corner, folder, cell=CELL, peer_netlist=PEER_NETLIST, driver_netlist=DRIVER_NETLIST):
    parts = [Part("d", read_subckt(netlist, cell), {"A": "A", "B": "B", "C": "C"}, carry, node="M", select="A"),
             Part("p", read_subckt(peer_netlist, PEER), {"A": "S", "B": "A0", "C": "A1"}, carry)]
    drivers = read_subckt(driver_netlist, "subcell__inv_1") if driver_netlist else None
    return HoldBench(parts, corner, folder, drivers=drivers)


if __name__ == "__main__":
    sys.exit(main("hold_carrymux", f"hold bench of {CELL} beside mux2_1", bench))
