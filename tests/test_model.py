import math
from pathlib import Path

import numpy as np
import pytest

from suitag import model
from suitag.measure import MeasureError

FALL = 69.4395e-6
RISE = FALL + model.BIT_TIME


def ideal(**changes):
    """A demodulator whose follower and low-pass are instant, so only the differentiator shapes the pulse."""
    values = dict(divider=1.0, summing_ohm=0.0, follower_gain=1.0, follower_tau=model.STEP, follower_slew=1e12,
                  lowpass_tau=model.STEP, differentiator_gain=1.0, differentiator_tau=2e-6, threshold_up=0.02,
                  threshold_down=-0.02, comparator_delay=0.2e-6, noise_rms=2e-3, noise_frequency=1e3)
    values.update(changes)
    return model.Demodulator(**values)


def dip(step=0.1, lags=(0.0, 0.0)):
    return [model.Edge(FALL, -1, -step, 0.0, lags), model.Edge(RISE, 1, step, 0.0, lags)]


# equations

def test_single_pole_step_delay():
    time = np.arange(0, 10e-6, model.STEP)
    start, tau, amplitude, threshold = 1e-6, 2e-6, 0.1, 0.02
    schmitt = np.where(time > start, amplitude * (1 - np.exp(-(time - start) / tau)), 0.0)
    edge = model.Edge(0.8e-6, 1, 0.0, 0.0)
    delay = model.edge_delay(time, schmitt, edge, threshold, 0.2e-6)
    expected = start - edge.time + tau * math.log(amplitude / (amplitude - threshold)) + 0.2e-6
    assert delay == pytest.approx(expected, abs=2 * model.STEP)


def test_falling_edge_does_not_take_a_rising_pulse():
    time = np.arange(0, 10e-6, model.STEP)
    schmitt = 0.1 * (1 - np.exp(-time / 2e-6))
    assert model.edge_delay(time, schmitt, model.Edge(1e-6, -1, 0.0, 0.0), -0.02, 0.0) is None


def test_lag_reaches_half_at_tau_ln2():
    time = np.arange(0, 5e-6, model.STEP)
    out = model.lag(np.where(time >= 1e-6, 1.0, 0.0), 1e-6, model.STEP)
    assert np.interp(0.5, out, time) - 1e-6 == pytest.approx(1e-6 * math.log(2), rel=0.01)


def test_differentiator_peak_on_a_ramp():
    demod = ideal()
    time = model.model_time(dip())
    peaks = model.pulse_peaks(time, model.schmitt_input(demod, dip(), time), dip())
    tau, ramp = 2e-6, model.RAMP
    expected = 0.1 * tau / ramp * (1 - math.exp(-ramp / tau))
    assert peaks[0] == pytest.approx(-expected, rel=0.01)
    assert peaks[1] == pytest.approx(expected, rel=0.03)


def test_summing_step_adds_both_terms_with_their_signs():
    demod = ideal(divider=0.4, summing_ohm=360e3)
    edge = model.Edge(FALL, -1, -0.1, -0.3e-6)
    assert model.summing_step(demod, edge) == pytest.approx(-0.04 - 0.108)


def test_slew_holds_a_rising_peak_only():
    demod = ideal(follower_slew=0.05e6)
    time = model.model_time(dip())
    peak = model.peak_detector(demod, model.summing_node(demod, dip(), time))
    fall = (time > FALL - 1e-6) & (time < FALL + 1e-6)
    rise = (time > RISE - 1e-6) & (time < RISE + 3e-6)
    assert np.max(-np.diff(peak[fall])) / model.STEP == pytest.approx(0.1e6, rel=0.05)
    assert np.max(np.diff(peak[rise])) / model.STEP == pytest.approx(0.05e6, rel=0.01)


def test_q_function_tail():
    assert model.q_function(4.75) == pytest.approx(1.0e-6, rel=0.03)
    assert model.q_function(0.0) == 0.5


@pytest.mark.parametrize("peaks, worst", [([-0.060, 0.025], "up"), ([-0.025, 0.060], "down")])
def test_each_threshold_offset_taken_with_each_sign(peaks, worst):
    demod = ideal(threshold_up=0.015, threshold_down=-0.015)
    edges = dip()
    ber, margin = model.worst_case(demod, peaks, edges, 0.002, 0.002)
    # the weak pulse's threshold moved 6 mV outwards leaves 4 mV, two sigma of the noise
    assert ber == pytest.approx(model.q_function(2.0), rel=0.01)
    assert margin == pytest.approx(2.0, rel=0.01)
    inward = model.bit_error_rate(demod, peaks, edges, 0.009, -0.009)[0]
    assert inward < 1e-6


def test_threshold_across_the_baseline_is_an_error_every_bit():
    demod = ideal(threshold_up=0.005, threshold_down=-0.02)
    assert model.worst_case(demod, [-0.06, 0.06], dip(), 0.002, 0.002)[0] == 1.0


def test_baseline_moves_the_false_crossings():
    demod = ideal(threshold_up=0.02, threshold_down=-0.02, noise_frequency=1e6)
    low = model.bit_error_rate(demod, [-0.1, 0.1], dip(), 0.02, -0.02, 0.0)[0]
    high = model.bit_error_rate(demod, [-0.1, 0.1], dip(), 0.02, -0.02, 0.012)[0]
    assert high == pytest.approx(1e6 * model.BIT_TIME * math.exp(-(0.008 / 0.002) ** 2 / 2), rel=0.01)
    assert low < 1e-6 * high


# parameters from simulations

def test_stage_figures_single_poles():
    frequency = np.logspace(3, 9, 121)
    s = 2j * np.pi * frequency
    ac = {
        "frequency": frequency,
        "divider": np.full_like(frequency, 0.4),
        "follower": np.abs(0.98 / (1 + s / (2 * np.pi * 500e3))),
        "lowpass": np.abs(1 / (1 + s * 80e-9)),
        "differentiator": np.abs(0.95 * s * 2e-6 / (1 + s * 2e-6)),
    }
    figures = model.stage_figures(ac, {"frequency": frequency, "summing_ohm": np.full_like(frequency, 357e3)})
    assert figures["follower_tau"] == pytest.approx(1 / (2 * np.pi * 500e3), rel=0.02)
    assert figures["lowpass_tau"] == pytest.approx(80e-9, rel=0.02)
    assert figures["differentiator_tau"] == pytest.approx(2e-6, rel=0.02)
    assert figures["differentiator_gain"] == pytest.approx(0.95, rel=0.01)
    assert figures["follower_gain"] == pytest.approx(0.98, rel=0.01)


def test_ramp_response_matches_a_stepped_lag():
    time = np.arange(60e-6, 80e-6, model.STEP)
    stepped = model.lag(model.lag(model.reader_ramp(time, FALL), 1e-6, model.STEP), 0.3e-6, model.STEP)
    closed = model.ramp_response(time, FALL, (1e-6, 0.3e-6))
    assert np.max(np.abs(closed - stepped)) < 0.005
    assert closed[0] == pytest.approx(0.0, abs=1e-12) and closed[-1] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("lags", [(0.3e-6, 1.2e-6), (2e-9, 0.15e-6)])
def test_fit_lags_finds_the_front_end(lags):
    time = np.arange(60e-6, 80e-6, 5e-9)
    node = 0.7 - 0.18 * model.ramp_response(time, FALL, lags)
    found = model.fit_lags(time, node, model.Edge(FALL, -1, 0.0, 0.0), 0.7, 0.52)
    assert sum(found) == pytest.approx(sum(lags), rel=0.05)
    fitted = model.ramp_response(time, FALL, found)
    assert np.max(np.abs(fitted - model.ramp_response(time, FALL, lags))) < 0.01


def test_slew_rate_of_a_ramp():
    time = np.arange(0, 16e-6, 5e-9)
    peak = 1.3 + np.clip((time - 10e-6) * 0.1e6, 0, 0.2)
    assert model.slew_rate({"time": time, "peak": peak}, 10e-6) == pytest.approx(0.1e6, rel=0.01)


def test_noise_of_a_flat_spectrum():
    frequency = np.linspace(0, 1e6, 1001)
    density = np.full_like(frequency, 1e-6)
    rms, crossing = model.noise_figures({"frequency": frequency, "onoise_spectrum": density}, 1e-3)
    assert rms == pytest.approx(1e-3)
    assert crossing == pytest.approx(1e6 / math.sqrt(3), rel=0.01)
    with pytest.raises(MeasureError):
        model.noise_figures({"frequency": frequency, "onoise_spectrum": density}, 2e-3)


def test_comparator_static_thresholds_and_delay():
    delay = 0.2e-6
    crossed = [(1, 0.018 + model.SLOW_RAMP * delay), (-1, -0.017 - model.SLOW_RAMP * delay),
               (1, 0.018 + model.FAST_RAMP * delay), (-1, -0.017 - model.FAST_RAMP * delay)]
    up, down, found = model.comparator_figures(crossed)
    assert (up, down, found) == pytest.approx((0.018, -0.017, delay))


@pytest.mark.parametrize("crossed", [[], [(1, 0.02), (-1, -0.02)], [(-1, -0.02), (1, 0.02), (-1, -0.03), (1, 0.03)],
                                     [(1, 0.03), (-1, -0.03), (1, 0.02), (-1, -0.02)]])
def test_comparator_wrong_edges_fail(crossed):
    with pytest.raises(MeasureError):
        model.comparator_figures(crossed)


def test_mismatch_sigma_and_too_few_samples():
    base = [(1, 0.02), (-1, -0.02), (1, 0.03), (-1, -0.03)]
    samples = [[(sense, level + shift) for sense, level in base] for shift in np.linspace(-0.005, 0.005, 20)]
    up, down = model.mismatch_sigmas(samples)
    assert up == pytest.approx(np.std(np.linspace(-0.005, 0.005, 20), ddof=1), rel=1e-6)
    assert down == pytest.approx(up)
    with pytest.raises(MeasureError):
        model.mismatch_sigmas(samples[:19])


DIP_FALL = model.DIP + model.RAMP / 2
DIP_RISE = DIP_FALL + model.ZEROS * model.BIT_TIME


def frontend(delays=(0.8e-6, 0.9e-6), extra=None, drop=None, drift=None, schmitt=None):
    time = np.arange(0, model.STOP, 5e-9)
    env = 1 - (1 - 0.818) * (model.reader_ramp(time, DIP_FALL) - model.reader_ramp(time, DIP_RISE))
    carrier = model.reader_ramp(time, DIP_FALL) - model.reader_ramp(time, DIP_RISE)
    dout = np.where((time > DIP_FALL + delays[0]) & (time < DIP_RISE + delays[1]), 0.0, 1.2)
    if extra is not None:
        dout[(time > extra) & (time < extra + 0.3e-6)] = 1.2 - dout[np.searchsorted(time, extra)]
    if drop == "rise":
        dout[time >= DIP_RISE] = 0.0
    vrect = 1.85 - 0.45 * carrier
    trim = np.full_like(time, 0.64)
    if drift is not None:
        trim = trim + drift * time / 5e-6
    dif = np.full_like(time, 0.6) if schmitt is None else 0.6 + schmitt(time)
    return {
        "time": time, "env": env, "vrect": vrect, "vdd": np.full_like(time, 1.2), "dout": dout,
        model.SUMMING: 0.4 * vrect, model.DRIVE: vrect, model.TRIM: trim, model.SCHMITT[0]: dif,
        model.SCHMITT[1]: np.full_like(time, 0.6), model.COPY_CURRENT: 1e-6 - 0.3e-6 * carrier,
    }


def test_frontend_delays_and_steps():
    levels, edges, delays, steps, (baseline, rest), drifts, notes = model.frontend_figures(frontend())
    assert delays == pytest.approx([0.8e-6, 0.9e-6], abs=10e-9)
    assert [edge.sense for edge in edges] == [-1, 1]
    assert edges[0].vrect_step == pytest.approx(-0.45, rel=0.01)
    assert edges[1].copy_step == pytest.approx(0.3e-6, rel=0.01)
    assert steps[0] == pytest.approx(-0.18, rel=0.01)
    assert levels["vrect_fe"] == pytest.approx(1.85) and baseline == pytest.approx(0.0)
    assert rest == pytest.approx((0.0, 0.0), abs=1e-9)
    assert drifts["trim"] == pytest.approx(0.0, abs=1e-9) and not notes


def drift_after_rise(level):
    """The Schmitt input moving to level over the 10 us after the reader's rise, as a recovering trim leaves it."""
    return lambda time: level * np.clip((time - DIP_RISE) / 10e-6, 0.0, 1.0)


@pytest.mark.parametrize("level, rest", [(-7e-3, (-7e-3, 0.0)), (7e-3, (0.0, 0.0))])
def test_resting_level_after_the_dip_counts_towards_the_lower_threshold(level, rest):
    # the last bit's end lies 18.9 us after the rise, where the drift is whole; with the carrier on,
    # a drift upwards moves away from the only threshold that would flip the trigger
    _, _, _, _, (baseline, found), _, _ = model.frontend_figures(frontend(schmitt=drift_after_rise(level)))
    assert baseline == pytest.approx(0.0, abs=1e-9)
    assert found == pytest.approx(rest, abs=0.05e-3)


@pytest.mark.parametrize("level, rest", [(5e-3, (0.0, 5e-3)), (-5e-3, (0.0, -5e-3))])
def test_resting_level_inside_the_dip_counts_towards_the_upper_threshold(level, rest):
    inside = lambda time: np.where((time > DIP_FALL + 4e-6) & (time < DIP_RISE - 0.5e-6), level, 0.0)
    _, _, _, _, (_, found), _, _ = model.frontend_figures(frontend(schmitt=inside))
    assert found == pytest.approx(rest, abs=1e-9)


def test_resting_level_towards_a_threshold_raises_the_error_rate():
    demod = ideal(threshold_up=0.016, threshold_down=-0.016, noise_rms=1e-3, noise_frequency=1e6)
    pulses = [-0.08, 0.08]
    settled = model.worst_case(demod, pulses, dip(), 0.003, 0.003, 0.0, (0.0, 0.0))
    drifted = model.worst_case(demod, pulses, dip(), 0.003, 0.003, 0.0, (-0.0074, 0.0))
    # the lower threshold at its 3-sigma offset toward zero is -7 mV, past a resting level of -7.4 mV
    assert settled[0] < 1e-6
    assert drifted[0] == 1.0
    mirrored = model.worst_case(demod, pulses, dip(), 0.003, 0.003, 0.0, (0.0, 0.0074))
    assert mirrored[0] == 1.0
    away = model.worst_case(demod, pulses, dip(), 0.003, 0.003, 0.0, (0.0074, -0.0074))
    assert away[0] < 1e-6


def test_run_ended_before_the_ones_fails():
    waves = frontend()
    early = waves["time"] <= DIP_RISE + model.BIT_TIME
    with pytest.raises(MeasureError):
        model.frontend_figures({name: values[early] for name, values in waves.items()})


def test_dip_of_one_bit_fails():
    waves = frontend()
    short = model.reader_ramp(waves["time"], DIP_FALL) - model.reader_ramp(waves["time"], DIP_FALL + model.BIT_TIME)
    waves["env"] = 1 - (1 - 0.818) * short
    with pytest.raises(MeasureError):
        model.frontend_figures(waves)


@pytest.mark.parametrize("change", [{"extra": DIP_FALL + 5e-6}, {"drop": "rise"}])
def test_frontend_extra_or_missing_edge_leaves_no_delay(change):
    _, _, delays, _, _, _, notes = model.frontend_figures(frontend(**change))
    assert delays == [None, None] and notes


def test_frontend_missing_vector_fails():
    waves = frontend()
    del waves[model.COPY_CURRENT]
    with pytest.raises(MeasureError):
        model.frontend_figures(waves)


def test_settling_reads_a_ramp_with_its_sign():
    # 1 mV/us on the trim moves it by 3 mV between the two windows, inside its 5 mV band
    _, _, _, _, _, drifts, _ = model.frontend_figures(frontend(drift=5e-3))
    assert drifts["trim"] == pytest.approx(3e-3, rel=0.01)
    assert drifts["vrect"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("drift", [10e-3, -10e-3])
def test_unsettled_front_end_fails(drift):
    with pytest.raises(MeasureError):
        model.frontend_figures(frontend(drift=drift))


def test_run_started_too_close_to_the_dip_fails():
    waves = frontend()
    late = waves["time"] >= model.DIP - 3e-6
    with pytest.raises(MeasureError):
        model.frontend_figures({name: values[late] for name, values in waves.items()})


@pytest.mark.parametrize("text", ["", "onoise_total = nan", "onoise_total = 1.2.3", "onoise_tot = 1e-4"])
def test_read_printed_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        model.read_printed(text, "onoise_total")


def test_mismatch_header_takes_the_twins_and_the_seed():
    header = ".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n.lib /kit/cornerDIO.lib dio_ss\n.option seed=1 \n.temp -25"
    out = model.mismatch_header(header, 7).split("\n")
    assert out[:4] == [".lib /kit/cornerMOSlv.lib mos_ss_mismatch", ".lib /kit/cornerRES.lib res_wcs_mismatch",
                       ".lib /kit/cornerDIO.lib dio_ss", ".option seed=7"]
    with pytest.raises(MeasureError):
        model.mismatch_header(".temp 27", 3)


@pytest.mark.parametrize("body", ["V1 a 0 1\nR1 a 0 bad\n.control\nop\n.endc\n.end",
                                  "V1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end"])
def test_failed_or_silent_simulation_fails(tmp_path, body):
    runner = model.Runner.__new__(model.Runner)
    runner.folder = tmp_path
    with pytest.raises(MeasureError):
        runner.run("case", f"title\n{body}\n", ["out.dat"])


def test_project_includes_are_made_absolute_and_others_kept():
    runner = model.Runner.__new__(model.Runner)
    runner.root = Path("/project")
    assert runner.rooted(".include ../top/rfid_afe.spice") == ".include /project/top/rfid_afe.spice"
    assert runner.rooted(".include ../build/logic/answer_cosim.spice") == ".include /project/build/logic/answer_cosim.spice"
    assert runner.rooted(".include /kit/cells.spice") == ".include /kit/cells.spice"
    assert runner.rooted("Xdut a b rfid_afe") == "Xdut a b rfid_afe"
