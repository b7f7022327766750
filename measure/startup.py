#!/usr/bin/env python3
# Bias start-up time after a supply ramp

import numpy as np

from wrdata import MeasureError, interpolate_crossing, main, read_wrdata

BAND = 0.02
VDD_FRACTION = 0.9


def measure(folder):
    # Take the reference from the forced start
    _, (forced,) = read_wrdata(folder / "startup_forced.dat", 1)
    reference = forced[-1]
    if reference == 0:
        raise MeasureError("startup_forced.dat ends at zero current, no reference")
    print(f"startup: forced-start reference {reference * 1e6:.4f} uA")

    # Find VDD at 90 %
    time, (vdd, current) = read_wrdata(folder / "startup_ramp.dat", 2)
    if vdd[-1] <= 0:
        raise MeasureError(f"startup_ramp.dat ends with VDD at {vdd[-1]:.4g} V")
    level = VDD_FRACTION * vdd[-1]
    reached = int(np.argmax(vdd >= level))
    t90 = time[0] if reached == 0 else interpolate_crossing(time, vdd, reached - 1, level)
    print(f"startup: VDD final {vdd[-1]:.4f} V, 90 % at {t90 * 1e6:.4f} us")

    # Follow the current from t90 on
    after = time > t90
    times = np.concatenate([[t90], time[after]])
    values = np.concatenate([[np.interp(t90, time, current)], current[after]])

    # A bias that never starts, or never settles, gets the whole run after
    # t90 as its figure: a lower bound that fails the row rather than a gap,
    # because a missing figure reads as a broken bench, not a dead bias.
    window = times[-1] - t90
    band = BAND * abs(reference)
    outside = np.nonzero(np.abs(values - reference) > band)[0]
    if not np.any(values / reference >= 0.5):
        peak = values[np.argmax(values / reference)]
        print(f"startup: ramp current never reaches half of {reference * 1e6:.4f} uA after t90 "
              f"(peak {peak * 1e6:.4f} uA), figure is the run length after t90, a lower bound")
        start = window
    elif outside.size and outside[-1] == values.size - 1:
        print(f"startup: ramp current ends at {values[-1] * 1e6:.4f} uA, outside 2 % of "
              f"{reference * 1e6:.4f} uA, figure is the run length after t90, a lower bound")
        start = window
    elif outside.size == 0:
        start = 0.0
    else:
        last = outside[-1]
        edge = reference + np.sign(values[last] - reference) * band
        start = interpolate_crossing(times, values, last, edge) - t90
    print(f"startup: within 2 % after {start * 1e6:.4f} us")

    return {"start_us": 1e6 * start}


if __name__ == "__main__":
    main("startup", measure)
