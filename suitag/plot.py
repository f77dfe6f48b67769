"""Plot of a chain run: envelope, VRECT, rail and DOUT against time."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from suitag.measure import MeasureError, read_waves


def plot(data, out, title):
    waves = read_waves(data)
    time = waves["time"] * 1e6
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 6))
    for axis, name, label in zip(axes, ["env", "vrect", "vdd", "dout"], ["envelope", "VRECT (V)", "VDD (V)", "DOUT (V)"]):
        axis.plot(time, waves[name], linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(title)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main(argv=None):
    args = argv if argv is not None else sys.argv[1:]
    if len(args) != 2:
        print("usage: python3 -m suitag.plot RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    found = sorted(Path(args[0]).rglob("chain.dat"))
    if not found:
        print(f"plot: no chain.dat under {args[0]}", file=sys.stderr)
        return 2
    try:
        plot(found[0], args[1], f"chain, {found[0].parent.name}, demodulator extracted")
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
