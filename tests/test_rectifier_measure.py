import numpy as np
import pytest

from suitag import measure

PERIOD = 1 / measure.CARRIER


def square(forward=1e-3, reverse=5e-6, cycles=12, steps=2000, reverse_phase=False, signed=False):
    """Each pin above VRECT for a fifth of the period, LA first and LB half a period later."""
    time = np.arange(cycles * steps + 1) * PERIOD / steps
    phase = (time / PERIOD) % 1
    la = np.where(phase < 0.2, 3.0, -3.0)
    lb = np.where((phase >= 0.5) & (phase < 0.7), 3.0, -3.0)
    vrect = np.full_like(time, 2.0)
    on_a, on_b = (la < 2.0, lb < 2.0) if reverse_phase else (la > 2.0, lb > 2.0)
    ida = np.where(on_a, forward, reverse)
    idb = np.where(on_b, forward, reverse)
    if signed:
        ida, idb = np.where(la > 2.0, -ida, ida), np.where(lb > 2.0, -idb, idb)
    return {"time": time, "vrect": vrect, "la": la, "lb": lb, "ida": ida, "idb": idb}


def test_forward_and_reverse_charge_per_period():
    got = measure.rectifier_figures(square())
    assert got["forward_pc"] == pytest.approx(2 * 1e-3 * 0.2 * PERIOD * 1e12, rel=0.02)
    assert got["reverse_pc"] == pytest.approx(2 * 5e-6 * 0.8 * PERIOD * 1e12, rel=0.02)
    assert got["reverse_pct"] == pytest.approx(2.0, rel=0.02)


def test_doubled_reverse_current_doubles_the_share():
    assert measure.rectifier_figures(square(reverse=10e-6))["reverse_pct"] == pytest.approx(4.0, rel=0.02)


def test_current_while_the_pin_is_below_vrect_is_reverse():
    got = measure.rectifier_figures(square(reverse_phase=True))
    assert got["reverse_pct"] > 1000


def test_signed_currents_give_the_same_figures():
    plain = measure.rectifier_figures(square())
    signed = measure.rectifier_figures(square(signed=True))
    for name in plain:
        assert signed[name] == pytest.approx(plain[name], rel=1e-9)


@pytest.mark.parametrize("leaky", ["ida", "idb"])
def test_either_diode_leaking_counts_alike(leaky):
    data = square(reverse=0.0)
    data[leaky] = np.where(data[leaky] == 0.0, 20e-6, data[leaky])
    assert measure.rectifier_figures(data)["reverse_pct"] == pytest.approx(4.0, rel=0.02)


def test_drop_and_ripple_of_a_sine():
    time = np.arange(12 * 2000 + 1) * PERIOD / 2000
    wave = np.sin(2 * np.pi * time / PERIOD)
    data = {"time": time, "la": 2.4 * np.clip(wave, 0, None), "lb": 2.4 * np.clip(-wave, 0, None), "vrect": 2.0 + 0.01 * np.sin(4 * np.pi * time / PERIOD),
            "ida": np.where(wave > 0.9, 1e-3, 0.0), "idb": np.where(wave < -0.9, 1e-3, 0.0)}
    got = measure.rectifier_figures(data)
    assert got["drop_v"] == pytest.approx(0.4, abs=0.002)
    assert got["ripple_mv"] == pytest.approx(20.0, abs=0.2)


def test_run_shorter_than_the_window_fails():
    with pytest.raises(measure.MeasureError):
        measure.rectifier_figures(square(cycles=8))


def test_no_forward_charge_fails():
    data = square()
    data["ida"] = np.zeros_like(data["ida"])
    data["idb"] = np.zeros_like(data["idb"])
    with pytest.raises(measure.MeasureError):
        measure.rectifier_figures(data)


def write(path, data, names):
    np.savetxt(path, np.column_stack([data[name] for name in names]), header=" ".join(names), comments="")


def test_rectifier_file_round_trip(tmp_path, capsys):
    path = tmp_path / "rect.dat"
    write(path, square(), ["time", "vrect", "la", "lb", "ida", "idb"])
    assert measure.main(["rectifier", str(path)]) == 0
    out = capsys.readouterr().out
    assert float(out.split("reverse_pct =")[1].split()[0]) == pytest.approx(2.0, rel=0.02)


def test_rectifier_file_missing_a_current_fails(tmp_path):
    path = tmp_path / "rect.dat"
    write(path, square(), ["time", "vrect", "la", "lb", "ida"])
    assert measure.main(["rectifier", str(path)]) != 0


def test_rectifier_garbled_file_fails():
    assert measure.main(["rectifier", "tests/cases/garbled.dat"]) != 0
