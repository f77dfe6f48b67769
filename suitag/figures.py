"""The datasheet's curves, drawn from the run folders of a sign-off run and of the field sweeps."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from suitag.measure import MeasureError, read_waves
from suitag.plot import plot as plot_chain

CORNERS = ["slow_cold", "tt", "fast_hot"]


def printed(text, name):
    """The last value printed as name = number, by a meas line or a post script."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not found:
        raise MeasureError(f"no {name} printed")
    return float(found[-1])


CHAIN_PATTERN = 162  # the chain deck's own pattern, 1 0 1 0 0 0 1 0


def chain_point(folder):
    """Corner, field, modulation index, edge delay, coil peak and pattern of one chain run; the deck's last
    .param line of a name is the one that ngspice takes."""
    folder = Path(folder)
    try:
        deck = (folder / "run.sp").read_text()
        log = (folder / "run.log").read_text()
        post = (folder / "post.log").read_text()
    except OSError as error:
        raise MeasureError(f"{folder}: {error.strerror}") from None
    corner = next((name for name in CORNERS if folder.name.startswith(name + "_")), None)
    field, index, pattern = (re.findall(rf"^\.param {name}=(\S+)", deck, re.M) for name in ("vt", "mi", "pattern"))
    if not (corner and field and index):
        raise MeasureError(f"{folder}: no corner in its name, or no vt or mi in its deck")
    return (corner, float(field[-1]), float(index[-1]), printed(post, "edge_delay_us"), printed(log, "coil_peak_v"),
            int(pattern[-1]) if pattern else CHAIN_PATTERN)


def field_sweep(folders, out):
    points = [chain_point(folder) for folder in folders]
    if not points:
        raise MeasureError("no chain runs for the field sweep")
    figure, (delay_axis, coil_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    for corner in CORNERS:
        for index, pattern, style, tag in ((0.1, CHAIN_PATTERN, "-o", ""), (0.08, CHAIN_PATTERN, "--x", ""),
                                           (0.1, 70, ":s", ", 01000110")):
            chosen = sorted((field, delay, coil) for name, field, mi, delay, coil, bits in points
                            if name == corner and abs(mi - index) < 1e-9 and bits == pattern)
            if not chosen:
                continue
            fields, delays, coils = zip(*chosen)
            label = f"{corner}, {index:.0%}{tag}"
            delay_axis.plot(fields, delays, style, label=label, markersize=4, linewidth=0.8)
            coil_axis.plot(fields, coils, style, label=label, markersize=4, linewidth=0.8)
    delay_axis.axhline(1.5, color="grey", linewidth=0.6)
    coil_axis.axhline(3.6, color="grey", linewidth=0.6)
    delay_axis.set_ylabel("worst edge delay (us)")
    coil_axis.set_ylabel("coil peak (V)")
    coil_axis.set_xlabel("open-circuit coil amplitude (V peak)")
    delay_axis.legend(fontsize=6, ncol=3, loc="lower left")
    for axis in (delay_axis, coil_axis):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def reset_release(folders, out):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for folder, label in folders:
        waves = read_waves(Path(folder) / "por.dat")
        axis.plot(waves["vdd"], waves["rst_n"], linewidth=0.8, label=label)
    axis.axvspan(0.8, 1.05, color="grey", alpha=0.15)
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("RST_N (V)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def load_step(folders, out):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for folder, label in folders:
        waves = read_waves(Path(folder) / "step.dat")
        inside = (waves["time"] >= 95e-6) & (waves["time"] <= 200e-6)
        axis.plot(waves["time"][inside] * 1e6, waves["vdd"][inside], linewidth=0.8, label=label)
    axis.axhspan(1.05, 1.35, color="grey", alpha=0.15)
    axis.set_title("load 1 to 50 uA at 100 us, back at 130 us (1 us edges), again at 160 and 190 us (0.1 us)", fontsize=8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VDD (V)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suitag.figures")
    parser.add_argument("spec", help="spec folder of a whole run of signoff/rfid_afe.toml")
    parser.add_argument("sweeps", nargs="*", help="spec folders of field sweeps of the chain")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    spec, out = Path(args.spec), Path(args.out)
    try:
        for field in ("3.0", "12.0"):
            folder = spec / "chain" / f"tt_vt_{field}"
            plot_chain(folder / "chain.dat", out / f"datasheet_chain_{field.split('.')[0]}v.png",
                       f"chain at tt, {field.split('.')[0]} V field, demodulator extracted")
        chains = [folder for root in [spec] + [Path(sweep) for sweep in args.sweeps]
                  for folder in sorted((root / "chain").glob("*")) if "sample" not in folder.name]
        field_sweep(chains, out / "datasheet_field.png")
        reset_release([(spec / "por" / f"{corner}_ramp_1e-05", f"{corner}, 10 us ramp") for corner in CORNERS]
                      + [(spec / "por" / "tt_ramp_0.001", "tt, 1 ms ramp")], out / "datasheet_reset.png")
        load_step([(spec / "regulator_step" / f"{corner}_vrect_1.5", f"{corner}, VRECT 1.5 V") for corner in CORNERS],
                  out / "datasheet_load_step.png")
    except MeasureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
