"""Reading ngspice wrdata files and locating threshold crossings."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


class Traces(dict):
    """Vectors of one wrdata file keyed by name, sharing the time axis ``time``."""

    def __init__(self, time, vectors):
        super().__init__(vectors)
        self.time = time

    def __getattr__(self, name):
        try:
            return self[name]
        except KeyError as missing:
            raise AttributeError(name) from missing


def _parse_float(token, path, line_number):
    try:
        return float(token)
    except ValueError as bad:
        raise WaveError(f"{path}:{line_number}: not a number: {token!r}") from bad


def read_wrdata(path, names=None):
    """Read a wrdata file written with or without wr_vecnames and wr_singlescale.

    With a header line the names come from it, and ``names`` (if given) must
    agree. Without one, ``names`` is required. Exact duplicate time points,
    which ngspice writes at some breakpoints, are collapsed to the last one.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()]
    numbered = [(i + 1, words) for i, words in enumerate(lines) if words]
    if not numbered:
        raise WaveError(f"{path}: empty")

    header = None
    first_words = numbered[0][1]
    try:
        float(first_words[0])
    except ValueError:
        header = [word.lower() for word in first_words]
        numbered = numbered[1:]
    if not numbered:
        raise WaveError(f"{path}: header but no data")

    width = len(numbered[0][1])
    rows = []
    for line_number, words in numbered:
        if len(words) != width:
            raise WaveError(f"{path}:{line_number}: {len(words)} columns, expected {width}")
        rows.append([_parse_float(word, path, line_number) for word in words])
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: non-finite value")

    # column layout
    if header is not None:
        if len(header) != width:
            raise WaveError(f"{path}: header has {len(header)} names for {width} columns")
        if header[0] != "time":
            raise WaveError(f"{path}: first column is {header[0]!r}, not time")
        if width > 2 and header[2] == "time":
            if width % 2 or any(header[i] != "time" for i in range(0, width, 2)):
                raise WaveError(f"{path}: mixed column layout")
            found = [header[i] for i in range(1, width, 2)]
            paired = True
        else:
            found = header[1:]
            paired = False
        if names is not None:
            wanted = [name.lower() for name in names]
            if wanted != found:
                raise WaveError(f"{path}: columns {found}, expected {wanted}")
            found = list(names)
    else:
        if names is None:
            raise WaveError(f"{path}: no header, so names must be given")
        found = list(names)
        if width == 2 * len(found):
            paired = True
        elif width == len(found) + 1:
            paired = False
        else:
            raise WaveError(f"{path}: {width} columns do not fit {len(found)} vectors")

    if paired:
        time = table[:, 0]
        for i in range(2, width, 2):
            if not np.array_equal(table[:, i], time):
                raise WaveError(f"{path}: time columns differ")
        values = [table[:, i] for i in range(1, width, 2)]
    else:
        time = table[:, 0]
        values = [table[:, i] for i in range(1, width)]

    steps = np.diff(time)
    if np.any(steps < 0):
        index = int(np.argmax(steps < 0)) + 1
        raise WaveError(f"{path}: time goes back at row {index}")
    keep = np.append(steps > 0, True)
    if len(time) < 2 or keep.sum() < 2:
        raise WaveError(f"{path}: fewer than two time points")
    return Traces(time[keep], {name: value[keep] for name, value in zip(found, values)})


def crossings(time, value, level, edge="both"):
    """Times where ``value`` crosses ``level``, linearly interpolated.

    ``edge`` is "rise", "fall" or "both". A sample exactly on the level counts
    once, on the side it leaves to.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.ndim != 1:
        raise WaveError("time and value must be equal 1-d arrays")
    if edge not in ("rise", "fall", "both"):
        raise WaveError(f"unknown edge {edge!r}")
    above = value >= 0
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]
    v0 = value[change]
    v1 = value[change + 1]
    t0 = time[change]
    t1 = time[change + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def sample(time, value, at):
    """Linear interpolation of a trace at the given times, which must lie inside it."""
    time = np.asarray(time, dtype=float)
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveError("sample time outside the trace")
    return np.interp(at, time, value)
