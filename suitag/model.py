"""The demodulator's model: its stages' time constants, its noise from .noise and the Schmitt thresholds' mismatch, giving the edge delay and the bit-error rate."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from suitag.measure import BIT_TIME, MeasureError, crossings, envelope_edges, logic_edges, read_waves

RAMP = 1e-6
STEP = 2e-9
SAMPLES = 20
SLOW_RAMP = 16e3
FAST_RAMP = 64e3

COPY_CURRENT = "@n.xlim.xmc3c.nsg13_hv_pmos[ids]"
SUMMING = "isense"
DRIVE = "xlim.y"
TRIM = "xlim.fb"
SCHMITT = ("xdem.dif", "xdem.vlf")

# the front-end run: the block bench from field turn-on, the reader's fall where the chain's first one is,
# then a run of three zeros and two ones, over which the Schmitt input's resting level is read
DIP = 48.9395e-6
ZEROS = 3
ONES = 2
STOP = DIP + RAMP / 2 + (ZEROS + ONES) * BIT_TIME
AFTER_RISE = 8.12e-6

# settled bands before the dip, those of the chain's settling table
SETTLED = {"vrect": 10e-3, "summing": 4e-3, "schmitt": 4e-3, "trim": 5e-3}



@dataclass
class Demodulator:
    divider: float
    summing_ohm: float
    follower_gain: float
    follower_tau: float
    follower_slew: float
    lowpass_tau: float
    differentiator_gain: float
    differentiator_tau: float
    threshold_up: float
    threshold_down: float
    comparator_delay: float
    noise_rms: float
    noise_frequency: float


@dataclass
class Edge:
    time: float
    sense: int
    vrect_step: float
    copy_step: float
    lags: tuple = (0.0, 0.0)


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


# the signal path

def summing_step(demod, edge):
    """Voltage term and copy-current term of the summing node's step."""
    return demod.divider * edge.vrect_step + demod.summing_ohm * edge.copy_step


def lag(signal, tau, step):
    if tau <= step:
        return signal.copy()
    out = np.empty_like(signal)
    weight = 1 - math.exp(-step / tau)
    state = signal[0]
    for index, value in enumerate(signal):
        state += (value - state) * weight
        out[index] = state
    return out


def reader_ramp(time, middle):
    return np.clip((time - middle) / RAMP + 0.5, 0.0, 1.0)


def ramp_response(time, middle, lags):
    """The reader's unit ramp through two first-order lags: the coil's envelope, then the rectified node."""
    a, b = (max(tau, 1e-12) for tau in lags)
    if abs(a - b) < 1e-3 * max(a, b):
        b = a * 1.001

    def unit_ramp(t):
        t = np.maximum(t, 0.0)
        return t - (a + b) + (a * a * np.exp(-t / a) - b * b * np.exp(-t / b)) / (a - b)

    start = middle - RAMP / 2
    return (unit_ramp(time - start) - unit_ramp(time - start - RAMP)) / RAMP


def summing_node(demod, edges, time):
    """Each edge's step through the front end's lags, from the reader's ramp."""
    node = np.zeros_like(time)
    for edge in edges:
        node += summing_step(demod, edge) * ramp_response(time, edge.time, edge.lags)
    return node


def peak_detector(demod, node):
    """Subthreshold pmos follower onto the peak capacitor against its pull-up current:
    C dp/dt = I (1 - exp(-e / n Vt)), e = g u - p, with I / C the slew and n Vt = slew * tau.
    A rising input is held to the slew and a falling one is followed at once."""
    slope = demod.follower_slew * demod.follower_tau
    out = np.empty_like(node)
    state = demod.follower_gain * node[0]
    for index, value in enumerate(node):
        error = demod.follower_gain * value - state
        change = demod.follower_slew * (1 - math.exp(min(-error / slope, 50.0))) * STEP
        state += min(change, error) if error > 0 else max(change, error)
        out[index] = state
    return out


def schmitt_input(demod, edges, time, baseline=0.0):
    """Peak detector, low-pass and differentiator: the Schmitt trigger's input against its reference,
    from the level that the front end's slow drift leaves there."""
    lowpass = lag(peak_detector(demod, summing_node(demod, edges, time)), demod.lowpass_tau, STEP)
    return baseline + demod.differentiator_gain * (lowpass - lag(lowpass, demod.differentiator_tau, STEP))


def model_time(edges):
    return np.arange(edges[0].time - 3e-6, edges[-1].time + 8e-6, STEP)


def edge_delay(time, schmitt, edge, threshold, comparator_delay):
    """Reader ramp's middle to the comparator's decision; None for a missed edge."""
    after = time >= edge.time - RAMP / 2
    crossed = schmitt[after] >= threshold if edge.sense > 0 else schmitt[after] <= threshold
    if not crossed.any():
        return None
    return time[after][np.argmax(crossed)] + comparator_delay - edge.time


def pulse_peaks(time, schmitt, edges):
    peaks = []
    for index, edge in enumerate(edges):
        stop = edges[index + 1].time if index + 1 < len(edges) else time[-1]
        inside = (time >= edge.time - RAMP / 2) & (time <= stop)
        peaks.append(schmitt[inside].max() if edge.sense > 0 else schmitt[inside].min())
    return peaks


def bit_error_rate(demod, peaks, edges, up, down, baseline=0.0, rest=None):
    """Missed edges plus false crossings in one bit time, thresholds up and down at the Schmitt input.
    Between edges the input rests at rest's two levels, the lowest while the carrier is on and the highest
    in a dip (the baseline for both if not given), and rice's formula gives the false crossings of the
    threshold that each would flip the trigger through."""
    low, high = rest if rest is not None else (baseline, baseline)
    if up <= high or down >= low:
        return 1.0, 0.0
    margins = [peak - up if edge.sense > 0 else down - peak for peak, edge in zip(peaks, edges)]
    missed = sum(q_function(margin / demod.noise_rms) for margin in margins)
    distances = [up - high, low - down]
    rate = demod.noise_frequency * sum(math.exp(-distance ** 2 / (2 * demod.noise_rms ** 2)) for distance in distances)
    return min(1.0, missed + rate * BIT_TIME), min(margins + distances) / demod.noise_rms


def worst_case(demod, peaks, edges, sigma_up, sigma_down, baseline=0.0, rest=None):
    """Each threshold at its 3-sigma offset, every combination of signs."""
    worst = None
    for sign_up in (1, -1):
        for sign_down in (1, -1):
            up = demod.threshold_up + 3 * sign_up * sigma_up
            down = demod.threshold_down + 3 * sign_down * sigma_down
            rate, margin = bit_error_rate(demod, peaks, edges, up, down, baseline, rest)
            if worst is None or rate > worst[0] or (rate == worst[0] and margin < worst[1]):
                worst = (rate, margin)
    return worst


# parameters from the simulations

def mean_between(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasureError(f"fewer than 10 points between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    return float(values[inside].mean())


def fit_lags(time, node, edge, before, after):
    """The front end's two lags that best fit the summing node's step, on a grid refined twice."""
    inside = (time >= edge.time - RAMP) & (time <= edge.time + 6e-6)
    if inside.sum() < 50:
        raise MeasureError("the run is too short around an edge to fit the front end's lags")
    shape = (node[inside] - before) / (after - before)

    def error(lags):
        return float(np.sum((ramp_response(time[inside], edge.time, lags) - shape) ** 2))

    low, high = math.log(1e-9), math.log(10e-6)
    best = None
    for _ in range(3):
        grid = np.exp(np.linspace(low, high, 25))
        for index, a in enumerate(grid):
            for b in grid[index:]:
                found = error((a, b))
                if best is None or found < best[0]:
                    best = (found, a, b)
        span = (high - low) / 6
        low, high = math.log(best[1]) - span, math.log(best[2]) + span
    return best[1], best[2]


def settling(time, waves, fall):
    """Each settled quantity's move over the 3 us before the reader's first ramp."""
    quantities = {"vrect": waves["vrect"], "summing": waves[SUMMING], "schmitt": waves[SCHMITT[0]] - waves[SCHMITT[1]],
                  "trim": waves[TRIM]}
    start = fall - RAMP / 2
    return {name: mean_between(time, values, start - 1.1e-6, start - 0.1e-6)
            - mean_between(time, values, start - 4.1e-6, start - 3.1e-6) for name, values in quantities.items()}


def frontend_figures(waves):
    """The front end's levels, the summing node's steps, and the extracted demodulator's own delays."""
    for name in ("env", "vrect", SUMMING, DRIVE, TRIM, *SCHMITT, "vdd", "dout", COPY_CURRENT):
        if name not in waves:
            raise MeasureError(f"the front-end run has no vector {name}")
    time = waves["time"]
    found, _ = envelope_edges(time, waves["env"], DIP - 5e-6, time[-1])
    if [sense for _, sense in found] != [-1, 1]:
        raise MeasureError(f"the reader has {len(found)} edges, not one dip")
    fall, rise = found[0][0], found[1][0]
    if fall - time[0] < 4.6e-6:
        raise MeasureError("the run starts less than 4.6 us before the dip")
    if abs(rise - fall - ZEROS * BIT_TIME) > 0.1e-6:
        raise MeasureError(f"the dip lasts {(rise - fall) * 1e6:.2f} us, not {ZEROS} bit times")
    if time[-1] < rise + ONES * BIT_TIME - 0.6e-6:
        raise MeasureError(f"the run ends before the {ONES} bit times after the dip")
    drifts = settling(time, waves, fall)
    unsettled = [f"{name} by {1e3 * drift:.2f} mV" for name, drift in drifts.items() if abs(drift) > SETTLED[name]]
    if unsettled:
        raise MeasureError(f"the front end still moves before the dip: {', '.join(unsettled)}")
    copy = waves[COPY_CURRENT]
    node = waves[SUMMING]
    vrect = waves["vrect"]

    windows = [(fall - 3e-6, fall - 0.6e-6), (rise - 2.5e-6, rise - 0.6e-6), (rise + 4e-6, rise + AFTER_RISE)]
    level = {name: [mean_between(time, values, *window) for window in windows]
             for name, values in (("vrect", vrect), ("copy", copy), ("node", node))}
    edges = []
    for sense, when, (first, second) in ((-1, fall, (0, 1)), (1, rise, (1, 2))):
        edge = Edge(when, sense, level["vrect"][second] - level["vrect"][first], level["copy"][second] - level["copy"][first])
        edge.lags = fit_lags(time, node, edge, level["node"][first], level["node"][second])
        edges.append(edge)

    schmitt = waves[SCHMITT[0]] - waves[SCHMITT[1]]
    baseline = mean_between(time, schmitt, fall - 1.5e-6, fall - 0.6e-6)
    # the resting level at the end of each bit, where a drift would flip the trigger before the reader's edge:
    # towards the lower threshold while the carrier is on, towards the upper one in the dip
    ends = [fall + bit * BIT_TIME for bit in range(ZEROS + ONES + 1)]
    resting = [mean_between(time, schmitt, end - 1.5e-6, end - 0.6e-6) for end in ends]
    carrier, dip = [resting[0]] + resting[ZEROS + 1:], resting[1:ZEROS + 1]
    rest = (min(carrier), max(dip))
    levels = {
        "vrect_fe": level["vrect"][0],
        "vsg_fe": mean_between(time, vrect - waves[DRIVE], *windows[0]),
        "vdd_fe": mean_between(time, waves["vdd"], *windows[0]),
    }

    # the extracted demodulator's delays, each DOUT edge matched to its reader edge
    dout = [edge for edge in logic_edges(time, waves["dout"], waves["vdd"]) if edge[0] >= fall - 3e-6]
    delays = []
    for edge, limit in ((edges[0], rise - RAMP / 2), (edges[1], time[-1])):
        matched = [when for when, sense in dout if sense == edge.sense and edge.time - RAMP / 2 <= when < limit]
        delays.append(matched[0] - edge.time if matched else None)
    notes = []
    if len(dout) != 2 or None in delays:
        notes.append(f"DOUT has {len(dout)} edges around the dip, against the reader's two")
        delays = [None, None]
    steps = [level["node"][1] - level["node"][0], level["node"][2] - level["node"][1]]
    return levels, edges, delays, steps, (baseline, rest), drifts, notes


def corner_frequency(frequency, gain, level, rising):
    """Frequency where the gain crosses level, interpolated in log frequency."""
    for index in range(1, len(frequency)):
        low, high = gain[index - 1], gain[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            share = (level - low) / (high - low)
            return math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
    raise MeasureError(f"the gain never crosses {level:.4g}")


def stage_figures(ac, summing):
    """Each stage's gain and time constant from the AC runs."""
    frequency = ac["frequency"]
    if frequency[0] > 10e3 or frequency[-1] < 100e6:
        raise MeasureError("the AC run does not span 10 kHz to 100 MHz")
    follower = ac["follower"][0]
    lowpass = ac["lowpass"][0]
    top = ac["differentiator"][frequency <= 10e6].max()
    figures = {
        "divider": float(ac["divider"][0]),
        "summing_ohm": float(summing["summing_ohm"][0]),
        "follower_gain": float(follower * lowpass),
        "follower_tau": 1 / (2 * math.pi * corner_frequency(frequency, ac["follower"], follower / math.sqrt(2), False)),
        "lowpass_tau": 1 / (2 * math.pi * corner_frequency(frequency, ac["lowpass"], lowpass / math.sqrt(2), False)),
        "differentiator_gain": float(top),
        "differentiator_tau": 1 / (2 * math.pi * corner_frequency(frequency, ac["differentiator"], top / math.sqrt(2), True)),
    }
    return figures


def slew_rate(waves, start):
    """The peak's rise from 20 to 80% after the summing node's step."""
    time, peak = waves["time"], waves["peak"]
    before = mean_between(time, peak, start - 2e-6, start - 0.1e-6)
    after = float(peak[-1])
    if after - before < 0.05:
        raise MeasureError(f"the peak rose by {(after - before) * 1e3:.1f} mV, too little for a slew")
    times = []
    for share in (0.2, 0.8):
        rising = [when for when, sense in crossings(time, peak, before + share * (after - before)) if sense > 0 and when > start]
        if not rising:
            raise MeasureError("the peak does not rise through its 20 and 80% levels")
        times.append(rising[0])
    return 0.6 * (after - before) / (times[1] - times[0])


def noise_figures(waves, total):
    """The rms at the Schmitt input and rice's mean rate of its zero crossings."""
    frequency, density = waves["frequency"], waves["onoise_spectrum"]
    power = np.trapezoid(density ** 2, frequency)
    if not power > 0 or not total > 0:
        raise MeasureError("the noise spectrum is empty")
    if abs(math.sqrt(power) / total - 1) > 0.1:
        raise MeasureError(f"the spectrum integrates to {math.sqrt(power):.3g} V, ngspice's total is {total:.3g} V")
    return total, math.sqrt(np.trapezoid(frequency ** 2 * density ** 2, frequency) / power)


def threshold_crossings(waves, vdd, start):
    """The Schmitt input at each DOUT edge after start, in order."""
    time = waves["time"]
    edges = [edge for edge in logic_edges(time, waves["dout"], np.full_like(time, vdd)) if edge[0] > start]
    return [(sense, float(np.interp(when, time, waves["schmitt"]))) for when, sense in edges]


def comparator_figures(crossed):
    """Static thresholds and delay from the slow and the fast triangle: up, down, up, down."""
    if [sense for sense, _ in crossed] != [1, -1, 1, -1]:
        raise MeasureError(f"DOUT has {len(crossed)} edges on the two triangles, not four alternating from low")
    slow_up, slow_down, fast_up, fast_down = (level for _, level in crossed)
    delay_up = (fast_up - slow_up) / (FAST_RAMP - SLOW_RAMP)
    delay_down = (slow_down - fast_down) / (FAST_RAMP - SLOW_RAMP)
    delay = (delay_up + delay_down) / 2
    if not delay > 0:
        raise MeasureError("the fast triangle trips earlier than the slow one")
    return slow_up - SLOW_RAMP * delay, slow_down + SLOW_RAMP * delay, delay


def mismatch_sigmas(samples):
    """Each static threshold's spread over the seeded samples."""
    if len(samples) < SAMPLES:
        raise MeasureError(f"{len(samples)} mismatch samples, fewer than {SAMPLES}")
    ups, downs, _ = zip(*(comparator_figures(crossed) for crossed in samples))
    return float(np.std(ups, ddof=1)), float(np.std(downs, ddof=1))


def read_printed(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise MeasureError(f"the log prints no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} is printed as {found[-1]}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


# the runs

class Runner:
    """Writes and runs the model's decks in the bench's folder, on the corner's header and netlist."""

    def __init__(self, root, folder, header, netlist):
        self.root, self.folder = Path(root), Path(folder)
        self.header, self.netlist = Path(header).read_text(), Path(netlist).read_text()

    def deck(self, name, params=None, extra="", header=None):
        lines = (self.root / "benches" / f"{name}.sp").read_text().split("\n")
        body = "\n".join(self.rooted(line) for line in lines[1:])
        param_lines = "".join(f".param {key}={value:.9g}\n" for key, value in (params or {}).items())
        return f"{lines[0]}\n{header or self.header}\n{self.netlist}\n{param_lines}{extra}\n{body}"

    def rooted(self, line):
        """A deck's include of a project file, as the benches write it from benches/, made absolute."""
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("../"):
            return f".include {self.root / words[1][3:]}"
        return line

    def run(self, tag, text, outputs):
        folder = self.folder / tag
        folder.mkdir(parents=True, exist_ok=True)
        for output in outputs:
            (folder / output).unlink(missing_ok=True)
        (folder / "run.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"ngspice failed in {folder} (exit {result.returncode})")
        absent = [output for output in outputs if not (folder / output).is_file()]
        if absent:
            raise MeasureError(f"ngspice in {folder} wrote no {', '.join(absent)}")
        return folder, result.stdout


def mismatch_header(header, seed):
    """The corner's libraries with their mismatch twins, and the sample's seed."""
    lines = []
    for line in header.split("\n"):
        match = re.match(r"^\.lib\s+(\S+)\s+((mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$", line, re.I)
        if match:
            line = f".lib {match.group(1)} {match.group(2)}_mismatch"
        elif re.match(r"^\.option\s+seed\s*=", line, re.I):
            line = f".option seed={seed}"
        lines.append(line)
    if not any(line.endswith("_mismatch") for line in lines):
        raise MeasureError("the header names no library with a mismatch twin")
    if not any(line.startswith(".option seed=") for line in lines):
        lines.append(f".option seed={seed}")
    return "\n".join(lines)


def copy_devices(root):
    """The limiter's isense copy, taken from its own netlist so that the fixture follows it."""
    found = [line for line in (Path(root) / "cells" / "limiter.spice").read_text().split("\n")
             if line.split()[:1] in (["XrCc"], ["XmC3c"])]
    if len(found) != 2:
        raise MeasureError("the limiter's netlist has no XrCc and XmC3c")
    return "\n".join(" ".join("0" if word == "VSS" else word for word in line.split()) for line in found)


def simulate(runner, root):
    figures, notes = {}, []

    folder, _ = runner.run("frontend", runner.deck("model_frontend", {"dip": DIP, "zeros": ZEROS, "stop": STOP}), ["frontend.dat"])
    levels, edges, delays, steps, resting, drifts, front_notes = frontend_figures(read_waves(folder / "frontend.dat"))
    notes += front_notes

    folder, log = runner.run("demod", runner.deck("model_demod", levels, copy_devices(root)),
                             ["model_ac.dat", "model_summing.dat", "model_noise.dat", "model_slew.dat"])
    stages = stage_figures(read_waves(folder / "model_ac.dat", "frequency"), read_waves(folder / "model_summing.dat", "frequency"))
    slew = slew_rate(read_waves(folder / "model_slew.dat"), 10e-6)
    noise_rms, noise_frequency = noise_figures(read_waves(folder / "model_noise.dat", "frequency"), read_printed(log, "onoise_total"))

    comparator_levels = {"vrect_fe": levels["vrect_fe"], "vdd_fe": levels["vdd_fe"]}
    folder, _ = runner.run("comparator", runner.deck("model_comparator", comparator_levels), ["model_comparator.dat"])
    up, down, delay = comparator_figures(threshold_crossings(read_waves(folder / "model_comparator.dat"), levels["vdd_fe"], 25e-6))

    samples = []
    for seed in range(1, SAMPLES + 1):
        header = mismatch_header(runner.header, seed)
        folder, _ = runner.run(f"mismatch_{seed}", runner.deck("model_comparator", comparator_levels, header=header), ["model_comparator.dat"])
        samples.append(threshold_crossings(read_waves(folder / "model_comparator.dat"), levels["vdd_fe"], 25e-6))
    sigma_up, sigma_down = mismatch_sigmas(samples)

    demod = Demodulator(follower_slew=slew, threshold_up=up, threshold_down=down, comparator_delay=delay,
                        noise_rms=noise_rms, noise_frequency=noise_frequency, **stages)
    return demod, edges, delays, steps, resting, (sigma_up, sigma_down), drifts, notes


def model_figures(demod, edges, delays, steps, resting, sigmas):
    baseline, rest = resting
    time = model_time(edges)
    schmitt = schmitt_input(demod, edges, time, baseline)
    peaks = pulse_peaks(time, schmitt, edges)
    ber, margin = worst_case(demod, peaks, edges, *sigmas, baseline, rest)
    model_delays = [edge_delay(time, schmitt, edge, demod.threshold_up if edge.sense > 0 else demod.threshold_down,
                               demod.comparator_delay) for edge in edges]
    fall, rise = edges
    figures = {
        "ber": ber,
        "ber_margin_sigma": margin,
        "dip_voltage_term_mv": -1e3 * demod.divider * fall.vrect_step,
        "dip_current_term_mv": -1e3 * demod.summing_ohm * fall.copy_step,
        "dip_mv": -1e3 * summing_step(demod, fall),
        "dip_measured_mv": -1e3 * steps[0],
        "schmitt_baseline_mv": 1e3 * baseline,
        "schmitt_rest_carrier_mv": 1e3 * rest[0],
        "schmitt_rest_dip_mv": 1e3 * rest[1],
        "pulse_fall_mv": -1e3 * peaks[0],
        "pulse_rise_mv": 1e3 * peaks[1],
        "threshold_up_mv": 1e3 * demod.threshold_up,
        "threshold_down_mv": 1e3 * demod.threshold_down,
        "threshold_sigma_up_mv": 1e3 * sigmas[0],
        "threshold_sigma_down_mv": 1e3 * sigmas[1],
        "noise_uv": 1e6 * demod.noise_rms,
        "noise_frequency_mhz": 1e-6 * demod.noise_frequency,
        "front_lags_fall_us": 1e6 * sum(fall.lags),
        "front_lags_rise_us": 1e6 * sum(rise.lags),
        "follower_us": 1e6 * demod.follower_tau,
        "follower_slew_v_per_us": 1e-6 * demod.follower_slew,
        "lowpass_us": 1e6 * demod.lowpass_tau,
        "differentiator_us": 1e6 * demod.differentiator_tau,
        "comparator_delay_us": 1e6 * demod.comparator_delay,
        "delay_fall_us": None if model_delays[0] is None else 1e6 * model_delays[0],
        "delay_rise_us": None if model_delays[1] is None else 1e6 * model_delays[1],
        "transistor_delay_fall_us": None if delays[0] is None else 1e6 * delays[0],
        "transistor_delay_rise_us": None if delays[1] is None else 1e6 * delays[1],
    }
    if None in model_delays or None in delays:
        figures["delay_error_us"] = None
    else:
        figures["delay_error_us"] = 1e6 * max(abs(m - t) for m, t in zip(model_delays, delays))
    return figures


def main(argv=None):
    root = Path.cwd()
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        runner = Runner(root, folder, header, netlist)
        demod, edges, delays, steps, resting, sigmas, drifts, notes = simulate(runner, root)
        figures = model_figures(demod, edges, delays, steps, resting, sigmas)
        figures.update({f"settle_{name}_mv": 1e3 * drift for name, drift in drifts.items()})
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    print("note: the noise is an estimate from .noise at the settled operating point; the comparator pair's own noise is not in it")
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        if value is None:
            print(f"note: {name} could not be measured")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
