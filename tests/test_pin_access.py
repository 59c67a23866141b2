import importlib.util
import re

import pytest

from subcell_audit.template import load_template
from support import ROOT, load_case, require_file

case = load_case("audit_access")
box = case.mcon_box
WORK = ROOT / "build" / "block"


def load_script():
    path = require_file(ROOT / "block" / "pin_access.py")
    spec = importlib.util.spec_from_file_location("pin_access", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pin_access = load_script()


@pytest.fixture(scope="module")
def ours():
    return load_template(ROOT / "templates" / "subcell.toml")


def dumped(orientation, preferred, points=None):
    """A router dump of one instance of the test cell t with the signal pin P."""
    return {"dbu_per_um": 1000, "points": {"t/P": points if points is not None else preferred},
            "instances": [{"name": "u0", "master": "t", "orientation": orientation, "origin": [0, 0],
                           "pins": {"P": {"net": True, "preferred": preferred}}}]}


# ONE PIN, ONE INSTANCE
# P is the mcon at (0.24, 1.295) um alone. Mirrored top to bottom (FS), that crossing lies at
# (0.24, 2.035) um from the instance's lower left.

def test_router_and_audit_agree_in_both_row_orientations(tmp_path, ours):
    library = case.library(ours, tmp_path, {"P": {"li1": [box(240, 1295)]}})
    for orientation, y in (("N", 1295), ("FS", 2035)):
        lines, misses = pin_access.compare(dumped(orientation, [[240, y, "li1"]]), library, ours)
        assert misses == [], lines
        assert "router points on a track crossing   1, of which the audit lists 1" in "\n".join(lines)


def test_point_in_the_wrong_orientation_is_a_disagreement(tmp_path, ours):
    library = case.library(ours, tmp_path, {"P": {"li1": [box(240, 1295)]}})
    _, misses = pin_access.compare(dumped("FS", [[240, 1295, "li1"]]), library, ours)
    assert misses == ["t FS P: the router uses the track crossing (0.240, 1.295) um, which the audit refuses"]


def test_pin_that_only_the_router_reaches(tmp_path, ours):
    library = case.library(ours, tmp_path, {"P": {"li1": [box(240, 1295)]}}, {"met1": [(200, 1250, 300, 1350)]})
    _, misses = pin_access.compare(dumped("N", [[240, 1295, "li1"]]), library, ours)
    assert misses == ["t N P: the router uses the track crossing (0.240, 1.295) um, which the audit refuses"]


def test_pin_that_the_router_reaches_off_the_tracks_alone_agrees(tmp_path, ours):
    library = case.library(ours, tmp_path, {"P": {"li1": [(330, 1210, 630, 1380)]}})
    lines, misses = pin_access.compare(dumped("N", [[480, 1295, "li1"]]), library, ours)
    assert misses == []
    assert "router points off the tracks        1" in "\n".join(lines)


def test_pin_that_only_the_audit_reaches(tmp_path, ours):
    library = case.library(ours, tmp_path, {"P": {"li1": [box(240, 1295)]}})
    _, misses = pin_access.compare(dumped("N", [], []), library, ours)
    assert misses == ["t N P: the audit lists (0.240, 1.295) um and the router reached it on no instance"]


def test_off_track_router_points_are_counted_apart(tmp_path, ours):
    library = case.library(ours, tmp_path, {"P": {"li1": [(155, 1210, 500, 1380)]}})
    lines, misses = pin_access.compare(dumped("N", [[240, 1295, "li1"]], [[240, 1295, "li1"], [400, 1295, "li1"]]),
                                       library, ours)
    assert misses == []
    assert "router points off the tracks        1" in "\n".join(lines)


def test_pin_with_no_net_is_not_compared(tmp_path, ours):
    library = case.library(ours, tmp_path, {"P": {"li1": [box(240, 1295)]}})
    dump = dumped("N", [])
    dump["instances"][0]["pins"]["P"]["net"] = False
    lines, misses = pin_access.compare(dump, library, ours)
    assert misses == [] and "t N P: no instance with a net on it" in "\n".join(lines)


# INPUTS THAT CANNOT BE READ

@pytest.mark.parametrize("change, words", [
    (lambda dump: dump.pop("points"), "no dbu_per_um, instances or points"),
    (lambda dump: dump["instances"][0].update(orientation="R90"), "no flip of a row"),
    (lambda dump: dump.update(dbu_per_um=2000), "database unit"),
    (lambda dump: dump["instances"][0].update(master="nokit_cell"), "unknown cell nokit_cell"),
])
def test_garbled_dump_fails(tmp_path, ours, change, words):
    library = case.library(ours, tmp_path, {"P": {"li1": [box(240, 1295)]}})
    dump = dumped("N", [[240, 1295, "li1"]])
    change(dump)
    with pytest.raises(pin_access.CompareError, match=re.escape(words)):
        pin_access.compare(dump, library, ours)


def test_missing_database_exits_2(tmp_path):
    assert pin_access.main([str(tmp_path)]) == 2


def test_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pin_access.CompareError, match="openroad is not on PATH"):
        pin_access.dump(tmp_path / "6_final.odb", tmp_path / "points.json")


# THE ROUTED BLOCK
# Every master and orientation of subcell_demo, against the router's own pin access.

def test_routed_block_agrees_with_the_audit(monkeypatch):
    require_file(WORK / pin_access.DATABASE)
    monkeypatch.chdir(ROOT)
    code = pin_access.main([str(WORK)])
    report = (WORK / "pin_access.txt").read_text()
    assert code == 0, report
    assert "disagreements                       0" in report
    reached, pins = map(int, re.search(r"pins the router reached +(\d+) of (\d+)", report).groups())
    assert pins > 0 and reached == pins
    for master in ("subcell__inv_1", "subcell__carrymux_1"):
        assert re.search(rf"^  {master} (N|FS) ", report, re.M), report
