"""Tests of scripts/merge_parallel.py on small netlists written here."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import merge_parallel as mp  # noqa: E402

N = "sky130_fd_pr__nfet_01v8"
P = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def _devices(lines):
    out = {}
    for line in lines:
        t = line.split()
        if t and t[0][0] in "Xx":
            at = next(i for i, x in enumerate(t) if x.startswith("sky130_fd_pr__"))
            out[tuple(t[1:at + 1])] = dict(x.split("=") for x in t[at + 1:])
    return out


def test_three_fingers_one_device_areas_kept():
    # Magic's habit: the net's whole area and perimeter on one finger
    lines = [
        ".subckt s A B G VSS",
        f"X1 A G B VSS {N} ad=0.3 pd=2.0 as=0.2 ps=1.5 w=0.42 l=0.15",
        f"X2 A G B VSS {N} ad=0 pd=0 as=0 ps=0 w=0.42 l=0.15",
        f"X3 B G A VSS {N} ad=0.1 pd=0.9 as=0 ps=0 w=0.42 l=0.15",
        "C1 A VSS 1f",
        ".ends s",
    ]
    out = mp.merge(lines)
    dev = _devices(out)
    assert len(dev) == 1
    (nets, p), = dev.items()
    assert nets == ("A", "G", "B", "VSS", N)
    assert float(p["m"]) == 3
    # drain side A: 0.3 + 0 + 0 (X3 turned round puts its source, 0, on A)
    assert float(p["ad"]) == pytest.approx(0.3 / 3)
    # source side B: 0.2 + 0 + 0.1
    assert float(p["as"]) == pytest.approx(0.3 / 3)
    # sidewall the model sees: max(pd - w, 0) summed, then w added back
    assert float(p["pd"]) == pytest.approx(0.42 + (2.0 - 0.42) / 3)
    assert float(p["ps"]) == pytest.approx(0.42 + ((1.5 - 0.42) + (0.9 - 0.42)) / 3)
    assert "C0 A VSS 1f" in out
    assert out.index("C0 A VSS 1f") < out.index(".ends s")


def test_shorted_dummy_shares_both_sides():
    lines = [f"X1 R VSS R VSS {N} ad=0.06 pd=0.7 as=12.0 ps=114 w=0.42 l=0.15",
             f"X2 R VSS R VSS {N} ad=0.06 pd=0.7 as=0 ps=0 w=0.42 l=0.15"]
    (nets, p), = _devices(mp.merge(lines)).items()
    assert float(p["ad"]) == float(p["as"]) == pytest.approx((0.06 + 12.0 + 0.06) / 4)
    eff = (0.7 - 0.42) + (114 - 0.42) + (0.7 - 0.42)
    assert float(p["pd"]) == pytest.approx(0.42 + eff / 4)


def test_unequal_width_or_gate_not_merged_in_either_order():
    a = f"X1 A G B VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15"
    b = f"X2 A G B VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.15"
    c = f"X3 A H B VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15"
    d = f"X4 A G B VDD {P} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15"
    for order in ([a, b, c, d], [d, c, b, a]):
        out = [l for l in mp.merge(order) if l.startswith("X")]
        assert len(out) == 4
        assert all(l.endswith(" m=1") for l in out)


def test_mim_units_become_mult_and_m():
    lines = [f"X1 T B {MIM} l=3 w=3", f"X2 T B {MIM} l=3 w=3", f"X3 B T {MIM} l=3 w=3"]
    dev = _devices(mp.merge(lines))
    assert dev[("T", "B", MIM)]["m"] == "2" and dev[("T", "B", MIM)]["mult"] == "2"
    # plates are not interchangeable: B-T stays apart
    assert dev[("B", "T", MIM)]["m"] == "1"


@pytest.mark.parametrize("line", [
    f"X1 A G B {N} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15",        # three nets
    f"X1 A G B VSS {N} ad=0.1 pd=1 as=0.1 ps=1 l=0.15",          # no w
    f"X1 A G B VSS {N} ad=x pd=1 as=0.1 ps=1 w=0.42 l=0.15",      # not a number
    f"X1 A G B VSS {N} ad 0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15",    # garbled
    "X1 A B somecell",                                            # no kit device
    "X1 A B sky130_fd_pr__res_xhigh_po w=1 l=2",                   # not merged here
])
def test_garbled_or_unknown_fails(line):
    with pytest.raises(mp.NetlistError):
        mp.merge([line])


def test_command_line_fails_on_missing_subckt(tmp_path):
    src = tmp_path / "in.spice"
    src.write_text(f"X1 A G B VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\n")
    script = Path(__file__).resolve().parent.parent / "scripts" / "merge_parallel.py"
    r = subprocess.run([sys.executable, str(script), str(src), str(tmp_path / "out.spice")])
    assert r.returncode != 0


REF = [
    ".subckt s A B VSS",
    f"X1 A g1 mid VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15",
    f"X2 mid g1 B VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15",
    f"X3 mid B {MIM} l=3 w=3",
    ".ends s",
]


def test_rename_takes_reference_names_and_ports():
    mine = [
        "* Magic's own names",
        f"X1 A a_1_2# a_5_6# VSS {N} ad=0.2 pd=1.5 as=0.05 ps=0.7 w=0.42 l=0.15",
        f"X2 a_5_6# a_1_2# B VSS {N} ad=0.05 pd=0.7 as=0.2 ps=1.5 w=0.42 l=0.15",
        f"X3 a_5_6# B {MIM} l=3 w=3",
        "C1 a_5_6# VSS 2.5f",
        "C2 a_9_9# VSS 1f",
    ]
    out = mp.rename(mine, REF)
    assert out[0] == ".subckt s A B VSS" and out[-1] == ".ends s"
    assert f"X1 A g1 mid VSS {N} ad=0.2 pd=1.5 as=0.05 ps=0.7 w=0.42 l=0.15" in out
    assert "C1 mid VSS 2.5f" in out
    assert "C2 a_9_9# VSS 1f" in out  # a net on wires alone keeps Magic's name


@pytest.mark.parametrize("bad", [
    # a net that would take two names
    [f"X1 A n1 n2 VSS {N} ad=0 pd=0 as=0 ps=0 w=0.42 l=0.15",
     f"X2 n2 n3 B VSS {N} ad=0 pd=0 as=0 ps=0 w=0.42 l=0.15", f"X3 n2 B {MIM} l=3 w=3"],
    # another width than the reference's
    [f"X1 A n1 n2 VSS {N} ad=0 pd=0 as=0 ps=0 w=0.84 l=0.15",
     f"X2 n2 n1 B VSS {N} ad=0 pd=0 as=0 ps=0 w=0.42 l=0.15", f"X3 n2 B {MIM} l=3 w=3"],
    # a device missing
    [f"X1 A n1 n2 VSS {N} ad=0 pd=0 as=0 ps=0 w=0.42 l=0.15", f"X3 n2 B {MIM} l=3 w=3"],
])
def test_rename_refuses_netlists_that_do_not_line_up(bad):
    with pytest.raises(mp.NetlistError):
        mp.rename(bad, REF)


def test_capacitors_come_out_in_one_order_whatever_order_they_came_in():
    caps = ["C0 b a 1f", "C1 VSS a 2f", "C2 b VSS 0.5f"]
    head = [".subckt s a b VSS", f"X1 a g b VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15"]
    one = mp.merge(head + caps + [".ends s"])
    two = mp.merge(head + caps[::-1] + [".ends s"])
    assert one == two
    assert [l for l in one if l.startswith("C")] == ["C0 VSS a 2f", "C1 VSS b 0.5f", "C2 a b 1f"]


def test_a_garbled_capacitor_fails():
    with pytest.raises(mp.NetlistError):
        mp.merge(["C1 a 1f"])
