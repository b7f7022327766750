# Logic bench tests

import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, Run

WORK = CASES / "logic"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def run_bench(*arguments, path=None, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if path is not None:
        environment["PATH"] = str(path)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    result = subprocess.run([sys.executable, "benches/logic.py", *arguments], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    return Run(result)


def read_case(case):
    print(f"reading logic case {case}")
    return run_bench("--logs", str(WORK / case))


@pytest.mark.parametrize("case, failures, unknown", [("clean", 0, 0),
                                                     ("two_failures", 2, 0),
                                                     ("unknown_output", 0, 1)])
def test_known_logs(case, failures, unknown):
    run = read_case(case)
    assert run.returncode == 0, run.stderr
    assert run.figures == {"failures": failures, "unknown_outputs": unknown}


@pytest.mark.parametrize("case, phrase", [("garbled", "exercised 2O0 times"),
                                          ("truncated", "did not finish")])
def test_bad_log(case, phrase):
    assert read_case(case).failed_with(phrase)


def test_missing_log(tmp_path):
    shutil.copy(WORK / "clean" / "range_fsm_tb.log", tmp_path)
    assert read_case(tmp_path).failed_with("range_fsm_reset_tb.log is missing")


def test_fail_lines_against_total():
    text = (WORK / "two_failures" / "range_fsm_tb.log").read_text()
    with pytest.raises(logic.BenchError, match="2 FAIL lines against 1 failed checks"):
        logic.parse_bench(text.replace("failed checks 2", "failed checks 1"))


def test_unexercised_row_not_counted():
    text = (WORK / "clean" / "range_fsm_tb.log").read_text()
    with pytest.raises(logic.BenchError, match="1 rows never exercised"):
        logic.parse_bench(text.replace("exercised 4 times", "exercised 0 times"))


def test_line_after_total():
    text = (WORK / "clean" / "range_fsm_tb.log").read_text()
    with pytest.raises(logic.BenchError, match="follows the closing line"):
        logic.parse_bench(text + "range_fsm_tb: failed checks 0\n")


def test_unknown_bits_shown_and_counted():
    text = (WORK / "clean" / "range_fsm_reset_tb.log").read_text()
    with pytest.raises(logic.BenchError, match="1 unknown bits shown, 0 counted"):
        logic.parse_reset(text.replace("cf_sel 010 range 01", "cf_sel 0z0 range 01", 1))


def test_reset_checkpoint_missing():
    lines = (WORK / "clean" / "range_fsm_reset_tb.log").read_text().splitlines()
    text = "\n".join(line for line in lines if "period 8" not in line)
    with pytest.raises(logic.BenchError, match="7 checkpoints with released"):
        logic.parse_reset(text)


@pytest.mark.parametrize("tools, phrase", [((), "iverilog is not on PATH"),
                                           (("iverilog",), "vvp is not on PATH")])
def test_missing_tool(tmp_path, tools, phrase):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    for tool in tools:
        found = shutil.which(tool)
        assert found, f"{tool} is needed for this test"
        (bin_folder / tool).symlink_to(found)
    print(f"running the logic bench with only {list(tools)} on PATH")
    assert run_bench(path=bin_folder, signoff_dir=tmp_path).failed_with(phrase)


def test_clean_simulation(tmp_path):
    print("simulating range_fsm in Icarus")
    run = run_bench(signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures == {"failures": 0, "unknown_outputs": 0}
    for testbench in logic.TESTBENCHES:
        assert (tmp_path / f"{testbench}.log").is_file()
