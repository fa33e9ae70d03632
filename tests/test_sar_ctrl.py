"""Reset and ordering test of sar_ctrl in Icarus, with checks that the runner fails on a bad input."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sar_ctrl.sv"
TESTBENCH = ROOT / "tests" / "logic" / "sar_ctrl_reset_tb.sv"


class LogicTestError(RuntimeError):
    pass


def compile_bench(rtl, output):
    result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(output), str(rtl), str(TESTBENCH)],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicTestError(f"iverilog failed: {result.stderr}")
    return output


def run_bench(vvp):
    """Run a compiled testbench and return its figures; raise if it cannot report them."""
    vvp = Path(vvp)
    if not vvp.is_file():
        raise LogicTestError(f"no compiled testbench at {vvp}")
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise LogicTestError(f"vvp exited with {result.returncode}: {result.stderr}")
    figures = {name: int(value) for name, value in
               re.findall(r"^(unknown_outputs|failures) = (\d+)$", result.stdout, re.MULTILINE)}
    if set(figures) != {"unknown_outputs", "failures"}:
        raise LogicTestError(f"figures missing from the output:\n{result.stdout}")
    return figures


def mutant(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text, f"mutation site not found: {old}"
    path = tmp_path / "sar_ctrl.sv"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.fixture(scope="module")
def good_figures(tmp_path_factory):
    vvp = compile_bench(RTL, tmp_path_factory.mktemp("logic") / "reset_test.vvp")
    return run_bench(vvp)


def test_reset_and_order_pass(good_figures):
    assert good_figures == {"unknown_outputs": 0, "failures": 0}


def test_missing_vvp_fails(tmp_path):
    with pytest.raises(LogicTestError):
        run_bench(tmp_path / "missing.vvp")


def test_silent_bench_fails(tmp_path):
    silent = tmp_path / "silent.v"
    silent.write_text("module silent; initial $finish; endmodule\n")
    vvp = tmp_path / "silent.vvp"
    subprocess.run(["iverilog", "-o", str(vvp), str(silent)], check=True)
    with pytest.raises(LogicTestError):
        run_bench(vvp)


def test_synchronous_reset_is_caught(tmp_path):
    rtl = mutant(tmp_path, "always_ff @(posedge count_clk or negedge RST_N) begin",
                 "always_ff @(posedge count_clk) begin")
    figures = run_bench(compile_bench(rtl, tmp_path / "mutant.vvp"))
    assert figures["failures"] > 0


def test_start_while_busy_is_caught(tmp_path):
    rtl = mutant(tmp_path, "wire taken = START & idle;", "wire taken = START;")
    figures = run_bench(compile_bench(rtl, tmp_path / "mutant.vvp"))
    assert figures["failures"] > 0


def test_trk_not_behind_rden_is_caught(tmp_path):
    rtl = mutant(tmp_path, "assign #1 read_late = RDEN;", "assign read_late = 1'b0;")
    figures = run_bench(compile_bench(rtl, tmp_path / "mutant.vvp"))
    assert figures["failures"] > 0


def test_make_logic_test_passes():
    result = subprocess.run(["make", "-C", str(ROOT), "logic-test"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# Gate netlist converter
CONVERTER = ROOT / "scripts" / "gate_netlist.tcl"
KIT_SPICE = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
SMALL_NETLIST = """module small(CLK, RST_N, Q);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  output [1:0] Q;
  wire [1:0] Q;
  wire _0_;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(CLK),
    .D(1'h1),
    .Q(_0_),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__buf_4 \\drive[0] (
    .A(_0_),
    .X(Q[0])
  );
  assign Q[1] = 1'h0;
endmodule
"""


def convert(tmp_path, netlist, ports=None):
    source = tmp_path / "small.v"
    source.write_text(netlist)
    output = tmp_path / "small.spice"
    command = ["tclsh", str(CONVERTER), "-verilog", str(source), "-cells", str(KIT_SPICE),
               "-top", "small", "-out", str(output)]
    if ports:
        command += ["-ports", ports]
    result = subprocess.run(command, capture_output=True, text=True)
    return result, output


def test_converter_maps_pins_in_kit_order(tmp_path):
    result, output = convert(tmp_path, SMALL_NETLIST, "VDD VSS CLK RST_N Q0 Q1")
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert ".subckt small VDD VSS CLK RST_N Q0 Q1" in lines
    assert "X_1_ CLK tie_hi RST_N VSS VSS VDD VDD _0_ sky130_fd_sc_hd__dfrtp_1" in lines
    assert "Xdrive_0_ _0_ VSS VSS VDD VDD Q0 sky130_fd_sc_hd__buf_4" in lines
    assert "Xtie VSS VSS VDD VDD tie_hi tie_lo sky130_fd_sc_hd__conb_1" in lines
    assert "Xtie_Q1 VSS VSS VDD VDD nc_tie_Q1 Q1 sky130_fd_sc_hd__conb_1" in lines


def test_converter_fails_on_unknown_cell(tmp_path):
    result, _ = convert(tmp_path, SMALL_NETLIST.replace("buf_4", "buf_99"))
    assert result.returncode != 0


def test_converter_fails_on_wrong_port_order(tmp_path):
    result, _ = convert(tmp_path, SMALL_NETLIST, "VDD VSS RST_N CLK Q0 Q1")
    assert result.returncode != 0
