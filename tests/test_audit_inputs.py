import re
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from subcell_audit.cli import main
from subcell_audit.library import REQUIRED_LAYERS, AuditError, Library
from subcell_audit.template import TemplateError, load_template
from support import CASES, ROOT, changed_template, load_case, require_file

TEMPLATES = ROOT / "templates"
BUILD = ROOT / "build"
CELLS = tuple(tomllib.loads((ROOT / "signoff" / "subcell.toml").read_text())["library"]["cells"])

inputs = load_case("audit_inputs")


# OUR LIBRARY AND THE SIX HS CELLS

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


@pytest.fixture
def six(flow_home, tmp_path):
    """--gds and --lef of the six hs cells, copied at test time."""
    gds, lef = inputs.hs_library(flow_home, tmp_path / "mylib")
    return ["--gds", str(gds), "--lef", str(lef)]


def mylib(tmp_path, *changes):
    """The hs template copied for the six cells as a new user would: a name of its own."""
    return changed_template(tmp_path, inputs.both(inputs.library_name('"mylib"'), *changes), "sky130_fd_sc_hs.toml")


# THE LIBRARY'S NAME
# It names the folder of cell reports and the library report, so a path in it, or no name, would put the
# reports over another folder's files.

@pytest.mark.parametrize("value, shown", [('"../keep"', "'../keep'"), ('""', "''"), ("5", "5"), ('"."', "'.'"),
                                         ('".."', "'..'"), ('"a/b"', "'a/b'"), ('".keep"', "'.keep'"),
                                         ('"keep/"', "'keep/'")])
def test_library_that_is_no_plain_name_is_refused(tmp_path, value, shown):
    with pytest.raises(TemplateError, match=re.escape(f"library = {shown} must be a plain name")):
        load_template(changed_template(tmp_path, inputs.library_name(value)))


def test_library_up_one_folder_touches_no_file(tmp_path, capsys):
    keep = tmp_path / "z" / "keep"
    keep.mkdir(parents=True)
    (keep / "important.txt").write_text("kept\n")
    template = changed_template(tmp_path, inputs.library_name('"../keep"'))
    assert run(template, tmp_path / "z" / "out", *ours()) == 2
    assert sorted(path.name for path in (tmp_path / "z").rglob("*")) == ["important.txt", "keep"]
    assert (keep / "important.txt").read_text() == "kept\n"
    assert len(messages(capsys)) == 1


def test_library_named_keep_is_audited(tmp_path):
    """The name just inside the rule: the same run with library = "keep" writes its reports."""
    template = changed_template(tmp_path, inputs.library_name('"keep"'))
    assert run(template, tmp_path / "z" / "out", *ours()) == 0
    assert (tmp_path / "z" / "out" / "keep.txt").read_text().startswith("Audit of keep\n")
    assert (tmp_path / "z" / "out" / "keep" / "subcell__inv_1.txt").is_file()


def test_empty_library_leaves_another_library_report(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "sky130_fd_sc_hd.txt").write_text("Audit of sky130_fd_sc_hd\n")
    assert run(changed_template(tmp_path, inputs.library_name('""')), out, *ours()) == 2
    assert sorted(path.name for path in out.iterdir()) == ["sky130_fd_sc_hd.txt"]
    assert (out / "sky130_fd_sc_hd.txt").read_text() == "Audit of sky130_fd_sc_hd\n"


def test_library_that_is_a_number_writes_no_folder(tmp_path):
    assert run(changed_template(tmp_path, inputs.library_name("5")), tmp_path / "out", *ours()) == 2
    assert not (tmp_path / "out").exists()


# REPORTS THAT THE AUDIT DID NOT WRITE
# A report is the audit's own where the hidden list beside the library report holds its path with the digest
# of exactly its text. A file whose first line copies a report's is still the user's.

def test_run_deletes_only_the_reports_that_it_wrote(tmp_path):
    out = tmp_path / "out"
    assert run(TEMPLATES / "subcell.toml", out, *ours()) == 0
    folder = out / "subcell"
    foreign = {"notes.txt": "notes on the carry-mux\n",
               "other__inv_1.txt": "other__inv_1 in other (other.toml)\n",
               "renamed.txt": "subcell__inv_1 in subcell (templates/subcell.toml)\n",
               "subcell__gone_1.txt": "subcell__gone_1 in subcell (templates/subcell.toml)\n"}
    for name, text in foreign.items():
        (folder / name).write_text(text)
    changed = folder / "subcell__carrymux_1.txt"
    changed.write_text(changed.read_text() + "my note\n")
    kept = changed.read_text()

    # inv_1 and tap_1 alone: fill_1's report is the audit's and goes, the changed carry-mux report stays
    assert run(TEMPLATES / "subcell.toml", out, *ours("subcell__inv_1", "subcell__tap_1")) == 0
    assert sorted(path.name for path in folder.iterdir()) == sorted(
        ["subcell__inv_1.txt", "subcell__tap_1.txt", "subcell__carrymux_1.txt"] + list(foreign))
    assert all((folder / name).read_text() == text for name, text in foreign.items())
    assert changed.read_text() == kept


def test_report_changed_since_the_audit_wrote_it_is_not_overwritten(tmp_path, capsys):
    out = tmp_path / "out"
    assert run(TEMPLATES / "subcell.toml", out, *ours()) == 0
    report = out / "subcell" / "subcell__inv_1.txt"
    report.write_text(report.read_text().replace("findings: none", "findings: none, read again"))
    text = report.read_text()
    assert run(TEMPLATES / "subcell.toml", out, *ours()) == 2
    assert report.read_text() == text
    assert messages(capsys)[-1] == (f"subcell-audit: {report}: a file that the audit did not write, or changed "
                                    "since, which it will not overwrite")


@pytest.mark.parametrize("text", ["{", "[]", '{"library": "other", "files": {}}', '{"library": "subcell"}'])
def test_garbled_list_of_reports_is_refused(tmp_path, text):
    out = tmp_path / "out"
    assert run(TEMPLATES / "subcell.toml", out, *ours()) == 0
    (out / ".subcell.written").write_text(text)
    before = {path: path.read_text() for path in out.rglob("*.txt")}
    assert run(TEMPLATES / "subcell.toml", out, *ours()) == 2
    assert {path: path.read_text() for path in out.rglob("*.txt")} == before


@pytest.mark.parametrize("place, text", [("subcell.txt", "my notes\n"),
                                         ("subcell.txt", "Audit of sky130_fd_sc_hd\n"),
                                         ("subcell/subcell__inv_1.txt", "my notes\n"),
                                         ("subcell/subcell__inv_1.txt", "subcell__tap_1 in subcell (t.toml)\n")])
@pytest.mark.parametrize("cells", [[], ["--cells", "subcell__inv_1"]])
def test_foreign_file_at_a_report_path_is_refused_before_any_write(tmp_path, place, text, cells):
    out = tmp_path / "out"
    path = out / place
    path.parent.mkdir(parents=True)
    path.write_text(text)
    assert run(TEMPLATES / "subcell.toml", out, *ours(), *cells) == 2
    assert path.read_text() == text
    assert [item for item in out.rglob("*") if item.is_file()] == [path]


def test_link_at_a_report_path_is_refused(tmp_path):
    out = tmp_path / "out"
    target = tmp_path / "elsewhere.txt"
    target.write_text("Audit of subcell\n")
    out.mkdir()
    (out / "subcell.txt").symlink_to(target)
    assert run(TEMPLATES / "subcell.toml", out, *ours()) == 2
    assert target.read_text() == "Audit of subcell\n" and not (out / "subcell").exists()


def test_report_folder_that_is_a_file_is_refused(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "subcell").write_text("a file\n")
    assert run(TEMPLATES / "subcell.toml", out, *ours()) == 2
    assert (out / "subcell").read_text() == "a file\n" and not (out / "subcell.txt").exists()


def test_cell_whose_name_leaves_the_report_folder_is_refused(tmp_path, capsys):
    """A macro and GDS cell named ../t would put its report beside the library report."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("../t")
    cell.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, 960, 3330))
    layout.write(str(tmp_path / "t.gds"))
    (tmp_path / "t.lef").write_text(inputs.macro("../t", 0.96))
    assert run(TEMPLATES / "subcell.toml", tmp_path / "out", "--gds", str(tmp_path / "t.gds"), *built("gds"),
               "--lef", str(tmp_path / "t.lef"), *built("lef"), "--cells", "../t") == 2
    assert not (tmp_path / "out").exists()
    assert messages(capsys) == [f"subcell-audit: cell ../t: its name cannot name a report file in "
                                f"{tmp_path / 'out' / 'subcell'}"]


# TAP CELLS THAT THE LIBRARY LACKS

@pytest.mark.parametrize("case", ["named", "no macro"])
def test_tap_cell_that_the_library_lacks_fails_the_run(tmp_path, capsys, case):
    """A tap cell that the template adds to ours, and our own tap cell with its LEF left out."""
    if case == "named":
        template = changed_template(tmp_path, inputs.tap_cells(["subcell__tap_1", "mylib__tap_9"]))
        arguments = ours()
        lacking, why = "mylib__tap_9", "no LEF macro and no GDS cell of that name"
    else:
        template = TEMPLATES / "subcell.toml"
        arguments = ["--gds", *built("gds"), "--lef", *built("lef", *(cell for cell in CELLS
                                                                       if cell != "subcell__tap_1"))]
        lacking, why = "subcell__tap_1", "no LEF macro of that name"
    assert run(template, tmp_path / "out", *arguments) == 1
    assert f"subcell: not measured taps: tap cell {lacking}: {why}" in capsys.readouterr().out
    assert run(template, tmp_path / "out", *arguments, "--survey") == 0
    report = (tmp_path / "out" / "subcell.txt").read_text()
    assert f"{lacking} (not in the library)" in report
    assert "rules not measured: 0 on 0 cells and 1 on the library\n" in report
    assert f"Rules not measured\n  (library) taps: tap cell {lacking}: {why}\n" in report


def test_tap_cell_left_out_by_cells_is_not_audited_and_passes(tmp_path):
    assert run(TEMPLATES / "subcell.toml", tmp_path / "out", *ours(), "--cells", "subcell__inv_1") == 0
    report = (tmp_path / "out" / "subcell.txt").read_text()
    assert "subcell__tap_1 (not audited)" in report and "Rules not measured\n  none\n" in report


def test_six_hs_cells_with_a_tap_cell_they_lack(tmp_path, six, capsys):
    template = mylib(tmp_path, inputs.tap_cells(["mylib__tap_9"]))
    assert run(template, tmp_path / "out", *six) == 1
    assert "mylib: not measured taps: tap cell mylib__tap_9" in capsys.readouterr().out
    assert run(template, tmp_path / "out", *six, "--survey") == 0
    report = (tmp_path / "out" / "mylib.txt").read_text()
    assert re.search(r"^tap cells +mylib__tap_9 \(not in the library\)$", report, re.M), report
    assert "(library) taps: tap cell mylib__tap_9: no LEF macro and no GDS cell of that name" in report
    assert re.search(r"^  rules not measured: \d+ on \d+ cells? and 1 on the library$", report, re.M)


def test_pytest_plugin_fails_the_library_taps_item(tmp_path):
    gds, lef = built("gds")[0], built("lef")[0]
    plain = run_plugin(tmp_path, TEMPLATES / "subcell.toml", "--audit-gds", gds, "--audit-lef", lef)
    items = 8 * len(CELLS) + 1
    assert plain.returncode == 0 and f"{items} passed" in plain.stdout, plain.stdout
    template = changed_template(tmp_path, inputs.tap_cells(["subcell__tap_1", "mylib__tap_9"]))
    result = run_plugin(tmp_path, template, "--audit-gds", gds, "--audit-lef", lef)
    assert result.returncode == 1 and f"1 failed, {items - 1} passed" in result.stdout, result.stdout
    assert "audit[subcell-library-taps]" in result.stdout
    assert "not measured taps: tap cell mylib__tap_9: no LEF macro and no GDS cell of that name" in result.stdout


# LAYERS THAT NO CELL DRAWS
# Every row cell needs these, so a library with none of them drawn has its template's key wrong, and every
# rule that reads the layer would fail on every cell.

@pytest.mark.parametrize("name", REQUIRED_LAYERS)
def test_layer_that_no_cell_draws_is_refused_before_any_cell(tmp_path, capsys, name):
    template = changed_template(tmp_path, inputs.layer_drawing(name, "199/99"))
    assert run(template, tmp_path / "out", *ours()) == 2
    assert messages(capsys) == [f"subcell-audit: {template}: no cell of the GDS draws "
                                f'[layers.{name}] drawing = "199/99"']
    assert not (tmp_path / "out").exists()


def test_boundary_that_no_cell_draws_is_refused(tmp_path, capsys):
    template = changed_template(tmp_path, inputs.boundary_layers(["199/99", "198/99"]))
    assert run(template, tmp_path / "out", *ours()) == 2
    assert messages(capsys) == [f'subcell-audit: {template}: no cell of the GDS draws '
                                f'[boundary] layers = ["199/99", "198/99"]']


def test_two_layers_that_no_cell_draws_are_named_in_one_line(tmp_path, capsys):
    template = changed_template(tmp_path, inputs.both(inputs.layer_drawing("nwell", "198/99"),
                                                      inputs.layer_drawing("met1", "199/99")))
    assert run(template, tmp_path / "out", *ours()) == 2
    assert messages(capsys) == [f'subcell-audit: {template}: no cell of the GDS draws [layers.nwell] drawing = '
                                f'"198/99", nor [layers.met1] drawing = "199/99"']


@pytest.mark.parametrize("name", ["hvtp", "lvtn", "met2", "met3", "met4", "met5"])
def test_optional_layer_may_be_absent(tmp_path, name):
    template = changed_template(tmp_path, inputs.layer_drawing(name, "199/99"))
    assert run(template, tmp_path / "out", *ours(), "--cells", "subcell__inv_1", "--survey") == 0
    assert "could not run on 0 cells" in (tmp_path / "out" / "subcell.txt").read_text()


def test_layer_that_one_cell_draws_is_enough(tmp_path, capsys):
    """Of our cells only subcell__tap_1 draws tap: without it the tap layer is refused, with it the run
    goes on."""
    out = tmp_path / "out"
    assert run(TEMPLATES / "subcell.toml", out, *ours("subcell__fill_1", "subcell__inv_1")) == 2
    assert messages(capsys) == [f'subcell-audit: {TEMPLATES / "subcell.toml"}: no cell of the GDS draws '
                                f'[layers.tap] drawing = "65/44"']
    assert run(TEMPLATES / "subcell.toml", out, *ours("subcell__fill_1", "subcell__inv_1", "subcell__tap_1")) == 0


def test_six_hs_cells_with_no_boundary_layer(flow_home, tmp_path, capsys):
    gds, lef = inputs.hs_library(flow_home, tmp_path / "mylib", inputs.without_boundary)
    template = mylib(tmp_path)
    assert run(template, tmp_path / "out", "--gds", str(gds), "--lef", str(lef), "--survey") == 2
    assert messages(capsys) == [f'subcell-audit: {template}: no cell of the GDS draws '
                                f'[boundary] layers = ["81/4", "236/0"]']
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("name, lef", [("met1", "metl"), ("li1", "met1x")])
def test_lef_name_that_no_macro_uses_is_refused(tmp_path, capsys, name, lef):
    template = changed_template(tmp_path, inputs.layer_lef(name, lef))
    assert run(template, tmp_path / "out", *ours()) == 2
    assert messages(capsys) == [f'subcell-audit: {template}: no macro of the LEF has a shape on '
                                f'[layers.{name}] lef = "{lef}"']
    assert not (tmp_path / "out").exists()


def test_optional_layer_that_no_cell_draws_is_named_in_the_report(tmp_path):
    template = changed_template(tmp_path, inputs.layer_drawing("lvtn", "125/45"))
    assert run(template, tmp_path / "out", *ours(), "--cells", "subcell__inv_1") == 0
    report = (tmp_path / "out" / "subcell.txt").read_text()
    assert re.search(r"^not drawn +lvtn 125/45, met2 69/20, met3 70/20, met4 71/20, met5 72/20, via 68/44, via2 69/44, "
                     r"via3 70/44, via4 71/44, optional layers that no cell of the GDS draws$", report, re.M), report


@pytest.mark.parametrize("kind", ["lef", "folder"])
def test_gds_option_naming_no_gds_file_is_refused(tmp_path, capsys, kind):
    path = require_file(ROOT / "lef" / "subcell__inv_1.lef") if kind == "lef" else tmp_path / "folder.gds"
    if kind == "folder":
        path.mkdir()
    assert run(TEMPLATES / "subcell.toml", tmp_path / "out", "--gds", str(path), *built("gds"), "--lef",
               *built("lef")) == 2
    why = "no GDS file, because it does not start with a GDS HEADER record" if kind == "lef" else "no file"
    assert messages(capsys) == [f"subcell-audit: --gds {path}: {why}"]


# FIGURES THAT ARE NO WHOLE NUMBER OF DATABASE UNITS
# Every figure in um of our template, found in the template's text: each key ending _um, and the implant
# profiles' intervals. Each is moved by 0.0005 um, half a database unit of our GDS.

def figures_of(text):
    data = tomllib.loads(text)
    found = []
    for table, body in data.items():
        if not isinstance(body, dict):
            continue
        for key, value in body.items():
            if key.endswith("_um"):
                found.append((table, key, value, f"[{table}] {key}"))
            elif isinstance(value, dict):
                found += [(f"{table}.{key}", inner, number, f"[{table}.{key}] {inner}")
                          for inner, number in value.items() if inner.endswith("_um")]
    for number, profile in enumerate(data["implants"]["profile"]):
        found += [(("implants.profile", number), implant, profile[implant],
                   f"[[implants.profile]] {profile['name']} {implant}")
                  for implant in ("nsdm", "psdm", "hvtp", "lvtn") if profile[implant]]
    return found


def moved(value):
    """The value with its first figure 0.0005 um higher."""
    if isinstance(value, list):
        return [moved(value[0])] + value[1:]
    return round(value + 0.0005, 6)


FIGURES = figures_of((TEMPLATES / "subcell.toml").read_text())


def test_every_check_figure_is_among_those_found():
    keys = {shown for *_, shown in FIGURES}
    assert {"[site] width_um", "[site] height_um", "[grid] manufacturing_um", "[tracks] met1_y_pitch_um",
            "[rails.li1] width_um", "[wells] band_um", "[[implants.profile]] tap psdm", "[abutment.nwell] reach_um",
            "[access] li1_enclosure_um", "[access] li1_space_um"} <= keys
    assert len(keys) == 2 + 1 + 4 + 2 + 1 + 6 + 27 + 7


@pytest.mark.parametrize("table, key, value, shown", FIGURES, ids=[shown for *_, shown in FIGURES])
def test_figure_off_the_database_unit_is_refused_with_its_key(tmp_path, table, key, value, shown):
    if isinstance(table, tuple):
        change = inputs.figure(f"[{table[0]}]", key, repr(moved(value)), table[1])
    else:
        change = inputs.figure(table, key, repr(moved(value)))
    library = Library(load_template(changed_template(tmp_path, change)), built("gds"), built("lef"))
    with pytest.raises(AuditError) as error:
        library.check_template()
    assert str(error.value).endswith(f"no whole number of database units (0.001 um): {shown} = {moved(value)!r}")


def test_site_and_pitch_off_the_unit_are_refused_once_before_any_cell(tmp_path, capsys):
    template = changed_template(tmp_path, inputs.both(inputs.figure("site", "width_um", "0.4805"),
                                                      inputs.figure("tracks", "met1_y_pitch_um", "0.3701")))
    assert run(template, tmp_path / "out", *ours(), "--survey") == 2
    assert messages(capsys) == [f"subcell-audit: {template}: no whole number of database units (0.001 um): "
                                f"[site] width_um = 0.4805, [tracks] met1_y_pitch_um = 0.3701"]
    assert not (tmp_path / "out").exists()


def test_six_hs_cells_with_their_site_off_the_unit(tmp_path, six, capsys):
    """The hs GDS's database unit is 0.0009999999999999998 um: 0.48 um is whole in it, 0.4805 um is not."""
    assert run(mylib(tmp_path), tmp_path / "out", *six, "--survey") == 0
    capsys.readouterr()
    template = mylib(tmp_path, inputs.figure("site", "width_um", "0.4805"))
    assert run(template, tmp_path / "out2", *six, "--survey") == 2
    assert messages(capsys) == [f"subcell-audit: {template}: no whole number of database units "
                                f"(0.0009999999999999998 um): [site] width_um = 0.4805"]


# A LEF MACRO WITH NO SIZE

def test_macro_with_no_size_is_refused_with_file_and_line(tmp_path, capsys):
    assert run(TEMPLATES / "subcell.toml", tmp_path / "out", "--gds", *built("gds"), "--lef",
               str(CASES / "lef_no_size.lef")) == 2
    assert messages(capsys) == [f"subcell-audit: {CASES / 'lef_no_size.lef'}:3: MACRO subcell__inv_1 has no SIZE"]


# A CHECK THAT COULD NOT RUN ON SOME CELLS
# subcell__inv_1 with a LEF SIZE half a database unit wide of its own stops grid and access on that cell
# alone.

def test_library_report_names_only_the_checks_that_ran_on_every_cell(tmp_path):
    lef = tmp_path / "subcell__inv_1.lef"
    lef.write_text(inputs.size_off_the_unit(require_file(BUILD / "lef" / "subcell__inv_1.lef").read_text()))
    others = [str(BUILD / "lef" / f"{cell}.lef") for cell in CELLS if cell != "subcell__inv_1"]
    assert run(TEMPLATES / "subcell.toml", tmp_path / "out", "--gds", *built("gds"), "--lef", str(lef), *others,
               "--survey") == 2
    report = (tmp_path / "out" / "subcell.txt").read_text()
    assert f"\n{len(CELLS)} cells audited by rails, lefgds, wells, implants, taps, abutment\n" in report
    rows = dict(re.findall(r"^  (\w+) +\d+ +\d+ +\d+  \d+ +(\d+)$", report, re.M))
    assert rows == {"grid": "1", "rails": "0", "lefgds": "0", "wells": "0", "implants": "0", "taps": "0",
                    "abutment": "0", "access": "1"}
    assert "subcell__inv_1 grid: LEF SIZE: 1.4405 um is no whole number of database units (0.001)" in report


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
    assert result.returncode == 4, result.stdout
    assert f"subcell-audit: --audit-gds: no file matches {tmp_path / 'absent'}" in result.stderr


def test_plugin_refuses_a_template_with_exit_4(tmp_path):
    path = changed_template(tmp_path, lambda text: text.replace('library = "subcell"', 'library = "../keep"', 1))
    result = run_plugin(tmp_path, path, "--audit-gds", *built("gds"), "--audit-lef", *built("lef"))
    assert result.returncode == 4, result.stdout
    assert "subcell-audit: " in result.stderr and "library" in result.stderr
