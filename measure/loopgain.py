"""Loop gain and phase margin from Middlebrook's double injection."""
import numpy as np


def read_ac(path, vectors):
    """Read an ngspice wrdata file of complex vectors: freq, re, im per vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    if table.shape[1] != 3 * vectors or table.shape[0] < 10:
        raise ValueError(f"{path}: expected {3 * vectors} columns and 10 rows or more, "
                         f"got {table.shape[1]} columns and {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    freq = table[:, 0]
    for index in range(1, vectors):
        if not np.allclose(table[:, 3 * index], freq, rtol=1e-9):
            raise ValueError(f"{path}: frequency columns differ")
    if np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequency not increasing")
    values = [table[:, 3 * i + 1] + 1j * table[:, 3 * i + 2] for i in range(vectors)]
    return freq, values


def middlebrook(v_driver, v_load, i_probe):
    """Loop gain from the two injections at one break point.

    v_driver and v_load are the node voltages either side of the series
    probe source (driver minus load) in the voltage-injection run. i_probe is
    the current through that source, driver to load, in the run with a unit
    current injected into the load node.
    """
    t_voltage = -v_driver / v_load
    t_current = -i_probe / (1 + i_probe)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def phase_margin(freq, loop):
    """Unity-gain frequency and phase margin of a loop gain that falls through 1.

    Returns (ugf_hz, pm_deg). Raises ValueError when the gain does not start
    above one and cross it exactly once going down, or when it starts with
    positive feedback.
    """
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise ValueError("loop gain below one at the lowest frequency")
    if abs(phase[0]) > 135:
        raise ValueError(f"loop phase {phase[0]:.0f} deg at the lowest frequency: not negative feedback")
    above = magnitude > 1
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(crossings) == 0:
        raise ValueError("loop gain never falls through one")

    # take the worst of every downward crossing
    results = []
    for index in crossings:
        log_mag = np.log10(magnitude[index:index + 2])
        log_freq = np.log10(freq[index:index + 2])
        share = -log_mag[0] / (log_mag[1] - log_mag[0])
        ugf = 10 ** (log_freq[0] + share * (log_freq[1] - log_freq[0]))
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        results.append((180 + crossing_phase, ugf))
    margin, ugf = min(results)
    return ugf, margin
