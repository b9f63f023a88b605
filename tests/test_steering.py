import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from hawserclock.steering import (SteeringError, code_advances, lock_delays, segment_length, settled_phase,
                                  start_offset, step_response, steering_figures)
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


def test_unsettled_message_names_the_movement_in_ps():
    time, reference, clock = waveforms(lambda t: 900.0 + 3.0 * np.sin(2 * np.pi * t / 9e3), 100e3)
    times, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    with pytest.raises(SteeringError, match=r"moves by 3\.\d* ps in the last 20 ns, more than 2 ps"):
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
    time, reference, clock = waveforms(lambda t: 900.0 + 3.0 * np.sin(2 * np.pi * t / 9e3), 100e3)
    times, delays = lock_delays(time, reference, clock, PERIOD, 0.6)
    readings = {"slicer": [bench.Reading(times, delays, 0.0, 50e3), bench.Reading(times, delays, 50e3, 100e3)]}
    missed = bench.failures(bench.Job(6, 7, 50.0, 50.0), readings)
    assert len(missed) == 2
    assert missed[0].startswith("code 6 of pair 6-7 (50 + 50 ns): lock phase moves by")
    assert re.search(r"code 7 .* moves by \d\.\d+ ps in the last 20 ns", missed[1])


def test_clamp_pulls_vcp_and_vcn_to_their_start_until_released():
    lines = bench.clamp_lines({"vcp": 0.665, "vcn": 0.583})
    assert lines[0] == "vclamp clamp 0 pwl(0 1 10000p 1 10500p 0)"
    # current from the node to ground grows with the node above its start level
    assert "bclampvcp vcp 0 i = 0.1 * v(clamp) * (v(vcp) - 0.665)" in lines
    assert "bclampvcn vcn 0 i = 0.1 * v(clamp) * (v(vcn) - 0.583)" in lines


def test_cost_is_printed_when_the_bench_stops(monkeypatch, tmp_path, capsys):
    class Stopped:
        runs, simulated, cpu = 3, 120.0, 95.5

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
    assert "runs = 3\n" in printed
    assert "cpu_s = 95.5\n" in printed


def test_deck_stop_keeps_fractional_picoseconds():
    # a stop of 232058.4 ps once reached the deck as 232058p and failed the end-time check
    for stop in (232058.4, 99999.6, 1303000.25):
        line = next(line for line in bench.control(stop, ["v(ph0)"], "x.txt") if line.startswith("tran"))
        written = float(re.match(r"tran 20p ([0-9.]+)p$", line).group(1))
        assert written >= stop * (1 - 1e-6)
        assert written == pytest.approx(stop, abs=1e-3)
