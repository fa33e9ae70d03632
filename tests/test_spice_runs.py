import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spice_runs  # noqa: E402

RUNNER = ROOT / "scripts" / "spice_runs.py"


def test_runs_file_is_read_in_order(tmp_path):
    path = tmp_path / "case.runs"
    path.write_text("# comment\nrun0 wset=0 ripple_pp=0.0\nrun1 wset=1 ripple_pp=0.02\n")
    assert spice_runs.read_runs(path) == [("run0", {"wset": "0", "ripple_pp": "0.0"}),
                                          ("run1", {"wset": "1", "ripple_pp": "0.02"})]


@pytest.mark.parametrize("text", ["", "run0 wset\n", "run-0 wset=1\n"])
def test_garbled_runs_file_fails(tmp_path, text):
    path = tmp_path / "case.runs"
    path.write_text(text)
    with pytest.raises(spice_runs.RunError):
        spice_runs.read_runs(path)


def test_deck_gets_header_cells_control_and_parameters(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title line\nr1 a 0 1k\n.control\n.include $ROOT/build/cases/x.run0.control.spice\n.endc\n.end\n")
    control = tmp_path / "x.run1.control.spice"
    control.write_text("tran 1n 2n\n")
    spice_runs.write_deck(deck, control, {"wset": "1"}, tmp_path / "run1", "/h/header.spice", "/h/cells.spice")
    lines = (tmp_path / "run1" / "run.sp").read_text().splitlines()
    assert lines[:3] == ["title line", '.include "/h/header.spice"', '.include "/h/cells.spice"']
    assert f'.include "{control}"' in lines
    assert lines[-2:] == [".param wset=1", ".end"]


def test_outside_signoff_it_refuses(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(RUNNER), "--deck", "benches/mac.sp", "--runs", "x.runs"],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0 and "signoff" in result.stderr
