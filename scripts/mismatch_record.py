#!/usr/bin/env python3
"""Write the code errors of the whole-conversion mismatch run as a table.

Reads codes.txt from every tt_sample_N folder of a signoff sim run of the
mismatch bench and writes an RST page with one row a pattern and one column a
seed. A missing or unreadable sample fails: a seed that did not run is never
left out of the table.
"""

import argparse
import datetime
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from conversions import InputError, read_codes, read_patterns  # noqa: E402


def samples(folder, count):
    found = {int(match[1]): path for path in folder.glob("*_sample_*")
             if (match := re.fullmatch(r"\w+_sample_(\d+)", path.name))}
    missing = [seed for seed in range(1, count + 1) if seed not in found]
    if missing:
        raise InputError(f"{folder}: no run for samples {missing}")
    return [found[seed] for seed in range(1, count + 1)]


def table(conversions, errors, command):
    lines = ["Whole-conversion mismatch", "=========================", "",
             "Every device instance of the macro draws its own mismatch (the kit's",
             "mismatch models, one fixed seed a sample) and the whole circuit converts",
             "the four patterns below at tt. Each entry is the code read less the ideal",
             "code, in LSB. The comparator and shift_add are their extracted layouts;",
             "in shift_add the fingers of each switch and the units of each capacitor",
             "are merged into one instance, which draws one mismatch for the whole",
             "part, as the schematic's instances with m do. Everything else is the",
             "schematic with estimated wire loads.", "",
             f"Run: ``{command}`` on {datetime.date.today().isoformat()}.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - MAC", "     - ideal code"]
    lines += [f"     - seed {seed}" for seed in range(1, len(errors) + 1)]
    for conv in conversions:
        lines += [f"   * - {conv.mac}", f"     - {conv.code}"]
        lines += [f"     - {sample[conv.index]:+d}" for sample in errors]
    worst = max(abs(value) for sample in errors for value in sample.values())
    lines += ["", f"The largest error over every seed and pattern is {worst} LSB.", "",
              "This page is written by scripts/mismatch_record.py from the run above."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--patterns", required=True)
    parser.add_argument("--runs", required=True, help="the bench's folder with one tt_sample_N folder a seed")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True, help="the command that made the runs, for the page")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        conversions = read_patterns(args.patterns)
        errors = []
        for folder in samples(pathlib.Path(args.runs), args.samples):
            codes = read_codes(folder / "codes.txt", len(conversions))
            errors.append({index: code - conversions[index].code for (index, _tag), code in codes.items()})
    except InputError as error:
        print(f"mismatch_record: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(table(conversions, errors, args.command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
