#!/usr/bin/env python3
# Junction leakage on N and SENSE in the droop hold

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
SOURCE = ROOT / "benches" / "droop.spice"
SCHEMATIC = ROOT / "build" / "core.spice"
HOLD = (199.99e-6, 299.99e-6)
ROW_MV = 0.5
TEST_A = 10e-12
SIGNS = {"pos": "2e-12", "neg": "-2e-12"}
SCALES = [("nplus", 2.0), ("nplus", 0.5), ("pplus", 2.0), ("pplus", 0.5)]

# core nets and their names in the deck
NODES = {"n": "xdut.xcore.n", "sense": "sense"}
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.I)
MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)
PARAMETER = re.compile(r"(\w+)=(?:'([^']*)'|(\S+))")
FAILED = re.compile(r"^\s*error|simulation interrupted|aborted|timestep too small", re.I | re.M)


def fail(message):
    sys.exit(f"droop_leakage: {message}")


def tag(factor):
    return f"{factor:g}".replace(".", "p")


def number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        fail(f"cannot read the value {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def core_junctions(netlist):
    """Each drain or source of a core transistor on N or SENSE."""
    lines = joined_lines(netlist)
    start = next((i for i, line in enumerate(lines) if re.match(r"\.subckt\s+core\s", line, re.I)), None)
    if start is None:
        fail("no .subckt core in the netlist")
    junctions = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        words = line.split()
        if not words or words[0][0] not in "Xx" or "fet" not in line:
            continue
        name, drain, _, source, body, model = words[:6]
        params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        kind = "nplus" if "nfet" in model else "pplus"
        device = f"@m.xdut.xcore.{name.lower()}.m{model.lower()}"
        for net, side, area in ((drain, "d", "ad"), (source, "s", "as")):
            if net.lower() in NODES:
                junctions.append({"net": net.lower(), "kind": kind, "body": body,
                                  "current": f"{device}[ib{side}]", "conductance": f"{device}[gb{side}]",
                                  "area": number(params.get(area, "0"))})
    if not any(junction["net"] == "n" for junction in junctions):
        fail("no transistor of the core has a drain or source on N")
    return junctions


def joined_lines(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def drawn_areas(netlist, net):
    """n+ and p+ area on a core net from the schematic's ad and as, through one level of cells."""
    cells = {}
    name = None
    for line in joined_lines(netlist):
        # xschem writes the top cell's own .subckt and .ends as comments
        words = (line[2:] if line.lower().startswith(("**.subckt", "**.ends")) else line).split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = {"pins": [word.lower() for word in words[2:]], "lines": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            cells[name]["lines"].append(words)
    if "core" not in cells:
        fail(f"no .subckt core in {netlist}")

    def device_area(words, pins):
        area = {"nplus": 0.0, "pplus": 0.0}
        params = {key: quoted or plain for key, quoted, plain
                  in PARAMETER.findall(" ".join(words[6:]))}
        kind = "nplus" if "nfet" in words[5].lower() else "pplus"
        values = {"W": number(params.get("W", "0")), "nf": number(params.get("nf", "1"))}
        for terminal, key in ((words[1], "ad"), (words[3], "as")):
            if terminal.lower() in pins:
                formula = params.get(key, "0")
                try:
                    area[kind] += float(eval(formula, {"int": int, "__builtins__": {}}, values))
                except (NameError, SyntaxError, TypeError, ZeroDivisionError) as error:
                    fail(f"cannot evaluate {key}={formula}: {error}")
        return area

    total = {"nplus": 0.0, "pplus": 0.0}
    for words in cells["core"]["lines"]:
        if not words[0].lower().startswith("x"):
            continue
        child = words[-1].lower()
        if child in cells:
            pins = {pin for pin, node in zip(cells[child]["pins"], words[1:-1]) if node.lower() == net}
            for inner in cells[child]["lines"]:
                if pins and len(inner) > 5 and "fet" in inner[5].lower():
                    for kind, value in device_area(inner, pins).items():
                        total[kind] += value
        elif len(words) > 5 and "fet" in words[5].lower():
            for kind, value in device_area(words, {net}).items():
                total[kind] += value
    return total


def circuit():
    """The droop bench without its control block, with absolute includes."""
    lines = SOURCE.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.strip().lower().startswith(".control"):
            break
        include = INCLUDE.match(line)
        if include and not os.path.isabs(include.group(2)):
            line = f"{include.group(1)}{ROOT / include.group(2)}"
        body.append(line)
    return body


def hold(label, sign, extra=None, data=None):
    """Control lines for one hold at one sign, with extra currents on the deck's nodes."""
    lines = [f"alterparam dc_f = {SIGNS[sign]}", "reset"]
    for source, amps in (extra or {}).items():
        lines.append(f"alter {source} dc = {amps:.6e}")
    lines.append("tran 20n 299.99u 199u 0.5u")
    lines.append(f"meas tran start_{label} find v(out) at=199.99u")
    lines.append(f"meas tran end_{label} find v(out) at=299.99u")
    if data:
        lines.append(f"wrdata {data[0]} {' '.join(data[1])}")
    return lines


def simulate(work, name, header, netlist, controls, saves):
    deck = ["Readout droop hold with its junction currents", f".include {header}", f".include {netlist}"]
    deck += circuit()
    deck += ["* extra current into N and SENSE, set by alter",
             f"Ijn 0 {NODES['n']} dc 0", f"Ijs 0 {NODES['sense']} dc 0", "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(saves)]
    deck += controls + [".endc", ".end"]
    (work / f"{name}.sp").write_text("\n".join(deck) + "\n")
    try:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    except OSError as error:
        fail(f"cannot run ngspice: {error}")
    log = run.stdout + run.stderr
    (work / f"{name}.log").write_text(log)
    if run.returncode != 0 or FAILED.search(log):
        fail(f"ngspice failed on {name}, see {name}.log")
    return {key.lower(): value for key, value in MEASURE.findall(run.stdout)}


def measured(values, name, log):
    if name not in values:
        fail(f"{name} was not measured, see {log}.log")
    return number(values[name])


def hold_mean(path, names):
    """Time average of each vector over the hold."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        fail(f"{path.name} holds no data")
    header = [word.lower() for word in rows[0]]
    columns = {}
    for name in names:
        if name.lower() not in header:
            fail(f"{path.name} has no column {name}")
        columns[name] = header.index(name.lower())
    data = [[float(word) for word in row] for row in rows[1:]]
    window = [row for row in data if HOLD[0] <= row[0] <= HOLD[1]]
    if len(window) < 2:
        fail(f"{path.name} does not cover the hold")
    span = window[-1][0] - window[0][0]
    means = {}
    for name, column in columns.items():
        area = sum((b[0] - a[0]) * (a[column] + b[column]) / 2 for a, b in zip(window, window[1:]))
        means[name] = area / span
    return means


def main():
    work = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (work and header and netlist):
        fail("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    work = Path(work)
    seconds = HOLD[1] - HOLD[0]

    # Find the junctions on N and SENSE
    junctions = core_junctions(netlist)
    for net in NODES:
        for kind in ("nplus", "pplus"):
            found = [j for j in junctions if j["net"] == net and j["kind"] == kind]
            print(f"droop_leakage: {len(found)} {kind} junctions on {net.upper()}, "
                  f"{sum(j['area'] for j in found):.4g} um2 as extracted", flush=True)
    drawn = drawn_areas(SCHEMATIC, "n")
    print(f"droop_leakage: {drawn['nplus']:.4g} um2 n+ and {drawn['pplus']:.4g} um2 p+ on N as drawn "
          f"(schematic ad and as)", flush=True)
    vectors = ["v(out)", "v(vcm)", f"v({NODES['n']})", f"v({NODES['sense']})"]
    vectors += [j["current"] for j in junctions] + [j["conductance"] for j in junctions]

    # Hold both signs as the droop bench does, then with a test current into N and into SENSE
    print("droop_leakage: holding both signs, then with 10 pA into N and into SENSE", flush=True)
    controls = []
    for sign in SIGNS:
        controls += hold(sign, sign, data=(f"junctions_{sign}.txt", vectors))
    controls += hold("test_n", "pos", {"ijn": TEST_A})
    controls += hold("test_sense", "pos", {"ijs": TEST_A})
    values = simulate(work, "hold", header, netlist, controls, vectors)

    change = {label: 1000 * (measured(values, f"end_{label}", "hold") - measured(values, f"start_{label}", "hold"))
              for label in list(SIGNS) + ["test_n", "test_sense"]}
    test_fc = TEST_A * seconds * 1e15
    gain = {"n": (change["test_n"] - change["pos"]) / test_fc,
            "sense": (change["test_sense"] - change["pos"]) / test_fc}

    # Sum the junction currents into N and SENSE, n+ and p+ apart
    currents = {}
    for sign in SIGNS:
        means = hold_mean(work / f"junctions_{sign}.txt", vectors)
        for j in junctions:
            # BSIM4 reports a pfet's ibd and ibs with the n-channel sign, so they are negated
            into = means[j["current"]] if j["kind"] == "nplus" else -means[j["current"]]
            key = (sign, j["net"], j["kind"])
            currents[key] = currents.get(key, 0.0) + into
            currents[(sign, j["net"], "g")] = currents.get((sign, j["net"], "g"), 0.0) + means[j["conductance"]]
        currents[(sign, "offset")] = means[f"v({NODES['n']})"] - means["v(vcm)"]

    def into(sign, net):
        return currents.get((sign, net, "nplus"), 0.0) + currents.get((sign, net, "pplus"), 0.0)

    leak = {sign: sum(gain[net] * into(sign, net) * seconds * 1e15 for net in NODES) for sign in SIGNS}

    # Scale the n+ and the p+ leakage on N with an extra source of the computed size
    print("droop_leakage: holding with the n+ and the p+ leakage on N scaled", flush=True)
    controls = []
    for kind, factor in SCALES:
        for sign in SIGNS:
            extra = (factor - 1) * currents.get((sign, "n", kind), 0.0)
            controls += hold(f"{kind}_{sign}_{tag(factor)}", sign, {"ijn": extra})
    values = simulate(work, "scaled", header, netlist, controls, ["v(out)"])
    scaled = {}
    for kind, factor in SCALES:
        label = f"{kind}_{{}}_{tag(factor)}"
        droops = [abs(1000 * (measured(values, "end_" + label.format(sign), "scaled")
                              - measured(values, "start_" + label.format(sign), "scaled"))) for sign in SIGNS]
        scaled[f"droop_{kind}_x{tag(factor)}_mv"] = max(droops)

    # Print the figures
    figures = {
        "droop_mv": max(abs(change[sign]) for sign in SIGNS),
        "n_nplus_drawn_um2": drawn["nplus"],
        "n_pplus_drawn_um2": drawn["pplus"],
        "change_pos_mv": change["pos"],
        "change_neg_mv": change["neg"],
        "n_minus_vcm_mv": 1000 * currents[("pos", "offset")],
        "i_n_nplus_pa": 1e12 * currents.get(("pos", "n", "nplus"), 0.0),
        "i_n_pplus_pa": 1e12 * currents.get(("pos", "n", "pplus"), 0.0),
        "i_n_pa": 1e12 * into("pos", "n"),
        "i_sense_pa": 1e12 * into("pos", "sense"),
        "g_n_pa_per_mv": 1e9 * currents[("pos", "n", "g")],
        "mv_per_fc_n": gain["n"],
        "mv_per_fc_sense": gain["sense"],
        "leak_pos_mv": leak["pos"],
        "leak_neg_mv": leak["neg"],
    }
    figures.update(scaled)
    figures["worst_scaled_mv"] = max(scaled.values())
    figures["scaled_within_row"] = float(figures["worst_scaled_mv"] <= ROW_MV)
    for name, value in figures.items():
        if not math.isfinite(value):
            fail(f"{name} is {value}")
        print(f"{name} = {value:.5g}")

    # A miss is a figure of the record, so the table keeps every other figure.
    if figures["worst_scaled_mv"] > ROW_MV:
        print(f"droop_leakage: a scaled hold droops {figures['worst_scaled_mv']:.4g} mV, "
              f"above the row's {ROW_MV} mV")


if __name__ == "__main__":
    main()
