#!/usr/bin/env python3
"""Readout model, fitted to block runs and whole-circuit runs and held against the whole circuit."""
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import readout_model as model  # noqa: E402

AGREEMENT_DC = (-2e-12, -1e-12, 0.0, 1e-12, 2e-12)
HOLD_DC = (2e-12, -2e-12)
TEST_CHARGE_V = (0.9, -0.9)
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
VALUE = re.compile(r"^([+-]?[0-9.]+(?:e[+-]?[0-9]+)?)([fpnuma]?)$", re.I)
NUMBER = r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)"

# S_AZ opens about 20 ns after CLK falls at 145 us, and the sample is taken at 149.99 us.
T_INT_S = 4.97e-6
SAMPLE_S = 149.99e-6
HOLD_MID_S = 199.99e-6
HOLD_END_S = 249.99e-6

# unit capacitors of the core: count and drawn side in um
UNIT_COUNTS = {"cref": (20, 11.03), "cf": (20, 11.03), "cos": (25, 22.21)}
PAIRS = {"cref": ("sense", "refd"), "cf": ("sense", "p"), "cos": ("n", "sense")}


class BenchError(Exception):
    pass


WHOLE = """Readout model check, {title}
.include {header}
.include {netlist}
.include {root}/spice/readout.spice
.include {root}/benches/sensor.spice
.param cref_wiring = {cref_wiring:.6e} cf_wiring = {cf_wiring:.6e}
.include {root}/benches/fixture.spice

Xdie exc sense sensor cx={{cref_corner + {dc:.6e}}}
Vclk clk_src 0 {clock}
Rclk clk_src clk 50

.control
set num_threads=1
save out
tran 20n {stop} {start} 0.5u
meas tran vout_sample find v(out) at={sample}
{more}
.endc
.end
"""

# reset held while the references settle, then five clocked periods, sampled at
# the end of the fifth integrate phase
CLOCKED = "pulse({vdd} 0 105u 5n 5n 4.995u 10u)"
# reset held while the references settle, then one integrate phase, held on
ONE_TRANSITION = "pwl(0 {vdd} 145u {vdd} 145.005u 0)"

HELD = """Readout held integrate configuration, A0 and Cin in place
.include {header}
.include {netlist}
.include {root}/benches/sensor.spice
.param cap_unit = {{sw_cap_mim_ca*(11.03 + sw_cap_mim_dw*1e6)*(11.03 + sw_cap_mim_dw*1e6)}}
.param cref_corner = {{20*cap_unit + {cref_wiring:.6e}}}
.param step_v = {step}

* supply and system references
Vdd vdd 0 {{vdd}}
Vcm_ref vcm_src 0 {{0.6 + 0}}
Rcm_ref vcm_src vcm 100
Ccm_ref vcm 0 100n
Vp_ref vrefp_src 0 {{0.9 + 0}}
Rp_ref vrefp_src vrefp 100
Cp_ref vrefp 0 100n

* integrate phase held
Vp1 p1 0 0
Vp1b p1b 0 {{vdd}}
Vp1e p1e 0 0
Vp1eb p1eb 0 {{vdd}}
Vp2 p2 0 {{vdd}}
Vp2b p2b 0 0
Vdrv drv 0 0
Vdrvb drvb 0 {{vdd}}

xbias vdd 0 vbp vbn bias
xexc vdd vrefp 0 drvb exc driver
xrefd vdd vrefp 0 drv refd driver
xcore vdd 0 vcm sense out refd vbp vbn p1 p1b p1e p1eb p2 p2b core
Xdie exc sense sensor cx={{cref_corner}}
Cload out 0 35p

* DC paths for the operating point, opened before the test charge
Vopen open 0 pwl(0 1 0.4u 1 0.5u 0)
Rdc_sense sense sense_dc 1e9
Sdc_sense sense_dc vcm open 0 dcpath
Rdc_n xcore.n n_dc 1e9
Sdc_n n_dc out open 0 dcpath
Rdc_zr {zr} zr_dc 1e3
Sdc_zr zr_dc {z} open 0 dcpath
Rdc_lr {lr} lr_dc 1e3
Sdc_lr lr_dc out open 0 dcpath
.model dcpath sw vt=0.5 vh=0 ron=1 roff=1e20

* test charge into the sense node
Vtest test 0 pwl(0 0 1u 0 2u {{step_v}})
Ctest test sense 2p

* N and SENSE against VCM, times 1000, so that the measures keep their digits
Bn_diff n_diff 0 v=1000*(v(xcore.n) - v(vcm))
Bsense_diff sense_diff 0 v=1000*(v(sense) - v(vcm))

* read-back of the MIM parameters
Vmim_ca mim_ca 0 {{sw_cap_mim_ca*1e15}}
Rmim_ca mim_ca 0 1meg
Vmim_dw mim_dw 0 {{sw_cap_mim_dw*1e6}}
Rmim_dw mim_dw 0 1meg

.options gmin=1e-15
.control
set num_threads=1
set numdgt=12
option reltol=1e-7 vntol=1e-10 abstol=1e-14
save out n_diff sense_diff vcm mim_ca mim_dw
op
let op_error_mv = (v(out) - v(vcm))*1000
let held_op_error_mv = (v(out) - v(vcm))*1000
let held_mim_ca_ff_um2 = v(mim_ca)
let held_mim_dw_um = v(mim_dw)
print held_op_error_mv held_mim_ca_ff_um2 held_mim_dw_um
tran 5n 10u 0 5n
meas tran out_before find v(out) at=0.95u
meas tran sense_before find v(sense_diff) at=0.95u
meas tran n_before find v(n_diff) at=0.95u
meas tran out_settled find v(out) at=8u
meas tran out_after find v(out) at=10u
meas tran sense_after find v(sense_diff) at=10u
meas tran n_after find v(n_diff) at=10u
let held_d_out_v = out_after - out_before
let held_d_sense_v = (sense_after - sense_before)/1000
let held_d_n_v = (n_after - n_before)/1000
let held_creep_v = out_after - out_settled
print held_d_out_v held_d_sense_v held_d_n_v held_creep_v
.endc
.end
"""


def run_folder():
    work = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (work and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    return Path(work), header, netlist


def parse_value(text, where):
    match = VALUE.match(text)
    if not match:
        raise BenchError(f"{where}: unreadable value {text}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def instance_size(words, where):
    sizes = {}
    for word in words:
        key, equals, text = word.partition("=")
        if equals and key.lower() in ("w", "l"):
            sizes[key.lower()] = parse_value(text, where)
    if set(sizes) != {"w", "l"}:
        raise BenchError(f"{where}: MIM instance without w and l")
    return sizes["w"], sizes["l"]


def read_core(text):
    """MIM units and extracted capacitors of the core, by net pair."""
    body = re.search(r"^\.subckt\s+core\b.*?^\.ends\b", text, re.I | re.M | re.S)
    if not body:
        raise BenchError("no .subckt core in the netlist")
    units = {}
    wiring = {}
    sense_other = 0.0
    for number, line in enumerate(body.group(0).splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"core line {number}"
        first = words[0][0].lower()
        if first == "x" and any("cap_mim" in word.lower() for word in words):
            pair = frozenset(word.lower() for word in words[1:3])
            units.setdefault(pair, []).append(instance_size(words, where))
        elif first == "c":
            if len(words) < 4:
                raise BenchError(f"{where}: capacitor without a value")
            nets = frozenset(word.lower() for word in words[1:3])
            value = parse_value(words[3], where)
            wiring[nets] = wiring.get(nets, 0.0) + value
            if "sense" in nets and not any(nets == frozenset(pair) for pair in PAIRS.values()):
                sense_other += value
    return units, wiring, sense_other


def capacitor_in(path, pattern):
    match = re.search(pattern, path.read_text(), re.M | re.I)
    if not match:
        raise BenchError(f"no stray capacitor on SENSE found in {path.name}")
    return parse_value(match.group(1), path.name)


def die_stray():
    """The die's stray on SENSE, the sensor's default."""
    return capacitor_in(ROOT / "benches/sensor.spice", r"^\.subckt\s+sensor\b.*\bcps=(\S+)")


def read_fixture_strays():
    """Stray capacitance on SENSE outside the core: the die's and the top wire's."""
    return die_stray() + capacitor_in(ROOT / "spice/readout.spice", r"^Cw_sense\s+SENSE\s+VSS\s+(\S+)")


def as_built(netlist):
    units, wiring, sense_other = read_core(Path(netlist).read_text())
    values = {}
    for name, (count, side) in UNIT_COUNTS.items():
        pair = frozenset(PAIRS[name])
        found = units.get(pair, [])
        if len(found) != count or any(abs(w - side) > 1e-3 or abs(l - side) > 1e-3 for w, l in found):
            raise BenchError(f"{name}: expected {count} MIM units of {side} um, found {len(found)}")
        values[name + "_wiring"] = wiring.get(pair, 0.0)
    values["sense_other"] = sense_other
    return values


def reset_nodes(netlist):
    """The reset Miller bank and reset load, which float in integrate.

    The held decks tie them to the nodes they join in reset for the
    operating point only, through 1 kohm, because ngspice needs gmin stepping
    for the operating point with the tight tolerances of these decks
    otherwise.
    """
    text = Path(netlist).read_text().lower()
    if re.search(r"\bxota_zr\b", text):
        return {"z": "xcore.xota_z", "zr": "xcore.xota_zr", "lr": "xcore.xota_lr"}
    if re.search(r"^\s*\.subckt\s+ota\b", text, re.M):
        return {"z": "xcore.xota.z", "zr": "xcore.xota.zr", "lr": "xcore.xota.lr"}
    raise BenchError("no reset Miller bank found in the netlist")


def run_deck(work, name, text):
    deck = work / f"{name}.sp"
    deck.write_text(text)
    print(f"model: running {name}", flush=True)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (work / f"{name}.log").write_text(output)
    failed = re.search(r"^\s*error|simulation interrupted|aborted|failed", output, re.I | re.M)
    if run.returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {name}, see {name}.log")
    return output


def measured(output, key, name):
    matches = re.findall(rf"^{key}\s*=\s*{NUMBER}", output, re.M)
    if len(matches) != 1:
        raise BenchError(f"{name}: {len(matches)} values of {key}, expected one")
    return float(matches[0])


def whole_deck(context, title, dc, clock, stop, more=""):
    return WHOLE.format(title=title, dc=dc, clock=clock.format(vdd="{vdd}"), stop=stop,
                        start="149u", sample=f"{SAMPLE_S:.6g}", more=more, **context)


def hold_lines():
    return (f"meas tran vout_mid find v(out) at={HOLD_MID_S:.6g}\n"
            f"meas tran vout_end find v(out) at={HOLD_END_S:.6g}")


def noise_deck(context):
    """The noise bench's own deck on this netlist."""
    text = (ROOT / "benches/noise.spice").read_text()
    title, _, rest = text.partition("\n")
    wiring = f".param cref_wiring = {context['cref_wiring']:.6e} cf_wiring = {context['cf_wiring']:.6e}"
    if ".include build/core_as_built.spice" not in rest or ".include benches/sensor.spice" not in rest:
        raise BenchError("the noise deck no longer includes the files that the model replaces")
    rest = rest.replace(".include build/core_as_built.spice", wiring)
    rest = rest.replace(".include benches/", f".include {ROOT}/benches/")

    # Tie the reset Miller bank and reset load, which float in integrate, as the held decks do.
    if rest.count(".control") != 1:
        raise BenchError("the noise deck does not have one .control block")
    nodes = reset_nodes(context["netlist"])
    ties = f"Rdc_zr {nodes['zr']} {nodes['z']} 1e9 noisy=0\nRdc_lr {nodes['lr']} out 1e9 noisy=0\n\n"
    rest = rest.replace(".control", ties + ".control")
    return f"{title}\n.include {context['header']}\n.include {context['netlist']}\n{rest}"


def main():
    parser = argparse.ArgumentParser(description="Fit the readout model and hold it against the circuit.")
    parser.add_argument("--fit-only", action="store_true",
                        help="run the fitting runs and fit, without the five agreement points")
    arguments = parser.parse_args()
    points = () if arguments.fit_only else AGREEMENT_DC

    work, header, netlist = run_folder()
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    built = as_built(netlist)
    strays = read_fixture_strays()
    context = dict(header=header, netlist=netlist, root=ROOT,
                   cref_wiring=built["cref_wiring"], cf_wiring=built["cf_wiring"])
    print(f"model: wiring Cref {built['cref_wiring'] * 1e15:.1f} fF, Cf {built['cf_wiring'] * 1e15:.1f} fF, "
          f"Cos {built['cos_wiring'] * 1e15:.1f} fF, other on SENSE {built['sense_other'] * 1e15:.1f} fF",
          flush=True)

    # block runs, whole-circuit fitting runs and agreement points, all independent
    jobs = {}
    for step in TEST_CHARGE_V:
        jobs[f"held_{'pos' if step < 0 else 'neg'}"] = HELD.format(step=step, **reset_nodes(netlist),
                                                                   **context)
    jobs["noise"] = noise_deck(context)
    jobs["charge"] = whole_deck(context, "injected charge, Cx at Cref", 0.0, ONE_TRANSITION,
                                f"{SAMPLE_S:.6g}")
    for dc in HOLD_DC:
        jobs[f"hold_{'pos' if dc > 0 else 'neg'}"] = whole_deck(
            context, f"hold at dC = {dc * 1e12:+.0f} pF", dc, ONE_TRANSITION,
            f"{HOLD_END_S:.6g}", hold_lines())
    for dc in points:
        jobs[f"point_{dc * 1e12:+.1f}pF"] = whole_deck(
            context, f"dC = {dc * 1e12:+.1f} pF", dc, CLOCKED, f"{SAMPLE_S:.6g}")
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(run_deck, work, name, text) for name, text in jobs.items()}
        outputs = {name: future.result() for name, future in futures.items()}

    # A0 and Cin in place, each output sign
    gains = {}
    ratios = {}
    mim = None
    for sign in ("pos", "neg"):
        name = f"held_{sign}"
        op = {key: measured(outputs[name], "held_" + key, name)
              for key in ("op_error_mv", "mim_ca_ff_um2", "mim_dw_um")}
        if abs(op["op_error_mv"]) > 20:
            raise BenchError(f"{name}: OUT sits {op['op_error_mv']:.1f} mV from VCM at the operating point")
        mim = op
        step = {key: measured(outputs[name], "held_" + key, name)
                for key in ("d_out_v", "d_sense_v", "d_n_v", "creep_v")}
        if (step["d_out_v"] > 0) != (sign == "pos") or abs(step["d_out_v"]) < 0.2:
            raise BenchError(f"{name}: the output moved {step['d_out_v']:.3f} V, not a full-scale step")
        if abs(step["creep_v"]) > 1e-4 * abs(step["d_out_v"]):
            raise BenchError(f"{name}: the output still moves {step['creep_v'] * 1e6:.2f} uV after 7 us")
        gains[sign] = -step["d_out_v"] / step["d_n_v"]
        ratios[sign] = step["d_n_v"] / step["d_sense_v"]
        print(f"model: {name} output step {step['d_out_v']:+.4f} V, N {step['d_n_v'] * 1e6:+.3f} uV, "
              f"SENSE {step['d_sense_v'] * 1e6:+.3f} uV", flush=True)

    unit_small = mim["mim_ca_ff_um2"] * 1e-15 * (11.03 + mim["mim_dw_um"]) ** 2
    unit_large = mim["mim_ca_ff_um2"] * 1e-15 * (22.21 + mim["mim_dw_um"]) ** 2
    cref = 20 * unit_small + built["cref_wiring"]
    cf = 20 * unit_small + built["cf_wiring"]
    cos = 25 * unit_large + built["cos_wiring"]
    cin = {sign: cos * (1 / ratio - 1) for sign, ratio in ratios.items()}
    cps = strays + built["sense_other"]

    # Take the leakage from the second half of each hold, once VREFP has
    # recovered from the drive step.
    holds = {}
    for sign in ("pos", "neg"):
        name = f"hold_{sign}"
        middle = measured(outputs[name], "vout_mid", name)
        end = measured(outputs[name], "vout_end", name)
        holds[sign] = (middle, cf * (end - middle) / (HOLD_END_S - HOLD_MID_S))
    offset_v = measured(outputs["charge"], "vout_sample", "charge") - 0.6

    # amplifier noise in excess of kT/C
    kt = model.BOLTZMANN * (temp_c + model.KELVIN)
    noise_uv = {key: measured(outputs["noise"], key, "noise") for key in ("cos_uv", "sense_uv", "out_uv")}
    excess = (noise_uv["cos_uv"] * 1e-6) ** 2 - kt / (cos + (cin["pos"] + cin["neg"]) / 2)
    if excess < 0:
        print("model: the noise on Cos lies below kT/(Cos + Cin); the amplifier term is set to zero")

    parameters = model.Parameters(
        temp_c=temp_c, vp_v=0.9, vcm_v=0.6, cref_f=cref, cf_f=cf, cos_f=cos, cps_f=cps,
        cin_pos_f=cin["pos"], cin_neg_f=cin["neg"], a0_pos=gains["pos"], a0_neg=gains["neg"],
        q_inj_c=0.0,
        i_leak_pos_a=holds["pos"][1], i_leak_neg_a=holds["neg"][1],
        v_hold_pos_v=holds["pos"][0], v_hold_neg_v=holds["neg"][0], t_int_s=T_INT_S,
        v_amp_reset_v=math.sqrt(max(excess, 0.0)), v_amp_out_v=noise_uv["out_uv"] * 1e-6)
    def offset_miss(charge):
        return float(model.vout(parameters.replace(q_inj_c=charge), 0.0)) - (0.6 + offset_v)

    bound = 100 * cf * (abs(offset_v) + 1e-3)
    parameters = parameters.replace(q_inj_c=brentq(offset_miss, -bound, bound, xtol=1e-22))
    model.write_parameters(parameters, work / "model_parameters.txt",
                           header=[f"fitted at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}, "
                                   f"{temp_c:g} C, from the block and whole-circuit runs "
                                   "of benches/model.py"])

    # model against the whole circuit
    if points:
        print("model:   dC (pF)   circuit (V)   model (V)   difference (mV)")
    differences = []
    for dc in points:
        name = f"point_{dc * 1e12:+.1f}pF"
        circuit = measured(outputs[name], "vout_sample", name)
        predicted = float(model.vout(parameters, dc))
        differences.append(abs(circuit - predicted) * 1e3)
        print(f"model: {dc * 1e12:+9.2f} {circuit:12.6f} {predicted:11.6f} {(circuit - predicted) * 1e3:+14.4f}")

    p = parameters
    figures = {
        "a0_pos_db": 20 * math.log10(p.a0_pos), "a0_neg_db": 20 * math.log10(p.a0_neg),
        "cin_pos_pf": p.cin_pos_f * 1e12, "cin_neg_pf": p.cin_neg_f * 1e12,
        "cos_pf": p.cos_f * 1e12, "cf_pf": p.cf_f * 1e12, "cref_pf": p.cref_f * 1e12,
        "cps_pf": p.cps_f * 1e12, "q_inj_fc": p.q_inj_c * 1e15,
        "i_leak_pos_pa": p.i_leak_pos_a * 1e12, "i_leak_neg_pa": p.i_leak_neg_a * 1e12,
        "v_amp_reset_uv": p.v_amp_reset_v * 1e6, "v_amp_out_uv": p.v_amp_out_v * 1e6,
        "model_gain_error_pct": model.gain_error_pct(p), "model_noise_ff": model.noise_ff(p),
    }
    if points:
        figures["agree_mv"] = max(differences)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ParameterError, OSError) as error:
        sys.exit(f"model: {error}")
