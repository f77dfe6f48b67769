import numpy as np
import pytest

from suitag import measure

FREQUENCY = np.logspace(1, 9, 321)


def two_pole(dc_gain, first_hz, second_hz, zero_hz=None):
    """Loop gain of a two-pole loop with an optional left-half-plane zero, as magnitude and phase in degrees."""
    s = 2j * np.pi * FREQUENCY
    loop = dc_gain / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))
    if zero_hz:
        loop = loop * (1 + s / (2 * np.pi * zero_hz))
    return np.abs(loop), np.degrees(np.unwrap(np.angle(loop)))


def margin_of(gain, phase):
    return measure.loop_figures(FREQUENCY, gain, phase)


def test_second_pole_at_crossover_gives_45_degrees():
    # gain 1000, first pole 1 kHz: unity near 1 MHz; a second pole there gives about 45 deg
    gain, phase = two_pole(1000, 1e3, 1e6)
    result = margin_of(gain, phase)
    assert result["phase_margin_deg"] == pytest.approx(51.8, abs=1.0)
    assert result["ugf_khz"] == pytest.approx(786, rel=0.03)
    assert result["unity_crossings"] == 1


def test_far_second_pole_gives_about_90_degrees():
    gain, phase = two_pole(1000, 1e3, 1e8)
    assert margin_of(gain, phase)["phase_margin_deg"] == pytest.approx(89.4, abs=1.0)


def test_close_second_pole_is_seen():
    gain, phase = two_pole(1000, 1e3, 1e5)
    assert margin_of(gain, phase)["phase_margin_deg"] == pytest.approx(18, abs=2)


def test_worst_of_two_crossings_in_either_order():
    gain = np.interp(np.log10(FREQUENCY), [1, 3, 4, 5, 6, 9], [10, 0.5, 2, 2, 0.1, 0.001])
    phase_a = np.where(FREQUENCY < 100, 0.0, np.where(FREQUENCY < 3e4, -120.0, -150.0))
    phase_b = np.where(FREQUENCY < 100, 0.0, np.where(FREQUENCY < 3e4, -150.0, -120.0))
    assert margin_of(gain, phase_a)["phase_margin_deg"] == pytest.approx(30, abs=0.5)
    assert margin_of(gain, phase_b)["phase_margin_deg"] == pytest.approx(30, abs=0.5)
    assert margin_of(gain, phase_a)["unity_crossings"] == 2


def test_positive_feedback_fails():
    gain, phase = two_pole(1000, 1e3, 1e6)
    with pytest.raises(measure.MeasureError):
        margin_of(gain, phase + 180)


def test_open_loop_fails():
    gain, phase = two_pole(0.5, 1e3, 1e6)
    with pytest.raises(measure.MeasureError):
        margin_of(gain, phase)


def test_no_crossing_fails():
    gain, phase = two_pole(1e12, 1, 2)
    with pytest.raises(measure.MeasureError):
        margin_of(np.maximum(gain, 2.0), phase)


def test_loop_file_round_trip(tmp_path, capsys):
    gain, phase = two_pole(1000, 1e3, 1e6)
    path = tmp_path / "loop.dat"
    np.savetxt(path, np.column_stack([FREQUENCY, gain, phase]), header="frequency gain phase", comments="")
    assert measure.main(["loop", str(path)]) == 0
    out = capsys.readouterr().out
    assert float(out.split("phase_margin_deg =")[1].split()[0]) == pytest.approx(51.8, abs=1.0)


def test_loop_file_missing_or_garbled_fails(tmp_path):
    assert measure.main(["loop", str(tmp_path / "absent.dat")]) != 0
    assert measure.main(["loop", "tests/cases/garbled.dat"]) != 0
    assert measure.main(["loop", "tests/cases/por_ramp.dat"]) != 0


def test_prefix_names_the_figures(tmp_path, capsys):
    gain, phase = two_pole(1000, 1e3, 1e6)
    path = tmp_path / "loop.dat"
    np.savetxt(path, np.column_stack([FREQUENCY, gain, phase]), header="frequency gain phase", comments="")
    assert measure.main(["loop", str(path), "--prefix", "bandgap_"]) == 0
    assert "bandgap_phase_margin_deg =" in capsys.readouterr().out
