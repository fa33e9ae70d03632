#!/usr/bin/env python3
"""Judge converter codes against the ideal quantized signed MAC.

Patterns file: `#` starts a comment. `weights NAME w0 ... w15` gives 16 integers
from -8 to 7, row 0 first. `vector NAME BITS` gives 16 activation bits, row 0
first, and uses the latest weights line of NAME above it. The vector lines are
the conversions, numbered from 0 in file order.

codes.txt, written by the deck: `conversion K TAG v5 v4 v3 v2 v1 v0 vdd` with K a
conversion number, v5..v0 the voltages of CODE5..CODE0 after DONE and vdd the
supply at that instant. A bit is 1 above 0.7 vdd and 0 below 0.3 vdd. CODE5 is
the sign of a 6-bit two's complement code. TAG is quiet, ripple20 or ripple50
for `ripple`, quiet or ripple20_P with P the ripple phase in degrees for
`sweep`, and any word for `codes`.

The ideal code is floor(MAC / 4), MAC being the sum of a_i W_i over the rows.
"""

import argparse
import os
import re
import sys
from collections import namedtuple

ROWS = 16
RIPPLE_TAGS = ("quiet", "ripple20", "ripple50")
WORD = re.compile(r"^[A-Za-z_][A-Za-z0-9_.-]*$")


class Conversion(namedtuple("Conversion", "index weight_set weights activations mac code")):
    def column_counts(self):
        """c0..c3, the rows with activation 1 and weight bit j set."""
        return [sum(a * weight_bits(w)[j] for a, w in zip(self.activations, self.weights)) for j in range(4)]


class InputError(Exception):
    pass


def weight_bits(weight):
    """Bits w0..w3 of a weight, W = -8 w3 + 4 w2 + 2 w1 + w0."""
    return [weight >> bit & 1 for bit in range(4)]


def read_lines(path):
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error})") from None


def parse_int(text, where):
    if not re.fullmatch(r"[+-]?\d+", text):
        raise InputError(f"{where}: {text!r} is not an integer")
    return int(text)


def parse_float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise InputError(f"{where}: {text!r} is not a finite number")
    return value


def read_patterns(path):
    """Return the conversions in file order."""
    weights = {}
    conversions = []
    for number, line in enumerate(read_lines(path), 1):
        where = f"{path}:{number}"
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        kind = fields[0]
        if kind == "weights":
            if len(fields) != 2 + ROWS:
                raise InputError(f"{where}: weights takes a name and {ROWS} integers")
            name = fields[1]
            values = [parse_int(text, where) for text in fields[2:]]
            for value in values:
                if not -8 <= value <= 7:
                    raise InputError(f"{where}: weight {value} is outside -8..7")
            weights[name] = values
        elif kind == "vector":
            if len(fields) != 3:
                raise InputError(f"{where}: vector takes a name and {ROWS} bits")
            name, bits = fields[1], fields[2]
            if not re.fullmatch(f"[01]{{{ROWS}}}", bits):
                raise InputError(f"{where}: {bits!r} is not {ROWS} bits of 0 and 1")
            if name not in weights:
                raise InputError(f"{where}: no weights line named {name} above this vector")
            activations = [int(bit) for bit in bits]
            mac = sum(bit * weight for bit, weight in zip(activations, weights[name]))
            conversions.append(Conversion(len(conversions), name, weights[name], activations, mac, mac // 4))
        else:
            raise InputError(f"{where}: unknown line {kind!r}")
    if not conversions:
        raise InputError(f"{path}: no vector lines")
    return conversions


def read_bit(voltage, vdd, where, name):
    if voltage > 0.7 * vdd:
        return 1
    if voltage < 0.3 * vdd:
        return 0
    raise InputError(f"{where}: {name} at {voltage:g} V is between logic levels (vdd {vdd:g} V)")


def read_codes(path, conversions, tags=None):
    """Return {(K, TAG): code} from a codes.txt."""
    found = {}
    for number, line in enumerate(read_lines(path), 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields:
            continue
        if fields[0] != "conversion" or len(fields) != 10:
            raise InputError(f"{where}: expected 'conversion K TAG v5 v4 v3 v2 v1 v0 vdd'")
        index = parse_int(fields[1], where)
        if not 0 <= index < conversions:
            raise InputError(f"{where}: conversion {index} is not in the patterns (0..{conversions - 1})")
        tag = fields[2]
        if not WORD.match(tag) or (tags is not None and tag not in tags):
            raise InputError(f"{where}: unknown tag {tag!r}")
        if (index, tag) in found:
            raise InputError(f"{where}: conversion {index} {tag} appears twice")
        volts = [parse_float(text, where) for text in fields[3:]]
        vdd = volts[6]
        if vdd <= 0:
            raise InputError(f"{where}: vdd {vdd:g} V is not positive")
        code = 0
        for position, voltage in enumerate(volts[:6]):
            code = 2 * code + read_bit(voltage, vdd, where, f"CODE{5 - position}")
        if code >= 32:
            code -= 64
        found[(index, tag)] = code
    for index in range(conversions):
        for tag in tags or ():
            if (index, tag) not in found:
                raise InputError(f"{path}: conversion {index} has no {tag} line")
        if tags is None and not any(key[0] == index for key in found):
            raise InputError(f"{path}: conversion {index} has no line")
    return found


def sweep_phases(count):
    """The phases in whole degrees of a sweep of count evenly spaced steps."""
    if count < 1 or 360 % count:
        raise InputError(f"{count} phases do not divide 360 degrees into whole degrees")
    return [360 * step // count for step in range(count)]


def sweep_tags(count):
    return ["quiet", *(f"ripple20_{phase}" for phase in sweep_phases(count))]


def code_error(conversions, found):
    return max(abs(code - conversions[index].code) for (index, _tag), code in found.items())


def code_shifts(conversions, found):
    shift20 = max(abs(found[(k, "ripple20")] - found[(k, "quiet")]) for k in range(conversions))
    shift50 = max(abs(found[(k, "ripple50")] - found[(k, "quiet")]) for k in range(conversions))
    return shift20, shift50


def sweep_shifts(conversions, found, count):
    """{K: [code shift at each phase]} against conversion K's quiet code."""
    return {k: [found[(k, f"ripple20_{phase}")] - found[(k, "quiet")] for phase in sweep_phases(count)]
            for k in range(conversions)}


def sweep_table(conversions, found, shifts, count):
    lines = ["code shift against the quiet code in LSB, by phase of the 20 mV ripple in degrees",
             "conversion   MAC quiet" + "".join(f"{phase:>5}" for phase in sweep_phases(count))]
    for conv in conversions:
        lines.append(f"{conv.index:>10} {conv.mac:>5} {found[(conv.index, 'quiet')]:>5}"
                     + "".join(f"{shift:>+5d}" for shift in shifts[conv.index]))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=("codes", "ripple", "sweep"))
    parser.add_argument("--patterns", required=True)
    parser.add_argument("--phases", type=int, default=8, help="phases of the 20 mV ripple, for sweep")
    parser.add_argument("--run", help="folder holding codes.txt (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    run = args.run or os.environ.get("SIGNOFF_DIR")
    if not run:
        print("conversions: no --run and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        conversions = read_patterns(args.patterns)
        codes_path = os.path.join(run, "codes.txt")
        if args.mode == "codes":
            found = read_codes(codes_path, len(conversions))
            print(f"code_error_lsb = {code_error(conversions, found)}")
        elif args.mode == "ripple":
            found = read_codes(codes_path, len(conversions), RIPPLE_TAGS)
            shift20, shift50 = code_shifts(len(conversions), found)
            print(f"code_shift_lsb = {shift20}")
            print(f"code_shift_50mv_lsb = {shift50}")
        else:
            found = read_codes(codes_path, len(conversions), sweep_tags(args.phases))
            shifts = sweep_shifts(len(conversions), found, args.phases)
            print("\n".join(sweep_table(conversions, found, shifts, args.phases)))
            print(f"code_shift_sweep_lsb = {max(abs(shift) for row in shifts.values() for shift in row)}")
    except InputError as error:
        print(f"conversions: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
