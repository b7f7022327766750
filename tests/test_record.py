# Record writer tests

import subprocess
import sys

from conftest import CASES, ROOT

WORK = CASES / "record"


def collect(tmp_path, *runs):
    record = tmp_path / "record.txt"
    command = [sys.executable, "scripts/record.py", "collect", "--record", str(record),
               "--title", "Test record", "--command", "make test-record", "--work", str(WORK)]
    command += [f"benches/blocks.toml:{run}" for run in runs]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = record.read_text() if record.is_file() else ""
    return result, text


def test_known_run(tmp_path):
    result, text = collect(tmp_path, "ota_gain:tt")
    assert result.returncode == 0, result.stderr
    assert text.startswith("Test record\n")
    assert "Command: make test-record" in text
    assert "Commit:  " in text and "Date:    " in text
    assert "| tt | tt | 1.8 | 27 | typical | typical |" in text
    assert "| gain_min_db | 75.024 |" in text
    assert "| tail_room_v | 0.33778 |" in text
    assert "a0" not in text.split("Corners")[1]
    assert "None." in text


def test_garbled_figure_fails(tmp_path):
    result, text = collect(tmp_path, "ota_gain:tt", "ota_gain:ff_hot")
    assert result.returncode == 1
    assert "| gain_min_db | 75.024 | failed |" in text
    assert "unparsed figure line 'ugf_mhz = 6.18x4'" in text


def test_missing_log_fails(tmp_path):
    result, text = collect(tmp_path, "ota_gain:ss_cold")
    assert result.returncode == 1
    assert "| ota_gain | ss_cold | no log in" in text


def test_failed_bench_is_recorded(tmp_path):
    result, text = collect(tmp_path, "driver_edges:tt", "ota_gain:tt")
    assert result.returncode == 1
    assert "| no figure | failed |" in text
    assert "| driver_edges | tt | ngspice: exit code 1;" in text
    assert "| gain_min_db | 75.024 |" in text


def test_missing_output_fails(tmp_path):
    result, text = collect(tmp_path, "sfb_resistance:tt")
    assert result.returncode == 1
    assert "no signoff output" in text


def test_measures_stand_in_for_printed_figures(tmp_path):
    result, text = collect(tmp_path, "sfb_resistance:ff_hot")
    assert result.returncode == 0, result.stderr
    assert "| sfb_r_max_ohm | 496.96 |" in text
    assert "| sfb_r_min_ohm | 226.81 |" in text


def test_row_lines_are_kept(tmp_path):
    result, text = collect(tmp_path, "phasegen_timing:tt", "ota_gain:tt")
    assert result.returncode == 0, result.stderr
    assert "| drv_after_p1_ns | 7.25 |" in text
    rows = text.split("Rows of the configuration, as signoff judged them")[1]
    assert "- phasegen_timing at tt: row phase_order, met on the schematic: 7.25 ns (at least 5) at tt" in rows
    assert "ota_gain at tt" not in rows


def test_no_rows_section_without_rows(tmp_path):
    result, text = collect(tmp_path, "ota_gain:tt")
    assert result.returncode == 0, result.stderr
    assert "Rows of the configuration" not in text


def test_mismatch_samples_are_read_one_by_one(tmp_path):
    result, text = collect(tmp_path, "driver_edges:ff_hot")
    assert result.returncode == 0, result.stderr
    table = text.split("driver_edges (benches/blocks.toml)")[1]
    assert table.index("| rise_ns (sample 1) | 1.2 |") < table.index("| rise_ns (sample 2) | 1.6 |") \
        < table.index("| rise_ns (sample 10) | 1.4 |")
    assert "3sigma of 3 samples" in text
