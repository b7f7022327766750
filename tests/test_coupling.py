# Phase-line coupling printout of the drawn core

import subprocess
import sys

import pytest

from conftest import ROOT, CASES

SCRIPT = ROOT / "layout" / "coupling.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def table(stdout):
    rows = {}
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] in ("P1", "P1B", "P1E", "P1EB", "P2", "P2B"):
            rows[fields[0]] = [float(value) for value in fields[1:]]
    return rows


def test_known_couplings():
    result = run(CASES / "coupling_known.spice")
    rows = table(result.stdout)
    # columns N, SENSE, OUT; parallel capacitors add, either node order
    assert rows["P1E"] == pytest.approx([0.35, 0.0, 0.0])
    assert rows["P1EB"] == pytest.approx([0.3, 0.0, 0.0])
    assert rows["P1"] == pytest.approx([0.0, 0.2, 0.0])
    assert rows["P1B"] == pytest.approx([0.0, 0.21, 0.0])
    assert rows["P2"] == pytest.approx([0.0, 0.0, 0.1])
    assert rows["P2B"] == pytest.approx([0.0, 0.0, 0.45])
    # P2 against P2B on OUT is 0.35 fF unpaired
    assert "unpaired_ff = 0.3500" in result.stdout
    assert "largest_ff = 0.4500" in result.stdout


def test_each_coupling_over_limit_fails():
    result = run(CASES / "coupling_known.spice")
    assert result.returncode == 1
    assert "P1E to N 0.350 fF" in result.stderr
    assert "P2B to OUT 0.450 fF" in result.stderr
    assert "P1EB to N" not in result.stderr


def test_limit_met():
    result = run(CASES / "coupling_known.spice", "--limit-ff", "0.5")
    assert result.returncode == 0, result.stderr


def test_limit_just_missed():
    result = run(CASES / "coupling_known.spice", "--limit-ff", "0.44")
    assert result.returncode == 1
    assert "P2B to OUT" in result.stderr


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_garbled_line():
    result = run(CASES / "coupling_garbled.spice")
    assert result.returncode == 1
    assert "unreadable capacitance" in result.stderr
    assert "unpaired_ff" not in result.stdout


def test_no_parasitics(tmp_path):
    netlist = tmp_path / "bare.spice"
    netlist.write_text(".subckt core P1 N\nX0 N P1 N VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    result = run(netlist)
    assert result.returncode == 1
    assert "no capacitor" in result.stderr
