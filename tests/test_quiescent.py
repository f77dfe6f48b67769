import numpy as np
import pytest

from suitag import quiescent
from suitag.measure import MeasureError

TOP = """.subckt rfid_afe LA LB VRECT VDD MOD RST_N DOUT VSS
Xrect LA LB VRECT VSS rectifier
.ends rfid_afe
.subckt afe_core LA LB VRECT VDD MOD RST_N DOUT VSS
* rail
Xreg VRECT VREF IB VDD VSS regulator
Xpor VDD VRECT VREF IB RST_N VSS por
XwD VDD VSS cparasitic c=200f
.ends afe_core
"""


def test_blocks_and_their_supply_pins(tmp_path):
    (tmp_path / "top.spice").write_text(TOP)
    lines = quiescent.core_blocks(tmp_path / "top.spice")
    assert lines == ["Xreg VRECT VREF IB VDD 0 regulator", "Xpor VDD VRECT VREF IB RST_N 0 por", "XwD VDD 0 cparasitic c=200f"]
    assert quiescent.probes(lines) == [("xreg", "VRECT", 1), ("xreg", "VDD", 4), ("xpor", "VRECT", 2), ("xpor", "VDD", 1)]


def test_no_core_fails(tmp_path):
    (tmp_path / "top.spice").write_text(TOP.replace("afe_core", "other"))
    with pytest.raises(MeasureError):
        quiescent.core_blocks(tmp_path / "top.spice")


def waves(drop=None):
    time = np.arange(0, 60e-6, 2e-9)
    early = time < 30e-6
    data = {
        "time": time,
        # the regulator takes 54 ua from VRECT and gives 51 ua to the rail: 3 ua of its own
        "xreg:vrect#branch": np.where(early, 1e-3, 54e-6),
        "xreg:vdd#branch": np.where(early, 0.0, -51e-6),
        "xpor:vrect#branch": np.full_like(time, 0.5e-6),
        "xpor:vdd#branch": np.full_like(time, 1e-6),
        "rect_bias": np.full_like(time, 0.3e-6),
    }
    if drop:
        del data[drop]
    return data


def test_shares_count_the_rail_and_leave_the_load():
    found = [("xreg", "VRECT", 1), ("xreg", "VDD", 4), ("xpor", "VRECT", 2), ("xpor", "VDD", 1)]
    share = quiescent.shares(waves(), found)
    assert share == pytest.approx({"xreg": 3e-6, "xpor": 1.5e-6, "xrect": 0.3e-6})


@pytest.mark.parametrize("drop", ["xpor:vdd#branch", "rect_bias"])
def test_missing_vector_fails(drop):
    with pytest.raises(MeasureError):
        quiescent.shares(waves(drop), [("xreg", "VRECT", 1), ("xreg", "VDD", 4), ("xpor", "VRECT", 2), ("xpor", "VDD", 1)])


def test_short_run_fails():
    with pytest.raises(MeasureError):
        quiescent.shares({name: values[:50] for name, values in waves().items()}, [("xreg", "VRECT", 1)])
