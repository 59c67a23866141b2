import copy
import json
import re
import sys

import pytest

from support import BENCHES, ROOT

sys.path[:0] = [str(ROOT), str(BENCHES)]

import carrymux_sweep  # noqa: E402
import fullcarry_sweep  # noqa: E402
import hold  # noqa: E402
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
