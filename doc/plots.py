#!/usr/bin/env python3
"""Transfer, settling and noise plots."""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "figures")


def transfer(folder, label, netlist):
    points = []
    for line in open(os.path.join(folder, "run.log")):
        match = re.match(r"transfer_point dc_f=(\S+) vout_v=(\S+)", line)
        if match:
            points.append((float(match.group(1)), float(match.group(2))))
    if len(points) < 3:
        sys.exit(f"plots: no transfer points in {folder}")
    dc, vout = (np.array(column) for column in zip(*sorted(points)))
    slope, offset = np.polyfit(dc, vout, 1)
    residual = vout - (offset + slope * dc)

    # plot output and residual
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(dc * 1e12, vout, "o-")
    top.set_ylabel("VOUT (V)")
    top.set_title(f"Transfer, {netlist}, {label}")
    top.grid(True)
    bottom.plot(dc * 1e12, residual * 1e3, "s-")
    bottom.set_xlabel("Cx - Cref (pF)")
    bottom.set_ylabel("INL (mV)")
    bottom.grid(True)
    figure.tight_layout()
    path = os.path.join(OUT, "transfer.png")
    figure.savefig(path, dpi=90)
    print(f"plots: wrote {path}")


def settling(folder, label, netlist):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for name in ("settle_pos", "settle_neg"):
        table = np.loadtxt(os.path.join(folder, f"{name}.dat"))
        time, vout = table[:, 0], table[:, 1]
        axis.plot((time - time[0]) * 1e6, vout, label=name.replace("settle_", "dC ")
                  .replace("pos", "+2 pF").replace("neg", "-2 pF"))
    axis.set_xlabel("time in the integrate phase (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title(f"Settling into 35 pF, {netlist}, {label}")
    axis.grid(True)
    axis.legend()
    figure.tight_layout()
    path = os.path.join(OUT, "settling.png")
    figure.savefig(path, dpi=90)
    print(f"plots: wrote {path}")


def noise(folder):
    corners = ("tt", "ss_cold", "ff_hot")
    names = (("noise_ff", "schematic core (the row)"), ("noise_extracted_ff", "extracted core"))
    values = {name: [] for name, _ in names}
    for corner in corners:
        path = os.path.join(folder, corner, "command.log")
        text = open(path).read()
        for name, _ in names:
            found = re.findall(rf"^{name}\s*=\s*(\S+)$", text, re.M)
            if len(found) != 1:
                sys.exit(f"plots: {len(found)} {name} lines in {path}")
            values[name].append(float(found[0]))

    # bars against the limit, the row's figure first
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    width = 0.38
    for offset, (name, label) in zip((-width / 2, width / 2), names):
        places = [index + offset for index in range(len(corners))]
        axis.bar(places, values[name], width, label=label)
        for place, value in zip(places, values[name]):
            axis.text(place, value + 0.02, f"{value:.2f}", ha="center", fontsize=8)
    axis.axhline(1.0, color="tab:red", linestyle="--", label="limit 1 fF")
    axis.set_xticks(range(len(corners)))
    axis.set_xticklabels(corners)
    axis.set_ylabel("input-referred noise (fF rms)")
    axis.set_title("Noise per sample, estimate from .noise")
    axis.set_ylim(0, 1.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    path = os.path.join(OUT, "noise.png")
    figure.savefig(path, dpi=90)
    print(f"plots: wrote {path}")


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: plots.py NETLIST TRANSFER_RUN SETTLING_RUN NOISE_RUNS (folders left by signoff)")
    netlist, transfer_run, settling_run, noise_runs = sys.argv[1:]
    os.makedirs(OUT, exist_ok=True)
    transfer(transfer_run, os.path.basename(transfer_run.rstrip("/")), netlist)
    settling(settling_run, os.path.basename(settling_run.rstrip("/")), netlist)
    noise(noise_runs)


if __name__ == "__main__":
    main()
