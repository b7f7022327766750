#!/usr/bin/env python3
# Transient noise check with seeded channel noise

import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.wrdata import MeasureError, parse_number, read_wrdata  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402

BENCHES = ROOT / "benches"
CALIBRATION = BENCHES / "noise_check_calibration.spice"
OPERATING = BENCHES / "noise_check_op.spice"
TRANSIENT = BENCHES / "noise_check_tran.spice"
TABLE = "noise_check.txt"
PARALLEL = 3
BOLTZMANN = 1.380649e-23

# clock and sampling, as in the transfer bench
PERIOD = 10e-6
RESET = 5e-6
CLOCK_START = 105e-6
FIRST_KEPT = 4
BEFORE_EDGE = 10e-9
GRID = 10e-9
REFERENCE_LIMIT = 5e-6

# Source step and start. A delayed trrandom source stops drawing once a step
# misses td + n ts by a few ulps, so both values are multiples of 2^-63 s as
# ngspice parses them. The sources start 0.5 ns before CLK falls.
TS = 2.000000000248331e-9
NOISE_START = 104.9995e-6
SOURCES = ["inm1", "inm2", "inm3", "inm4"]
STEP_SLACK = 2

# transient noise runs, periods kept in each
CASES = [
    {"name": "0", "label": "dC = 0", "dc": 0.0, "quiet": 1000, "periods": 15,
     "seeds": [1001, 1002, 1003, 1004, 1005, 1006, 1007]},
    {"name": "2p", "label": "dC = +2 pF", "dc": 2e-12, "quiet": 2000, "periods": 25,
     "seeds": [2001, 2002, 2003, 2004, 2005, 2006, 2007, 2008]},
]
TRANSIENT_VECTORS = ["out", "exc", "c_f", "d1", "tail", "o1", "n", "vcm", "vrefp"]

# Reset-loop crossover at tt from the ota_gain block bench (fc_reset_mhz), for
# the share of a first-order band that the held source steps lose.
FC_RESET_HZ = 2.05e6

# calibration runs: name, seed, seed after the header, span, source start
CALIBRATION_RUNS = [
    ("seed_a", 501, False, 4e-3, 0.0),
    ("seed_b", 502, False, 4e-3, 0.0),
    ("seed_a_again", 501, False, 4e-3, 0.0),
    ("seed_a_delayed", 501, False, 4e-3, NOISE_START),
    ("late_c", 503, True, 100e-6, 0.0),
    ("late_d", 504, True, 100e-6, 0.0),
]
CALIBRATION_SETTLE = 10e-6
CALIBRATION_BATCHES = 20

# first-stage devices: instance in the OTA, model, terminals d g s b as node names
DEVICES = {
    "m1": ("XM1", "pfet_01v8_lvt", ("d1", "n", "tail", "tail")),
    "m2": ("XM2", "pfet_01v8_lvt", ("o1", "vcm", "tail", "tail")),
    "m3": ("XM3", "nfet_01v8_lvt", ("d1", "d1", "vss", "vss")),
    "m4": ("XM4", "nfet_01v8_lvt", ("o1", "d1", "vss", "vss")),
}
PHASES = ["reset", "integrate"]
SPOTS = {"100k": 1e5, "1meg": 1e6, "10meg": 1e7}

FAILED = re.compile(r"^\s*error|simulation interrupted|aborted|timestep too small", re.I | re.M)
OP_NODE = re.compile(r"^op_node (\w+) (\w+) (\S+)\s*$", re.M)
OP_DEVICE = re.compile(r"^op_device (\w+) (\w+) (\S+) (\S+)\s*$", re.M)
DEVICE_OP = re.compile(r"^device_op (\S+) (\S+)\s*$", re.M)
SPOT = re.compile(r"^device_spot (\S+)\s*$")
FREQUENCY = re.compile(r"^frequency = (\S+)\s*$")
SPECTRUM = re.compile(r"^onoise\.m\.(\S+)\.id = (\S+)\s*$")
CALIBRATION_LINE = re.compile(r"^calibration si=(\S+) ts=(\S+) r_load=(\S+) c_load=(\S+)\s*$", re.M)
SOURCE_STEPS = re.compile(r"^source_steps (\w+) (\S*)\s*$", re.M)


class CheckError(Exception):
    pass


# deck building

def replace_line(text, prefix, line):
    pattern = re.compile(rf"^{re.escape(prefix)}.*$", re.M | re.I)
    found = pattern.findall(text)
    if len(found) != 1:
        raise CheckError(f"expected one line starting '{prefix}', found {len(found)}")
    return pattern.sub(lambda match: line, text)


def compose(source, header, netlist=None, seed=None, late_seed=False, lines=()):
    """A deck from a bench file: title, seed, header, netlist, body.

    ngspice keeps the first '.option seed' it reads, so the seed goes ahead
    of the header's own seed=1 unless late_seed asks to show that trap.
    """
    title, body = source.read_text().split("\n", 1)
    deck = [title]
    if seed is not None and not late_seed:
        deck.append(f".option seed={seed}")
    deck.append(f".include {header}")
    if seed is not None and late_seed:
        deck.append(f".option seed={seed}")
    if netlist:
        deck.append(f".include {netlist}")
    body = re.sub(r"^(\.include\s+)(?!/)(\S+)", lambda match: f"{match.group(1)}{ROOT / match.group(2)}",
                  body, flags=re.M | re.I)
    for prefix, line in lines:
        body = replace_line(body, prefix, line)
    return "\n".join(deck) + "\n" + body


def ota_instance(netlist, instance):
    """The instance lines of one OTA device, continuation lines joined."""
    text = Path(netlist).read_text()
    block = re.search(r"^\.subckt\s+ota\s.*?^\.ends", text, re.M | re.I | re.S)
    if not block:
        raise CheckError("no .subckt ota in the netlist")
    lines = block.group(0).splitlines()
    for index, line in enumerate(lines):
        if line.split() and line.split()[0].lower() == instance.lower():
            joined = line
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                joined += " " + more[1:].strip()
            return joined
    raise CheckError(f"no {instance} in the OTA")


def device_deck(header, netlist, device, bias):
    instance, model, _ = DEVICES[device]
    fields = ota_instance(netlist, instance).split()
    if fields[5].lower() != f"sky130_fd_pr__{model}":
        raise CheckError(f"{instance} is a {fields[5]}, not sky130_fd_pr__{model}")
    line = " ".join([fields[0], "d g s b"] + fields[5:])
    name = f"m.{instance.lower()}.msky130_fd_pr__{model}"
    spots = []
    for spot in SPOTS:
        spots += [f"noise v(id_out) vg lin 1 {spot} {spot} 1", f"echo \"device_spot {spot}\"", "print all"]
    return "\n".join([
        f"Drain-current noise of {device.upper()} alone at a held operating point",
        f".include {header}",
        line,
        "",
        "* terminals held at the operating point",
        f"Vd d_src 0 {bias['d']!r}",
        "Vid d_src d 0",
        f"Vg g 0 dc {bias['g']!r} ac 1",
        f"Vs s 0 {bias['s']!r}",
        f"Vb b 0 {bias['b']!r}",
        "",
        "* drain current as a voltage through a noiseless transresistance",
        "Hid id_out 0 Vid 1",
        "Rid id_out 0 1meg",
        "",
        ".options sparse",
        ".control",
        "set num_threads=1",
        "op",
        f"let gm = @{name}[gm]",
        f"let id = @{name}[id]",
        "echo \"device_op $&gm $&id\"",
        *spots,
        ".endc",
        ".end",
    ]) + "\n"


# simulation

def simulate(folder, name, deck):
    """Run one deck in its own folder; return its log or raise CheckError."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"cannot run ngspice: {error}")
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or FAILED.search(log):
        raise CheckError(f"ngspice failed on {folder.name}/{name}.sp, see {name}.log")
    return log


def simulate_all(jobs):
    """Run (folder, name, deck) jobs, PARALLEL at a time; return the logs by name."""
    logs = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {pool.submit(simulate, *job): job[1] for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                logs[name] = future.result()
                print(f"noise_check: {name} done", flush=True)
            except CheckError as error:
                failures.append(str(error))
                print(f"noise_check: {name} failed", flush=True)
    if failures:
        raise CheckError("; ".join(failures))
    return logs


# measurement

def sample_at(time, value, instants, max_gap=2 * GRID):
    """Values at the given instants, interpolated between neighbouring points."""
    time = np.asarray(time)
    value = np.asarray(value)
    samples = []
    for instant in instants:
        if instant < time[0] or instant > time[-1]:
            raise MeasureError(f"sample at {instant * 1e6:.4f} us lies outside "
                               f"{time[0] * 1e6:.4f} to {time[-1] * 1e6:.4f} us")
        index = min(int(np.searchsorted(time, instant, side="right")) - 1, len(time) - 2)
        gap = time[index + 1] - time[index]
        if gap > max_gap:
            raise MeasureError(f"points {gap * 1e9:.1f} ns apart around {instant * 1e6:.4f} us")
        fraction = (instant - time[index]) / gap
        samples.append(value[index] + fraction * (value[index + 1] - value[index]))
    return np.array(samples)


def sample_instants(periods, first=FIRST_KEPT):
    """End of each kept integrate phase, just before CLK rises."""
    return np.array([CLOCK_START + (k - 1) * PERIOD + (PERIOD - RESET) - BEFORE_EDGE
                     for k in range(first, first + periods)])


def reset_instants(periods, first=FIRST_KEPT):
    """End of the reset phase ahead of each kept integrate, just before CLK falls."""
    return np.array([CLOCK_START + (k - 1) * PERIOD - BEFORE_EDGE for k in range(first, first + periods)])


def saved_span(periods, first=FIRST_KEPT):
    """Start of the first kept period's reset and end of its last integrate."""
    start = CLOCK_START - RESET + (first - 1) * PERIOD
    return start, start + periods * PERIOD


def source_settings(start):
    # Keep every digit, because the source timing must survive ngspice's parse exactly.
    return f"ts={TS:.15e} td={start:.15e}"


def reference_move(time, value, instants):
    """Largest distance from the value at the last instant."""
    picked = sample_at(time, value, instants)
    return float(np.max(np.abs(picked - picked[-1])))


def read_source_steps(log):
    """Value changes of each seeded source over the saved span, as the deck counts them."""
    steps = {}
    for source, text in SOURCE_STEPS.findall(log):
        steps[source] = parse_number(text, f"steps of {source}")
    if set(steps) != set(SOURCES):
        raise CheckError(f"the transient counted the steps of {sorted(steps)}, not {SOURCES}")
    return steps


def check_source_steps(logs, case):
    """Every seeded source must change once per TS over the saved span of each run."""
    start, stop = saved_span(case["periods"])
    expected = (stop - start) / TS
    counts = []
    for seed in case["seeds"]:
        for source, count in read_source_steps(logs[f"seed_{seed}"]).items():
            if abs(count - expected) > STEP_SLACK:
                raise CheckError(f"{source} of seed_{seed} changed {count:.0f} times over "
                                 f"{start * 1e6:g} to {stop * 1e6:g} us, not {expected:.0f}")
            counts.append(count)
    return {"min": min(counts), "max": max(counts), "expected": expected}


def noise_statistics(differences):
    """rms about zero, its standard error, mean and pooled lag-1 correlation.

    differences maps a run to its samples in time order; lag pairs never
    cross from one run to the next.
    """
    runs = [np.asarray(samples, dtype=float) for samples in differences.values()]
    if not runs or any(len(samples) < 2 for samples in runs):
        raise MeasureError("every run needs at least two samples")
    pooled = np.concatenate(runs)
    count = len(pooled)
    rms = math.sqrt(float(np.mean(pooled ** 2)))
    mean = float(np.mean(pooled))
    earlier = np.concatenate([samples[:-1] - mean for samples in runs])
    later = np.concatenate([samples[1:] - mean for samples in runs])
    power = math.sqrt(float(np.sum(earlier ** 2) * np.sum(later ** 2)))
    return {
        "rms": rms,
        "rms_err": rms / math.sqrt(2 * count),
        "samples": count,
        "mean": mean,
        "mean_err": float(np.std(pooled, ddof=1)) / math.sqrt(count),
        "lag1": float(np.sum(earlier * later)) / power if power > 0 else 0.0,
        "lag1_pairs": len(earlier),
        "per_run": {run: math.sqrt(float(np.mean(np.asarray(samples) ** 2)))
                    for run, samples in differences.items()},
    }


def calibration_statistics(runs, expected, batches=CALIBRATION_BATCHES):
    """Variance over expected, with a standard error from batch means."""
    ratios = []
    per_run = {}
    for name, samples in runs.items():
        samples = np.asarray(samples, dtype=float)
        if len(samples) < 10 * batches:
            raise MeasureError(f"{name} holds {len(samples)} samples, fewer than {10 * batches}")
        parts = np.array_split(samples, batches)
        run_ratios = [float(np.mean(part ** 2)) / expected for part in parts]
        per_run[name] = float(np.mean(run_ratios))
        ratios += run_ratios
    ratios = np.array(ratios)
    return {
        "ratio": float(np.mean(ratios)),
        "ratio_err": float(np.std(ratios, ddof=1)) / math.sqrt(len(ratios)),
        "batches": len(ratios),
        "per_run": per_run,
    }


def hold_loss(corner_hz, step_s):
    """Share of a first-order band's power that a held source of step_s lacks."""
    frequency = np.logspace(math.log10(corner_hz) - 4, math.log10(corner_hz) + 6, 400001)
    band = 1 / (1 + (frequency / corner_hz) ** 2)
    held = band * np.sinc(frequency * step_s) ** 2
    return 1 - float(np.trapezoid(held, frequency) / np.trapezoid(band, frequency))


def read_operating_points(log):
    nodes = {}
    for phase, node, value in OP_NODE.findall(log):
        nodes.setdefault(phase, {"vss": 0.0})[node] = parse_number(value, f"op_node {phase} {node}")
    devices = {}
    for phase, device, gm, current in OP_DEVICE.findall(log):
        devices.setdefault(phase, {})[device] = (parse_number(gm, f"{device} gm"),
                                                 parse_number(current, f"{device} id"))
    for phase in PHASES:
        if set(nodes.get(phase, {})) < {"tail", "d1", "o1", "n", "vcm"}:
            raise CheckError(f"the operating-point deck printed no full {phase} point")
        if set(devices.get(phase, {})) != set(DEVICES):
            raise CheckError(f"the operating-point deck printed no {phase} gm for every device")
    return nodes, devices


def read_device(log, device):
    """gm, drain current and the channel-thermal density at each spot."""
    instance, model, _ = DEVICES[device]
    match = DEVICE_OP.search(log)
    if not match:
        raise CheckError(f"the {device} deck printed no operating point")
    gm = parse_number(match.group(1), f"{device} gm")
    current = parse_number(match.group(2), f"{device} id")
    # A one-point noise sweep leaves its spectrum as the current plot.
    spots = {}
    spot = None
    for line in log.splitlines():
        found = SPOT.match(line)
        if found:
            spot = found.group(1)
            continue
        found = FREQUENCY.match(line)
        if found and spot:
            if abs(parse_number(found.group(1), "frequency") / SPOTS[spot] - 1) > 1e-6:
                raise CheckError(f"the {device} deck printed a spectrum at {found.group(1)} Hz for {spot}")
            continue
        found = SPECTRUM.match(line)
        if found and spot and found.group(1) == f"{instance.lower()}.msky130_fd_pr__{model}":
            spots[spot] = parse_number(found.group(2), f"{device} id noise at {spot}") ** 2
    if set(spots) != set(SPOTS):
        raise CheckError(f"the {device} deck printed the channel noise at {sorted(spots)}, not {list(SPOTS)}")
    return {"gm": gm, "id": current, "spots": spots, "density": spots["1meg"]}


def bias_of(device, nodes):
    return dict(zip("dgsb", (nodes[node] for node in DEVICES[device][2])))


def fail(message):
    print(f"noise_check: {message}", file=sys.stderr)
    print("noise_check: no figure", file=sys.stderr)
    sys.exit(1)


# stages

def run_calibration(work, header):
    jobs = []
    for name, seed, late, span, start in CALIBRATION_RUNS:
        deck = compose(CALIBRATION, header, seed=seed, late_seed=late,
                       lines=[(".param ts=", f".param {source_settings(start)}"),
                              ("tran ", f"tran 50n {start + span:.9e} {start:.15e} 0.5u")])
        jobs.append((work / "calibration" / name, name, deck))
    return jobs


def measure_calibration(work, logs):
    match = CALIBRATION_LINE.search(logs["seed_a"])
    if not match:
        raise CheckError("the calibration deck printed no settings")
    density, step, resistance, capacitance = (parse_number(text, "calibration setting")
                                              for text in match.groups())
    expected = density * resistance / (4 * capacitance)
    outputs = {}
    for name, _, _, _, _ in CALIBRATION_RUNS:
        time, (out,) = read_wrdata(work / "calibration" / name / "calibration.dat", 1)
        outputs[name] = (time, out)

    kept = {}
    span = 0.0
    for name in ("seed_a", "seed_b"):
        time, out = outputs[name]
        kept[name] = out[time >= CALIBRATION_SETTLE]
        span += time[-1] - CALIBRATION_SETTLE
    statistics = calibration_statistics(kept, expected)
    same = outputs["seed_a"][1] - outputs["seed_a_again"][1]
    late = outputs["late_c"][1] - outputs["late_d"][1]
    correlation = float(np.corrcoef(kept["seed_a"], kept["seed_b"])[0, 1])
    tau = resistance * capacitance

    # Compare the delayed source with the same seed from zero
    time, out = outputs["seed_a_delayed"]
    undelayed = outputs["seed_a"][1]
    if len(out) != len(undelayed) or abs(time[0] - NOISE_START) > 1e-3 * GRID:
        raise CheckError(f"the delayed calibration run holds {len(out)} points from {time[0] * 1e6:.4f} us, "
                         f"not {len(undelayed)} from {NOISE_START * 1e6:.4f} us")
    delayed = calibration_statistics({"seed_a_delayed": out[time >= NOISE_START + CALIBRATION_SETTLE]},
                                     expected)
    return {
        "density": density, "step": step, "resistance": resistance, "capacitance": capacitance,
        "expected_uv": math.sqrt(expected) * 1e6,
        "samples": sum(len(samples) for samples in kept.values()),
        "span_tau": span / tau,
        "grid": float(outputs["seed_a"][0][1] - outputs["seed_a"][0][0]),
        "ratio": statistics["ratio"], "ratio_err": statistics["ratio_err"],
        "batches": statistics["batches"], "per_run": statistics["per_run"],
        "repeat_max_uv": float(np.max(np.abs(same))) * 1e6,
        "seed_corr": correlation,
        "late_max_uv": float(np.max(np.abs(late))) * 1e6,
        "delayed_ratio": delayed["ratio"], "delayed_ratio_err": delayed["ratio_err"],
        "delayed_max_uv": float(np.max(np.abs(out - undelayed))) * 1e6,
    }


def run_devices(work, header, netlist, points, tag):
    jobs = []
    for phase, nodes in points.items():
        for device in DEVICES:
            deck = device_deck(header, netlist, device, bias_of(device, nodes))
            jobs.append((work / "devices", f"{device}_{phase}_{tag}", deck))
    return jobs


def measure_devices(logs, tag):
    return {phase: {device: read_device(logs[f"{device}_{phase}_{tag}"], device) for device in DEVICES}
            for phase in PHASES}


def run_transients(work, header, netlist, sigmas):
    jobs = []
    settings = " ".join(f"sigma_{device}={sigmas[device]:.6e}" for device in DEVICES)
    quiet = " ".join(f"sigma_{device}=0" for device in DEVICES)
    for case in CASES:
        start, stop = saved_span(case["periods"])
        runs = [(f"quiet_{case['name']}", case["quiet"], quiet)]
        runs += [(f"seed_{seed}", seed, settings) for seed in case["seeds"]]
        for name, seed, sources in runs:
            line = f".param dc_f={case['dc']:g} {source_settings(NOISE_START)} {sources}"
            deck = compose(TRANSIENT, header, netlist, seed=seed,
                           lines=[(".param dc_f=", line),
                                  (".csparam tstop", f".csparam tstop = {stop * 1e6:g}u"),
                                  (".csparam tstart", f".csparam tstart = {start * 1e6:g}u")])
            jobs.append((stop, (work / "transient" / name, name, deck)))

    # Start the longest runs first so that the pool ends together
    return [job for _, job in sorted(jobs, key=lambda item: -item[0])]


def read_transient(work, name):
    time, vectors = read_wrdata(work / "transient" / name / "noise_check.dat", len(TRANSIENT_VECTORS))
    return time, dict(zip(TRANSIENT_VECTORS, vectors))


def measure_case(work, case):
    time, quiet = read_transient(work, f"quiet_{case['name']}")
    samples = sample_instants(case["periods"])
    resets = reset_instants(case["periods"])
    quiet_out = sample_at(time, quiet["out"], samples)
    vp = float(np.mean(sample_at(time, quiet["exc"], resets) - sample_at(time, quiet["exc"], samples)))
    cf = float(np.mean(sample_at(time, quiet["c_f"], samples))) * 1e-12
    if vp <= 0 or cf <= 0:
        raise CheckError(f"VP of {vp} V or Cf of {cf} F in quiet_{case['name']}")

    # Check that the references have settled before the first kept period
    moves = {}
    for reference in ("vcm", "vrefp"):
        moves[reference] = max(reference_move(time, quiet[reference], instants) for instants in (resets, samples))
        if moves[reference] > REFERENCE_LIMIT:
            raise CheckError(f"{reference.upper()} moves by {moves[reference] * 1e6:.2f} uV over the kept "
                             f"periods of quiet_{case['name']}, more than {REFERENCE_LIMIT * 1e6:g} uV")

    differences = {}
    for seed in case["seeds"]:
        noisy_time, noisy = read_transient(work, f"seed_{seed}")
        differences[seed] = sample_at(noisy_time, noisy["out"], samples) - quiet_out
    statistics = noise_statistics(differences)

    # operating point of the quiet run, end of reset and at the sample
    points = {}
    for phase, instants in (("reset", resets), ("integrate", samples)):
        nodes = {node: float(np.mean(sample_at(time, quiet[node], instants)))
                 for node in ("tail", "d1", "o1", "n", "vcm", "out")}
        nodes["vss"] = 0.0
        points[phase] = nodes
    return {"vp": vp, "cf": cf, "stats": statistics, "points": points,
            "quiet_out": float(np.mean(quiet_out)), "moves": moves}


# report

def table_lines(calibration, held, held_devices, densities, transient_densities, cases, temperature, sigmas,
                cpu_hours):
    kept = " and ".join(f"{case['periods']} periods at {case['label']}" for case, _ in cases)
    runs = sum(1 + len(case["seeds"]) for case, _ in cases)
    lines = [
        "The OTA first stage (M1 and M2 of the input pair, M3 and M4 of the mirror) gets a seeded "
        "white current source across each channel, drain to source, sized from that device's own "
        "channel-thermal density. The whole readout runs at tt on the schematic netlists "
        "(spice/readout.spice with benches/fixture.spice, benches/sensor.spice and CLK at 100 kHz "
        "through its 50 ohm source). OUT is sampled 10 ns before CLK rises, and the run with the "
        "sources at zero is subtracted, so only the noise of these four devices remains.",
        "",
        f"Runs: CLK holds reset until {CLOCK_START * 1e6:g} us while VCM and VREFP settle, and the "
        f"samples are kept from the end of integrate {FIRST_KEPT} ({sample_instants(1)[0] * 1e6:g} us) on. "
        f"Each run keeps {kept}. The sources start at {NOISE_START * 1e6:.4f} us, 0.5 ns before CLK "
        f"falls, so the quiet reset runs at the 0.5 us maximum step. Source step TS = {TS * 1e9:g} ns, "
        f"seeds given with `.option seed` ahead of the header (ngspice keeps the first seed it reads). "
        f"Step control is the header's reltol of 1e-4. The check took {cpu_hours:.2f} CPU hours, "
        f"most of them in its {runs} runs of the whole readout.",
        "",
        "Not run here: flicker noise, every other device (tail, second stage, nulling resistor, "
        "switches, bias, drivers, references), kT/C of the switches, the extracted core, any "
        "corner other than tt, and mismatch. The figures are the share of the noise row that "
        "comes from the first stage's thermal noise, not the whole row.",
        "",
        "Calibration",
        "",
        f"benches/noise_check_calibration.spice drives {calibration['resistance'] / 1e3:g} kohm "
        f"and {calibration['capacitance'] * 1e12:g} pF from a trrandom type 2 source of one-sided "
        f"density S_i = {calibration['density']:.4g} A^2/Hz (4kT/R), sigma = sqrt(S_i / (2 TS)), "
        f"TS = {calibration['step'] * 1e9:g} ns. The variance must be S_i R / (4 C), "
        f"{calibration['expected_uv']:.3f} uV rms. Two seeds give {calibration['samples']} samples "
        f"{calibration['grid'] * 1e9:.0f} ns apart after the first 10 us, {calibration['span_tau']:.0f} RC "
        f"in all, and the error comes from {calibration['batches']} batch means. A third run repeats "
        f"seed 501 with the source started at {NOISE_START * 1e6:.4f} us, as in the transient, and must "
        f"trace the waveform of seed 501 from zero, shifted by that delay.",
        "",
        "| Result | Value |",
        "|---|---|",
        f"| measured over expected variance | {calibration['ratio']:.4f} +- {calibration['ratio_err']:.4f} |",
    ]
    for name, ratio in calibration["per_run"].items():
        seed = dict((run[0], run[1]) for run in CALIBRATION_RUNS)[name]
        lines.append(f"| seed {seed} alone | {ratio:.4f} |")
    lines += [
        f"| correlation of seeds 501 and 502 | {calibration['seed_corr']:.4f} |",
        f"| largest difference, seed 501 run twice | {calibration['repeat_max_uv']:.3g} uV |",
        f"| largest difference, seeds 503 and 504 after the header | {calibration['late_max_uv']:.3g} uV |",
        f"| seed 501 started at {NOISE_START * 1e6:.4f} us, over expected variance | "
        f"{calibration['delayed_ratio']:.4f} +- {calibration['delayed_ratio_err']:.4f} |",
        f"| largest difference, seed 501 started at {NOISE_START * 1e6:.4f} us and at zero | "
        f"{calibration['delayed_max_uv']:.3g} uV |",
        "",
        "Device densities",
        "",
        "Each device alone, its terminals held by voltage sources at the node voltages of the "
        "held configuration (benches/noise_check_op.spice: reset with S_AZ and S_X on, integrate "
        "with S_FB on, dC = 0), its drain current read through a zero-volt source and a "
        "noiseless transresistance. S_id is the channel-thermal part (`id`) of .noise at 1 MHz, "
        f"gamma = S_id / (4 k T gm) at {temperature:g} K, and white is its ratio at 10 MHz to 100 kHz.",
        "",
        "| Device | Phase | Id (uA) | gm (uS) | gm in circuit (uS) | S_id (A^2/Hz) | sqrt(S_id) (pA/rtHz) | gamma | white |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for phase in PHASES:
        for device, result in densities[phase].items():
            circuit_gm = held_devices[phase][device][0]
            lines.append(
                f"| {device.upper()} | {phase} | {abs(result['id']) * 1e6:.3f} | {result['gm'] * 1e6:.2f} | "
                f"{circuit_gm * 1e6:.2f} | {result['density']:.4g} | {math.sqrt(result['density']) * 1e12:.3f} | "
                f"{result['density'] / (4 * BOLTZMANN * temperature * result['gm']):.3f} | "
                f"{result['spots']['10meg'] / result['spots']['100k']:.4f} |")
    lines += [
        "",
        f"Sources: sigma = sqrt(S_id / (2 TS)) from the reset phase, the phase whose sample "
        f"carries the largest weight; the integrate densities differ by at most "
        f"{max_density_change(densities) * 100:.2f} %, so the sources are not switched by phase.",
        "",
        "| Device | Source | Nodes | sigma (nA) |",
        "|---|---|---|---|",
        f"| M1 | Inm1 | xdut.xcore.xota.d1 to xdut.xcore.xota.tail | {sigmas['m1'] * 1e9:.3f} |",
        f"| M2 | Inm2 | xdut.xcore.xota.o1 to xdut.xcore.xota.tail | {sigmas['m2'] * 1e9:.3f} |",
        f"| M3 | Inm3 | xdut.xcore.xota.d1 to vss | {sigmas['m3'] * 1e9:.3f} |",
        f"| M4 | Inm4 | xdut.xcore.xota.o1 to vss | {sigmas['m4'] * 1e9:.3f} |",
        "",
        f"TS = {TS * 1e9:g} ns holds the density within 3 % up to {0.1 / TS / 1e6:g} MHz. A first-order "
        f"band at the reset loop's {FC_RESET_HZ / 1e6:g} MHz crossover (ota_gain bench at tt) loses "
        f"{hold_loss(FC_RESET_HZ, TS) * 100:.1f} % of its power to the held steps, against "
        f"{hold_loss(FC_RESET_HZ, 5e-9) * 100:.1f} % at 5 ns.",
        "",
        "Operating point of the transient",
        "",
        "Node voltages of the run with the sources at zero, averaged over the kept periods "
        "(end of reset 10 ns before CLK falls, integrate at the sample), against the held "
        "configuration, and each device's density at the transient's own point over its "
        "density at the held point.",
        "",
        "| Case | Phase | TAIL (V) | D1 (V) | O1 (V) | N (V) | OUT (V) | largest change (mV) | S_id ratio M1 M2 M3 M4 |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for case, result in cases:
        for phase in PHASES:
            nodes = result["points"][phase]
            change = max(abs(nodes[node] - held[phase][node]) for node in ("tail", "d1", "o1", "n"))
            ratios = " ".join(f"{transient_densities[case['name']][phase][device]['density'] / densities[phase][device]['density']:.4f}"
                              for device in DEVICES)
            lines.append(f"| {case['label']} | {phase} | {nodes['tail']:.4f} | {nodes['d1']:.4f} | "
                         f"{nodes['o1']:.4f} | {nodes['n']:.4f} | {nodes['out']:.4f} | {change * 1e3:.2f} | {ratios} |")
    lines += [
        "",
        "Source steps and references",
        "",
        "Every seeded source must change its value once per TS over the saved span of each run, "
        "which shows that the delayed sources keep drawing to the end. VCM and VREFP are read in "
        "the run with the sources at zero, at the end of each kept reset and at each sample, as the "
        f"largest distance from their value in the last kept period. Neither may move by more than "
        f"{REFERENCE_LIMIT * 1e6:g} uV.",
        "",
        "| Case | Kept periods | Saved span (us) | Steps of TS | Source changes per run | VCM move (uV) | VREFP move (uV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for case, result in cases:
        start, stop = saved_span(case["periods"])
        steps = result["steps"]
        lines.append(f"| {case['label']} | {case['periods']} | {start * 1e6:g} to {stop * 1e6:g} | "
                     f"{steps['expected']:.0f} | {steps['min']:.0f} to {steps['max']:.0f} | "
                     f"{result['moves']['vcm'] * 1e6:.3f} | {result['moves']['vrefp'] * 1e6:.3f} |")
    lines += [
        "",
        "Output noise",
        "",
        "Input-referred noise is sigma_out Cf / VP, with Cf read back from the deck (20 MIM units "
        "at the corner, no wiring) and VP as EXC just before it falls less EXC at the sample. "
        "The error is rms / sqrt(2 N), and lag 1 is the correlation of consecutive samples "
        "within a run (about 1 / sqrt(pairs) for independent samples).",
        "",
        "| Case | Seeds | Samples | rms at OUT (uV) | Input-referred (fF) | Mean at OUT (uV) | Lag 1 | Pairs | VP (V) | Cf (pF) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for case, result in cases:
        stats = result["stats"]
        scale = result["cf"] / result["vp"] * 1e15
        lines.append(
            f"| {case['label']} | {' '.join(str(seed) for seed in case['seeds'])} | {stats['samples']} | "
            f"{stats['rms'] * 1e6:.2f} +- {stats['rms_err'] * 1e6:.2f} | {stats['rms'] * scale:.4f} +- "
            f"{stats['rms_err'] * scale:.4f} | {stats['mean'] * 1e6:.2f} +- {stats['mean_err'] * 1e6:.2f} | "
            f"{stats['lag1']:.3f} | {stats['lag1_pairs']} | {result['vp']:.5f} | {result['cf'] * 1e12:.4f} |")
    lines += ["", "| Case | Seed | Samples | rms at OUT (uV) | Input-referred (fF) |", "|---|---|---|---|---|"]
    for case, result in cases:
        scale = result["cf"] / result["vp"] * 1e15
        for seed, rms in result["stats"]["per_run"].items():
            lines.append(f"| {case['label']} | {seed} | {case['periods']} | {rms * 1e6:.2f} | {rms * scale:.4f} |")
    return lines


def max_density_change(densities):
    return max(abs(densities["integrate"][device]["density"] / densities["reset"][device]["density"] - 1)
               for device in DEVICES)


def main():
    work = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (work and header and netlist):
        fail("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    work = Path(work)
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15

    try:
        # Run the calibration and the held operating points
        print("noise_check: calibration runs and held operating points", flush=True)
        jobs = run_calibration(work, header)
        jobs.append((work / "op", "op", compose(OPERATING, header, netlist)))
        logs = simulate_all(jobs)
        calibration = measure_calibration(work, logs)
        print(f"noise_check: calibration variance over kT/C {calibration['ratio']:.4f} "
              f"+- {calibration['ratio_err']:.4f}", flush=True)
        if calibration["repeat_max_uv"] != 0:
            raise CheckError("the same seed gave two different calibration runs")
        if abs(calibration["seed_corr"]) > 0.1:
            raise CheckError(f"seeds 501 and 502 correlate by {calibration['seed_corr']:.3f}")
        if calibration["delayed_max_uv"] > 0.01 * calibration["expected_uv"]:
            raise CheckError(f"seed 501 started at {NOISE_START * 1e6:.4f} us departs from seed 501 started "
                             f"at zero by {calibration['delayed_max_uv']:.3g} uV")
        held, held_devices = read_operating_points(logs["op"])

        # Find each device's density at the held points
        print("noise_check: device densities at the held operating points", flush=True)
        logs = simulate_all(run_devices(work, header, netlist, held, "held"))
        densities = measure_devices(logs, "held")
        for phase in PHASES:
            for device, result in densities[phase].items():
                circuit = held_devices[phase][device][1]
                if abs(abs(result["id"]) / abs(circuit) - 1) > 0.01:
                    raise CheckError(f"{device} alone draws {result['id']:.4g} A against "
                                     f"{circuit:.4g} A in the circuit ({phase})")
        sigmas = {device: math.sqrt(densities["reset"][device]["density"] / (2 * TS)) for device in DEVICES}

        # Run the whole readout, quiet and seeded
        count = sum(1 + len(case["seeds"]) for case in CASES)
        print(f"noise_check: {count} transient runs, {PARALLEL} at a time", flush=True)
        logs = simulate_all(run_transients(work, header, netlist, sigmas))
        cases = []
        for case in CASES:
            result = measure_case(work, case)
            result["steps"] = check_source_steps(logs, case)
            cases.append((case, result))

        # Find the densities at the transient's own operating points
        print("noise_check: device densities at the transient operating points", flush=True)
        jobs = []
        for case, result in cases:
            jobs += run_devices(work, header, netlist, result["points"], case["name"])
        logs = simulate_all(jobs)
        transient_densities = {case["name"]: measure_devices(logs, case["name"]) for case in CASES}
    except (CheckError, MeasureError, OSError) as error:
        fail(str(error))

    # Estimate the same sources with the noise bench's charge weights
    estimates = {}
    for case, _ in cases:
        print(f"noise_check: noise bench estimate at {case['label']}", flush=True)
        _, bench = noise.estimate(work / f"estimate_{case['name']}", header, netlist, f"{case['dc']:g}")
        estimates[case["name"]] = bench["pair_mirror_thermal_ff"]

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_hours = (usage.ru_utime + usage.ru_stime) / 3600
    print(f"noise_check: {cpu_hours:.2f} CPU hours", flush=True)

    lines = table_lines(calibration, held, held_devices, densities, transient_densities, cases,
                        temperature, sigmas, cpu_hours)
    lines += ["", "Against the noise bench (benches/noise.py), which weights the same channel "
              "thermal noise of M1 to M4 by the frozen island charges. The error of the ratio "
              "is that of the transient rms.", "",
              "| Die | Samples | Transient (fF) | Estimate (fF) | Estimate over transient | Within 15 % |",
              "|---|---|---|---|---|---|"]
    for case, result in cases:
        scale = result["cf"] / result["vp"] * 1e15
        stats = result["stats"]
        measured = stats["rms"] * scale
        ratio = estimates[case["name"]] / measured
        lines.append(f"| {case['label']} | {stats['samples']} | {measured:.3f} +- {stats['rms_err'] * scale:.3f} | "
                     f"{estimates[case['name']]:.3f} | {ratio:.3f} +- {ratio * stats['rms_err'] / stats['rms']:.3f} | "
                     f"{'yes' if abs(ratio - 1) <= 0.15 else 'no'} |")
    (work / TABLE).write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)

    figures = {
        "cal_ratio": calibration["ratio"],
        "cal_ratio_err": calibration["ratio_err"],
        "cal_seed_corr": calibration["seed_corr"],
        "cal_repeat_max_uv": calibration["repeat_max_uv"],
        "cal_late_seed_max_uv": calibration["late_max_uv"],
        "cal_delayed_ratio": calibration["delayed_ratio"],
        "cal_delayed_ratio_err": calibration["delayed_ratio_err"],
        "cal_delayed_max_uv": calibration["delayed_max_uv"],
    }
    for device in DEVICES:
        reset = densities["reset"][device]
        figures[f"{device}_in_pa_rthz"] = math.sqrt(reset["density"]) * 1e12
        figures[f"{device}_int_in_pa_rthz"] = math.sqrt(densities["integrate"][device]["density"]) * 1e12
        figures[f"{device}_gm_us"] = reset["gm"] * 1e6
        figures[f"{device}_sigma_na"] = sigmas[device] * 1e9
    for case, result in cases:
        suffix = "" if case["name"] == "0" else f"_{case['name']}"
        stats = result["stats"]
        scale = result["cf"] / result["vp"] * 1e15
        figures[f"noise_check{suffix}_ff"] = stats["rms"] * scale
        figures[f"noise_check{suffix}_err_ff"] = stats["rms_err"] * scale
        figures[f"noise_check{suffix}_uv"] = stats["rms"] * 1e6
        figures[f"samples{suffix}"] = stats["samples"]
        figures[f"lag1{suffix}"] = stats["lag1"]
        figures[f"vp{suffix}_v"] = result["vp"]
        figures[f"vcm_move{suffix}_uv"] = result["moves"]["vcm"] * 1e6
        figures[f"vrefp_move{suffix}_uv"] = result["moves"]["vrefp"] * 1e6
        for seed, rms in stats["per_run"].items():
            figures[f"seed{seed}_ff"] = rms * scale
        figures[f"estimate{suffix}_ff"] = estimates[case["name"]]
        figures[f"estimate_ratio{suffix}"] = estimates[case["name"]] / (stats["rms"] * scale)
        figures[f"estimate_ratio{suffix}_err"] = figures[f"estimate_ratio{suffix}"] * stats["rms_err"] / stats["rms"]
    figures["cf_pf"] = cases[0][1]["cf"] * 1e12
    for name, value in figures.items():
        if not math.isfinite(value):
            fail(f"{name} came out as {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
