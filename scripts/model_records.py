#!/usr/bin/env python3
# Model records

import datetime
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import readout_model as model  # noqa: E402
from model import die_stray  # noqa: E402

CONFIG = "benches/model_records.toml"
WORK = ROOT / "build" / "model_records"
RECORDS = ROOT / "records"
FIGURES = ROOT / "doc" / "figures"
FIT_CORNERS = {"tt_m20c": -20, "tt_0c": 0, "tt": 27, "tt_50c": 50, "tt_85c": 85}
CPS_CORNERS = {"tt_cps0": 0.0, "tt_cps20": 20e-12}
COMMAND = "make model-records"
FAULT = "tests/faults/bias_half_resistor.patch"
FAULT_COPY = WORK / "fault_copy"


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else None


def header(title, source):
    commit = git("rev-parse", "HEAD") or "unknown (git failed)"
    if git("status", "--porcelain"):
        commit += " with uncommitted changes"
    now = datetime.datetime.now(datetime.timezone.utc)
    return [title, "", f"Command: {COMMAND}", f"Date:    {now:%Y-%m-%d %H:%M} UTC",
            f"Commit:  {commit}", f"Source:  {source}",
            "Written by scripts/model_records.py."]


def simulate(bench, corner, project=ROOT):
    folder = WORK / f"{bench}_{corner}" if project == ROOT else WORK / f"fault_{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    print(f"model-records: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=project, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return None, f"signoff sim exit {result.returncode}, see {folder / 'signoff.out'}"
    return folder / "spec" / bench / corner, None


def faulty_copy():
    """The project's files with the model-moving fault, its netlists and the drawn core."""
    if FAULT_COPY.exists():
        shutil.rmtree(FAULT_COPY)
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    for name in listed:
        if (ROOT / name).is_file():
            (FAULT_COPY / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, FAULT_COPY / name)
    (FAULT_COPY / "build").mkdir()
    shutil.copy2(ROOT / "build" / "core.gds", FAULT_COPY / "build" / "core.gds")
    for command in (["patch", "-p1", "-i", FAULT], ["make", "netlists"]):
        result = subprocess.run(command, cwd=FAULT_COPY, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"{' '.join(command)} failed in the copy: {result.stdout}{result.stderr}")
    print(f"model-records: {FAULT} applied to a copy in {FAULT_COPY.relative_to(ROOT)}", flush=True)


def fitted(folder):
    return model.read_parameters(folder / "model_parameters.txt")


def circuit_gain_error(folder):
    text = (folder / "post.log").read_text()
    found = re.findall(r"^gain_error_pct = (\S+)$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} gain_error_pct lines in {folder / 'post.log'}")
    return float(found[0])


def write(name, lines, failures):
    lines = list(lines)
    lines += ["", "Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    path = RECORDS / name
    path.write_text("\n".join(lines) + "\n")
    print(f"model-records: wrote {path.relative_to(ROOT)}", flush=True)


def plot(name, draw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.2))
    draw(axes)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(FIGURES / name, dpi=110)
    plt.close(figure)
    print(f"model-records: drew doc/figures/{name}", flush=True)


def linearity_record(parameters, failures):
    lines = header("Model linearity over -2 pF to +2 pF, 1000 points",
                   "parameters fitted by benches/model.py --fit-only at tt, 27 C, extracted core")
    if parameters is None:
        lines += ["Result:  failed, no parameters at tt"]
        write("model_linearity.txt", lines, failures)
        return False
    dc = np.linspace(-2e-12, 2e-12, 1000)
    volts = model.vout(parameters, dc)
    slope, offset, residual = model.transfer_fit(dc, volts)
    error = 100 * (slope / model.ideal_slope(parameters) - 1)
    lines += [f"Result:  gain error {error:+.4f} %, largest INL {np.max(np.abs(residual)) * 1e3:.4f} mV "
              f"at dC = {dc[np.argmax(np.abs(residual))] * 1e12:+.3f} pF", "",
              "| dC (pF) | VOUT (V) | INL (mV) |", "|---|---|---|"]
    lines += [f"| {x * 1e12:+.4f} | {v:.6f} | {r * 1e3:+.5f} |" for x, v, r in zip(dc, volts, residual)]
    write("model_linearity.txt", lines, failures)

    def draw(axes):
        axes.plot(dc * 1e12, residual * 1e6)
        axes.set_xlabel("Cx - Cref (pF)")
        axes.set_ylabel("INL (uV)")
        axes.set_title("Model INL at tt, 27 C (make model-records)", fontsize=9)
    plot("model_inl.png", draw)
    return True


def cps_record(parameters, circuit, failures):
    lines = header("Model gain error against the stray on SENSE",
                   "parameters at tt, 27 C (benches/model.py --fit-only), and the transfer_cps bench "
                   "at tt with the die's stray at 0 and 20 pF, extracted core")
    if parameters is None:
        lines += ["Result:  failed, no parameters at tt"]
        write("model_cps.txt", lines, failures)
        return False

    # The model's Cps holds the die's stray and the wiring on SENSE.
    wiring = parameters.cps_f - die_stray()
    strays = np.linspace(0, 20e-12, 21)
    errors = [model.gain_error_pct(parameters, cps=stray + wiring) for stray in strays]
    rows = ["", "| Die stray (pF) | Model gain error (%) |", "|---|---|"]
    rows += [f"| {stray * 1e12:.0f} | {value:+.5f} |" for stray, value in zip(strays, errors)]

    checks = ["", "Transistor runs (transfer_cps, three points at -2, 0 and +2 pF)", "",
              "| Die stray (pF) | Circuit gain error (%) | Model gain error (%) | Difference (%) |",
              "|---|---|---|---|"]
    compared = {}
    for corner, stray in CPS_CORNERS.items():
        value = circuit.get(corner)
        predicted = model.gain_error_pct(parameters, cps=stray + wiring)
        if value is None:
            checks.append(f"| {stray * 1e12:.0f} | failed | {predicted:+.5f} | - |")
            continue
        compared[stray] = (value, predicted)
        checks.append(f"| {stray * 1e12:.0f} | {value:+.5f} | {predicted:+.5f} | {value - predicted:+.5f} |")
    if len(compared) == 2:
        (low_c, low_m), (high_c, high_m) = compared[0.0], compared[20e-12]
        result = (f"Result:  from 0 to 20 pF the gain error moves {high_c - low_c:+.4f} % in the circuit "
                  f"and {high_m - low_m:+.4f} % in the model")
    else:
        result = "Result:  failed, a transistor run is missing"
    write("model_cps.txt", lines + [result] + rows + checks, failures)

    def draw(axes):
        axes.plot(strays * 1e12, errors, label="model")
        if compared:
            axes.plot([s * 1e12 for s in compared], [c for c, _ in compared.values()], "o",
                      label="circuit (transfer_cps)")
        axes.set_xlabel("die stray on SENSE (pF)")
        axes.set_ylabel("gain error (%)")
        axes.set_title("Gain error against stray at tt (make model-records)", fontsize=9)
        axes.legend(fontsize=8)
    plot("model_cps.png", draw)
    return len(compared) == 2


def drift_record(fits, failures):
    lines = header("Model output drift over -20 C to 85 C",
                   "parameters fitted by benches/model.py --fit-only at each temperature, "
                   "typical process, 1.8 V, extracted core")
    if 27 not in fits:
        lines += ["Result:  failed, no parameters at 27 C"]
        write("model_drift.txt", lines, failures)
        return False
    levels = (-2e-12, 0.0, 2e-12)
    reference = model.vout(fits[27], np.array(levels))
    rows = ["", "| Temperature (C) | A0 above / below VCM (dB) | q_inj (fC) | i_leak at +/- full scale (pA) "
            "| Gain error (%) | VOUT - VOUT(27 C) at -2 / 0 / +2 pF (mV) |", "|---|---|---|---|---|---|"]
    drifts = {}
    for temp in sorted(fits):
        p = fits[temp]
        volts = model.vout(p, np.array(levels))
        drifts[temp] = (volts - reference) * 1e3
        rows.append(f"| {temp:g} | {20 * np.log10(p.a0_pos):.1f} / {20 * np.log10(p.a0_neg):.1f} | "
                    f"{p.q_inj_c * 1e15:+.3f} | {p.i_leak_pos_a * 1e12:+.2f} / {p.i_leak_neg_a * 1e12:+.2f} | "
                    f"{model.gain_error_pct(p):+.4f} | "
                    + " / ".join(f"{value:+.4f}" for value in drifts[temp]) + " |")
    missing = [temp for temp in FIT_CORNERS.values() if temp not in fits]
    largest = max(abs(value) for values in drifts.values() for value in values)
    result = (f"Result:  largest drift {largest:.4f} mV over {min(fits):g} C to {max(fits):g} C"
              + (f", no parameters at {', '.join(f'{t:g} C' for t in missing)}" if missing else ""))
    write("model_drift.txt", lines + [result] + rows, failures)

    def draw(axes):
        temps = sorted(drifts)
        for index, level in enumerate(levels):
            axes.plot(temps, [drifts[t][index] for t in temps], "o-", label=f"{level * 1e12:+.0f} pF")
        axes.set_xlabel("temperature (C)")
        axes.set_ylabel("VOUT - VOUT(27 C) (mV)")
        axes.set_title("Model drift at tt, 1.8 V (make model-records)", fontsize=9)
        axes.legend(fontsize=8, title="Cx - Cref", title_fontsize=8)
    plot("model_drift.png", draw)
    return not missing


def fault_record(clean, faulty, failures):
    lines = header("Model parameters with the bias resistor at half its length",
                   f"benches/model.py --fit-only at tt on the project and on a copy with {FAULT}, "
                   "extracted core")
    if clean is None or faulty is None:
        lines += ["Result:  failed, a fit is missing"]
        write("model_fault.txt", lines, failures)
        return False
    rows = ["", "| Parameter | Project | With the fault |", "|---|---|---|"]
    for name in model.NAMES:
        rows.append(f"| {name} | {getattr(clean, name):.6g} | {getattr(faulty, name):.6g} |")
    rows += ["", "| Figure of the model | Project | With the fault |", "|---|---|---|",
             f"| gain error (%) | {model.gain_error_pct(clean):+.4f} | {model.gain_error_pct(faulty):+.4f} |",
             f"| noise per sample (fF) | {model.noise_ff(clean):.4f} | {model.noise_ff(faulty):.4f} |"]
    result = (f"Result:  A0 above VCM moves from {20 * np.log10(clean.a0_pos):.2f} to "
              f"{20 * np.log10(faulty.a0_pos):.2f} dB, the amplifier noise at OUT from "
              f"{clean.v_amp_out_v * 1e6:.1f} to {faulty.v_amp_out_v * 1e6:.1f} uV")
    write("model_fault.txt", lines + [result] + rows, failures)
    return True


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    RECORDS.mkdir(exist_ok=True)
    FIGURES.mkdir(parents=True, exist_ok=True)
    failures = []
    try:
        faulty_copy()
        copied = True
    except (RuntimeError, OSError, subprocess.CalledProcessError) as error:
        failures.append(f"fault copy: {error}")
        copied = False
    jobs = [("model_fit", corner, ROOT) for corner in FIT_CORNERS]
    jobs += [("transfer_cps", corner, ROOT) for corner in CPS_CORNERS]
    if copied:
        jobs.append(("model_fit", "tt", FAULT_COPY))
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(jobs, pool.map(lambda job: simulate(*job), jobs)))

    faulty = None
    if copied:
        folder, problem = results[("model_fit", "tt", FAULT_COPY)]
        try:
            if problem:
                raise ValueError(problem)
            faulty = fitted(folder)
        except (ValueError, OSError, model.ParameterError) as error:
            failures.append(f"model_fit at tt with the fault: {error}")

    fits = {}
    for corner, temp in FIT_CORNERS.items():
        folder, problem = results[("model_fit", corner, ROOT)]
        try:
            if problem:
                raise ValueError(problem)
            fits[temp] = fitted(folder)
        except (ValueError, OSError, model.ParameterError) as error:
            failures.append(f"model_fit at {corner}: {error}")
    circuit = {}
    for corner in CPS_CORNERS:
        folder, problem = results[("transfer_cps", corner, ROOT)]
        try:
            if problem:
                raise ValueError(problem)
            circuit[corner] = circuit_gain_error(folder)
        except (ValueError, OSError) as error:
            failures.append(f"transfer_cps at {corner}: {error}")

    complete = [linearity_record(fits.get(27), failures),
                cps_record(fits.get(27), circuit, failures),
                drift_record(fits, failures),
                fault_record(fits.get(27), faulty, failures)]
    for failure in failures:
        print(f"model-records: failed: {failure}", file=sys.stderr)
    if failures or not all(complete):
        sys.exit(1)


if __name__ == "__main__":
    main()
