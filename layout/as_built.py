#!/usr/bin/env python3
"""Extracted core without the MIM plate artifact of Cos and Cc."""
import re
import sys
from pathlib import Path

UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VALUE = re.compile(r"^([0-9.]+(?:e[+-]?[0-9]+)?)([fpnua]?)$", re.I)
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_1", re.I)
SIDE = re.compile(r"\b[wl]=([0-9.]+)", re.I)
PAIRS = {"cref_wiring": ("sense", "refd"), "cf_wiring": ("sense", "p")}


def capacitance(word, number):
    match = VALUE.match(word)
    if not match:
        raise ValueError(f"line {number}: unreadable value {word}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def mim_side(words, number):
    sides = {float(value) for value in SIDE.findall(" ".join(words))}
    if len(sides) != 1:
        raise ValueError(f"line {number}: a MIM unit that is not square")
    return sides.pop()


def read_unit(text):
    """Side and plate-to-plate capacitance of one MIM unit extracted alone."""
    side = None
    plates = None
    value = 0.0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx" and any(MIM.fullmatch(word) for word in words):
            side = mim_side(words, number)
            plates = {words[1].lower(), words[2].lower()}
        elif words[0][0] in "Cc":
            if len(words) < 4:
                raise ValueError(f"line {number}: capacitor without a value: {line}")
            if plates is not None and {words[1].lower(), words[2].lower()} == plates:
                value += capacitance(words[3], number)
    if side is None:
        raise ValueError("no MIM unit in the unit's netlist")
    if value <= 0:
        raise ValueError(f"no capacitance between the plates of the {side} um unit")
    return side, value


def correct(text, units):
    """Take each array's unit artifact out of the wiring between its plates.

    Magic counts the metal4 strap over the metal3 bottom plate as coupling,
    although the MIM top plate lies between them. The same count is found on
    one unit extracted alone, so that count times the units of each plate
    pair comes off the wiring between the pair, and what is left is wiring.
    Cref and Cf keep their whole extracted wiring, which the decks add to the
    die's Cref and to the gain's Cf: taking theirs out as well would leave
    the netlist under the half of Magic's capacitance that signoff requires.
    """
    if not re.search(r"^\.subckt\s+core\s", text, re.I | re.M):
        raise ValueError("no .subckt core in the extracted netlist")
    lines = text.splitlines()
    arrays = {}
    wiring = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Xx" and any(MIM.fullmatch(word) for word in words):
            pair = frozenset((words[1].lower(), words[2].lower()))
            side = mim_side(words, number)
            if side not in units:
                raise ValueError(f"line {number}: no unit extraction for a {side} um MIM")
            arrays.setdefault(pair, []).append(side)
        elif words[0][0] in "Cc":
            if len(words) < 4:
                raise ValueError(f"line {number}: capacitor without a value: {line}")
            pair = frozenset((words[1].lower(), words[2].lower()))
            wiring.setdefault(pair, []).append((number, capacitance(words[3], number)))

    removed = {}
    dropped = set()
    added = []
    kept = {frozenset(pair) for pair in PAIRS.values()}
    for pair, sides in sorted(arrays.items(), key=lambda item: sorted(item[0])):
        if len(pair) != 2:
            continue
        if pair in kept:
            extracted = sum(value for _, value in wiring.get(pair, []))
            removed[tuple(sorted(pair))] = (len(sides), 0.0, extracted)
            continue
        artifact = sum(units[side] for side in sides)
        extracted = sum(value for _, value in wiring.get(pair, []))
        left = extracted - artifact
        if left < -0.05 * artifact:
            names = " and ".join(sorted(pair))
            raise ValueError(f"{names}: {extracted * 1e15:.1f} fF extracted, less than the "
                             f"{artifact * 1e15:.1f} fF that {len(sides)} units account for")
        left = max(left, 0.0)
        dropped.update(number for number, _ in wiring.get(pair, []))
        if left > 0:
            first, second = sorted(pair)
            added.append(f"Cwire_{first}_{second} {first} {second} {left:.6e}")
        removed[tuple(sorted(pair))] = (len(sides), artifact, left)

    out = []
    for number, line in enumerate(lines, 1):
        if number in dropped:
            continue
        if re.match(r"^\.ends\b", line, re.I) and added:
            out += added
            added = []
        out.append(line)
    totals = {}
    for name, pair in PAIRS.items():
        key = tuple(sorted(pair))
        if key not in removed:
            raise ValueError(f"no MIM array between {' and '.join(pair).upper()}")
        totals[name] = removed[key][2]
    return "\n".join(out) + "\n", removed, totals


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: as_built.py EXTRACTED.spice UNITS_DIR OUT.spice WIRING.spice")
    source, unit_dir, target, params = sys.argv[1:]
    print(f"as_built: reading {source}")
    try:
        units = dict(read_unit(path.read_text()) for path in sorted(Path(unit_dir).glob("unit_*.spice")))
        if not units:
            raise ValueError(f"no unit netlists in {unit_dir}")
        for side, value in sorted(units.items()):
            print(f"as_built: a {side} um unit alone carries {value * 1e15:.2f} fF between its plates")
        text, removed, totals = correct(Path(source).read_text(), units)
    except (OSError, ValueError) as error:
        sys.exit(f"as_built: {error}")
    for (first, second), (count, artifact, left) in removed.items():
        print(f"as_built: {first}-{second}: {count} units, {artifact * 1e15:.1f} fF taken out, "
              f"{left * 1e15:.1f} fF of wiring left")
    Path(target).write_text(text)
    with open(params, "w") as out:
        out.write("* Extracted wiring of Cref and Cf, written by layout/as_built.py\n")
        for name, value in totals.items():
            out.write(f".param {name} = {value * 1e15:.4f}f\n")
    print(f"as_built: wrote {target} and {params}")


if __name__ == "__main__":
    main()
