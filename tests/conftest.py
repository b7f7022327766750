# Shared helpers for the measurement tests

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

sys.path.insert(0, str(ROOT / "measure"))


class Run:
    def __init__(self, result):
        self.returncode = result.returncode
        self.stdout = result.stdout
        self.stderr = result.stderr
        self.figures = {}
        for line in result.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                self.figures[match.group(1)] = float(match.group(2))

    def failed_with(self, phrase):
        return self.returncode != 0 and not self.figures and phrase in self.stderr


@pytest.fixture
def run_measure():
    """Run a measure script from the project root the way signoff does."""

    def run(script, folder=None, signoff_dir=None):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if signoff_dir is not None:
            environment["SIGNOFF_DIR"] = str(signoff_dir)
        command = [sys.executable, f"measure/{script}.py"]
        if folder is not None:
            command.append(str(folder))
        result = subprocess.run(command, cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        return Run(result)

    return run


def write_wrdata(path, time, *vectors):
    """Write columns the way ngspice wrdata does, a time column before each vector."""
    with open(path, "w") as handle:
        for row in range(len(time)):
            fields = []
            for vector in vectors:
                fields += [f"{time[row]: .8e}", f"{vector[row]: .8e}"]
            handle.write(" " + "  ".join(fields) + " \n")


@pytest.fixture
def wrdata():
    return write_wrdata


@pytest.fixture
def cases():
    return CASES
