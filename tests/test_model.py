# Readout model tests

import math
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import readout_model as model  # noqa: E402
import model as bench  # noqa: E402

MODEL_CASES = CASES / "model"


@pytest.fixture
def hand_case():
    return model.read_parameters(MODEL_CASES / "good_parameters.txt")


def test_infinite_gain_is_the_ideal_line(hand_case):
    print("model: infinite A0, no charge, no leakage")
    ideal = hand_case.replace(a0_pos=math.inf, a0_neg=math.inf)
    dc = np.linspace(-2e-12, 2e-12, 11)
    expected = 0.6 + 0.9 * dc / 5e-12
    assert model.vout(ideal, dc) == pytest.approx(expected, abs=1e-12)
    assert model.gain_error_pct(ideal) == pytest.approx(0.0, abs=1e-9)


# e and VOUT by hand for Cref = Cf = 5 pF, Cos = 25 pF, Cin = 5 pF, A0 = 10000
HAND = [
    (6e-12, 0.0, 4.84e-4, 0.7799129221),
    (6e-12, 20e-12, 9.64e-4, 0.7798266471),
    (4e-12, 0.0, 4.36e-4, 0.4200784458),
    (4e-12, 20e-12, 9.16e-4, 0.4201647291),
]


@pytest.mark.parametrize("cx, cps, error, volts", HAND)
def test_error_equation_by_hand(hand_case, cx, cps, error, volts):
    print(f"model: Cx {cx * 1e12:g} pF, Cps {cps * 1e12:g} pF")
    assert model.finite_gain_error(cx, 5e-12, cps, 5e-12, 25e-12, 5e-12, 1e4) == pytest.approx(error, rel=1e-9)
    assert float(model.vout(hand_case, cx - 5e-12, cps)) == pytest.approx(volts, abs=1e-9)


def test_error_grows_with_stray(hand_case):
    print("model: gain error at Cps of 0 and 20 pF")
    low = model.gain_error_pct(hand_case, cps=0.0)
    high = model.gain_error_pct(hand_case, cps=20e-12)
    assert high < low < 0
    # the error's Cps term is Cps (1 + Cin/Cos)/(A0 Cf), 0.048 % for 20 pF
    assert low - high == pytest.approx(100 * 20e-12 * 1.2 / (1e4 * 5e-12), rel=0.02)


def test_charge_and_leakage_shift_the_output(hand_case):
    print("model: 1 fC of injected charge and 1 pA of leakage over 5 us")
    base = float(model.vout(hand_case, 0.0))
    charged = float(model.vout(hand_case.replace(q_inj_c=1e-15), 0.0))
    assert charged - base == pytest.approx(1e-15 / 5e-12, rel=1e-3)
    leaking = hand_case.replace(i_leak_pos_a=1e-12, i_leak_neg_a=1e-12)
    assert float(model.vout(leaking, 0.0)) - base == pytest.approx(1e-12 * 5e-6 / 5e-12, rel=1e-3)


def test_leakage_follows_the_output(hand_case):
    print("model: leakage of -1 and +3 pA at the two hold levels")
    leaking = hand_case.replace(i_leak_pos_a=3e-12, i_leak_neg_a=-1e-12)
    assert model.leakage(leaking, 0.24) == pytest.approx(-1e-12)
    assert model.leakage(leaking, 0.96) == pytest.approx(3e-12)
    assert model.leakage(leaking, 0.60) == pytest.approx(1e-12)


def test_noise_by_hand(hand_case):
    print("model: noise per sample by hand")
    kt = 1.380649e-23 * 300.15
    c_sense = 5e-12 + 5e-12 + 10e-12 + 5e-12

    # Cos 25 pF and Cin 5 pF: 25 (1 + 5/25) + 5 = 35 pF on Cos, 25 + 25*5/30 pF on SENSE
    w_os = 35e-12
    w_sense = 25e-12 + 25e-12 * 5 / 30
    q = math.sqrt(w_os ** 2 * (kt / 30e-12 + 20e-6 ** 2) + w_sense ** 2 * kt / c_sense
                  + (5e-12 * 100e-6) ** 2)
    assert model.noise_ff(hand_case) == pytest.approx(q / 0.9 * 1e15, rel=1e-9)


@pytest.mark.parametrize("name, phrase", [
    ("missing_cin.txt", "missing cin_neg_f"),
    ("garbled_a0.txt", "is not a number"),
    ("twice_cps.txt", "given twice"),
    ("unknown_name.txt", "unknown parameter gain_db"),
    ("nan_cos.txt", "is not a number"),
])
def test_bad_parameter_file_fails(name, phrase):
    print(f"model: reading {name}")
    with pytest.raises(model.ParameterError, match=phrase):
        model.read_parameters(MODEL_CASES / name)


def test_missing_parameter_file_fails(tmp_path):
    print("model: reading a file that does not exist")
    with pytest.raises(model.ParameterError, match="cannot read"):
        model.read_parameters(tmp_path / "none.txt")


def test_parameter_file_round_trip(hand_case, tmp_path):
    print("model: write and read back")
    model.write_parameters(hand_case, tmp_path / "back.txt", header=["round trip"])
    assert model.read_parameters(tmp_path / "back.txt") == hand_case


def test_core_capacitors_by_pair():
    print("model: capacitors of a small core netlist")
    units, wiring, sense_other = bench.read_core((MODEL_CASES / "core_netlist.spice").read_text())
    assert len(units[frozenset(("sense", "refd"))]) == 2
    assert len(units[frozenset(("sense", "p"))]) == 2
    assert units[frozenset(("n", "sense"))] == [(22.21, 22.21)]
    assert wiring[frozenset(("sense", "refd"))] == pytest.approx(15e-15)
    assert wiring[frozenset(("sense", "p"))] == pytest.approx(15e-15)
    assert wiring[frozenset(("n", "sense"))] == pytest.approx(1.2e-12)
    assert sense_other == pytest.approx(100.5e-15)


def test_core_with_wrong_unit_count_fails(tmp_path):
    print("model: a core with 2 Cref units where 20 are drawn")
    with pytest.raises(bench.BenchError, match="expected 20 MIM units"):
        bench.as_built(MODEL_CASES / "core_netlist.spice")


def test_core_without_subcircuit_fails():
    print("model: a netlist with no core")
    with pytest.raises(bench.BenchError, match="no .subckt core"):
        bench.read_core("* empty\n.subckt bias VDD VSS\n.ends\n")


def test_measure_line():
    print("model: a measure printed once, twice and not at all")
    assert bench.measured("vout_sample         =  6.012e-01\n", "vout_sample", "run") == pytest.approx(0.6012)
    with pytest.raises(bench.BenchError, match="2 values"):
        bench.measured("vout_sample = 1\nvout_sample = 2\n", "vout_sample", "run")
    with pytest.raises(bench.BenchError, match="0 values"):
        bench.measured("vout_sample = failed\n", "vout_sample", "run")
