import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
LEF = ROOT / "lef"
CASES = Path(__file__).resolve().parent / "cases"
FAULTS = Path(__file__).resolve().parent / "faults"
BENCHES = ROOT / "benches"
EXTRACTED = ROOT / "build" / "extracted"

# LEF CLASS BY CELL
# Cells not named here are logic cells of class CORE.
LEF_CLASSES = {"subcell__tap_1": "CORE WELLTAP", "subcell__fill_1": "CORE SPACER", "subcell__fill_2": "CORE SPACER"}


def lef_class(name):
    return LEF_CLASSES.get(name, "CORE")


def cell_names():
    """Every folder under cells/; one without a layout.py or schematic fails in its own test."""
    names = sorted(path.name for path in CELLS.iterdir() if path.is_dir()) if CELLS.is_dir() else []
    if not names:
        raise RuntimeError(f"{CELLS} holds no cell")
    return names


# TOOLS AND KITS

def require_environment(name):
    value = os.environ.get(name)
    if not value:
        pytest.fail(f"${name} is not set")
    if not Path(value).is_dir():
        pytest.fail(f"${name} is {value}, which is no folder")
    return Path(value)


def require_file(path):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing")
    return Path(path)


def magic_command_line():
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not on PATH")
    rc_file = require_file(require_environment("PDK_ROOT") / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rc_file)]


# CASE MODULES

def load_case(name):
    """A helper module of tests/cases, which is no package."""
    spec = importlib.util.spec_from_file_location(name, require_file(CASES / f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# TEMPLATES

def changed_template(tmp_path, change, name="subcell.toml"):
    """A copy of a template of templates/ with change applied to its text; a change that does not apply fails."""
    text = require_file(ROOT / "templates" / name).read_text()
    changed = change(text)
    assert changed != text, "the change did not apply to the template"
    path = tmp_path / "changed.toml"
    path.write_text(changed)
    return path


# CELL LAYOUTS

def load_layout_module(name):
    path = require_file(CELLS / name / "layout.py")
    spec = importlib.util.spec_from_file_location(f"subcell_layout_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not callable(getattr(module, "build", None)):
        pytest.fail(f"{path} has no build()")
    return module


# RUNS OF THE HOLD BENCH

def bench_copy(tmp, patch=None):
    """The benches and sim folders copied, with a deliberate test bug applied when a patch is given."""
    copy = tmp / "project"
    for folder in ("benches", "sim"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for folder in ("build", "signoff", "src"):
        (copy / folder).symlink_to(ROOT / folder)
    if patch:
        subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(require_file(patch))], check=True,
                       capture_output=True)
    return copy / "benches" / "hold_carrymux.py"


def run_hold_bench(script, netlist, folder):
    for needed in ("sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__maj3_1", "subcell__inv_1"):
        require_file(EXTRACTED / f"{needed}.spice")
    command = [sys.executable, str(script), "--netlist", str(netlist), "--corner", "tt", "--folder", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    values = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", result.stdout, re.M)}
    return result.returncode, values, result.stderr, folder
