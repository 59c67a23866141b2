import copy
import json
import re
import subprocess
import sys

import pytest

from support import BENCHES, EXTRACTED, ROOT, require_file

sys.path[:0] = [str(ROOT), str(BENCHES)]

import carrymux_sweep  # noqa: E402
import fullcarry_sweep  # noqa: E402
import hold  # noqa: E402
import hold_fullcarry  # noqa: E402
from sim.corners import corners  # noqa: E402
from sim.netlist import read_subckt  # noqa: E402


# SITE ESTIMATE

def test_site_estimate_of_the_drawn_carry_mux_chains():
    """The carry-mux's drawn chains: 5.07 um, the 11 sites that its generator draws."""
    chains = carrymux_sweep.CHAINS["assist_both"]
    width = fullcarry_sweep.chains_width(chains, lambda column: ("hvt", "nstd", 150))
    assert width == 5070
    assert -(-width // fullcarry_sweep.SITE) == 11


def test_site_estimate_agrees_with_the_carry_mux_sweep_for_an_lvt_pass_pfet():
    design = carrymux_sweep.designs()[22]
    assert design["pp"] == "pfet_01v8_lvt"

    def flavours(column):
        if column.endswith("^"):
            return "plvt", "nstd", round(design["pl"] * 1000)
        return "hvt", "nstd", 150

    width = fullcarry_sweep.chains_width(carrymux_sweep.CHAINS["assist_both"], flavours)
    assert width / 1000 == pytest.approx(carrymux_sweep.estimated_sites(design)[1])


def test_site_estimate_of_a_cut_chain_fails():
    with pytest.raises(fullcarry_sweep.SweepError):
        fullcarry_sweep.chains_width(["B |A^| X |AB"], lambda column: ("hvt", "nstd", 150))


# CHOICE

def candidate(number, sites, ratio=1.5, delay=0.3, wrong=0):
    record = {"leakage_max_pw": 20.0, "peer_leakage_max_pw": 12.0, "leakage_ratio": ratio, "output_swing_pct": 100.0,
              "delay_max_ns": delay, "peer_delay_max_ns": 0.4, "wrong": wrong, "self_checks": [],
              "nodes": {node: {"swing_pct": 100.0} for node in fullcarry_sweep.NODES}}
    return {"number": number, "sites": sites, "corners": {corner: copy.deepcopy(record) for corner in corners()}}


@pytest.mark.parametrize("flip", [False, True])
def test_choice_takes_fewest_sites_then_fastest(flip):
    pool = [candidate(0, 17, delay=0.2), candidate(1, 16, delay=0.4), candidate(2, 16, delay=0.3)]
    assert fullcarry_sweep.choose(pool[::-1] if flip else pool)["number"] == 2


@pytest.mark.parametrize("flip", [False, True])
def test_drawn_sites_count_before_the_estimate(flip, monkeypatch):
    """Designs 11 and 13 are both estimated at 16 sites, and 13 is faster; drawn, 13 takes 17."""
    pool = [candidate(13, 16, delay=0.487), candidate(11, 16, delay=0.492)]
    pool = pool[::-1] if flip else pool
    monkeypatch.setattr(fullcarry_sweep, "DRAWN", {11: 16, 13: 17})
    assert fullcarry_sweep.choose(pool)["number"] == 11
    monkeypatch.setattr(fullcarry_sweep, "DRAWN", {})
    assert fullcarry_sweep.choose(pool)["number"] == 13


@pytest.mark.parametrize("flip", [False, True])
def test_choice_takes_the_slowest_corner(flip):
    slow = candidate(0, 16, delay=0.2)
    slow["corners"]["ss_cold"]["delay_max_ns"] = 0.5
    pool = [slow, candidate(1, 16, delay=0.4)]
    assert fullcarry_sweep.choose(pool[::-1] if flip else pool)["number"] == 1


@pytest.mark.parametrize("corner", list(corners()))
def test_a_candidate_wrong_at_one_corner_is_not_chosen(corner):
    wrong = candidate(0, 10)
    wrong["corners"][corner]["wrong"] = 1
    failed = candidate(1, 10)
    failed["corners"][corner]["self_checks"] = ["a tenfold cut of gmin moves a figure by 1.2 %"]
    errored = candidate(2, 10)
    errored["corners"][corner] = {"error": "ngspice exit 1"}
    assert fullcarry_sweep.choose([wrong, failed, errored, candidate(3, 16)])["number"] == 3


def test_leakage_limit_just_past():
    assert fullcarry_sweep.choose([candidate(0, 10, ratio=2.0)])["number"] == 0
    assert fullcarry_sweep.choose([candidate(0, 10, ratio=2.0001)]) is None
    assert fullcarry_sweep.LEAKAGE_LIMIT == 2.0


def test_leakage_at_ss_does_not_decide():
    loud = candidate(0, 10)
    loud["corners"]["ss"]["leakage_ratio"] = 5.0
    assert fullcarry_sweep.choose([loud])["number"] == 0


@pytest.mark.parametrize("garble", [
    lambda c: c["corners"].pop("ss_cold"),
    lambda c: c["corners"]["tt"].pop("leakage_ratio"),
    lambda c: c["corners"]["ss"].update(leakage_ratio="1.5"),
    lambda c: c["corners"]["tt"].update(leakage_ratio=float("nan")),
    lambda c: c["corners"]["tt"].update(delay_max_ns=float("inf")),
    lambda c: c["corners"]["tt"].update(wrong=None),
    lambda c: c["corners"]["tt"]["nodes"].pop("X"),
    lambda c: c.pop("sites"),
    lambda c: c.update(corners=None),
])
def test_garbled_record_fails(garble):
    broken = candidate(1, 16)
    garble(broken)
    with pytest.raises(fullcarry_sweep.SweepError, match="candidate 1"):
        fullcarry_sweep.choose([candidate(0, 17), broken])


def test_missing_record_fails():
    with pytest.raises(fullcarry_sweep.SweepError, match=r"no record of candidates \[1\]"):
        fullcarry_sweep.choose([candidate(0, 16), candidate(2, 16)], count=3)


def test_record_read_back_from_json_is_sound():
    pool = json.loads(json.dumps([candidate(0, 16), candidate(1, 16, delay=0.2)]))
    assert fullcarry_sweep.choose(pool, count=2)["number"] == 1


# SCHEMATICS

@pytest.mark.parametrize("number", range(len(fullcarry_sweep.designs())))
def test_every_form_parses_with_the_cell_ports(number, tmp_path):
    design = fullcarry_sweep.designs()[number]
    text, count = fullcarry_sweep.schematic(design)
    path = tmp_path / "candidate.spice"
    path.write_text(text)
    cell = read_subckt(path, fullcarry_sweep.CELL)
    assert cell.ports == ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT"]
    assert len(cell.devices) == count
    for device in cell.devices:
        assert len(device.nodes) == 4
        assert device.model.removeprefix("sky130_fd_pr__") in fullcarry_sweep.MODELS.values()
    for node, gate in fullcarry_sweep.selects(design["form"]).items():
        assert node in cell.nets
        passing = [device for device in cell.devices if device.nodes[1] == gate and node in device.nodes[::2]]
        assert sorted(device.model.split("__")[1][0] for device in passing) == ["n", "p"]


def devices(cell):
    return {(device.name, *device.nodes, device.model, device.w, device.l) for device in cell.devices}


def test_committed_schematic_is_the_chosen_candidate(tmp_path):
    root = BENCHES.parent
    cell = read_subckt(root / "cells" / "subcell__fullcarry_1" / "subcell__fullcarry_1.spice",
                       fullcarry_sweep.CELL)
    assert cell.ports == fullcarry_sweep.PORTS
    table = (root / "doc" / "fullcarry_sweep.rst").read_text()
    chosen = [int(found) for found in re.findall(r"^   \* - (\d+) \(chosen\)$", table, re.M)]
    assert len(chosen) == 1
    path = tmp_path / "chosen.spice"
    path.write_text(fullcarry_sweep.schematic(fullcarry_sweep.designs()[chosen[0]])[0])
    assert devices(cell) == devices(read_subckt(path, fullcarry_sweep.CELL))


def test_cell_with_other_ports_fails(tmp_path):
    path = tmp_path / "candidate.spice"
    path.write_text(fullcarry_sweep.schematic(fullcarry_sweep.designs()[0])[0].replace("CIN VGND", "C VGND"))
    with pytest.raises(hold.BenchError, match="ports"):
        fullcarry_sweep.bench(path, corners()["tt"], tmp_path, "both")


# NODE FIGURES FROM THE ENGINE

def test_each_node_keeps_its_own_swing_settling_and_second_simulation(tmp_path):
    """Synthetic arrivals: X drops 0.09 V and M 0.27 V from the high rail, M does not settle once, and the
    engine's second simulation of each node is taken as it stands."""
    path = tmp_path / "candidate.spice"
    path.write_text(fullcarry_sweep.schematic(fullcarry_sweep.designs()[13])[0])
    part = hold.Part("d", read_subckt(path, fullcarry_sweep.CELL), {"A": "A", "B": "B", "C": "CIN"},
                     hold_fullcarry.carry, nodes=[hold.Node("X", hold_fullcarry.xor, select="A"),
                                                  hold.Node("M", hold_fullcarry.carry, select="XB")])
    bench = hold.HoldBench([part], corners()["tt"], tmp_path)
    drops = {"X": 0.09, "M": 0.27}
    result = hold.Result(part)
    for index, state in enumerate(range(8)):
        levels = bench.levels(state)
        entry = hold.Entry(index, state, index - 1 if index else None, {}, {})
        entry.node_v = {node.net: (1.8 - drops[node.net]) * node.function(levels) for node in part.nodes}
        entry.cut = {"node_v": {net: level * 1.02 for net, level in entry.node_v.items()}}
        if index:
            entry.node_settle_ns = {"X": 0.1 * index, "M": None if index == 3 else 0.2}
        result.entries.append(entry)
    result.crosses = {"X": (result.entries[2], 1.7, 3.0), "M": (result.entries[5], 1.5, 4.0)}

    x, m = (fullcarry_sweep.node_figures(bench, result, node) for node in part.nodes)
    assert x["swing_pct"] == pytest.approx(100 * 1.71 / 1.8)
    assert m["swing_pct"] == pytest.approx(100 * 1.53 / 1.8)
    assert x["gmin_move_pct"] == pytest.approx(2.0)
    assert (x["settle_ns"], x["unsettled"]) == (pytest.approx(0.7), [])
    assert (m["settle_ns"], m["unsettled"]) == (None, ["2->3"])
    assert (x["worst"], x["worst_v"], x["second_v"], x["cross_pct"]) == ("1->2", 1.71, 1.7, 3.0)
    assert (m["worst"], m["second_v"], m["cross_pct"]) == ("4->5", 1.5, 4.0)


# EXTRACTED ROWS

def record_of(number, sites=16):
    row = candidate(number, sites)
    row.update(design=fullcarry_sweep.designs()[number], devices=24, run="make sweep-fullcarry at abc, 2026-12-21")
    return row


def table_lines(text):
    return [line.removeprefix("   * - ") for line in text.splitlines() if line.startswith("   * - ")]


def test_extracted_row_follows_the_candidates_with_the_drawn_sites():
    table = [record_of(number) for number in range(3)]
    drawn = record_of(1, sites=17)
    drawn.update(devices=26, run="fullcarry_sweep.py --extracted x.spice at abc, 2026-12-21")
    text = fullcarry_sweep.table_rst(table, [drawn], 1, fullcarry_sweep.runs_named(table, [drawn]))
    assert table_lines(text) == ["Design", "0", "1 (chosen)", "2", "1 extracted"]
    row = text.split("   * - 1 extracted\n")[1].splitlines()
    assert row[2:4] == ["     - 26", "     - 17 (drawn)"]
    assert text.splitlines()[0].endswith("Runs: make sweep-fullcarry at abc, 2026-12-21. Extracted rows: "
                                         "fullcarry_sweep.py --extracted x.spice at abc, 2026-12-21.")


def test_table_without_extracted_rows_names_the_runs_alone():
    table = [record_of(0)]
    assert fullcarry_sweep.runs_named(table, []) == "Runs: make sweep-fullcarry at abc, 2026-12-21."


def sweep(*arguments):
    command = [sys.executable, str(BENCHES / "fullcarry_sweep.py"), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True)


@pytest.mark.parametrize("arguments, message", [
    (["--extracted", "x.spice", "--sites", "16"], "one --design"),
    (["--extracted", "x.spice", "--design", "13", "--design", "12", "--sites", "16"], "one --design"),
    (["--extracted", "x.spice", "--design", "13"], "--sites"),
    (["--sites", "16"], "--sites goes with --extracted"),
    (["--table-only", "--extracted", "x.spice", "--design", "13", "--sites", "16"], "no --extracted"),
])
def test_extracted_option_refuses(tmp_path, arguments, message):
    result = sweep("--out", tmp_path, "--table", tmp_path / "table.rst", *arguments)
    assert result.returncode == 2 and message in result.stderr
    assert not (tmp_path / "table.rst").exists()


def test_missing_extracted_netlist_fails_before_any_run(tmp_path):
    result = sweep("--out", tmp_path, "--table", tmp_path / "table.rst", "--extracted", tmp_path / "none.spice",
                   "--design", "13", "--sites", "16")
    assert result.returncode == 2 and "no such netlist" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_table_only_with_no_record_fails(tmp_path):
    result = sweep("--table-only", "--out", tmp_path, "--table", tmp_path / "table.rst")
    assert result.returncode == 1 and "no record" in result.stderr
    assert not (tmp_path / "table.rst").exists()


def test_table_only_rewrites_the_table_from_both_records_and_leaves_them(tmp_path):
    """Design 12, which has not been drawn, is made the smallest, so that the estimate decides."""
    count = len(fullcarry_sweep.designs())
    table = [record_of(number, sites=16 if number != 12 else 15) for number in range(count)]
    drawn = record_of(12)
    drawn.update(netlist="x.spice", run="fullcarry_sweep.py --extracted x.spice at abc, 2026-12-21")
    (tmp_path / "sweep.json").write_text(json.dumps(table, indent=1) + "\n")
    (tmp_path / "extracted.json").write_text(json.dumps([drawn], indent=1) + "\n")
    records = {path.name: path.read_bytes() for path in tmp_path.glob("*.json")}
    result = sweep("--table-only", "--out", tmp_path, "--table", tmp_path / "table.rst")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "chosen: 12\n"
    text = (tmp_path / "table.rst").read_text()
    assert text == fullcarry_sweep.table_rst(table, [drawn], 12, fullcarry_sweep.runs_named(table, [drawn]))
    assert table_lines(text)[-2:] == ["22", "12 extracted"]
    assert {path.name: path.read_bytes() for path in tmp_path.glob("*.json")} == records


def test_extracted_row_of_a_changed_candidate_is_dropped(tmp_path):
    count = len(fullcarry_sweep.designs())
    (tmp_path / "sweep.json").write_text(json.dumps([record_of(number) for number in range(count)]))
    drawn = record_of(13)
    drawn["design"] = dict(drawn["design"], nw=0.84)
    (tmp_path / "extracted.json").write_text(json.dumps([drawn]))
    result = sweep("--table-only", "--out", tmp_path, "--table", tmp_path / "table.rst")
    assert result.returncode == 0, result.stderr
    assert "extracted" not in "".join(table_lines((tmp_path / "table.rst").read_text()))


# THE CHOSEN CANDIDATE AGAINST THE COMMITTED TABLE

def committed_row(number):
    """The committed table's row of a candidate, by column header."""
    rows = []
    for line in (ROOT / "doc" / "fullcarry_sweep.rst").read_text().splitlines():
        if line.startswith("   * - "):
            rows.append([line.removeprefix("   * - ")])
        elif line.startswith("     - "):
            rows[-1].append(line.removeprefix("     - "))
    header = rows[0]
    found = [row for row in rows[1:] if row[0].split()[0] == str(number) and "extracted" not in row[0]]
    assert len(found) == 1, f"{len(found)} rows of candidate {number}"
    return dict(zip(header, found[0]))


def test_chosen_candidate_at_tt_gives_the_committed_figures(tmp_path):
    """The table's chosen design run again at tt on the engine: its hold power, ratio, wrong arrivals, swings
    and slowest edges to the printed digits."""
    for needed in ("sky130_fd_sc_hd__maj3_1", "subcell__inv_1"):
        require_file(EXTRACTED / f"{needed}.spice")
    table = (ROOT / "doc" / "fullcarry_sweep.rst").read_text()
    chosen = int(re.search(r"^   \* - (\d+) \(chosen\)$", table, re.M).group(1))
    row = committed_row(chosen)
    record = fullcarry_sweep.evaluate(fullcarry_sweep.designs()[chosen], corners()["tt"], tmp_path)
    assert "error" not in record, record.get("error")
    number = fullcarry_sweep.number
    first = {key: value.split(" / ")[0] for key, value in row.items()}
    assert row["Hold power at tt, pW: cell / maj3_1 (ratio)"] == (
        f"{number(record['leakage_max_pw'], 4)} / {number(record['peer_leakage_max_pw'], 4)} "
        f"({number(record['leakage_ratio'], 4)})")
    assert first["Arrivals of 57 with a wrong level or an unsettled node, tt / ss / ss_cold"] == str(record["wrong"])
    assert first["X swing, % of vdd, tt / ss / ss_cold"] == f"{record['nodes']['X']['swing_pct']:.1f}"
    assert first["M swing, % of vdd"] == f"{record['nodes']['M']['swing_pct']:.1f}"
    assert first["Output swing, % of vdd"] == f"{record['output_swing_pct']:.1f}"
    assert first["Slowest output edge, ns (maj3_1)"] == \
        f"{number(record['delay_max_ns'])} ({number(record['peer_delay_max_ns'])})"
    assert record["self_checks"] == []
