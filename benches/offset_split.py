#!/usr/bin/env python3
"""Readout offset split by switch."""
import os
import re
import subprocess
import sys

ROOT = os.getcwd()

# switch groups of the core and the phase that opens each
GROUPS = {
    "s_az": ("P1E", re.compile(r"^xaz[12s]\w*\s", re.I)),
    "s_x": ("P1", re.compile(r"^xsx\s", re.I)),
    "s_p": ("P1", re.compile(r"^xsp\s", re.I)),
    "s_fb": ("P2", re.compile(r"^xsfb\s", re.I)),
}

IDEAL = ".model charge_free sw vt=0 vh=0.05 ron=250 roff=1e13"


def core_bounds(lines):
    start = next((i for i, line in enumerate(lines)
                  if re.match(r"\.subckt\s+core\s", line, re.I)), None)
    if start is None:
        sys.exit("offset_split: no .subckt core in the netlist")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return start, end


def ideal_variant(text, group):
    """Swap one switch group of the core for charge-free ideal switches."""
    lines = text.splitlines()
    start, end = core_bounds(lines)
    pattern = GROUPS[group][1]
    swapped = 0
    for index in range(start + 1, end):
        if not pattern.match(lines[index]):
            continue
        # tgate ports A B CK CKB VDD VSS
        name, a, b, ck, ckb = lines[index].split()[:5]
        lines[index] = f"S{name} {a} {b} {ck} {ckb} charge_free"
        swapped += 1
    if swapped == 0:
        sys.exit(f"offset_split: no switch of group {group} in the core")
    lines.insert(end, IDEAL)
    return "\n".join(lines) + "\n", swapped


def deck(header, netlist):
    """The offset bench with absolute includes, at its own nominal sample."""
    with open(os.path.join(ROOT, "benches", "offset.spice")) as source:
        text = source.read()
    title, body = text.split("\n", 1)
    body = re.sub(r"^\.include (benches|spice)/", rf".include {ROOT}/\1/", body, flags=re.M)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def offset_mv(work, name, header, netlist):
    path = os.path.join(work, f"{name}.sp")
    with open(path, "w") as out:
        out.write(deck(header, netlist))
    run = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, f"{name}.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    failed = re.search(r"^\s*error|simulation interrupted|aborted", run.stdout + run.stderr, re.I | re.M)
    match = re.search(r"^offset_mv\s*=\s*(\S+)", run.stdout, re.M)
    if run.returncode != 0 or failed or not match:
        sys.exit(f"offset_split: ngspice failed on {name}, see {name}.log")
    return float(match.group(1))


def main():
    work = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (work and header and netlist):
        sys.exit("offset_split: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    with open(netlist) as source:
        text = source.read()

    # run the whole circuit as it is
    print("offset_split: running the core as drawn in the schematic", flush=True)
    whole = offset_mv(work, "all", header, netlist)
    print(f"offset_all_mv = {whole:.4f}")

    # run once for each group made charge-free
    shares = {}
    for group, (phase, _) in GROUPS.items():
        variant, swapped = ideal_variant(text, group)
        path = os.path.join(work, f"cells_{group}.spice")
        with open(path, "w") as out:
            out.write(variant)
        print(f"offset_split: {group} ({swapped} switches on {phase}) charge-free", flush=True)
        without = offset_mv(work, group, header, path)
        shares[group] = whole - without
        print(f"offset_without_{group}_mv = {without:.4f}")
        print(f"share_{group}_mv = {shares[group]:.4f}")

    print(f"share_sum_mv = {sum(shares.values()):.4f}")


if __name__ == "__main__":
    main()
