import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hawserclock.prbs import PrbsError, prbs7
from hawserclock.timing import edge_mismatches
from hawserclock.wave import Traces, WaveError

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


path = load("rx_path")
source = load("rx_prbs7_source")

VDD = 1.2
STEP = 10e-12


def square(time, start, period, high_first=True):
    phase = ((time - start) % period) < period / 2
    level = phase if high_first else ~phase
    return np.where(time < start, 0.0, np.where(level, VDD, 0.0))


def demux_traces(line_bits, skew=0.0):
    """Ideal demux outputs that change 100 ps after each dclk rising edge, one word a 5 ns period."""
    words = np.asarray(line_bits).reshape(-1, 4)
    first_edge = 10.3e-9
    end = first_edge + (len(words) + 1) * path.WORD
    time = np.arange(0, end, STEP)
    dclk = square(time, first_edge, path.WORD)
    vectors = {"v(dclk)": dclk}
    for k in range(4):
        level = np.zeros_like(time)
        for index, word in enumerate(words):
            level[time >= first_edge + index * path.WORD + 100e-12 + skew] = word[k] * VDD
        vectors[f"v(q{k})"] = level
    vectors["v(s0)"] = square(time, 10.5e-9, 2.5e-9)
    vectors["v(s4)"] = square(time, 11.7e-9, 2.5e-9)
    vectors["v(padp)"] = 0.1 + 0.025 * np.sin(time * 1e9)
    vectors["v(padn)"] = 0.1 - 0.025 * np.sin(time * 1e9)
    return Traces(time, vectors)


def test_words_come_out_in_line_order():
    bits = np.array([1, 0, 0, 0, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 1, 0] * 2, dtype=np.int8)
    traces = demux_traces(bits)
    received, edges = path.received_words(traces, VDD)
    assert np.array_equal(received, bits[4:4 + received.size])
    assert received[:4].tolist() == [0, 1, 1, 0]
    assert np.allclose(np.diff(edges), 5e-9, atol=STEP)


def test_edge_words_read_at_the_same_clock():
    bits = np.array([1, 0, 0, 0, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 1, 0] * 2, dtype=np.int8)
    traces = demux_traces(bits)
    for k in range(4):
        traces[f"v(e{k})"] = traces[f"v(q{(k + 1) % 4})"]
    data, _ = path.received_words(traces, VDD)
    edges, _ = path.received_words(traces, VDD, path.EDGE)
    assert np.array_equal(edges.reshape(-1, 4), np.roll(data.reshape(-1, 4), -1, axis=1))


def test_undecided_output_fails():
    traces = demux_traces(np.zeros(16, dtype=np.int8))
    traces["v(q2)"] = np.full_like(traces.time, VDD / 2)
    with pytest.raises(path.PathError):
        path.received_words(traces, VDD)


def test_wrong_clock_rate_fails():
    traces = demux_traces(np.zeros(16, dtype=np.int8))
    traces["v(dclk)"] = square(traces.time, 10.3e-9, 2.5e-9)
    with pytest.raises(path.PathError):
        path.received_words(traces, VDD)


def test_compare_counts_flipped_bits():
    sent = prbs7(path.SENT_BITS, path.SEED)
    received = sent[9:9 + 128].copy()
    assert path.compare(received) == (0, 128, 9)
    received[[3, 70]] ^= 1
    assert path.compare(received)[0] == 2


def test_compare_rejects_short_or_garbled_input():
    with pytest.raises(PrbsError):
        path.compare(np.zeros(4, dtype=np.int8))
    with pytest.raises(PrbsError):
        path.compare(np.full(40, 2, dtype=np.int8))


def timing_traces(s0_first, s4_first, prefix="xdd", inputs=("v(s0)", "v(s4)")):
    """Clocks of one demux, word rising at 10.3 ns, rise at 10.7 ns and fall 2.5 ns after it, and two
    slicer outputs that toggle every 2.5 ns from the given times."""
    time = np.arange(0, 40e-9, STEP)
    late = square(time, 10.7e-9, 5e-9)
    return Traces(time, {f"v({prefix}.word)": square(time, 10.3e-9, 5e-9),
                         f"v({prefix}.rise)": late, f"v({prefix}.fall)": VDD - late,
                         inputs[0]: square(time, s0_first, 5e-9),
                         inputs[1]: square(time, s4_first, 5e-9)})


@pytest.mark.parametrize("s0_first, s4_first, setup, hold", [
    (10.6e-9, 11.35e-9, 100e-12, 650e-12),
    (10.4e-9, 11.0e-9, 300e-12, 300e-12),
    (10.9e-9, 13.1e-9, 100e-12, 200e-12),
])
def test_demux_timing_takes_the_worse_input(s0_first, s4_first, setup, hold):
    got_setup, got_hold = path.demux_timing(timing_traces(s0_first, s4_first), VDD)
    assert got_setup == pytest.approx(setup, abs=2 * STEP)
    assert got_hold == pytest.approx(hold, abs=2 * STEP)


def test_demux_timing_times_s0_on_the_first_rank_clock_only():
    traces = timing_traces(10.5e-9, 11.7e-9)
    assert path.demux_timing(traces, VDD) == pytest.approx((200e-12, 1000e-12), abs=2 * STEP)
    traces["v(xdd.rise)"] = traces["v(xdd.word)"]
    traces["v(xdd.fall)"] = VDD - traces["v(xdd.word)"]
    assert path.demux_timing(traces, VDD)[1] == pytest.approx(200e-12, abs=2 * STEP)


def test_edge_timing_reads_the_edge_demux():
    traces = timing_traces(10.4e-9, 11.0e-9, "xde", ("v(s2)", "v(s6)"))
    assert path.demux_timing(traces, VDD, path.EDGE_SAMPLED_BY) == pytest.approx((300e-12, 300e-12), abs=2 * STEP)
    with pytest.raises(KeyError):
        path.demux_timing(traces, VDD)


def test_edge_errors_known_answer():
    sent = np.array([0, 0, 1, 1, 1, 0, 1, 0, 0, 0], dtype=np.int8)
    # edges after received bits 0..7 at lag 1: pairs (0,1) (1,1) (1,1) (1,0) (0,1) (1,0) (0,0) (0,0)
    edges = np.array([1, 1, 1, 0, 1, 1, 0, 0], dtype=np.int8)
    assert edge_mismatches(edges, sent, 1) == (0, 4)
    edges[2] = 0
    edges[7] = 1
    assert edge_mismatches(edges, sent, 1) == (2, 4)


def test_edge_errors_catch_a_word_slip():
    sent = prbs7(path.SENT_BITS, path.SEED)
    lag = 9
    before, after = sent[lag:lag + 128], sent[lag + 1:lag + 129]
    steady = before == after
    # at a transition the edge slicer lands on either side
    either = np.random.default_rng(5).integers(0, 2, 128).astype(np.int8)
    edges = np.where(steady, before, np.where(either == 1, after, before))
    assert edge_mismatches(edges, sent, lag)[0] == 0
    assert edge_mismatches(edges, sent, lag + 1)[0] > 10
    assert edge_mismatches(edges, sent, lag - 1)[0] > 10
    assert edge_mismatches(1 - edges, sent, lag)[0] == int(steady.sum())


def test_edge_errors_reject_garbled_input():
    sent = prbs7(path.SENT_BITS, path.SEED)
    with pytest.raises(WaveError):
        edge_mismatches(np.full(8, 2), sent, 0)
    with pytest.raises(WaveError):
        edge_mismatches(np.zeros(0), sent, 0)
    with pytest.raises(WaveError):
        edge_mismatches(np.zeros(8, dtype=np.int8), sent, sent.size - 8)
    with pytest.raises(WaveError):
        edge_mismatches(np.zeros(4, dtype=np.int8), np.array([0, 1, 0, 1, 0]), 0)


def test_cpu_seconds_sums_every_run(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 610.5\nx = 1\nTotal analysis time (seconds) = 595.25\n")
    assert path.cpu_seconds(log) == pytest.approx(1205.75)
    log.write_text("no timing here\n")
    with pytest.raises(path.PathError):
        path.cpu_seconds(log)
    with pytest.raises(path.PathError):
        path.cpu_seconds(tmp_path / "absent.log")


def test_pin_swing_is_peak_to_peak_difference():
    traces = demux_traces(np.zeros(16, dtype=np.int8))
    assert path.pin_swing(traces) == pytest.approx(0.1, rel=1e-3)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveError):
        path.measure(tmp_path / "absent.txt", VDD)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(dclk)\n0 x\n")
    with pytest.raises(WaveError):
        path.measure(garbled, VDD)


def test_main_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(path.PathError):
        path.main()


def test_source_file_is_current():
    text = (BENCHES / "rx_prbs7_source.spice").read_text()
    assert text == source.deck(prbs7(source.BITS, source.SEED))


def test_source_levels_follow_the_bits():
    bits = prbs7(source.BITS, source.SEED)
    pairs = source.points(bits, 1, 0)
    for index, bit in enumerate(bits):
        middle = source.START + (index + 0.5) * source.UNIT
        times = [time for time, _ in pairs]
        level = np.interp(middle, times, [value for _, value in pairs])
        assert level == bit
