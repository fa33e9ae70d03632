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


def control(out):
    return pathlib.Path(f"{out}.control.spice").read_text()


def pwl_points(netlist, name):
    card = re.search(rf"^v{name} \S+ 0 pwl\((.*)\)$", netlist, re.M)[1].split()
    return [(float(time.rstrip("n")), level.strip("{}")) for time, level in zip(card[::2], card[1::2])]


def level_at(points, time):
    """The level a pwl source holds at a time in ns, edges counted as done."""
    current = points[0][1]
    for at, level in points:
        if at <= time:
            current = level
    return current


TWO_SETS = """weights A -8 7 0 0 0 0 0 0 0 0 0 0 0 0 0 1
vector A 1100000000000000
vector A 0000000000000000
weights B 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5
vector B 0000000000000001
"""


def test_first_set_by_initial_condition_second_written(tmp_path):
    result, out = generate(tmp_path, TWO_SETS)
    assert result.returncode == 0, result.stderr
    netlist = out.with_suffix(".spice").read_text()
    # row 0 of set A is -8 (1000): column 3 is the sign bit
    assert ".ic v(xdut.xarray.xbit0_3.q)={vdd} v(xdut.xarray.xbit0_3.qb)={0}" in netlist
    assert ".ic v(xdut.xarray.xbit0_0.q)={0}" in netlist
    # set B (5 = 0101 in every row) is written after set A's two conversions:
    # START edges at cycles 3 and 13, the write from cycle 23, row 15 at cycle 38
    write_enable, data0, data1 = (pwl_points(netlist, name) for name in ("we", "wdata0", "wdata1"))
    assert level_at(write_enable, 470) == "vdd" and level_at(write_enable, 770) == "vdd"
    assert level_at(write_enable, 790) == "0"
    assert level_at(data0, 770) == "vdd" and level_at(data1, 770) == "0"
    address3 = pwl_points(netlist, "waddr3")
    assert level_at(address3, 770) == "vdd" and level_at(address3, 470) == "0"


def test_one_transient_holds_every_set_and_level(tmp_path):
    result, out = generate(tmp_path, TWO_SETS, "--ripple")
    assert result.returncode == 0, result.stderr
    text = control(out)
    assert text.count("\ntran ") == 1
    tags = re.findall(r'echo "conversion (\d+) (\w+) ', text)
    assert tags == [("0", "quiet"), ("1", "quiet"), ("0", "ripple20"), ("1", "ripple20"), ("0", "ripple50"),
                    ("1", "ripple50"), ("2", "quiet"), ("2", "ripple20"), ("2", "ripple50")]


def test_ripple_steps_between_code_sample_and_start(tmp_path):
    result, out = generate(tmp_path, TWO_SETS, "--ripple")
    netlist, text = out.with_suffix(".spice").read_text(), control(out)
    amplitude, phase, start = (pwl_points(netlist, name) for name in ("amplitude", "phase", "start"))
    # the third conversion (set A's first at 20 mV) starts on cycle 23, at 470 ns;
    # the second one's code is sampled at 462 ns
    assert level_at(start, 466) == "vdd"
    assert 'find v(code5) at=462.0000n' in text
    assert level_at(amplitude, 462.5) == "0" and level_at(amplitude, 466) == "0.02"
    # two conversions at 20 mV, then 50 mV from the START edge at 870 ns
    assert level_at(amplitude, 862.5) == "0.02" and level_at(amplitude, 866) == "0.05"
    # the second conversion of a group sits at 90 degrees from its start on
    assert level_at(phase, 662.5) == "0" and level_at(phase, 664) == "90"


def test_code_sampled_after_done_and_before_next_start(tmp_path):
    result, out = generate(tmp_path, TWO_SETS)
    assert result.returncode == 0, result.stderr
    sample = float(re.search(r"find v\(code5\) at=([\d.]+)n", control(out))[1])
    # START is taken on the edge at 70 ns; DONE at 250 ns, the next START edge at 270 ns
    assert 250 < sample < 270


def test_save_list_holds_every_measured_node_and_no_more(tmp_path):
    result, out = generate(tmp_path, TWO_SETS, "--lsb", "--residue", "--gain", "--stack")
    text = control(out)
    saved = set(" ".join(line[5:] for line in text.splitlines() if line.startswith("save ")).split())
    measured = set(re.findall(r"(?:v|i)\([^(),]+\)|@[\w.]+\[\w+\]", "\n".join(
        line for line in text.splitlines() if line.startswith("meas "))))
    assert measured <= saved
    assert saved - measured <= {"v(vdd)", *(f"v(code{bit})" for bit in range(6))}
    assert "save all" not in text


def test_residue_in_mac_units_on_mac_zero_only(tmp_path):
    result, out = generate(tmp_path, TWO_SETS, "--residue")
    text = control(out)
    # conversion 1 (no activation) is the only MAC = 0 pattern
    assert re.findall(r'echo "sum_residue_mac = \$&residue_mac_(\d+)_quiet"', text) == ["1"]
    # before CLKC fires for d0 (cycle 3.5 of the conversion starting at 270 ns)
    residue_time = float(re.search(r"meas tran residue_1_quiet_p find v\(xdut.sump\) at=([\d.]+)n", text)[1])
    assert residue_time == pytest.approx(270 + 70 - 0.5)
    assert "let residue_mac_1_quiet = residue_1_quiet / (lsb_1_quiet / 4)" in text


def test_lsb_on_all_rows_on_and_all_rows_off(tmp_path):
    text = "weights A " + " ".join(["1"] * 16) + "\nvector A 1111111111111111\nvector A 0000000000000000\n" \
        "vector A 1000000000000000\n"
    result, out = generate(tmp_path, text, "--lsb")
    assert re.findall(r'echo "lsb_mv = \$&lsb_mv_(\d+)_quiet"', control(out)) == ["0", "1"]


def test_column_gain_is_signed_and_taken_on_the_capacitors(tmp_path):
    text = "weights A " + " ".join(["-8"] * 16) + "\nvector A 1111111111111111\n"
    result, out = generate(tmp_path, text, "--gain")
    body = control(out)
    assert "abs(" not in body.split("gain_3_0_quiet =")[1].splitlines()[0]
    assert "v(xdut.xsa.ct3)" in body and "v(xdut.xsa.dt4)" in body
    # held charge read after TRK opens and before TRKB opens (cycle 2.5)
    held = float(re.search(r"meas tran cap_c3_e_0_quiet_p find v\(xdut.xsa.ct3\) at=([\d.]+)n", body)[1])
    assert held == pytest.approx(70 + 50 - 0.5)
    # only column 3 has eight or more on cells
    assert re.findall(r"let gain_(\d)_0_quiet", body) == ["3"]


def test_start_and_activations_meet_the_edge(tmp_path):
    result, out = generate(tmp_path, TWO_SETS)
    netlist = out.with_suffix(".spice").read_text()
    start = re.search(r"^vstart .*$", netlist, re.M)[0]
    assert "65.0000n {0} 65.1500n {vdd}" in start and "85.0000n {vdd} 85.1500n {0}" in start
    act1 = re.search(r"^vact1 .*$", netlist, re.M)[0]
    assert "65.1500n {vdd}" in act1


def test_late_activation_change(tmp_path):
    result, out = generate(tmp_path, TWO_SETS.split("weights B")[0], "--late-act", "0=0000000000000001")
    assert result.returncode == 0, result.stderr
    act15 = re.search(r"^vact15 .*$", out.with_suffix(".spice").read_text(), re.M)[0]
    # one cycle after the START edge at 70 ns, plus the setup time
    assert "95.0000n {0} 95.1500n {vdd}" in act15


def test_write_of_the_first_set_comes_before_its_conversions(tmp_path):
    result, out = generate(tmp_path, TWO_SETS.split("weights B")[0], "--write")
    assert result.returncode == 0, result.stderr
    netlist = out.with_suffix(".spice").read_text()
    assert ".ic v(xdut.xarray" not in netlist
    write_enable, start = pwl_points(netlist, "we"), pwl_points(netlist, "start")
    first_start = next(at for at, level in start if level == "vdd")
    last_write = max(at for at, level in write_enable if level == "vdd")
    assert last_write < first_start


@pytest.mark.parametrize("text", ["weights A 1 2 3\nvector A 1111111111111111\n", "vector A 0101\n", ""])
def test_garbled_patterns_fail(tmp_path, text):
    result, _ = generate(tmp_path, text)
    assert result.returncode != 0


# eight-phase sweep

SWEEP = ("--ripple", "--levels", "quiet", "ripple20", "--phases", "8")


def test_sweep_runs_quiet_once_then_every_phase_at_20mv(tmp_path):
    result, out = generate(tmp_path, TWO_SETS, *SWEEP)
    assert result.returncode == 0, result.stderr
    phases = ["0", "45", "90", "135", "180", "225", "270", "315"]
    expected = [("0", "quiet"), ("1", "quiet")]
    expected += [(k, f"ripple20_{phase}") for k in ("0", "1") for phase in phases]
    expected += [("2", "quiet")] + [("2", f"ripple20_{phase}") for phase in phases]
    assert re.findall(r'echo "conversion (\d+) (\w+) ', control(out)) == expected


def test_sweep_phase_of_each_slot(tmp_path):
    result, out = generate(tmp_path, TWO_SETS, *SWEEP)
    netlist = out.with_suffix(".spice").read_text()
    amplitude, phase, start = (pwl_points(netlist, name) for name in ("amplitude", "phase", "start"))
    # START rises 5 ns ahead of its edge, with a 0.15 ns ramp
    starts = [at + 5 - 0.15 for at, level in start if level == "vdd"][::2]
    assert len(starts) == 2 + 16 + 9
    # a START edge every 200 ns from 70 ns, set B's after the 340 ns write
    assert starts[:3] == pytest.approx([70, 270, 470])
    assert starts[18] == pytest.approx(70 + 18 * 200 + 340)
    held = [(level_at(amplitude, at), level_at(phase, at)) for at in starts]
    assert held[:2] == [("0", "0"), ("0", "0")]
    assert held[2:10] == [("0.02", str(degrees)) for degrees in range(0, 360, 45)]
    assert held[10:18] == held[2:10]
    assert held[18] == ("0", "0") and held[19:] == held[2:10]


def test_sweep_of_two_phases_at_both_levels(tmp_path):
    result, out = generate(tmp_path, TWO_SETS.split("weights B")[0], "--ripple", "--phases", "2")
    assert result.returncode == 0, result.stderr
    tags = re.findall(r'echo "conversion \d+ (\w+) ', control(out))
    assert tags == ["quiet", "quiet", "ripple20_0", "ripple20_180", "ripple20_0", "ripple20_180",
                    "ripple50_0", "ripple50_180", "ripple50_0", "ripple50_180"]


@pytest.mark.parametrize("options", [
    ("--ripple", "--phases"), ("--ripple", "--phases", "eight"), ("--ripple", "--phases", "0"),
    ("--ripple", "--phases", "7"), ("--ripple", "--phases", "-8"), ("--ripple", "--levels"),
    ("--ripple", "--levels", "ripple30"), ("--phases", "8"), ("--levels", "quiet")])
def test_garbled_or_missing_sweep_option_fails(tmp_path, options):
    result, out = generate(tmp_path, TWO_SETS, *options)
    assert result.returncode != 0
    assert not out.with_suffix(".spice").exists()
