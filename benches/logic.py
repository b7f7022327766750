#!/usr/bin/env python3
"""range_fsm logic bench in Icarus."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/range_fsm.sv")
TESTBENCHES = ("range_fsm_tb", "range_fsm_reset_tb")
ROWS = range(1, 9)
RESET_CHECKPOINTS = {"reset asserted": 3, "released": 8}
SHOWN_FAILURES = 5

FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
BENCH_PROGRESS = re.compile(r"range_fsm_tb: (sweep|input pairs|worked case)\b.*")
BENCH_FAIL = re.compile(r"range_fsm_tb: FAIL at \d+\.\d us: \S.*")
BENCH_ROW = re.compile(r"range_fsm_tb: row (\d), range [0-2] over [01x] under [01x] "
                       r"to range [0-2], exercised (\d+) times")
BENCH_TOTAL = re.compile(r"range_fsm_tb: failed checks (\d+)")
RESET_CHECKPOINT = re.compile(r"range_fsm_reset_tb: (reset asserted|released), [\w ]+, "
                              r"cf_sel ([01xz]{3}) range ([01xz]{2}), unknown bits (\d) of 5")
RESET_TOTAL = re.compile(r"range_fsm_reset_tb: unknown outputs (\d+)")


class BenchError(Exception):
    pass


def log_lines(text, name):
    """Lines of a testbench log, without the note that vvp prints at $finish."""
    lines = text.splitlines()
    if not lines:
        raise BenchError(f"{name}: the log is empty")
    if FINISH.fullmatch(lines[-1]):
        lines.pop()
    return lines


def parse_bench(text, name="range_fsm_tb.log"):
    """Failed checks of the self-checking testbench, with the rows it read."""
    lines = log_lines(text, name)
    total = None
    rows = {}
    fail_lines = []
    for number, line in enumerate(lines, start=1):
        where = f"{name} line {number}"
        if total is not None:
            raise BenchError(f"{where}: '{line}' follows the closing line")
        if BENCH_PROGRESS.fullmatch(line):
            continue
        if BENCH_FAIL.fullmatch(line):
            fail_lines.append(line)
            continue
        match = BENCH_ROW.fullmatch(line)
        if match:
            row = int(match.group(1))
            if row not in ROWS or row in rows:
                raise BenchError(f"{where}: unexpected row {row}")
            rows[row] = int(match.group(2))
            continue
        match = BENCH_TOTAL.fullmatch(line)
        if match:
            total = int(match.group(1))
            continue
        raise BenchError(f"{where}: unparsed line '{line}'")

    if total is None:
        raise BenchError(f"{name}: no line with the failed checks, the testbench did not finish")
    missing = [str(row) for row in ROWS if row not in rows]
    if missing:
        raise BenchError(f"{name}: no count for row {', '.join(missing)}")
    if len(fail_lines) != total:
        raise BenchError(f"{name}: {len(fail_lines)} FAIL lines against {total} failed checks")
    unexercised = sum(1 for count in rows.values() if count == 0)
    if unexercised > total:
        raise BenchError(f"{name}: {unexercised} rows never exercised, but {total} failed checks")
    return total, rows, fail_lines


def parse_reset(text, name="range_fsm_reset_tb.log"):
    """Unknown output bits of the reset test, summed over its checkpoints."""
    lines = log_lines(text, name)
    total = None
    counted = 0
    checkpoints = {phase: 0 for phase in RESET_CHECKPOINTS}
    for number, line in enumerate(lines, start=1):
        where = f"{name} line {number}"
        if total is not None:
            raise BenchError(f"{where}: '{line}' follows the closing line")
        match = RESET_CHECKPOINT.fullmatch(line)
        if match:
            phase, cf_sel, state, unknown = match.groups()
            seen = sum(1 for bit in cf_sel + state if bit in "xz")
            if seen != int(unknown):
                raise BenchError(f"{where}: {seen} unknown bits shown, {unknown} counted")
            checkpoints[phase] += 1
            counted += int(unknown)
            continue
        match = RESET_TOTAL.fullmatch(line)
        if match:
            total = int(match.group(1))
            continue
        raise BenchError(f"{where}: unparsed line '{line}'")

    if total is None:
        raise BenchError(f"{name}: no line with the unknown outputs, the testbench did not finish")
    for phase, expected in RESET_CHECKPOINTS.items():
        if checkpoints[phase] != expected:
            raise BenchError(f"{name}: {checkpoints[phase]} checkpoints with {phase}, "
                             f"expected {expected}")
    if counted != total:
        raise BenchError(f"{name}: checkpoints add up to {counted} unknown bits, total says {total}")
    return total


def read_log(folder, testbench):
    path = Path(folder) / f"{testbench}.log"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def measure(folder):
    """Figures from the two testbench logs in a folder."""
    failures, rows, fail_lines = parse_bench(read_log(folder, "range_fsm_tb"))
    exercised = sum(1 for count in rows.values() if count > 0)
    print(f"logic: range_fsm_tb finished, rows exercised {exercised} of 8, "
          f"failed checks {failures}", flush=True)
    for line in fail_lines[:SHOWN_FAILURES]:
        print(f"logic: {line.split(': ', 1)[1]}", flush=True)
    if failures > SHOWN_FAILURES:
        print(f"logic: {failures - SHOWN_FAILURES} more FAIL lines in range_fsm_tb.log", flush=True)

    unknown = parse_reset(read_log(folder, "range_fsm_reset_tb"))
    print(f"logic: range_fsm_reset_tb finished, unknown output bits {unknown}", flush=True)
    return {"failures": failures, "unknown_outputs": unknown}


def simulate(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if not RTL.is_file():
        raise BenchError(f"{RTL} is missing, run the bench from the project root")

    for testbench in TESTBENCHES:
        source = Path("rtl/tb") / f"{testbench}.sv"
        image = work / f"{testbench}.vvp"
        log = work / f"{testbench}.log"
        if image.exists():
            image.unlink()

        # range_fsm.sv holds no delay and no timescale, so its timescale warning is off.
        print(f"logic: compiling {testbench}", flush=True)
        run = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                              str(RTL), str(source)],
                             stdin=subprocess.DEVNULL, capture_output=True, text=True)
        (work / f"{testbench}.iverilog.log").write_text(run.stdout + run.stderr)
        for line in (run.stdout + run.stderr).splitlines():
            print(f"logic: iverilog: {line}", flush=True)
        if run.returncode != 0 or not image.is_file():
            raise BenchError(f"iverilog failed on {source} (exit {run.returncode}), "
                             f"see {work / testbench}.iverilog.log")

        print(f"logic: running {testbench}", flush=True)
        run = subprocess.run(["vvp", "-n", str(image)], stdin=subprocess.DEVNULL,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log.write_text(run.stdout)
        if run.returncode != 0:
            raise BenchError(f"vvp failed on {testbench} (exit {run.returncode}), see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--logs", metavar="FOLDER",
                        help="read the testbench logs in FOLDER without simulating")
    args = parser.parse_args()
    try:
        if args.logs:
            folder = Path(args.logs)
        else:
            folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
            folder.mkdir(parents=True, exist_ok=True)
            print(f"logic: working in {folder}", flush=True)
            simulate(folder)
        figures = measure(folder)
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    main()
