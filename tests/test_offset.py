import importlib.util
import re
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


def ramp_traces(thresholds, decision_delay=400e-12, falling=None, centre=0.0, span=SPAN, steps=16, scale=1.0):
    """The bench's ramp at the pins and four slicers that decide on their rising clock edges
    against the given thresholds (V), holding each decision until the next one. The
    thresholds on the falling part of the ramp default to the same. scale is the pin
    differential over the nominal ramp."""
    falling = thresholds if falling is None else falling
    top, bottom = offset.SETTLE + steps * offset.PERIOD, offset.SETTLE + 2 * steps * offset.PERIOD
    time = np.arange(0, bottom + offset.PERIOD, STEP)
    pins = scale * np.interp(time, [0, offset.SETTLE, top, bottom],
                             [centre - span, centre - span, centre + span, centre - span])
    vectors = {"v(padp)": 0.1 + pins / 2, "v(padn)": 0.1 - pins / 2}
    for index, slicer in enumerate(offset.SLICERS):
        first = 1e-9 + index * offset.PERIOD / 4
        phase = (time - first) % offset.PERIOD
        vectors[f"v(k{slicer})"] = np.where((time >= first) & (phase < offset.PERIOD / 2), VDD, 0.0)
        edges = np.arange(first, time[-1], offset.PERIOD)
        q = np.zeros_like(time)
        for edge in edges:
            level = np.interp(edge, time, pins)
            threshold = thresholds[index] if edge <= top else falling[index]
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
    with pytest.raises(offset.OffsetError):
        offset.measure(tmp_path, VDD)
    (tmp_path / "run.sp").write_text(DECK)
    with pytest.raises(WaveError):
        offset.measure(tmp_path, VDD)
    (tmp_path / "offset.txt").write_text("time v(padp)\n0 0.1\n1e-9 x\n")
    with pytest.raises(WaveError):
        offset.measure(tmp_path, VDD)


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


DECK = """.param centre=0 span=0.03 steps=16
.control
tran 100p 87.5n 0 50p
wrdata offset.txt v(padp) v(padn)
.endc
"""


def write_traces(path, traces):
    names = ["time"] + offset.NAMES
    table = np.column_stack([traces.time] + [traces[name] for name in offset.NAMES])
    np.savetxt(path, table, header=" ".join(names), comments="")


def sample_folder(tmp_path, thresholds, scale=1.0):
    """A run folder whose coarse ramp (plus and minus 30 mV in 16 steps) met the given slicer thresholds."""
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "run.log").write_text("0.50 0.40 0.30 1/100 1234\nTotal analysis time (seconds) = 8.5\n")
    write_traces(tmp_path / "offset.txt", ramp_traces(thresholds, span=0.03, scale=scale))


def fake_ngspice(thresholds, scale=1.0, calls=None):
    """Stands in for ngspice on a fine deck: the same slicers on the ramp the deck asks for."""
    def run(folder, deck, log):
        centre, span, steps, _ = offset.ramp_settings(deck.read_text())
        name = re.search(r"^wrdata (\S+)\.txt", deck.read_text(), re.M)[1]
        write_traces(folder / f"{name}.txt", ramp_traces(thresholds, centre=centre, span=span, steps=steps, scale=scale))
        log.write_text("Total analysis time (seconds) = 4.25\n")
        if calls is not None:
            calls.append((centre, span, steps))
    return run


@pytest.mark.parametrize("scale", [1.0, 0.95, 1.05])
def test_fine_ramp_reads_a_slicer_just_over_the_limit(tmp_path, scale):
    thresholds = (0.0181, -0.0021, 0.0043, -0.0181)
    sample_folder(tmp_path, thresholds, scale)
    calls = []
    results, simulated, logs = offset.measure(tmp_path, VDD, fake_ngspice(thresholds, scale, calls))
    assert len(calls) == 2
    for slicer, expected in (("0", 0.0181), ("6", -0.0181)):
        value, _, refined = results[slicer]
        assert refined
        assert value == pytest.approx(expected, abs=0.2e-3)
        assert abs(value) > 0.018
    assert not results["2"][2] and results["2"][0] == pytest.approx(-0.0021, abs=2e-3)
    assert simulated > 87.5e-9 + 2 * 2 * 16 * offset.PERIOD
    assert len(logs) == 3


def test_fine_ramp_reads_a_slicer_just_inside_the_limit(tmp_path):
    thresholds = (0.0014, -0.0179, 0.0043, -0.0062)
    sample_folder(tmp_path, thresholds)
    results, _, _ = offset.measure(tmp_path, VDD, fake_ngspice(thresholds))
    assert results["2"][0] == pytest.approx(-0.0179, abs=0.2e-3)
    assert abs(results["2"][0]) < 0.018


def test_slicers_far_from_the_limit_need_no_fine_ramp(tmp_path):
    thresholds = (0.0014, -0.0062, 0.0043, 0.0091)
    sample_folder(tmp_path, thresholds)
    calls = []
    results, simulated, logs = offset.measure(tmp_path, VDD, fake_ngspice(thresholds, calls=calls))
    assert calls == [] and simulated == pytest.approx(87.5e-9) and len(logs) == 1
    assert results["6"][0] == pytest.approx(0.0091, abs=2e-3)


def test_close_slicers_share_one_fine_ramp(tmp_path):
    thresholds = (0.0151, 0.0168, 0.0043, -0.0010)
    sample_folder(tmp_path, thresholds)
    calls = []
    results, _, _ = offset.measure(tmp_path, VDD, fake_ngspice(thresholds, calls=calls))
    assert len(calls) == 1
    assert results["0"][0] == pytest.approx(0.0151, abs=0.2e-3)
    assert results["2"][0] == pytest.approx(0.0168, abs=0.2e-3)


def test_fine_ramp_that_misses_the_flip_fails(tmp_path):
    sample_folder(tmp_path, (0.0181, 0.0, 0.0, 0.0))
    with pytest.raises(offset.OffsetError):
        offset.measure(tmp_path, VDD, fake_ngspice((0.0281, 0.0, 0.0, 0.0)))


def test_missing_or_garbled_fine_output_fails(tmp_path):
    sample_folder(tmp_path, (0.0181, 0.0, 0.0, 0.0))

    def silent(folder, deck, log):
        log.write_text("Total analysis time (seconds) = 1.0\n")

    with pytest.raises(WaveError):
        offset.measure(tmp_path, VDD, silent)

    def garbled(folder, deck, log):
        (folder / "fine0.txt").write_text("time v(padp)\n0 0.1\n1e-9 x\n")

    with pytest.raises(WaveError):
        offset.measure(tmp_path, VDD, garbled)


def test_beyond_the_coarse_ramp_fails(tmp_path):
    sample_folder(tmp_path, (0.0, 0.0, 0.032, 0.0))
    with pytest.raises(offset.OffsetError):
        offset.measure(tmp_path, VDD, fake_ngspice((0.0, 0.0, 0.032, 0.0)))


def test_fine_deck_rewrites_the_ramp_and_needs_its_lines():
    fine = offset.fine_deck(DECK, -0.018, 0.004, 34, "fine0")
    assert offset.ramp_settings(fine) == pytest.approx((-0.018, 0.004, 34, (5 + 69 * 2.5) * 1e-9))
    assert "wrdata fine0.txt v(padp)" in fine
    for missing in (".param centre", "tran 100p", "wrdata offset.txt"):
        with pytest.raises(offset.OffsetError):
            offset.fine_deck(DECK.replace(missing, "* " + missing), 0.0, 0.004, 34, "fine0")


def test_fine_window_and_merging():
    low, high = offset.fine_window(0.0165, 0.0185, 0.00375)
    assert low == pytest.approx(0.0165 - 0.001875 - 0.001)
    assert high == pytest.approx(0.0185 + 0.001875 + 0.001)
    merged = offset.merge_windows({"6": (0.010, 0.016), "0": (-0.02, -0.014), "2": (0.015, 0.021)})
    assert merged == [(-0.02, -0.014, ["0"]), (0.010, 0.021, ["6", "2"])]


def test_load_at_start(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit\n2.25 1.50 1.00 3/200 999\nTotal analysis time (seconds) = 1\n4.00 1.5 1.0 3/200 999\n")
    assert offset.load_at_start(log) == pytest.approx(2.25)
    log.write_text("nothing\n")
    with pytest.raises(offset.OffsetError):
        offset.load_at_start(log)


def test_main_prints_the_magnitude_and_the_counts(tmp_path, monkeypatch, capsys):
    thresholds = (0.0014, -0.0062, 0.0043, -0.0091)
    sample_folder(tmp_path, thresholds)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_SEED", "4")
    offset.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["offset_worst_slicer"] == "6"
    assert 7.0 < float(printed["offset_mv"]) < 11.0
    assert float(printed["offset_s6_mv"]) < 0
    assert printed["sample"] == "4" and float(printed["simulated_ns"]) == pytest.approx(87.5)
    assert float(printed["cpu_s"]) == pytest.approx(8.5) and float(printed["load_start"]) == pytest.approx(0.5)
