# Settling measurement tests

import math

import numpy as np
import pytest

import settling
from wrdata import MeasureError

EDGE_S = 2e-6
STEP_V = 0.36
TAU_S = 100e-9
LN_1000 = math.log(1000)


def exc_falling(time):
    # 10 ns fall centred on the edge
    return np.clip(0.9 * (0.5 - (time - EDGE_S) / 10e-9), 0.0, 0.9)


def exponential(time, step, tau):
    elapsed = np.clip(time - EDGE_S, 0.0, None)
    return 0.6 + step * (1 - np.exp(-elapsed / tau))


def write_edge(path, wrdata, step=STEP_V, tau=TAU_S, exc=exc_falling):
    time = np.arange(0, EDGE_S + 25 * tau, 1e-9)
    wrdata(path, time, exponential(time, step, tau), exc(time))


def write_pair(folder, wrdata, tau_pos=TAU_S, tau_neg=TAU_S):
    write_edge(folder / "settle_pos.dat", wrdata, STEP_V, tau_pos)
    write_edge(folder / "settle_neg.dat", wrdata, -STEP_V, tau_neg)


def test_known_time_constant(tmp_path, wrdata, run_measure):
    write_pair(tmp_path, wrdata)
    run = run_measure("settling", tmp_path)
    assert run.returncode == 0, run.stderr
    expected_us = TAU_S * LN_1000 * 1e6
    for name in ("settle_us", "settle_pos_us", "settle_neg_us"):
        assert run.figures[name] == pytest.approx(expected_us, rel=0.01)


@pytest.mark.parametrize("step", [STEP_V, -STEP_V])
def test_step_sign(tmp_path, wrdata, step):
    write_edge(tmp_path / "edge.dat", wrdata, step, 2 * TAU_S)
    assert settling.settle_time(tmp_path / "edge.dat") == pytest.approx(2 * TAU_S * LN_1000, rel=0.01)


def test_pos_slower(tmp_path, wrdata, run_measure):
    write_pair(tmp_path, wrdata, tau_pos=2 * TAU_S, tau_neg=TAU_S)
    figures = run_measure("settling", tmp_path).figures
    assert figures["settle_pos_us"] == pytest.approx(2 * TAU_S * LN_1000 * 1e6, rel=0.01)
    assert figures["settle_neg_us"] == pytest.approx(TAU_S * LN_1000 * 1e6, rel=0.01)
    assert figures["settle_us"] == figures["settle_pos_us"]


def test_neg_slower(tmp_path, wrdata, run_measure):
    write_pair(tmp_path, wrdata, tau_pos=TAU_S, tau_neg=2 * TAU_S)
    figures = run_measure("settling", tmp_path).figures
    assert figures["settle_pos_us"] == pytest.approx(TAU_S * LN_1000 * 1e6, rel=0.01)
    assert figures["settle_neg_us"] == pytest.approx(2 * TAU_S * LN_1000 * 1e6, rel=0.01)
    assert figures["settle_us"] == figures["settle_neg_us"]


def test_last_exit_counts(tmp_path, wrdata):
    # Ramp into the band by 2.1 us, then a bump of twice the band from 3.0 us
    # to 3.2 us whose falling side leaves the band at 3.15 us.
    band = 1e-3 * STEP_V
    time = np.array([0, 1.0, 1.99, 2.01, 2.1, 3.0, 3.1, 3.2, 4.0, 5.0]) * 1e-6
    vout = np.array([0.6, 0.6, 0.6, 0.6, 0.96, 0.96, 0.96 + 2 * band, 0.96, 0.96, 0.96])
    vexc = np.array([0.9, 0.9, 0.9, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    wrdata(tmp_path / "edge.dat", time, vout, vexc)
    assert settling.settle_time(tmp_path / "edge.dat") == pytest.approx(1.15e-6, rel=1e-9)


def test_rising_exc(tmp_path, wrdata, run_measure):
    write_pair(tmp_path, wrdata)
    write_edge(tmp_path / "settle_pos.dat", wrdata, exc=lambda time: 0.9 - exc_falling(time))
    assert run_measure("settling", tmp_path).failed_with("EXC")


def test_exc_never_falls(tmp_path, wrdata, run_measure):
    write_pair(tmp_path, wrdata)
    write_edge(tmp_path / "settle_neg.dat", wrdata, -STEP_V, exc=lambda time: np.full_like(time, 0.9))
    assert run_measure("settling", tmp_path).failed_with("never falls")


def test_small_step(tmp_path, wrdata, run_measure):
    write_pair(tmp_path, wrdata)
    write_edge(tmp_path / "settle_neg.dat", wrdata, -0.5e-3)
    assert run_measure("settling", tmp_path).failed_with("below 1 mV")


def test_time_not_increasing(tmp_path, wrdata):
    time = np.array([0, 1, 2, 2, 3, 4]) * 1e-6
    wrdata(tmp_path / "edge.dat", time, exponential(time, STEP_V, TAU_S), exc_falling(time))
    with pytest.raises(MeasureError, match="does not increase"):
        settling.settle_time(tmp_path / "edge.dat")


def test_unequal_time_columns(tmp_path, wrdata):
    write_edge(tmp_path / "edge.dat", wrdata)
    lines = (tmp_path / "edge.dat").read_text().splitlines()
    fields = lines[5].split()
    fields[2] = "9.99999999e-01"
    lines[5] = " ".join(fields)
    (tmp_path / "edge.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="time column 3"):
        settling.settle_time(tmp_path / "edge.dat")


def test_odd_columns(tmp_path):
    (tmp_path / "edge.dat").write_text("0 0.6 0.9\n1e-6 0.6 0.9\n2e-6 0.96 0\n")
    with pytest.raises(MeasureError, match="odd number"):
        settling.settle_time(tmp_path / "edge.dat")


def test_missing_file(tmp_path, wrdata, run_measure):
    write_edge(tmp_path / "settle_pos.dat", wrdata)
    assert run_measure("settling", tmp_path).failed_with("settle_neg.dat is missing")


def test_empty_file(tmp_path, wrdata, run_measure):
    write_edge(tmp_path / "settle_pos.dat", wrdata)
    (tmp_path / "settle_neg.dat").write_text("")
    assert run_measure("settling", tmp_path).failed_with("0 data rows")


@pytest.mark.parametrize("case, phrase", [("settling_garbled", "9.5800000e-O1"),
                                          ("settling_truncated", "odd number of columns")])
def test_bad_row(cases, run_measure, case, phrase):
    assert run_measure("settling", cases / case).failed_with(phrase)


def test_fixed_good_half(cases):
    # Edge at 1.5 us from 0.46 V to 0.24 V, last out of the band between 3 us and 4 us
    time = settling.settle_time(cases / "settling_garbled" / "settle_neg.dat")
    assert time == pytest.approx(2.39e-6, rel=1e-9)
