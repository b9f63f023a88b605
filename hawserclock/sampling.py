"""Sampling logic waveforms into bits, and mux input timing against its select edges."""

import numpy as np

from .wave import WaveError


def _times(values, what, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise WaveError(f"{what}: need {least} or more")
    if not np.all(np.isfinite(values)):
        raise WaveError(f"{what}: non-finite value")
    if np.any(np.diff(values) <= 0):
        raise WaveError(f"{what}: not increasing")
    return values


def sample_bits(time, value, instants, threshold):
    """Logic level (0 or 1) of a trace at each instant, against a threshold.

    Every instant must lie inside the trace, and no sample may sit within
    1 mV of the threshold, where the level is undecided.
    """
    time = _times(time, "time", least=2)
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape:
        raise WaveError("time and value differ in length")
    instants = _times(instants, "instants")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise WaveError("sample instant outside the trace")
    level = np.interp(instants, time, value) - threshold
    if np.any(np.abs(level) < 1e-3):
        raise WaveError("sample on the threshold")
    return (level > 0).astype(np.int8)


def edge_delay(changes, edges, window):
    """Delay of each change after the last edge before it, for changes within window of that edge."""
    changes = _times(changes, "changes")
    edges = _times(edges, "edges")
    index = np.searchsorted(edges, changes, side="right") - 1
    valid = index >= 0
    delay = changes[valid] - edges[index[valid]]
    delay = delay[delay <= window]
    if delay.size == 0:
        raise WaveError("no change within the window after an edge")
    return delay


def mid_ui_instants(edges, delay):
    """Middle of every unit interval between successive edges, moved by the output delay."""
    edges = _times(edges, "edges", least=2)
    return 0.5 * (edges[:-1] + edges[1:]) + delay


def select_margins(changes, select, deselect):
    """Setup and hold of each change of a mux input against its select windows.

    The input is sent from each select edge to the next deselect edge. A change
    outside those windows has setup = next select edge less the change and hold =
    change less the last deselect edge. A change inside a window is a violation
    and both figures are negative: setup = last select edge less the change and
    hold = change less the next deselect edge. Changes before the first edge or
    after the last one are not judged. Returns (setup, hold) arrays.
    """
    changes = _times(changes, "changes")
    select = _times(select, "select edges", least=2)
    deselect = _times(deselect, "deselect edges", least=2)
    edges = np.concatenate([select, deselect])
    kinds = np.concatenate([np.ones(select.size, bool), np.zeros(deselect.size, bool)])
    order = np.argsort(edges, kind="stable")
    edges = edges[order]
    kinds = kinds[order]
    if np.any(np.diff(edges) <= 0) or np.any(kinds[1:] == kinds[:-1]):
        raise WaveError("select and deselect edges do not alternate")

    inside = (changes > edges[0]) & (changes < edges[-1])
    changes = changes[inside]
    if changes.size == 0:
        raise WaveError("no input change between the edges")
    before = np.searchsorted(edges, changes, side="right") - 1
    last = edges[before]
    following = edges[before + 1]
    sending = kinds[before]
    setup = np.where(sending, last - changes, following - changes)
    hold = np.where(sending, changes - following, changes - last)
    return setup, hold


def paired_skew(first, second, edges, window):
    """Worst time difference between changes of two outputs after the same edge.

    Only edges after which both outputs change within window are counted.
    Returns (worst absolute skew, number of edges counted).
    """
    first = _times(first, "first changes")
    second = _times(second, "second changes")
    edges = _times(edges, "edges")
    worst = 0.0
    count = 0
    for edge in edges:
        one = first[(first >= edge) & (first < edge + window)]
        two = second[(second >= edge) & (second < edge + window)]
        if one.size > 1 or two.size > 1:
            raise WaveError(f"more than one change within the window after {edge:.4g} s")
        if one.size and two.size:
            worst = max(worst, abs(one[0] - two[0]))
            count += 1
    if count == 0:
        raise WaveError("no edge after which both outputs change")
    return worst, count
