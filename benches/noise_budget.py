#!/usr/bin/env python3
# Noise budget by contributor

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
SOURCE = ROOT / "benches" / "noise.spice"
TABLE = "noise_budget.txt"
CONFIGS = ["reset", "S_AZ open", "integrate"]
FIGURES = ["reset_uv", "az_open_uv", "integrate_uv"]
NOISE = re.compile(r"^\s*noise\s+(v\(.*\))\s+\S+\s+(dec|oct|lin)\s+\S+\s+(\S+)\s+(\S+)\s*$", re.I)
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.I)
ENTRY = re.compile(r"^(onoise_total\S*) = (\S+)$")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# Device groups by instance path and what lies below it, first match wins.
GROUPS = [
    (r"xcore\.xota\.xm[12]", "input pair M1+M2"),
    (r"xcore\.xota\.xm[34]", "OTA mirror M3+M4"),
    (r"xcore\.xota\.xm5", "second stage M5"),
    (r"xcore\.xota\.xm6", "second-stage load M6"),
    (r"xcore\.xota\.xmt", "tail MT"),
    (r"xcore\.xota\.xrz", "nulling resistor RZ"),
    (r"xcore\.xota\.xcf\d*", "VBP bypass CF"),
    (r"xcore\.xsx", "switch S_X"),
    (r"xcore\.xsp", "switch S_P"),
    (r"xcore\.xsfb", "switch S_FB"),
    (r"xcore\.xaz\w*", "switch S_AZ (T-switch)"),
    (r"xbias", "bias cell"),
    (r"xexc", "EXC driver"),
    (r"xrefd", "REFD driver"),
    (r"xdie", "die bond wire"),
    (r"rcm_ref", "VCM reference 100 ohm"),
    (r"rp_ref", "VREFP reference 100 ohm"),
    (r"rdc_\w+", "bench DC paths 1 Gohm"),
    (r"rc_\w+", "bench read-back resistors"),
]


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0}


def frequency(text):
    match = re.fullmatch(r"(\d+\.?\d*(?:e[+-]?\d+)?)(t|g|meg|k)?", text.lower())
    if not match:
        fail(f"cannot read the frequency {text}")
    hertz = float(match.group(1)) * SUFFIXES[match.group(2) or ""]
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if hertz >= scale:
            return f"{hertz / scale:g} {unit}"
    return f"{hertz:g} Hz"


def fail(message):
    sys.exit(f"noise_budget: {message}")


def build_deck(header, netlist):
    lines = SOURCE.read_text().splitlines()
    deck = ["Readout noise budget by contributor", f".include {header}", f".include {netlist}"]
    found = 0
    for line in lines[1:]:
        include = INCLUDE.match(line)

        # The budget runs on the schematic, which has no extracted wiring.
        if include and include.group(2) == "build/core_as_built.spice":
            deck.append(".param cref_wiring = 0 cf_wiring = 0")
            continue
        if include and not os.path.isabs(include.group(2)):
            line = f"{include.group(1)}{ROOT / include.group(2)}"
        deck.append(line)

        # Add the summary argument and keep the integrated plot.
        # The integrated plot is current right after the noise command.
        if NOISE.match(line):
            found += 1
            deck[-1] = line.rstrip() + " 1"
            deck.append(f"print all > contributors_{found}.txt")
    if found != len(CONFIGS):
        fail(f"expected {len(CONFIGS)} noise analyses in {SOURCE.name}, found {found}")
    analyses = [NOISE.match(line) for line in lines if NOISE.match(line)]
    outputs = [analysis.group(1) for analysis in analyses]
    bands = {(analysis.group(3), analysis.group(4)) for analysis in analyses}
    if len(bands) != 1:
        fail(f"the noise analyses of {SOURCE.name} cover different bands")
    return "\n".join(deck) + "\n", outputs, bands.pop()


def read_contributors(path):
    if not path.is_file():
        fail(f"{path.name} is missing")
    entries = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.startswith("inoise_total"):
            continue
        match = ENTRY.match(line.strip())
        if not match or not NUMBER.fullmatch(match.group(2)):
            fail(f"{path.name} line {number} is not a noise entry: {line.strip()}")
        value = float(match.group(2))
        if not math.isfinite(value) or value < 0:
            fail(f"{path.name} line {number}: {match.group(1)} is {value}")
        entries[match.group(1)] = value
    if "onoise_total" not in entries:
        fail(f"{path.name} holds no onoise_total")
    return entries


def devices(entries):
    """Device totals; their parts (.id, .1overf, _thermal) are left out."""
    names = [name for name in entries if name != "onoise_total"]
    prefixes = set(names)
    result = {}
    for name in names:
        parent = any(name[:index] in prefixes for index in range(len(name))
                     if name[index] in "._")
        if not parent:
            result[name[len("onoise_total") + 1:]] = entries[name]
    return result


def instance_path(device):
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    instances = [index for index, part in enumerate(parts) if part.startswith("x")]
    return ".".join(parts[:instances[-1] + 1]) if instances else ".".join(parts)


def group(path):
    for pattern, label in GROUPS:
        if re.fullmatch(pattern + r"(\..*)?", path):
            return label

    # Name a device the groups do not know by its instance
    ota = re.fullmatch(r"xcore\.xota\.x(\w+)(\..*)?", path)
    if ota:
        return f"OTA {ota.group(1).upper()}"
    core = re.fullmatch(r"xcore\.x(\w+)(\..*)?", path)
    if core:
        return f"core {core.group(1).upper()}"
    return path


def budget(entries):
    total = entries["onoise_total"]
    if total <= 0:
        fail("onoise_total is zero")
    groups = {}
    for device, value in devices(entries).items():
        label = group(instance_path(device))
        groups[label] = groups.get(label, 0.0) + value ** 2
    summed = sum(groups.values())
    if abs(summed / total ** 2 - 1) > 0.01:
        fail(f"contributors add up to {math.sqrt(summed) * 1e6:.4g} uV against the "
             f"total of {total * 1e6:.4g} uV")
    return total, sorted(groups.items(), key=lambda item: -item[1])


def table(config, output, total, groups):
    lines = [f"{config}, {output}, total {total * 1e6:.3f} uV rms", "",
             "| Contributor | Share of power (%) | rms (uV) |", "|---|---|---|"]
    for label, power in groups:
        lines.append(f"| {label} | {100 * power / total ** 2:.1f} | {math.sqrt(power) * 1e6:.3f} |")
    lines.append(f"| total | 100.0 | {total * 1e6:.3f} |")
    return lines


def main():
    work = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (work and header and netlist):
        fail("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    work = Path(work)

    # Run the noise deck with the summary argument
    deck, outputs, (start, stop) = build_deck(header, netlist)
    (work / "noise_budget.sp").write_text(deck)
    for number in range(1, len(CONFIGS) + 1):
        (work / f"contributors_{number}.txt").unlink(missing_ok=True)
    print("noise_budget: running benches/noise.spice with the summary argument", flush=True)
    try:
        run = subprocess.run(["ngspice", "-b", "noise_budget.sp"], cwd=work,
                             capture_output=True, text=True)
    except OSError as error:
        fail(f"cannot run ngspice: {error}")
    log = run.stdout + run.stderr
    (work / "noise_budget.log").write_text(log)
    failed = re.search(r"^\s*error|simulation interrupted|aborted", log, re.I | re.M)
    if run.returncode != 0 or failed:
        fail("ngspice failed, see noise_budget.log")
    figure = re.search(r"^noise_ff = (\S+)$", log, re.M)
    if not figure or not NUMBER.fullmatch(figure.group(1)):
        fail("the deck printed no noise_ff, see noise_budget.log")

    # Group each configuration's contributors
    lines = [f"Output noise integrated from {frequency(start)} to {frequency(stop)}.", ""]
    totals = []
    for number, (config, output) in enumerate(zip(CONFIGS, outputs), start=1):
        entries = read_contributors(work / f"contributors_{number}.txt")
        total, groups = budget(entries)
        print(f"noise_budget: {config} has {len(groups)} contributor groups")
        lines += table(config, output, total, groups) + [""]
        totals.append(total)
    (work / TABLE).write_text("\n".join(lines))
    print("\n".join(lines))

    for name, total in zip(FIGURES, totals):
        print(f"{name} = {total * 1e6:.6g}")
    print(f"noise_ff = {float(figure.group(1)):.6g}")


if __name__ == "__main__":
    main()
