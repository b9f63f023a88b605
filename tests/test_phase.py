import numpy as np
import pytest

from hawserclock.phase import circular_mean, crossings, drift, phase_track, settle_time, wrap

PERIOD = 2500.0


def square(time, delay, period=PERIOD, edge=40.0):
    """Differential clock with linear edges, rising at delay + k * period."""
    position = np.mod(time - delay, period)
    rise = np.clip(position / edge, 0, 1)
    fall = np.clip((position - period / 2) / edge, 0, 1)
    return 2 * (rise - fall) - 1


def test_crossings_of_a_ramp():
    time = np.linspace(0, 10, 11)
    assert crossings(time, time - 3.5, 0.0) == pytest.approx([3.5])
    assert crossings(time, 3.5 - time, 0.0).size == 0
    assert crossings(time, 3.5 - time, 0.0, rising=False) == pytest.approx([3.5])


def test_known_delay():
    time = np.arange(0, 40000, 2.0)
    times, phases = phase_track(time, square(time, 100), square(time, 100 + 437.0), PERIOD)
    assert np.all(np.abs(phases - 437.0) < 0.1)
    assert wrap(phases[-1] + 3 * PERIOD, PERIOD) == pytest.approx(437.0, abs=0.1)


def test_factor_of_two_caught():
    time = np.arange(0, 40000, 2.0)
    _, phases = phase_track(time, square(time, 0), square(time, 874.0), PERIOD)
    assert abs(np.mean(phases) - 437.0) > 400


def test_swapped_order_gives_the_complement():
    time = np.arange(0, 40000, 2.0)
    _, forward = phase_track(time, square(time, 0), square(time, 600.0), PERIOD)
    _, backward = phase_track(time, square(time, 600.0), square(time, 0), PERIOD)
    assert np.mean(forward) == pytest.approx(600.0, abs=0.2)
    assert np.mean(backward) % PERIOD == pytest.approx(1900.0, abs=0.2)


def test_falling_edges_are_not_taken_for_rising():
    time = np.arange(0, 40000, 2.0)
    _, phases = phase_track(time, square(time, 0), -square(time, 300.0), PERIOD)
    assert np.mean(phases) % PERIOD == pytest.approx(300.0 + PERIOD / 2, abs=0.2)


def test_drift_and_wrap_through_zero():
    time = np.arange(0, 200000, 2.0)
    delay = 2400.0 + 1e-3 * time
    clock = np.sign(np.sin(2 * np.pi * (time - delay) / PERIOD))
    reference = np.sign(np.sin(2 * np.pi * time / PERIOD))
    times, phases = phase_track(time, reference, clock, PERIOD)
    assert drift(times, phases) == pytest.approx(1e-3, rel=0.02)
    assert np.all(np.abs(np.diff(phases)) < 10)


def test_settle_time():
    times = np.arange(0, 1000.0, 2.5)
    phases = 300 + 100 * np.exp(-times / 50.0)
    settled, final = settle_time(times, phases, 5.0)
    assert final == pytest.approx(300, abs=0.5)
    assert settled == pytest.approx(50 * np.log(100 / 5), abs=5)
    falling = 300 - 100 * np.exp(-times / 25.0)
    assert settle_time(times, falling, 5.0)[0] == pytest.approx(25 * np.log(100 / 5), abs=5)


def test_unsettled_run_raises():
    times = np.arange(0, 1000.0, 2.5)
    with pytest.raises(ValueError):
        settle_time(times, 0.5 * times, 5.0)


@pytest.mark.parametrize(
    "time, value",
    [
        ([0, 1, 1, 2], [0, 1, 0, 1]),
        ([0, 1, 2, 3], [0, np.nan, 0, 1]),
        ([0, 1, 2], [0, 1]),
        ([], []),
    ],
)
def test_garbled_waveform_raises(time, value):
    with pytest.raises(ValueError):
        crossings(time, value)


def test_reference_of_wrong_period_raises():
    time = np.arange(0, 40000, 2.0)
    with pytest.raises(ValueError):
        phase_track(time, square(time, 0, period=1250), square(time, 100), PERIOD)


def test_flat_clock_raises():
    time = np.arange(0, 40000, 2.0)
    with pytest.raises(ValueError):
        phase_track(time, square(time, 0), np.zeros_like(time), PERIOD)


def around(value, ui):
    return (value + ui / 2) % ui - ui / 2


def test_circular_mean_of_edges_straddling_zero():
    ui = 1250.0
    edges = 40 * ui + np.array([-3.0, 1.0 + ui, -1.0 + 2 * ui, 7.0 + 3 * ui])
    assert np.mean(edges % ui) == pytest.approx(626.0)
    assert circular_mean(edges, ui) == pytest.approx(1.0, abs=0.01)
    assert circular_mean(edges - 4.0, ui) == pytest.approx(ui - 3.0, abs=0.01)


@pytest.mark.parametrize("centre", [0.0, 300.0, 1249.0])
def test_circular_mean_known_phase(centre):
    ui = 1250.0
    edges = centre + ui * np.arange(8) + np.linspace(-10, 10, 8)
    assert around(circular_mean(edges, ui) - centre, ui) == pytest.approx(0.0, abs=1e-6)


def test_circular_mean_garbled_input():
    with pytest.raises(ValueError):
        circular_mean([], 1250.0)
    with pytest.raises(ValueError):
        circular_mean([1.0, np.nan], 1250.0)
    with pytest.raises(ValueError):
        circular_mean([1.0, 2.0], 0.0)
    with pytest.raises(ValueError):
        circular_mean([0.0, 625.0], 1250.0)
