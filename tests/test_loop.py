import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from hawserclock.loop import (Loop, LoopError, charge_lag, corner_loops, detector_slope, filter_values, per_radian,
                              phase_lag, read_figures, step_figures, tuning_slopes)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loop_gain"
os.environ.setdefault("SIGNOFF_DIR", str(CASES))
spec = importlib.util.spec_from_file_location("loop_gain", ROOT / "benches" / "loop_gain.py")
loop_gain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_gain)


# detector and ring gains
def test_detector_slope_known():
    assert detector_slope([100.0, 140.0], [-1.45, 1.45]) == pytest.approx(0.0725)
    assert per_radian(0.0725) == pytest.approx(28.85, abs=0.01)


def test_detector_slope_order_does_not_matter():
    assert detector_slope([140.0, 100.0], [1.45, -1.45]) == pytest.approx(0.0725)


@pytest.mark.parametrize("phases, currents", [([100.0, 140.0], [1.45, -1.45]), ([100.0, 100.0], [0.0, 1.0]),
                                              ([100.0], [0.0]), ([100.0, 140.0], [0.0, np.nan])])
def test_detector_slope_refuses(phases, currents):
    with pytest.raises(LoopError):
        detector_slope(phases, currents)


def test_tuning_slopes_known_in_both_orders():
    volts, megahertz = [-0.1, 0.0, 0.1], [380.0, 400.0, 424.0]
    assert tuning_slopes(volts, megahertz) == pytest.approx([200.0, 240.0])
    assert tuning_slopes(volts[::-1], megahertz[::-1]) == pytest.approx([200.0, 240.0])


@pytest.mark.parametrize("megahertz", [[424.0, 400.0, 380.0], [380.0, np.inf, 424.0], [380.0, 400.0]])
def test_tuning_slopes_refuses(megahertz):
    with pytest.raises(LoopError):
        tuning_slopes([-0.1, 0.0, 0.1], megahertz)


# lags
@pytest.mark.parametrize("before, after", [(-1.4, 1.6), (1.6, -1.4)])
def test_charge_lag_of_a_delayed_pole(before, after):
    delay, tau, span = 1.3, 1.2, 12.5
    times = np.linspace(0, span, 200001)
    response = before + (after - before) * np.where(times > delay, 1 - np.exp(-(times - delay) / tau), 0.0)
    charge = np.trapezoid(response, times)
    assert charge_lag(span, charge, before, after) == pytest.approx(delay + tau, abs=1e-3)


def test_charge_lag_needs_a_change():
    with pytest.raises(LoopError):
        charge_lag(12.5, 3.0, 1.0, 1.0)
    with pytest.raises(LoopError):
        charge_lag(12.5, np.nan, 0.0, 1.0)


def frequency_step(step, lag, before_mhz, after_mhz, stop):
    """Rising edges of a ring whose frequency steps ``lag`` ns after ``step``, times in ns."""
    times = np.linspace(0, stop, 400001)
    frequency = np.where(times < step + lag, before_mhz, after_mhz) * 1e-3
    cycles = np.concatenate(([0.0], np.cumsum(frequency[1:] * np.diff(times)))) + 0.3
    crossings = np.arange(1, int(cycles[-1]))
    return np.interp(crossings, cycles, times)


@pytest.mark.parametrize("before, after", [(400.0, 420.0), (420.0, 400.0)])
def test_phase_lag_known(before, after):
    edges = frequency_step(40.0, 2.0, before, after, 64.0)
    assert phase_lag(edges, 40.0, (32.0, 40.0), (48.0, 64.0)) == pytest.approx(2.0, abs=0.02)


def test_phase_lag_refuses_windows_and_edges():
    edges = frequency_step(40.0, 2.0, 400.0, 420.0, 64.0)
    with pytest.raises(LoopError):
        phase_lag(edges, 40.0, (32.0, 41.0), (48.0, 64.0))
    with pytest.raises(LoopError):
        phase_lag(edges, 40.0, (32.0, 32.5), (48.0, 64.0))
    with pytest.raises(LoopError):
        phase_lag(edges[::-1], 40.0, (32.0, 40.0), (48.0, 64.0))


# filter
def series_shunt(hertz, r, c, cp):
    s = 2j * np.pi * hertz
    return 1 / (s * cp + 1 / (r + 1 / (s * c)))


def test_filter_values_known():
    hertz = np.logspace(4, 10, 121)
    r, c, cp = filter_values(hertz, series_shunt(hertz, 1800.0, 272e-12, 1.1e-12))
    assert (r, c, cp) == pytest.approx((1800.0, 272e-12, 1.1e-12), rel=1e-3)


def test_filter_values_refuses_a_resistor_and_a_short_sweep():
    hertz = np.logspace(4, 10, 121)
    with pytest.raises(LoopError):
        filter_values(hertz, np.full(hertz.size, 1800.0 + 0j))
    with pytest.raises(LoopError):
        filter_values(hertz[:4], series_shunt(hertz[:4], 1800.0, 272e-12, 1.1e-12))


# small-signal loop
def plain_loop(r=1800.0):
    """A loop whose poles, ripple capacitor and delay are too far out to matter."""
    return Loop(28.8e-6, 175e6, r, 272e-12, 1e-18, 1e15, 1e15, 0.0)


def test_loop_against_second_order_formula():
    loop = plain_loop()
    gain = 28.8e-6 * 2 * np.pi * 175e6
    figures = loop.frequency_figures()
    crossover = 2 * np.pi * figures["crossover_hz"]
    # |G| = K / (w^2 C) * sqrt(1 + (w R C)^2) at crossover, and the margin is atan(w R C)
    assert gain / (crossover ** 2 * 272e-12) * np.hypot(1, crossover * 1800 * 272e-12) == pytest.approx(1, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(np.degrees(np.arctan(crossover * 1800 * 272e-12)),
                                                        abs=0.05)


def test_loop_step_against_scipy():
    loop = plain_loop(r=300.0)
    gain = 28.8e-6 * 2 * np.pi * 175e6
    times, phase = loop.step(1.0, 2e-6)
    closed = signal.lti([gain * 300.0, gain / 272e-12], [1, gain * 300.0, gain / 272e-12])
    _, expected = closed.step(T=times)
    assert np.max(np.abs(phase - expected)) < 1e-3
    overshoot, _ = step_figures(times, phase, 1.0, 0.05)
    assert overshoot == pytest.approx(np.max(expected) - 1, abs=1e-3)
    assert overshoot > 0.2


def test_delay_takes_phase_at_crossover():
    plain = plain_loop().frequency_figures()
    delayed = Loop(28.8e-6, 175e6, 1800.0, 272e-12, 1e-18, 1e15, 1e15, 2e-9).frequency_figures()
    assert delayed["crossover_hz"] == pytest.approx(plain["crossover_hz"], rel=1e-3)
    lost = 360 * plain["crossover_hz"] * 2e-9
    assert plain["phase_margin_deg"] - delayed["phase_margin_deg"] == pytest.approx(lost, abs=0.05)


def test_loop_figures_of_the_lag_model():
    # the lag model of the clock path with the 1.8 kohm and 272 pF filter
    loop = Loop(28.8e-6, 175e6, 1800.0, 272e-12, 1.1e-12, 200e6, 69e6, 3.1e-9)
    figures = loop.frequency_figures()
    assert figures["crossover_hz"] == pytest.approx(8.9e6, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(61.8, abs=0.2)
    assert 0 < figures["peaking_db"] < 0.5
    assert figures["bandwidth_hz"] > figures["crossover_hz"]
    times, phase = loop.step(39.0625, 2e-6)
    overshoot, settle = step_figures(times, phase, 39.0625, 2.0)
    assert overshoot == pytest.approx(0.061, abs=0.003)
    assert settle == pytest.approx(56e-9, abs=2e-9)


def test_less_margin_peaks_more():
    damped = Loop(28.8e-6, 175e6, 1800.0, 272e-12, 1.1e-12, 200e6, 69e6, 3.1e-9).frequency_figures()
    ringing = Loop(28.8e-6, 175e6, 2400.0, 22.7e-12, 1.1e-12, 200e6, 69e6, 3.1e-9).frequency_figures()
    assert ringing["peaking_db"] > damped["peaking_db"] + 2
    assert ringing["phase_margin_deg"] < damped["phase_margin_deg"] - 15


@pytest.mark.parametrize("values", [(0.0, 175e6, 1800.0, 272e-12, 1.1e-12, 200e6, 69e6, 0.0),
                                    (28.8e-6, 175e6, 1800.0, 272e-12, 1.1e-12, 200e6, np.nan, 0.0),
                                    (28.8e-6, 175e6, 1800.0, 272e-12, 1.1e-12, 200e6, 69e6, -1e-9)])
def test_loop_refuses_bad_parameters(values):
    with pytest.raises(LoopError):
        Loop(*values)


def test_step_figures_known():
    times = np.linspace(0, 100e-9, 1001)
    phase = 39.0 * (1 - np.exp(-times / 10e-9) * np.cos(times / 10e-9 * np.pi))
    overshoot, settle = step_figures(times, phase, 39.0, 2.0)
    assert overshoot == pytest.approx(np.max(phase - 39.0) / 39.0, abs=1e-9)
    assert 0.3 < overshoot < 0.45
    last = times[np.nonzero(np.abs(phase - 39.0) > 2.0)[0][-1] + 1]
    assert settle == last


def test_step_figures_refuses_an_unsettled_trace():
    times = np.linspace(0, 100e-9, 1001)
    with pytest.raises(LoopError):
        step_figures(times, 39.0 * times / 100e-9, 39.0, 2.0)


# bench parsing
def test_parse_values_reads_a_log():
    text = (CASES / "codes.log").read_text()
    values = loop_gain.parse_values(text, ["mean0", "charge2", "common"])
    assert values == {"mean0": pytest.approx(-1.37219e-06), "charge2": pytest.approx(1.21955e-14),
                      "common": pytest.approx(0.715397)}


@pytest.mark.parametrize("name", ["mean1", "mean2", "missing"])
def test_parse_values_refuses_garbled_repeated_or_missing(name):
    text = (CASES / "garbled.log").read_text()
    with pytest.raises(loop_gain.BenchError):
        loop_gain.parse_values(text, [name])


def test_nearest_band_in_both_directions():
    # bands run from 656 MHz down to 321 MHz with the period linear in the band
    periods = np.linspace(1 / 656.0, 1 / 321.0, 16)
    guess, other = loop_gain.nearest_band(1 / periods[0], 1 / periods[-1])
    nearest = int(np.argmin(np.abs(1 / periods - 400.0)))
    assert guess == nearest
    assert abs(other - guess) == 1
    assert (400.0 - 1 / periods[guess]) * (400.0 - 1 / periods[other]) <= 0 or other in (0, 15)


# printed figures
def test_read_figures_and_corner_loops():
    figures = read_figures((CASES / "figures.log").read_text())
    assert figures["kpd_least_ua_per_rad"] == 29.2
    loops = corner_loops(figures)
    assert len(loops) == 4
    least = loops[("kpd_least_ua_per_rad", "kvco_low_mhz_per_v")]
    largest = loops[("kpd_largest_ua_per_rad", "kvco_high_mhz_per_v")]
    assert least.kpd == pytest.approx(29.2e-6) and least.kvco == pytest.approx(150e6)
    assert largest.kpd == pytest.approx(30.6e-6) and largest.kvco == pytest.approx(170e6)
    assert largest.delay == pytest.approx(1.5e-9) and largest.cp == pytest.approx(1.1e-12)


def test_read_figures_refuses_garbled_and_repeated():
    with pytest.raises(LoopError):
        read_figures("delay_ns = soon\n")
    with pytest.raises(LoopError):
        read_figures("delay_ns = 1.5\ndelay_ns = 1.6\n")


def test_corner_loops_needs_every_figure():
    figures = read_figures((CASES / "figures.log").read_text())
    del figures["mirror_pole_mhz"]
    with pytest.raises(LoopError):
        corner_loops(figures)
