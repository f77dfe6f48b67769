"""Puts the electrical characteristics of a whole sign-off run into the datasheet, between its markers."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

from suitag.figures import printed
from suitag.measure import MeasureError, wiring_capacitors
from suitag.results import ResultsError, read_table

BEGIN = "<!-- characteristics begin -->"
END = "<!-- characteristics end -->"
DRAWN = "ask_demod"


def spec_rows(*configs):
    """Each [[spec]] row of the configurations and what they include, by its about text."""
    rows = {}
    for config in configs:
        path = Path(config)
        data = tomllib.loads(path.read_text())
        if "include" in data:
            rows.update(spec_rows(data["include"]))
        for row in data.get("spec", []):
            rows[row["about"]] = row
    return rows


def source(figure, spec):
    """Where a row's figure comes from: the model, or transistors with the drawn cell extracted or not."""
    bench = figure.split(".")[0]
    if bench == "model":
        return "model"
    runs = sorted((Path(spec) / bench).glob("*/cells.spice"))
    if not runs:
        raise MeasureError(f"{spec}/{bench}: no run folder with a netlist")
    text = runs[0].read_text().lower()
    if f".subckt {DRAWN}" not in text:
        return "schematic"
    try:
        wiring_capacitors(runs[0], DRAWN)
    except MeasureError:
        return "schematic"
    return "schematic, demodulator extracted" if bench != "demod_edge" else "extracted"


def characteristics(table, rows, spec):
    """The run's table with the row names, its source column and without the least and greatest."""
    out = ["| Row | Parameter | Limit | Worst | Unit | At | Source | Verdict |", "|---|---|---|---|---|---|---|---|"]
    for line in read_table(table)[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ResultsError(f"{table}: a row with {len(cells)} cells")
        about, limit, worst, unit, where, _, _, status = cells
        if about not in rows:
            raise ResultsError(f"{table}: no row of the configuration is about '{about}'")
        row = rows[about]
        # the status word names the schematic for the whole configuration, so only its verdict is kept
        verdict = status.split(" on the ")[0] + (" (stretch)" if "stretch" in status else "")
        out.append(f"| {row['name']} | {about} | {limit} | {worst} | {unit} | {where} | {source(row['figure'], spec)} | {verdict} |")
    return out


MODEL_COLUMNS = [
    ("dip_voltage_term_mv", "dip, VRECT term (mV)"), ("dip_current_term_mv", "dip, copy term (mV)"),
    ("pulse_fall_mv", "pulse, fall (mV)"), ("pulse_rise_mv", "pulse, rise (mV)"),
    ("threshold_up_mv", "threshold up (mV)"), ("threshold_down_mv", "threshold down (mV)"),
    ("threshold_sigma_up_mv", "sigma up (mV)"), ("threshold_sigma_down_mv", "sigma down (mV)"),
    ("schmitt_rest_carrier_mv", "rest, carrier on (mV)"), ("schmitt_rest_dip_mv", "rest, in the dip (mV)"),
    ("noise_uv", "noise (uV rms)"), ("ber", "error rate"), ("ber_margin_sigma", "margin (sigma)"),
    ("delay_fall_us", "model delay, fall (us)"), ("transistor_delay_fall_us", "transistors, fall (us)"),
    ("delay_rise_us", "model delay, rise (us)"), ("transistor_delay_rise_us", "transistors, rise (us)"),
]


def model_table(spec):
    """The model's figures at each corner and field of the run, from each run's own log, a column a run. A run named
    by its corner alone (a row judged at the corner's own parameters) is left out where another run of that corner
    printed the same figures, and kept with its corner's name otherwise."""
    order = {"tt": 0, "slow_cold": 1, "fast_hot": 2}
    folders = [path for path in (Path(spec) / "model").glob("*") if path.is_dir()]
    if not folders:
        raise MeasureError(f"{spec}/model: no run of the model")
    logs = {folder.name: (folder / "command.log").read_text() for folder in folders}
    figures = {name: [printed(log, column) for column, _ in MODEL_COLUMNS] for name, log in logs.items()}
    keep = []
    for name in logs:
        if "_vt_" not in name and any(other != name and other.startswith(name + "_") and figures[other] == figures[name]
                                      for other in logs):
            continue
        keep.append(name)

    def key(name):
        corner, _, field = name.partition("_vt_")
        return (order.get(corner, 3), corner, float(field) if field else 0.0)

    keep.sort(key=key)
    out = ["| Figure | " + " | ".join(name.replace("_vt_", ", ") + " V" if "_vt_" in name else name for name in keep) + " |",
           "|---" * (len(keep) + 1) + "|"]
    for index, (name, label) in enumerate(MODEL_COLUMNS):
        values = [figures[folder][index] for folder in keep]
        cells = [f"{value:.3g}" if name == "ber" else f"{value:.3f}" if abs(value) < 10 else f"{value:.1f}" for value in values]
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    return out


# the plan's share of the quiescent budget, uA; divider currents count in each block's share; the clock
# extractor's is the plan's budget for it, set with CLK on 5 fF
PLAN_SHARES = {"reference": 2, "bandgap": 3, "regulator": 4, "limiter": 3, "ask_demod": 5, "por": 1.5, "rectifier": 1.5, "load_mod": 0,
               "clock_extract": 1.5}
INSTANCES = {"ref": "reference", "bg": "bandgap", "reg": "regulator", "lim": "limiter", "dem": "ask_demod", "por": "por",
             "rect": "rectifier", "mod": "load_mod", "clk": "clock_extract"}


def quiescent_table(spec):
    """Each block's measured share of the quiescent current against the plan's, from a quiescent_blocks run."""
    logs = sorted((Path(spec) / "quiescent_blocks").glob("*/command.log"))
    if len(logs) != 1:
        raise MeasureError(f"{spec}/quiescent_blocks: {len(logs)} runs, not one")
    log = logs[0].read_text()
    out = ["| Block | Plan's share (uA) | Measured (uA) |", "|---|---|---|"]
    for instance, block in INSTANCES.items():
        value = printed(log, instance + "_ua")
        out.append(f"| {block} | {PLAN_SHARES[block]} | {0.0 if abs(value) < 0.005 else value:.2f} |")
    out.append(f"| total | {sum(PLAN_SHARES.values())} | {printed(log, 'total_ua'):.2f} |")
    return out


def splice(text, block, begin=BEGIN, end=END):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ResultsError(f"the datasheet needs one {begin} marker followed by one {end} marker")
    head, rest = text.split(begin)
    return head + "\n".join([begin] + block + [end]) + rest.split(end, 1)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suitag.datasheet")
    parser.add_argument("datasheet")
    parser.add_argument("build", help="build folder of a whole run of every configuration")
    parser.add_argument("run", help="words naming the run")
    parser.add_argument("--blocks", required=True, help="spec folder of a quiescent_blocks run")
    parser.add_argument("--blocks-run", required=True, help="words naming that run")
    parser.add_argument("--sweeps-run", required=True, help="words naming the field sweeps' runs")
    args = parser.parse_args(argv)
    build = Path(args.build) / "signoff"
    try:
        block = [f"Generated by `make datasheet` from {args.run}.", ""]
        for name in ("rfid_afe", "ask_demod"):
            spec = build / name / "spec"
            rows = spec_rows(Path("signoff") / f"{name}.toml")
            block += [f"`signoff/{name}.toml`:", ""] + characteristics(spec / "table.md", rows, spec) + [""]
        block += ["The model at each corner and field of the run, from the run's own logs:", ""]
        block += model_table(build / "rfid_afe" / "spec")
        block.append("")
        report = json.loads((build / DRAWN / "report.json").read_text())
        area = report["figures"][f"{DRAWN}.area_um2"]
        block.append(f"The drawn demodulator takes {area:,.0f} um2 and its sign-off ends {report['verdict']}.")
        quiescent = [f"Generated by `make datasheet` from {args.blocks_run}: the mean over 20 carrier periods of the current "
                     "into each block's VRECT and VDD pins at tt and 3 V field, unmodulated, with the limiter idle, on the schematics "
                     "with the demodulator extracted. "
                     "The regulator's share is what it takes from VRECT less what it gives the rail, and the 50 uA load "
                     "is left out. The reference's share holds the 1 uA that it sends to each of the other five blocks.", ""] + quiescent_table(args.blocks)
        curves = [f"Drawn by `make datasheet` from the run folders of {args.run} and of {args.sweeps_run}."]
        path = Path(args.datasheet)
        text = splice(path.read_text(), block)
        text = splice(text, quiescent, "<!-- quiescent begin -->", "<!-- quiescent end -->")
        path.write_text(splice(text, curves, "<!-- curves begin -->", "<!-- curves end -->"))
    except (ResultsError, MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
