import subprocess
import sys

import pytest

from subcell_audit.cli import main
from support import CASES, ROOT, require_file

TEMPLATES = ROOT / "templates"
BUILD = ROOT / "build"
CELLS = ("subcell__inv_1", "subcell__tap_1", "subcell__fill_1", "subcell__carrymux_1")


# OUR LIBRARY

def built(kind, *cells):
    """Our built GDS or LEF files of the cells named, or of every cell."""
    for cell in cells or CELLS:
        require_file(BUILD / kind / f"{cell}.{kind}")
    return [str(BUILD / kind / f"{cell}.{kind}") for cell in cells] or [str(BUILD / kind / f"subcell__*.{kind}")]


def ours(*cells):
    """--gds and --lef of our built cells, every cell where none is named."""
    return ["--gds", *built("gds", *cells), "--lef", *built("lef", *cells)]


def run(template, out, *arguments):
    return main(["--template", str(template), "--out", str(out), *arguments])


def messages(capsys):
    return [line for line in capsys.readouterr().err.splitlines() if line.startswith("subcell-audit:")]


def run_plugin(tmp_path, template, *arguments):
    """pytest with the audit plugin, in an empty folder of tests."""
    folder = tmp_path / "suite"
    folder.mkdir(exist_ok=True)
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(folder), "--audit-template",
               str(template), *arguments]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


# A LEF MACRO WITH NO SIZE

def test_macro_with_no_size_is_refused_with_file_and_line(tmp_path, capsys):
    assert run(TEMPLATES / "subcell.toml", tmp_path / "out", "--gds", *built("gds"), "--lef",
               str(CASES / "lef_no_size.lef")) == 2
    assert messages(capsys) == [f"subcell-audit: {CASES / 'lef_no_size.lef'}:3: MACRO subcell__inv_1 has no SIZE"]


# FILES NAMED BY AN OPTION

@pytest.mark.parametrize("option", ["--gds", "--lef"])
def test_missing_file_of_an_option_names_the_option(tmp_path, capsys, option):
    arguments = {"--gds": built("gds"), "--lef": built("lef")}
    arguments[option] = [str(tmp_path / "absent")]
    assert run(TEMPLATES / "subcell.toml", tmp_path / "out", "--gds", *arguments["--gds"], "--lef",
               *arguments["--lef"]) == 2
    assert messages(capsys) == [f"subcell-audit: {option}: no file matches {tmp_path / 'absent'}"]


def test_missing_file_of_a_plugin_option_names_the_option(tmp_path):
    result = run_plugin(tmp_path, TEMPLATES / "subcell.toml", "--audit-gds", str(tmp_path / "absent"),
                        "--audit-lef", built("lef")[0])
    assert result.returncode != 0
    assert f"subcell-audit: --audit-gds: no file matches {tmp_path / 'absent'}" in result.stderr
