"""Figures of the carrier clock, judged period by period against the coil voltage's own carrier."""

import argparse
import sys

import numpy as np

from suitag.measure import LOGIC_FLOOR, MeasureError, logic_edges, read_waves


def carrier_starts(time, coil):
    """Rising zero crossings of the coil voltage, interpolated; a crossing within a quarter period of the last is dropped."""
    above = coil > 0
    found = []
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], coil[index], coil[index + 1]
        when = t0 - v0 * (t1 - t0) / (v1 - v0)
        if found and len(found) > 1 and when - found[-1] < 0.25 * (found[-1] - found[-2]):
            continue
        found.append(when)
    return np.array(found)


def clock_edges(time, clk, vdd):
    """Edges of CLK as (time, sense), each timed where CLK crosses half the rail, with no edge read below the logic floor."""
    edges = []
    half = clk - 0.5 * vdd
    for when, sense in logic_edges(time, clk, vdd):
        index = int(np.searchsorted(time, when))
        if vdd[index] < LOGIC_FLOOR:
            continue
        start = index
        while start > 0 and (half[start - 1] > 0) != (sense < 0):
            start -= 1
        if start == 0:
            edges.append((time[index], sense))
            continue
        t0, t1, v0, v1 = time[start - 1], time[start], half[start - 1], half[start]
        edges.append((t0 - v0 * (t1 - t0) / (v1 - v0), sense))
    return edges


def periods(carrier, rising):
    """Windows of one carrier period each, centred on the median phase of the rising CLK edges, with their edge counts."""
    if len(carrier) < 3:
        raise MeasureError("fewer than three carrier periods in the coil voltage")
    length = np.diff(carrier)
    starts = carrier[:-1]
    phases = []
    for when in rising:
        k = int(np.searchsorted(starts, when, side="right")) - 1
        if 0 <= k < len(length):
            phases.append((when - starts[k]) / length[k])
    centre = float(np.median(phases)) if phases else 0.5
    lower = starts + (centre - 0.5) * length
    upper = lower + length
    counts = np.array([np.count_nonzero((rising >= low) & (rising < high)) for low, high in zip(lower, upper)])
    return lower, upper, counts


def clock_figures(waves, start, stop=None):
    """Missing and extra CLK edges and the worst duty, over the carrier periods between start and stop."""
    time = waves["time"]
    stop = time[-1] if stop is None else stop
    carrier = carrier_starts(time, waves["la"] - waves["lb"])
    edges = clock_edges(time, waves["clk"], waves["vdd"])
    rising = np.array([when for when, sense in edges if sense > 0])
    lower, upper, counts = periods(carrier, rising)
    judged = (lower >= start) & (upper <= stop)
    if not judged.any():
        raise MeasureError(f"no whole carrier period between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    missing = int(np.count_nonzero(counts[judged] == 0))
    extra = int(np.sum(np.maximum(counts[judged] - 1, 0)))

    duties = []
    inside = [when for when in rising if lower[judged][0] <= when < upper[judged][-1]]
    for first, second in zip(inside[:-1], inside[1:]):
        falls = [when for when, sense in edges if sense < 0 and first < when < second]
        if falls:
            duties.append(100 * (falls[0] - first) / (second - first))
    worst = max(duties, key=lambda duty: abs(duty - 50)) if duties else None
    figures = {"clock_missing": missing + extra, "clock_duty_pct": worst, "clock_periods": int(np.count_nonzero(judged))}
    notes = [f"{missing} carrier period(s) with no CLK rising edge"] if missing else []
    notes += [f"{extra} CLK rising edge(s) more than one a carrier period"] if extra else []
    return figures, notes


def release_time(waves):
    """Time of the first rise of RST_N through half the rail with the rail above the logic floor, or None."""
    for when, sense in logic_edges(waves["time"], waves["rst_n"], waves["vdd"]):
        rail = float(np.interp(when, waves["time"], waves["vdd"]))
        if sense > 0 and rail >= LOGIC_FLOOR:
            return when
    return None


def lead_figures(waves):
    """Time from the start of the clock's last unbroken run of one edge a carrier period to the release of the reset."""
    release = release_time(waves)
    if release is None:
        raise MeasureError("RST_N never rises")
    time = waves["time"]
    carrier = carrier_starts(time, waves["la"] - waves["lb"])
    rising = np.array([when for when, sense in clock_edges(time, waves["clk"], waves["vdd"]) if sense > 0])
    lower, upper, counts = periods(carrier, rising)
    whole = upper <= time[-1]
    if not whole.any() or upper[whole][-1] <= release:
        raise MeasureError("the run ends before a whole carrier period after the reset's release")
    good = counts[whole] == 1
    if not good[-1]:
        return {"clock_lead_us": None}, ["CLK is not valid at the end of the run"]
    first = len(good)
    while first > 0 and good[first - 1]:
        first -= 1
    valid = lower[whole][first]
    return {"clock_lead_us": (release - valid) * 1e6, "clock_lead_periods": int(np.count_nonzero(upper[whole][first:] <= release))}, []


def released_figures(waves):
    """Missing and extra CLK edges and the worst duty from the reset's release to the end of the run, and the clock's lead."""
    release = release_time(waves)
    if release is None:
        raise MeasureError("RST_N never rises")
    figures, notes = clock_figures(waves, release)
    lead, lead_notes = lead_figures(waves)
    figures.update(lead)
    return figures, notes + lead_notes


def supply_current(waves, start, stop, names=("iclkr", "iclkd")):
    """Mean current into the block over start to stop, summed over its supply ammeters, in uA."""
    time = waves["time"]
    absent = [name for name in names if name not in waves]
    if absent:
        raise MeasureError(f"no vector {', '.join(absent)}")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the run does not cover {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    grid = np.linspace(start, stop, 2001)
    total = sum(np.interp(grid, time, waves[name]) for name in names)
    return float(np.trapezoid(total, grid) / (stop - start)) * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suitag.clock")
    parser.add_argument("file")
    parser.add_argument("--start", type=float, default=0.0, help="judge carrier periods from this time on (s)")
    parser.add_argument("--lead", action="store_true", help="also print the clock's lead over the reset's release")
    parser.add_argument("--current", type=float, nargs=2, metavar=("START", "STOP"),
                        help="also print the mean supply current of the vectors iclkr and iclkd over START to STOP")
    args = parser.parse_args(argv)
    try:
        waves = read_waves(args.file)
        need = ["la", "lb", "clk", "vdd"] + (["rst_n"] if args.lead else [])
        absent = [name for name in need if name not in waves]
        if absent:
            raise MeasureError(f"{args.file}: no vector {', '.join(absent)}")
        figures, notes = clock_figures(waves, args.start)
        if args.lead:
            lead, lead_notes = lead_figures(waves)
            figures.update(lead)
            notes += lead_notes
        if args.current:
            figures["clock_current_ua"] = supply_current(waves, *args.current)
    except MeasureError as error:
        print(f"clock: {error}", file=sys.stderr)
        return 2
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        if value is None:
            print(f"note: {name} could not be measured")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
