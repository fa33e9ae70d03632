#!/usr/bin/env python3
"""Write the code shifts of the eight-phase ripple sweep as an RST page."""

import argparse
import datetime
import pathlib
import sys
import textwrap

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from conversions import InputError, read_codes, read_patterns, sweep_phases, sweep_shifts, sweep_tags  # noqa: E402
from stimulus import PERIOD, RIPPLE_LEAD, SLOT_CYCLES, Plan  # noqa: E402

RIPPLE_HZ = 25e6
LIMIT = 1


def start_phases(patterns, count):
    """{weight set: degrees the ripple has reached at START, at a listed phase of 0}."""
    plan = Plan(patterns, argparse.Namespace(ripple=True, levels=["quiet", "ripple20"], phases=count, write=False))
    offsets = {}
    for time, conv, tag, _pp, _phase in plan.slots:
        if tag != "quiet":
            offsets.setdefault(conv.weight_set, set()).add(round(time * RIPPLE_HZ * 360) % 360)
    return {name: found.pop() for name, found in offsets.items() if len(found) == 1}


def words(items):
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def paragraph(text):
    """Wrapped lines and a blank one; a no-break space holds a number to its unit."""
    return [line.replace("\u00a0", " ") for line in textwrap.wrap(text, 78)] + [""]


def corner_table(conversions, found, shifts, count):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - set", "     - MAC", "     - ideal code", "     - quiet code"]
    lines += [f"     - {phase} deg" for phase in sweep_phases(count)]
    for conv in conversions:
        lines += [f"   * - {conv.weight_set}", f"     - {conv.mac}", f"     - {conv.code}",
                  f"     - {found[(conv.index, 'quiet')]}"]
        lines += [f"     - {shift:+d}" for shift in shifts[conv.index]]
    return lines + [""]


def verdict(conversions, results, failures, count):
    judged = {corner: shifts for corner, (_found, shifts) in results.items() if corner not in failures}
    over = [f"MAC = {conv.mac} at {phase} degrees moved by {shift:+d} LSB at {corner}."
            for corner, shifts in judged.items() for conv in conversions
            for phase, shift in zip(sweep_phases(count), shifts[conv.index]) if abs(shift) > LIMIT]
    lines = []
    if not judged:
        lines += paragraph("No corner gave codes, so no shift was judged.")
    elif over:
        lines += [f"These shifts exceeded {LIMIT} LSB:", ""] + [f"- {text}" for text in over] + [""]
    else:
        worst = max(abs(shift) for shifts in judged.values() for row in shifts.values() for shift in row)
        lines += paragraph(f"No shift exceeded {LIMIT} LSB at {words(judged)}. The largest was {worst} LSB.")

    # A MAC that is a multiple of 4 leaves a zero residue before b0, so either code is right.
    moved = {conv.mac for shifts in judged.values() for conv in conversions if any(shifts[conv.index])}
    if moved and all(mac % 4 == 0 for mac in moved):
        lines += paragraph(
            f"Every pattern whose code moved (MAC = {words(map(str, sorted(moved)))}) has a MAC that is a multiple of 4, "
            "so its residue sits on the last decision's threshold and either neighbouring code is within the "
            "specification.")
    if failures:
        runs = "run" if len(failures) == 1 else "runs"
        lines += paragraph(f"The {runs} at {words(failures)} gave no codes and could not be judged.")
    return lines


def page(conversions, results, failures, args, ended):
    offsets = start_phases(conversions, args.phases)
    corners = args.corners.split(",")
    phases = sweep_phases(args.phases)
    title = "Ripple phase sweep"
    lines = [title, "=" * len(title), ""]
    lines += paragraph(
        "Each of the ripple bench's patterns converts once on a quiet supply and then once at each of "
        f"{args.phases} phases ({words(map(str, phases))} degrees) of 20\u00a0mV peak to peak of 25\u00a0MHz ripple "
        "on VDD, behind the package's resistance and inductance, in one transient a corner. The first weight "
        "set is loaded by initial conditions and the second is written through the write path. The ripple's "
        f"amplitude and phase step {RIPPLE_LEAD * 1e9:g}\u00a0ns ahead of each START, after the previous code has "
        "been sampled. Each entry below is the rippled code less the quiet code of the same pattern, in LSB, "
        f"and the supply_ripple row allows {LIMIT}\u00a0LSB.")
    if offsets:
        where = " and ".join(f"plus {offset} degrees in weight set {name}" for name, offset in offsets.items())
        lines += paragraph(
            f"The phase is that of the ripple source. A conversion slot lasts {SLOT_CYCLES * PERIOD * RIPPLE_HZ:g} "
            "ripple periods, so every conversion of a weight set meets a given phase at the same point of its "
            f"own cycle. At the START edge the ripple source stands at the listed phase {where}.")
    lines += paragraph("The comparator and shift_add are simulated from their extracted layouts, every other "
                       "block from its schematic.")
    lines += [f"Run: ``{args.command}`` from {args.started} to {ended}, at {words(corners)}.", ""]
    for corner in corners:
        lines += [corner, "-" * len(corner), ""]
        if corner in failures:
            lines += paragraph(f"The run gave no codes ({failures[corner]}).")
        else:
            found, shifts = results[corner]
            lines += corner_table(conversions, found, shifts, args.phases)
    lines += ["Verdict", "-------", ""] + verdict(conversions, results, failures, args.phases)
    lines += ["This page is written by scripts/ripple_sweep_record.py from the run above."]
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--patterns", required=True)
    parser.add_argument("--runs", required=True, help="the bench's folder, with one folder a corner")
    parser.add_argument("--corners", required=True, help="comma-separated, as given to signoff sim")
    parser.add_argument("--phases", type=int, default=8)
    parser.add_argument("--started", required=True, help="date and time the run started")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the page")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        conversions = read_patterns(args.patterns)
        tags = sweep_tags(args.phases)
    except InputError as error:
        print(f"ripple_sweep_record: {error}", file=sys.stderr)
        return 1

    # A corner that failed is named on the page rather than left out.
    results, failures = {}, {}
    for corner in args.corners.split(","):
        try:
            found = read_codes(pathlib.Path(args.runs) / corner / "codes.txt", len(conversions), tags)
            results[corner] = (found, sweep_shifts(len(conversions), found, args.phases))
        except InputError as error:
            failures[corner] = str(error)
            results[corner] = (None, None)

    # The run ended when its last corner wrote its log, which keeps the page the
    # same when it is written again from the same run.
    logs = [path.stat().st_mtime for path in pathlib.Path(args.runs).glob("*/run.log")]
    ended = datetime.datetime.fromtimestamp(max(logs, default=datetime.datetime.now().timestamp()))
    ended = ended.strftime("%Y-%m-%d %H:%M")
    pathlib.Path(args.out).write_text(page(conversions, results, failures, args, ended))
    for corner, reason in failures.items():
        print(f"ripple_sweep_record: {corner}: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
