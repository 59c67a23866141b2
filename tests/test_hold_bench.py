import math
import os
import re
import subprocess
import sys

import pytest

from support import BENCHES, CASES, EXTRACTED, ROOT, require_file

sys.path[:0] = [str(ROOT), str(BENCHES)]

import hold  # noqa: E402
import carrymux_sweep  # noqa: E402
from sim.corners import corners  # noqa: E402
from sim.netlist import read_subckt  # noqa: E402
from sim.ngspice import printed, run_ngspice  # noqa: E402


# DR-2 quotes 3.16 nA from B in this state. The bench reads 2.79 nA at tt (25 C) and 3.16 nA at 27 C,
# ngspice's default temperature, at which the review's deck ran. The case stays as written and is listed
# in signoff/pending as plan:miss:dr2_input_current.
@pytest.mark.xfail(strict=True, reason="2.79 nA at 25 C; the review's 3.16 nA was read at 27 C")
def test_lvt_state_reads_3na(runs):
    """DR-2: the bench reads at least 3 nA from B into C through the off lvt pfet at A=1 B=1 C=0."""
    _, values, err, _ = runs["lvt"]
    assert values["leakage_a1b1c0_pw"] >= 3e-9 * 1.8 * 1e12, err


def test_lvt_pass_pfet_leaks_from_input_to_input(runs):
    """The off lvt pfet's leak from B to C is counted, and the inverter-driven run sees the same power."""
    _, values, err, _ = runs["lvt"]
    assert values["leakage_a1b1c0_pw"] >= 2.5e-9 * 1.8 * 1e12, err
    assert values["leakage_a1b1c0_pw"] >= 100 * values["peer_leakage_max_pw"]
    assert values["leakage_cross_pct"] <= hold.LEAK_AGREE_PCT, err


def test_read_at_80ns_fails_the_cross_check(runs):
    """DR-7: a state read from the transient 80 ns after its edge disagrees with the seeded DC point."""
    code, values, err, _ = runs["lvt_80ns"]
    assert code == 1
    assert "inverter-driven run differ" in err
    assert values["leakage_cross_pct"] > hold.LEAK_AGREE_PCT


def test_bare_hvt_node_level_agrees_with_second_simulation(runs):
    """DR-9: the node's weak level against the pass pfet and its DC load alone."""
    _, values, err, folder = runs["hvt"]
    assert values["node_cross_pct"] <= hold.NODE_AGREE_PCT, err
    assert "from the pass device" not in err
    report = (folder / "hold_carrymux.txt").read_text()
    levels = [float(level) for level in re.findall(r"node (\S+) V", report)]
    assert max(level for level in levels if level < 0.9) > 0.2, "the weak 0 should stand well off the rail"
    assert "tenfold cut of gmin" in err, "fA currents set the bare node, so gmin moves its figures"


def test_swapped_pass_flavour_is_caught(runs):
    code, values, err, _ = runs["hvt_swapped"]
    assert code == 1
    assert "from the pass device" in err
    assert values["node_cross_pct"] > hold.NODE_AGREE_PCT


def test_delay_and_settling_against_ngspice_measures(runs, tmp_path):
    """The bench's delay and node settling of one edge against ngspice's own measures in a deck of
    their own: the bare hvt MUX from A=B=C=1 to C=0 at tt, where the pass nfet pulls M down."""
    _, _, _, folder = runs["hvt"]
    line = next(line for line in (folder / "hold_carrymux.txt").read_text().splitlines()
                if line.split()[:1] == ["7->6"])
    delay = float(re.search(r"delay (\S+) ns", line).group(1))
    settle = float(re.search(r"settle (\S+) ns", line).group(1))
    corner = corners()["tt"]
    cell = read_subckt(CASES / "carrymux_bare_hvt.spice", "subcell__carrymux_1")
    edge = 40e-9
    deck = (f"* one edge of the bare GDI MUX\n{corner.header_lines()}{cell.text()}"
            f"vc c 0 pwl(0 1.8 {edge} 1.8 {edge + 100e-12} 0)\nvsup sup 0 1.8\n"
            "xdut sup sup c 0 0 sup sup x subcell__carrymux_1\ncload x 0 5f\n"
            f".control\ntran 1p {edge + 20e-9} 0 100p\n"
            "meas tran tpd trig v(c) val=0.9 fall=1 targ v(x) val=0.9 fall=1\n"
            "meas tran tnode trig v(c) val=0.9 fall=1 targ v(xdut.m) val=0.18 fall=1\n"
            "print tpd tnode\n.endc\n.end\n")
    values = printed(run_ngspice(deck, tmp_path, "edge"))
    assert delay == pytest.approx(values["tpd"][0] * 1e9, rel=0.05)
    assert settle == pytest.approx(values["tnode"][0] * 1e9, rel=0.05, abs=0.02)


def test_restoring_threshold_against_a_tied_inverter(tmp_path):
    """The keeper margin's switching point of the restoring inverter against the classic DC point
    of that inverter with its input tied to its output."""
    design = next(d for d in carrymux_sweep.designs() if d["form"] == "assist_down")
    netlist = tmp_path / "candidate.spice"
    netlist.write_text(carrymux_sweep.schematic(design)[0])
    corner = corners()["tt"]
    bench = carrymux_sweep.hold_carrymux.bench(netlist, corner, tmp_path / "margin")
    part = bench.parts[0]
    rails = {"M": 1.8, "MB": 0.0, "AB": 1.8, "BB": 1.8, "CB": 1.8, "KP": 1.8, "KN": 0.0}
    seeds = {net: rails.get(net, 0.0) for net in part.cell.nets}
    entries = [hold.Entry(0, 1, None, seeds, {"X": 1.8}), hold.Entry(1, 0, 1, dict(seeds), {"X": 1.8})]
    margin, threshold = hold.overwrite_margin(bench, part, {"d": hold.Result(part, entries)}, ["MB", "AB"])
    deck = (f"* restoring inverter, input tied to output\n{corner.header_lines()}vsup sup 0 1.8\n"
            f"xp t t sup sup sky130_fd_pr__pfet_01v8_hvt w={design['ip']} l=0.15\n"
            f"xn t t 0 0 sky130_fd_pr__nfet_01v8 w={design['in']} l=0.15\n.control\nop\nprint v(t)\n.endc\n.end\n")
    tied = printed(run_ngspice(deck, tmp_path, "tied"))["v(t)"][0]
    assert threshold == pytest.approx(tied, abs=0.01)
    assert -100 < margin < 100


# INPUTS THAT MUST FAIL

# The netlist and corner readers' own cases are in tests/test_sim.py.
@pytest.mark.parametrize("bench", ["hold_carrymux", "hold_fullcarry"])
@pytest.mark.parametrize("netlist, corner, message", [
    ("carrymux_cut_short.spice", "tt", "cut short"),
    ("carrymux_garbled.spice", "tt", "device line needs nodes"),
    ("no_such_netlist.spice", "tt", "no such netlist"),
    ("carrymux_bare_hvt.spice", "ff", "unknown corner ff"),
])
def test_bad_input_fails(tmp_path, bench, netlist, corner, message):
    command = [sys.executable, str(BENCHES / f"{bench}.py"), "--netlist", str(CASES / netlist),
               "--corner", corner, "--folder", str(tmp_path)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith(f"{bench}: ") and message in result.stderr
    assert " = " not in result.stdout


def test_fullcarry_bench_reads_no_carry_mux(tmp_path):
    """The carry-mux's netlist holds no subcell__fullcarry_1, so the full-carry bench stops on it."""
    command = [sys.executable, str(BENCHES / "hold_fullcarry.py"), "--netlist", str(CASES / "carrymux_bare_hvt.spice"),
               "--corner", "tt", "--folder", str(tmp_path)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 2 and "subcell__fullcarry_1" in result.stderr


def test_missing_signoff_corner_fails(tmp_path):
    command = [sys.executable, str(BENCHES / "hold_carrymux.py"), "--netlist", str(CASES / "carrymux_bare_hvt.spice"),
               "--folder", str(tmp_path)]
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    assert result.returncode == 2
    assert "$SIGNOFF_CORNER is not set" in result.stderr


# STATES AND WORST CASES

def test_sequence_reaches_every_state_from_every_other():
    order = hold.sequence(3)
    assert len(order) == 57
    assert {(a, b) for a, b in zip(order, order[1:])} == {(a, b) for a in range(8) for b in range(8) if a != b}


def entry(index, state, power):
    found = hold.Entry(index, state, None, {}, {"X": 0.0})
    found.power_w = power
    return found


@pytest.mark.parametrize("order", [(1e-12, 5e-12), (5e-12, 1e-12)])
def test_state_power_takes_the_worst_arrival(order):
    entries = [entry(0, 3, order[0]), entry(1, 5, 2e-12), entry(2, 3, order[1])]
    assert hold.state_powers(entries) == {3: 5e-12, 5: 2e-12}


@pytest.mark.parametrize("values", [{0: 1.0, 1: 4.0, 2: 2.0}, {0: 4.0, 1: 1.0, 2: 2.0}, {0: 2.0, 1: 1.0, 2: 4.0}])
def test_worst_state_in_any_order(values):
    assert values[hold.worst(values)] == 4.0


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(hold.BenchError):
        hold.worst({})
    with pytest.raises(hold.BenchError):
        hold.worst({0: 1.0, 1: math.nan})


@pytest.mark.parametrize("pairs", [[(1.79, 1), (0.02, 0), (1.75, 1), (0.01, 0)],
                                   [(0.01, 0), (1.75, 1), (0.02, 0), (1.79, 1)]])
def test_swing_takes_lowest_high_and_highest_low(pairs):
    assert hold.swing_pct(pairs, 1.8) == pytest.approx(100 * (1.75 - 0.02) / 1.8)


# LIMITS, JUST PAST EACH

def test_gmin_limit():
    base = {"leakage_cross_pct": 0.0}
    assert not hold.limit_failures({**base, "gmin_move_pct": hold.GMIN_LIMIT_PCT * 0.99})
    assert hold.limit_failures({**base, "gmin_move_pct": hold.GMIN_LIMIT_PCT * 1.001})


def test_leakage_cross_limit():
    base = {"gmin_move_pct": 0.0}
    assert not hold.limit_failures({**base, "leakage_cross_pct": hold.LEAK_AGREE_PCT})
    assert hold.limit_failures({**base, "leakage_cross_pct": hold.LEAK_AGREE_PCT * 1.001})
    assert hold.limit_failures(base), "a missing inverter-driven run is a failure"


def test_node_agreement_limit():
    distance = 0.4
    allowed = hold.NODE_AGREE_PCT / 100 * distance + hold.NODE_STEP_V
    assert hold.node_agrees(distance, distance + allowed * 0.99)
    assert not hold.node_agrees(distance, distance + allowed * 1.01)
    assert not hold.node_agrees(distance, 2 * distance)
    assert not hold.node_agrees(distance, distance / 2)


def test_level_band():
    bench = hold.HoldBench.__new__(hold.HoldBench)
    bench.vdd = 1.8
    assert bench.is_level(0.179, 0) and not bench.is_level(0.181, 0)
    assert bench.is_level(1.621, 1) and not bench.is_level(1.619, 1)


# THE SWEEP'S CHOICE

def candidate(number, sites, ratio=1.5, delay=0.3, margin=None, wrong=0):
    record = {"leakage_ratio": ratio, "delay_max_ns": delay, "wrong": wrong, "unsettled": 0, "self_checks": []}
    if margin is not None:
        record["keeper_margin_pct"] = margin
    return {"number": number, "sites": sites, "corners": {corner: dict(record) for corner in corners()}}


@pytest.mark.parametrize("flip", [False, True])
def test_choice_takes_fewest_sites_then_least_delay(flip):
    pool = [candidate(0, 11, delay=0.2), candidate(1, 10, delay=0.4), candidate(2, 10, delay=0.3)]
    assert carrymux_sweep.choose(pool[::-1] if flip else pool)["number"] == 2


def test_choice_limits_just_past():
    limit = carrymux_sweep.LEAKAGE_LIMIT
    assert carrymux_sweep.choose([candidate(0, 10, ratio=limit)])["number"] == 0
    assert carrymux_sweep.choose([candidate(0, 10, ratio=limit * 1.001)]) is None
    margin = carrymux_sweep.KEEPER_MARGIN_PCT
    assert carrymux_sweep.choose([candidate(0, 10, margin=margin)])["number"] == 0
    assert carrymux_sweep.choose([candidate(0, 10, margin=margin * 0.999)]) is None
    assert carrymux_sweep.choose([candidate(0, 10, wrong=1)]) is None


def test_site_estimate_of_the_first_drawn_design():
    """The first drawn carry-mux (full keeper, lvt pass pfet L 1.0, keepers L 4) took 28 sites."""
    design = carrymux_sweep.designs()[0]
    assert design["form"] == "full" and design["kl"] == 4.0
    sites, _ = carrymux_sweep.estimated_sites(design)
    assert 24 <= sites <= 28


# PARTS OF SEVERAL NODES AND CELLS

TWO_NODES = CASES / "gdi_two_nodes.spice"


def majority(levels):
    return int(levels["A"] + levels["B"] + levels["C"] >= 2)


def exclusive(levels):
    return levels["A"] ^ levels["B"]


def two_node_part(tag="d"):
    cell = read_subckt(TWO_NODES, "gdi_two_nodes_1")
    return hold.Part(tag, cell, {"A": "A", "B": "B", "C": "C"}, majority,
                     nodes=[hold.Node("X", exclusive, select="A"), hold.Node("M", select="X")])


def test_single_node_is_a_list_of_one():
    cell = read_subckt(CASES / "carrymux_bare_hvt.spice", "subcell__carrymux_1")
    short = hold.Part("d", cell, {"A": "A", "B": "B", "C": "C"}, carrymux_sweep.hold_carrymux.carry, node="m",
                      select="A")
    assert [(node.net, node.select) for node in short.nodes] == [("M", "A")]
    assert short.nodes[0].function({"A": 1, "B": 0, "C": 1}) == 1


@pytest.mark.parametrize("change, message", [
    ({"nodes": ["Q"]}, "no single net Q"),
    ({"node": "M", "nodes": ["X"]}, "node or nodes"),
    ({"nodes": [hold.Node("M", select="Q")]}, "no single net Q"),
    ({"nodes": ["M", "m"]}, "named twice"),
    ({"select": "A"}, "a select with no node"),
])
def test_part_refuses(change, message):
    cell = read_subckt(TWO_NODES, "gdi_two_nodes_1")
    with pytest.raises(hold.BenchError, match=message):
        hold.Part("d", cell, {"A": "A", "B": "B", "C": "C"}, majority, **change)


def test_node_of_a_cell_with_several_outputs_needs_a_function():
    cells = [read_subckt(TWO_NODES, "gdi_two_nodes_1")] * 2
    pins = [{"A": "A", "B": "B", "C": "C"}] * 2
    with pytest.raises(hold.BenchError, match="needs a function of its own"):
        hold.Part("p", cells, pins, lambda levels: {"Y": 0, "Y1": 0}, nodes=["x0.M"])


def synthetic_results(bench, low_highs):
    """Every state once, each GDI node high at vdd less its own drop and low at 0, the output at its rails."""
    results = {}
    for part in bench.parts:
        result = hold.Result(part)
        for index, state in enumerate(range(8)):
            levels = bench.levels(state)
            entry = hold.Entry(index, state, None, {}, {})
            entry.power_w = 1e-12 * (state + 1)
            entry.settle_ns = 0.1
            entry.output_v = {"Y": 1.8 * majority(levels)}
            entry.node_v = {node.net: (1.8 - low_highs[node.net]) * node.function(levels) for node in part.nodes}
            entry.cut = {"power_w": entry.power_w, "output_v": dict(entry.output_v), "node_v": dict(entry.node_v)}
            result.entries.append(entry)
        results[part.tag] = result
    return results


@pytest.mark.parametrize("drops", [{"X": 0.09, "M": 0.27}, {"X": 0.27, "M": 0.09}])
def test_node_swing_takes_the_worse_node_in_both_orders(tmp_path, drops):
    parts = [two_node_part("d"), hold.Part("p", read_subckt(TWO_NODES, "gdi_two_nodes_1"),
                                           {"A": "A", "B": "B", "C": "C"}, majority)]
    bench = hold.HoldBench(parts, corners()["tt"], tmp_path)
    values = hold.figures(bench, synthetic_results(bench, drops), "d", "p")
    assert values["node_swing_pct"] == pytest.approx(100 * (1.8 - 0.27) / 1.8)
    assert values["output_swing_pct"] == pytest.approx(100.0)


def test_second_simulation_ties_an_inner_select_to_the_rest(tmp_path):
    """The pass nfet of M has its gate on the GDI node X: the rest of the cell drives that gate."""
    part = two_node_part()
    bench = hold.HoldBench([part], corners()["tt"], tmp_path)
    state = 0b101
    seeds = {"X": 1.8, "BB": 1.8, "M": 1.8, "MB": 0.0}
    deck = bench.node_deck(part, part.nodes[1], hold.Entry(1, state, 0, seeds, {"Y": 1.8})).splitlines()
    assert "XNMalone alone rest_X t2 t3 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in deck
    assert "vt2 t2 0 1.8" in deck
    assert ".subckt gdi_two_nodes_1_rest A B C VGND VNB VPB VPWR Y M X" in deck
    assert "xrest a_rest b_rest c_rest 0 0 sup sup out inrest rest_X gdi_two_nodes_1_rest" in deck
    assert not any(line.startswith("XNM ") for line in deck)


def test_group_sums_the_power_of_its_cells(tmp_path):
    """The inverter and mux2_1 as one part against each on its own, all in one deck: every arrival's power
    and levels of the group are those of the two alone."""
    inverter = read_subckt(require_file(EXTRACTED / "subcell__inv_1.spice"), "subcell__inv_1")
    mux = read_subckt(require_file(EXTRACTED / "sky130_fd_sc_hd__mux2_1.spice"), "sky130_fd_sc_hd__mux2_1")
    mux_pins = {"A": "S", "B": "A0", "C": "A1"}
    parts = [hold.Part("g", [inverter, mux], [{"A": "A"}, mux_pins],
                       lambda levels: {"Y": 1 - levels["A"], "X": carrymux_sweep.hold_carrymux.carry(levels)}),
             hold.Part("i", inverter, {"A": "A"}, lambda levels: 1 - levels["A"]),
             hold.Part("m", mux, mux_pins, carrymux_sweep.hold_carrymux.carry)]
    assert parts[0].cell.ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y", "X"]
    results = hold.HoldBench(parts, corners()["tt"], tmp_path).run()
    for name in ("g", "i", "m"):
        assert not results[name].wrong, results[name].wrong
    assert any(net.startswith("x1.") for net in parts[0].cell.nets)
    alone = {state: hold.state_powers(results["i"].entries)[state] + power
             for state, power in hold.state_powers(results["m"].entries).items()}
    assert hold.state_powers(results["g"].entries) == pytest.approx(alone, rel=1e-3)
    for grouped, inverted, muxed in zip(*(results[name].entries for name in ("g", "i", "m"))):
        assert grouped.output_v == pytest.approx({"Y": inverted.output_v["Y"], "X": muxed.output_v["X"]}, abs=1e-4)
        delays = [delay for delay in (inverted.delay_ns, muxed.delay_ns) if delay is not None]
        if delays:
            assert grouped.delay_ns == pytest.approx(max(delays), rel=0.02)
        else:
            assert grouped.delay_ns is None
