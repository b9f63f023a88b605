import numpy as np
import pytest

from hawserclock.prbs import PERIOD, PrbsError, errors_at, find_lag, merge4, prbs7, split4


def test_first_bits_from_seed_one():
    assert list(prbs7(7, seed=1)) == [0, 0, 0, 0, 0, 1, 1]


def test_period_and_balance():
    bits = prbs7(2 * PERIOD, seed=0x55)
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:])
    assert bits[:PERIOD].sum() == 64
    windows = {tuple(bits[i:i + 7]) for i in range(PERIOD)}
    assert len(windows) == PERIOD


def test_recurrence_taps():
    bits = prbs7(300, seed=0x3A)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_bad_seed_raises():
    for seed in (0, 128, -1):
        with pytest.raises(PrbsError):
            prbs7(10, seed=seed)


def test_split_order_and_merge():
    bits = prbs7(40, seed=9)
    streams = split4(bits)
    assert np.array_equal(streams[1], bits[1::4])
    assert np.array_equal(streams[3], bits[3::4])
    assert np.array_equal(merge4(streams), bits)
    with pytest.raises(PrbsError):
        split4(bits[:39])
    with pytest.raises(PrbsError):
        merge4(streams[:3])
    with pytest.raises(PrbsError):
        merge4([streams[0], streams[1], streams[2], streams[3][:-1]])


def test_lag_and_errors():
    sent = prbs7(400, seed=0x11)
    received = sent[37:237].copy()
    assert find_lag(received, sent) == (37, 0)
    received[[5, 90]] ^= 1
    assert find_lag(received, sent) == (37, 2)
    assert errors_at(received, sent, 37) == 2
    assert errors_at(1 - received, sent, 37) == 198


def test_comparison_rejects_garbage():
    sent = prbs7(200)
    with pytest.raises(PrbsError):
        find_lag(sent[:10], sent)
    with pytest.raises(PrbsError):
        find_lag(np.array([0, 1, 2] * 10), sent)
    with pytest.raises(PrbsError):
        find_lag(sent, sent[:50])
    with pytest.raises(PrbsError):
        errors_at(sent[:20], sent, 190)
