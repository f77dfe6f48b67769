from pathlib import Path

import numpy as np
import pytest

from suitag import clock

CASES = Path(__file__).parent / "cases"
CARRIER = 13.56e6
RAIL = 1.2
STEP = 0.5e-9


def waves(periods=60, frequency=CARRIER, duty=0.5, delay=5e-9, drop=None, glitch=None, duties=None, dip=None, release=None):
    """Coil pins of a bridge and a CLK that rises a fixed delay after each rising zero crossing of LA - LB."""
    period = 1 / frequency
    time = np.arange(0, periods * period, STEP)
    amplitude = np.ones_like(time)
    if dip is not None:
        amplitude[(time > dip[0]) & (time < dip[1])] = 0.8
    coil = 2.5 * amplitude * np.sin(2 * np.pi * frequency * time)
    clk = np.zeros_like(time)
    for k in range(periods):
        if k == drop:
            continue
        high = duties[k % len(duties)] if duties else duty
        rise = k * period + delay
        clk[(time >= rise) & (time < rise + high * period)] = RAIL
    if glitch is not None:
        clk[(time >= glitch) & (time < glitch + 2e-9)] = RAIL - clk[np.searchsorted(time, glitch)]
    vdd = np.full_like(time, RAIL)
    rst_n = np.zeros_like(time) if release is not None else vdd.copy()
    if release is not None:
        rst_n[time >= release] = RAIL
    return {"time": time, "la": np.maximum(coil, 0), "lb": np.maximum(-coil, 0), "clk": clk, "vdd": vdd, "rst_n": rst_n}


def figures(data, start=0.0):
    return clock.clock_figures(data, start)[0]


def test_clean_clock_has_no_missing_edge_and_half_duty():
    result = figures(waves())
    assert result["clock_missing"] == 0
    assert result["clock_duty_pct"] == pytest.approx(50, abs=0.5)
    assert result["clock_periods"] >= 57


def test_one_missing_edge_counts_one():
    result, notes = clock.clock_figures(waves(drop=30), 0.0)
    assert result["clock_missing"] == 1
    assert any("no CLK rising edge" in note for note in notes)


@pytest.mark.parametrize("phase", [0.25, 0.75])
def test_one_glitch_counts_one_in_either_half(phase):
    data = waves(glitch=(20 + phase) / CARRIER)
    result, notes = clock.clock_figures(data, 0.0)
    assert result["clock_missing"] == 1
    assert any("more than one" in note for note in notes)


def test_duty_of_30_percent_is_read_as_30():
    assert figures(waves(duty=0.3))["clock_duty_pct"] == pytest.approx(30, abs=1)


def test_duty_of_50_percent_is_read_as_50():
    assert figures(waves(duty=0.5))["clock_duty_pct"] == pytest.approx(50, abs=0.5)


@pytest.mark.parametrize("duties, worst", [
    ([0.45, 0.58], 58), ([0.58, 0.45], 58),
    ([0.42, 0.55], 42), ([0.55, 0.42], 42),
])
def test_worst_duty_in_either_order(duties, worst):
    assert figures(waves(duties=duties))["clock_duty_pct"] == pytest.approx(worst, abs=1)


def test_judged_against_the_coil_carrier_not_a_fixed_period():
    result = figures(waves(frequency=12e6, dip=(1e-6, 3e-6)))
    assert result["clock_missing"] == 0
    assert result["clock_duty_pct"] == pytest.approx(50, abs=0.5)


def test_clock_late_by_most_of_a_period_still_reads_one_edge_each():
    assert figures(waves(delay=60e-9))["clock_missing"] == 0


def test_clock_at_half_the_carrier_misses_every_other_period():
    data = waves()
    double = waves(frequency=CARRIER / 2, periods=30)
    data["clk"] = np.interp(data["time"], double["time"], double["clk"])
    assert figures(data)["clock_missing"] == pytest.approx(29, abs=1)


def test_start_leaves_earlier_periods_out():
    data = waves(drop=5)
    assert figures(data)["clock_missing"] == 1
    assert figures(data, start=10 / CARRIER)["clock_missing"] == 0


def test_lead_runs_from_the_first_good_period_to_the_release():
    data = waves(drop=10, release=40 / CARRIER)
    result, notes = clock.lead_figures(data)
    assert notes == []
    assert result["clock_lead_us"] == pytest.approx((40 - 10.5) / CARRIER * 1e6, abs=0.02)


def test_clock_broken_after_release_gives_negative_lead():
    data = waves(drop=50, release=40 / CARRIER)
    assert clock.lead_figures(data)[0]["clock_lead_us"] < 0


def test_no_release_fails():
    data = waves()
    data["rst_n"] = np.zeros_like(data["time"])
    with pytest.raises(clock.MeasureError):
        clock.lead_figures(data)


def test_no_carrier_fails():
    data = waves()
    data["la"] = np.zeros_like(data["time"])
    data["lb"] = np.zeros_like(data["time"])
    with pytest.raises(clock.MeasureError):
        clock.clock_figures(data, 0.0)


def write(path, data):
    names = ["time", "v(la)", "v(lb)", "v(clk)", "v(vdd)", "v(rst_n)"]
    columns = [data[name.removeprefix("v(").removesuffix(")")] for name in names]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def test_command_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "clock.dat"
    write(path, waves(drop=30, release=20 / CARRIER))
    assert clock.main([str(path), "--lead"]) == 0
    out = capsys.readouterr().out
    assert "clock_missing = 1" in out
    assert "clock_duty_pct = " in out
    assert "clock_lead_us = " in out


@pytest.mark.parametrize("name", ["garbled.dat", "no_header.dat", "absent.dat"])
def test_bad_file_fails_with_no_figure(name, capsys):
    assert clock.main([str(CASES / name)]) != 0
    assert "clock_missing" not in capsys.readouterr().out


def test_file_without_clk_fails(tmp_path, capsys):
    path = tmp_path / "clock.dat"
    data = waves()
    np.savetxt(path, np.column_stack([data["time"], data["la"], data["lb"], data["vdd"]]), header="time v(la) v(lb) v(vdd)", comments="")
    assert clock.main([str(path)]) != 0
    assert "clock_missing" not in capsys.readouterr().out


def test_supply_current_is_the_mean_of_both_ammeters():
    data = waves()
    time = data["time"]
    data["iclkr"] = np.full_like(time, 0.2e-6)
    data["iclkd"] = np.where(np.sin(2 * np.pi * CARRIER * time) > 0, 1.6e-6, 0.0)
    assert clock.supply_current(data, 10 / CARRIER, 30 / CARRIER) == pytest.approx(1.0, abs=0.02)


def test_supply_current_outside_the_run_fails():
    data = waves()
    data["iclkr"] = data["iclkd"] = np.zeros_like(data["time"])
    with pytest.raises(clock.MeasureError):
        clock.supply_current(data, 10 / CARRIER, 100 / CARRIER)


def test_released_figures_judge_from_the_release_on():
    early = clock.released_figures(waves(drop=10, release=20 / CARRIER))[0]
    assert early["clock_missing"] == 0
    assert early["clock_lead_us"] == pytest.approx((20 - 10.5) / CARRIER * 1e6, abs=0.02)
    late = clock.released_figures(waves(drop=30, release=20 / CARRIER))[0]
    assert late["clock_missing"] == 1
    assert late["clock_lead_us"] < 0


def test_released_figures_with_no_release_fail():
    data = waves()
    data["rst_n"] = np.zeros_like(data["time"])
    with pytest.raises(clock.MeasureError):
        clock.released_figures(data)
