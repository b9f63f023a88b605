import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hawserclock.wave import Traces, WaveError

BENCHES = Path(__file__).resolve().parents[1] / "benches"
spec = importlib.util.spec_from_file_location("offset", BENCHES / "offset.py")
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)

VDD = 1.2
STEP = 10e-12
SPAN = 0.02
TOP = offset.SETTLE + 16 * offset.PERIOD
BOTTOM = offset.SETTLE + 32 * offset.PERIOD


def ramp_traces(thresholds, decision_delay=400e-12, falling=None):
    """The bench's ramp at the pins and four slicers that decide on their rising clock edges
    against the given thresholds (V), holding each decision until the next one. The
    thresholds on the falling part of the ramp default to the same."""
    falling = thresholds if falling is None else falling
    time = np.arange(0, BOTTOM + offset.PERIOD, STEP)
    pins = np.interp(time, [0, offset.SETTLE, TOP, BOTTOM], [-SPAN, -SPAN, SPAN, -SPAN])
    vectors = {"v(padp)": 0.1 + pins / 2, "v(padn)": 0.1 - pins / 2}
    for index, slicer in enumerate(offset.SLICERS):
        first = 1e-9 + index * offset.PERIOD / 4
        phase = (time - first) % offset.PERIOD
        vectors[f"v(k{slicer})"] = np.where((time >= first) & (phase < offset.PERIOD / 2), VDD, 0.0)
        edges = np.arange(first, time[-1], offset.PERIOD)
        q = np.zeros_like(time)
        for edge in edges:
            level = np.interp(edge, time, pins)
            threshold = thresholds[index] if edge <= TOP else falling[index]
            q[time >= edge + decision_delay] = VDD if level > threshold else 0.0
        vectors[f"v(q{slicer})"] = q
    return Traces(time, vectors)


def test_flip_level_known_answer():
    level = np.linspace(-0.024, 0.024, 41)
    assert offset.flip_level(level, (level > 0.003).astype(int)) == pytest.approx(0.003, abs=0.6e-3)
    assert offset.flip_level(level, (level > -0.0105).astype(int)) == pytest.approx(-0.0105, abs=0.6e-3)


def test_flip_level_tolerates_a_wandering_flip():
    level = np.linspace(-0.024, 0.024, 41)
    decided = (level > 0.0066).astype(int)
    below = np.nonzero(decided)[0][0] - 1
    decided[below], decided[below + 1] = 1, 0
    assert offset.flip_level(level, decided) == pytest.approx(0.0066, abs=0.6e-3)


def test_flip_level_ignores_the_order_of_the_levels():
    level = np.linspace(0.024, -0.024, 41)
    assert offset.flip_level(level, (level > 0.009).astype(int)) == pytest.approx(0.009, abs=0.6e-3)


@pytest.mark.parametrize("decided", [np.zeros(41), np.ones(41), (np.linspace(-1, 1, 41) < 0).astype(int)])
def test_flip_level_fails_without_a_flip(decided):
    with pytest.raises(offset.OffsetError):
        offset.flip_level(np.linspace(-0.024, 0.024, 41), decided)


def test_flip_level_rejects_garbled_input():
    with pytest.raises(offset.OffsetError):
        offset.flip_level(np.linspace(-0.02, 0.02, 9), np.full(9, 2))
    with pytest.raises(offset.OffsetError):
        offset.flip_level(np.linspace(-0.02, 0.02, 9), np.zeros(8))
    with pytest.raises(offset.OffsetError):
        offset.flip_level([0.0, 0.1], [0, 1])


@pytest.mark.parametrize("values, expected", [
    ({"0": 0.002, "2": -0.009, "4": 0.004, "6": 0.001}, ("2", -0.009)),
    ({"0": -0.002, "2": 0.003, "4": 0.001, "6": 0.011}, ("6", 0.011)),
])
def test_worst_takes_the_largest_magnitude_in_either_sign(values, expected):
    assert offset.worst(values) == expected
    assert offset.worst(dict(reversed(list(values.items())))) == expected


def test_each_slicer_threshold_in_both_directions():
    rising = (0.002, -0.0075, 0.0125, -0.001)
    falling = (0.004, -0.0105, 0.0095, -0.001)
    traces = ramp_traces(rising, falling=falling)
    for slicer, up, down in zip(offset.SLICERS, rising, falling):
        level, decided = offset.decisions(traces, slicer, VDD)
        assert level[0] == pytest.approx(-SPAN, abs=1e-4)
        got_up, got_down = offset.ramp_flips(level, decided)
        assert got_up == pytest.approx(up, abs=1.3e-3)
        assert got_down == pytest.approx(down, abs=1.3e-3)


@pytest.mark.parametrize("rising, falling, larger", [
    (0.003, 0.008, 0.008), (0.008, 0.003, 0.008), (-0.009, -0.004, -0.009), (-0.004, -0.009, -0.009),
])
def test_slicer_offset_takes_the_larger_direction(rising, falling, larger):
    traces = ramp_traces((rising,) * 4, falling=(falling,) * 4)
    value, hysteresis = offset.slicer_offset(*offset.decisions(traces, "2", VDD))
    assert value == pytest.approx(larger, abs=1.3e-3)
    assert hysteresis == pytest.approx(rising - falling, abs=2.6e-3)


def test_decisions_are_read_after_their_own_edge():
    traces = ramp_traces((0.004,) * 4, decision_delay=1.2e-9)
    assert offset.ramp_flips(*offset.decisions(traces, "4", VDD))[0] == pytest.approx(0.004, abs=1.3e-3)
    late = ramp_traces((0.004,) * 4, decision_delay=2.2e-9)
    assert offset.ramp_flips(*offset.decisions(late, "4", VDD))[0] > 0.0055


def test_output_between_levels_fails():
    traces = ramp_traces((0.0, 0.0, 0.0, 0.0))
    traces["v(q2)"] = np.full_like(traces.time, VDD / 2)
    with pytest.raises(offset.OffsetError):
        offset.decisions(traces, "2", VDD)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(WaveError):
        offset.measure(tmp_path / "absent.txt", VDD)
    garbled = tmp_path / "offset.txt"
    garbled.write_text("time v(padp)\n0 0.1\n1e-9 x\n")
    with pytest.raises(WaveError):
        offset.measure(garbled, VDD)


def test_cpu_seconds(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 13.25\n")
    assert offset.cpu_seconds(log) == pytest.approx(13.25)
    log.write_text("nothing\n")
    with pytest.raises(offset.OffsetError):
        offset.cpu_seconds(log)
    with pytest.raises(offset.OffsetError):
        offset.cpu_seconds(tmp_path / "absent.log")


def test_main_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(offset.OffsetError):
        offset.main()
