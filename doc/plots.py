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


def noise(folder, netlist):
    corners = ("tt", "ss_cold", "ff_hot")
    values = []
    for corner in corners:
        path = os.path.join(folder, corner, "run.log")
        found = re.findall(r"^noise_ff\s*=\s*(\S+)$", open(path).read(), re.M)
        if len(found) != 1:
            sys.exit(f"plots: {len(found)} noise_ff lines in {path}")
        values.append(float(found[0]))

    # bars against the limit
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.bar(corners, values, color="tab:blue")
    axis.axhline(1.0, color="tab:red", linestyle="--", label="limit 1 fF")
    for index, value in enumerate(values):
        axis.text(index, value + 0.02, f"{value:.2f}", ha="center")
    axis.set_ylabel("input-referred noise (fF rms)")
    axis.set_title(f"Noise per sample, estimate, {netlist}")
    axis.set_ylim(0, 1.3)
    axis.legend(loc="lower right")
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
    noise(noise_runs, netlist)


if __name__ == "__main__":
    main()
