#!/usr/bin/env python3
"""Extracted wiring of Cref and Cf."""
import re
import sys

UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VALUE = re.compile(r"^([0-9.]+(?:e[+-]?[0-9]+)?)([fpnua]?)$", re.I)
PAIRS = {"cref_wiring": ("sense", "refd"), "cf_wiring": ("sense", "p")}


def read_wiring(text):
    """Sum the capacitors between SENSE and REFD and between SENSE and P."""
    if not re.search(r"^\.subckt\s+core\s", text, re.I | re.M):
        raise ValueError("no .subckt core in the extracted netlist")
    totals = {name: 0.0 for name in PAIRS}
    counts = {name: 0 for name in PAIRS}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise ValueError(f"line {number}: capacitor without a value: {line}")
        match = VALUE.match(words[3])
        if not match:
            raise ValueError(f"line {number}: unreadable value {words[3]}")
        value = float(match.group(1)) * UNITS[match.group(2).lower()]
        nets = {words[1].lower(), words[2].lower()}
        for name, pair in PAIRS.items():
            if nets == set(pair):
                totals[name] += value
                counts[name] += 1
    for name, count in counts.items():
        if count == 0:
            raise ValueError(f"no capacitor between {' and '.join(PAIRS[name]).upper()}")
    return totals


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: as_built.py EXTRACTED.spice OUT.spice")
    source, target = sys.argv[1:]
    print(f"as_built: reading {source}")
    try:
        with open(source) as netlist:
            totals = read_wiring(netlist.read())
    except (OSError, ValueError) as error:
        sys.exit(f"as_built: {error}")
    with open(target, "w") as out:
        out.write("* Extracted wiring of Cref and Cf, written by layout/as_built.py\n")
        for name, value in totals.items():
            out.write(f".param {name} = {value * 1e15:.4f}f\n")
            print(f"as_built: {name} = {value * 1e15:.2f} fF")


if __name__ == "__main__":
    main()
