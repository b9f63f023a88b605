import math

import numpy as np
import pytest

from hawserclock.deemphasis import (
    DeemphasisError, align, amplitudes, deemphasis_db, parities, summary, sweep, swing)
from hawserclock.wave import WaveError, read_wrdata

UI = 1.25e-9
PATTERN = [1, 1, 1, 0, 0, 0, 1, 0]


def expected_db(k):
    return 20 * math.log10(32 / (32 - 2 * k))


def fir(bits, k_even, k_odd, amplitude=0.2):
    """Two-tap driver output: 32 - k segments on the bit, k on the inverted previous bit."""
    signs = 2 * np.asarray(bits) - 1
    previous = np.append(signs[0], signs[:-1])
    k = np.where(np.arange(len(bits)) % 2 == 0, k_even, k_odd)
    return amplitude * ((32 - k) * signs - k * previous) / 32


def repeated(count):
    return np.array([PATTERN[n % len(PATTERN)] for n in range(count)])


def test_known_answer_at_code_8():
    bits = repeated(32)
    result = deemphasis_db(fir(bits, 8, 8), bits, np.arange(32) % 2)
    assert result[0] == pytest.approx(6.0206, abs=0.001)
    assert result[1] == pytest.approx(6.0206, abs=0.001)


def test_code_0_is_flat_and_swing_is_peak_to_peak():
    bits = repeated(32)
    values = fir(bits, 0, 0)
    assert deemphasis_db(values, bits, np.arange(32) % 2)[0] == pytest.approx(0, abs=1e-9)
    assert swing(values, bits) == pytest.approx(0.4)


def test_parities_are_not_swapped():
    bits = repeated(32)
    result = deemphasis_db(fir(bits, 4, 11), bits, np.arange(32) % 2)
    assert result[0] == pytest.approx(expected_db(4), abs=0.001)
    assert result[1] == pytest.approx(expected_db(11), abs=0.001)


def test_transition_and_steady_are_not_swapped():
    bits = repeated(32)
    transition, steady = amplitudes(fir(bits, 8, 8), bits, np.arange(32) % 2)[0]
    assert transition == pytest.approx(0.2)
    assert steady == pytest.approx(0.1)


def test_reversed_polarity_is_refused():
    bits = repeated(32)
    with pytest.raises(DeemphasisError):
        deemphasis_db(-fir(bits, 8, 8), bits, np.arange(32) % 2)


def test_summary_picks_worst_in_both_orders():
    rising = [{0: 0.0, 1: 0.0}, {0: 0.5, 1: 0.6}, {0: 1.2, 1: 0.62}, {0: 7.0, 1: 6.5}]
    for first, last in (({0: 0.1, 1: -0.15}, {0: 7.0, 1: 6.5}), ({0: -0.15, 1: 0.1}, {0: 6.5, 1: 7.0})):
        figures = summary([first] + rising[1:3] + [last])
        assert figures["least"] == pytest.approx(-0.15)
        assert figures["most"] == pytest.approx(6.5)
    assert summary(rising)["least_step"] == pytest.approx(0.02)
    flipped = [{0: values[1], 1: values[0]} for values in rising]
    assert summary(flipped)["least_step"] == pytest.approx(0.02)


def test_falling_step_is_negative():
    figures = summary([{0: 0.0, 1: 0.0}, {0: 0.6, 1: 0.6}, {0: 0.4, 1: 1.2}])
    assert figures["least_step"] == pytest.approx(-0.2)


def test_garbled_inputs_raise():
    bits = repeated(32)
    values = fir(bits, 8, 8)
    broken = values.copy()
    broken[5] = np.nan
    with pytest.raises(DeemphasisError):
        deemphasis_db(broken, bits, np.arange(32) % 2)
    with pytest.raises(DeemphasisError):
        deemphasis_db(values[:-1], bits, np.arange(32) % 2)
    with pytest.raises(DeemphasisError):
        deemphasis_db(values, np.full(32, 2), np.arange(32) % 2)
    with pytest.raises(DeemphasisError):
        deemphasis_db(np.full(32, 0.2), np.ones(32, dtype=int), np.arange(32) % 2)
    with pytest.raises(DeemphasisError):
        summary([{0: 0.0, 1: 0.0}, {0: 0.5}])
    with pytest.raises(DeemphasisError):
        summary([{0: 0.0, 1: 0.0}])


def test_missing_wave_file_raises(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "driver_wave.txt", ["tx", "rx", "ck_rel", "code"])


def test_align_finds_offset_and_refuses_inverted_data():
    bits = repeated(30)
    assert align(fir(bits[3:], 0, 0), PATTERN) == 3
    with pytest.raises(DeemphasisError):
        align(-fir(bits[3:], 0, 0), PATTERN)


def test_parity_needs_a_clock_edge_within_a_ui():
    time = np.array([0, 1e-9, 1.04e-9, 3e-9, 3.04e-9, 9e-9])
    clock = np.array([0, 0, 1, 1, 0, 0])
    assert list(parities([1.2e-9, 3.3e-9], time, clock, UI)) == [0, 1]
    with pytest.raises(DeemphasisError):
        parities([5e-9], time, clock, UI)


def synthetic_trace(k_of_parity, delay=0.23e-9, offset=2, per_code=9):
    """A stepped-code transient: clock, code trace and a driver output with 40 ps edges."""
    count = 16 * per_code + 6
    bits = np.array([PATTERN[(n + offset) % len(PATTERN)] for n in range(count)])
    codes = np.clip((np.arange(count) - 3) // per_code, 0, 15)
    signs = 2 * bits - 1
    previous = np.append(signs[0], signs[:-1])
    levels = []
    for n in range(count):
        k = k_of_parity(codes[n], n % 2)
        levels.append(0.2 * ((32 - k) * signs[n] - k * previous[n]) / 32)
    step = 5e-12
    time = np.arange(0, count * UI, step)
    slot = np.minimum((time - delay) // UI, count - 1).astype(int)
    slot = np.maximum(slot, 0)
    into = (time - delay) - slot * UI
    ramp = np.clip(into / 40e-12, 0, 1)
    before = np.array(levels)[np.maximum(slot - 1, 0)]
    value = before + (np.array(levels)[slot] - before) * ramp
    clock = ((time // UI) % 2 == 0).astype(float)
    code = codes[np.minimum((time - 0.5 * UI - delay + 0.5 * UI) // UI, count - 1).astype(int)]
    return time, value, clock, code.astype(float)


def test_sweep_recovers_codes_and_parities():
    time, value, clock, code = synthetic_trace(lambda k, parity: k if parity == 0 else k // 2)
    figures, peak = sweep(time, value, clock, code, UI, PATTERN)
    assert len(figures) == 16
    assert peak == pytest.approx(0.4, rel=1e-3)
    for k in (0, 5, 8, 15):
        assert figures[k][0] == pytest.approx(expected_db(k), abs=0.01)
        assert figures[k][1] == pytest.approx(expected_db(k // 2), abs=0.01)


def test_sweep_refuses_a_short_trace():
    time, value, clock, code = synthetic_trace(lambda k, parity: k)
    keep = time < 8e-9
    with pytest.raises(DeemphasisError):
        sweep(time[keep], value[keep], clock[keep], code[keep], UI, PATTERN)
