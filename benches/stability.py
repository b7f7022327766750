#!/usr/bin/env python3
"""Readout loop gain, reset and integrate configurations."""
import math
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from measure.loopcut import NetlistError, cut_output  # noqa: E402
from measure.loopgain import middlebrook, phase_margin, read_ac  # noqa: E402

# phase levels (share of VDD) and die offset for each configuration
CONFIGS = [
    ("reset", dict(p1=1, p1e=1, p2=0, drv=1, dc="0")),
    ("integrate_pos", dict(p1=0, p1e=0, p2=1, drv=0, dc="2e-12")),
    ("integrate_neg", dict(p1=0, p1e=0, p2=1, drv=0, dc="-2e-12")),
]

DECK = """Readout loop gain, {name} configuration
.include {header}
.include {netlist}
.include {root}/benches/sensor.spice
.param vinj=1 iinj=0
.param cap_unit = {{sw_cap_mim_ca*(11.03 + sw_cap_mim_dw*1e6)*(11.03 + sw_cap_mim_dw*1e6)}}
.param cref_corner = {{20*cap_unit}}

* supply and system references
Vdd vdd 0 {{vdd}}
Vcm_ref vcm_src 0 {{0.6 + 0}}
Rcm_ref vcm_src vcm 100
Ccm_ref vcm 0 100n
Vp_ref vrefp_src 0 {{0.9 + 0}}
Rp_ref vrefp_src vrefp 100
Cp_ref vrefp 0 100n

* phases held for this configuration
Vp1 p1 0 {{{p1}*vdd}}
Vp1b p1b 0 {{{p1b}*vdd}}
Vp1e p1e 0 {{{p1e}*vdd}}
Vp1eb p1eb 0 {{{p1eb}*vdd}}
Vp2 p2 0 {{{p2}*vdd}}
Vp2b p2b 0 {{{p2b}*vdd}}
Vdrv drv 0 {{{drv}*vdd}}
Vdrvb drvb 0 {{{drvb}*vdd}}

xbias vdd 0 vbp vbn bias
xexc vdd vrefp 0 drvb exc driver
xrefd vdd vrefp 0 drv refd driver
xcore vdd 0 vcm sense out refd vbp vbn p1 p1b p1e p1eb p2 p2b core
Xdie exc sense sensor cx={{cref_corner + {dc}}}
Cload out 0 35p

* the sense node has no DC path in integrate
Rdc_sense sense vcm 1e9

.options sparse gmin=1e-15
.control
set num_threads=1
op
let op_error_mv = (v(out) - v(vcm))*1000
print op_error_mv
ac dec 40 1k 1g
wrdata {name}_v.dat v(xcore.otao) v(out)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1k 1g
wrdata {name}_i.dat i(v.xcore.vprobe)
.endc
.end
"""


def schematic_fingers():
    """Output fingers of the schematic core, which the cut must match."""
    path = os.path.join(ROOT, "build", "core.spice")
    try:
        text = open(path).read()
    except OSError as error:
        sys.exit(f"stability: cannot read the schematic core: {error}")
    text = re.sub(r"^\*\*(\.subckt core\b)", r"\1", text, flags=re.M | re.I)
    text = re.sub(r"^\*\*(\.ends)\b", r"\1", text, flags=re.M | re.I)
    try:
        return cut_output(text)[1]
    except NetlistError as error:
        sys.exit(f"stability: schematic core: {error}")


def main():
    work = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (work and header and netlist):
        sys.exit("stability: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    # The leakage on N times the DC path from OUT moves the integrate point,
    # some 25 mV at ff_hot through 1 Gohm, so the path is 100 Mohm, which
    # leaves the loop at its crossover alone. The reset Miller bank and reset
    # load float in integrate, and at slow devices with low passives the
    # operating point fails without a path.
    probes = ["Vprobe OTAO OUT dc 0 ac {vinj}",
              "Iprobe 0 OUT dc 0 ac {iinj}",
              "Rdc_n N OUT 1e8",
              "Rdc_zr xota_zr xota_z 1e9",
              "Rdc_lr xota_lr OUT 1e9"]
    with open(netlist) as source:
        try:
            broken, moved = cut_output(source.read(), probes)
        except NetlistError as error:
            sys.exit(f"stability: {error}")
    expected = schematic_fingers()
    print(f"stability: loop cut at {moved:g} output fingers, schematic has {expected:g}")
    if moved != expected or moved == 0:
        sys.exit("stability: the cut does not hold every output finger of the amplifier")
    broken_path = os.path.join(work, "cells_broken.spice")
    with open(broken_path, "w") as out:
        out.write(broken)

    margins = []
    for name, levels in CONFIGS:
        values = dict(levels)
        for phase in ("p1", "p1e", "p2", "drv"):
            values[phase + "b"] = 1 - levels[phase]
        deck = DECK.format(name=name, header=header, netlist=broken_path, root=ROOT, **values)
        deck_path = os.path.join(work, f"{name}.sp")
        with open(deck_path, "w") as out:
            out.write(deck)
        print(f"stability: running {name}", flush=True)
        run = subprocess.run(["ngspice", "-b", deck_path], cwd=work,
                             capture_output=True, text=True)
        with open(os.path.join(work, f"{name}.log"), "w") as log:
            log.write(run.stdout + run.stderr)
        failed = re.search(r"^\s*error|simulation interrupted|aborted",
                           run.stdout + run.stderr, re.I | re.M)
        if run.returncode != 0 or failed:
            sys.exit(f"stability: ngspice failed on {name}, see {name}.log")

        match = re.search(r"op_error_mv\s*=\s*(\S+)", run.stdout)
        if not match:
            sys.exit(f"stability: no operating point in {name}.log")
        op_error = float(match.group(1))
        print(f"stability: {name} operating point, OUT - VCM {op_error:.2f} mV")
        if abs(op_error) > 20:
            sys.exit(f"stability: {name} OUT sits {op_error:.1f} mV from VCM, more than 20 mV")

        freq, (v_driver, v_load) = read_ac(os.path.join(work, f"{name}_v.dat"), 2)
        freq_i, (i_probe,) = read_ac(os.path.join(work, f"{name}_i.dat"), 1)
        if len(freq_i) != len(freq):
            sys.exit("stability: the two runs have different frequency grids")
        loop = middlebrook(v_driver, v_load, i_probe)
        try:
            ugf, margin = phase_margin(freq, loop)
        except ValueError as error:
            sys.exit(f"stability: {name}: {error}")
        print(f"stability: {name} dc gain {20 * math.log10(abs(loop[0])):.1f} dB, "
              f"crossover {ugf / 1e6:.3f} MHz, margin {margin:.1f} deg")
        margins.append(margin)

    print(f"pm_deg = {min(margins):.2f}")


if __name__ == "__main__":
    main()
