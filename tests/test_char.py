import re
import shutil
import subprocess
import sys

import pytest

from support import CASES, EXTRACTED, ROOT, require_file

sys.path.insert(0, str(ROOT))

from char import liberty, measure, simulate, verilog  # noqa: E402
from char.function import Function, FunctionError  # noqa: E402
from char.plan import PlanError, load_library, make_cell  # noqa: E402
from sim.corners import Corner  # noqa: E402
from sim.ngspice import printed, run_ngspice  # noqa: E402

LIB = ROOT / "build" / "lib"
TYPICAL = LIB / "subcell__tt_025C_1v80.lib"
CARRYMUX = "subcell__carrymux_1"
FULLCARRY = "subcell__fullcarry_1"


def carrymux(netlist=EXTRACTED / f"{CARRYMUX}.spice"):
    return make_cell(CARRYMUX, load_library()["cells"][CARRYMUX], netlist)


def tt_corner():
    return Corner(name="tt", process="tt", vdd=1.8, temp=25, options="gmin=1e-15 abstol=1e-15")


def liberty_table(text, cell, output, pin, sense, kind):
    """Rows of one table of a timing group in Liberty text."""
    body = text[text.index(f'cell ("{cell}")'):]
    body = body[body.index(f'pin ("{output}")'):]
    for timing in re.findall(r"timing \(\) \{(.*?)\n            \}", body, re.S):
        if f'related_pin : "{pin}"' in timing and f"timing_sense : {sense}" in timing:
            values = re.search(rf'{kind} \("\w+"\) \{{\s*values \((.*?)\);', timing, re.S).group(1)
            return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', values)]
    raise AssertionError(f"no {kind} from {pin} ({sense})")


# FUNCTIONS AND CASES

def test_function_precedence():
    function = Function("!A&B | C^D")
    assert function({"A": 0, "B": 1, "C": 0, "D": 0}) == 1
    assert function({"A": 1, "B": 1, "C": 1, "D": 1}) == 0
    assert function({"A": 1, "B": 0, "C": 1, "D": 0}) == 1
    assert Function("(A&C) | (!A&B)").verilog() == "(A & C) | (~A & B)"


@pytest.mark.parametrize("text", ["A &", "A $ B", "(A | B", "A B)", "", "& A"])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        Function(text)


def test_carrymux_arcs_and_side_states():
    arcs = {(arc.pin, arc.sense): [case.label() for case in arc.cases] for arc in carrymux().arcs()}
    assert arcs == {("A", "positive_unate"): ["A(B=0,C=1)"], ("A", "negative_unate"): ["A(B=1,C=0)"],
                    ("B", "positive_unate"): ["B(A=0,C=0)", "B(A=0,C=1)"],
                    ("C", "positive_unate"): ["C(A=1,B=0)", "C(A=1,B=1)"]}
    quiet = [case.label() for case in carrymux().cases() if not case.moves]
    assert quiet == ["A(B=0,C=0)", "A(B=1,C=1)", "B(A=1,C=0)", "B(A=1,C=1)", "C(A=0,B=0)", "C(A=0,B=1)"]


def test_function_reading_a_stranger_fails():
    with pytest.raises(PlanError, match="no input"):
        make_cell(CARRYMUX, {"function": {"X": "A & D"}}, EXTRACTED / f"{CARRYMUX}.spice")


# PICKING THE SLOWEST SIDE STATE

def fake_results(delays, slews, energies):
    """Two side states of B to X, each a 1 x 1 table."""
    return {"cases": {f"B(A=0,C={index})/X/rise": {"delay_ns": [[delay]], "slew_ns": [[slew]], "energy_pj": [[energy]]}
                      for index, (delay, slew, energy) in enumerate(zip(delays, slews, energies))}}


@pytest.mark.parametrize("flip", [False, True])
def test_slowest_side_state_in_both_orders(flip):
    cases = next(arc.cases for arc in carrymux().arcs() if arc.pin == "B")
    delays, slews, energies = [0.30, 0.45], [0.05, 0.09], [0.020, 0.012]
    if flip:
        delays, slews, energies = delays[::-1], slews[::-1], energies[::-1]
    delay, slew, energy = liberty.slowest(cases, fake_results(delays, slews, energies), "X", "rise")
    assert delay == [[0.45]]
    assert slew == [[0.09]], "the slew is that of the slowest side state"
    assert energy == [[0.020]], "the energy is the greatest"


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [None, 0.2]])
def test_slowest_of_nothing_or_nan_fails(values):
    with pytest.raises(measure.MeasureError):
        measure.slowest(values)


def test_slowest_tie_keeps_the_first():
    assert measure.slowest([0.2, 0.2, 0.1]) == 0


def test_missing_side_state_fails():
    cases = next(arc.cases for arc in carrymux().arcs() if arc.pin == "B")
    results = fake_results([0.3], [0.05], [0.01])
    with pytest.raises(liberty.LibertyError, match="B\\(A=0,C=1\\)"):
        liberty.slowest(cases, results, "X", "rise")


# WAVEFORM MEASURES

def test_crossing_just_outside_the_window_fails():
    times = [0.0, 1.0e-9, 1.1e-9, 2.0e-9]
    values = [0.0, 0.0, 1.8, 1.8]
    assert measure.crossing(times, values, 0.9, True, 0.0, 1.06e-9) == pytest.approx(1.05e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing(times, values, 0.9, True, 0.0, 1.04e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing(times, values, 0.9, False, 0.0, 2.0e-9)


def test_integral_of_a_ramp():
    times = [0.0, 1.0, 3.0]
    values = [0.0, 1.0, 3.0]
    assert measure.integral(times, values, 0.5, 2.0) == pytest.approx((2.0 ** 2 - 0.5 ** 2) / 2)
    with pytest.raises(measure.MeasureError):
        measure.integral(times, values, 0.0, 3.5)


# VERILOG SPECIFY DELAYS

def timing_group(pin, sense, size, value):
    rows = ", ".join(f'"{", ".join(str(value) for _ in range(size))}"' for _ in range(size))
    return (f'            timing () {{\n                related_pin : "{pin}";\n'
            f"                timing_sense : {sense};\n"
            f'                cell_rise ("delay_template") {{\n                    values ({rows});\n                }}\n'
            f'                cell_fall ("delay_template") {{\n                    values ({rows});\n                }}\n'
            "            }\n")


def fake_liberty(groups):
    return ('library ("x") {\n    cell ("c") {\n        pin ("X") {\n            direction : output;\n'
            + "".join(groups) + "        }\n    }\n}\n")


def test_specify_point_just_outside_a_table_fails():
    inside = fake_liberty([timing_group("A", "positive_unate", 4, 0.2)])
    assert verilog.read_liberty_delays(inside, "c") == {("A", "X"): {"rise": 0.2, "fall": 0.2}}
    outside = fake_liberty([timing_group("A", "positive_unate", 3, 0.2)])
    with pytest.raises(verilog.VerilogError, match="no point"):
        verilog.read_liberty_delays(outside, "c")


@pytest.mark.parametrize("flip", [False, True])
def test_specify_takes_the_slower_group_in_both_orders(flip):
    groups = [timing_group("A", "positive_unate", 7, 0.2), timing_group("A", "negative_unate", 7, 0.3)]
    text = fake_liberty(groups[::-1] if flip else groups)
    assert verilog.read_liberty_delays(text, "c")[("A", "X")] == {"rise": 0.3, "fall": 0.3}


def test_specify_of_a_missing_cell_fails():
    with pytest.raises(verilog.VerilogError, match="no cell"):
        verilog.read_liberty_delays(fake_liberty([]), "d")


# BAD NETLISTS

@pytest.mark.parametrize("netlist", ["carrymux_cut_short.spice", "carrymux_garbled.spice", "no_such_netlist.spice"])
def test_bad_netlist_fails(netlist):
    path = CASES / netlist
    with pytest.raises(PlanError):
        carrymux(path)


def test_command_line_fails_on_a_missing_netlist(tmp_path):
    command = [sys.executable, "-m", "char", "--cells", "subcell__inv_1", "--corners", "tt",
               "--netlists", str(tmp_path / "{cell}.spice"), "--runs", str(tmp_path), "--lib", "", "--verilog", ""]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no such netlist" in result.stderr


def test_command_line_refuses_an_unknown_corner(tmp_path):
    command = [sys.executable, "-m", "char", "--corners", "ff", "--lib", "", "--verilog", ""]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "unknown corner ff" in result.stderr


# THE BUILT LIBERTY

def test_liberty_read_back_by_opensta(tmp_path):
    if not shutil.which("sta"):
        pytest.fail("OpenSTA (sta) is not on the PATH")
    libs = sorted(LIB.glob("*.lib"))
    assert len(libs) == 3, f"expected three Liberty files in {LIB}"
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_liberty {lib}\n" for lib in libs)
                      + "puts \"cells [llength [get_lib_cells */*]]\"\n"
                      + "report_lib_cell subcell__tt_025C_1v80/subcell__carrymux_1\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            cwd=tmp_path)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "Warning" not in log and "Error" not in log, log
    assert f"cells {3 * len(load_library()['cells'])}" in log, log


def test_liberty_leakage_against_the_hold_bench(runs):
    """A second simulation of one state's leakage: the hold bench's seeded DC point in the drawn cell."""
    code, values, err, _ = runs["drawn"]
    assert code == 0, err
    text = require_file(TYPICAL).read_text()
    body = text[text.index(f'cell ("{CARRYMUX}")'):]
    found = re.search(r'when : "A&!B&C";\s*value : (\S+);', body)
    assert found, "no leakage state A&!B&C"
    assert float(found.group(1)) * 1e3 == pytest.approx(values["leakage_a1b0c1_pw"], rel=0.02)


def test_characteriser_agrees_with_the_hold_bench_on_the_lvt_case(runs, tmp_path):
    """DR-7: on the lvt case with a keeper, the characteriser's seeded DC points give the hold bench's
    power in every state, the nA states from B into C among them."""
    code, values, err, _ = runs["lvt"]
    netlist = CASES / "carrymux_lvt_keeper.spice"
    result = simulate.Run(carrymux(netlist), tt_corner(), tmp_path, [], []).run()
    for when, power in result["leakage"].items():
        name = "leakage_" + "".join(f"{pin.lower()}{0 if f'!{pin}' in when.split('&') else 1}" for pin in "ABC")
        assert power * 1e12 == pytest.approx(values[name + "_pw"], rel=0.02), when
    assert result["leakage"]["A&B&!C"] > 2e-9


def test_carrymux_delay_against_a_transient_of_its_own(tmp_path):
    """One delay of the built table against ngspice's own measure at a fine fixed step: A rising with
    B=1 C=0, so X falls, at the table's point (3, 3)."""
    text = require_file(TYPICAL).read_text()
    fall = liberty_table(text, CARRYMUX, "X", "A", "negative_unate", "cell_fall")[3][3]
    rise = liberty_table(text, CARRYMUX, "X", "A", "negative_unate", "cell_rise")[3][3]
    grid = load_library()["grid"]
    slew, load = grid["slews_ns"][3], grid["loads_pf"][3]
    ramp = slew / simulate.SLEW_SHARE
    cell = carrymux().subckt
    deck = (f"* carry-mux A to X\n{tt_corner().header_lines()}{cell.text()}"
            f"va a 0 pwl(0 0 2n 0 {2 + ramp}n 1.8)\nvb b 0 1.8\nvc c 0 0\nvdd vdd 0 1.8\n"
            f"xdut a b c 0 0 vdd vdd x {CARRYMUX}\ncload x 0 {load}p\n"
            ".control\ntran 0.1p 6n 0 0.5p\n"
            "meas tran tpd trig v(a) val=0.9 rise=1 targ v(x) val=0.9 fall=1\nprint tpd\n.endc\n.end\n")
    measured = printed(run_ngspice(deck, tmp_path, "edge"))["tpd"][0] * 1e9
    assert fall == pytest.approx(measured, rel=0.03)
    assert abs(rise - measured) > 0.03 * measured, "the rise table must not pass for the fall"


def test_fullcarry_leakage_against_the_hold_bench(runs):
    """A second simulation of one state's leakage: the hold bench's seeded DC point in the drawn full-carry."""
    code, values, err, _ = runs["fullcarry"]
    assert code == 0, err
    text = require_file(TYPICAL).read_text()
    body = text[text.index(f'cell ("{FULLCARRY}")'):]
    found = re.search(r'when : "A&!B&CIN";\s*value : (\S+);', body)
    assert found, "no leakage state A&!B&CIN"
    assert float(found.group(1)) * 1e3 == pytest.approx(values["leakage_a1b0c1_pw"], rel=0.02)


def test_fullcarry_delay_against_a_transient_of_its_own(tmp_path):
    """CIN rising with A and B apart, so COUT rises, at the table's point (3, 5), against ngspice's own
    measure at a fine fixed step in both side states; the table holds the slower. At that load the rise
    table stands 1.5 times the fall table, so a swapped edge shows."""
    text = require_file(TYPICAL).read_text()
    rise = liberty_table(text, FULLCARRY, "COUT", "CIN", "positive_unate", "cell_rise")[3][5]
    fall = liberty_table(text, FULLCARRY, "COUT", "CIN", "positive_unate", "cell_fall")[3][5]
    grid = load_library()["grid"]
    slew, load = grid["slews_ns"][3], grid["loads_pf"][5]
    ramp = slew / simulate.SLEW_SHARE
    cell = make_cell(FULLCARRY, load_library()["cells"][FULLCARRY], EXTRACTED / f"{FULLCARRY}.spice").subckt
    measured = []
    for a, b in ((1.8, 0), (0, 1.8)):
        deck = (f"* full-carry CIN to COUT\n{tt_corner().header_lines()}{cell.text()}"
                f"va a 0 {a}\nvb b 0 {b}\nvc c 0 pwl(0 0 2n 0 {2 + ramp}n 1.8)\nvdd vdd 0 1.8\n"
                f"xdut a b c 0 0 vdd vdd x {FULLCARRY}\ncload x 0 {load}p\n"
                ".control\ntran 0.1p 6n 0 0.5p\n"
                "meas tran tpd trig v(c) val=0.9 rise=1 targ v(x) val=0.9 rise=1\nprint tpd\n.endc\n.end\n")
        measured.append(printed(run_ngspice(deck, tmp_path, f"edge_{int(a > 0)}"))["tpd"][0] * 1e9)
    assert rise == pytest.approx(max(measured), rel=0.03)
    assert abs(fall - max(measured)) > 0.03 * max(measured), "the fall table must not pass for the rise"


def test_committed_views_name_their_generator():
    for path in [*(ROOT / "lib").glob("*.lib"), *(ROOT / "verilog").glob("*.v")]:
        assert "Generated by char/" in path.read_text().splitlines()[0], path


# MAX CAPACITANCE

LOADS = [0.001, 0.01, 0.1]


def test_max_capacitance_just_past_the_limit():
    inside = [[[0.1, 0.5, 1.5]]]
    past = [[[0.1, 0.5, 1.5000001]]]
    assert liberty.max_capacitance(inside, LOADS, 1.5) == 0.1
    assert liberty.max_capacitance(past, LOADS, 1.5) == pytest.approx(0.1, rel=1e-6)
    assert liberty.max_capacitance(past, LOADS, 1.5) < 0.1
    assert liberty.max_capacitance([[[0.1, 0.5, 2.5]]], LOADS, 1.5) == pytest.approx(0.055)
    assert liberty.max_capacitance([[[1.6, 2.0, 3.0]]], LOADS, 1.5) == 0.001


@pytest.mark.parametrize("flip", [False, True])
def test_max_capacitance_takes_the_least_in_both_orders(flip):
    tables = [[[0.1, 0.5, 2.5]], [[0.1, 1.0, 3.0]]]
    assert liberty.max_capacitance(tables[::-1] if flip else tables, LOADS, 1.5) == pytest.approx(0.0325)


def test_max_capacitance_reads_the_slowest_input_row():
    assert liberty.max_capacitance([[[0.1, 0.5, 9.0], [0.1, 0.5, 1.0]]], LOADS, 1.5) == 0.1
