# Start-up measurement tests

import math

import numpy as np
import pytest

import startup
from wrdata import MeasureError

REFERENCE_A = 10e-6
RAMP_S = 10e-6
T90_S = 0.9 * RAMP_S
TIME = np.arange(0, 60e-6, 10e-9)
WINDOW_US = (TIME[-1] - T90_S) * 1e6


def vdd_ramp(time):
    return 1.8 * np.clip(time / RAMP_S, 0.0, 1.0)


def delayed_rise(time, start, tau, final=REFERENCE_A):
    return final * (1 - np.exp(-np.clip(time - start, 0.0, None) / tau))


def write_runs(folder, wrdata, current, reference=REFERENCE_A):
    wrdata(folder / "startup_forced.dat", TIME, delayed_rise(TIME, 0.0, 0.2e-6, reference))
    wrdata(folder / "startup_ramp.dat", TIME, vdd_ramp(TIME), current)


@pytest.mark.parametrize("sign", [1, -1])
def test_known_start(tmp_path, wrdata, run_measure, sign):
    # Start at 5 us with a 3 us time constant, within 2 % after 3 us ln 50
    current = sign * delayed_rise(TIME, 5e-6, 3e-6)
    write_runs(tmp_path, wrdata, current, sign * REFERENCE_A)
    run = run_measure("startup", tmp_path)
    assert run.returncode == 0, run.stderr
    expected_us = (5e-6 + 3e-6 * math.log(50) - T90_S) * 1e6
    assert run.figures["start_us"] == pytest.approx(expected_us, rel=2e-3)


def test_settled_at_t90(tmp_path, wrdata, run_measure):
    write_runs(tmp_path, wrdata, delayed_rise(TIME, 1e-6, 0.5e-6))
    run = run_measure("startup", tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures["start_us"] == 0


def test_last_exit_counts(tmp_path, wrdata):
    # Overshoot to 1.1 times the reference at 12 us, back at 14 us, leaving the band at 13.6 us
    time = np.array([0, 5, 9, 10, 12, 14, 20]) * 1e-6
    current = np.array([0, 0, 0.9, 1.0, 1.1, 1.0, 1.0]) * REFERENCE_A
    wrdata(tmp_path / "startup_forced.dat", time, np.full_like(time, REFERENCE_A))
    wrdata(tmp_path / "startup_ramp.dat", time, vdd_ramp(time), current)
    assert startup.measure(tmp_path)["start_us"] == pytest.approx(13.6 - 9.0, rel=1e-9)


def lower_bound(run, phrase):
    """A dead or unsettled bias reports the whole run after t90."""
    return (run.returncode == 0 and phrase in run.stdout
            and run.figures["start_us"] == pytest.approx(WINDOW_US, rel=1e-6))


def test_stuck_at_zero(tmp_path, wrdata, run_measure):
    write_runs(tmp_path, wrdata, np.zeros_like(TIME))
    assert lower_bound(run_measure("startup", tmp_path), "never reaches half")


def test_below_half(tmp_path, wrdata, run_measure):
    write_runs(tmp_path, wrdata, delayed_rise(TIME, 1e-6, 1e-6, 0.45 * REFERENCE_A))
    assert lower_bound(run_measure("startup", tmp_path), "never reaches half")


def test_reference_of_wrong_sign(tmp_path, wrdata, run_measure):
    # The ramp current has the right size and the wrong sign, so it never reaches half
    write_runs(tmp_path, wrdata, delayed_rise(TIME, 1e-6, 1e-6), -REFERENCE_A)
    assert lower_bound(run_measure("startup", tmp_path), "never reaches half")


def test_never_settles(tmp_path, wrdata, run_measure):
    write_runs(tmp_path, wrdata, delayed_rise(TIME, 1e-6, 1e-6, 0.9 * REFERENCE_A))
    assert lower_bound(run_measure("startup", tmp_path), "outside 2 %")


def test_zero_reference(tmp_path, wrdata):
    write_runs(tmp_path, wrdata, delayed_rise(TIME, 1e-6, 1e-6), 0.0)
    with pytest.raises(MeasureError, match="no reference"):
        startup.measure(tmp_path)


def test_missing_forced(tmp_path, wrdata, run_measure):
    wrdata(tmp_path / "startup_ramp.dat", TIME, vdd_ramp(TIME), delayed_rise(TIME, 1e-6, 1e-6))
    assert run_measure("startup", tmp_path).failed_with("startup_forced.dat is missing")


def test_missing_ramp(tmp_path, wrdata, run_measure):
    wrdata(tmp_path / "startup_forced.dat", TIME, delayed_rise(TIME, 0.0, 0.2e-6))
    assert run_measure("startup", tmp_path).failed_with("startup_ramp.dat is missing")


def test_ramp_with_one_vector(tmp_path, wrdata):
    wrdata(tmp_path / "startup_forced.dat", TIME, delayed_rise(TIME, 0.0, 0.2e-6))
    wrdata(tmp_path / "startup_ramp.dat", TIME, delayed_rise(TIME, 1e-6, 1e-6))
    with pytest.raises(MeasureError, match="expected 4"):
        startup.measure(tmp_path)


def test_garbled_file(cases, run_measure):
    assert run_measure("startup", cases / "startup_garbled").failed_with("--1.00000000e-05")
