import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "ripple_sweep_record.py"
PATTERNS = ROOT / "tests" / "cases" / "ripple_patterns.txt"
PHASES = range(0, 360, 45)
VDD = 1.8

sys.path.insert(0, str(ROOT / "scripts"))
from conversions import read_patterns  # noqa: E402

IDEAL = [conv.code for conv in read_patterns(PATTERNS)]


def line(index, tag, code):
    bits = [(code & 63) >> position & 1 for position in range(5, -1, -1)]
    return f"conversion {index} {tag} " + " ".join(f"{bit * VDD:g}" for bit in bits) + f" {VDD:g}\n"


def write_corner(folder, corner, shifts=None):
    """Every pattern reads its ideal code quiet; shifts maps (K, phase) to a shift."""
    place = folder / corner
    place.mkdir(parents=True)
    lines = []
    for index, code in enumerate(IDEAL):
        lines.append(line(index, "quiet", code))
        lines += [line(index, f"ripple20_{phase}", code + (shifts or {}).get((index, phase), 0)) for phase in PHASES]
    (place / "codes.txt").write_text("".join(lines))


def run(folder, out, corners="tt,ss_cold,ff_hot"):
    return subprocess.run([sys.executable, str(SCRIPT), "--patterns", str(PATTERNS), "--runs", str(folder),
                           "--corners", corners, "--started", "2026-12-20 22:00",
                           "--command", "make ripple-sweep", "--out", str(out)], capture_output=True, text=True)


def test_shifts_by_corner_and_phase(tmp_path):
    write_corner(tmp_path / "runs", "tt")
    write_corner(tmp_path / "runs", "ss_cold", {(5, 135): -1})
    write_corner(tmp_path / "runs", "ff_hot", {(2, 270): 2})
    out = tmp_path / "page.rst"
    result = run(tmp_path / "runs", out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "``make ripple-sweep`` from 2026-12-20 22:00 to " in " ".join(text.split())
    assert "at tt, ss_cold and ff_hot." in " ".join(text.split())
    # conversion 5 is MAC = -64 (every other row of -8), code -16
    shifts = "".join(f"     - {-1 if phase == 135 else 0:+d}\n" for phase in PHASES)
    assert "   * - B\n     - -64\n     - -16\n     - -16\n" + shifts in text
    assert "These shifts exceeded 1 LSB:\n\n- MAC = 11 at 270 degrees moved by +2 LSB at ff_hot.\n" in text
    assert "-64 at 135" not in text
    assert "plus 270 degrees in weight set A and plus 90 degrees in weight set B" in " ".join(text.split())


def test_no_shift_over_the_limit_is_said_plainly(tmp_path):
    for corner in ("tt", "ss_cold"):
        write_corner(tmp_path / "runs", corner, {(0, 0): 1})
    out = tmp_path / "page.rst"
    assert run(tmp_path / "runs", out, "tt,ss_cold").returncode == 0
    assert "No shift exceeded 1 LSB at tt and ss_cold. The largest was 1 LSB." in out.read_text()


def test_a_failed_corner_is_recorded_and_fails(tmp_path):
    write_corner(tmp_path / "runs", "tt")
    write_corner(tmp_path / "runs", "ff_hot")
    codes = tmp_path / "runs" / "ff_hot" / "codes.txt"
    codes.write_text(codes.read_text().replace("ripple20_315", "ripple20_30", 1))
    out = tmp_path / "page.rst"
    result = run(tmp_path / "runs", out)
    assert result.returncode != 0
    assert "ss_cold" in result.stderr and "ff_hot" in result.stderr
    text = out.read_text()
    assert "ss_cold\n-------\n\nThe run gave no codes" in text
    assert "The runs at ss_cold and ff_hot gave no codes" in text
    assert "No shift exceeded 1 LSB at tt." in text


def test_moves_on_a_decision_threshold_are_named(tmp_path):
    # conversions 5 and 7 are MAC = -64 and -120, both multiples of 4
    write_corner(tmp_path / "runs", "tt", {(5, 0): -1, (7, 45): 1})
    out = tmp_path / "page.rst"
    assert run(tmp_path / "runs", out, "tt").returncode == 0
    text = " ".join(out.read_text().split())
    assert "Every pattern whose code moved (MAC = -120 and -64) has a MAC that is a multiple of 4" in text
    write_corner(tmp_path / "more", "tt", {(2, 0): 1})
    assert run(tmp_path / "more", out, "tt").returncode == 0
    assert "multiple of 4" not in out.read_text()
