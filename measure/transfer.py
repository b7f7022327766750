#!/usr/bin/env python3
# Transfer gain error and INL

import numpy as np

from wrdata import MeasureError, main, parse_number, read_text

POINT_KEYS = ("dc_f", "vout_v")


def parse_fields(fields, keys, where):
    values = {}
    for field in fields:
        key, equals, text = field.partition("=")
        if not equals or key not in keys:
            raise MeasureError(f"{where}: unexpected field '{field}'")
        if key in values:
            raise MeasureError(f"{where}: {key} given twice")
        values[key] = parse_number(text, f"{where} {key}")
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasureError(f"{where}: {', '.join(missing)} missing")
    return values


def read_log(path):
    points = []
    ideals = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path.name} line {number}"
        if fields[0] == "transfer_point":
            values = parse_fields(fields[1:], POINT_KEYS, where)
            points.append((values["dc_f"], values["vout_v"]))
        elif fields[0] == "transfer_ideal":
            ideals.append(parse_fields(fields[1:], ("slope_v_per_f",), where)["slope_v_per_f"])
    return points, ideals


def measure(folder):
    points, ideals = read_log(folder / "run.log")

    # Check the ideal slope
    if len(ideals) != 1:
        raise MeasureError(f"run.log has {len(ideals)} transfer_ideal lines, expected exactly 1")
    ideal = ideals[0]
    if ideal <= 0:
        raise MeasureError(f"ideal slope {ideal:g} V/F is not positive")

    # Check the points
    if len(points) < 3:
        raise MeasureError(f"run.log has {len(points)} transfer_point lines, need at least 3")
    points.sort()
    dc = np.array([point[0] for point in points])
    vout = np.array([point[1] for point in points])
    span = dc[-1] - dc[0]
    if span <= 0:
        raise MeasureError("every transfer_point has the same dc_f")
    # Values closer than a millionth of the span are printing noise of the same point.
    close = np.diff(dc) <= 1e-6 * span
    if np.any(close):
        index = int(np.argmax(close))
        raise MeasureError(f"dc_f {dc[index]:g} F appears more than once")

    # Fit the least-squares line
    dc_mean = dc.mean()
    slope = np.sum((dc - dc_mean) * (vout - vout.mean())) / np.sum((dc - dc_mean) ** 2)
    offset = vout.mean() - slope * dc_mean
    residual = vout - (offset + slope * dc)

    # Report the points
    print(f"transfer: {len(points)} points, ideal slope {ideal:.6g} V/F, "
          f"fit offset {offset:.6f} V, fit slope {slope:.6g} V/F")
    print("transfer:   dC (pF)   VOUT (V)   line (V)   INL (mV)")
    for dc_value, vout_value, error in zip(dc, vout, residual):
        print(f"transfer: {dc_value * 1e12:+9.3f} {vout_value:10.6f} "
              f"{vout_value - error:10.6f} {error * 1000:+10.4f}")

    return {
        "gain_error_pct": 100.0 * (slope / ideal - 1.0),
        "inl_mv": 1000.0 * float(np.max(np.abs(residual))),
    }


if __name__ == "__main__":
    main("transfer", measure)
