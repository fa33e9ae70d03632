import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
STIMULUS = ROOT / "scripts" / "stimulus.py"


def generate(tmp_path, text, *options):
    patterns = tmp_path / "patterns.txt"
    patterns.write_text(text)
    out = tmp_path / "case"
    result = subprocess.run([sys.executable, str(STIMULUS), "--patterns", str(patterns), "--out", str(out), *options],
                            capture_output=True, text=True)
    return result, out


TWO_SETS = """weights A -8 7 0 0 0 0 0 0 0 0 0 0 0 0 0 1
vector A 1100000000000000
weights B 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5
vector B 0000000000000001
"""


def test_weight_bits_by_initial_condition(tmp_path):
    result, out = generate(tmp_path, TWO_SETS)
    assert result.returncode == 0, result.stderr
    netlist = out.with_suffix(".spice").read_text()
    # row 0: -8 in set A (1000), 5 in set B (0101); column 3 is the sign bit
    assert ".ic v(xdut.xarray.xbit0_3.q)={(wset==0)*vdd}" in netlist
    assert ".ic v(xdut.xarray.xbit0_0.q)={(wset==1)*vdd}" in netlist
    # row 1: 7 (0111) in A and 5 (0101) in B share bits 0 and 2
    assert ".ic v(xdut.xarray.xbit1_0.q)={vdd}" in netlist
    assert ".ic v(xdut.xarray.xbit1_3.q)={0}" in netlist


def test_one_run_for_each_weight_set_and_level(tmp_path):
    result, out = generate(tmp_path, TWO_SETS, "--ripple")
    assert result.returncode == 0, result.stderr
    runs = [line.split() for line in out.with_suffix(".runs").read_text().splitlines() if not line.startswith("#")]
    assert [run[1:] for run in runs] == [
        ["wset=0", "ripple_pp=0.0"], ["wset=0", "ripple_pp=0.02"], ["wset=0", "ripple_pp=0.05"],
        ["wset=1", "ripple_pp=0.0"], ["wset=1", "ripple_pp=0.02"], ["wset=1", "ripple_pp=0.05"]]
    control = pathlib.Path(f"{out}.run4.control.spice").read_text()
    assert "conversion 1 ripple20" in control and "conversion 0" not in control


def test_code_sampled_after_done_and_before_next_start(tmp_path):
    result, out = generate(tmp_path, TWO_SETS)
    assert result.returncode == 0, result.stderr
    control = pathlib.Path(f"{out}.run0.control.spice").read_text()
    sample = float(re.search(r"find v\(code5\) at=([\d.]+)n", control)[1])
    # START is taken on the edge at 70 ns; DONE at 250 ns, the next START edge at 270 ns
    assert 250 < sample < 270


def test_start_and_activations_meet_the_edge(tmp_path):
    result, out = generate(tmp_path, TWO_SETS)
    netlist = out.with_suffix(".spice").read_text()
    start = re.search(r"^vstart .*$", netlist, re.M)[0]
    assert "65.0000n {0} 65.1500n {vdd}" in start and "85.0000n {vdd} 85.1500n {0}" in start
    act1 = re.search(r"^vact1 .*$", netlist, re.M)[0]
    assert "65.1500n {(wset==0)*vdd}" in act1


def test_late_activation_change(tmp_path):
    result, out = generate(tmp_path, TWO_SETS.split("weights B")[0], "--late-act", "0=0000000000000001")
    assert result.returncode == 0, result.stderr
    act15 = re.search(r"^vact15 .*$", out.with_suffix(".spice").read_text(), re.M)[0]
    # one cycle after the START edge at 70 ns, plus the setup time
    assert "95.0000n {0} 95.1500n {vdd}" in act15


def test_write_takes_one_weight_set(tmp_path):
    result, _ = generate(tmp_path, TWO_SETS, "--write")
    assert result.returncode != 0
    assert "one weight set" in result.stderr + result.stdout


@pytest.mark.parametrize("text", ["weights A 1 2 3\nvector A 1111111111111111\n", "vector A 0101\n", ""])
def test_garbled_patterns_fail(tmp_path, text):
    result, _ = generate(tmp_path, text)
    assert result.returncode != 0
