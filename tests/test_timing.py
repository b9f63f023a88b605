import numpy as np
import pytest

from hawserclock.timing import phase_trace, settle_time, setup_hold
from hawserclock.wave import WaveError

PERIOD = 2.5e-9


def test_phase_trace_sign_and_unwrap():
    reference = np.arange(40) * PERIOD
    delay = 0.3e-9 + np.linspace(0, 2.6e-9, 39)
    clock = reference[1:] + delay
    clock = clock[np.argsort(clock)]
    _, phase = phase_trace(reference, clock, PERIOD)
    assert phase[0] == pytest.approx(0.3e-9, abs=1e-13)
    assert np.all(np.diff(phase) > 0)
    assert phase[-1] - phase[0] == pytest.approx(2.6e-9, abs=1e-12)


def test_settle_time_known_answer():
    time = np.arange(100) * PERIOD
    phase = 1e-9 + 100e-12 * np.exp(-time / 30e-9)
    expected = -30e-9 * np.log(5e-12 / 100e-12)
    settled = settle_time(time, phase, final=1e-9)
    assert expected <= settled <= expected + PERIOD


def test_settle_time_late_excursion_counts():
    time = np.arange(100) * PERIOD
    phase = np.zeros(100)
    phase[60] = 8e-12
    assert settle_time(time, phase) == pytest.approx(time[61])
    phase[60] = -8e-12
    assert settle_time(time, phase) == pytest.approx(time[61])


def test_settle_time_not_settled_raises():
    time = np.arange(20) * PERIOD
    with pytest.raises(WaveError):
        settle_time(time, np.linspace(0, 1e-10, 20), final=0.0)
    with pytest.raises(WaveError):
        settle_time(time[:3], np.zeros(3))


@pytest.mark.parametrize("order", [1, -1])
def test_setup_hold_worst_in_either_order(order):
    edges = np.arange(1, 11) * 5e-9
    setups = np.full(10, 1.0e-9)
    holds = np.full(10, 1.5e-9)
    worst = 1 if order > 0 else 8
    setups[worst] = 0.2e-9
    holds[9 - worst] = 0.3e-9
    changes = np.sort(np.concatenate((edges - setups, edges + holds)))
    setup, hold = setup_hold(changes, edges)
    assert setup == pytest.approx(0.2e-9)
    assert hold == pytest.approx(0.3e-9)


def test_setup_hold_needs_changes():
    with pytest.raises(WaveError):
        setup_hold([], [1e-9])
    with pytest.raises(WaveError):
        setup_hold([5e-9], [1e-9, 2e-9])
    with pytest.raises(WaveError):
        setup_hold([2e-9, 1e-9], [1.5e-9])
