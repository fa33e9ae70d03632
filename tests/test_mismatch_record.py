import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "mismatch_record.py"
PATTERNS = ROOT / "tests" / "cases" / "mismatch_patterns.txt"
VDD = 1.8


def line(index, code):
    bits = [(code & 63) >> position & 1 for position in range(5, -1, -1)]
    return f"conversion {index} quiet " + " ".join(f"{bit * VDD:g}" for bit in bits) + f" {VDD:g}\n"


def write_samples(folder, codes_by_seed):
    for seed, codes in codes_by_seed.items():
        place = folder / f"tt_sample_{seed}"
        place.mkdir(parents=True)
        (place / "codes.txt").write_text("".join(line(index, code) for index, code in enumerate(codes)))


def run(folder, samples, out):
    return subprocess.run([sys.executable, str(SCRIPT), "--patterns", str(PATTERNS), "--runs", str(folder),
                           "--samples", str(samples), "--command", "make mismatch", "--out", str(out)],
                          capture_output=True, text=True)


def test_errors_by_seed(tmp_path):
    # ideal codes of the four patterns: 14, 1, 0, -32
    write_samples(tmp_path / "runs", {1: [14, 1, 0, -32], 2: [15, 1, -1, -32]})
    out = tmp_path / "page.rst"
    result = run(tmp_path / "runs", 2, out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "   * - 56\n     - 14\n     - +0\n     - +1\n" in text
    assert "   * - 0\n     - 0\n     - +0\n     - -1\n" in text
    assert "largest error over every seed and pattern is 1 LSB" in text


def test_a_missing_seed_fails(tmp_path):
    write_samples(tmp_path / "runs", {1: [14, 1, 0, -32], 3: [14, 1, 0, -32]})
    result = run(tmp_path / "runs", 3, tmp_path / "page.rst")
    assert result.returncode != 0
    assert "samples [2]" in result.stderr
    assert not (tmp_path / "page.rst").exists()


def test_a_garbled_code_file_fails(tmp_path):
    write_samples(tmp_path / "runs", {1: [14, 1, 0, -32]})
    (tmp_path / "runs" / "tt_sample_1" / "codes.txt").write_text("conversion 0 quiet 1.8 0.9 0 0 0 0 1.8\n")
    assert run(tmp_path / "runs", 1, tmp_path / "page.rst").returncode != 0
