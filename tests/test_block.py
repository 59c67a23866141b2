import shutil
import subprocess
import sys

import pytest

from support import CASES, ROOT, require_file

sys.path.insert(0, str(ROOT / "block"))

import generate  # noqa: E402
import platform_copy  # noqa: E402
import report  # noqa: E402

CELLS = ["subcell__inv_1", "subcell__carrymux_1", "subcell__fullcarry_1"]


# NETLIST

def simulate(tmp_path, bench):
    """Output of the bench through subcell_demo and the committed Verilog models."""
    if not shutil.which("iverilog"):
        pytest.fail("Icarus Verilog (iverilog) is not on the PATH")
    (tmp_path / "subcell_demo.v").write_text(generate.netlist())
    (tmp_path / "bench.v").write_text(bench)
    models = [str(require_file(ROOT / "verilog" / f"{cell}.v")) for cell in CELLS]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "sim"), str(tmp_path / "bench.v"),
                    str(tmp_path / "subcell_demo.v"), *models], check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True, check=True).stdout


def test_netlist_computes_the_carries(tmp_path):
    """Every input vector of each chain through the Verilog models, against c[i+1] = p[i] ? c[i] : g[i] and
    f[i+1] = MAJ(a[i], b[i], f[i]), the other chain's inputs held at a vector of their own."""
    output = simulate(tmp_path, """`timescale 1ns / 1ps
module bench;
  reg [3:0] p, g, a, b;
  reg ci, fi;
  wire [3:0] co, fo;
  reg [4:0] c, f;
  integer vector, stage, wrong;
  subcell_demo dut (.p(p), .g(g), .ci(ci), .co(co), .a(a), .b(b), .fi(fi), .fo(fo));
  initial begin
    wrong = 0;
    for (vector = 0; vector < 512; vector = vector + 1) begin
      {p, g, ci} = vector;
      {a, b, fi} = 511 - vector;
      #10;
      c[0] = ci;
      f[0] = fi;
      for (stage = 0; stage < 4; stage = stage + 1) begin
        c[stage + 1] = p[stage] ? c[stage] : g[stage];
        f[stage + 1] = (a[stage] & b[stage]) | (a[stage] & f[stage]) | (b[stage] & f[stage]);
      end
      if (co !== c[4:1]) wrong = wrong + 1;
      if (fo !== f[4:1]) wrong = wrong + 1;
    end
    $display("wrong %0d", wrong);
    $finish;
  end
endmodule
""")
    assert "wrong 0" in output, output


def test_netlist_uses_every_logic_cell():
    text = generate.netlist()
    for cell in CELLS:
        assert f"  {cell} " in text


# PLATFORM COPY

@pytest.fixture
def built_views():
    for cell in platform_copy.CELLS:
        require_file(ROOT / "build" / "lef" / f"{cell}.lef")
        require_file(ROOT / "build" / "gds" / f"{cell}.gds")
    require_file(ROOT / "build" / "lib" / "subcell__tt_025C_1v80.lib")


def test_copy_holds_our_library_alone(tmp_path, built_views):
    target = platform_copy.copy_platform(tmp_path / "platform")
    config = (target / "config.mk").read_text()
    assert "sky130_fd_sc_hs__" not in config
    assert "export TAP_CELL_NAME = subcell__tap_1" in config
    assert "export FILL_CELLS = subcell__fill_1" in config
    assert "-distance 14" in (target / "tapcell.tcl").read_text()
    assert "platforms/sky130hd" not in (target / "sky130hs.lyt").read_text()
    merged = (target / "lef" / "subcell_merged.lef").read_text()
    assert merged.count("\nMACRO ") == len(platform_copy.CELLS)
    assert merged.count("END LIBRARY") == 1
    assert not list(target.rglob("*.gds")) and not list(target.rglob("*.lib"))


def test_copy_without_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(platform_copy.PlatformError, match="FLOW_HOME"):
        platform_copy.copy_platform(tmp_path / "platform")


def test_platform_that_sets_no_tap_cell_fails(tmp_path, monkeypatch, flow_home, built_views):
    source = tmp_path / "flow" / "platforms" / "sky130hs"
    source.mkdir(parents=True)
    original = require_file(f"{flow_home}/platforms/sky130hs/config.mk").read_text().splitlines(True)
    (source / "config.mk").write_text("".join(line for line in original if not line.startswith("export TAP_CELL_NAME")))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    with pytest.raises(platform_copy.PlatformError, match="TAP_CELL_NAME"):
        platform_copy.copy_platform(tmp_path / "platform")


def test_merged_lef_of_a_file_cut_short_fails():
    with pytest.raises(platform_copy.PlatformError, match="END LIBRARY"):
        platform_copy.merged_lef([CASES / "lef_no_end_library.lef"])


# REPORT

def test_report_of_a_run_that_did_not_finish_fails(tmp_path):
    assert report.main([str(tmp_path)]) == 2


def test_report_counts_every_component(tmp_path):
    path = tmp_path / "6_final.def"
    path.write_text("COMPONENTS 3 ;\n- a subcell__inv_1 + PLACED ( 0 0 ) N ;\n"
                    "- b subcell__inv_1 + PLACED ( 0 0 ) N ;\n- c subcell__tap_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n")
    assert report.cell_counts(path) == {"subcell__inv_1": 2, "subcell__tap_1": 1}
    path.write_text("COMPONENTS 3 ;\n- a subcell__inv_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n")
    with pytest.raises(report.ReportError, match="1 components read of 3"):
        report.cell_counts(path)
