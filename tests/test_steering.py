import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from hawserclock.steering import (SteeringError, code_advances, integrator_settle, settle_time, lock_delays, periodic_edges,
                                  phase_per_volt, resistor_volts, segment_length, settled_phase, start_offset,
                                  step_response, steering_figures, trace_mean)
from hawserclock import codes
from hawserclock.wave import Traces

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "steering.py"
spec = importlib.util.spec_from_file_location("steering_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = 2500.0
NOMINAL = PERIOD / 64
PAIRS = [(0, 1), (6, 7), (16, 17), (22, 23), (32, 33), (38, 39), (56, 57), (62, 63)]


def waveforms(delay_of, stop, step=2.0):
    """Differential reference crossing zero at every period, and a CMOS clock delay_of(t) after it."""
    time = np.arange(0.0, stop, step)
    reference = np.sin(2 * np.pi * time / PERIOD)
    clock = 0.6 + 0.6 * np.sin(2 * np.pi * (time - delay_of(time)) / PERIOD)
    return time, reference, clock


# phase per volt across the zero resistor, 7.66 ps a mV as at tt
SLOPE = 7.66e3
LIMITS = {"window": 10e3, "agree": 0.5, "volts": 1e-4, "tolerance": 2.0}


def settling(first, second, switch, tau):
    def delay(time):
        time = np.asarray(time)
        moved = np.where(time > switch, 1 - np.exp(-(time - switch) / tau), 0.0)
        return first + (second - first) * moved
    return delay


# crossings and delays

def test_delay_of_a_steady_clock():
    time, reference, clock = waveforms(lambda t: 700.0 + 0 * t, 50e3)
    _, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    assert np.allclose(delays, 700.0, atol=0.2)


def resistor(delay_of, final, stop, slope=SLOPE, step=20.0):
    """Resistor voltage that the phase still to go implies, sampled unevenly as ngspice does."""
    time = np.unique(np.concatenate([np.arange(0.0, stop, step), np.arange(0.0, stop, 7.0), [stop]]))
    return time, (delay_of(time) - final) / slope


def read(delay_of, final, start, stop, slope=SLOPE, volts=None, limits=LIMITS):
    time, reference, clock = waveforms(delay_of, stop)
    times, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    resistor_time, resistor_volts = resistor(delay_of, final, stop, slope)
    if volts is not None:
        resistor_volts = volts(resistor_time)
    return settled_phase(times, delays, resistor_time, resistor_volts, start, stop, slope, limits)


def test_step_reads_forward_when_the_clock_moves_earlier():
    switch = 60e3
    delay = settling(1000.0, 1000.0 - 39.0, switch, 8e3)
    time, reference, clock = waveforms(delay, 140e3)
    times, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    before = resistor(delay, 1000.0, 140e3)
    after = resistor(delay, 961.0, 140e3)
    first, _, _ = settled_phase(times, delays, *before, 0.0, switch, SLOPE, LIMITS)
    second, _, _ = settled_phase(times, delays, *after, switch, 140e3, SLOPE, LIMITS)
    assert first - second == pytest.approx(39.0, abs=0.3)


def test_reference_edges_are_taken_one_period_apart():
    edges = np.arange(0.0, 50e3, PERIOD) + 300.0
    moved = edges + np.where(np.arange(edges.size) % 3 == 0, 0.4, -0.2)
    fitted = periodic_edges(moved, PERIOD)
    assert np.allclose(np.diff(fitted), PERIOD)
    assert fitted[0] == pytest.approx(300.0 + np.mean(moved - edges), abs=1e-9)


def test_reference_at_another_period_fails():
    edges = np.arange(0.0, 100e3, 2510.0)
    with pytest.raises(SteeringError, match="fixed period"):
        periodic_edges(edges, PERIOD)


def test_reference_crossing_at_the_start_is_dropped():
    time, reference, clock = waveforms(lambda t: 700.0 + 0 * t, 50e3)
    shifted = reference - 1e-3
    shifted[:3] = [-1e-3, 5e-4, 1e-3]
    times, delays = lock_delays(time, shifted, clock, PERIOD, 0.6)
    assert times[0] > PERIOD
    assert np.allclose(delays, 700.0, atol=0.5)


def test_reference_edge_off_the_period_later_still_fails():
    time, reference, clock = waveforms(lambda t: 700.0 + 0 * t, 50e3)
    late = (time > 2 * PERIOD - 300) & (time < 2 * PERIOD + 10)
    reference[late] = -1.0
    with pytest.raises(SteeringError, match="fixed period"):
        lock_delays(time, reference, clock, PERIOD, 0.6)


def test_delay_is_unwrapped_through_a_period():
    time, reference, clock = waveforms(settling(2480.0, 2480.0 + 60.0, 30e3, 5e3), 80e3)
    _, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    assert delays[-1] - delays[0] == pytest.approx(60.0, abs=0.3)


# settling rule

def test_settle_time_of_an_exponential():
    switch, tau = 50e3, 10e3
    final, settle, across = read(settling(1000.0, 961.0, switch, tau), 961.0, switch, 150e3)
    assert final == pytest.approx(961.0, abs=0.2)
    assert settle == pytest.approx(tau * np.log(39.0 / 2.0), abs=PERIOD)
    assert abs(across) < 1e-6


def test_settled_trace_is_read():
    final, settle, across = read(lambda t: 1200.0 + 0.3 * np.sin(2 * np.pi * t / 7e3), 1200.0, 0.0, 100e3,
                                 volts=lambda t: 2e-5 * np.sin(2 * np.pi * t / PERIOD))
    assert final == pytest.approx(1200.0, abs=0.2)
    assert settle < 2 * PERIOD


def test_short_tail_left_at_the_window_is_rejected():
    # 12 ps still to go with 54 ns, as code 0 read at ss_cold over its last 40 ns
    delay = lambda t: 1000.0 + 12.0 * np.exp(-(t - 110e3) / 54e3)
    with pytest.raises(SteeringError, match="moves by"):
        read(delay, 1000.0, 0.0, 150e3)


def test_slow_integrator_tail_is_rejected():
    # 30 ps with 650 ns: the last two means differ by under 0.5 ps
    delay = lambda t: 1000.0 + 30.0 * np.exp(-t / 650e3)
    with pytest.raises(SteeringError, match="zero resistor"):
        read(delay, 1000.0, 0.0, 150e3)


def test_integrator_started_half_a_millivolt_off_is_rejected():
    delay = lambda t: 1000.0 + 0.5e-3 * SLOPE * np.exp(-t / 490e3)
    with pytest.raises(SteeringError, match=r"\+0\.\d+ mV across the zero resistor"):
        read(delay, 1000.0, 0.0, 100e3)


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_read_is_where_the_resistor_voltage_says_the_tail_ends(sign):
    # 0.08 mV left: under the limit, and 0.6 ps still to go in either direction
    delay = lambda t: 1000.0 + sign * 0.08e-3 * SLOPE + 0 * t
    final, _, across = read(delay, 1000.0, 0.0, 100e3, volts=lambda t: sign * 0.08e-3 + 0 * t)
    assert across == pytest.approx(sign * 0.08e-3, rel=1e-6)
    assert final == pytest.approx(1000.0, abs=0.05)


def test_bench_limits_reject_the_slow_tail():
    delay = lambda t: 1000.0 + 30.0 * np.exp(-t / 650e3)
    with pytest.raises(SteeringError, match="zero resistor"):
        read(delay, 1000.0, 0.0, 150e3, limits=bench.LIMITS)


@pytest.mark.parametrize("sign", [1, -1])
def test_bench_reads_a_tail_under_half_a_millivolt_at_its_end(sign):
    # 0.3 mV left, 2.3 ps still to go and falling with 490 ns
    delay = lambda t: 1000.0 + sign * 0.3e-3 * SLOPE * np.exp(-t / 490e3)
    final, _, across = read(delay, 1000.0, 0.0, 100e3, limits=bench.LIMITS)
    assert abs(across) < 0.3e-3 and np.sign(across) == sign
    assert final == pytest.approx(1000.0, abs=0.1)


def test_bench_starts_code_0_tighter_than_it_reads():
    assert bench.START_VOLTS == pytest.approx(1e-4)
    assert bench.LIMITS["volts"] == pytest.approx(5e-4)


def test_drifting_phase_is_not_read():
    with pytest.raises(SteeringError, match="moves"):
        read(lambda t: 900.0 - 0.3e-3 * t, 870.0, 0.0, 100e3, volts=lambda t: 0 * t)


def test_unsettled_message_names_the_movement_in_ps():
    with pytest.raises(SteeringError, match=r"moves by [+-]\d\.\d* ps between the last two 10 ns means, more than 0\.5 ps"):
        read(lambda t: 900.0 + 3.0 * np.sin(2 * np.pi * t / 27e3), 900.0, 0.0, 100e3, volts=lambda t: 0 * t)


def test_segment_still_settling_at_its_end_is_not_read():
    switch = 60e3
    with pytest.raises(SteeringError):
        read(settling(1000.0, 961.0, switch, 15e3), 961.0, switch, 100e3)


def test_window_without_edges_fails():
    times = np.arange(0.0, 30e3, PERIOD)
    time = np.linspace(0.0, 60e3, 100)
    with pytest.raises(SteeringError, match="fewer"):
        settled_phase(times, np.full(times.size, 800.0), time, 0 * time, 0.0, 60e3, SLOPE, LIMITS)


@pytest.mark.parametrize("volts", [
    np.full(100, np.nan),
    np.zeros(99),
])
def test_garbled_resistor_trace_fails(volts):
    times = np.arange(1250.0, 60e3, PERIOD)
    time = np.linspace(0.0, 60e3, 100)
    with pytest.raises(SteeringError):
        settled_phase(times, np.full(times.size, 800.0), time, volts, 0.0, 60e3, SLOPE, LIMITS)


def test_resistor_trace_that_ends_early_fails():
    times = np.arange(1250.0, 60e3, PERIOD)
    time = np.linspace(0.0, 45e3, 100)
    with pytest.raises(SteeringError, match="not inside"):
        settled_phase(times, np.full(times.size, 800.0), time, 0 * time, 0.0, 60e3, SLOPE, LIMITS)


def test_missing_slope_fails():
    with pytest.raises(SteeringError, match="slope"):
        read(lambda t: 900.0 + 0 * t, 900.0, 0.0, 100e3, slope=float("nan"))


# resistor voltage and the fit against it

def test_trace_mean_weights_by_time():
    # unevenly sampled ramp: a plain mean of the samples would read 0.75
    time = np.concatenate([np.linspace(0.0, 1.0, 1001), [2.0]])
    assert trace_mean(time, time, 0.0, 2.0) == pytest.approx(1.0, abs=1e-6)
    assert trace_mean(time, time, 0.25, 0.75) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("time, values, begin, end", [
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.inf, 1.0]), 0.0, 2.0),
    (np.array([0.0, 2.0, 1.0]), np.zeros(3), 0.0, 1.0),
    (np.array([0.0, 1.0, 2.0]), np.zeros(2), 0.0, 1.0),
    (np.array([0.0, 1.0, 2.0]), np.zeros(3), 1.0, 1.0),
    (np.array([0.0, 1.0, 2.0]), np.zeros(3), -1.0, 1.0),
])
def test_garbled_trace_mean_fails(time, values, begin, end):
    with pytest.raises(SteeringError):
        trace_mean(time, values, begin, end)


def test_resistor_voltage_adds_both_halves():
    traces = {"v(vcp)": np.array([0.75]), "v(vcn)": np.array([0.65]),
              "v(zerop)": np.array([0.749]), "v(zeron)": np.array([0.6505])}
    volts = resistor_volts(traces, ["vcp", "vcn", "zerop", "zeron"])
    assert volts[0] == pytest.approx(1.5e-3)
    # the other way round the current, and the voltage, change sign
    swapped = resistor_volts(traces, ["vcn", "vcp", "zeron", "zerop"])
    assert swapped[0] == pytest.approx(-1.5e-3)


def test_missing_filter_node_fails():
    with pytest.raises(KeyError):
        resistor_volts({"v(vcp)": np.zeros(3)}, ["vcp", "vcn", "zerop", "zeron"])


@pytest.mark.parametrize("slope", [SLOPE, -SLOPE, 2 * SLOPE])
def test_phase_per_volt_of_a_step_tail(slope):
    delay = settling(1000.0, 961.0, 0.0, 30e3)
    time, reference, clock = waveforms(delay, 150e3)
    times, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    fitted = phase_per_volt(times, delays, *resistor(delay, 961.0, 150e3, slope), 10e3, 150e3, 10e3, 1e-3)
    assert fitted == pytest.approx(slope, rel=0.02)


def test_phase_per_volt_needs_a_swing():
    delay = lambda t: 900.0 + 0 * t
    time, reference, clock = waveforms(delay, 100e3)
    times, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    with pytest.raises(SteeringError, match="too little"):
        phase_per_volt(times, delays, *resistor(delay, 900.0, 100e3), 10e3, 100e3, 10e3, 1e-3)


def test_phase_per_volt_needs_three_windows():
    delay = settling(1000.0, 961.0, 0.0, 30e3)
    time, reference, clock = waveforms(delay, 40e3)
    times, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    with pytest.raises(SteeringError, match="three"):
        phase_per_volt(times, delays, *resistor(delay, 961.0, 40e3), 20e3, 40e3, 10e3, 1e-3)


def test_integrator_settle_time_of_a_tail():
    # 0.4 mV falling with 100 ns is under 0.1 mV after 138.6 ns, so from the end of the window after that
    time = np.linspace(0.0, 300e3, 30001)
    volts = 0.4e-3 * np.exp(-time / 100e3)
    assert integrator_settle(time, volts, 0.0, 300e3, 10e3, 1e-4) == pytest.approx(140e3)
    assert integrator_settle(time, -volts, 0.0, 300e3, 10e3, 1e-4) == pytest.approx(140e3)


def test_integrator_not_settled_at_the_end_fails():
    time = np.linspace(0.0, 100e3, 1001)
    with pytest.raises(SteeringError):
        integrator_settle(time, 0.4e-3 * np.exp(-time / 100e3), 0.0, 100e3, 10e3, 1e-4)


# start offset and segment length

@pytest.mark.parametrize("offset", [6.0, -6.0])
def test_start_offset_in_both_directions(offset):
    final = 1200.0
    time, reference, clock = waveforms(settling(final + offset, final, 0.0, 300e3), 80e3)
    times, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    # a slow return, so the edges 2 to 8 ns in are still within 2% of the start
    assert start_offset(times, delays, 0.0, final, 2e3, 6e3) == pytest.approx(offset, abs=0.25)


@pytest.mark.parametrize("times, delays, final, span", [
    (np.arange(0.0, 20e3, PERIOD), np.full(8, 800.0), 800.0, 2e3),
    (np.arange(0.0, 20e3, PERIOD), np.full(8, np.nan), 800.0, 6e3),
    (np.arange(0.0, 20e3, PERIOD), np.full(7, 800.0), 800.0, 6e3),
    (np.arange(10e3, 30e3, PERIOD), np.full(8, 800.0), 800.0, 6e3),
    (np.arange(0.0, 20e3, PERIOD), np.full(8, 800.0), float("nan"), 6e3),
])
def test_garbled_start_offset_fails(times, delays, final, span):
    with pytest.raises(SteeringError):
        start_offset(times, delays, 0.0, final, 2e3, span)


def test_segment_length_holds_the_settle_time_and_the_window():
    assert segment_length(100e3, 20e3, 1.3, 100e3, 260e3) == pytest.approx(150e3)
    assert segment_length(140e3, 20e3, 1.3, 100e3, 260e3) == pytest.approx(202e3)
    assert segment_length(10e3, 20e3, 1.3, 100e3, 260e3) == 100e3
    assert segment_length(300e3, 20e3, 1.3, 100e3, 260e3) == 260e3


@pytest.mark.parametrize("settle, margin, shortest, longest", [
    (float("nan"), 1.3, 100e3, 260e3),
    (-1.0, 1.3, 100e3, 260e3),
    (100e3, 0.5, 100e3, 260e3),
    (100e3, 1.3, 260e3, 100e3),
])
def test_garbled_segment_length_fails(settle, margin, shortest, longest):
    with pytest.raises(SteeringError):
        segment_length(settle, 20e3, margin, shortest, longest)


# missing or garbled traces

def test_missing_reference_fails():
    time, _, clock = waveforms(lambda t: 700.0 + 0 * t, 20e3)
    with pytest.raises(SteeringError):
        lock_delays(time, np.zeros_like(time), clock, PERIOD, 0.6)


def test_nan_in_trace_fails():
    time, reference, clock = waveforms(lambda t: 700.0 + 0 * t, 20e3)
    clock[100] = np.nan
    with pytest.raises(SteeringError, match="nan"):
        lock_delays(time, reference, clock, PERIOD, 0.6)


def test_short_trace_fails():
    with pytest.raises(SteeringError):
        lock_delays([0.0, 1.0], [0.0, 1.0], [0.0, 1.0], PERIOD)


def test_reference_at_the_wrong_rate_fails():
    time = np.arange(0.0, 40e3, 2.0)
    reference = np.sin(2 * np.pi * time / (0.8 * PERIOD))
    clock = np.sin(2 * np.pi * (time - 500.0) / PERIOD)
    with pytest.raises(SteeringError, match="period"):
        lock_delays(time, reference, clock, PERIOD)


# step response

def second_order(switch, first, second, damping, natural):
    """Phase of an underdamped second-order step with the given damping and natural frequency (per ps)."""
    def delay(time):
        elapsed = np.clip(np.asarray(time) - switch, 0.0, None)
        damped = natural * np.sqrt(1 - damping ** 2)
        envelope = np.exp(-damping * natural * elapsed)
        moved = 1 - envelope * (np.cos(damped * elapsed) + damping / np.sqrt(1 - damping ** 2)
                                * np.sin(damped * elapsed))
        return first + (second - first) * moved
    return delay


@pytest.mark.parametrize("first, second", [(1000.0, 961.0), (961.0, 1000.0)])
def test_overshoot_of_a_second_order_step_in_both_directions(first, second):
    damping = 0.5
    expected = np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))
    switch = 40e3
    time, reference, clock = waveforms(second_order(switch, first, second, damping, 2 * np.pi / 30e3), 160e3)
    times, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    overshoot = step_response(times, delays, switch, first, second)
    assert overshoot == pytest.approx(expected, abs=0.02)


def test_overdamped_step_has_no_overshoot():
    switch = 40e3
    time, reference, clock = waveforms(settling(1000.0, 961.0, switch, 8e3), 120e3)
    times, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    assert step_response(times, delays, switch, 1000.0, 961.0) == pytest.approx(0.0, abs=0.01)


def test_overshoot_before_the_switch_does_not_count():
    times = np.arange(0.0, 100e3, PERIOD)
    delays = np.where(times < 50e3, 1000.0 + 30.0 * (times == 25e3), 961.0)
    assert step_response(times, delays, 50e3, 1000.0, 961.0) == 0.0


@pytest.mark.parametrize("times, delays, switch, first, second", [
    (np.arange(10.0), np.full(10, 5.0), 2.0, 5.0, 5.0),
    (np.arange(10.0), np.full(10, np.nan), 2.0, 5.0, 6.0),
    (np.arange(10.0), np.full(9, 5.0), 2.0, 5.0, 6.0),
    (np.arange(10.0), np.full(10, 5.0), 8.0, 5.0, 6.0),
    (np.arange(10.0), np.full(10, 5.0), 2.0, float("nan"), 6.0),
])
def test_garbled_step_fails(times, delays, switch, first, second):
    with pytest.raises(SteeringError):
        step_response(times, delays, switch, first, second)


# figures over the eight pairs

def measured_pairs(advance, base=1900.0, turns=(0, 1, -1, 2, 0, -2, 1, 0)):
    """Delays as a bench reads them, each pair in a turn of its own."""
    pairs = []
    for (first, second), turn in zip(PAIRS, turns):
        offset = turn * PERIOD
        pairs.append((first, second, base - advance(first) + offset, base - advance(second) + offset))
    return pairs


def test_nominal_steering():
    result = steering_figures(measured_pairs(lambda code: NOMINAL * code), PERIOD, NOMINAL)
    assert result["span"] == pytest.approx(63 * NOMINAL)
    assert result["largest_step"] == pytest.approx(NOMINAL)
    assert result["least_step"] == pytest.approx(NOMINAL)


def test_double_steps_are_not_nominal():
    result = steering_figures(measured_pairs(lambda code: 2 * NOMINAL * code), PERIOD, NOMINAL)
    assert result["largest_step"] == pytest.approx(2 * NOMINAL)
    assert result["span"] != pytest.approx(63 * NOMINAL, abs=40)


def unequal(code):
    bumps = {1: 30.0, 7: -45.0, 17: 20.0}
    return NOMINAL * code + sum(value for start, value in bumps.items() if code >= start)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_steps_in_both_orders(order):
    result = steering_figures(measured_pairs(unequal)[::order], PERIOD, NOMINAL)
    assert result["largest_step"] == pytest.approx(NOMINAL + 30.0)
    assert result["least_step"] == pytest.approx(NOMINAL - 45.0)
    assert result["steps"][6] == pytest.approx(NOMINAL - 45.0)
    assert result["span"] == pytest.approx(63 * NOMINAL + 5.0)


def test_backward_step_is_negative():
    result = steering_figures(measured_pairs(lambda code: NOMINAL * code - (60.0 if code >= 33 else 0.0)),
                              PERIOD, NOMINAL)
    assert result["least_step"] == pytest.approx(NOMINAL - 60.0)
    assert result["steps"][32] < 0


def test_advances_start_at_the_lowest_code():
    advances = code_advances(measured_pairs(lambda code: NOMINAL * code), PERIOD, NOMINAL)
    assert advances[0] == 0.0
    assert advances[38] == pytest.approx(38 * NOMINAL)


def test_span_needs_both_ends():
    pairs = measured_pairs(lambda code: NOMINAL * code)[:-1]
    with pytest.raises(SteeringError, match="63"):
        steering_figures(pairs, PERIOD, NOMINAL)


@pytest.mark.parametrize("pairs", [
    [],
    [(0, 2, 100.0, 20.0)],
    [(0, 1, 100.0, 60.0), (1, 2, 60.0, 20.0)],
    [(0, 1, 100.0, float("nan"))],
    [(0, 1, 100.0, 60.0), (62, 64, 10.0, 0.0)],
    [(0.0, 1.0, 100.0, 60.0)],
])
def test_garbled_pairs_fail(pairs):
    with pytest.raises(SteeringError):
        steering_figures(pairs, PERIOD, NOMINAL)


# bench start state and code lines

def orbit(start=0.0):
    time = np.arange(start, start + 24e3, 1.0)
    phases = {f"v(ph{k})": 0.9 + 0.25 * np.sin(2 * np.pi * (time - k * PERIOD / 8) / PERIOD) for k in range(8)}
    edges = np.arange(0.0, 24e3, PERIOD)
    return Traces(time, phases), edges[edges > start + PERIOD]


@pytest.mark.parametrize("delay", [300.0, 1200.0, 2400.0])
def test_start_state_places_ph0_at_the_delay(delay):
    traces, edges = orbit()
    pads = 700.0
    state = bench.Bench.start_state((traces, edges, pads), bench.filter_levels(0.05, 0.62), delay)

    # the orbit's angle at the state, and from it the next rising crossing of ph0 - ph4
    angle = np.arctan2(state["ph0"] - state["ph4"], state["ph6"] - state["ph2"])
    crossing = np.mod(-angle / (2 * np.pi) * PERIOD, PERIOD)
    assert np.mod(crossing - pads - delay + PERIOD / 2, PERIOD) - PERIOD / 2 == pytest.approx(0.0, abs=2.0)
    assert state["vcp"] - state["vcn"] == pytest.approx(0.05)
    assert state["vcp"] + state["vcn"] == pytest.approx(1.24)
    assert state["xpll.xfilter.zerop"] == state["vcp"]
    assert state["xpll.xfilter.zeron"] == state["vcn"]


def test_start_state_needs_a_long_enough_trace():
    traces, _ = orbit()
    with pytest.raises(bench.BenchError, match="too short"):
        bench.Bench.start_state((traces, np.array([3000.0, 5500.0]), 700.0), bench.filter_levels(0.0, 0.6),
                                2400.0)


def test_steer_lines_change_at_the_switch():
    lines = bench.steer_lines(7, 8, 1000.0)
    changed = [line for line in lines if "pwl" in line]
    assert changed and all("1000p" in line and "1050p" in line for line in changed)
    assert len(lines) == 36


def test_clock_source_gives_220_mvppd_at_the_pads():
    # 50 ohm into the 50 ohm of term50 halves the open-circuit swing
    amplitudes = [float(re.search(r"0\.2 [+-] ([0-9.]+) \*", line).group(1)) for line in bench.CLOCK[:2]]
    open_circuit = 2 * sum(amplitudes)
    assert open_circuit / 2 == pytest.approx(0.22)


def test_pll_port_without_a_net_fails():
    with pytest.raises(bench.BenchError):
        bench.pll_instance(["inp", "inn", "mystery", "vdd", "vss"])


def test_unsettled_pair_names_the_code_and_its_movement():
    time, reference, clock = waveforms(lambda t: 900.0 + 3.0 * np.sin(2 * np.pi * t / 27e3), 100e3)
    times, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    resistor = (np.linspace(0.0, 100e3, 501), np.zeros(501))
    readings = {"slicer": [bench.Reading(times, delays, resistor, 0.0, 50e3, SLOPE),
                           bench.Reading(times, delays, resistor, 50e3, 100e3, SLOPE)]}
    missed = bench.failures(bench.Job(6, 7, 50.0, 50.0), readings)
    assert len(missed) == 2
    assert missed[0].startswith("code 6 of pair 6-7 (50 + 50 ns): lock phase moves by")
    assert re.search(r"code 7 .* moves by [+-]\d\.\d+ ps between the last two 10 ns means", missed[1])


def test_settled_levels_put_the_integrator_at_the_mean_control_voltage():
    time = np.linspace(0.0, 10e3, 1001)
    traces = Traces(time, {"v(vcp)": 0.70 + 0.01 * np.sin(2 * np.pi * time / PERIOD) + 0 * time,
                           "v(vcn)": 0.62 + 0 * time})
    levels = bench.settled_levels(traces, 0.0, 10e3)
    assert levels["xpll.xfilter.zerop"] - levels["xpll.xfilter.zeron"] == pytest.approx(0.08, abs=1e-5)
    assert levels["vcp"] == levels["xpll.xfilter.zerop"]
    assert (levels["vcp"] + levels["vcn"]) / 2 == pytest.approx(0.66, abs=1e-5)


def test_sweep_lines_step_through_every_code():
    segment = 300e3
    lines = "\n".join(bench.sweep_lines(segment)).replace("\n+ ", " ").splitlines()
    assert len(lines) == 36
    for line in lines:
        name = line.split()[1]
        words = re.search(r"pwl\((.*)\)", line).group(1).split()
        times = np.array([float(word.rstrip("p")) for word in words[::2]])
        levels = np.array([1 if word == "{vdd}" else 0 for word in words[1::2]])
        for code in (0, 1, 7, 8, 31, 40, 63):
            held = levels[np.searchsorted(times, (code + 0.5) * segment) - 1]
            assert held == codes.steer_lines(code)[name], (name, code)


def test_sweep_lines_from_a_later_code_start_there():
    segment = 300e3
    lines = "\n".join(bench.sweep_lines(segment, 41)).replace("\n+ ", " ").splitlines()
    for line in lines:
        name = line.split()[1]
        words = re.search(r"pwl\((.*)\)", line).group(1).split()
        times = np.array([float(word.rstrip("p")) for word in words[::2]])
        levels = np.array([1 if word == "{vdd}" else 0 for word in words[1::2]])
        for index, code in ((0, 41), (1, 42), (22, 63)):
            held = levels[np.searchsorted(times, (index + 0.5) * segment) - 1]
            assert held == codes.steer_lines(code)[name], (name, code)


def test_sweep_refuses_a_start_past_the_last_step():
    with pytest.raises(bench.BenchError, match="code 63"):
        bench.sweep(None, 300.0, 63)


def test_clamp_pulls_vcp_and_vcn_to_their_start_until_released():
    lines = bench.clamp_lines({"vcp": 0.665, "vcn": 0.583})
    assert lines[0] == "vclamp clamp 0 pwl(0 1 10000p 1 10500p 0)"
    # current from the node to ground grows with the node above its start level
    assert "bclampvcp vcp 0 i = 0.1 * v(clamp) * (v(vcp) - 0.665)" in lines
    assert "bclampvcn vcn 0 i = 0.1 * v(clamp) * (v(vcn) - 0.583)" in lines


def test_cost_is_printed_when_the_bench_stops(monkeypatch, tmp_path, capsys):
    class Stopped:
        runs, reruns, simulated, cpu, points = 3, 1, 120.0, 95.5, 6000

        def __init__(self, folder, corner):
            pass

    def stop(stopped):
        raise bench.BenchError("code 0 did not lock")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "Bench", Stopped)
    monkeypatch.setattr(bench, "Corner", lambda leaves: None)
    monkeypatch.setattr(bench, "measure", stop)
    monkeypatch.setattr("sys.argv", ["steering.py"])
    with pytest.raises(bench.BenchError):
        bench.main()
    printed = capsys.readouterr().out
    assert "runs = 3\n" in printed and "reruns = 1\n" in printed
    assert "cpu_s = 95.5\n" in printed
    assert "time_points = 6000\n" in printed
    assert "cpu_per_ns = 0.795833\n" in printed
    assert "load_start = " in printed and "load_end = " in printed


def test_deck_stop_keeps_fractional_picoseconds():
    # a stop of 232058.4 ps once reached the deck as 232058p and failed the end-time check
    for stop in (232058.4, 99999.6, 1303000.25):
        line = next(line for line in bench.control(stop, ["v(ph0)"], "x.txt") if line.startswith("tran"))
        written = float(re.match(r"tran 20p ([0-9.]+)p$", line).group(1))
        assert written >= stop * (1 - 1e-6)
        assert written == pytest.approx(stop, abs=1e-3)


def test_settle_time_counts_from_the_start_to_the_last_excursion():
    times = np.arange(0.0, 100e3, 2500.0)
    delays = np.where(times < 40e3, 30.0, 0.5)
    assert settle_time(times, delays, 10e3, 100e3, 0.0, 2.0) == pytest.approx(30e3)
    # a settled phase from the other side, and a start after the excursion
    assert settle_time(times, -delays, 10e3, 100e3, 0.0, 2.0) == pytest.approx(30e3)
    assert settle_time(times, delays, 50e3, 100e3, 0.0, 2.0) == 0.0


def test_settle_time_refuses_a_phase_that_never_arrives_and_garbled_input():
    times = np.arange(0.0, 100e3, 2500.0)
    with pytest.raises(SteeringError):
        settle_time(times, np.full(times.size, 5.0), 0.0, 100e3, 0.0, 2.0)
    with pytest.raises(SteeringError):
        settle_time(times, np.zeros(times.size - 1), 0.0, 100e3, 0.0, 2.0)
    with pytest.raises(SteeringError):
        settle_time(times, np.zeros(times.size), 0.0, 100e3, float("nan"), 2.0)
    with pytest.raises(SteeringError):
        settle_time(times, np.zeros(times.size), 200e3, 300e3, 0.0, 2.0)


def test_a_collapsed_step_only_at_the_stop_time_is_run_again(tmp_path):
    notes = tmp_path / "run.err"
    notes.write_text('doAnalyses: TRAN:  Timestep too small; time = 1.8e-07, timestep = 2.5e-23: trouble with node "vb3#branch"\n')
    assert bench.stopped_at_end(notes, 180000.0)
    assert not bench.stopped_at_end(notes, 200000.0)
    notes.write_text('doAnalyses: TRAN:  Timestep too small; time = 9e-08, timestep = 1e-20\n')
    assert not bench.stopped_at_end(notes, 180000.0)
    notes.write_text("tran simulation(s) aborted\n")
    assert not bench.stopped_at_end(notes, 180000.0)


def sweep_trace(path, stop, vectors=15):
    names = ["time", "v(crxp)", "v(crxn)", "v(load0)"] + [f"v(ph{k})" for k in range(8)]
    names += ["v(vcp)", "v(vcn)", "v(xpll.xfilter.zerop)", "v(xpll.xfilter.zeron)"]
    names = names[:vectors + 1]
    time = np.arange(0.0, stop, 20e-12)
    rows = [" ".join(names)] + [" ".join(f"{t:.6e}" if k == 0 else "0.6" for k in range(len(names))) for t in time]
    path.write_text("\n".join(rows) + "\n")


def test_sweep_trace_with_too_few_vectors_fails(tmp_path):
    sweep_trace(tmp_path / "sweep.txt", 2e-9, vectors=12)
    with pytest.raises(bench.BenchError, match="vectors"):
        bench.trace_sweep(tmp_path / "sweep.txt", 300.0, 0, 1.2)


def test_sweep_trace_shorter_than_three_codes_fails(tmp_path):
    sweep_trace(tmp_path / "sweep.txt", 0.8e-6)
    with pytest.raises(bench.BenchError, match="three whole codes"):
        bench.trace_sweep(tmp_path / "sweep.txt", 300.0, 0, 1.2)


def test_sweep_trace_reads_known_steps_in_both_directions(tmp_path, capsys):
    segment, codes_held, first = 300e3, 4, 10
    steps = [39.0, 41.5, 36.0]
    finals = 1500.0 - np.concatenate([[0.0], np.cumsum(steps)])

    def delay(time):
        index = np.minimum((np.asarray(time) // segment).astype(int), codes_held - 1)
        since = np.asarray(time) - index * segment
        before = np.where(index > 0, finals[np.maximum(index - 1, 0)], finals[0])
        return finals[index] + (before - finals[index]) * np.exp(-since / 15e3)

    def final(time):
        return finals[np.minimum((np.asarray(time) // segment).astype(int), codes_held - 1)]

    time, reference, clock = waveforms(delay, codes_held * segment + 40.0, step=20.0)
    across = (delay(time) - final(time)) / SLOPE
    columns = [time * 1e-12, reference / 2, -reference / 2, clock] + [0.6 + 0 * time] * 8
    columns += [0.6 + across / 2, 0.6 - across / 2, 0.6 + 0 * time, 0.6 + 0 * time]
    names = ["time", "v(crxp)", "v(crxn)", "v(load0)"] + [f"v(ph{k})" for k in range(8)]
    names += ["v(vcp)", "v(vcn)", "v(xpll.xfilter.zerop)", "v(xpll.xfilter.zeron)"]
    np.savetxt(tmp_path / "sweep.txt", np.column_stack(columns), header=" ".join(names), comments="", fmt="%.9g")
    bench.trace_sweep(tmp_path / "sweep.txt", segment / 1e3, first, 1.2)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["step_10_11_ps"]) == pytest.approx(39.0, abs=0.3)
    assert float(printed["step_11_12_ps"]) == pytest.approx(41.5, abs=0.3)
    assert float(printed["step_12_13_ps"]) == pytest.approx(36.0, abs=0.3)
