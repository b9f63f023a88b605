import numpy as np
import pytest

from hawserclock.sampling import edge_delay, mid_ui_instants, paired_skew, sample_bits, select_margins
from hawserclock.wave import WaveError

UI = 1.25e-9


def nrz(bits, delay=0.0, edge=50e-12, points=50):
    """Bits as a trace with linear edges, bit n starting at n * UI + delay."""
    time = np.arange(0, (len(bits) + 1) * UI, UI / points)
    level = np.full(time.size, float(bits[0]))
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            start = n * UI + delay
            ramp = np.clip((time - start) / edge, 0, 1)
            level = np.where(time >= start, bits[n - 1] + (bits[n] - bits[n - 1]) * ramp, level)
    return time, 1.2 * level


def test_sample_bits_known_pattern():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    time, value = nrz(bits, delay=100e-12)
    edges = np.arange(len(bits)) * UI
    got = sample_bits(time, value, mid_ui_instants(edges, 100e-12), 0.6)
    assert list(got) == bits[:-1]


def test_sample_bits_inverted_threshold_side():
    time, value = nrz([0, 1, 0, 1])
    got = sample_bits(time, 1.2 - value, [0.6e-9, 1.9e-9], 0.6)
    assert list(got) == [1, 0]


def test_sample_bits_rejects_bad_input():
    time, value = nrz([0, 1, 0])
    with pytest.raises(WaveError):
        sample_bits(time, value, [time[-1] + 1e-12], 0.6)
    with pytest.raises(WaveError):
        sample_bits(time, value[:-1], [1e-9], 0.6)
    with pytest.raises(WaveError):
        sample_bits(time, value, [], 0.6)
    with pytest.raises(WaveError):
        sample_bits(time, np.full(time.size, 0.6), [1e-9], 0.6)
    with pytest.raises(WaveError):
        sample_bits(time, value, [2e-9, 1e-9], 0.6)


def test_edge_delay_window():
    edges = np.array([0.0, 1.0, 2.0, 3.0])
    changes = np.array([0.1, 1.15, 2.6])
    assert np.allclose(edge_delay(changes, edges, 0.3), [0.1, 0.15])
    with pytest.raises(WaveError):
        edge_delay(changes, edges, 0.05)


def test_mid_ui_instants():
    assert np.allclose(mid_ui_instants([0.0, 1.0, 2.5], 0.1), [0.6, 1.85])
    with pytest.raises(WaveError):
        mid_ui_instants([1.0], 0.0)


def test_select_margins_outside_windows():
    # selected from 0 to 1, 2 to 3, 4 to 5
    select = np.array([0.0, 2.0, 4.0])
    deselect = np.array([1.0, 3.0, 5.0])
    setup, hold = select_margins([1.2, 3.7], select, deselect)
    assert np.allclose(setup, [0.8, 0.3])
    assert np.allclose(hold, [0.2, 0.7])


def test_select_margins_change_while_selected_is_negative():
    select = np.array([0.0, 2.0, 4.0])
    deselect = np.array([1.0, 3.0, 5.0])
    setup, hold = select_margins([2.1, 2.7], select, deselect)
    assert np.allclose(setup, [-0.1, -0.7])
    assert np.allclose(hold, [-0.9, -0.3])
    assert setup.min() < 0 and hold.min() < 0


def test_select_margins_swapped_edges_change_sign():
    select = np.array([0.0, 2.0, 4.0])
    deselect = np.array([1.0, 3.0, 5.0])
    right, _ = select_margins([1.5], select, deselect)
    wrong, _ = select_margins([1.5], deselect, select)
    assert right[0] == pytest.approx(0.5)
    assert wrong[0] == pytest.approx(-0.5)


def test_select_margins_rejects_bad_edges():
    with pytest.raises(WaveError):
        select_margins([0.5], [0.0, 1.0], [0.2, 0.4])
    with pytest.raises(WaveError):
        select_margins([9.0], [0.0, 2.0], [1.0, 3.0])
    with pytest.raises(WaveError):
        select_margins([], [0.0, 2.0], [1.0, 3.0])


def test_paired_skew_worst_in_either_order():
    edges = np.array([0.0, 1.0, 2.0, 3.0])
    main = np.array([0.10, 1.10, 3.10])
    post = np.array([0.13, 2.10, 3.05])
    assert paired_skew(main, post, edges, 0.5) == (pytest.approx(0.05), 2)
    assert paired_skew(post, main, edges, 0.5) == (pytest.approx(0.05), 2)
    late = np.array([0.10, 2.10, 3.18])
    assert paired_skew(main, late, edges, 0.5)[0] == pytest.approx(0.08)


def test_paired_skew_rejects_glitch_and_no_pairs():
    edges = np.array([0.0, 1.0])
    with pytest.raises(WaveError):
        paired_skew([0.1, 0.2], [0.1], edges, 0.5)
    with pytest.raises(WaveError):
        paired_skew([0.1], [1.1], edges, 0.5)
