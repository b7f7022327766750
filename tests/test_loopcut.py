# Loop cut at the amplifier output

import pytest

from conftest import CASES
from loopcut import NetlistError, cut_output

FOLDER = CASES / "loopcut"


def cut(name):
    print(f"cutting {name}")
    return cut_output((FOLDER / name).read_text())


def lines_with(text, word):
    return [line for line in text.splitlines() if word in line.split()]


def test_hierarchical_count():
    text, moved = cut("hierarchical.spice")
    assert moved == 4 + 2 + 3
    assert len(lines_with(text, "OTAO")) == 5


def test_flat_count_equals_hierarchical():
    _, flat = cut("flat.spice")
    _, hierarchical = cut("hierarchical.spice")
    assert flat == hierarchical == 9


def test_swapped_drain_and_source():
    text, _ = cut("flat.spice")
    first = next(line for line in text.splitlines() if line.startswith("X0 "))
    assert first.split()[1:4] == ["VSS", "xamp_O1", "OTAO"]


def test_switch_and_wiring_stay_on_output():
    text, _ = cut("flat.spice")
    switch = next(line for line in text.splitlines() if line.startswith("X8 "))
    assert switch.split()[3] == "OUT"
    wiring = [line for line in text.splitlines() if line.startswith("C")]
    assert all("OTAO" not in line for line in wiring)
    assert len(wiring) == 2


def test_extra_lines_inside_core():
    text, _ = cut_output((FOLDER / "hierarchical.spice").read_text(), ["Vprobe OTAO OUT 0"])
    lines = text.splitlines()
    assert lines.index("Vprobe OTAO OUT 0") == len(lines) - 2
    assert lines[-1] == ".ends core"


def test_missing_core_fails():
    with pytest.raises(NetlistError, match="no .subckt core"):
        cut("no_core.spice")


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        cut("garbled.spice")
