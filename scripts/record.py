#!/usr/bin/env python3
# Bench records under records/

import argparse
import datetime
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
MEASURE = re.compile(r"^(\w+)\s*=\s+(\S+)(\s+\w+=\s*\S+)*\s*$")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
FIGURE_LIST = re.compile(r"^\w+=\S+(, \w+=\S+)*( and \d+ more)?$")
LOGS = ("run.log", "post.log", "command.log")


class RecordError(Exception):
    pass


class Run:
    def __init__(self, spec):
        parts = spec.split(":", 3)
        if len(parts) < 3 or not all(parts[:3]):
            raise RecordError(f"run '{spec}' is not CONFIG:BENCH:CORNER[:AT]")
        self.config, self.bench, self.corner = parts[:3]
        self.at = parts[3] if len(parts) == 4 else ""
        self.tag = f"{Path(self.config).stem}.{self.bench}.{self.corner}"
        self.points = []
        self.failures = []
        self.rows = []

    def command(self, out):
        command = ["signoff", "sim", self.config, self.bench, "--corner", self.corner,
                   "--out", str(out)]
        if self.at:
            command += ["--at", self.at]
        return command


def git(*arguments):
    result = subprocess.run(["git", *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout


def header(title, command):
    lines = [title, ""]
    lines.append(f"Command: {command}")
    now = datetime.datetime.now(datetime.timezone.utc)
    lines.append(f"Date:    {now:%Y-%m-%d %H:%M} UTC")
    try:
        commit = git("rev-parse", "HEAD").strip()
        if git("status", "--porcelain").strip():
            commit += " with uncommitted changes"
        problem = None
    except (RecordError, OSError) as error:
        commit = "unknown"
        problem = str(error)
    lines.append(f"Commit:  {commit}")
    lines.append("Written by scripts/record.py. Each run is one `signoff sim` of a bench "
                 "at one corner, on the netlists that its configuration names (signoff/readout.toml "
                 "takes the extracted core, the other configurations the schematics).")
    return lines, problem


def parse_number(text):
    if not NUMBER.fullmatch(text):
        return None
    value = float(text)
    return value if math.isfinite(value) else None


def read_figures(folder):
    """Figures of one run folder, as printed ('name = number') or as measured.

    A deck that prints its figures has its measures left out of the table,
    because they are its intermediate steps.
    """
    printed = {}
    measured = {}
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise RecordError(f"no log in {folder}")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            target = printed
            if not match:
                match = MEASURE.match(line)
                target = measured
            if not match:
                continue
            value = parse_number(match.group(2))
            if value is None:
                raise RecordError(f"unparsed figure line '{line.strip()}' in {log.name}")
            target.setdefault(match.group(1), []).append(value)
    figures = printed or measured
    if not figures:
        raise RecordError(f"no figure in {', '.join(log.name for log in logs)}")
    return figures


def collect(run, work):
    """Fill run.points with (where, figures) and run.failures with (where, message)."""
    folder = work / run.tag
    output_path = folder / "signoff.out"
    status_path = folder / "signoff.rc"
    if not output_path.is_file() or not status_path.is_file():
        run.failures.append((run.corner, f"no signoff output in {folder}"))
        return
    output = output_path.read_text(errors="replace")
    status = status_path.read_text().strip()

    summary = re.compile(rf"^{re.escape(run.bench)} ({re.escape(run.corner)}\b[^:]*): (.*)$")
    seen = []
    for line in output.splitlines():
        if line.startswith("row "):
            run.rows.append(line.strip())
        match = summary.match(line)
        if match:
            seen.append((match.group(1), match.group(2)))

    for where, text in seen:
        # A mismatch summary gives ranges, so each sample's folder is read instead.
        if where.endswith(" mismatch"):
            base = folder / "spec" / run.bench
            samples = sorted(base.glob(f"{run.corner}_sample_*"),
                             key=lambda path: int(path.name.rpartition("_")[2]))
            if not samples:
                run.failures.append((where, "no sample folder for the mismatch run"))
            for sample in samples:
                label = f"{run.corner} sample {sample.name.rpartition('_')[2]}"
                try:
                    run.points.append((label, read_figures(sample)))
                except RecordError as error:
                    run.failures.append((label, str(error)))
            continue
        if not FIGURE_LIST.match(text):
            run.failures.append((where, text))
            continue
        point = folder / "spec" / run.bench / re.sub(r"[ =]", "_", where)
        try:
            run.points.append((where, read_figures(point)))
        except RecordError as error:
            run.failures.append((where, str(error)))

    if status != "0" and not run.failures:
        lines = [line for line in output.splitlines() if line.strip()]
        last = lines[-1] if lines else "no output"
        run.failures.append((run.corner, f"signoff exit {status}: {last}"))
    if not seen and not run.failures:
        run.failures.append((run.corner, "signoff printed no result line for the bench"))


def execute(run, work):
    folder = work / run.tag
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = run.command(folder)
    print(f"record: {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True)
        output, status = result.stdout, result.returncode
    except OSError as error:
        output, status = f"cannot run signoff: {error}\n", 127
    (folder / "signoff.out").write_text(output)
    (folder / "signoff.rc").write_text(f"{status}\n")


def format_value(values):
    return " / ".join(f"{value:.5g}" for value in dict.fromkeys(values))


def read_corners(config):
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    corners = list(settings.get("corner", []))
    included = settings.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        corners += read_corners(path)
    return corners


def corner_table(runs):
    rows = ["| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |",
            "|---|---|---|---|---|---|"]
    problems = []
    for config, name in dict.fromkeys((run.config, run.corner) for run in runs):
        try:
            corners = read_corners(config)
        except (OSError, tomllib.TOMLDecodeError) as error:
            problems.append((config, name, f"cannot read the configuration: {error}"))
            continue
        found = [corner for corner in corners if corner.get("name") == name]
        if not found:
            problems.append((config, name, f"{config} has no corner {name}"))
            continue
        corner = found[0]
        row = (f"| {name} | {corner.get('process', '')} | {corner.get('vdd', '')} | "
               f"{corner.get('temp', '')} | {corner.get('res', 'typical')} | "
               f"{corner.get('cap', 'typical')} |")
        if row not in rows:
            rows.append(row)
    return rows, problems


def figure_tables(runs):
    corners = list(dict.fromkeys(run.corner for run in runs))
    lines = []
    for bench, config in dict.fromkeys((run.bench, run.config) for run in runs):
        table = {}
        failed = set()
        for run in runs:
            if run.bench != bench or run.config != config:
                continue
            for where, figures in run.points:
                point = where.partition(" ")[2]
                for name, values in figures.items():
                    table.setdefault((point, name), {})[run.corner] = format_value(values)
            for where, _ in run.failures:
                failed.add((run.corner, where.partition(" ")[2]))

        # Mark a failed run in every row of its corner, or of its own point.
        lines += ["", f"{bench} ({config})", ""]
        lines.append("| Figure | " + " | ".join(corners) + " |")
        lines.append("|---" * (len(corners) + 1) + "|")
        for (point, name), cells in table.items():
            label = f"{name} ({point})" if point else name
            row = []
            for corner in corners:
                if corner in cells:
                    row.append(cells[corner])
                elif (corner, point) in failed or (corner, "") in failed:
                    row.append("failed")
                else:
                    row.append("-")
            lines.append(f"| {label} | " + " | ".join(row) + " |")
        if not table:
            lines.append("| no figure | " + " | ".join(
                "failed" if any(where[0] == corner for where in failed) else "-"
                for corner in corners) + " |")
    return lines


def write_record(path, title, command, runs, work, attach):
    lines, problem = header(title, command)
    failures = [(run.bench, where, message) for run in runs for where, message in run.failures]
    if problem:
        failures.append(("record", "-", problem))

    attachments = []
    for run in runs:
        for where, _ in run.points:
            if not attach:
                break
            source = work / run.tag / "spec" / run.bench / re.sub(r"[ =]", "_", where) / attach
            if source.is_file():
                attachments += ["", f"{run.bench} at {where}", ""]
                attachments += source.read_text(errors="replace").rstrip().splitlines()
            else:
                failures.append((run.bench, where, f"{attach} is missing"))

    corners, problems = corner_table(runs)
    failures += problems
    total = sum(max(1, len(run.points) + len(run.failures)) for run in runs)
    if failures:
        lines.append(f"Result:  {len(failures)} failure(s) in {total} runs, listed at the end")
    else:
        lines.append(f"Result:  all {total} runs gave figures")
    lines += ["", "Corners", ""] + corners
    lines += figure_tables(runs)
    rows = [f"{run.bench} at {run.corner}: {row}" for run in runs for row in run.rows]
    if rows:
        lines += ["", "Rows of the configuration, as signoff judged them", ""]
        lines += [f"- {row}" for row in rows]
    lines += attachments
    lines += ["", "Failures", ""]
    if failures:
        lines += ["| Bench | Corner | Message |", "|---|---|---|"]
        lines += [f"| {bench} | {where} | {message.replace('|', '/')} |"
                  for bench, where, message in failures]
    else:
        lines.append("None.")

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return failures


def main():
    parser = argparse.ArgumentParser(description="Run benches and write a record of their figures.")
    parser.add_argument("mode", choices=["run", "collect"],
                        help="run the benches and collect, or collect what a run left in --work")
    parser.add_argument("--record", required=True, type=Path, help="record to write")
    parser.add_argument("--title", required=True)
    parser.add_argument("--command", required=True, help="command to name in the record")
    parser.add_argument("--work", required=True, type=Path, help="folder for the run folders")
    parser.add_argument("--attach", default="", help="file of each run folder to copy in")
    parser.add_argument("runs", nargs="+", metavar="CONFIG:BENCH:CORNER[:AT]")
    arguments = parser.parse_args()

    try:
        runs = [Run(spec) for spec in arguments.runs]
        for run in runs:
            if arguments.mode == "run":
                execute(run, arguments.work)
            collect(run, arguments.work)
            state = "failed" if run.failures else "done"
            print(f"record: {run.bench} at {run.corner} {state}", flush=True)
        failures = write_record(arguments.record, arguments.title, arguments.command, runs,
                                arguments.work, arguments.attach)
    except RecordError as error:
        print(f"record: {error}", file=sys.stderr)
        sys.exit(2)

    print(f"record: wrote {arguments.record}")
    if failures:
        for bench, where, message in failures:
            print(f"record: {bench} at {where} failed: {message}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
