#!/usr/bin/env python3
"""Phase-line coupling in the extracted core."""
import argparse
import re
import sys

PHASE_PAIRS = [("P1", "P1B"), ("P1E", "P1EB"), ("P2", "P2B")]
TARGETS = ["N", "SENSE", "OUT"]
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$")


class NetlistError(Exception):
    pass


def spice_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_couplings(path):
    """Sum of the capacitors between each pair of nets, in F, keyed by a sorted pair."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from None
    lines = []
    for number, line in enumerate(raw, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    couplings = {}
    subckt = ends = False
    for number, text in lines:
        fields = text.split()
        head = fields[0].lower()
        if head == ".subckt":
            subckt = True
        elif head == ".ends":
            ends = True
        elif head.startswith("."):
            continue
        elif head[0] == "c":
            if len(fields) < 4:
                raise NetlistError(f"{path}:{number}: capacitor with fewer than 4 fields: {text}")
            try:
                value = spice_value(fields[3])
            except ValueError:
                raise NetlistError(f"{path}:{number}: unreadable capacitance {fields[3]!r}") from None
            key = tuple(sorted((fields[1].upper(), fields[2].upper())))
            couplings[key] = couplings.get(key, 0.0) + value
        elif head[0] in "xmrdlvi":
            if len(fields) < 3:
                raise NetlistError(f"{path}:{number}: element with too few fields: {text}")
        else:
            raise NetlistError(f"{path}:{number}: unknown line: {text}")
    if not subckt or not ends:
        raise NetlistError(f"{path}: no complete .subckt")
    if not couplings:
        raise NetlistError(f"{path}: no capacitor at all, so not an extraction with parasitics")
    return couplings


def coupling(couplings, a, b):
    return couplings.get(tuple(sorted((a, b))), 0.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/core.spice")
    parser.add_argument("--limit-ff", type=float, default=0.3,
                        help="largest coupling from a phase net to N, SENSE or OUT, in fF")
    args = parser.parse_args(argv)
    try:
        couplings = read_couplings(args.netlist)
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    nets = {net for pair in couplings for net in pair}
    missing = [net for pair in PHASE_PAIRS for net in pair if net not in nets]
    missing += [net for net in TARGETS if net not in nets]
    if missing:
        print(f"coupling: {args.netlist}: no net {', '.join(missing)}", file=sys.stderr)
        return 1
    print(f"coupling in fF, {args.netlist}")
    print(f"{'phase':<6}" + "".join(f"{t:>9}" for t in TARGETS))
    for pair in PHASE_PAIRS:
        for phase in pair:
            print(f"{phase:<6}" + "".join(f"{coupling(couplings, phase, t) * 1e15:9.3f}" for t in TARGETS))
    print("unpaired, phase minus bar, in fF")
    worst = 0.0
    for phase, bar in PHASE_PAIRS:
        row = []
        for target in TARGETS:
            diff = (coupling(couplings, phase, target) - coupling(couplings, bar, target)) * 1e15
            worst = max(worst, abs(diff))
            row.append(diff)
        print(f"{phase + '-' + bar:<10}" + "".join(f"{d:9.3f}" for d in row))
    largest = max(coupling(couplings, phase, target) for pair in PHASE_PAIRS
                  for phase in pair for target in TARGETS) * 1e15
    print(f"largest_ff = {largest:.4f}")
    print(f"unpaired_ff = {worst:.4f}")
    over = [f"{phase} to {target} {coupling(couplings, phase, target) * 1e15:.3f} fF"
            for pair in PHASE_PAIRS for phase in pair for target in TARGETS
            if coupling(couplings, phase, target) * 1e15 > args.limit_ff]
    if over:
        print(f"coupling: over {args.limit_ff:g} fF: {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
