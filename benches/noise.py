#!/usr/bin/env python3
# Readout noise per sample
#
# Each held configuration of the sample is run through .noise with the charge
# that the switch opening freezes as its output: the charge on the N island
# when S_AZ opens, the charge on the SENSE island when S_X opens, and OUT at
# the end of integrate. The charge balance of integrate then refers them to
# the input (see charge_weights).

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from measure.loopcut import NetlistError, instance_parts, join_lines, read_subckts  # noqa: E402

VP = 0.9

# The held integrate point sits at VCM + offset minus the leakage on N times
# 1 Gohm, some 25 mV at ff_hot. Far more means a node without a DC path.
OP_LIMIT_MV = 50
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
MOS = re.compile(r"sky130_fd_pr__([np]fet\w*)", re.I)
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_1", re.I)
GATE_CAPS = ("cgg", "cgd", "cgs", "cgb")
CHECKED = re.compile(r"onoise_total\.m\.xcore\.xota\.xm[1-4]\.m\w+\.id", re.I)
CONFIGS = [("reset", "qn", "charge on N when S_AZ opens"),
           ("az_open", "qs", "charge on SENSE when S_X opens"),
           ("integrate", "out", "OUT at the end of integrate")]

# Device groups by instance path, first match wins
GROUPS = [
    (r"xcore\.xota\.xm1", "input pair M1 (on N)"),
    (r"xcore\.xota\.xm2", "input pair M2 (on VCM)"),
    (r"xcore\.xota\.xm3", "mirror M3 (diode)"),
    (r"xcore\.xota\.xm4", "mirror M4"),
    (r"xcore\.xota\.xm5", "second stage M5"),
    (r"xcore\.xota\.xm6", "second-stage load M6"),
    (r"xcore\.xota\.xmt", "tail MT"),
    (r"xcore\.xota\.xrz", "nulling resistor RZ"),
    (r"xcore\.xota\.x\w+", "OTA, other"),
    (r"xcore\.xsx", "switch S_X"),
    (r"xcore\.xsp", "switch S_P"),
    (r"xcore\.xsfb", "switch S_FB"),
    (r"xcore\.xaz\w*", "switch S_AZ"),
    (r"xcore\.\w+", "core, other"),
    (r"xbias", "bias cell"),
    (r"xexc", "EXC driver"),
    (r"xrefd", "REFD driver"),
    (r"xdie", "die bond wire"),
    (r"rcm_ref", "VCM reference 100 ohm"),
    (r"rp_ref", "VREFP reference 100 ohm"),
    (r"rdc_\w+", "bench DC paths"),
]

CIRCUIT = """.include {header}
.include {netlist}
.include {root}/benches/sensor.spice
.param dc_f = {dc_f}
.param cap_unit = {{sw_cap_mim_ca*(11.03 + sw_cap_mim_dw*1e6)*(11.03 + sw_cap_mim_dw*1e6)}}
.include {wiring}
.param cref_corner = {{20*cap_unit + cref_wiring}}
.param cf_corner = {{20*cap_unit + cf_wiring}}
.param lp1=1 lp1e=1 lp2=0 ldrv=1

* supply and system references
Vdd vdd 0 {{vdd}}
Vcm_ref vcm_src 0 dc {{0.6 + 0}} ac {vcm_ac}
Rcm_ref vcm_src vcm 100
Ccm_ref vcm 0 100n
Vp_ref vrefp_src 0 {{0.9 + 0}}
Rp_ref vrefp_src vrefp 100
Cp_ref vrefp 0 100n

* phases held
Vp1 p1 0 {{lp1*vdd}}
Vp1b p1b 0 {{(1 - lp1)*vdd}}
Vp1e p1e 0 {{lp1e*vdd}}
Vp1eb p1eb 0 {{(1 - lp1e)*vdd}}
Vp2 p2 0 {{lp2*vdd}}
Vp2b p2b 0 {{(1 - lp2)*vdd}}
Vdrv drv 0 {{ldrv*vdd}}
Vdrvb drvb 0 {{(1 - ldrv)*vdd}}

xbias vdd 0 vbp vbn bias
xexc vdd vrefp 0 drvb exc driver
xrefd vdd vrefp 0 drv refd driver
xcore vdd 0 vcm sense out refd vbp vbn p1 p1b p1e p1eb p2 p2b core
Xdie exc sense sensor cx={{cref_corner + dc_f}}
Cload out 0 35p

* DC paths for the nodes that float once their switches open
* They are written noiseless, because the shot noise of the junction leakage
* that they stand in for lies far below 4kT/R of 1 Gohm. Note that the path
* from OUT to N closes a loop of its own with S_AZ open, near 20 kHz at
* 1 Gohm. A smaller resistor moves that loop up and reads more noise on SENSE.
Rdc_sense sense vcm 1e9 noisy=0
Rdc_n xcore.n out 1e9 noisy=0

* The reset Miller bank and reset load float in integrate, and at slow
* devices with low passives the operating point fails without a path.
Rdc_zr {zr} {z} 1e9 noisy=0
Rdc_lr {lr} out 1e9 noisy=0

.options sparse gmin=1e-15
"""

OP_DECK = """Readout noise, operating point and input capacitance
{circuit}
Iin_n 0 xcore.n dc 0 ac 1
.control
set num_threads=1
op
let op_error_mv = (v(out) - v(vcm))*1000
print op_error_mv
{queries}
alterparam lp1e=0
reset
ac lin 1 100k 100k
let c_n_tot = imag(1/v(xcore.n))/(2*pi*100e3)
print c_n_tot
.endc
.end
"""

NOISE_DECK = """Readout noise per sample, an estimate from .noise
{circuit}
Bqn qn 0 V = ({charge_n})*1e12
Bqs qs 0 V = ({charge_s})*1e12
.control
set num_threads=1

* reset, every switch on
op
let op_error_mv = (v(out) - v(vcm))*1000
print op_error_mv
noise v(qn) vcm_ref dec 20 1k 1g 1
print all > contributors_reset.txt

* S_AZ open, S_X still on
alterparam lp1e=0
reset
noise v(qs) vcm_ref dec 20 1k 1g 1
print all > contributors_az_open.txt

* integrate
alterparam lp1=0
alterparam lp2=1
alterparam ldrv=0
reset
op
let op_error_int_mv = (v(out) - v(vcm))*1000
print op_error_int_mv
noise v(out) vcm_ref dec 20 1k 1g 1
print all > contributors_integrate.txt
.endc
.end
"""


def fail(message):
    sys.exit(f"noise: {message}")


def value(text):
    """A SPICE number with its suffix."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?\w*", text.lower())
    if not match:
        raise NetlistError(f"unreadable value {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, text = word.split("=", 1)
            values[key.lower()] = text.strip("'\"")
    return values


def flatten(subckts, name, prefix, mapping):
    """Leaf elements of a subcircuit as (kind, path, nodes, parameters)."""
    ports, body = subckts[name]
    leaves = []

    def node(word):
        word = word.lower()
        if word in mapping:
            return mapping[word]
        return f"{prefix}.{word}"

    for line in body:
        words = line.split()
        letter = words[0][0].lower()
        path = f"{prefix}.{words[0].lower()}"
        if letter == "c":
            if len(words) < 4:
                raise NetlistError(f"capacitor without a value: {line}")
            leaves.append(("c", path, [node(words[1]), node(words[2])], {"value": value(words[3])}))
            continue
        if letter != "x":
            continue
        device, nodes, master, rest = instance_parts(line, subckts)
        nodes = [node(word) for word in nodes]
        if master in subckts:
            inner_ports = [port.lower() for port in subckts[master][0]]
            if len(inner_ports) != len(nodes):
                raise NetlistError(f"{device}: {len(nodes)} nodes for {master}")
            leaves += flatten(subckts, master, path, dict(zip(inner_ports, nodes)))
        elif MIM.fullmatch(master):
            values = parameters(rest)
            count = 1
            for key in ("m", "mf"):
                if key in values and float(values[key]) != 1:
                    raise NetlistError(f"{device}: {key}={values[key]} on a MIM unit")
            leaves.append(("mim", path, nodes[:2], {"w": value(values["w"]), "l": value(values["l"]),
                                                    "count": count}))
        elif MOS.fullmatch(master) and len(nodes) == 4:
            model = MOS.fullmatch(master).group(1).lower()
            leaves.append(("mos", path, nodes, {"model": f"sky130_fd_pr__{model}"}))
    return leaves


def read_core(netlist_text):
    # SPICE is case-blind, and ngspice names every node in lower case
    lines = join_lines(netlist_text.lower())
    subckts = read_subckts(lines)
    if "core" not in subckts:
        raise NetlistError("no .subckt core in the netlist")
    top = ["vdd", "0", "vcm", "sense", "out", "refd", "vbp", "vbn",
           "p1", "p1b", "p1e", "p1eb", "p2", "p2b"]
    ports = subckts["core"][0]
    if len(ports) != len(top):
        raise NetlistError(f"core has {len(ports)} ports, the bench wires {len(top)}")
    return flatten(subckts, "core", "xcore", dict(zip(ports, top)))


def mos_name(leaf):
    return f"@m.{leaf[1]}.m{leaf[3]['model']}"


def mim_value(values):
    return (f"sw_cap_mim_ca*({values['w']:g} + sw_cap_mim_dw*1e6)"
            f"*({values['l']:g} + sw_cap_mim_dw*1e6)")


def charge(node, leaves, gate_caps):
    """Charge on the island of one node as a linear sum of node voltages.

    Every capacitor with a plate on the node counts, and so does the gate of
    every transistor whose gate is the node, with its operating-point
    capacitances. Switch diffusions on the node are left out, a few tens of fF
    against the tens of pF of the island.
    """
    numeric = {}
    symbolic = {}

    def add(other, coefficient):
        numeric[node] = numeric.get(node, 0.0) + coefficient
        numeric[other] = numeric.get(other, 0.0) - coefficient

    for kind, path, nodes, values in leaves:
        if kind in ("c", "mim") and node in nodes and nodes[0] != nodes[1]:
            other = nodes[1] if nodes[0] == node else nodes[0]
            if kind == "c":
                add(other, values["value"])
            else:
                term = mim_value(values)
                symbolic.setdefault(node, []).append(f"+{term}")
                symbolic.setdefault(other, []).append(f"-{term}")
        elif kind == "mos" and nodes[1] == node:
            caps = gate_caps[path]
            numeric[node] = numeric.get(node, 0.0) + caps["cgg"]
            for index, key in ((0, "cgd"), (2, "cgs"), (3, "cgb")):
                numeric[nodes[index]] = numeric.get(nodes[index], 0.0) + caps[key]
    terms = []
    for other in sorted(set(numeric) | set(symbolic)):
        if other == "0":
            continue
        parts = [f"{numeric.get(other, 0.0):.6e}"]
        for term in sorted(set(symbolic.get(other, []))):
            parts.append(f"{term[0]}{symbolic[other].count(term)}*{term[1:]}")
        terms.append(f"({''.join(parts)})*v({other})")
    if not terms:
        raise NetlistError(f"no capacitance on {node}")
    return " + ".join(terms), numeric, symbolic


def run_ngspice(work, name, deck):
    (work / f"{name}.sp").write_text(deck)
    try:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    except OSError as error:
        fail(f"cannot run ngspice: {error}")
    log = run.stdout + run.stderr
    (work / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*error|simulation interrupted|aborted", log, re.I | re.M):
        fail(f"ngspice failed, see {name}.log")
    return log


def printed(log, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
    if not match or not NUMBER.fullmatch(match.group(1)):
        fail(f"the run printed no {name}")
    number = float(match.group(1))
    if not math.isfinite(number):
        fail(f"{name} is {number}")
    return number


def read_contributors(path):
    """Output noise of each device part, from a summary print."""
    if not path.is_file():
        fail(f"{path.name} is missing")
    entries = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.startswith("inoise_total"):
            continue
        match = re.match(r"^(onoise_total\S*) = (\S+)$", line.strip())
        if not match or not NUMBER.fullmatch(match.group(2)):
            fail(f"{path.name} line {number} is not a noise entry: {line.strip()}")
        number_value = float(match.group(2))
        if not math.isfinite(number_value) or number_value < 0:
            fail(f"{path.name} line {number}: {match.group(1)} is {number_value}")
        entries[match.group(1)] = number_value
    if "onoise_total" not in entries:
        fail(f"{path.name} holds no onoise_total")
    return entries


def device_totals(entries):
    """Device totals; their parts (.id, .1overf, _thermal) are left out."""
    names = [name for name in entries if name != "onoise_total"]
    prefixes = set(names)
    result = {}
    for name in names:
        parent = any(name[:index] in prefixes for index in range(len(name)) if name[index] in "._")
        if not parent:
            result[name[len("onoise_total") + 1:]] = entries[name]
    return result


def flat_labels(leaves):
    """Group names of an extracted core's transistors, found from their nets."""
    labels = {}
    for kind, path, nodes, values in leaves:
        if kind != "mos" or path.count(".") != 1:
            continue
        drain, gate, source, _ = nodes
        channel = {drain, source}
        model = values["model"]
        label = None
        if gate in ("p1e", "p1eb"):
            label = "switch S_AZ"
        elif gate in ("p2", "p2b"):
            label = "switch S_FB"
        elif gate in ("p1", "p1b"):
            label = {"sense": "switch S_X", "xcore.p": "switch S_P"}.get(
                next((node for node in ("sense", "xcore.p") if node in channel), ""), "OTA, other")
        elif gate == "xcore.n":
            label = "input pair M1 (on N)"
        elif gate == "vcm" and "lvt" in model:
            label = "input pair M2 (on VCM)"
        elif gate == "xcore.xota_d1":
            label = "mirror M3 (diode)" if "xcore.xota_d1" in channel else "mirror M4"
        elif gate == "xcore.xota_o1":
            label = "second stage M5"
        elif gate == "vbp":
            label = ("second-stage load M6" if "out" in channel else
                     "tail MT" if "xcore.xota_tail" in channel else "OTA, other")
        if label:
            labels[path] = label
    return labels


def group(device, labels=None):
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    instances = [index for index, part in enumerate(parts) if part.startswith("x")]
    path = ".".join(parts[:instances[-1] + 1]) if instances else ".".join(parts)

    # An extracted core is flat: its devices are named from their nets
    if labels and path in labels:
        return labels[path]
    for pattern, label in GROUPS:
        if re.fullmatch(pattern + r"(\..*)?", path):
            return label
    return path


def groups(entries, labels=None):
    total = entries["onoise_total"]
    if total <= 0:
        fail("onoise_total is zero")
    result = {}
    for device, rms in device_totals(entries).items():
        label = group(device, labels)
        result[label] = result.get(label, 0.0) + rms ** 2
    summed = sum(result.values())
    if abs(summed / total ** 2 - 1) > 0.01:
        fail(f"contributors add up to {math.sqrt(summed):.4g} against the total of {total:.4g}")
    return total, result


def estimate(work, header, netlist, dc_f):
    """Noise per sample of one netlist, with its table by contributor."""
    work.mkdir(parents=True, exist_ok=True)

    # Read the core's capacitors and gates
    try:
        leaves = read_core(Path(netlist).read_text())
    except (OSError, NetlistError, KeyError, ValueError) as error:
        fail(f"cannot read the core from {netlist}: {error}")
    flat = not any(path.startswith("xcore.xota.") for _, path, _, _ in leaves)
    print(f"noise: {len(leaves)} elements in the {'extracted' if flat else 'schematic'} core")

    wiring = work / "wiring.spice"
    if flat:
        built = ROOT / "build" / "core_as_built.spice"
        if not built.is_file():
            fail(f"{built} is missing")
        wiring.write_text(built.read_text())
    else:
        wiring.write_text(".param cref_wiring = 0\n.param cf_wiring = 0\n")

    separator = "_" if flat else "."
    reset_nodes = {name: f"xcore.xota{separator}{name}" for name in ("z", "zr", "lr")}
    nodes = {node for leaf in leaves for node in leaf[2]}
    if not {reset_nodes["zr"], reset_nodes["lr"]} <= nodes:
        fail("no reset Miller bank or reset load in the core")

    gates = [leaf for leaf in leaves if leaf[0] == "mos" and leaf[2][1] in ("xcore.n", "sense")]
    if not gates:
        fail("no transistor gate on N")
    print(f"noise: {len(gates)} transistor gates on N")

    def circuit(vcm_ac):
        return CIRCUIT.format(header=header, netlist=netlist, root=ROOT, dc_f=dc_f, wiring=wiring,
                              vcm_ac=vcm_ac, **reset_nodes)

    # Operating point, gate capacitances and the capacitance of N
    queries = []
    for index, leaf in enumerate(gates):
        for key in GATE_CAPS:
            queries.append(f"let g{index}_{key} = {mos_name(leaf)}[{key}]")
            queries.append(f"print g{index}_{key}")
    log = run_ngspice(work, "noise_op", OP_DECK.format(circuit=circuit(0), queries="\n".join(queries)))
    if abs(printed(log, "op_error_mv")) > OP_LIMIT_MV:
        fail(f"OUT sits more than {OP_LIMIT_MV} mV from VCM in reset")
    gate_caps = {leaf[1]: {key: printed(log, f"g{index}_{key}") for key in GATE_CAPS}
                 for index, leaf in enumerate(gates)}
    c_n_total = printed(log, "c_n_tot")

    # Charges of the two islands
    charge_n, numeric_n, symbolic_n = charge("xcore.n", leaves, gate_caps)
    charge_s, numeric_s, symbolic_s = charge("sense", leaves, gate_caps)
    charge_s += " + (cref_corner + dc_f)*(v(sense) - v(xdie.die)) + 10p*v(sense)"

    # Run the three configurations
    deck = NOISE_DECK.format(circuit=circuit(1), charge_n=charge_n, charge_s=charge_s)
    log = run_ngspice(work, "noise", deck)
    for name in ("op_error_mv", "op_error_int_mv"):
        if abs(printed(log, name)) > OP_LIMIT_MV:
            fail(f"OUT sits more than {OP_LIMIT_MV} mV from VCM ({name})")
    labels = flat_labels(leaves) if flat else {}
    measured = {}
    thermal = {}
    for config, _, _ in CONFIGS:
        entries = read_contributors(work / f"contributors_{config}.txt")
        measured[config] = groups(entries, labels)
        thermal[config] = sum(value ** 2 for name, value in entries.items() if CHECKED.fullmatch(name))

    # Capacitances of the weights, evaluated in the deck
    values_deck = CIRCUIT.format(header=header, netlist=netlist, root=ROOT, dc_f=dc_f, wiring=wiring,
                                 vcm_ac=0, **reset_nodes)
    def summed(terms, sign):
        chosen = [term[1:] for term in terms if term[0] == sign]
        return "+".join(f"{chosen.count(term)}*{term}" for term in sorted(set(chosen))) or "0"

    cos_terms = summed(symbolic_s.get("xcore.n", []), "-")
    cos_plain = -numeric_s.get("xcore.n", 0.0)
    total_s_sym = summed(symbolic_s.get("sense", []), "+")
    total_s_plain = numeric_s.get("sense", 0.0)
    values_deck = ("Readout noise, island capacitances\n" + values_deck +
                   f".csparam c_cos = {{{cos_terms} + {cos_plain:.6e}}}\n"
                   f".csparam c_sense_total = {{{total_s_sym} + {total_s_plain:.6e} + cref_corner + dc_f + 10p}}\n"
                   f".csparam c_f = {{cf_corner}}\n"
                   ".control\nset num_threads=1\nop\nprint c_cos c_sense_total c_f\n.endc\n.end\n")
    log = run_ngspice(work, "noise_caps", values_deck)
    cos = printed(log, "c_cos")
    c_total = printed(log, "c_sense_total")
    cf = printed(log, "c_f")
    c_in = c_n_total - cos
    if not (0 < c_in < cos):
        fail(f"input capacitance {c_in * 1e12:.3g} pF is out of range")

    # Refer each frozen sample to the input through the integrate phase:
    # Cf dVOUT = -(C_SENSE/Cos - Cos/(Cos + Cin)) dQ_N - dQ_S, with C_SENSE
    # every capacitance on SENSE including Cos.
    weight_n = c_total / cos - cos / c_n_total
    # The charges run through .noise in pC, as volts
    weights = {"reset": weight_n * 1e-12, "az_open": 1e-12, "integrate": cf}
    total_q = 0.0
    rows = {}
    for config, _, _ in CONFIGS:
        total, parts = measured[config]
        for label, power in parts.items():
            rows.setdefault(label, {})[config] = math.sqrt(power) * weights[config]
        total_q += (total * weights[config]) ** 2
    total_q = math.sqrt(total_q)

    lines = [f"die at Cref + {float(dc_f) * 1e12:g} pF in every configuration, integrated from 1 kHz to 1 GHz"]
    lines += [f"Cos {cos * 1e12:.3f} pF, Cin {c_in * 1e12:.3f} pF, SENSE {c_total * 1e12:.3f} pF "
              f"with Cos, Cf {cf * 1e12:.3f} pF",
              f"weight of the N charge {weight_n:.4f}, of the SENSE charge 1, of OUT Cf", "",
              "| Contributor | N charge at S_AZ open (fC) | SENSE charge at S_X open (fC) "
              "| OUT in integrate times Cf (fC) | Input (fF) |", "|---|---|---|---|---|"]
    ordered = sorted(rows.items(), key=lambda item: -sum(v ** 2 for v in item[1].values()))
    for label, parts in ordered:
        referred = math.sqrt(sum(v ** 2 for v in parts.values())) / VP * 1e15
        cells = [f"{parts.get(config, 0.0) * 1e15:.3f}" for config, _, _ in CONFIGS]
        lines.append(f"| {label} | {' | '.join(cells)} | {referred:.3f} |")
    sums = [measured[config][0] * weights[config] * 1e15 for config, _, _ in CONFIGS]
    lines.append(f"| total | {sums[0]:.3f} | {sums[1]:.3f} | {sums[2]:.3f} | {total_q / VP * 1e15:.3f} |")
    lines += ["", "An estimate from .noise of three held configurations. Each frozen charge is referred "
              "to the input by the charge balance of integrate, and the three add as independent."]
    checked = math.sqrt(sum(thermal[config] * weights[config] ** 2 for config, _, _ in CONFIGS))
    lines += [f"Channel thermal noise of M1 to M4 alone: {checked / VP * 1e15:.3f} fF"]
    figures = {"q_reset_fc": sums[0], "q_az_open_fc": sums[1], "q_integrate_fc": sums[2],
               "cin_pf": c_in * 1e12, "weight_n": weight_n, "noise_ff": total_q / VP * 1e15,
               "pair_mirror_thermal_ff": checked / VP * 1e15}
    return lines, figures


def schematic_netlist(netlist_text):
    """The sign-off netlist with the core's schematic in place of its extraction."""
    try:
        schematic = (ROOT / "build" / "core.spice").read_text()
    except OSError as error:
        fail(f"cannot read the core's schematic: {error}")
    schematic = re.sub(r"^\*\*(\.subckt core\b.*)$", r"\1", schematic, flags=re.M | re.I)
    schematic = re.sub(r"^\*\*\.ends\b", ".ends", schematic, count=1, flags=re.M | re.I)
    schematic = re.sub(r"^\.end\s*$", "", schematic, flags=re.M | re.I)
    if not re.search(r"^\.subckt core\b", schematic, re.M | re.I):
        fail("build/core.spice holds no core")
    pattern = re.compile(r"^\.subckt core\b.*?^\.ends\b[^\n]*$", re.M | re.I | re.S)
    if len(pattern.findall(netlist_text)) != 1:
        fail("the sign-off netlist does not hold exactly one core")
    return pattern.sub(lambda _: schematic.strip(), netlist_text)


def main():
    work = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (work and header and netlist):
        fail("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    work = Path(work)
    dc_f = os.environ.get("NOISE_DC_F", "2e-12")
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        fail(f"cannot read {netlist}: {error}")

    # The row is stated on the schematic, so the drawn core is run beside it.
    extracted = not re.search(r"^\s*x\S*\s.*\bota\s*$", text, re.M | re.I)
    runs = [("schematic", work / "schematic")]
    if extracted:
        (work / "schematic").mkdir(exist_ok=True)
        schematic = work / "schematic" / "cells.spice"
        schematic.write_text(schematic_netlist(text))
        runs = [("schematic", schematic), ("extracted", Path(netlist))]
    else:
        runs = [("schematic", Path(netlist))]

    results = {}
    for label, path in runs:
        print(f"noise: {label} core", flush=True)
        lines, figures = estimate(work / label, header, str(path), dc_f)
        results[label] = figures
        (work / f"noise_budget_{label}.txt").write_text("\n".join(lines) + "\n")
        print()
        print("\n".join(lines))
        print()
    (work / "noise_budget.txt").write_text((work / "noise_budget_schematic.txt").read_text())

    print("noise: an estimate from .noise of three held configurations, on the schematic core "
          "as the row states" + (", and on the extracted core beside it" if extracted else ""))
    for name, number in results["schematic"].items():
        print(f"{name} = {number:.6g}")
    if extracted:
        print(f"noise_extracted_ff = {results['extracted']['noise_ff']:.6g}")
        print(f"q_reset_extracted_fc = {results['extracted']['q_reset_fc']:.6g}")


if __name__ == "__main__":
    main()
