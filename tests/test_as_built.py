# Extracted core without the MIM plate artifact

import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "layout"))
from as_built import correct, read_unit  # noqa: E402

FOLDER = CASES / "as_built"
UNITS = FOLDER / "units"


def units():
    return dict(read_unit(path.read_text()) for path in sorted(UNITS.glob("unit_*.spice")))


def corrected(name):
    print(f"correcting {name}")
    return correct((FOLDER / name).read_text(), units())


def test_unit_counts_between_the_plates_only():
    assert units() == pytest.approx({11.03: 11e-15, 22.21: 44e-15})


def test_cos_loses_two_units_and_keeps_the_rest():
    text, removed, _ = corrected("known.spice")
    count, artifact, left = removed[("n", "sense")]
    assert count == 2
    assert artifact == pytest.approx(88e-15)
    assert left == pytest.approx(10e-15)
    assert "C5 SENSE n" not in text and "C6 n SENSE" not in text
    assert "Cwire_n_sense n sense 1.000000e-14" in text
    assert text.index("Cwire_n_sense") < text.index(".ends")


def test_cref_and_cf_keep_their_wiring_in_either_order():
    text, _, totals = corrected("known.spice")
    assert totals["cref_wiring"] == pytest.approx(3.5e-15)
    assert totals["cf_wiring"] == pytest.approx(0.5e-12)
    assert "C1 REFD SENSE 2.5f" in text and "C2 p SENSE 0.5p" in text


def test_other_wiring_and_dummies_untouched():
    text, removed, _ = corrected("known.spice")
    assert "C3 SENSE VSS 40f" in text and "C4 p REFD 3f" in text
    assert ("vss",) not in removed and len(removed) == 3


@pytest.mark.parametrize("name, phrase", [
    ("no_core.spice", "no .subckt core"),
    ("garbled.spice", "unreadable value"),
    ("no_pair.spice", "SENSE AND P"),
    ("too_little.spice", "less than the 88.0 fF"),
    ("unknown_size.spice", "no unit extraction for a 30.0 um MIM"),
])
def test_bad_netlist_fails(name, phrase):
    with pytest.raises(ValueError, match=phrase):
        corrected(name)


def test_unit_without_mim_fails():
    with pytest.raises(ValueError, match="no MIM unit"):
        read_unit((FOLDER / "no_unit_mim.spice").read_text())


def run(tmp_path, source, unit_dir):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "as_built.py"), str(source),
                           str(unit_dir), str(tmp_path / "core.spice"), str(tmp_path / "wiring.spice")],
                          capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path, tmp_path / "none.spice", UNITS)
    print(result.stderr)
    assert result.returncode != 0
    assert not (tmp_path / "core.spice").exists()


def test_missing_units_fail(tmp_path):
    result = run(tmp_path, FOLDER / "known.spice", tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "no unit netlists" in result.stderr


def test_written_files(tmp_path):
    result = run(tmp_path, FOLDER / "known.spice", UNITS)
    print(result.stdout)
    assert result.returncode == 0
    text = (tmp_path / "wiring.spice").read_text()
    assert ".param cref_wiring = 3.5000f" in text
    assert ".param cf_wiring = 500.0000f" in text
    assert "Cwire_n_sense" in (tmp_path / "core.spice").read_text()
