import math

import numpy as np
import pytest

from hawserclock.deemphasis import (
    CLASSES, DeemphasisError, align, amplitudes, deemphasis_db, parities, summary, sweep, swing)
from hawserclock.wave import WaveError, read_wrdata

UI = 1.25e-9
PATTERN = [1, 0, 0, 1, 1, 1, 0, 0]


def expected_db(k):
    return 20 * math.log10(32 / (32 - 2 * k))


def fir(bits, k_even, k_odd, amplitude=0.2, offset=0.0):
    """Two-tap driver output: 32 - k segments on the bit, k on the inverted previous bit."""
    signs = 2 * np.asarray(bits) - 1
    previous = np.append(signs[0], signs[:-1])
    k = np.where(np.arange(len(bits)) % 2 == 0, k_even, k_odd)
    return amplitude * ((32 - k) * signs - k * previous) / 32 + offset


def repeated(count, pattern=PATTERN):
    return np.array([pattern[n % len(pattern)] for n in range(count)])


def test_known_answer_at_code_8():
    bits = repeated(32)
    result = deemphasis_db(fir(bits, 8, 8), bits, np.arange(32) % 2)
    assert set(result) == set(CLASSES)
    for key in CLASSES:
        assert result[key] == pytest.approx(6.0206, abs=0.001)


def test_code_0_is_flat_and_swing_is_peak_to_peak():
    bits = repeated(32)
    values = fir(bits, 0, 0)
    for value in deemphasis_db(values, bits, np.arange(32) % 2).values():
        assert value == pytest.approx(0, abs=1e-9)
    assert swing(values, bits) == pytest.approx(0.4)


def test_parities_are_not_swapped():
    bits = repeated(32)
    result = deemphasis_db(fir(bits, 4, 11), bits, np.arange(32) % 2)
    for bit in (0, 1):
        assert result[0, bit] == pytest.approx(expected_db(4), abs=0.001)
        assert result[1, bit] == pytest.approx(expected_db(11), abs=0.001)


def test_rising_and_falling_are_not_swapped():
    bits = repeated(32)
    result = deemphasis_db(fir(bits, 8, 8, offset=0.01), bits, np.arange(32) % 2)
    for parity in (0, 1):
        assert result[parity, 1] == pytest.approx(20 * math.log10(0.21 / 0.11), abs=0.001)
        assert result[parity, 0] == pytest.approx(20 * math.log10(0.19 / 0.09), abs=0.001)


def test_transition_and_steady_are_not_swapped():
    bits = repeated(32)
    transition, steady = amplitudes(fir(bits, 8, 8), bits, np.arange(32) % 2)[1, 0]
    assert transition == pytest.approx(0.2)
    assert steady == pytest.approx(0.1)


def test_pattern_with_fixed_edge_parity_is_refused():
    bits = repeated(32, [1, 1, 1, 0, 0, 0, 1, 0])
    with pytest.raises(DeemphasisError, match="transition"):
        deemphasis_db(fir(bits, 8, 8), bits, np.arange(32) % 2)


def test_reversed_polarity_is_refused():
    bits = repeated(32)
    with pytest.raises(DeemphasisError):
        deemphasis_db(-fir(bits, 8, 8), bits, np.arange(32) % 2)


def flat(value):
    return {key: value for key in CLASSES}


def test_summary_picks_worst_in_both_orders():
    middle = [flat(0.5), flat(1.2)]
    for first_class, last_class in ((CLASSES[0], CLASSES[3]), (CLASSES[3], CLASSES[1])):
        first = flat(0.1)
        first[first_class] = -0.15
        last = flat(7.0)
        last[last_class] = 6.5
        figures = summary([first] + middle + [last])
        assert figures["least"] == pytest.approx(-0.15)
        assert figures["most"] == pytest.approx(6.5)
    for key in (CLASSES[1], CLASSES[2]):
        rising = [flat(0.0), flat(0.5), flat(1.2), flat(7.0)]
        rising[2][key] = 0.52
        assert summary(rising)["least_step"] == pytest.approx(0.02)


def test_falling_step_is_negative():
    last = flat(1.2)
    last[CLASSES[2]] = 0.4
    figures = summary([flat(0.0), flat(0.6), last])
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
    lacking = flat(0.5)
    del lacking[CLASSES[2]]
    with pytest.raises(DeemphasisError):
        summary([flat(0.0), lacking])
    with pytest.raises(DeemphasisError):
        summary([flat(0.0)])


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


def synthetic_trace(k_of_parity, delay=0.23e-9, offset=2, per_code=9, level_offset=0.0):
    """A stepped-code transient: clock, code trace and a driver output with 40 ps edges."""
    count = 16 * per_code + 6
    bits = np.array([PATTERN[(n + offset) % len(PATTERN)] for n in range(count)])
    codes = np.clip((np.arange(count) - 3) // per_code, 0, 15)
    signs = 2 * bits - 1
    previous = np.append(signs[0], signs[:-1])
    levels = []
    for n in range(count):
        k = k_of_parity(codes[n], n % 2)
        levels.append(0.2 * ((32 - k) * signs[n] - k * previous[n]) / 32 + level_offset)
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


def test_sweep_recovers_codes_and_classes():
    time, value, clock, code = synthetic_trace(lambda k, parity: k if parity == 0 else k // 2)
    figures, peak = sweep(time, value, clock, code, UI, PATTERN)
    assert len(figures) == 16
    assert peak == pytest.approx(0.4, rel=1e-3)
    for k in (0, 5, 8, 15):
        for bit in (0, 1):
            assert figures[k][0, bit] == pytest.approx(expected_db(k), abs=0.01)
            assert figures[k][1, bit] == pytest.approx(expected_db(k // 2), abs=0.01)


def test_sweep_separates_rising_and_falling():
    time, value, clock, code = synthetic_trace(lambda k, parity: 8, level_offset=0.01)
    figures, _ = sweep(time, value, clock, code, UI, PATTERN)
    for parity in (0, 1):
        assert figures[3][parity, 1] == pytest.approx(20 * math.log10(0.21 / 0.11), abs=0.01)
        assert figures[3][parity, 0] == pytest.approx(20 * math.log10(0.19 / 0.09), abs=0.01)


def test_sweep_refuses_a_short_trace():
    time, value, clock, code = synthetic_trace(lambda k, parity: k)
    keep = time < 8e-9
    with pytest.raises(DeemphasisError):
        sweep(time[keep], value[keep], clock[keep], code[keep], UI, PATTERN)
