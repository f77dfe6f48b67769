import numpy as np
import pytest

from suitag import measure

T = measure.BIT_TIME
START = 40e-6
BITS = [1, 0, 1, 0, 0, 0, 1, 0]
LOW = 0.9 / 1.1


def envelope(time):
    points = [(0, 0), (1e-6, 1)]
    level = 1
    for index, bit in enumerate(BITS + [1]):
        edge = START + index * T
        if bit != level:
            points += [(edge - 0.5e-6, 1 if level else LOW), (edge + 0.5e-6, 1 if bit else LOW)]
            level = bit
    times, values = zip(*points + [(1, 1)])
    return np.interp(time, times, values)


def waves(delay_fall=0.4e-6, delay_rise=0.4e-6, glitch=None, drop=None, rail=1.2):
    time = np.arange(0, 126e-6, 5e-9)
    env = envelope(time)
    dout = np.full_like(time, rail)
    for when, sense in measure.crossings(time, env, (1 + LOW) / 2):
        if drop is not None and abs(when - drop) < 1e-6:
            continue
        later = time >= when + (delay_rise if sense > 0 else delay_fall)
        dout[later] = rail if sense > 0 else 0.0
    if glitch is not None:
        dout[(time > glitch) & (time < glitch + 0.2e-6)] = rail - dout[np.searchsorted(time, glitch)]
    vdd = np.full_like(time, rail)
    return {"time": time, "env": env, "dout": dout, "vdd": vdd, "vrect": 1.8 - 0.3 * (1 - env), "rst_n": vdd}


def figures(data):
    return measure.chain_figures(data, START, len(BITS))


def test_clean_pattern_has_no_error_and_its_delay():
    result, notes = figures(waves(0.4e-6, 0.4e-6))
    assert result["bit_errors"] == 0
    assert result["edge_delay_us"] == pytest.approx(0.4, abs=0.01)
    assert notes == []


def test_delay_doubled_is_seen():
    result, _ = figures(waves(0.8e-6, 0.8e-6))
    assert result["edge_delay_us"] == pytest.approx(0.8, abs=0.01)


def test_worst_edge_is_taken_in_either_order():
    assert figures(waves(0.3e-6, 0.9e-6))[0]["edge_delay_us"] == pytest.approx(0.9, abs=0.01)
    assert figures(waves(0.9e-6, 0.3e-6))[0]["edge_delay_us"] == pytest.approx(0.9, abs=0.01)


def test_early_edge_counts_by_magnitude():
    result, _ = figures(waves(-0.6e-6, 0.2e-6))
    assert result["edge_delay_us"] == pytest.approx(0.6, abs=0.01)


def test_inverted_output_reads_every_bit_wrong():
    data = waves()
    data["dout"] = 1.2 - data["dout"]
    result, notes = figures(data)
    assert result["bit_errors"] >= len(BITS)
    assert result["edge_delay_us"] is None
    assert notes


def test_extra_edge_is_a_bit_error():
    result, notes = figures(waves(glitch=START + 0.3 * T))
    assert result["bit_errors"] == 2
    assert any("no envelope edge" in note for note in notes)


def test_missing_edge_fails_the_delay():
    result, notes = figures(waves(drop=START + 2 * T))
    assert result["edge_delay_us"] is None
    assert result["bit_errors"] >= 1
    assert any("no edge" in note for note in notes)


def test_misplaced_edge_shows_in_the_delay():
    result, _ = figures(waves(0.4e-6, 3.0e-6))
    assert result["edge_delay_us"] == pytest.approx(3.0, abs=0.01)


def test_rail_and_vrect_extremes_in_the_pattern():
    data = waves()
    time = data["time"]
    data["vdd"] = np.where((time > 60e-6) & (time < 61e-6), 1.1, 1.2)
    data["vdd"] = np.where((time > 80e-6) & (time < 81e-6), 1.3, data["vdd"])
    data["vdd"] = np.where(time < 30e-6, 0.2, data["vdd"])
    result, _ = figures(data)
    assert result["rail_min_v"] == pytest.approx(1.1)
    assert result["rail_max_v"] == pytest.approx(1.3)
    assert result["vrect_min_v"] == pytest.approx(1.8 - 0.3 * (1 - LOW), abs=1e-3)


def test_rail_extremes_in_either_order():
    data = waves()
    time = data["time"]
    data["vdd"] = np.where((time > 60e-6) & (time < 61e-6), 1.3, 1.2)
    data["vdd"] = np.where((time > 80e-6) & (time < 81e-6), 1.1, data["vdd"])
    result, _ = figures(data)
    assert (result["rail_min_v"], result["rail_max_v"]) == (pytest.approx(1.1), pytest.approx(1.3))


def release_on_ramp(high):
    """A rail ramp to 1.2 V in 10 us with RST_N following the rail wherever high(vdd) holds."""
    time = np.linspace(0, 10e-6, 2001)
    vdd = 1.2 * time / 10e-6
    return measure.release_level({"time": time, "vdd": vdd, "rst_n": np.where(high(vdd), vdd, 0.0)})


@pytest.mark.parametrize("high, level", [
    (lambda vdd: vdd > 0.92, 0.92),
    (lambda vdd: vdd > 1.1, 1.1),
    (lambda vdd: vdd > 0.4, 0.4),
    (lambda vdd: (vdd > 0.05) & (vdd < 0.1) | (vdd > 0.95), 0.95),
], ids=["nominal", "late", "early above the logic floor", "glitch below the logic floor"])
def test_release_level_on_a_ramp(high, level):
    assert release_on_ramp(high) == pytest.approx(level, abs=0.01)


def test_release_never_is_none():
    assert release_on_ramp(lambda vdd: vdd < 0) is None


def test_short_run_fails():
    data = {name: values[:1000] for name, values in waves().items()}
    with pytest.raises(measure.MeasureError):
        figures(data)


def test_missing_file_fails(tmp_path, capsys):
    assert measure.main(["chain", str(tmp_path / "absent.dat")]) != 0


def test_garbled_file_fails():
    assert measure.main(["chain", "tests/cases/garbled.dat"]) != 0


def test_file_without_header_fails():
    assert measure.main(["por", "tests/cases/no_header.dat"]) != 0


def test_file_missing_a_vector_fails():
    assert measure.main(["chain", "tests/cases/por_ramp.dat"]) != 0


def test_por_file_gives_release(capsys):
    assert measure.main(["por", "tests/cases/por_ramp.dat"]) == 0
    out = capsys.readouterr().out
    value = float(out.split("release_v =")[1].split()[0])
    assert value == pytest.approx(0.9, abs=0.01)


def test_chain_file_round_trip(tmp_path, capsys):
    data = waves(0.5e-6, 0.5e-6)
    names = ["time", "env", "vrect", "vdd", "dout", "rst_n"]
    table = np.column_stack([data[name] for name in names])[::4]
    path = tmp_path / "chain.dat"
    header = " ".join(["time"] + [f"v({name})" for name in names[1:]])
    np.savetxt(path, table, header=header, comments="")
    assert measure.main(["chain", str(path)]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out
    assert float(out.split("edge_delay_us =")[1].split()[0]) == pytest.approx(0.5, abs=0.03)


def reset_run(release=0.92, reassert=0.85, dip_floor=0.7, caught=True, comes_back=True):
    """Rail up to 1.2 V by 50 us, a dip at 70 us, a slow fall from 120 us; RST_N as a reset with the given levels."""
    time = np.arange(0, 320e-6, 20e-9)
    vdd = np.interp(time, [0, 40e-6, 50e-6, 70e-6, 70.5e-6, 72.5e-6, 73e-6, 120e-6, 320e-6],
                    [0, 0, 1.2, 1.2, dip_floor, dip_floor, 1.2, 1.2, 0.4])
    rst_n = np.zeros_like(time)
    state = False
    for index, rail in enumerate(vdd):
        now = time[index]
        if not state and rail > release and (comes_back or now < 70e-6):
            state = True
        elif state and rail < reassert and (caught or not 70e-6 < now < 80e-6):
            state = False
        rst_n[index] = rail if state else 0.0
    return {"time": time, "vdd": vdd, "rst_n": rst_n}


def fall_figures(data):
    return measure.reset_fall_figures(data, 70e-6, 76e-6, 120e-6)


def test_reassert_level_and_hysteresis():
    result, notes = fall_figures(reset_run(release=0.92, reassert=0.85))
    assert result["release_v"] == pytest.approx(0.92, abs=0.01)
    assert result["reassert_v"] == pytest.approx(0.85, abs=0.01)
    assert result["hysteresis_mv"] == pytest.approx(70, abs=10)
    assert result["dip_reassert"] == 1
    assert notes == []


def test_hysteresis_sign_in_either_order():
    low, _ = fall_figures(reset_run(release=0.90, reassert=0.80))
    high, _ = fall_figures(reset_run(release=0.80, reassert=0.90))
    assert low["hysteresis_mv"] == pytest.approx(100, abs=10)
    assert high["hysteresis_mv"] == pytest.approx(-100, abs=10)


def test_dip_not_caught():
    result, notes = fall_figures(reset_run(caught=False))
    assert result["dip_reassert"] == 0
    assert any("dip" in note for note in notes)


def test_dip_caught_but_never_released_again():
    result, _ = fall_figures(reset_run(comes_back=False))
    assert result["dip_reassert"] == 0


def test_shallow_dip_above_the_reassert_level():
    result, _ = fall_figures(reset_run(dip_floor=0.9))
    assert result["dip_reassert"] == 0


def test_no_reassert_on_the_fall():
    result, notes = fall_figures(reset_run(reassert=0.3))
    assert result["reassert_v"] is None and result["hysteresis_mv"] is None
    assert any("while the rail falls" in note for note in notes)


def test_fall_run_too_short_fails():
    data = {name: values[:5000] for name, values in reset_run().items()}
    with pytest.raises(measure.MeasureError):
        fall_figures(data)


def test_fall_file_missing_or_garbled_fails(tmp_path):
    assert measure.main(["por_fall", str(tmp_path / "absent.dat")]) != 0
    assert measure.main(["por_fall", "tests/cases/garbled.dat"]) != 0


def netlist(tmp_path, body):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other A B\nC9 A B 1f\n.ends other\n.subckt ask_demod A B VSS\n" + body + ".ends ask_demod\n")
    return path


def test_extracted_netlist_counts_its_capacitors(tmp_path):
    path = netlist(tmp_path, "X0 A B VSS rppd l=5u w=0.5u\nC0 A VSS 1.2f\nC1 B VSS 0.3f\nc2 A B 0.1f\n")
    assert measure.wiring_capacitors(path, "ask_demod") == 3


def test_schematic_netlist_fails(tmp_path):
    path = netlist(tmp_path, "X0 A B VSS rppd l=5u w=0.5u\nXc1 A VSS cap_cmim w=5u l=5u\n")
    with pytest.raises(measure.MeasureError):
        measure.wiring_capacitors(path, "ask_demod")


def test_missing_cell_or_netlist_fails(tmp_path):
    path = netlist(tmp_path, "C0 A VSS 1f\n")
    with pytest.raises(measure.MeasureError):
        measure.wiring_capacitors(path, "por")
    with pytest.raises(measure.MeasureError):
        measure.wiring_capacitors(tmp_path / "absent.spice", "ask_demod")


def test_chain_with_schematic_demodulator_fails(tmp_path):
    data = waves()
    names = ["time", "env", "vrect", "vdd", "dout", "rst_n"]
    path = tmp_path / "chain.dat"
    np.savetxt(path, np.column_stack([data[name] for name in names])[::4],
               header=" ".join(["time"] + [f"v({name})" for name in names[1:]]), comments="")
    schematic = netlist(tmp_path, "Xc1 A VSS cap_cmim w=5u l=5u\n")
    assert measure.main(["chain", str(path), "--extracted", "ask_demod", str(schematic)]) != 0


def test_unmeasured_figure_is_left_out(tmp_path, capsys):
    data = reset_run(reassert=0.3)
    path = tmp_path / "por.dat"
    np.savetxt(path, np.column_stack([data["time"], data["vdd"], data["rst_n"]])[::10],
               header="time v(vdd) v(rst_n)", comments="")
    assert measure.main(["por_fall", str(path), "--dip", "70e-6", "76e-6", "--fall", "120e-6"]) == 0
    out = capsys.readouterr().out
    assert "hysteresis_mv =" not in out and "reassert_v =" not in out
    assert "release_v =" in out and "could not be measured" in out


def chain_with_clock(tmp_path, drop=None, columns=("la", "lb", "clk", "vdd", "rst_n")):
    from tests.test_clock import CARRIER, waves as clock_waves

    data = waves()
    names = ["time", "env", "vrect", "vdd", "dout", "rst_n"]
    path = tmp_path / "chain.dat"
    np.savetxt(path, np.column_stack([data[name] for name in names])[::4],
               header=" ".join(["time"] + [f"v({name})" for name in names[1:]]), comments="")
    clocked = clock_waves(drop=drop, release=20 / CARRIER)
    clock_path = tmp_path / "clock.dat"
    np.savetxt(clock_path, np.column_stack([clocked["time"]] + [clocked[name] for name in columns]),
               header=" ".join(["time"] + [f"v({name})" for name in columns]), comments="")
    return path, clock_path


def test_chain_prints_the_clock_figures(tmp_path, capsys):
    path, clock_path = chain_with_clock(tmp_path, drop=30)
    assert measure.main(["chain", str(path), "--clock", str(clock_path)]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out
    assert "clock_missing = 1" in out
    assert "clock_lead_us = " in out


def test_chain_with_a_clock_file_without_clk_fails(tmp_path, capsys):
    path, clock_path = chain_with_clock(tmp_path, columns=("la", "lb", "vdd", "rst_n"))
    assert measure.main(["chain", str(path), "--clock", str(clock_path)]) != 0
    assert "bit_errors" not in capsys.readouterr().out


def test_chain_with_a_garbled_clock_file_fails(tmp_path, capsys):
    path, _ = chain_with_clock(tmp_path)
    assert measure.main(["chain", str(path), "--clock", "tests/cases/garbled.dat"]) != 0
    assert "clock_missing" not in capsys.readouterr().out
