import shutil
import subprocess

import pytest

from support import CASES, LEF, ROOT, lef_class

SCRIPT = ROOT / "scripts" / "write_lef.tcl"
CELL = "subcell__inv_1"
MAGIC_SECONDS = 120


def write_lef(magic_command, folder, gds, schematic, out, macro_class="CORE"):
    """Runs scripts/write_lef.tcl in folder with stdin closed, so that a script error cannot leave Magic
    waiting at its prompt."""
    result = subprocess.run(
        magic_command + [str(SCRIPT), CELL, str(gds), str(schematic), macro_class, str(out)],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=MAGIC_SECONDS)
    return result.returncode, (result.stdout + result.stderr)[-2000:]


def lef_body(path):
    """A LEF's lines without comments, which carry the paths of the run."""
    return [line for line in path.read_text().splitlines() if not line.lstrip().startswith("#")]


def lef_files(folder):
    return sorted(path.relative_to(folder).as_posix() for path in folder.rglob("*.lef"))


@pytest.fixture
def inv_gds(build_cell):
    _, path = build_cell(CELL)
    return path


@pytest.mark.magic
def test_writes_the_committed_lef(magic_command, tmp_path, inv_gds):
    out = tmp_path / "lef" / f"{CELL}.lef"
    out.parent.mkdir()

    status, log = write_lef(magic_command, tmp_path, inv_gds, ROOT / "cells" / CELL / f"{CELL}.spice", out)

    assert status == 0, log
    assert lef_body(out) == lef_body(LEF / f"{CELL}.lef")


@pytest.mark.magic
def test_ports_that_differ_from_labels_fail(magic_command, tmp_path, inv_gds):
    out = tmp_path / "lef" / f"{CELL}.lef"
    out.parent.mkdir()

    status, log = write_lef(magic_command, tmp_path, inv_gds, CASES / "write_lef_renamed_port.spice", out)

    assert status != 0, log
    assert "differ from the ports" in log
    assert lef_files(tmp_path) == []


@pytest.mark.magic
def test_an_unwritable_lef_fails(magic_command, tmp_path, inv_gds):
    out = tmp_path / "missing_folder" / f"{CELL}.lef"

    status, log = write_lef(magic_command, tmp_path, inv_gds, ROOT / "cells" / CELL / f"{CELL}.spice", out)

    assert status != 0, log
    assert lef_files(tmp_path) == []


# CLASS FROM THE MAKEFILE

@pytest.mark.parametrize("name", ["subcell__inv_1", "subcell__tap_1", "subcell__fill_1", "subcell__fill_2",
                                  "subcell__carrymux_1"])
def test_makefile_passes_the_lef_class(name):
    make = shutil.which("make")
    if make is None:
        pytest.fail("make is not on PATH")
    rule = f'show_lef_class: ; @echo "$(call lef_class,{name})"'

    result = subprocess.run([make, "-s", "--no-print-directory", f"--eval={rule}", "show_lef_class"],
                            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=30)

    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == lef_class(name)
