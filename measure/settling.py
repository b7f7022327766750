#!/usr/bin/env python3
# Settling time of both full-scale steps

import numpy as np

from wrdata import MeasureError, interpolate_crossing, main, read_wrdata

SIDES = ("pos", "neg")
BAND = 1e-3
MIN_STEP_V = 1e-3
MIN_EXC_V = 0.1


def settle_time(path):
    time, (vout, vexc) = read_wrdata(path, 2)

    # Find the drive edge
    if vexc[0] < MIN_EXC_V:
        raise MeasureError(f"{path.name}: EXC starts at {vexc[0]:.4g} V, not high")
    threshold = 0.5 * vexc[0]
    falls = np.nonzero((vexc[:-1] >= threshold) & (vexc[1:] < threshold))[0]
    if falls.size == 0:
        raise MeasureError(f"{path.name}: EXC never falls through {threshold:.4g} V")
    edge = falls[0]
    edge_time = interpolate_crossing(time, vexc, edge, threshold)
    initial = np.interp(edge_time, time, vout)

    # Check the step
    final = vout[-1]
    step = final - initial
    if abs(step) < MIN_STEP_V:
        raise MeasureError(f"{path.name}: output step {step * 1e3:.4g} mV is below 1 mV")
    band = BAND * abs(step)

    # Find the last exit from the band. The series starts at the edge, where the
    # output is a whole step away, so there is always an exit to interpolate.
    after = time > edge_time
    times = np.concatenate([[edge_time], time[after]])
    values = np.concatenate([[initial], vout[after]])
    last = np.nonzero(np.abs(values - final) > band)[0][-1]
    level = final + np.sign(values[last] - final) * band
    settle = interpolate_crossing(times, values, last, level) - edge_time

    print(f"settling: {path.name} edge at {edge_time * 1e6:.4f} us, "
          f"step {step * 1e3:+.3f} mV, settled after {settle * 1e6:.4f} us")
    return settle


def measure(folder):
    times = {side: settle_time(folder / f"settle_{side}.dat") for side in SIDES}
    figures = {"settle_us": 1e6 * max(times.values())}
    figures.update({f"settle_{side}_us": 1e6 * times[side] for side in SIDES})
    return figures


if __name__ == "__main__":
    main("settling", measure)
