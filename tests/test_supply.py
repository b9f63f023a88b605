import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from hawserclock.supply import (SupplyError, kick, kvdd_pct_per_v, period_means, ring_frequency,
                                zero_current_phases)

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def script(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


script("steering")
bench = script("supply")

PERIOD = 2500.0
WINDOWS = [(50e3, 130e3), (210e3, 290e3)]


# free ring frequency

def test_frequency_of_a_sine():
    time = np.arange(0.0, 40e3, 5.0)
    wave = np.sin(2 * np.pi * time / 2450.0 + 0.3)
    assert ring_frequency(time, wave, 10e3) * 1e6 == pytest.approx(1e6 / 2450.0 * 1e6 / 1e6, rel=1e-5)


def test_frequency_ignores_the_start_before_the_skip():
    time = np.arange(0.0, 40e3, 5.0)
    period = np.where(time < 8e3, 1200.0, 2500.0)
    wave = np.sin(2 * np.pi * np.cumsum(5.0 / period))
    assert 1 / ring_frequency(time, wave, 10e3) == pytest.approx(2500.0, rel=1e-3)


def test_a_ring_that_stops_has_no_frequency():
    time = np.arange(0.0, 40e3, 5.0)
    wave = np.where(time < 12e3, np.sin(2 * np.pi * time / 2500.0), 0.1)
    with pytest.raises(SupplyError, match="crossings"):
        ring_frequency(time, wave, 10e3)


def test_garbled_trace_fails():
    time = np.arange(0.0, 40e3, 5.0)
    wave = np.sin(2 * np.pi * time / 2500.0)
    wave[300] = np.nan
    with pytest.raises(SupplyError, match="nan"):
        ring_frequency(time, wave, 10e3)
    with pytest.raises(SupplyError, match="equal"):
        ring_frequency(time[:-1], wave, 10e3)


# kvdd

def test_kvdd_known_answer_and_sign():
    assert kvdd_pct_per_v(400.0, 400.4, 0.010) == pytest.approx(10.0)
    assert kvdd_pct_per_v(400.4, 400.0, 0.010) == pytest.approx(-9.99, abs=0.01)
    assert kvdd_pct_per_v(400.0, 400.4, -0.010) == pytest.approx(-10.0)


@pytest.mark.parametrize("nominal, raised, step", [(0.0, 400.0, 0.01), (400.0, np.nan, 0.01), (400.0, 401.0, 0.0)])
def test_kvdd_refuses_bad_input(nominal, raised, step):
    with pytest.raises(SupplyError):
        kvdd_pct_per_v(nominal, raised, step)


# period means

def test_period_mean_of_a_ramp_and_a_ripple():
    time = np.arange(0.0, 10e3, 1.0)
    values = 2e-3 * time + np.sin(2 * np.pi * time / PERIOD)
    stamps, means = period_means(time, values, np.arange(0.0, 10e3, PERIOD))
    assert np.allclose(stamps, [2500.0, 5000.0, 7500.0])
    assert np.allclose(means, 2e-3 * (stamps - PERIOD / 2), atol=1e-3)


def test_period_means_need_two_edges_inside():
    time = np.arange(0.0, 10e3, 1.0)
    with pytest.raises(SupplyError, match="edges"):
        period_means(time, time, [20e3, 22.5e3])
    with pytest.raises(SupplyError, match="edges"):
        period_means(time, time, [5e3, 2.5e3])


# settled phase at zero integrator current

def tail(before, after, slope, step=130e3, stop=290e3, tau=490e3, noise=0.2):
    """Phases and currents of a loop whose integrator still charges, with a phase step at ``step``."""
    generator = np.random.default_rng(5)
    times = np.arange(PERIOD, stop, PERIOD)
    current = np.where(times < step, 0.8 * np.exp(-times / tau), -0.5 * np.exp(-(times - step) / tau))
    settled = np.where(times < step, before, after)
    delays = settled + slope * current + noise * generator.standard_normal(times.size)
    return times, delays, current


def test_settled_phases_are_read_off_the_tail():
    times, delays, current = tail(1000.0, 1004.0, 7.7)
    (before, after), slope, residual = zero_current_phases(
        [(times, delays, times, current, window) for window in WINDOWS])
    assert before == pytest.approx(1000.0, abs=0.5)
    assert after == pytest.approx(1004.0, abs=0.5)
    assert slope == pytest.approx(7.7, rel=0.15)
    assert residual < 1.0
    # a plain window mean would be off by the tail, which the test must see
    assert np.mean(delays[(times >= 50e3) & (times < 130e3)]) - 1000.0 > 4.0


def test_settled_phases_in_the_other_order():
    times, delays, current = tail(1004.0, 1000.0, -7.7)
    (before, after), slope, _ = zero_current_phases([(times, delays, times, current, window) for window in WINDOWS])
    assert after - before == pytest.approx(-4.0, abs=0.7)
    assert slope == pytest.approx(-7.7, rel=0.15)


def test_constant_current_leaves_the_slope_open():
    times = np.arange(PERIOD, 290e3, PERIOD)
    with pytest.raises(SupplyError, match="slope"):
        zero_current_phases([(times, np.full(times.size, 1000.0), times, np.ones(times.size), window)
                             for window in WINDOWS])


def test_window_without_edges_fails():
    times, delays, current = tail(1000.0, 1004.0, 7.7)
    with pytest.raises(SupplyError, match="window 1"):
        zero_current_phases([(times, delays, times, current, window) for window in [WINDOWS[0], (300e3, 320e3)]])
    with pytest.raises(SupplyError, match="nan"):
        delays[10] = np.nan
        zero_current_phases([(times, delays, times, current, window) for window in WINDOWS])


# kick

def test_kick_keeps_the_larger_excursion_and_its_sign():
    times = np.arange(0.0, 100e3, PERIOD)
    late = np.where(times > 40e3, 1.0, 0.0)
    up = 500.0 + 6.0 * np.exp(-((times - 45e3) / 3e3) ** 2) - 2.0 * late * np.exp(-((times - 60e3) / 3e3) ** 2)
    down = 500.0 - 6.0 * np.exp(-((times - 45e3) / 3e3) ** 2) + 2.0 * late * np.exp(-((times - 60e3) / 3e3) ** 2)
    assert kick(times, up, 40e3, 100e3, 500.0) == pytest.approx(6.0, abs=0.1)
    assert kick(times, down, 40e3, 100e3, 500.0) == pytest.approx(-6.0, abs=0.1)


def test_kick_reads_only_after_the_step():
    times = np.arange(0.0, 100e3, PERIOD)
    delays = 500.0 + np.where(times < 40e3, 30.0, 0.0) + np.where(times > 60e3, 3.0, 0.0)
    assert kick(times, delays, 40e3, 100e3, 500.0) == pytest.approx(3.0)


def test_kick_refuses_a_missing_phase():
    times = np.arange(0.0, 100e3, PERIOD)
    with pytest.raises(SupplyError):
        kick(times, np.full(times.size, 500.0), 40e3, 100e3, np.nan)
    with pytest.raises(SupplyError, match="after"):
        kick(times, np.full(times.size, 500.0), 99e3, 100e3, 500.0)


def test_runs_share_the_slope():
    times, delays, current = tail(1000.0, 1004.0, 7.7)
    quiet = current[times >= 210e3] * 0.05
    later = times[times >= 210e3] - 150e3
    settled = 1003.0 + 7.7 * quiet
    segments = [(times, delays, times, current, window) for window in WINDOWS]
    (before, _, other), slope, _ = zero_current_phases(segments + [(later, settled, later, quiet, (60e3, 140e3))])
    assert other == pytest.approx(1003.0, abs=0.2)
    assert before == pytest.approx(1000.0, abs=0.6)
    assert slope == pytest.approx(7.7, rel=0.15)


# bench decks

def test_step_raises_only_vdd_pll_by_10_mv():
    pll, other = bench.supply_lines(120e3)
    assert pll == "vpll vdd_pll 0 pwl(0 {vdd} 120000p {vdd} 120100p {vdd + 0.01})"
    assert other == "vother vdd_other 0 {vdd}"
    assert bench.supply_lines()[0] == "vpll vdd_pll 0 {vdd + 0.01}"


def test_clock_pads_sit_on_vdd_pll_as_in_the_lane():
    pads = [line for line in bench.CLOCK if "term50" in line or "pad_esd" in line]
    assert len(pads) == 4
    assert all(" vdd_pll 0 " in line for line in pads)
