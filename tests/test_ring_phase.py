import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ring_phase as rp  # noqa: E402

PERIOD = rp.PERIOD
STEP = 5e-12


def test_lock_delays_take_the_pad_edge_before_each_ring_edge():
    pads = np.arange(10) * PERIOD
    ring = np.arange(10) * PERIOD + 1e-9
    times, delays = rp.lock_delays(pads, ring)
    assert delays == pytest.approx(np.full(10, 1e-9))
    assert times == pytest.approx(ring)

    # a ring edge before the first pad edge has no delay
    times, delays = rp.lock_delays(pads + 2e-9, ring)
    assert times.size == 9
    assert delays == pytest.approx(np.full(9, 1.5e-9))


def test_spread_across_the_period_wrap_in_both_orders():
    assert rp.spread(np.array([PERIOD - 1e-12, 1e-12])) == pytest.approx(2e-12)
    assert rp.spread(np.array([1e-12, PERIOD - 1e-12])) == pytest.approx(2e-12)
    assert rp.spread(np.array([1.000e-9, 1.004e-9, 0.999e-9])) == pytest.approx(5e-12)


def test_spread_needs_two_edges():
    with pytest.raises(rp.BenchError):
        rp.spread(np.array([1e-9]))


def test_frequency_of_edges():
    assert rp.frequency(np.arange(5) * PERIOD, "run") == pytest.approx(400.0)
    with pytest.raises(rp.BenchError):
        rp.frequency(np.array([0.0, PERIOD]), "run")


def held_traces(pad_lag, amplitude=0.25, span=30e-9):
    time = np.arange(0, span, STEP)
    traces = {"time": time}
    for k in range(8):
        traces[f"v(ph{k})"] = 0.75 + amplitude * np.sin(2 * np.pi * (time / PERIOD - k / 8))
    pad = np.sin(2 * np.pi * (time - pad_lag) / PERIOD)
    traces["v(crxp)"], traces["v(crxn)"] = 0.1 + 0.05 * pad, 0.1 - 0.05 * pad
    return traces


@pytest.mark.parametrize("delay", [1.0e-9, 2.2e-9])
def test_start_state_puts_the_next_ph0_rise_after_the_delay(delay):
    amplitude = 0.25
    pad_lag = 0.3e-9
    state = rp.start_state(held_traces(pad_lag, amplitude), delay)
    # ph0 - ph4 rises through zero a time w after the start, so it starts at -sin of w
    wait = np.mod(pad_lag + delay, PERIOD)
    assert state["ph0"] - state["ph4"] == pytest.approx(-2 * amplitude * np.sin(2 * np.pi * wait / PERIOD),
                                                        abs=2e-3)
    assert state["ph2"] - state["ph6"] == pytest.approx(-2 * amplitude * np.sin(2 * np.pi * wait / PERIOD + np.pi / 2),
                                                        abs=2e-3)


def test_start_state_needs_a_held_run_past_the_keepers():
    with pytest.raises(rp.BenchError):
        rp.start_state(held_traces(0.3e-9, span=18e-9), 1e-9)


@pytest.mark.parametrize("held, volts", [(406.5, -0.05), (393.5, 0.05)])
def test_start_volts_step_towards_400_mhz(held, volts):
    assert rp.start_volts(held) == pytest.approx(volts)


def test_start_volts_refuse_a_band_outside_the_tuning_used():
    with pytest.raises(rp.BenchError):
        rp.start_volts(350.0)


@pytest.mark.parametrize("centre", [5e-12, 1.2e-9, PERIOD - 5e-12])
def test_circular_mean_across_the_wrap(centre):
    delays = np.mod(centre + np.array([-20e-12, 20e-12, -10e-12, 10e-12]), PERIOD)
    assert rp.circular_mean(delays) == pytest.approx(centre, abs=1e-15)


def test_lock_state_reads_the_last_window():
    time = np.arange(0, 60e-9, STEP)
    lag = np.where(time < 40e-9, 1.0e-9, 1.1e-9)
    pad = np.sin(2 * np.pi * time / PERIOD)
    ring = np.sin(2 * np.pi * (time - lag) / PERIOD)
    traces = {"time": time, "v(crxp)": pad, "v(crxn)": -pad, "v(ph0)": ring, "v(ph4)": -ring,
              "v(vcp)": np.where(time < 40e-9, 0.70, 0.72), "v(vcn)": np.full_like(time, 0.71)}
    delays, volts = rp.lock_state(traces, 19e-9)
    assert delays == pytest.approx(np.full(delays.size, 1.1e-9), abs=0.1e-12)
    assert delays.size == 8
    assert volts == pytest.approx(0.01)


def test_pll_line_maps_every_port_and_refuses_an_unknown_one():
    ports = ["inp", "inn", "pd0_w0", "pd0_sign", "b0", "hold", "xorpd0", "ring", "ph0", "vcp", "vdd", "vss"]
    line = rp.pll_line(ports)
    assert line.split()[:3] == ["xpll", "crxp", "crxn"]
    assert line.split()[-1] == "pll"
    with pytest.raises(rp.BenchError):
        rp.pll_line(ports + ["vtune"])


def test_pll_line_covers_the_committed_pll():
    from hawserclock.lane_netlist import subckt_ports

    root = os.path.join(os.path.dirname(__file__), "..")
    with open(os.path.join(root, "circuits", "pll.spice")) as handle:
        ports = subckt_ports(handle.read(), "pll")
    words = [word for word in rp.pll_line(ports).split() if word != "+"]
    assert len(words) == len(ports) + 2


def fake_runs(spreads, volts):
    """A closed-loop run whose judged delays move by the next of ``spreads`` around 1 ns."""
    calls = []

    def attempt(index, start_volts, delay):
        calls.append((index, start_volts, delay))
        moved = spreads[index]
        delays = np.array([1e-9, 1e-9 + moved, 1e-9 + moved / 2])
        return f"run{index}", delays, volts[index]

    return attempt, calls


def test_until_locked_restarts_from_the_last_run():
    attempt, calls = fake_runs([5e-12, 1e-12, 0.0], [-0.02, -0.04, -0.041])
    traces, delays, volts, runs = rp.until_locked(attempt, -0.01, 0.3e-9, 2e-12)
    assert runs == 2 and traces == "run1" and volts == pytest.approx(-0.04)
    assert calls[0] == (0, -0.01, 0.3e-9)
    assert calls[1][1] == pytest.approx(-0.02)
    assert calls[1][2] == pytest.approx(1e-9 + 2.5e-12, abs=1e-15)


def test_until_locked_takes_a_settled_first_run_alone():
    attempt, calls = fake_runs([1e-12, 0.0], [-0.02, -0.03])
    _, _, volts, runs = rp.until_locked(attempt, -0.01, 0.3e-9, 2e-12)
    assert runs == 1 and len(calls) == 1 and volts == pytest.approx(-0.02)


def test_until_locked_fails_after_its_runs_with_the_last_movement():
    attempt, calls = fake_runs([5e-12, 4e-12, 3e-12], [0.0, 0.0, 0.0])
    with pytest.raises(rp.BenchError, match="3.00 ps.*run 3 of 3"):
        rp.until_locked(attempt, 0.0, 0.0, 2e-12)
    assert len(calls) == 3


def test_until_locked_needs_a_run():
    attempt, _ = fake_runs([0.0], [0.0])
    with pytest.raises(rp.BenchError):
        rp.until_locked(attempt, 0.0, 0.0, 2e-12, runs=0)
