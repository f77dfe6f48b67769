import numpy as np
import pytest

from suitag import answer
from suitag.measure import MeasureError

PERIOD = 1 / 13.56e6
STEP = 0.5e-9
RAIL = 1.2


def closed_form(edges_high, txd_at_bit_end):
    """MODX after each of the edges at which TX_EN is read high, written out from the count: the count after the
    j-th such edge is j + 1, bit 3 of it is the subcarrier, and the phase after the end of bit b is not TXD."""
    values, phase = [], False
    for j in range(edges_high):
        count = (j + 1) % 128
        if j % 128 == 127:
            phase = not txd_at_bit_end[j // 128]
        values.append(bool((count >> 3) & 1) ^ phase)
    return values


def waves(periods=420, release=6, tx_on=20, tx_off=400, txd_bits=(0, 1, 1), modx_change=None, mod_level=False):
    """A run at the carrier: RST_N up after `release` periods, TX_EN launched after edge tx_on until edge tx_off,
    TXD one value each bit, MODX from the closed form (or changed by modx_change)."""
    time = np.arange(0, periods * PERIOD, STEP)
    phase = (time / PERIOD) % 1
    clk = np.where((phase > 0.02) & (phase < 0.5), RAIL, 0.0)
    edge_index = np.floor(time / PERIOD - 0.02).astype(int)
    rst_n = np.where(edge_index >= release, RAIL, 0.0)
    tx_en = (edge_index >= tx_on) & (edge_index < tx_off)
    bit = np.clip((edge_index - tx_on - 64) // 128, 0, len(txd_bits) - 1)
    txd = np.array(txd_bits, dtype=bool)[bit]
    released = release + 2
    high = tx_off - tx_on - 1
    first = max(tx_on + 1, released + 1)
    after = closed_form(high, [bool(txd_bits[min(b, len(txd_bits) - 1)]) for b in range(high // 128 + 1)])
    if modx_change:
        after = modx_change(after)
    modulation = np.zeros(len(time), dtype=bool)
    for j, value in enumerate(after):
        modulation[edge_index == first + j] = value
    modx = np.where(tx_en, modulation, mod_level)
    etu = np.zeros(len(time), dtype=bool)
    for j in range(high):
        if (j + 1) % 128 == 127:
            etu[(edge_index == first + j) & tx_en] = True
    level = lambda flags: np.where(flags, RAIL, 0.0)
    return {"time": time, "clk": clk, "rst_n": rst_n, "tx_en": level(tx_en), "txd": level(txd),
            "mod": np.full(len(time), RAIL if mod_level else 0.0), "modx": level(modx), "etu": level(etu),
            "vdd": np.full(len(time), RAIL)}


def test_the_closed_form_answer_has_no_mismatch():
    figures, notes = answer.check(waves())
    assert figures["mismatches"] == 0, notes
    assert figures["answer_periods"] >= 256


def test_mod_passes_while_tx_en_is_low():
    figures, _ = answer.check(waves(mod_level=True))
    assert figures["mismatches"] == 0


def test_a_swapped_phase_is_caught():
    figures, _ = answer.check(waves(modx_change=lambda values: [not value for value in values]))
    assert figures["mismatches"] > 300


def test_the_subcarrier_at_half_its_frequency_is_caught():
    def halved(values):
        return [bool(((j + 1) >> 4) & 1) for j in range(len(values))]
    figures, _ = answer.check(waves(txd_bits=(1, 1, 1), modx_change=halved))
    assert figures["mismatches"] > 100


def test_modx_one_period_late_is_caught():
    figures, _ = answer.check(waves(modx_change=lambda values: [False] + values[:-1]))
    assert figures["mismatches"] > 40


def test_an_answer_that_ends_in_zero_is_followed_by_the_reference_phase():
    model = answer.Answer()
    for _ in range(3):
        model.step(True, False, False)
    for j in range(200):
        model.step(True, True, False)
    assert model.phase
    model.step(True, False, False)
    assert (model.count, model.phase, model.running) == (0, False, False)
    model.step(True, True, True)
    assert (model.count, model.phase) == (1, False)


def test_a_half_level_output_is_a_mismatch():
    run = waves()
    run["modx"] = np.full(len(run["time"]), 0.5 * RAIL)
    figures, _ = answer.check(run)
    assert figures["mismatches"] >= figures["periods"]


@pytest.mark.parametrize("change", ["missing", "stopped", "never released"])
def test_an_unreadable_run_fails(change):
    run = waves()
    if change == "missing":
        del run["modx"]
    elif change == "stopped":
        run["clk"] = np.zeros(len(run["time"]))
    else:
        run["rst_n"] = np.zeros(len(run["time"]))
    with pytest.raises(MeasureError):
        answer.check(run)


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "answer.dat"
    path.write_text("time v(clk)\n0 0\n1e-9 x\n")
    assert answer.main([str(path)]) == 2
    assert answer.main([str(tmp_path / "absent.dat")]) == 2
