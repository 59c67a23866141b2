import re
import subprocess
from array import array
from pathlib import Path

from sim import SimError

_ERRORS = re.compile(r"^.*(\berror\b|\bfatal\b|timestep too small|singular matrix|no convergence"
                     r"|could not find a valid modelname|unknown subckt).*$", re.I | re.M)


def run_ngspice(deck, folder, name):
    """One ngspice batch run of a deck in its folder, on one thread. Its log is returned."""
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
        raise SimError(f"ngspice exit {result.returncode} on {path}")
    bad = _ERRORS.search(log)
    if bad:
        raise SimError(f"{path}: {bad.group(0).strip()}")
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
        raise SimError(f"{path}: no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimError(f"{path}: not a binary raw file")
    header = data[:marker].decode()
    variables = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not variables or not points or "\nVariables:" not in header:
        raise SimError(f"{path}: no count of variables or points")
    variables, points = int(variables.group(1)), int(points.group(1))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", header.split("\nVariables:")[1], re.M)
    if len(names) != variables:
        raise SimError(f"{path}: {len(names)} names for {variables} variables")
    body = data[marker + 8:marker + 8 + 8 * variables * points]
    values = array("d")
    values.frombytes(body[:len(body) - len(body) % 8])
    if len(values) != variables * points:
        raise SimError(f"{path}: cut short at {len(values)} of {variables * points} values")
    return {name.lower(): values[index::variables] for index, name in enumerate(names)}
