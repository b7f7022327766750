# Transfer measurement tests

import random

import numpy as np
import pytest

import transfer
from wrdata import MeasureError

IDEAL = 0.9 / 5e-12
DC = np.linspace(-2e-12, 2e-12, 9)
GAIN_ERROR_PCT = 0.3
INL_MV = 0.7

# A symmetric bow leaves the least-squares slope alone and gives its largest
# residual at the ends, c (4 - 15/9) pF^2, so both answers are known exactly.
BOW = INL_MV * 1e-3 / ((4 - 15 / 9) * 1e-24)


def ramp_vout(dc, slope=IDEAL * (1 + GAIN_ERROR_PCT / 100)):
    return 0.6 + 0.01 + slope * dc + BOW * dc**2


def write_log(folder, points, ideal_lines=(f"transfer_ideal slope_v_per_f={IDEAL:.10g}",)):
    lines = ["Circuit: transfer bench", "", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "No. of Data Rows : 2001"]
    lines += list(ideal_lines)
    lines += [f"transfer_point dc_f={dc:.6E} vout_v={vout:.9g}" for dc, vout in points]
    lines += ["Note: Simulation executed from .control section", ""]
    (folder / "run.log").write_text("\n".join(lines))


def test_known_ramp(tmp_path, run_measure):
    write_log(tmp_path, zip(DC, ramp_vout(DC)))
    run = run_measure("transfer", tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures["gain_error_pct"] == pytest.approx(GAIN_ERROR_PCT, abs=1e-4)
    assert run.figures["inl_mv"] == pytest.approx(INL_MV, rel=1e-4)
    assert "9 points" in run.stdout


def test_signoff_dir(tmp_path, run_measure):
    write_log(tmp_path, zip(DC, ramp_vout(DC)))
    run = run_measure("transfer", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures["inl_mv"] == pytest.approx(INL_MV, rel=1e-4)


def test_shuffled_points(tmp_path):
    points = list(zip(DC, ramp_vout(DC)))
    random.Random(7).shuffle(points)
    write_log(tmp_path, points)
    figures = transfer.measure(tmp_path)
    assert figures["gain_error_pct"] == pytest.approx(GAIN_ERROR_PCT, abs=1e-4)
    assert figures["inl_mv"] == pytest.approx(INL_MV, rel=1e-4)


def test_inverted_slope(tmp_path):
    write_log(tmp_path, zip(DC, ramp_vout(DC, slope=-IDEAL)))
    figures = transfer.measure(tmp_path)
    assert figures["gain_error_pct"] == pytest.approx(-200, abs=1e-4)


def test_odd_bow(tmp_path):
    vout = 0.6 + IDEAL * DC + 2e-3 * (DC / 2e-12) ** 3
    write_log(tmp_path, zip(DC, vout))
    slope, offset = np.polyfit(DC / 1e-12, vout, 1)
    expected_inl = 1000 * np.max(np.abs(vout - (offset + slope * DC / 1e-12)))
    figures = transfer.measure(tmp_path)
    assert figures["gain_error_pct"] == pytest.approx(100 * (slope * 1e12 / IDEAL - 1), abs=1e-6)
    assert figures["inl_mv"] == pytest.approx(expected_inl, rel=1e-6)


def test_missing_ideal(tmp_path, run_measure):
    write_log(tmp_path, zip(DC, ramp_vout(DC)), ideal_lines=())
    assert run_measure("transfer", tmp_path).failed_with("transfer_ideal")


def test_two_ideal_lines(tmp_path, run_measure):
    ideal = f"transfer_ideal slope_v_per_f={IDEAL:g}"
    write_log(tmp_path, zip(DC, ramp_vout(DC)), ideal_lines=(ideal, ideal))
    assert run_measure("transfer", tmp_path).failed_with("transfer_ideal")


@pytest.mark.parametrize("slope", ["0", "-1.8e11", "1e999"])
def test_impossible_ideal(tmp_path, slope):
    write_log(tmp_path, zip(DC, ramp_vout(DC)), ideal_lines=(f"transfer_ideal slope_v_per_f={slope}",))
    with pytest.raises(MeasureError):
        transfer.measure(tmp_path)


@pytest.mark.parametrize("case, phrase", [("transfer_garbled", "0.2.3"), ("transfer_nan", "nan")])
def test_garbled_number(cases, run_measure, case, phrase):
    assert run_measure("transfer", cases / case).failed_with(phrase)


def test_two_points(tmp_path, run_measure):
    write_log(tmp_path, zip(DC[:2], ramp_vout(DC[:2])))
    assert run_measure("transfer", tmp_path).failed_with("at least 3")


def test_duplicated_dc(tmp_path, run_measure):
    points = list(zip(DC, ramp_vout(DC))) + [(DC[4], ramp_vout(DC[4]) + 1e-3)]
    write_log(tmp_path, points)
    assert run_measure("transfer", tmp_path).failed_with("more than once")


def test_missing_field(tmp_path):
    write_log(tmp_path, zip(DC, ramp_vout(DC)))
    with open(tmp_path / "run.log", "a") as log:
        log.write("\ntransfer_point dc_f=3e-12\n")
    with pytest.raises(MeasureError, match="vout_v missing"):
        transfer.measure(tmp_path)


def test_missing_log(tmp_path, run_measure):
    assert run_measure("transfer", tmp_path).failed_with("run.log is missing")


def test_no_run_folder(run_measure):
    assert run_measure("transfer").failed_with("no run folder")


def test_missing_run_folder(tmp_path, run_measure):
    assert run_measure("transfer", tmp_path / "absent").failed_with("does not exist")
