import os
from pathlib import Path

import pytest

from suitag import netcheck

CASES = Path(__file__).parent / "cases" / "netlists"
LOGIC_VIEW = "build/logic/answer_cells.spice"


def faults(name):
    text = (CASES / name).read_text()
    own = {sub for sub, _, _ in netcheck.subcircuits(text)}
    return netcheck.rule_faults(text, own)


def test_good_cell_has_no_fault():
    assert faults("good.spice") == []


@pytest.mark.parametrize("name, words", [
    ("no_areas.spice", "no ad, pd"),
    ("bare.spice", "bare element"),
    ("ports.spice", "expected VRECT IBIAS VREF VSS"),
    ("own_m.spice", "m= on the project's own unit"),
    ("unknown.spice", "nokit_npn"),
])
def test_each_rule_is_caught(name, words):
    found = faults(name)
    assert len(found) == 1 and words in found[0]


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError):
        netcheck.subcircuits((CASES / "open.spice").read_text())


def test_missing_folder_fails(tmp_path):
    assert netcheck.main([str(tmp_path)]) != 0


def test_kit_cells_pass_and_a_cell_outside_the_kit_fails():
    kit = netcheck.kit_cell_names(os.environ.get("PDK_ROOT", "/opt/pdk"))
    text = (CASES / "kit_cell.spice").read_text()
    found = netcheck.rule_faults(text, {"driver"}, kit)
    assert len(found) == 1 and "sg13g2_nokit_buf" in found[0]


def test_missing_kit_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        netcheck.kit_cell_names(tmp_path)


def test_the_project_netlists_keep_the_rules():
    kit = netcheck.kit_cell_names(os.environ.get("PDK_ROOT", "/opt/pdk"))
    files = sorted(Path("cells").glob("*.spice")) + sorted(Path("top").glob("*.spice"))
    texts = [path.read_text() for path in files]
    own = {sub for text in texts + [Path(LOGIC_VIEW).read_text()] for sub, _, _ in netcheck.subcircuits(text)}
    assert [fault for text in texts for fault in netcheck.rule_faults(text, own, kit)] == []
