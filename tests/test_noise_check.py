# Transient noise check measurement tests

import math
import shutil
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import noise_check  # noqa: E402

CHECK = CASES / "noise_check"
GRID = noise_check.GRID
KEPT = 15
START, STOP = noise_check.saved_span(KEPT)
CF_PF = 5.0
VP_V = 0.9


def phase_waveforms(time):
    """Quiet run: EXC high and OUT at VCM in reset, OUT stepped in integrate."""
    offset = np.mod(time, noise_check.PERIOD)
    resetting = offset < noise_check.RESET
    out = np.where(resetting, 0.6, 0.6 + 0.01 * (offset - noise_check.RESET) / noise_check.RESET)
    exc = np.where(resetting, VP_V, 0.0)
    return out, exc


def write_run(folder, name, wrdata, noise=None, vcm=None):
    """One run folder; noise holds a value per kept period, held over the last 1 us of integrate."""
    time = np.arange(START, STOP + GRID / 2, GRID)
    out, exc = phase_waveforms(time)
    if noise is not None:
        for instant, value in zip(noise_check.sample_instants(KEPT), noise):
            out = out + np.where((time > instant - 1e-6) & (time <= instant + GRID / 2), value, 0.0)
    flat = np.ones_like(time)
    if vcm is None:
        vcm = 0.6 * flat
    path = folder / "transient" / name / "noise_check.dat"
    path.parent.mkdir(parents=True)
    wrdata(path, time, out, exc, CF_PF * flat, 0.69 * flat, 1.12 * flat, 0.55 * flat, 0.6 * flat,
           vcm, 0.9 * flat)


def case(seeds):
    return {"name": "0", "label": "dC = 0", "dc": 0.0, "quiet": 1000, "periods": KEPT, "seeds": seeds}


def test_sample_instants():
    samples = noise_check.sample_instants(KEPT)
    resets = noise_check.reset_instants(KEPT)
    assert len(samples) == len(resets) == KEPT
    assert samples[0] == pytest.approx(139.99e-6)
    assert resets[0] == pytest.approx(134.99e-6)
    assert samples[-1] == pytest.approx(139.99e-6 + (KEPT - 1) * 10e-6)
    assert np.allclose(samples - resets, 5e-6)
    assert START == pytest.approx(130e-6)
    assert STOP == pytest.approx(samples[-1] + 10e-9)


def test_source_timing_on_binary_grid():
    # ngspice adds td + n ts and takes td away again, which must come out exact
    for value in (noise_check.TS, noise_check.NOISE_START):
        scaled = value * 2.0 ** 63
        assert scaled == math.floor(scaled)
    assert noise_check.NOISE_START < noise_check.CLOCK_START
    assert noise_check.source_settings(noise_check.NOISE_START) == "ts=2.000000000248331e-09 td=1.049995000000000e-04"


def test_sample_at_interpolates():
    time = np.array([0.0, 1.0, 2.0, 4.0]) * 1e-8
    value = np.array([0.0, 1.0, 3.0, 5.0])
    picked = noise_check.sample_at(time, value, [0.5e-8, 2e-8, 3e-8, 4e-8])
    assert np.allclose(picked, [0.5, 3.0, 4.0, 5.0])


def test_sample_outside_fails():
    time = np.arange(0, 1e-6, GRID)
    with pytest.raises(noise_check.MeasureError, match="outside"):
        noise_check.sample_at(time, np.zeros_like(time), [2e-6])


def test_sparse_points_fail():
    time = np.array([0.0, 1e-6])
    with pytest.raises(noise_check.MeasureError, match="apart"):
        noise_check.sample_at(time, np.zeros(2), [0.5e-6])


def test_known_samples(tmp_path, wrdata):
    kept = KEPT
    draws = np.random.default_rng(3)
    noise = {seed: draws.normal(0, 50e-6, kept) for seed in (1, 2)}
    write_run(tmp_path, "quiet_0", wrdata)
    for seed, values in noise.items():
        write_run(tmp_path, f"seed_{seed}", wrdata, values)
    result = noise_check.measure_case(tmp_path, case([1, 2]))

    pooled = np.concatenate(list(noise.values()))
    rms = math.sqrt(np.mean(pooled ** 2))
    stats = result["stats"]
    assert stats["samples"] == 2 * kept
    assert stats["rms"] == pytest.approx(rms, rel=1e-6)
    assert stats["rms_err"] == pytest.approx(rms / math.sqrt(4 * kept), rel=1e-6)
    assert stats["per_run"][1] == pytest.approx(math.sqrt(np.mean(noise[1] ** 2)), rel=1e-6)
    assert result["vp"] == pytest.approx(VP_V, rel=1e-9)
    assert result["cf"] == pytest.approx(CF_PF * 1e-12, rel=1e-9)
    assert result["points"]["integrate"]["out"] == pytest.approx(0.61, abs=1e-4)
    assert result["moves"]["vcm"] == pytest.approx(0.0, abs=1e-12)
    assert result["moves"]["vrefp"] == pytest.approx(0.0, abs=1e-12)


def test_settling_reference_fails(tmp_path, wrdata):
    # VCM 20 uV short at 130 us, settling with 10 us, is 12.14 uV short at the first kept reset
    time = np.arange(START, STOP + GRID / 2, GRID)
    write_run(tmp_path, "quiet_0", wrdata, vcm=0.6 - 20e-6 * np.exp(-(time - START) / 10e-6))
    write_run(tmp_path, "seed_1", wrdata)
    with pytest.raises(noise_check.CheckError, match=r"VCM moves by 12\.14 uV"):
        noise_check.measure_case(tmp_path, case([1]))


def test_source_steps():
    start, stop = noise_check.saved_span(KEPT)
    expected = (stop - start) / noise_check.TS
    log = "".join(f"source_steps {source} {expected + 1:.0f}\n" for source in noise_check.SOURCES)
    steps = noise_check.check_source_steps({"seed_1": log, "seed_2": log}, case([1, 2]))
    assert steps["min"] == steps["max"] == round(expected + 1)
    assert steps["expected"] == pytest.approx(75000, abs=1)


def test_stalled_source_fails():
    log = "source_steps inm1 1\n" + "".join(f"source_steps {source} 75000\n" for source in noise_check.SOURCES[1:])
    with pytest.raises(noise_check.CheckError, match="inm1 of seed_1 changed 1 times"):
        noise_check.check_source_steps({"seed_1": log}, case([1]))


def test_missing_step_count_fails():
    log = "source_steps inm1 75000\nsource_steps inm2 \n"
    with pytest.raises(noise_check.MeasureError, match="is not a number"):
        noise_check.read_source_steps(log)
    with pytest.raises(noise_check.CheckError, match="counted the steps"):
        noise_check.read_source_steps("source_steps inm1 75000\n")


def test_alternating_samples():
    kept = KEPT
    signs = np.where(np.arange(kept) % 2, -1.0, 1.0)
    stats = noise_check.noise_statistics({1: 20e-6 * signs, 2: -20e-6 * signs})
    assert stats["rms"] == pytest.approx(20e-6)
    assert stats["lag1"] == pytest.approx(-1.0)
    assert stats["lag1_pairs"] == 2 * (kept - 1)


def test_lag_stays_within_runs():
    # Each run is constant, so only a pair across the two runs could pull lag 1 below one.
    stats = noise_check.noise_statistics({1: np.full(10, 1e-5), 2: np.full(10, -1e-5)})
    assert stats["mean"] == pytest.approx(0.0, abs=1e-12)
    assert stats["lag1"] == pytest.approx(1.0)


def test_gaussian_rms():
    draws = np.random.default_rng(11)
    samples = {run: draws.normal(0, 1.0, 2000) for run in range(10)}
    stats = noise_check.noise_statistics(samples)
    assert stats["rms"] == pytest.approx(1.0, abs=3 * stats["rms_err"])
    assert stats["rms_err"] == pytest.approx(1 / math.sqrt(40000), rel=0.01)
    assert abs(stats["lag1"]) < 4 / math.sqrt(stats["lag1_pairs"])


def test_calibration_statistics():
    draws = np.random.default_rng(5)
    runs = {"a": draws.normal(0, 2.0, 40000), "b": draws.normal(0, 2.0, 40000)}
    stats = noise_check.calibration_statistics(runs, expected=4.0)
    assert stats["batches"] == 2 * noise_check.CALIBRATION_BATCHES
    assert stats["ratio"] == pytest.approx(1.0, abs=4 * stats["ratio_err"])
    assert stats["ratio_err"] == pytest.approx(math.sqrt(2 / 80000), rel=0.3)


def test_hold_loss_matches_held_rc():
    # Variance of R and C driven by held steps, averaged over a step, in closed form
    tau, step = 40e-9, 2e-9
    x = step / tau
    held = (1 - 2 * (1 - math.exp(-x)) / x + (1 - math.exp(-2 * x)) / (2 * x)
            + math.tanh(x / 2) * (1 - math.exp(-2 * x)) / (2 * x))
    expected = 1 - held / (x / 2)
    assert noise_check.hold_loss(1 / (2 * math.pi * tau), step) == pytest.approx(expected, rel=1e-3)


def test_garbled_wrdata_fails(tmp_path):
    folder = tmp_path / "transient" / "quiet_0"
    folder.mkdir(parents=True)
    shutil.copy(CHECK / "garbled.dat", folder / "noise_check.dat")
    with pytest.raises(noise_check.MeasureError, match="is not a number"):
        noise_check.measure_case(tmp_path, case([1]))


def test_missing_wrdata_fails(tmp_path, wrdata):
    write_run(tmp_path, "quiet_0", wrdata)
    with pytest.raises(noise_check.MeasureError, match="missing"):
        noise_check.measure_case(tmp_path, case([1]))


def test_truncated_run_fails(tmp_path, wrdata):
    write_run(tmp_path, "quiet_0", wrdata)
    path = tmp_path / "transient" / "seed_1" / "noise_check.dat"
    path.parent.mkdir(parents=True)
    lines = (tmp_path / "transient" / "quiet_0" / "noise_check.dat").read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(noise_check.MeasureError, match="outside"):
        noise_check.measure_case(tmp_path, case([1]))


def test_device_log():
    result = noise_check.read_device((CHECK / "device_m3.log").read_text(), "m3")
    assert result["gm"] == pytest.approx(434.422e-6)
    assert result["density"] == pytest.approx(3.5483825701e-12 ** 2)
    assert set(result["spots"]) == set(noise_check.SPOTS)


def test_device_log_without_spot_fails():
    lines = (CHECK / "device_m3.log").read_text().splitlines()
    cut = lines[:lines.index("device_spot 10meg")]
    with pytest.raises(noise_check.CheckError, match="channel noise"):
        noise_check.read_device("\n".join(cut), "m3")


def test_device_deck():
    bias = {"d": 0.69, "g": 0.6, "s": 1.12, "b": 1.12}
    deck = noise_check.device_deck("header.spice", CHECK / "ota.spice", "m1", bias)
    assert "\nXM1 d g s b sky130_fd_pr__pfet_01v8_lvt L=2.5 W=800 nf=40 " in deck
    assert "nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1\n" in deck
    assert "Vg g 0 dc 0.6 ac 1" in deck
    assert "@m.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]" in deck


def test_wrong_model_fails(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text((CHECK / "ota.spice").read_text().replace(
        "XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt", "XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8"))
    with pytest.raises(noise_check.CheckError, match="not sky130_fd_pr__nfet_01v8_lvt"):
        noise_check.device_deck("header.spice", netlist, "m3", {"d": 0.7, "g": 0.7, "s": 0, "b": 0})


def test_seed_goes_ahead_of_header(tmp_path):
    source = tmp_path / "bench.spice"
    source.write_text("Title\n.include benches/sensor.spice\n.csparam tstop = 2m\n.end\n")
    deck = noise_check.compose(source, "/run/header.spice", "/run/cells.spice", seed=7,
                               lines=[(".csparam tstop", ".csparam tstop = 1m")])
    lines = deck.splitlines()
    assert lines[:4] == ["Title", ".option seed=7", ".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {ROOT / 'benches/sensor.spice'}" in lines
    assert ".csparam tstop = 1m" in lines and ".csparam tstop = 2m" not in lines
    late = noise_check.compose(source, "/run/header.spice", seed=7, late_seed=True).splitlines()
    assert late[1:3] == [".include /run/header.spice", ".option seed=7"]


def test_missing_setting_fails(tmp_path):
    source = tmp_path / "bench.spice"
    source.write_text("Title\n.end\n")
    with pytest.raises(noise_check.CheckError, match="expected one line"):
        noise_check.compose(source, "header.spice", lines=[(".csparam tstop", ".csparam tstop = 1m")])


def test_calibration_decks(tmp_path):
    decks = {name: deck for _, name, deck in noise_check.run_calibration(tmp_path, "/run/header.spice")}
    delayed = decks["seed_a_delayed"].splitlines()
    assert ".param ts=2.000000000248331e-09 td=1.049995000000000e-04" in delayed
    assert "tran 50n 4.104999500e-03 1.049995000000000e-04 0.5u" in delayed
    assert ".param ts=2.000000000248331e-09 td=0.000000000000000e+00" in decks["seed_a"].splitlines()


def test_transient_decks(tmp_path):
    sigmas = {device: 5e-8 for device in noise_check.DEVICES}
    jobs = noise_check.run_transients(tmp_path, "/run/header.spice", "/run/cells.spice", sigmas)
    names = [name for _, name, _ in jobs]
    assert len(names) == sum(1 + len(case["seeds"]) for case in noise_check.CASES)
    longest = max(noise_check.CASES, key=lambda case: case["periods"])
    assert names[0] == f"quiet_{longest['name']}"
    start, stop = noise_check.saved_span(longest["periods"])
    lines = jobs[1][2].splitlines()
    assert f".csparam tstart = {start * 1e6:g}u" in lines
    assert f".csparam tstop = {stop * 1e6:g}u" in lines
    assert any(line.startswith(".param dc_f=2e-12 ts=2.000000000248331e-09 td=1.049995000000000e-04 "
                               "sigma_m1=5.000000e-08") for line in lines)
    assert "Vclk clk_src 0 pulse({vdd} 0 105u 5n 5n 4.995u 10u)" in lines
