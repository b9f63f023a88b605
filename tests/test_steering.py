import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hawserclock.steering import (SteeringError, code_advances, lock_delays, settled_phase,
                                  steering_figures)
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


def test_step_reads_forward_when_the_clock_moves_earlier():
    switch = 60e3
    time, reference, clock = waveforms(settling(1000.0, 1000.0 - 39.0, switch, 8e3), 140e3)
    times, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    first, _ = settled_phase(times, delays, 0.0, switch, 2.0, 20e3)
    second, _ = settled_phase(times, delays, switch, 140e3, 2.0, 20e3)
    assert first - second == pytest.approx(39.0, abs=0.3)


def test_delay_is_unwrapped_through_a_period():
    time, reference, clock = waveforms(settling(2480.0, 2480.0 + 60.0, 30e3, 5e3), 80e3)
    _, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    assert delays[-1] - delays[0] == pytest.approx(60.0, abs=0.3)


# settling rule

def test_settle_time_of_an_exponential():
    switch, tau = 50e3, 10e3
    time, reference, clock = waveforms(settling(1000.0, 961.0, switch, tau), 150e3)
    times, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    final, settle = settled_phase(times, delays, switch, 150e3, 2.0, 20e3)
    assert final == pytest.approx(961.0, abs=0.2)
    assert settle == pytest.approx(tau * np.log(39.0 / 2.0), abs=PERIOD)


def test_drifting_phase_is_not_read():
    time, reference, clock = waveforms(lambda t: 900.0 - 0.3e-3 * t, 100e3)
    times, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    with pytest.raises(SteeringError, match="moves"):
        settled_phase(times, delays, 0.0, 100e3, 2.0, 20e3)


def test_ringing_phase_is_not_read():
    time, reference, clock = waveforms(lambda t: 900.0 + 3.0 * np.sin(2 * np.pi * t / 9e3), 100e3)
    times, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    with pytest.raises(SteeringError, match="moves"):
        settled_phase(times, delays, 0.0, 100e3, 2.0, 20e3)


def test_segment_still_settling_at_its_end_is_not_read():
    switch = 60e3
    time, reference, clock = waveforms(settling(1000.0, 961.0, switch, 15e3), 100e3)
    times, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    with pytest.raises(SteeringError):
        settled_phase(times, delays, switch, 100e3, 2.0, 20e3)


def test_window_without_edges_fails():
    times = np.arange(0.0, 30e3, PERIOD)
    with pytest.raises(SteeringError, match="fewer"):
        settled_phase(times, np.full(times.size, 800.0), 0.0, 60e3, 2.0, 20e3)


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
    state = bench.Bench.start_state(None, 0.05, 0.62, (traces, edges, pads), delay)

    # the orbit's angle at the state, and from it the next rising crossing of ph0 - ph4
    angle = np.arctan2(state["ph0"] - state["ph4"], state["ph6"] - state["ph2"])
    crossing = np.mod(-angle / (2 * np.pi) * PERIOD, PERIOD)
    assert np.mod(crossing - pads - delay + PERIOD / 2, PERIOD) - PERIOD / 2 == pytest.approx(0.0, abs=2.0)
    assert state["vcp"] - state["vcn"] == pytest.approx(0.05)
    assert state["vcp"] + state["vcn"] == pytest.approx(1.24)
    assert state["xpll.xfilter.zerop"] == state["vcp"]


def test_steer_lines_change_at_the_switch():
    lines = bench.steer_lines(7, 8, 1000.0)
    changed = [line for line in lines if "pwl" in line]
    assert changed and all("1000p" in line and "1050p" in line for line in changed)
    assert len(lines) == 36


def test_pll_port_without_a_net_fails():
    with pytest.raises(bench.BenchError):
        bench.pll_instance(["inp", "inn", "mystery", "vdd", "vss"])
