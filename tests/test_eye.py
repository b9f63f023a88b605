import numpy as np
import pytest

from hawserclock.eye import eye_opening, find_delay
from hawserclock.prbs import prbs7
from hawserclock.wave import WaveError

UI = 1250e-12
RISE = 200e-12


def nrz(bits, levels, origin=0.0, jitter=None, points=100):
    """Piecewise-linear NRZ with edges of RISE starting at each bit boundary."""
    bits = np.asarray(bits)
    time = [origin - UI]
    value = [levels[bits[0]]]
    for k in range(1, bits.size):
        boundary = origin + k * UI + (0.0 if jitter is None else jitter[k])
        time += [boundary, boundary + RISE]
        value += [levels[bits[k - 1]], levels[bits[k]]]
    time.append(origin + (bits.size + 1) * UI)
    value.append(levels[bits[-1]])
    grid = np.arange(time[0], time[-1], UI / points)
    return grid, np.interp(grid, time, value)


def test_clean_eye_height_and_full_width():
    bits = prbs7(200, seed=5)
    time, value = nrz(bits, {0: -0.2, 1: 0.2})
    height, width, centre = eye_opening(time, value, UI, bits, 0.0)
    assert height == pytest.approx(400, abs=1)
    assert width == pytest.approx(1.0, abs=0.01)
    assert RISE < centre < UI + RISE


@pytest.mark.parametrize("low, high", [(-0.15, 0.25), (-0.25, 0.15)])
def test_width_taken_at_the_slicer_threshold(low, high):
    # Rising and falling edges cross zero 0.375 and 0.625 of RISE into the bit, or the other way
    # round, so the eye at zero is a quarter RISE narrower than at its own mid level.
    bits = prbs7(200, seed=5)
    time, value = nrz(bits, {0: low, 1: high})
    height, width, _ = eye_opening(time, value, UI, bits, 0.0)
    assert height == pytest.approx(400, abs=1)
    assert width == pytest.approx(1 - 0.25 * RISE / UI, abs=0.005)
    _, mid_width, _ = eye_opening(time, value, UI, bits, 0.0, threshold=(low + high) / 2)
    assert mid_width == pytest.approx(1.0, abs=0.005)


def test_threshold_outside_the_eye_closes_it():
    bits = prbs7(200, seed=5)
    time, value = nrz(bits, {0: 0.05, 1: 0.45})
    height, width, _ = eye_opening(time, value, UI, bits, 0.0)
    assert height == pytest.approx(400, abs=1)
    assert width == 0


def test_jitter_narrows_width():
    bits = prbs7(200, seed=5)
    jitter = np.where(np.arange(200) % 3 == 0, 0.1 * UI, -0.1 * UI)
    time, value = nrz(bits, {0: -0.2, 1: 0.2}, jitter=jitter)
    height, width, _ = eye_opening(time, value, UI, bits, 0.0)
    assert width == pytest.approx(0.8, abs=0.01)
    assert height == pytest.approx(400, abs=1)


@pytest.mark.parametrize("where", [10, 150])
def test_worst_one_sets_height_early_or_late(where):
    bits = prbs7(200, seed=5)
    time, value = nrz(bits, {0: -0.2, 1: 0.2})
    k = where + int(np.argmax(bits[where:] == 1))
    inside = (time >= k * UI) & (time <= (k + 1) * UI + RISE)
    value[inside] -= 0.05
    height, _, _ = eye_opening(time, value, UI, bits, 0.0)
    assert height == pytest.approx(350, abs=1)


def test_grid_shifted_by_half_ui_still_measures():
    bits = prbs7(200, seed=7)
    time, value = nrz(bits, {0: -0.2, 1: 0.2}, origin=0.6 * UI)
    height, width, _ = eye_opening(time, value, UI, bits, 0.6 * UI)
    assert height == pytest.approx(400, abs=1)
    assert width == pytest.approx(1.0, abs=0.01)


def test_inverted_or_wrong_bits_close_the_eye():
    bits = prbs7(200, seed=5)
    time, value = nrz(bits, {0: -0.2, 1: 0.2})
    height, width, _ = eye_opening(time, -value, UI, bits, 0.0)
    assert height <= 0 and width == 0
    height, width, _ = eye_opening(time, value, UI, prbs7(200, seed=77), 0.0)
    assert height <= 0 and width == 0


def test_find_delay():
    bits = prbs7(200, seed=5)
    time, value = nrz(bits, {0: -0.2, 1: 0.2}, origin=3.3e-9)
    delay = find_delay(time, value, UI, bits[:150], 2.5e-9, 2.5e-9)
    assert delay == pytest.approx(0.8e-9 + RISE / 2, abs=0.05 * UI)
    with pytest.raises(WaveError):
        find_delay(time, value, UI, bits, 2.5e-9, 4e-9)


def test_garbled_input_raises():
    bits = prbs7(50, seed=5)
    time, value = nrz(bits, {0: -0.2, 1: 0.2})
    with pytest.raises(WaveError):
        eye_opening(time[::-1], value, UI, bits, 0.0)
    with pytest.raises(WaveError):
        eye_opening(time, value[:-1], UI, bits, 0.0)
    with pytest.raises(WaveError):
        eye_opening(time, value, UI, np.array([0, 2, 1]), 0.0)
    with pytest.raises(WaveError):
        eye_opening(time, value, UI, bits, 1e-6)
    with pytest.raises(WaveError):
        eye_opening(time, np.full_like(value, np.nan), UI, bits, 0.0)
