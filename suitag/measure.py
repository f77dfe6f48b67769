"""Figures of the chain, reset, rectifier and loop benches, read from the waveforms that the decks write."""

import argparse
import sys
from pathlib import Path

import numpy as np

CARRIER = 13.56e6
BIT_TIME = 128 / CARRIER


class MeasureError(Exception):
    pass


def read_waves(path, scale="time"):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] != scale:
        raise MeasureError(f"{path}: no header line of vector names")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 10:
        raise MeasureError(f"{path}: {len(names)} columns named, rows do not match")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {scale} is not rising or a value is not finite")
    waves = {name.lower(): data[:, index] for index, name in enumerate(names)}
    return {name.removeprefix("v(").removesuffix(")"): values for name, values in waves.items()}


def crossings(time, values, level):
    """Times where values cross level, linearly interpolated, with +1 for rising and -1 for falling."""
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def logic_edges(time, signal, rail):
    """Edges of a logic signal against half its own rail, with 2% of the rail as hysteresis."""
    high = signal > 0.51 * rail
    low = signal < 0.49 * rail
    state = None
    edges = []
    for index in range(len(time)):
        new = True if high[index] else False if low[index] else state
        if state is not None and new != state:
            edges.append((time[index], 1 if new else -1))
        state = new
    return edges


def envelope_edges(time, envelope, start, stop):
    inside = (time >= start) & (time <= stop)
    top, bottom = envelope[inside].max(), envelope[inside].min()
    if top - bottom < 0.02 * top:
        return [], (top + bottom) / 2
    level = (top + bottom) / 2
    return [edge for edge in crossings(time, envelope, level) if start <= edge[0] <= stop], level


def sample(time, values, at):
    return float(np.interp(at, time, values))


def chain_figures(waves, start, bits, bit_time=BIT_TIME):
    time = waves["time"]
    stop = start + bits * bit_time
    if time[-1] < stop:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.2f} us, before the pattern's end at {stop * 1e6:.2f} us")
    env_edges, level = envelope_edges(time, waves["env"], start - bit_time / 2, stop + bit_time / 2)
    dout_edges = [edge for edge in logic_edges(time, waves["dout"], waves["vdd"])
                  if start - bit_time / 2 <= edge[0] <= stop + bit_time / 2]

    wrong = 0
    for bit in range(bits):
        middle = start + (bit + 0.5) * bit_time
        expected = sample(time, waves["env"], middle) > level
        read = sample(time, waves["dout"], middle) > 0.5 * sample(time, waves["vdd"], middle)
        wrong += expected != read

    delays, missing, used = [], [], set()
    bounds = [start - bit_time / 2] + [edge[0] for edge in env_edges] + [stop + bit_time / 2]
    for index, (when, sense) in enumerate(env_edges):
        lower = (bounds[index] + when) / 2 if index else bounds[0]
        upper = (when + bounds[index + 2]) / 2 if index + 1 < len(env_edges) else bounds[-1]
        matches = [k for k, edge in enumerate(dout_edges) if lower <= edge[0] < upper and edge[1] == sense]
        if not matches:
            missing.append(when)
            continue
        used.add(matches[0])
        delays.append(dout_edges[matches[0]][0] - when)
    extra = len(dout_edges) - len(used)

    window = (time >= start) & (time <= stop)
    figures = {
        "bit_errors": wrong + extra,
        "edge_delay_us": max(abs(delay) for delay in delays) * 1e6 if delays and not missing else None,
        "rail_min_v": float(waves["vdd"][window].min()),
        "rail_max_v": float(waves["vdd"][window].max()),
        "vrect_min_v": float(waves["vrect"][window].min()),
    }
    notes = [f"DOUT has no edge for the envelope edge at {when * 1e6:.2f} us" for when in missing]
    notes += [f"{extra} DOUT edge(s) with no envelope edge"] if extra else []
    if not env_edges:
        notes.append("the envelope has no edge in the pattern")
    return figures, notes


LOGIC_FLOOR = 0.3


def release_level(waves):
    """Rail voltage where RST_N first rises through half the rail, or None if it never does.

    Below 0.3 V of rail no gate of the core can tell a level, so edges there are not read.
    """
    for when, sense in logic_edges(waves["time"], waves["rst_n"], waves["vdd"]):
        rail = sample(waves["time"], waves["vdd"], when)
        if sense > 0 and rail >= LOGIC_FLOOR:
            return rail
    return None


def reset_fall_figures(waves, dip_start, dip_stop, fall_start):
    """Reassert on a rail dip and on a slow rail fall, from a run that releases the reset first.

    The dip counts as caught when RST_N falls between dip_start and dip_stop and rises again before
    fall_start. The reassert level is the rail at the first falling edge of RST_N after fall_start.
    """
    time = waves["time"]
    if time[-1] <= fall_start:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.2f} us, before the rail's fall at {fall_start * 1e6:.2f} us")
    edges = logic_edges(time, waves["rst_n"], waves["vdd"])
    release = release_level(waves)
    falls_in_dip = [when for when, sense in edges if sense < 0 and dip_start <= when <= dip_stop]
    rises_after = [when for when, sense in edges if sense > 0 and falls_in_dip and falls_in_dip[0] < when < fall_start]
    reasserts = [when for when, sense in edges if sense < 0 and when >= fall_start]
    figures = {
        "release_v": release,
        "dip_reassert": 1 if falls_in_dip and rises_after else 0,
        "reassert_v": sample(time, waves["vdd"], reasserts[0]) if reasserts else None,
    }
    figures["hysteresis_mv"] = (1e3 * (release - figures["reassert_v"])
                                if release is not None and figures["reassert_v"] is not None else None)
    notes = [] if release is not None else ["RST_N never rises"]
    notes += [] if falls_in_dip else ["RST_N does not fall in the rail dip"]
    notes += [] if reasserts else ["RST_N does not fall while the rail falls"]
    return figures, notes


def rectifier_figures(waves, cycles=10, period=1 / CARRIER):
    """Charge per carrier period through the upper pair, forward and back, over the last cycles of the run.

    ida and idb are the channel currents of the diodes from LA and LB to VRECT. Their direction is
    read from the pins: a diode conducts forward while its coil pin is above VRECT and back while below.
    """
    time = waves["time"]
    start = time[-1] - cycles * period
    if start <= time[0]:
        raise MeasureError(f"the run is shorter than {cycles} carrier periods")
    keep = time >= start
    t = time[keep]
    vrect = waves["vrect"][keep]
    forward = reverse = 0.0
    for pin, current in (("la", "ida"), ("lb", "idb")):
        above = waves[pin][keep] > vrect
        size = np.abs(waves[current][keep])
        forward += np.trapezoid(np.where(above, size, 0.0), t)
        reverse += np.trapezoid(np.where(above, 0.0, size), t)
    if forward <= 0:
        raise MeasureError("no forward charge through the upper pair")
    coil = np.abs(waves["la"][keep] - waves["lb"][keep])
    return {
        "forward_pc": forward / cycles * 1e12,
        "reverse_pc": reverse / cycles * 1e12,
        "reverse_pct": 100 * reverse / forward,
        "ripple_mv": 1e3 * (vrect.max() - vrect.min()),
        "drop_v": coil.max() - np.trapezoid(vrect, t) / (t[-1] - t[0]),
    }


def loop_figures(frequency, gain, phase):
    """Phase margin at the worst downward unity crossing of a loop gain whose phase starts near 0.

    The gain is the magnitude of minus the returned over the injected signal, so a negative feedback
    loop starts at 0 deg and the margin is 180 deg plus the phase at the crossing.
    """
    if gain[0] <= 1:
        raise MeasureError(f"loop gain {gain[0]:.3g} at {frequency[0]:.3g} Hz: the loop is open or its operating point is wrong")
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz: the loop is not negative feedback")
    margins, crossings_hz = [], []
    for index in np.nonzero((gain[:-1] >= 1) & (gain[1:] < 1))[0]:
        share = np.log(gain[index]) / (np.log(gain[index]) - np.log(gain[index + 1]))
        crossings_hz.append(frequency[index] * (frequency[index + 1] / frequency[index]) ** share)
        margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))
    if not margins:
        raise MeasureError(f"no unity crossing up to {frequency[-1]:.3g} Hz")
    worst = int(np.argmin(margins))
    return {
        "phase_margin_deg": float(margins[worst]),
        "ugf_khz": float(crossings_hz[worst]) / 1e3,
        "unity_crossings": len(margins),
        "dc_gain_db": float(20 * np.log10(gain[0])),
    }


def wiring_capacitors(netlist, cell):
    """Count of capacitor elements in a cell's subcircuit, which only an extracted netlist carries.

    The schematic's capacitors are the kit's cap_cmim instances, so a count of zero means that the
    run simulated the schematic of the cell and not the netlist extracted from its layout.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasureError(f"{netlist}: no netlist")
    inside, found, count = False, False, 0
    for line in netlist.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = found = True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc":
            count += 1
    if not found:
        raise MeasureError(f"{netlist}: no subcircuit {cell}")
    if count == 0:
        raise MeasureError(f"{netlist}: {cell} has no wiring capacitance, so it is not the extracted netlist")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suitag.measure")
    parser.add_argument("kind", choices=["chain", "por", "por_fall", "rectifier", "loop"])
    parser.add_argument("file")
    parser.add_argument("--start", type=float, default=40e-6)
    parser.add_argument("--bits", type=int, default=8)
    parser.add_argument("--dip", type=float, nargs=2, default=[70e-6, 76e-6], metavar=("START", "STOP"))
    parser.add_argument("--fall", type=float, default=120e-6)
    parser.add_argument("--prefix", default="", help="put before each figure's name")
    parser.add_argument("--extracted", nargs=2, metavar=("CELL", "NETLIST"),
                        help="fail unless CELL in NETLIST is an extracted netlist")
    parser.add_argument("--clock", metavar="FILE",
                        help="chain: also judge CLK in FILE (la, lb, clk, vdd, rst_n) from the reset's release to the end")
    args = parser.parse_args(argv)
    try:
        waves = read_waves(args.file, "frequency" if args.kind == "loop" else "time")
        need = {"chain": ["env", "dout", "vdd", "vrect", "rst_n"], "por": ["vdd", "rst_n"], "por_fall": ["vdd", "rst_n"], "loop": ["gain", "phase"],
                "rectifier": ["vrect", "la", "lb", "ida", "idb"]}[args.kind]
        absent = [name for name in need if name not in waves]
        if absent:
            raise MeasureError(f"{args.file}: no vector {', '.join(absent)}")
        if args.kind == "chain":
            figures, notes = chain_figures(waves, args.start, args.bits)
            release = release_level(waves)
            figures["reset_release_v"] = release
            if release is None:
                notes.append("RST_N never rises")
            if args.clock:
                from suitag import clock

                clock_waves = read_waves(args.clock)
                absent = [name for name in ["la", "lb", "clk", "vdd", "rst_n"] if name not in clock_waves]
                if absent:
                    raise MeasureError(f"{args.clock}: no vector {', '.join(absent)}")
                clock_found, clock_notes = clock.released_figures(clock_waves)
                figures.update(clock_found)
                notes += clock_notes
        elif args.kind == "por_fall":
            figures, notes = reset_fall_figures(waves, args.dip[0], args.dip[1], args.fall)
        elif args.kind == "loop":
            figures, notes = loop_figures(waves["frequency"], waves["gain"], waves["phase"]), []
        elif args.kind == "rectifier":
            figures, notes = rectifier_figures(waves), []
        else:
            release = release_level(waves)
            figures, notes = {"release_v": release}, [] if release is not None else ["RST_N never rises"]
        if args.extracted:
            figures[f"{args.extracted[0]}_wiring_capacitors"] = wiring_capacitors(args.extracted[1], args.extracted[0])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        # a figure that could not be found is left out, so every row on it reads as not measured;
        # a stand-in number would pass a row with only a minimum
        if value is None:
            print(f"note: {args.prefix}{name} could not be measured")
        else:
            print(f"{args.prefix}{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
