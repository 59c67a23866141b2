import importlib.util
import json
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from subcell_audit.template import load_template
from support import CASES, ROOT, load_case, require_file

BLOCK = ROOT / "block"
OUT = ROOT / "build" / "kit_pin_access"


def load_block_module(name):
    """A script of block/, registered by name, because kit_pin_access.py imports pin_access."""
    spec = importlib.util.spec_from_file_location(name, require_file(BLOCK / f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


pin_access = load_block_module("pin_access")
kit = load_block_module("kit_pin_access")
case = load_case("audit_access")
box = case.mcon_box


# THE LISTED PINS
# tests/cases/kit_pin_access.toml holds every signal pin of the kit cells that the script compares. A pin where
# the router and the access check disagree carries the disagreements and is an expected failure.

EXPECTED = tomllib.loads(require_file(CASES / "kit_pin_access.toml").read_text())


def listed_pins():
    items = []
    for master, pins in EXPECTED.items():
        for pin, reason in pins.items():
            marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)] if reason else []
            items.append(pytest.param(master, pin, marks=marks, id=f"{master.removeprefix('sky130_fd_sc_')}-{pin}"))
    return items


@pytest.fixture(scope="module")
def comparison(pdk_root, flow_home):
    """The script run once: (its JSON, its table)."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    run = subprocess.run([sys.executable, str(BLOCK / "kit_pin_access.py"), "--out", str(OUT), "--jobs", "2"],
                         capture_output=True, text=True, cwd=ROOT)
    if run.returncode != 0:
        pytest.fail(f"kit_pin_access.py exit {run.returncode}: {run.stderr.strip()[-2000:]}")
    return (json.loads(require_file(OUT / "kit_pin_access.json").read_text()),
            require_file(OUT / "kit_pin_access.rst").read_text())


def test_every_listed_pin_is_compared_in_both_flips(comparison):
    found, _ = comparison
    compared = {}
    for entry in found["pins"]:
        compared.setdefault((entry["master"], entry["pin"]), []).append(entry["orientation"])
    listed = {(master, pin) for master, pins in EXPECTED.items() for pin in pins}
    assert set(compared) == listed
    assert all(sorted(flips) == ["FS", "N"] for flips in compared.values())
    assert {cell for cell, _ in listed} == {f"sky130_fd_sc_{kit_run.label}__{cell}" for kit_run in kit.KITS
                                            for cell in kit_run.cells}


def test_table_head_gives_the_router_summary(comparison):
    found, table = comparison
    assert set(found["summaries"]) == {"sky130hd N", "sky130hd FS", "sky130hs N", "sky130hs FS"}
    for platform_flip, summary in found["summaries"].items():
        assert summary["stdCellPinNoAp"] == len(summary["ports_without_points"])
        row = re.search(rf"^{platform_flip.replace(' ', ' +')} +(\d+) +(\d+) +(\d+) +(\d+) +(\d+) +(\d+) +(\d+)$",
                        table, re.M)
        assert row is not None, platform_flip
        assert int(row.group(7)) == summary["stdCellPinNoAp"]
        assert int(row.group(3)) == summary["stdCellPinCnt"] > 0


@pytest.mark.parametrize("master, pin", listed_pins())
def test_router_and_check_agree(comparison, master, pin):
    found, _ = comparison
    entries = [entry for entry in found["pins"] if (entry["master"], entry["pin"]) == (master, pin)]
    assert entries, f"{master} {pin} was not compared"
    assert [miss for entry in entries for miss in entry["misses"]] == []


# THE ROUTER'S SUMMARY

LOG = """[INFO DRT-0165] Start pin access.
[INFO DRT-0078]   Complete 18 pins.
#scanned instances     = 2
#unique  instances     = 2
#stdCellGenAp          = 80
#stdCellValidPlanarAp  = 0
#stdCellValidViaAp     = 80
#stdCellPinNoAp        = 0
#stdCellPinCnt         = 10
#instTermValidViaApCnt = 0
#macroNoAp             = 0
[INFO DRT-0166] Complete pin access.
"""


def test_summary_is_read():
    figures = kit.pin_access_summary(LOG, "log")
    assert figures["unique instances"] == 2 and figures["stdCellPinNoAp"] == 0 and figures["stdCellPinCnt"] == 10


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("#stdCellPinNoAp        = 0\n", ""), "no #stdCellPinNoAp line"),
    (lambda text: text.replace("#stdCellPinCnt         = 10", "#stdCellPinCnt         = many"), "unparsed"),
    (lambda text: text.replace("#macroNoAp             = 0\n", "#stdCellPinNoAp = 1\n"), "given twice"),
    (lambda text: text.replace("[INFO DRT-0166] Complete pin access.\n", ""), "no complete pin access"),
    (lambda text: "", "no complete pin access"),
])
def test_summary_that_cannot_be_read_fails(change, words):
    with pytest.raises(pin_access.CompareError, match=words):
        kit.pin_access_summary(change(LOG), "log")


# DUMPS OF ONE ORIENTATION
# The test cell t of tests/cases/audit_access.py, one row of our template high, with its signal pin P the mcon at
# (0.24, 1.295) um alone; in FS that crossing lies at (0.24, 2.035) um from the instance's lower left.

@pytest.fixture(scope="module")
def ours():
    return load_template(ROOT / "templates" / "subcell.toml")


def dumped(orientation, points, preferred=None, name="u0"):
    preferred = points if preferred is None else preferred
    return {"dbu_per_um": 1000, "points": {"t/P": [[*point, "li1", 0] for point in points]},
            "instances": [{"name": name, "master": "t", "orientation": orientation, "origin": [0, 0],
                           "pins": {"P": {"net": True, "ports": 1,
                                          "preferred": [[*point, "li1"] for point in preferred]}}}],
            "rows": [{"name": "ROW_0", "site": "unit", "origin": [0, 0], "orientation": "N"}],
            "tracks": {"li1": {"x": [[240, 10, 480]], "y": [[185, 9, 370]]},
                       "met1": {"x": [[185, 9, 370]], "y": [[185, 9, 370]]}}}


def test_dumps_of_each_flip_agree(tmp_path, ours):
    library = case.library(ours, tmp_path, {"P": {"li1": [box(240, 1295)]}})
    found = pin_access.results([dumped("N", [(240, 1295)]), dumped("FS", [(240, 2035)])], library, ours)
    assert [(result.orientation, result.misses) for result in found] == [("FS", []), ("N", [])]


def test_point_of_the_other_flip_is_a_disagreement(tmp_path, ours):
    library = case.library(ours, tmp_path, {"P": {"li1": [box(240, 1295)]}})
    found = pin_access.results([dumped("N", [(240, 1295)]), dumped("FS", [(240, 2035), (240, 1295)], [(240, 2035)])],
                               library, ours)
    assert [miss for result in found for miss in result.misses] == [
        "t FS P: the router uses the track crossing (0.240, 1.295) um, which the audit refuses"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pin_reached_on_one_instance_of_two(tmp_path, ours, order):
    library = case.library(ours, tmp_path, {"P": {"li1": [box(240, 1295)]}})
    dumps = [dumped("N", [(240, 1295)], name="u0"), dumped("N", [(240, 1295)], [], name="u1")]
    (result,) = pin_access.results([dumps[index] for index in order], library, ours)
    assert (result.placed, result.reached, result.misses) == (2, 1, [])


def test_missing_or_garbled_dump_fails(tmp_path):
    with pytest.raises(pin_access.CompareError, match="missing"):
        pin_access.read_dump(tmp_path / "points.json")
    for text in ('{"dbu_per_um": 1000, "points": {', "[1, 2]"):
        (tmp_path / "points.json").write_text(text)
        with pytest.raises(pin_access.CompareError):
            pin_access.read_dump(tmp_path / "points.json")


# TRACKS AND ROWS

PLACED = [kit.Placed("u0", "t", 0, 0, "N", ("P",))]


def test_tracks_from_the_row_origin_hold(ours):
    kit.check_frame(dumped("N", [(240, 1295)]), PLACED, ours, 1000)


@pytest.mark.parametrize("change, words", [
    (lambda dump: dump["tracks"]["li1"].update(x=[[241, 10, 480]]), "li1 x tracks start at 241"),
    (lambda dump: dump["tracks"]["met1"].update(y=[[184, 9, 370]]), "met1 y tracks start at 184"),
    (lambda dump: dump["rows"][0].update(origin=[0, 3331]), "row origin 3331"),
    (lambda dump: dump["tracks"]["li1"].update(x=[[240, 10, 481]]), "every 481 database units"),
    (lambda dump: dump["tracks"]["li1"].update(x=[]), "0 li1 x track patterns"),
    (lambda dump: dump.pop("rows"), "no rows or tracks"),
    (lambda dump: dump["rows"][0].update(site="nokit_site"), "rows of a site other than unit"),
    (lambda dump: dump["instances"][0].update(orientation="FS"), "does not hold it as placed"),
])
def test_tracks_or_rows_off_the_frame_fail(ours, change, words):
    dump = dumped("N", [(240, 1295)])
    change(dump)
    with pytest.raises(pin_access.CompareError, match=words):
        kit.check_frame(dump, PLACED, ours, 1000)


def test_router_count_of_ports_with_no_point_must_match_the_dump():
    dump = dumped("N", [(240, 1295)])
    dump["instances"][0]["pins"]["P"]["ports"] = 2
    summary = {"unique instances": 1, "scanned instances": 1, "stdCellPinNoAp": 1}
    assert kit.check_summary(dump, summary, "run") == [("u0", "P", 2, 2)]
    with pytest.raises(pin_access.CompareError, match="the dump has 1 ports with no point"):
        kit.check_summary(dump, dict(summary, stdCellPinNoAp=0), "run")
    with pytest.raises(pin_access.CompareError, match="shares its access points"):
        kit.check_summary(dump, dict(summary, **{"unique instances": 0}), "run")


# PLACEMENT

SITE, ROW = 460, 2720


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_die_reaches_past_the_longest_row(order):
    cells = [("wide", 20 * SITE, ROW, ("A",)), ("narrow", 2 * SITE, ROW, ("A",)), ("tall", 3 * SITE, 2 * ROW, ("A",))]
    instances, width = kit.placement([cells[index] for index in order], "FS", SITE, ROW)
    assert width == (kit.GAP_SITES * 3 + 22) * SITE
    assert {instance.master: (instance.y, instance.orientation) for instance in instances} == {
        "wide": (ROW, "FS"), "narrow": (ROW, "FS"), "tall": (2 * ROW, "FS")}


@pytest.mark.parametrize("width, height, words", [
    (SITE, ROW + ROW // 2, "neither one row nor two"),
    (SITE, 3 * ROW, "neither one row nor two"),
    (SITE + 5, ROW, "no whole number of sites"),
])
def test_cell_off_the_rows_or_sites_fails(width, height, words):
    with pytest.raises(pin_access.CompareError, match=words):
        kit.placement([("odd", width, height, ("A",))], "N", SITE, ROW)


def test_placement_def_gives_every_signal_pin_a_net():
    instances, width = kit.placement([("t", 2 * SITE, ROW, ("A", "B"))], "N", SITE, ROW)
    text = kit.def_text("probe", instances, "unithd", SITE, ROW, width)
    assert "- t_N_A ( t_N A ) + USE SIGNAL ;" in text and "- t_N_B ( t_N B ) + USE SIGNAL ;" in text
    assert "- t_N t + PLACED ( 1840 0 ) N ;" in text
    assert "ROW ROW_1 unithd 0 2720 FS DO 10 BY 1 STEP 460 0 ;" in text
    with pytest.raises(pin_access.CompareError, match="escaping"):
        kit.def_text("probe", [kit.Placed("t_N", "t", 0, 0, "N", ("A[0]",))], "unithd", SITE, ROW, width)


# PLATFORM SETTINGS

CONFIG = """export TECH_LEF = $(PLATFORM_DIR)/tech.lef
export SC_LEF = $(PLATFORM_DIR)/cells.lef
export PLACE_SITE = unithd
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
"""


@pytest.fixture
def platform(tmp_path):
    for name in ("tech.lef", "cells.lef", "fastroute.tcl", "make_tracks.tcl"):
        (tmp_path / name).write_text("")
    return tmp_path


def test_platform_settings_are_read(platform):
    (platform / "config.mk").write_text(CONFIG)
    settings = kit.platform_settings(platform)
    assert settings["SC_LEF"] == str(platform / "cells.lef") and settings["MIN_ROUTING_LAYER"] == "met1"


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("export SC_LEF = $(PLATFORM_DIR)/cells.lef\n", ""), "no SC_LEF"),
    (lambda text: text + "export PLACE_SITE = unithddbl\n", "PLACE_SITE is set twice"),
    (lambda text: text.replace("$(PLATFORM_DIR)/cells.lef", "$(NOKIT_DIR)/cells.lef"), "variable"),
    (lambda text: text.replace("cells.lef", "nokit.lef"), "is missing"),
])
def test_platform_settings_that_cannot_be_read_fail(platform, change, words):
    (platform / "config.mk").write_text(change(CONFIG))
    with pytest.raises(pin_access.CompareError, match=words):
        kit.platform_settings(platform)


def test_missing_openroad_fails(tmp_path, monkeypatch, platform):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pin_access.CompareError, match="openroad is not on PATH"):
        kit.route_access({}, platform, tmp_path / "probe.def")


# PINS BY THE CHECK'S POINTS AND THE ROUTER'S

def pin_result(audit, router, tracked):
    return pin_access.PinResult("t", "N", "P", router=set(router), tracked=set(tracked), audit=set(audit))


@pytest.mark.parametrize("audit, router, tracked, row, column", [
    ([], [], [], 0, 3),
    ([], [(1, 1)], [], 0, 2),
    ([], [(1, 1)], [(1, 1)], 0, 1),
    ([(1, 1)], [(1, 1)], [(1, 1)], 1, 0),
    ([(1, 1)], [(1, 1), (2, 2)], [(1, 1), (2, 2)], 1, 1),
    ([(1, 1), (2, 2)], [(2, 2), (5, 5)], [(2, 2)], 2, 0),
    ([(1, 1), (2, 2), (3, 3)], [(5, 5)], [], 2, 2),
])
def test_breakdown_counts_each_pin_once(audit, router, tracked, row, column):
    rows = kit.breakdown([pin_result(audit, router, tracked)])
    assert [[int(count) for count in line[1:]] for line in rows] == [
        [1 if (index, place) == (row, column) else 0 for place in range(4)] for index in range(3)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_breakdown_counts_pins_in_either_order(order):
    results = [pin_result([(1, 1)], [(1, 1)], [(1, 1)]), pin_result([], [(4, 4)], [])]
    rows = kit.breakdown([results[index] for index in order])
    assert [line[0] for line in rows] == list(kit.CHECK_ROWS)
    assert rows[0][1:] == ["0", "0", "1", "0"] and rows[1][1:] == ["1", "0", "0", "0"]


def test_breakdown_of_the_run_counts_every_pin(comparison):
    found, table = comparison
    counts = [re.search(rf"^{re.escape(row)} +(\d+) +(\d+) +(\d+) +(\d+)$", table, re.M) for row in kit.CHECK_ROWS]
    assert all(counts), table[:3000]
    assert sum(int(value) for match in counts for value in match.groups()) == len(found["pins"])
