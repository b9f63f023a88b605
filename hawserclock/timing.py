"""Lock-phase settling and demux setup and hold."""

import numpy as np

from .wave import WaveError


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise WaveError(f"no {what}")
    if np.any(np.diff(edges) <= 0):
        raise WaveError(f"{what} are not increasing")
    return edges


def phase_trace(reference, clock, period):
    """Delay of each clock edge after the reference edge before it, unwrapped.

    Returns (edge times, delays) for clock edges that follow a reference edge.
    """
    reference = _edges(reference, "reference edges")
    clock = _edges(clock, "clock edges")
    if period <= 0:
        raise WaveError("period must be positive")
    index = np.searchsorted(reference, clock, side="right") - 1
    keep = index >= 0
    if keep.sum() < 2:
        raise WaveError("fewer than two clock edges after a reference edge")
    delay = clock[keep] - reference[index[keep]]
    wrapped = np.unwrap(delay * 2 * np.pi / period) * period / (2 * np.pi)
    return clock[keep], wrapped


def settle_time(time, phase, tolerance=5e-12, final=None, least=8):
    """First time after which every later phase sample stays within tolerance of final.

    ``final`` defaults to the mean of the last ``least`` samples. Raises when
    fewer than ``least`` samples lie in the settled tail.
    """
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if time.ndim != 1 or time.shape != phase.shape or time.size < least:
        raise WaveError(f"phase trace needs {least} samples or more")
    if np.any(np.diff(time) <= 0):
        raise WaveError("phase trace time is not increasing")
    if final is None:
        final = phase[-least:].mean()
    outside = np.nonzero(np.abs(phase - final) > tolerance)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if time.size - first < least:
        raise WaveError("lock phase has not settled within the trace")
    return float(time[first])


def setup_hold(changes, edges):
    """Worst setup and hold (s) of data changes against the clock edges that sample them.

    Setup is the edge time less the last change before it and hold is the
    next change less the edge time. Edges with no change on one side give no
    figure on that side. Raises when no edge has a change on either side.
    """
    changes = _edges(changes, "data changes")
    edges = _edges(edges, "clock edges")
    after = np.searchsorted(changes, edges, side="right")
    has_before = after > 0
    has_after = after < changes.size
    if not has_before.any() or not has_after.any():
        raise WaveError("no clock edge has data changes on both sides")
    setup = edges[has_before] - changes[after[has_before] - 1]
    hold = changes[after[has_after]] - edges[has_after]
    return float(setup.min()), float(hold.min())


def edge_mismatches(edges, sent, lag):
    """Edge samples that contradict the sent bits on both sides of their edge.

    Edge i lies between received bits i and i + 1, which are sent[lag + i] and
    sent[lag + i + 1]. Where the two agree the edge slicer must return that
    bit. At a transition it samples the crossing itself, so either value is
    accepted. Returns (mismatches, edges checked).
    """
    edges = np.asarray(edges)
    sent = np.asarray(sent)
    if edges.ndim != 1 or edges.size == 0 or np.any((edges != 0) & (edges != 1)):
        raise WaveError("edge samples must be a non-empty sequence of 0 and 1")
    if lag < 0 or lag + edges.size + 1 > sent.size:
        raise WaveError("edge samples run past the sent bits")
    before = sent[lag:lag + edges.size]
    after = sent[lag + 1:lag + edges.size + 1]
    steady = before == after
    if not steady.any():
        raise WaveError("no edge without a transition to check")
    return int(np.count_nonzero(edges[steady] != before[steady])), int(steady.sum())
