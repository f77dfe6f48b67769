"""The answer logic's reference model, and MODX and ETU of a transistor-level run held against it."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from suitag.measure import MeasureError, read_waves, sample

BIT_COUNT = 128
SUBCARRIER_BIT = 3

# inputs are read this long before each rising CLK edge, outputs this long before the next one
SETUP = 2e-9
SETTLE = 5e-9


@dataclass
class Answer:
    """Registers of the answer logic, stepped once for each rising CLK edge."""

    stages: int = 0
    running: bool = False
    count: int = 0
    phase: bool = False
    modulation: bool = False

    def reset(self):
        self.stages, self.running, self.count, self.phase, self.modulation = 0, False, 0, False, False

    def released(self):
        return self.stages == 0b11

    def step(self, reset_n, tx_en, txd):
        if not reset_n:
            self.reset()
            return
        was_released = self.released()
        if not was_released:
            self.stages = ((self.stages << 1) | 1) & 0b11
            self.running, self.count, self.phase, self.modulation = False, 0, False, False
            return
        if not (tx_en or self.running):
            return
        bit_end = self.count == BIT_COUNT - 1
        count = (self.count + 1) % BIT_COUNT if tx_en else 0
        phase = (not txd if bit_end else self.phase) if tx_en else False
        self.running, self.count, self.phase = tx_en, count, phase
        self.modulation = bool((count >> SUBCARRIER_BIT) & 1) ^ phase

    def outputs(self, tx_en, mod):
        """MODX and ETU between this edge and the next, for the pins TX_EN and MOD as they stand then."""
        modx = self.modulation if tx_en else mod
        etu = tx_en and self.count == BIT_COUNT - 1
        return modx, etu


def level(time, values, rail, at):
    """A logic level read at one instant, or None where it lies between 30% and 70% of the rail."""
    value, supply = sample(time, values, at), sample(time, rail, at)
    if value > 0.7 * supply:
        return True
    if value < 0.3 * supply:
        return False
    return None


def rising_edges(time, clock, rail):
    high = clock > 0.5 * rail
    return time[1:][high[1:] & ~high[:-1]]


def check(waves, rail_floor=1.0):
    """MODX and ETU against the model at every period from the reset's release, with the count of periods checked
    while TX_EN is high."""
    need = ["clk", "rst_n", "tx_en", "txd", "mod", "modx", "etu", "vdd"]
    absent = [name for name in need if name not in waves]
    if absent:
        raise MeasureError(f"no vector {', '.join(absent)}")
    time, rail = waves["time"], waves["vdd"]
    edges = rising_edges(time, waves["clk"], rail)
    edges = edges[np.interp(edges, time, rail) >= rail_floor]
    if len(edges) < 2:
        raise MeasureError("CLK has fewer than two rising edges with the rail up")

    def read(name, at):
        return level(time, waves[name], rail, at)

    start = next((k for k, when in enumerate(edges) if read("rst_n", when - SETUP)), None)
    if start is None:
        raise MeasureError("RST_N is never released while CLK runs")
    model = Answer()
    errors, checked, active, notes = 0, 0, 0, []
    for k in range(start, len(edges) - 1):
        inputs = [read(name, edges[k] - SETUP) for name in ("rst_n", "tx_en", "txd")]
        later = [read(name, edges[k + 1] - SETTLE) for name in ("tx_en", "mod", "modx", "etu")]
        if None in inputs or None in later[:2]:
            errors += 1
            notes.append(f"an input is between levels near {edges[k] * 1e6:.3f} us")
            continue
        model.step(*inputs)
        modx, etu = model.outputs(later[0], later[1])
        checked += 1
        active += bool(later[0])
        if later[2] != modx or later[3] != etu:
            errors += 1
            if len(notes) < 5:
                notes.append(f"at {edges[k + 1] * 1e6:.3f} us MODX {later[2]} ETU {later[3]}, the model gives {modx} and {etu}")
    return {"mismatches": errors, "periods": checked, "answer_periods": active}, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suitag.answer")
    parser.add_argument("file")
    args = parser.parse_args(argv)
    try:
        figures, notes = check(read_waves(args.file))
    except MeasureError as error:
        print(f"answer: {error}", file=sys.stderr)
        return 2
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
