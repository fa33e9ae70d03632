#!/usr/bin/env python3
"""Merge parallel devices of a flat extracted netlist into one instance each.

Magic writes every finger of a switch as a device of its own, so the drawn
shift_add comes out with about 1,650 transistors where its schematic has 233.
Each kit transistor costs ngspice about 0.8 MB when the netlist is read, so
the whole-circuit benches would not fit in memory with the fingers apart.

Fingers in parallel (same kit device, same nets on gate and bulk, the same
pair of nets on drain and source in either order, the same w and l) see the
same terminal voltages, so N of them are one instance with m = N. A
junction's charge is linear in its area and its perimeter at a given voltage,
so the sum over the fingers is kept exactly when the merged instance takes
the group's mean area and the perimeter that gives the group's summed
effective perimeter: the kit's transistors take PS less W (per finger) as the
sidewall and none below zero, and an extraction may put a net's whole area
and perimeter on one finger and zero on the others (Magic's netlist without
ext2spice -d does so on some nets), so the mean alone would take W off N times where the fingers
had it taken off once. A finger turned round
(drain and source exchanged) has its areas exchanged with it. Where drain and
source are one net, both sides take half the group's whole area and
effective perimeter.

MIM units in parallel (same nets on both plates, same w and l) become one
instance with mult = N and m = N, as the schematic writes them: the kit draws
the mismatch of such an instance as one capacitor of N units.

Magic writes the wiring capacitors in an order that changes from one
extraction of the same layout to the next, and the order of a netlist's
elements moves the simulator's rounding, so the capacitors are written after
the devices, each with its two nets in sorted order and all of them sorted
by their nets: the same layout always gives the same netlist. Every other
line is copied as it stands. A device line that cannot be read stops the
script with an error, so a garbled netlist never passes through.

With --names REF, IN is Magic's netlist of the same extraction written with
distributed junction areas (ext2spice -d), which has Magic's own names for
the inner nets and no .subckt line. Its nets are renamed after REF, the
netlist that `signoff extract` writes (the schematic's names and port order),
by lining up the devices of the two that have the same instance name; a
device whose kit model, w or l differs, or a net that would take two names,
stops the script.

usage: merge_parallel.py IN OUT [--names REF]
"""

import sys

MOS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
MIM = "sky130_fd_pr__cap_mim_m3_1"
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def _params(tokens, line):
    out = {}
    for tok in tokens:
        if "=" not in tok:
            raise NetlistError(f"not a parameter: {tok!r} in {line!r}")
        key, value = tok.split("=", 1)
        out[key.lower()] = value
    return out


def _num(value, line):
    try:
        return float(value)
    except ValueError:
        raise NetlistError(f"not a number: {value!r} in {line!r}") from None


def _fmt(x):
    return f"{x:.6g}"


def merge(lines):
    """Return the merged netlist as a list of lines (without newlines)."""
    out = []          # lines, or group keys in order of first appearance
    groups = {}       # key -> dict(nets, model, rest, count, and for a MOS sums, edge)
    joined = _join(lines)
    caps = []
    for line in joined:
        tokens = line.split()
        if tokens and tokens[0][:1] in ("C", "c"):
            if len(tokens) != 4:
                raise NetlistError(f"a capacitor needs two nets and a value: {line!r}")
            a, b = sorted(tokens[1:3])
            caps.append((a, b, tokens[3]))
            continue
        if not tokens or not tokens[0][:1] in ("X", "x"):
            out.append(line)
            continue
        nets, model, params = _device(tokens, line)
        if model.startswith(MOS):
            if len(nets) != 4:
                raise NetlistError(f"a transistor needs four nets: {line!r}")
            d, g, s, b = nets
            for key in AREAS + ("w", "l"):
                if key not in params:
                    raise NetlistError(f"no {key} on {line!r}")
            area = {k: _num(params[k], line) for k in AREAS}
            if s < d:  # one orientation for every finger of a group
                d, s = s, d
                area = {"ad": area["as"], "as": area["ad"], "pd": area["ps"], "ps": area["pd"]}
            mult = _num(params.get("m", "1"), line)
            rest = tuple(sorted((k, v) for k, v in params.items() if k not in AREAS + ("m",)))
            key = ("mos", model, d, g, s, b, rest)
            grp = groups.get(key)
            if grp is None:
                grp = groups[key] = {"nets": (d, g, s, b), "model": model, "rest": rest,
                                     "count": 0.0, "sums": dict.fromkeys(AREAS, 0.0)}
                out.append(key)
            grp["count"] += mult
            edge = _num(params["w"], line) * _num(params.get("nf", "1"), line)
            for k in ("ad", "as"):
                grp["sums"][k] += area[k] * mult
            for k in ("pd", "ps"):  # the sidewall that the model sees
                grp["sums"][k] += max(area[k] - edge, 0.0) * mult
            grp["edge"] = edge
        elif model == MIM:
            if len(nets) != 2:
                raise NetlistError(f"a MIM capacitor needs two nets: {line!r}")
            for key in ("w", "l"):
                if key not in params:
                    raise NetlistError(f"no {key} on {line!r}")
            units = _num(params.get("m", "1"), line)
            rest = tuple(sorted((k, v) for k, v in params.items() if k not in ("m", "mult")))
            key = ("mim", nets[0], nets[1], rest)
            grp = groups.get(key)
            if grp is None:
                grp = groups[key] = {"nets": tuple(nets), "model": model, "rest": rest, "count": 0.0}
                out.append(key)
            grp["count"] += units
        else:
            raise NetlistError(f"a kit device this script does not merge: {line!r}")
    ends = None
    if out and isinstance(out[-1], str) and out[-1].lower().startswith(".ends"):
        ends = out.pop()
    caps.sort()
    out += [f"C{i} {a} {b} {value}" for i, (a, b, value) in enumerate(caps)]
    if ends is not None:
        out.append(ends)
    result = []
    index = 0
    for item in out:
        if isinstance(item, str):
            result.append(item)
            continue
        grp = groups[item]
        n = grp["count"]
        rest = " ".join(f"{k}={v}" for k, v in grp["rest"])
        nets = " ".join(grp["nets"])
        if item[0] == "mos":
            sums = grp["sums"]
            edge = grp["edge"]
            if grp["nets"][0] == grp["nets"][2]:  # drain and source on one net
                a = (sums["ad"] + sums["as"]) / (2 * n)
                p = edge + (sums["pd"] + sums["ps"]) / (2 * n)
                area = {"ad": a, "as": a, "pd": p, "ps": p}
            else:
                area = {"ad": sums["ad"] / n, "as": sums["as"] / n,
                        "pd": edge + sums["pd"] / n, "ps": edge + sums["ps"] / n}
            shown = " ".join(f"{k}={_fmt(area[k])}" for k in AREAS)
            result.append(f"XM{index} {nets} {grp['model']} {rest} {shown} m={_fmt(n)}")
        else:
            result.append(f"XC{index} {nets} {grp['model']} {rest} mult={_fmt(n)} m={_fmt(n)}")
        index += 1
    return result


def _join(lines):
    """Lines with their '+' continuations joined on."""
    joined = []
    for raw in lines:
        line = raw.rstrip("\n")
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with nothing before it: {line!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _device(tokens, line):
    at = next((i for i, t in enumerate(tokens) if i > 0 and t.startswith("sky130_fd_pr__")
               and "=" not in t), None)
    if at is None:
        raise NetlistError(f"no kit device on {line!r}")
    return tokens[1:at], tokens[at], _params(tokens[at + 1:], line)


def rename(lines, ref_lines):
    """Give the nets of LINES the names that REF_LINES uses for them."""
    ref = {}
    header = None
    for line in _join(ref_lines):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            header = line
        elif tokens[0][0] in "Xx":
            ref[tokens[0]] = _device(tokens, line)
    if header is None:
        raise NetlistError("the reference netlist has no .subckt line")
    names, taken = {}, {}
    body = []
    seen = 0
    for line in _join(lines):
        tokens = line.split()
        if not tokens or tokens[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if tokens[0][0] in "Xx":
            nets, model, params = _device(tokens, line)
            if tokens[0] not in ref:
                raise NetlistError(f"{tokens[0]} is not in the reference netlist")
            rnets, rmodel, rparams = ref[tokens[0]]
            if (model, params.get("w"), params.get("l"), len(nets)) != \
                    (rmodel, rparams.get("w"), rparams.get("l"), len(rnets)):
                raise NetlistError(f"{tokens[0]} differs from the reference: {line!r}")
            for mine, theirs in zip(nets, rnets):
                if names.setdefault(mine, theirs) != theirs or taken.setdefault(theirs, mine) != mine:
                    raise NetlistError(f"net {mine} would be named {names[mine]} and {theirs}")
            seen += 1
        body.append(tokens)
    if seen != len(ref):
        raise NetlistError(f"{seen} devices against {len(ref)} in the reference")
    out = [header]
    for tokens in body:
        if tokens[0][0] in "Xx":
            nets, _, _ = _device(tokens, " ".join(tokens))
            tokens = [tokens[0]] + [names[n] for n in nets] + tokens[1 + len(nets):]
        elif tokens[0][0] in "Cc" and len(tokens) >= 4:
            for i in (1, 2):
                if tokens[i] in names:
                    tokens[i] = names[tokens[i]]
                elif tokens[i] in taken:
                    raise NetlistError(f"capacitor net {tokens[i]} clashes with a renamed net")
        out.append(" ".join(tokens))
    out.append(".ends " + header.split()[1])
    return out


def main(argv):
    args = argv[1:]
    ref = None
    if "--names" in args:
        at = args.index("--names")
        if at + 1 >= len(args):
            sys.stderr.write(__doc__.split("usage: ")[1])
            return 2
        ref = args[at + 1]
        del args[at:at + 2]
    if len(args) != 2:
        sys.stderr.write(__doc__.split("usage: ")[1])
        return 2
    argv = [argv[0]] + args
    with open(argv[1]) as fh:
        lines = fh.readlines()
    try:
        if ref is not None:
            with open(ref) as fh:
                lines = rename(lines, fh.readlines())
        if not any(l.lower().startswith(".subckt") for l in lines):
            sys.stderr.write(f"merge_parallel: no .subckt in {argv[1]}\n")
            return 1
        merged = merge(lines)
    except NetlistError as err:
        sys.stderr.write(f"merge_parallel: {err}\n")
        return 1
    before = sum(1 for l in lines if l[:1] and l[:1] in "Xx")
    after = sum(1 for l in merged if l[:1] and l[:1] in "Xx")
    with open(argv[2], "w") as fh:
        fh.write(f"* generated by scripts/merge_parallel.py from {argv[1]}: "
                 f"{before} kit devices merged into {after}; do not edit\n")
        fh.write("\n".join(merged) + "\n")
    print(f"merge_parallel: {before} kit devices into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
