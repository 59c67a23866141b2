#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from hold import HoldBench, Node, Part, main  # noqa: E402
from sim.netlist import read_subckt  # noqa: E402

CELL = "subcell__fullcarry_1"
PEER = "sky130_fd_sc_hd__maj3_1"
PEER_NETLIST = ROOT / "build" / "extracted" / f"{PEER}.spice"
DRIVER_NETLIST = ROOT / "build" / "extracted" / "subcell__inv_1.spice"


def carry(levels):
    return int(levels["A"] + levels["B"] + levels["C"] >= 2)


def xor(levels):
    return levels["A"] ^ levels["B"]


def bench(netlist, corner, folder, cell=CELL, peer_netlist=PEER_NETLIST, driver_netlist=DRIVER_NETLIST,
          carry_select="XB"):
    # X is the GDI XOR of A and B, and M the GDI MUX that XB, the restored inverse of X, steers between CIN and A.
    # Other forms of the full-carry sweep steer M by X or by a restored copy of it.
    nodes = [Node("X", xor, select="A"), Node("M", carry, select=carry_select)]
    parts = [Part("d", read_subckt(netlist, cell), {"A": "A", "B": "B", "C": "CIN"}, carry, nodes=nodes),
             Part("p", read_subckt(peer_netlist, PEER), {"A": "A", "B": "B", "C": "C"}, carry)]
    drivers = read_subckt(driver_netlist, "subcell__inv_1") if driver_netlist else None
    return HoldBench(parts, corner, folder, drivers=drivers)


if __name__ == "__main__":
    sys.exit(main("hold_fullcarry", f"hold bench of {CELL} beside maj3_1", bench))
