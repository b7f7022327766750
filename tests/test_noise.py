# Island charges and contributors of the noise bench

import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402

FOLDER = CASES / "noise"
GATE = {"cgg": 1e-12, "cgd": -0.1e-12, "cgs": -0.6e-12, "cgb": -0.3e-12}


def leaves(name):
    print(f"reading {name}")
    return noise.read_core((FOLDER / name).read_text())


def test_flat_charge_on_n():
    flat = leaves("flat.spice")
    _, numeric, symbolic = noise.charge("xcore.n", flat, {"xcore.x0": GATE})
    assert numeric["xcore.n"] == pytest.approx(0.2e-12 + 1e-12)
    assert numeric["xcore.xota_d1"] == pytest.approx(-0.2e-12 - 0.1e-12)
    assert numeric["xcore.xota_tail"] == pytest.approx(-0.9e-12)
    assert len(symbolic["xcore.n"]) == 2 and all(term[0] == "+" for term in symbolic["xcore.n"])
    assert len(symbolic["sense"]) == 2 and all(term[0] == "-" for term in symbolic["sense"])


def test_flat_charge_on_sense_counts_every_array():
    flat = leaves("flat.spice")
    expression, numeric, symbolic = noise.charge("sense", flat, {"xcore.x0": GATE})
    assert numeric["sense"] == pytest.approx(1e-12)
    assert len(symbolic["sense"]) == 3
    assert "2*sw_cap_mim_ca*(22.21" in expression and "1*sw_cap_mim_ca*(11.03" in expression


def test_hierarchical_gate_found_through_the_amplifier():
    tree = leaves("hierarchical.spice")
    gates = [leaf[1] for leaf in tree if leaf[0] == "mos" and leaf[2][1] == "xcore.n"]
    assert gates == ["xcore.xota.xm1"]
    assert noise.mos_name(next(leaf for leaf in tree if leaf[0] == "mos")) == \
        "@m.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt"


def test_flat_devices_named_from_their_nets():
    labels = noise.flat_labels(leaves("flat.spice"))
    assert labels == {"xcore.x0": "input pair M1 (on N)"}
    assert noise.group("m.xcore.x0.msky130_fd_pr__pfet_01v8_lvt", labels) == "input pair M1 (on N)"


def test_contributors_add_up():
    entries = noise.read_contributors(FOLDER / "known_contributors.txt")
    total, parts = noise.groups(entries)
    assert total == pytest.approx(5e-6)
    assert parts["input pair M1 (on N)"] == pytest.approx(9e-12)
    assert parts["nulling resistor RZ"] == pytest.approx(16e-12)


def test_garbled_contributors_fail():
    with pytest.raises(SystemExit, match="not a noise entry"):
        noise.read_contributors(FOLDER / "garbled_contributors.txt")


def test_missing_contributors_fail(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        noise.read_contributors(tmp_path / "none.txt")


def test_core_without_gate_capacitance_fails():
    with pytest.raises(noise.NetlistError):
        noise.charge("xcore.nowhere", leaves("flat.spice"), {})


def test_bench_without_signoff_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")],
                            capture_output=True, text=True, cwd=ROOT,
                            env={"PATH": "/usr/bin:/bin"})
    print(result.stderr)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
