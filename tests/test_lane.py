import numpy as np
import pytest

from hawserclock import lane
from hawserclock.prbs import prbs7
from hawserclock.wave import WaveError, crossings

UI = 1250e-12
WORD = 4 * UI
VDD = 1.2


def demux_traces(sent, lag, words, skew=0.0):
    """Demux outputs that change 1 ns after each rising clock edge and are read on the falling one."""
    time = np.arange(0, words * WORD, 10e-12)
    position = np.mod(time, WORD)
    clock = np.where(position < WORD / 2, VDD, 0.0)
    index = np.clip(((time - 1e-9 - skew) // WORD).astype(int), 0, words - 1)
    outputs = [VDD * sent[lag + 4 * index + k] for k in range(4)]
    return time, clock, outputs


def test_words_in_line_order():
    sent = prbs7(300)
    time, clock, outputs = demux_traces(sent, 9, 50)
    words, edges = lane.demux_words(time, clock, outputs, VDD / 2, WORD)
    assert edges[0] == pytest.approx(1.5 * WORD, abs=20e-12)
    lag, errors, bits = lane.compare_words(words, sent)
    assert (lag, errors) == (9 + 4, 0)
    assert bits == 4 * words.shape[0]


def test_flipped_bit_order_is_not_the_sequence():
    sent = prbs7(300)
    time, clock, outputs = demux_traces(sent, 9, 50)
    words, _ = lane.demux_words(time, clock, outputs[::-1], VDD / 2, WORD)
    with pytest.raises(WaveError):
        lane.compare_words(words, sent)


def test_a_word_one_off_moves_the_lag():
    sent = prbs7(300)
    time, clock, outputs = demux_traces(sent, 9, 50)
    words, _ = lane.demux_words(time, clock, outputs, VDD / 2, WORD)
    late, _ = lane.demux_words(time, clock, outputs, VDD / 2, 2 * WORD)
    assert lane.compare_words(late, sent)[0] == lane.compare_words(words, sent)[0] + 4


def test_garbled_words_fail():
    sent = prbs7(300)
    time, clock, outputs = demux_traces(sent, 9, 50)
    with pytest.raises(WaveError):
        lane.demux_words(time, clock, outputs[:3], VDD / 2, WORD)
    with pytest.raises(WaveError):
        lane.demux_words(time, np.full_like(clock, VDD), outputs, VDD / 2, WORD)
    noise = np.random.default_rng(3).integers(0, 2, size=(40, 4))
    with pytest.raises(WaveError):
        lane.compare_words(noise, sent)


def edge_samples(sent, lag, count, seed=1):
    """Edge slicer reads: the data where it holds, a coin toss where it changes."""
    toss = np.random.default_rng(seed).integers(0, 2, size=count)
    before = sent[lag:lag + count]
    after = sent[lag + 1:lag + 1 + count]
    return np.where(before == after, before, toss).astype(np.int8)


def test_correct_edge_samples_have_no_errors():
    sent = prbs7(400)
    edges = edge_samples(sent, 21, 240)
    errors, judged = lane.edge_errors(edges, sent, 21)
    assert errors == 0
    assert 100 < judged < 140


@pytest.mark.parametrize("shift", [1, -1])
def test_edge_samples_of_other_data_words_count_as_errors(shift):
    # a best-lag search would find these samples clean at lag 21 + shift
    sent = prbs7(400)
    edges = edge_samples(sent, 21 + shift, 240)
    assert lane.edge_errors(edges, sent, 21 + shift)[0] == 0
    errors, judged = lane.edge_errors(edges, sent, 21)
    assert errors >= 10 and judged > 100


@pytest.mark.parametrize("order", [[3, 2, 1, 0], [0, 2, 1, 3], [1, 0, 3, 2]])
def test_edge_samples_in_the_wrong_order_count_as_errors(order):
    sent = prbs7(400)
    edges = edge_samples(sent, 21, 240).reshape(-1, 4)
    errors, judged = lane.edge_errors(edges[:, order], sent, 21)
    assert errors >= 10 and judged > 100


def test_one_wrong_edge_sample_counts():
    sent = prbs7(400)
    edges = edge_samples(sent, 21, 240)
    steady = np.nonzero(sent[21:261] == sent[22:262])[0]
    edges[steady[50]] ^= 1
    assert lane.edge_errors(edges, sent, 21)[0] == 1


def test_garbled_edge_samples_fail():
    sent = prbs7(400)
    with pytest.raises(WaveError):
        lane.edge_errors([0, 1, 2] * 20, sent, 0)
    with pytest.raises(WaveError):
        lane.edge_errors(edge_samples(sent, 0, 10), sent, 0)
    with pytest.raises(WaveError):
        lane.edge_errors(edge_samples(sent, 0, 399), sent[:300], 0)
    with pytest.raises(WaveError):
        lane.edge_errors(edge_samples(sent, 0, 240), sent, 200)
    with pytest.raises(WaveError):
        lane.edge_errors(edge_samples(sent, 0, 240), sent, -1)


def slicer_trace(time, changes):
    """Square wave that toggles at the given times."""
    return VDD * (np.searchsorted(np.sort(changes), time, side="right") % 2)


@pytest.mark.parametrize("order", [1, -1])
def test_demux_margins_worst_of_both_slicers(order):
    time = np.arange(0, 100e-9, 5e-12)
    edges = np.arange(5e-9, 95e-9, WORD)
    early = slicer_trace(time, np.concatenate((edges - 0.4e-9, edges + 2.0e-9)))
    late = slicer_trace(time, np.concatenate((edges - 1.5e-9, edges + 0.7e-9)))
    pairs = [(early, VDD / 2), (late, VDD / 2)][::order]
    setup, hold = lane.demux_margins(time, pairs, [edges, edges], 0.0, 100e-9)
    assert setup == pytest.approx(0.4e-9, abs=10e-12)
    assert hold == pytest.approx(0.7e-9, abs=10e-12)


def test_demux_margins_need_a_clock_for_each_slicer():
    time = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(WaveError):
        lane.demux_margins(time, [(time, 0.5)], [], 0.0, 10e-9)


POWERS = {"tx": 10e-3, "rx": 2e-3, "clock": 4e-3, "pll": 6e-3}


def test_lane_energy_known_answer():
    assert lane.lane_energy(UI, POWERS) == pytest.approx(1250e-12 * (12e-3 + 10e-3 / 8) * 1e12)
    legs = 0.3e-3
    expected = 1250e-12 * (12e-3 + legs + (10e-3 - legs) / 8) * 1e12
    assert lane.lane_energy(UI, POWERS, legs) == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [("tx", "pll"), ("rx", "clock"), ("pll", "rx")])
def test_swapped_supplies_change_the_energy(first, second):
    swapped = dict(POWERS, **{first: POWERS[second], second: POWERS[first]})
    assert lane.lane_energy(UI, swapped, 0.3e-3) != pytest.approx(lane.lane_energy(UI, POWERS, 0.3e-3))


def test_lane_energy_garbled():
    with pytest.raises(WaveError):
        lane.lane_energy(UI, {"tx": 1e-3, "rx": 1e-3, "clock": 1e-3})
    with pytest.raises(WaveError):
        lane.lane_energy(UI, POWERS, 7e-3)
    with pytest.raises(WaveError):
        lane.lane_energy(UI, POWERS, -1e-4)


def test_supply_powers_by_name():
    time = np.linspace(0, 10e-9, 101)
    powers = lane.supply_powers(time, VDD, {"tx": np.full(101, -2e-3), "pll": np.full(101, -1e-3)}, 0, 10e-9)
    assert powers["tx"] == pytest.approx(2.4e-3)
    assert powers["pll"] == pytest.approx(1.2e-3)


def test_lock_settle_and_phase():
    period = 2 * UI
    reference = np.arange(200) * period
    delay = 400e-12 + 100e-12 * np.exp(-reference / 40e-9)
    settled, phase = lane.lock_settle(reference, reference + delay, period)
    expected = -40e-9 * np.log(5e-12 / 100e-12)
    assert expected <= settled <= expected + period
    assert phase == pytest.approx(400e-12, abs=1e-12)


def test_sampling_phase_straddling_zero():
    edges = 100 * UI + np.array([-3e-12, 2e-12, -1e-12, 4e-12, -2e-12, 1e-12, 3e-12, -4e-12]) + np.arange(8) * UI
    phase = lane.sampling_phase(edges, UI)
    assert min(phase, UI - phase) < 1e-12
    with pytest.raises(WaveError):
        lane.sampling_phase(edges[:4], UI)


def test_pin_eye_of_a_clean_nrz():
    sent = prbs7(300)
    step = 5e-12
    start = 1.1e-9
    time = np.arange(0, start + 290 * UI, step)
    index = np.clip(((time - start) // UI).astype(int), 0, 299)
    ideal = np.where(sent[index] == 1, 0.1, -0.1)
    kernel = np.ones(int(100e-12 / step)) / int(100e-12 / step)
    value = np.convolve(ideal, kernel, mode="same")
    height, width, first, count = lane.pin_eye(time, value, UI, sent, 40, 200, 8 * UI)
    assert height == pytest.approx(200, abs=2)
    assert width == pytest.approx(1.0, abs=0.01)
    assert first == pytest.approx(start + 40 * UI, abs=0.1 * UI)
    assert count == 200
    _, _, later, _ = lane.pin_eye(time, value, UI, sent, 41, 200, 8 * UI)
    assert later - first == pytest.approx(UI, abs=1e-15)


def slicer_input(sent, start, count, rise=100e-12, step=5e-12):
    """Clean NRZ of +-100 mV whose transitions cross zero exactly on the bit boundaries."""
    time = np.arange(0, start + (count + 2) * UI, step)
    index = np.clip(np.floor((time - start) / UI).astype(int), 0, sent.size - 1)
    ideal = np.where(sent[index] == 1, 0.1, -0.1)
    width = int(rise / step)
    return time, np.convolve(ideal, np.ones(width) / width, mode="same")


@pytest.mark.parametrize("position, error, before, after", [
    (0.3, -250e-12, 375e-12, 875e-12),
    (0.7, 250e-12, 875e-12, 375e-12),
])
def test_sampling_margin_known_answer_both_sides(position, error, before, after):
    sent = prbs7(300)
    start = 2.1e-9
    time, value = slicer_input(sent, start, 280)
    instants = start + (np.arange(20, 260) + position) * UI
    found = lane.sampling_margin(time, value, UI, sent[20:260], start + 20 * UI, instants)
    assert found == pytest.approx((error, before, after), abs=10e-12)


def test_sampling_margin_across_the_bit_boundary():
    # a grid placed 0.4 UI early puts the open span across the grid's own boundary
    sent = prbs7(300)
    start = 2.1e-9
    time, value = slicer_input(sent, start, 280)
    instants = start + (np.arange(20, 260) + 0.45) * UI
    early = start - 0.4 * UI
    error, before, after = lane.sampling_margin(time, value, UI, sent[20:260], early + 20 * UI, instants)
    assert error == pytest.approx(-0.05 * UI, abs=10e-12)
    assert before + after == pytest.approx(UI, abs=10e-12)


def test_sampling_margin_garbled():
    sent = prbs7(300)
    start = 2.1e-9
    time, value = slicer_input(sent, start, 280)
    instants = start + (np.arange(20, 260) + 0.5) * UI
    with pytest.raises(WaveError):
        lane.sampling_margin(time, value, UI, sent[20:260], start + 20 * UI, instants[:4])
    with pytest.raises(WaveError):
        lane.sampling_margin(time, value, UI, sent[20:260], start + 20 * UI, np.full(40, np.nan))
    with pytest.raises(WaveError):
        lane.sampling_margin(time, value, UI, 1 - sent[20:260], start + 20 * UI, instants)
    with pytest.raises(WaveError):
        lane.sampling_margin(time, value, UI, sent[20:260] * 2, start + 20 * UI, instants)
    noise = np.random.default_rng(5).normal(0.0, 0.1, value.size)
    with pytest.raises(WaveError):
        lane.sampling_margin(time, noise, UI, sent[20:260], start + 20 * UI, instants)


@pytest.mark.parametrize("model, transistors, error", [(200.0, 250.0, 20.0), (250.0, 200.0, 25.0), (0.5, 1.0, 50.0)])
def test_model_error_known_answer_both_orders(model, transistors, error):
    assert lane.model_error_pct(model, transistors) == pytest.approx(error)


@pytest.mark.parametrize("model, transistors", [(200.0, 0.0), (200.0, -10.0), (float("nan"), 200.0), (-1.0, 200.0)])
def test_model_error_garbled(model, transistors):
    with pytest.raises(WaveError):
        lane.model_error_pct(model, transistors)


@pytest.mark.parametrize("crossing", [0.0, 300e-12, 1700e-12, 2400e-12])
def test_ring_start_places_the_rising_crossing(crossing):
    period = 2 * UI
    start = lane.ring_start(crossing, period, 0.76, 0.24)

    # pair k is the ph0 pair delayed by k eighths of a period
    time = np.arange(0, 2 * period, 1e-12)
    for k in range(4):
        differential = 2 * 0.24 * np.sin(2 * np.pi * (time - crossing - k * period / 8) / period)
        assert start[f"ph{k}"] - start[f"ph{k + 4}"] == pytest.approx(differential[0], abs=1e-9)
        assert start[f"ph{k}"] + start[f"ph{k + 4}"] == pytest.approx(2 * 0.76)
    rising = crossings(time, 2 * 0.24 * np.sin(2 * np.pi * (time - crossing) / period), 0.0, "rise")
    assert rising[0] == pytest.approx(crossing if crossing > 0 else period, abs=2e-12)


def test_ring_start_phases_lag_in_order():
    period = 2 * UI
    start = lane.ring_start(0.0, period, 0.76, 0.24)
    # at the ph0 crossing, ph0 - ph4 is zero and each later pair still lies below its own crossing
    assert start["ph0"] == pytest.approx(start["ph4"])
    assert start["ph2"] < 0.76 < start["ph6"]
    assert start["ph1"] < start["ph5"] and start["ph3"] < start["ph7"]
    later = lane.ring_start(period / 8, period, 0.76, 0.24)
    assert later["ph0"] < later["ph4"]
    assert later["ph7"] == pytest.approx(later["ph3"])


def test_ring_start_garbled():
    with pytest.raises(WaveError):
        lane.ring_start(0.0, 0.0, 0.76, 0.24)
    with pytest.raises(WaveError):
        lane.ring_start(0.0, 2 * UI, 0.76, -0.1)


NODE_FILE = """* Intermediate Transient Solution
* Circuit: hawserclock clock settling at tt
* Recorded at simulation time: 2e-07
.ic v(ph0) = 0.79768
.ic v(vcp) = 0.606265
.ic v(xpll.xring.a1) = 1.1
.ic v(xpll.xpd0.xm1#body) = 0.2
.ic v(xload0.a) = 0.93
.ic v(load0) = 1.2e-05
"""


def test_node_voltages_read():
    voltages = lane.node_voltages(NODE_FILE)
    assert voltages["ph0"] == pytest.approx(0.79768)
    assert voltages["load0"] == pytest.approx(1.2e-5)
    assert len(voltages) == 6


@pytest.mark.parametrize("text", ["", "* only a title\n", NODE_FILE + ".ic v(ph1) = nan\n",
                                  NODE_FILE + ".ic v(ph1) 0.5\n", NODE_FILE + ".ic v(ph1) = 0.5x\n",
                                  NODE_FILE + "ph2 0.4\n"])
def test_node_voltages_garbled(text):
    with pytest.raises(WaveError):
        lane.node_voltages(text)


def test_carried_state_maps_nets_and_instances():
    voltages = lane.node_voltages(NODE_FILE)
    state = lane.carried_state(voltages, {"ph0": ["ph0"], "load0": ["sc0", "o0"]},
                               {"xpll": ["xpll"], "xload0": ["xc0", "xo0"]})
    assert state == {"ph0": 0.79768, "sc0": 1.2e-5, "o0": 1.2e-5, "xpll.xring.a1": 1.1,
                     "xc0.a": 0.93, "xo0.a": 0.93}


def test_carried_state_missing():
    voltages = lane.node_voltages(NODE_FILE)
    with pytest.raises(WaveError):
        lane.carried_state(voltages, {"ph1": ["ph1"]}, {})
    with pytest.raises(WaveError):
        lane.carried_state(voltages, {}, {"xload1": ["xc4"]})
    # a prefix is not an instance
    with pytest.raises(WaveError):
        lane.carried_state(voltages, {}, {"xpl": ["xpll"]})


@pytest.mark.parametrize("start, final", [(100e-12, 400e-12), (400e-12, 100e-12), (2300e-12, 2450e-12)])
def test_start_error_known_answer_both_signs(start, final):
    period = 2 * UI
    reference = np.arange(100) * period
    delay = final + (start - final) * np.exp(-reference / 20e-9)
    assert lane.start_error(reference, reference + delay, period) == pytest.approx(start - final, abs=1e-13)


def test_start_error_counts_a_slipped_cycle():
    period = 2 * UI
    reference = np.arange(200) * period
    # the ring drifts a whole period and 200 ps late before it settles
    delay = 300e-12 + (period + 200e-12) * (1 - np.exp(-reference / 40e-9))
    assert lane.start_error(reference, reference + delay, period) == pytest.approx(-(period + 200e-12), rel=1e-3)


def test_integrator_start_sets_the_capacitor_about_its_common_mode():
    nodes = ["vcp", "vcn", "xpll.xfilter.zerop", "xpll.xfilter.zeron"]
    voltages = {"vcp": 0.75, "vcn": 0.66, "xpll.xfilter.zerop": 0.74, "xpll.xfilter.zeron": 0.67, "ph0": 0.9}
    state = lane.integrator_start(voltages, nodes, 0.0805)
    assert state["xpll.xfilter.zerop"] - state["xpll.xfilter.zeron"] == pytest.approx(0.0805)
    assert state["xpll.xfilter.zerop"] + state["xpll.xfilter.zeron"] == pytest.approx(1.41)
    assert state["vcp"] == 0.75 and state["ph0"] == 0.9
    assert voltages["xpll.xfilter.zerop"] == 0.74
    # a negative voltage puts zeron above zerop
    state = lane.integrator_start(voltages, nodes, -0.02)
    assert state["xpll.xfilter.zeron"] - state["xpll.xfilter.zerop"] == pytest.approx(0.02)


def test_integrator_start_leaves_out_the_filter_inner_nodes():
    nodes = ["vcp", "vcn", "xpll.xfilter.zerop", "xpll.xfilter.zeron"]
    voltages = {"vcp": 0.75, "vcn": 0.66, "xpll.xfilter.zerop": 0.74, "xpll.xfilter.zeron": 0.67,
                "xpll.xfilter.xcint.1": 0.74, "xpll.xfilter.holdb": 1.2, "xpll.xring.n1": 0.5}
    state = lane.integrator_start(voltages, nodes, 0.09, "xpll.xfilter.")
    assert "xpll.xfilter.xcint.1" not in state and "xpll.xfilter.holdb" not in state
    assert state["xpll.xring.n1"] == 0.5
    assert state["xpll.xfilter.zerop"] - state["xpll.xfilter.zeron"] == pytest.approx(0.09)


@pytest.mark.parametrize("voltages, volts", [
    ({"vcp": 0.75, "vcn": 0.66, "xpll.xfilter.zerop": 0.74}, 0.08),
    ({"vcp": 0.75, "vcn": 0.66, "xpll.xfilter.zerop": 0.74, "xpll.xfilter.zeron": 0.67}, float("nan")),
])
def test_garbled_integrator_start_fails(voltages, volts):
    with pytest.raises(WaveError):
        lane.integrator_start(voltages, ["vcp", "vcn", "xpll.xfilter.zerop", "xpll.xfilter.zeron"], volts)
