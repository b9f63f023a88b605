"""PRBS7 (x^7 + x^6 + 1) generation, four-way split and comparison."""

import numpy as np

PERIOD = 127


class PrbsError(ValueError):
    pass


def prbs7(count, seed=0x7F):
    """``count`` bits of PRBS7 from a nonzero 7-bit seed, first bit first."""
    if not 0 < seed < 128:
        raise PrbsError(f"seed {seed} is not a nonzero 7-bit value")
    if count < 0:
        raise PrbsError("negative count")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for i in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[i] = new
    return bits


def _as_bits(bits, what):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise PrbsError(f"{what} must be a non-empty 1-d sequence")
    if not np.all((array == 0) | (array == 1)):
        raise PrbsError(f"{what} holds values other than 0 and 1")
    return array.astype(np.int8)


def split4(bits):
    """Line-order bits into d0..d3, where d_k carries line bits k, k + 4, k + 8 and so on."""
    bits = _as_bits(bits, "bits")
    if bits.size % 4:
        raise PrbsError("bit count is not a multiple of 4")
    return [bits[k::4].copy() for k in range(4)]


def merge4(streams):
    """Inverse of split4."""
    if len(streams) != 4:
        raise PrbsError("four streams expected")
    streams = [_as_bits(stream, f"stream {k}") for k, stream in enumerate(streams)]
    length = len(streams[0])
    if any(len(stream) != length for stream in streams):
        raise PrbsError("streams differ in length")
    return np.stack(streams, axis=1).reshape(-1)


def errors_at(received, sent, lag):
    """Mismatches of received[i] against sent[i + lag]."""
    received = _as_bits(received, "received")
    sent = _as_bits(sent, "sent")
    if lag < 0 or lag + received.size > sent.size:
        raise PrbsError("lag leaves received bits without a sent bit")
    return int(np.count_nonzero(received != sent[lag:lag + received.size]))


def find_lag(received, sent, minimum=16):
    """Smallest lag with the fewest mismatches of received[i] against sent[i + lag].

    ``sent`` must extend at least ``len(received)`` bits past every candidate
    lag. At least ``minimum`` received bits are needed for the match to mean
    anything against a 127-bit pattern.
    """
    received = _as_bits(received, "received")
    sent = _as_bits(sent, "sent")
    if received.size < minimum:
        raise PrbsError(f"{received.size} received bits, need {minimum}")
    lags = sent.size - received.size + 1
    if lags < 1:
        raise PrbsError("sent sequence shorter than received")
    counts = [errors_at(received, sent, lag) for lag in range(lags)]
    best = int(np.argmin(counts))
    return best, counts[best]
