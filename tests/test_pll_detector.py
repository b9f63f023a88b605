import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "pll_detector.py"
spec = importlib.util.spec_from_file_location("pll_detector", SCRIPT)
pll_detector = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pll_detector)

PERIOD = pll_detector.PERIOD


def triangle(phase, zero, peak=30.0):
    """Detector curve rising through zero at zero, falling half a period later."""
    offset = np.mod(np.asarray(phase) - zero + PERIOD / 4, PERIOD) - PERIOD / 4
    return np.where(offset < PERIOD / 4, offset, PERIOD / 2 - offset) * peak / (PERIOD / 4)


@pytest.mark.parametrize("zero", [-345.0, 10.0, 1100.0, -1240.0])
def test_stable_zero_known(zero):
    phases = pll_detector.wrap_phase(PERIOD * np.arange(8) / 8)
    found = pll_detector.stable_zero(phases, triangle(phases, zero))
    assert pll_detector.wrap_phase(found - zero) == pytest.approx(0.0, abs=0.5)


def test_stable_zero_takes_the_rising_crossing():
    phases = pll_detector.wrap_phase(PERIOD * np.arange(8) / 8)
    falling = -triangle(phases, 200.0)
    found = pll_detector.stable_zero(phases, falling)
    assert pll_detector.wrap_phase(found - (200.0 + PERIOD / 2)) == pytest.approx(0.0, abs=0.5)


def test_stable_zero_order_does_not_matter():
    phases = pll_detector.wrap_phase(PERIOD * np.arange(8) / 8)
    currents = triangle(phases, -345.0)
    order = np.array([5, 2, 7, 0, 3, 6, 1, 4])
    assert pll_detector.stable_zero(phases[order], currents[order]) == pytest.approx(
        pll_detector.stable_zero(phases, currents))


def test_stable_zero_without_crossing_raises():
    phases = PERIOD * np.arange(8) / 8
    with pytest.raises(pll_detector.BenchError):
        pll_detector.stable_zero(phases, np.full(8, 3.0))


def test_stable_zero_with_two_crossings_raises():
    phases = PERIOD * np.arange(8) / 8
    with pytest.raises(pll_detector.BenchError):
        pll_detector.stable_zero(phases, np.array([-1, 1, -1, 1, -1, 1, -1, 1.0]))


@pytest.mark.parametrize("slope", [0.05, 0.1])
def test_local_zero_known(slope):
    phases = np.array([-120.0, -80.0])
    assert pll_detector.local_zero(phases, slope * (phases + 97.0)) == pytest.approx(-97.0)
    assert pll_detector.local_zero(phases[::-1], slope * (phases[::-1] + 97.0)) == pytest.approx(-97.0)


def test_local_zero_falling_raises():
    phases = np.array([-10.0, 10.0])
    with pytest.raises(pll_detector.BenchError):
        pll_detector.local_zero(phases, -0.1 * phases)


def test_local_zero_far_away_raises():
    phases = np.array([-6.0, 6.0])
    with pytest.raises(pll_detector.BenchError):
        pll_detector.local_zero(phases, 0.1 * (phases - 900.0))


def test_lock_phases_step_forward_across_the_wrap():
    codes = [63] + list(range(17))
    zeros = [-345.0 - pll_detector.STEP * ((code + 32) % 64 - 32) for code in codes]
    zeros = pll_detector.wrap_phase(np.array(zeros) + 2000.0)
    locks = pll_detector.lock_phases(zeros)
    assert np.diff(locks) == pytest.approx(np.full(17, pll_detector.STEP))
    steps = pll_detector.steps_of(codes, locks)
    assert sorted(steps) == list(range(17))


def test_lock_phases_see_a_backward_step():
    zeros = np.array([0.0, -39.0, -13.0, -52.0])
    locks = pll_detector.lock_phases(zeros)
    steps = pll_detector.steps_of([0, 1, 2, 3], locks)
    assert steps[2] == pytest.approx(-26.0)
    assert min(steps.values()) == pytest.approx(-26.0)
    assert max(steps.values()) == pytest.approx(39.0)


def test_steps_skip_codes_that_are_not_consecutive():
    steps = pll_detector.steps_of([63, 0, 1, 5], np.array([0.0, 40.0, 70.0, 300.0]))
    assert steps == {0: 40.0, 1: 30.0}


def test_steps_need_consecutive_codes():
    with pytest.raises(pll_detector.BenchError):
        pll_detector.steps_of([0, 2, 4], np.array([0.0, 80.0, 160.0]))


def test_parse_means_in_microamps():
    text = "noise\nsegment 1 = -2.5E-06\nsegment 0 = 1.25e-05\n"
    assert pll_detector.parse_means(text, 2) == pytest.approx([12.5, -2.5])


def test_parse_means_missing_segment_raises():
    with pytest.raises(pll_detector.BenchError):
        pll_detector.parse_means("segment 0 = 1e-6\n", 2)


def test_parse_means_garbled_value_raises():
    with pytest.raises(pll_detector.BenchError):
        pll_detector.parse_means("segment 0 = 1e-6\nsegment 1 = mean1\n", 2)


def test_sources_switch_code_lines_at_segment_boundaries():
    lines = pll_detector.sources([(0, -345.0), (0, -305.0), (9, -650.0)])
    text = "\n".join(lines)
    phase = re.search(r"^vphi phi 0 pwl\((.*)\)$", text, re.M).group(1).split()
    values = [float(value) for value in phase[1::2]]
    assert values[0] == -345.0 and values[-1] == -650.0
    times = [float(value.rstrip("n")) for value in phase[0::2]]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    # code 0 gives pd0 all eight units, code 9 gives pd1 seven and pd2 one
    assert re.search(r"^vpd0_w7 pd0_w7 0 pwl\(0n \{vdd\} \S+ \{vdd\} \S+ 0\)$", text, re.M)
    assert re.search(r"^vpd2_w0 pd2_w0 0 pwl\(0n 0 \S+ 0 \S+ \{vdd\}\)$", text, re.M)
    assert re.search(r"^vpd2_w1 pd2_w1 0 pwl\(0n 0\)$", text, re.M)


def test_segment_windows_follow_each_other():
    starts, ends = pll_detector.segment_times(3)
    assert np.all(ends > starts)
    assert np.all(starts[1:] >= ends[:-1])
    assert ends[0] - starts[0] == pytest.approx(pll_detector.AVERAGE_PERIODS * PERIOD * 1e-3)
