# Extracted wiring of Cref and Cf

import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "layout"))
from as_built import read_wiring  # noqa: E402

FOLDER = CASES / "as_built"


def wiring(name):
    print(f"reading {name}")
    return read_wiring((FOLDER / name).read_text())


def test_known_sums_in_either_order():
    totals = wiring("known.spice")
    assert totals["cref_wiring"] == pytest.approx(3.5e-15)
    assert totals["cf_wiring"] == pytest.approx(0.5e-12)


@pytest.mark.parametrize("name, phrase", [
    ("no_core.spice", "no .subckt core"),
    ("garbled.spice", "unreadable value"),
    ("no_pair.spice", "SENSE AND P"),
])
def test_bad_netlist_fails(name, phrase):
    with pytest.raises(ValueError, match=phrase):
        wiring(name)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "as_built.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_written_parameters(tmp_path):
    target = tmp_path / "as_built.spice"
    subprocess.run([sys.executable, str(ROOT / "layout" / "as_built.py"),
                    str(FOLDER / "known.spice"), str(target)], check=True)
    text = target.read_text()
    assert ".param cref_wiring = 3.5000f" in text
    assert ".param cf_wiring = 500.0000f" in text
