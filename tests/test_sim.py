import re
import sys

import pytest

from support import CASES, EXTRACTED, ROOT, require_file

sys.path.insert(0, str(ROOT))

from sim import SimError  # noqa: E402
from sim.corners import CONFIG, KEYS, SPEC, corner_from_environment, corner_named, corners  # noqa: E402
from sim.netlist import read_subckt  # noqa: E402
from sim.ngspice import printed, read_raw, run_ngspice  # noqa: E402


# NETLISTS

def test_extracted_cell_reads_with_its_parasitics():
    cell = read_subckt(require_file(EXTRACTED / "subcell__carrymux_1.spice"), "subcell__carrymux_1")

    assert (cell.inputs, cell.outputs) == (["A", "B", "C"], ["X"])
    assert {"m", "mb", "ab", "bb", "cb", "kp", "kn"} == set(cell.nets)
    assert len(cell.devices) == 16
    assert any(line.startswith("Cw") for line in cell.lines)


@pytest.mark.parametrize("netlist, message", [
    ("carrymux_cut_short.spice", "has no .ends, so the netlist is cut short"),
    ("carrymux_garbled.spice", ":3: device line needs nodes, a model, w and l"),
    ("no_such_netlist.spice", ": no such netlist"),
])
def test_bad_netlist_fails(netlist, message):
    with pytest.raises(SimError, match=re.escape(message)):
        read_subckt(CASES / netlist, "subcell__carrymux_1")


def test_missing_cell_fails():
    with pytest.raises(SimError, match="no subcircuit subcell__inv_1"):
        read_subckt(CASES / "carrymux_bare_hvt.spice", "subcell__inv_1")


def test_missing_supply_port_fails():
    with pytest.raises(SimError, match="subcell__tap_1 has no port VNB"):
        read_subckt(require_file(EXTRACTED / "subcell__tap_1.spice"), "subcell__tap_1")


def test_cell_with_no_device_fails_where_devices_are_asked_for():
    path = require_file(EXTRACTED / "subcell__tap_1.spice")
    with pytest.raises(SimError, match="subcell__tap_1 has no device"):
        read_subckt(path, "subcell__tap_1", ("VGND", "VPWR"))
    assert read_subckt(path, "subcell__tap_1", ("VGND", "VPWR"), devices=False).ports == ["VGND", "VPWR"]


# CORNERS

def test_corners_of_the_specification():
    found = corners()

    assert list(found) == ["tt", "ss", "ss_cold"]
    assert [(corner.process, corner.vdd, corner.temp) for corner in found.values()] == \
        [("tt", 1.8, 25), ("ss", 1.6, 100), ("ss", 1.6, -40)]
    assert {corner.options for corner in found.values()} == {"gmin=1e-15 abstol=1e-15"}
    assert found["ss_cold"].lib == "lib/subcell__ss_n40C_1v60.lib"


def test_header_names_models_temperature_and_options(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimError, match="sky130.lib.spice is missing"):
        corner_named("ss_cold").header_lines()
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* models\n")

    assert corner_named("ss_cold").header_lines() == \
        f".lib {library} ss\n.temp -40\n.option gmin=1e-15 abstol=1e-15\n"


@pytest.mark.parametrize("spec, config, message", [
    ("lock_no_corner.toml", CONFIG, "no corner"),
    ("lock_corner_without_temp.toml", CONFIG, "corner ss has no temp"),
    ("lock_corner_twice.toml", CONFIG, "corner tt is given twice"),
    ("lock_two_libs.toml", CONFIG, "corner tt must name one Liberty file"),
    (SPEC, "config_no_spice.toml", "no [spice] options"),
    ("no_such_lock.toml", CONFIG, "no such file"),
])
def test_bad_specification_fails(spec, config, message):
    with pytest.raises(SimError, match=re.escape(message)):
        corners(CASES / spec, CASES / config)


@pytest.mark.parametrize("key", KEYS)
def test_corner_missing_a_key_fails(tmp_path, key):
    text = require_file(SPEC).read_text()
    changed = re.sub(rf"^{key} = .*\n", "", text, count=1, flags=re.M)
    assert changed != text
    spec = tmp_path / "lock.toml"
    spec.write_text(changed)

    with pytest.raises(SimError, match=f"has no {key}$"):
        corners(spec)


def test_unknown_corner_fails():
    with pytest.raises(SimError, match="unknown corner ff"):
        corner_named("ff")


def test_missing_signoff_corner_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER"):
        monkeypatch.setenv(name, "1.0")
    assert corner_from_environment().header == "1.0"
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(SimError, match=re.escape("$SIGNOFF_TEMP is not set")):
        corner_from_environment()
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(SimError, match="no number"):
        corner_from_environment()


# NGSPICE

def test_run_ngspice_on_one_thread(tmp_path):
    log = run_ngspice("* divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 2k\n.control\nop\nprint v(b)\nprint v(b)\n"
                      ".endc\n.end\n", tmp_path, "divider")

    assert printed(log)["v(b)"] == [pytest.approx(1.2), pytest.approx(1.2)]
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"
    assert (tmp_path / "divider.out").read_text() == log


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(SimError, match="ngspice exit 1"):
        run_ngspice("* no such cell\nx1 a 0 nokit_cell\nv1 a 0 1\n.control\nop\n.endc\n.end\n", tmp_path, "bad")
    assert "unknown subckt" in (tmp_path / "bad.out").read_text()


def test_error_in_the_log_fails_with_exit_0(tmp_path):
    """ngspice exits 0 after an error inside the control block, which the log alone shows."""
    with pytest.raises(SimError, match="no such device or model name r9"):
        run_ngspice("* alter of no device\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nalter r9 = 5\nprint v(a)\n.endc\n.end\n",
                    tmp_path, "alter")


def test_raw_file_reads(tmp_path):
    run_ngspice("* sweep\nv1 a 0 0\nr1 a 0 1k\n.control\nset filetype=binary\ndc v1 0 1 0.5\nwrite sweep.raw\n"
                ".endc\n.end\n", tmp_path, "sweep")

    waves = read_raw(tmp_path / "sweep.raw")

    assert list(waves["v(a)"]) == pytest.approx([0.0, 0.5, 1.0])
    assert list(waves["i(v1)"]) == pytest.approx([0.0, -0.5e-3, -1e-3])


@pytest.mark.parametrize("body, message", [
    (b"Binary:\n" + b"\0" * 40, "cut short"),
    (b"Binary:\n" + b"\0" * 43, "cut short"),
    (b"Values:\n0 0 0\n", "not a binary raw file"),
])
def test_bad_raw_file_fails(tmp_path, body, message):
    raw = tmp_path / "bad.raw"
    raw.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n"
                    b"\t1\tv(a)\tvoltage\n" + body)
    with pytest.raises(SimError, match=message):
        read_raw(raw)
    with pytest.raises(SimError, match="no raw file"):
        read_raw(tmp_path / "absent.raw")
