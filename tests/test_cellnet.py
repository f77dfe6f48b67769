from pathlib import Path

import pytest

from suitag import cellnet

CASES = Path(__file__).parent / "cases" / "logic"


def library():
    return cellnet.kit_ports((CASES / "cells.spice").read_text())


def convert(name):
    return cellnet.convert((CASES / name).read_text(), library())


def test_ports_in_the_kit_order():
    assert library()["sg13g2_dfrbp_1"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_known_netlist():
    assert convert("good.v").splitlines() == [
        ".subckt toggle CLK RST_N EN Q VDD VSS",
        "X_1_ _0_ EN Q VDD VSS sg13g2_nand2_1",
        "X_2_ inverted _0_ VDD VSS sg13g2_inv_1",
        "Xstate_0___DFF_PN0_ Q state_0___DFF_PN0___Q_N_open CLK inverted RST_N VDD VSS sg13g2_dfrbp_1",
        ".ends toggle",
    ]


def test_pins_swapped_in_the_netlist_keep_the_kit_order():
    text = (CASES / "good.v").read_text().replace(".A(EN),\n    .B(\\state[0] ),", ".B(\\state[0] ),\n    .A(EN),")
    assert "X_1_ _0_ EN Q VDD VSS sg13g2_nand2_1" in cellnet.convert(text, library())


@pytest.mark.parametrize("name, words", [
    ("wrong_pin.v", "has no pin Z"),
    ("unknown_cell.v", "sg13g2_inv_9"),
])
def test_bad_netlist_fails(name, words):
    with pytest.raises(ValueError, match=words):
        convert(name)


def test_garbled_netlist_fails():
    text = (CASES / "good.v").read_text().replace("endmodule", "")
    with pytest.raises(ValueError):
        cellnet.convert(text, library())


def test_clashing_node_names_fail():
    text = (CASES / "good.v").read_text().replace("wire inverted;", "wire inverted;\n  wire \\_0_ ;")
    text = text.replace(".Y(inverted)", ".Y(\\_0[ )")
    with pytest.raises(ValueError, match="both map"):
        cellnet.convert(text, library())


def test_missing_files_fail(tmp_path):
    assert cellnet.main([str(tmp_path / "none.v"), str(CASES / "cells.spice"), str(tmp_path / "out.spice")]) != 0


def test_ports_in_a_given_order():
    text = cellnet.convert((CASES / "good.v").read_text(), library(), order=["Q", "EN", "RST_N", "CLK"])
    assert text.splitlines()[0] == ".subckt toggle Q EN RST_N CLK VDD VSS"


def test_other_ports_than_the_order_fail():
    with pytest.raises(ValueError, match="are not"):
        cellnet.convert((CASES / "good.v").read_text(), library(), order=["CLK", "RST_N", "EN", "QN"])
