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


# A LEF MACRO WITH NO SIZE

def test_macro_with_no_size_is_refused_with_file_and_line(tmp_path, capsys):
    assert run(TEMPLATES / "subcell.toml", tmp_path / "out", "--gds", *built("gds"), "--lef",
               str(CASES / "lef_no_size.lef")) == 2
    assert messages(capsys) == [f"subcell-audit: {CASES / 'lef_no_size.lef'}:3: MACRO subcell__inv_1 has no SIZE"]
