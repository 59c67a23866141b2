import sys
from pathlib import Path

from sim import SimError

# signoff runs the benches with the python3 on PATH, which need not hold the audit kit that make venv
# installs, so the kit's source goes on the path here.
SRC = Path(__file__).resolve().parents[1] / "src"
if str(SRC) not in sys.path:
    sys.path.insert(0, str(SRC))

from subcell_audit.spice import Device, SpiceError, Subckt, read_cell  # noqa: E402,F401

GROUND_PORTS = ("VGND", "VNB")
SUPPLY_PORTS = ("VPWR", "VPB")


def read_subckt(path, name, supplies=GROUND_PORTS + SUPPLY_PORTS, devices=True):
    """One subcircuit of an extracted netlist or a schematic. A missing, garbled or cut file, a missing cell,
    a missing supply port and, where devices are asked for, a cell with no device fail."""
    try:
        subckt = read_cell(path, name, parasitics=True)
    except SpiceError as error:
        raise SimError(str(error)) from None
    missing = [port for port in supplies if port not in subckt.ports]
    if missing:
        raise SimError(f"{path}: {name} has no port {missing[0]}")
    if devices and not subckt.devices:
        raise SimError(f"{path}: {name} has no device")
    return subckt
