"""Loop-gain measurement against loops with known answers."""
import numpy as np
import pytest

from measure.loopgain import middlebrook, phase_margin, read_ac


def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def exact_margin(gain, pole1, pole2):
    freq = np.logspace(0, 10, 200001)
    loop = two_pole(freq, gain, pole1, pole2)
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return freq[index], 180 + np.degrees(np.angle(loop[index]))


def test_two_pole_margin():
    freq = np.logspace(3, 9, 241)
    loop = two_pole(freq, 3000, 1.5e3, 4e6)
    ugf, margin = phase_margin(freq, loop)
    ugf_exact, margin_exact = exact_margin(3000, 1.5e3, 4e6)
    assert ugf == pytest.approx(ugf_exact, rel=0.01)
    assert margin == pytest.approx(margin_exact, abs=0.3)
    assert 45 < margin < 60


def test_second_pole_halved_lowers_margin():
    freq = np.logspace(3, 9, 241)
    _, wide = phase_margin(freq, two_pole(freq, 3000, 1.5e3, 8e6))
    _, narrow = phase_margin(freq, two_pole(freq, 3000, 1.5e3, 4e6))
    assert wide - narrow > 10


def test_positive_feedback_refused():
    freq = np.logspace(3, 9, 241)
    with pytest.raises(ValueError):
        phase_margin(freq, -two_pole(freq, 3000, 1.5e3, 4e6))


def test_gain_below_one_refused():
    freq = np.logspace(3, 9, 241)
    with pytest.raises(ValueError):
        phase_margin(freq, two_pole(freq, 0.5, 1.5e3, 4e6))


def test_worst_crossing_taken():
    freq = np.logspace(3, 9, 601)
    log_f = np.log10(freq)
    # gain falls through one at 1 MHz, rises again, falls through at 100 MHz
    magnitude = 10 ** np.where(log_f < 7, 6 - log_f, 0.5 - 0.5 * np.abs(log_f - 7.5) * 2)
    phase = np.where(log_f < 7, -100.0, -150.0)
    ugf, margin = phase_margin(freq, magnitude * np.exp(1j * np.radians(phase)))
    assert margin == pytest.approx(30, abs=0.5)
    assert ugf == pytest.approx(1e8, rel=0.05)
    reversed_phase = np.where(log_f < 7, -130.0, -100.0)
    ugf, margin = phase_margin(freq, magnitude * np.exp(1j * np.radians(reversed_phase)))
    assert margin == pytest.approx(50, abs=0.5)
    assert ugf == pytest.approx(1e6, rel=0.05)


def test_middlebrook_recovers_loaded_loop():
    # transconductance driver gm*beta = 2 S with 1 ohm output, 3 ohm load
    gain, r_out, r_load = 2.0, 1.0, 3.0
    exact = gain * r_out * r_load / (r_out + r_load)
    # voltage injection: both sides of the probe source
    v_load = np.array([1.0 + 0j])
    v_driver = -r_out * (gain + 1 / r_load) * v_load
    # current injection of 1 A into the load node
    node = 1 / (1 / r_load + gain + 1 / r_out)
    i_probe = -(gain + 1 / r_out) * node
    assert middlebrook(v_driver, v_load, i_probe)[0].real == pytest.approx(exact)
    assert middlebrook(v_driver, v_load, i_probe)[0].imag == pytest.approx(0)


def write_ac(path, freq, *vectors):
    columns = []
    for vector in vectors:
        columns += [freq, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def test_read_ac_round_trip(tmp_path):
    freq = np.logspace(3, 6, 31)
    first = two_pole(freq, 100, 1e4, 1e5)
    path = tmp_path / "loop.dat"
    write_ac(path, freq, first, 2 * first)
    read_freq, (a, b) = read_ac(path, 2)
    assert np.allclose(read_freq, freq)
    assert np.allclose(b, 2 * a)


def test_read_ac_failures(tmp_path):
    freq = np.logspace(3, 6, 31)
    vector = two_pole(freq, 100, 1e4, 1e5)
    with pytest.raises(ValueError):
        read_ac(tmp_path / "missing.dat", 1)
    path = tmp_path / "short.dat"
    write_ac(path, freq, vector)
    with pytest.raises(ValueError):
        read_ac(path, 2)
    garbled = tmp_path / "garbled.dat"
    write_ac(garbled, freq, vector)
    text = garbled.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    garbled.write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        read_ac(garbled, 1)
    nan = tmp_path / "nan.dat"
    write_ac(nan, freq, vector)
    text = nan.read_text().splitlines()
    text[3] = "nan " + " ".join(text[3].split()[1:])
    nan.write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        read_ac(nan, 1)
