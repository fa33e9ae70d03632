#!/usr/bin/env python3
"""Run one deck as several ngspice processes, one for each line of a runs file.

sar_ctrl's d_cosim view can run only one transient in an ngspice process, so
a bench that needs several transients (two weight sets, three ripple levels)
runs each in a process of its own. They run one at a time unless --jobs says
otherwise, because each process of the whole circuit holds about 1.9 GB and
signoff already runs several benches at once. Started by signoff as a command
bench, it
reads the corner's models from $SIGNOFF_HEADER and the cells from
$SIGNOFF_NETLIST, works in $SIGNOFF_DIR, gathers every run's codes.txt and
figures.txt there, prints the figures, and exits non-zero when any run fails.
"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"""^\.include\s+['"]?([^'"\s]+)['"]?\s*$""", re.IGNORECASE)
SIM_ARGS = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")')
FIGURE = re.compile(r"^\w+ = [-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
ERROR = re.compile(r"^(Error|ERROR)\b|error:|Simulation interrupted|can not be reused|measure .* failed", re.IGNORECASE)


class RunError(Exception):
    pass


def read_runs(path):
    """Lines `NAME param=value ...`, one ngspice process each."""
    runs = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        settings = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        if len(settings) != len(fields) - 1 or not re.fullmatch(r"\w+", fields[0]):
            raise RunError(f"{path}:{number}: expected NAME param=value ...")
        runs.append((fields[0], settings))
    if not runs:
        raise RunError(f"{path}: no runs")
    return runs


def expand(path, folder, seen=()):
    """The deck's lines with the project's own includes read in and $ROOT resolved."""
    text = path.read_text().replace("$ROOT", str(ROOT))
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if match and not match[1].endswith(".control.spice"):
            name = pathlib.Path(os.path.expandvars(match[1]))
            name = name if name.is_absolute() else path.parent / name
            if ROOT in name.resolve().parents and name.resolve() not in seen:
                if not name.exists():
                    raise RunError(f"{path}: {line.strip()}: no such file")
                yield from expand(name.resolve(), folder, (*seen, path))
                continue
        yield SIM_ARGS.sub(lambda found: found[1] + link(found[2], folder) + found[3], line)


def link(target, folder):
    """ngspice lowers the case of a path in sim_args, so the file is linked into the run folder."""
    place = folder / pathlib.Path(target).name.lower()
    if not place.exists():
        place.symlink_to(target)
    return f"./{place.name}"


def write_deck(deck, control, settings, folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    lines = list(expand(deck, folder))
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        match = INCLUDE.match(line.strip())
        body.append(f'.include "{control}"' if match and match[1].endswith(".control.spice") else line)
    cards = [lines[0], f'.include "{header}"', f'.include "{netlist}"', *body]
    cards += [f".param {name}={value}" for name, value in settings.items()]
    (folder / "run.sp").write_text("\n".join(cards) + "\n.end\n")


def run(folder, minutes):
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=minutes * 60, check=False)
    text = (folder / "run.log").read_text(errors="replace")
    problems = [line for line in text.splitlines() if ERROR.search(line)]
    if done.returncode or problems:
        raise RunError(f"{folder.name}: ngspice exit {done.returncode}: {'; '.join(problems[:3]) or 'see run.log'}")
    return folder


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--deck", required=True, help="deck whose .control block includes a *.control.spice file")
    parser.add_argument("--runs", required=True, help="runs file; run NAME uses CASES.NAME.control.spice beside it")
    parser.add_argument("--minutes", type=float, default=60, help="limit of one run")
    parser.add_argument("--jobs", type=int, default=1, help="runs at once")
    args = parser.parse_args()

    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"spice_runs: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2

    try:
        runs = read_runs(args.runs)
        stem = str(args.runs).removesuffix(".runs")
        jobs = []
        for name, settings in runs:
            control = ROOT / f"{stem}.{name}.control.spice"
            if not control.exists():
                raise RunError(f"{control}: no such file")
            write_deck(ROOT / args.deck, control, settings, folder / name, header, netlist)
            jobs.append(folder / name)
        with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
            finished = list(pool.map(lambda place: run(place, args.minutes), jobs))
    except (RunError, OSError, subprocess.TimeoutExpired) as error:
        print(f"spice_runs: {error}", file=sys.stderr)
        return 1

    codes, figures = [], []
    for place in finished:
        for name, store in (("codes.txt", codes), ("figures.txt", figures)):
            path = place / name
            if path.exists():
                store += path.read_text().splitlines()
    bad = [line for line in figures if not FIGURE.match(line.strip())]
    if bad:
        print(f"spice_runs: unreadable figure line {bad[0]!r}", file=sys.stderr)
        return 1
    (folder / "codes.txt").write_text("".join(line + "\n" for line in codes))
    print("\n".join(line.strip() for line in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
