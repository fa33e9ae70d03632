import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from conversions import read_patterns, weight_bits  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "conversions.py"
CASES = ROOT / "tests" / "cases" / "conversions"
VDD = 1.8


def run(mode, patterns, folder):
    return subprocess.run(
        [sys.executable, str(SCRIPT), mode, "--patterns", str(patterns), "--run", str(folder)],
        capture_output=True, text=True)


def line(index, tag, code, vdd=VDD):
    bits = [(code & 63) >> position & 1 for position in range(5, -1, -1)]
    return f"conversion {index} {tag} " + " ".join(f"{bit * vdd:g}" for bit in bits) + f" {vdd:g}\n"


def write_codes(folder, lines):
    (folder / "codes.txt").write_text("".join(lines))
    return folder


def figures(result):
    assert result.returncode == 0, result.stderr
    return dict(part.split(" = ") for part in result.stdout.splitlines())


def fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


# known answers

def test_known_codes_read_exactly(tmp_path):
    (tmp_path / "codes.txt").write_text((CASES / "signs_codes.txt").read_text())
    assert figures(run("codes", CASES / "signs.txt", tmp_path)) == {"code_error_lsb": "0"}


def test_ideal_codes_and_weight_bits():
    assert [conv.code for conv in read_patterns(CASES / "signs.txt")] == [-32, 28, -2]
    two = read_patterns(CASES / "two.txt")
    assert [conv.mac for conv in two] == [10, -9]
    assert two[1].column_counts() == [1, 1, 1, 2]
    assert weight_bits(-5) == [1, 1, 0, 1]
    assert weight_bits(-8) == [0, 0, 0, 1]
    assert weight_bits(6) == [0, 1, 1, 0]


def test_halved_code_is_caught(tmp_path):
    lines = [line(0, "quiet", -16), line(1, "quiet", 28), line(2, "quiet", -2)]
    assert figures(run("codes", CASES / "signs.txt", write_codes(tmp_path, lines)))["code_error_lsb"] == "16"


def test_sign_and_order_errors(tmp_path):
    lines = [line(0, "quiet", -32), line(1, "quiet", -28), line(2, "quiet", -2)]
    assert figures(run("codes", CASES / "signs.txt", write_codes(tmp_path, lines)))["code_error_lsb"] == "56"
    # -2 is 111110, read backwards 011111 = 31
    lines = [line(0, "quiet", -32), line(1, "quiet", 28), line(2, "quiet", 31)]
    assert figures(run("codes", CASES / "signs.txt", write_codes(tmp_path, lines)))["code_error_lsb"] == "33"


# worst case in both orders

@pytest.mark.parametrize("first, second, worst", [(3, -6, 3), (5, -4, 3)])
def test_worst_error_either_order(tmp_path, first, second, worst):
    # ideal codes of two.txt are 2 and -3
    lines = [line(0, "quiet", first), line(1, "quiet", second)]
    assert figures(run("codes", CASES / "two.txt", write_codes(tmp_path, lines)))["code_error_lsb"] == str(worst)


@pytest.mark.parametrize("shifts", [((1, 3), (2, 0)), ((2, 0), (1, 3))])
def test_ripple_shift_either_order(tmp_path, shifts):
    quiet = [2, -3]
    lines = []
    for index, (shift20, shift50) in enumerate(shifts):
        lines.append(line(index, "quiet", quiet[index]))
        lines.append(line(index, "ripple20", quiet[index] - shift20))
        lines.append(line(index, "ripple50", quiet[index] + shift50))
    result = figures(run("ripple", CASES / "two.txt", write_codes(tmp_path, lines)))
    assert result == {"code_shift_lsb": "2", "code_shift_50mv_lsb": "3"}


# missing or garbled input

def test_missing_codes_file_fails(tmp_path):
    fails(run("codes", CASES / "two.txt", tmp_path))


def test_missing_patterns_file_fails(tmp_path):
    write_codes(tmp_path, [line(0, "quiet", 2)])
    fails(run("codes", CASES / "absent.txt", tmp_path))


def test_mid_level_bit_fails(tmp_path):
    text = line(0, "quiet", 2) + "conversion 1 quiet 1.8 1.8 0.9 1.8 0 1.8 1.8\n"
    (tmp_path / "codes.txt").write_text(text)
    fails(run("codes", CASES / "two.txt", tmp_path))


def test_missing_conversion_fails(tmp_path):
    fails(run("codes", CASES / "two.txt", write_codes(tmp_path, [line(0, "quiet", 2)])))


def test_missing_ripple_tag_fails(tmp_path):
    lines = [line(k, tag, 0) for k in (0, 1) for tag in ("quiet", "ripple20", "ripple50")]
    fails(run("ripple", CASES / "two.txt", write_codes(tmp_path, lines[:-1])))


def test_unknown_ripple_tag_fails(tmp_path):
    lines = [line(k, tag, 0) for k in (0, 1) for tag in ("quiet", "ripple20", "ripple50")]
    lines.append(line(1, "ripple30", 0))
    fails(run("ripple", CASES / "two.txt", write_codes(tmp_path, lines)))


def test_duplicate_fails(tmp_path):
    lines = [line(0, "quiet", 2), line(1, "quiet", -3), line(1, "quiet", -3)]
    fails(run("codes", CASES / "two.txt", write_codes(tmp_path, lines)))


def test_conversion_beyond_patterns_fails(tmp_path):
    lines = [line(0, "quiet", 2), line(1, "quiet", -3), line(2, "quiet", 0)]
    fails(run("codes", CASES / "two.txt", write_codes(tmp_path, lines)))


def test_bad_weight_fails(tmp_path):
    fails(run("codes", CASES / "bad_weight.txt", write_codes(tmp_path, [line(0, "quiet", 0)])))


def test_truncated_line_fails(tmp_path):
    (tmp_path / "codes.txt").write_text(line(0, "quiet", 2) + "conversion 1 quiet 0 0 0 0 0 1.8\n")
    fails(run("codes", CASES / "two.txt", tmp_path))


# eight-phase sweep

def run_sweep(folder, *options):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "sweep", "--patterns", str(CASES / "two.txt"), "--run", str(folder), *options],
        capture_output=True, text=True)


def sweep_lines(quiet, shifts, phases=(0, 180)):
    lines = []
    for index, code in enumerate(quiet):
        lines.append(line(index, "quiet", code))
        lines += [line(index, f"ripple20_{phase}", code + shift) for phase, shift in zip(phases, shifts[index])]
    return lines


def sweep_figures(result):
    assert result.returncode == 0, result.stderr
    return dict(text.split(" = ") for text in result.stdout.splitlines() if " = " in text)


def test_sweep_shift_by_pattern_and_phase(tmp_path):
    write_codes(tmp_path, sweep_lines([2, -3], [(0, -1), (1, 0)]))
    result = run_sweep(tmp_path, "--phases", "2")
    assert sweep_figures(result) == {"code_shift_sweep_lsb": "1"}
    rows = [text.split() for text in result.stdout.splitlines()[2:4]]
    assert rows == [["0", "10", "2", "+0", "-1"], ["1", "-9", "-3", "+1", "+0"]]


def test_sweep_of_eight_phases(tmp_path):
    phases = range(0, 360, 45)
    shifts = [(0, 0, 0, 0, 0, 0, 0, 0), (0, 0, 0, -2, 0, 0, 1, 0)]
    write_codes(tmp_path, sweep_lines([2, -3], shifts, phases))
    result = run_sweep(tmp_path)
    assert sweep_figures(result) == {"code_shift_sweep_lsb": "2"}
    assert result.stdout.splitlines()[1].split()[3:] == [str(phase) for phase in phases]


@pytest.mark.parametrize("shifts", [[(2, 0), (0, -3)], [(0, -3), (2, 0)]])
def test_sweep_worst_either_order(tmp_path, shifts):
    write_codes(tmp_path, sweep_lines([2, -3], shifts))
    assert sweep_figures(run_sweep(tmp_path, "--phases", "2")) == {"code_shift_sweep_lsb": "3"}


def test_sweep_missing_phase_fails(tmp_path):
    fails(run_sweep(write_codes(tmp_path, sweep_lines([2, -3], [(0, 0), (0, 0)])[:-1]), "--phases", "2"))


def test_sweep_missing_quiet_fails(tmp_path):
    lines = [text for text in sweep_lines([2, -3], [(0, 0), (0, 0)]) if " quiet " not in text]
    fails(run_sweep(write_codes(tmp_path, lines), "--phases", "2"))


def test_sweep_phase_outside_the_sweep_fails(tmp_path):
    lines = sweep_lines([2, -3], [(0, 0), (0, 0)]) + [line(0, "ripple20_90", 2)]
    fails(run_sweep(write_codes(tmp_path, lines), "--phases", "2"))


@pytest.mark.parametrize("phases", ["7", "0", "eight"])
def test_sweep_garbled_phase_count_fails(tmp_path, phases):
    fails(run_sweep(write_codes(tmp_path, sweep_lines([2, -3], [(0, 0), (0, 0)])), "--phases", phases))
