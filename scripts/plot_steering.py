#!/usr/bin/env python3
"""Step error of a steering sweep: python3 scripts/plot_steering.py RUN_FOLDER [RUN_FOLDER ...] OUT.png

A sweep read in parts gives one folder a part, and every step must come from exactly one of them.
"""
import re
import sys
from pathlib import Path

import numpy as np

NOMINAL = 2500.0 / 64
CODES = 64
FIGURE = re.compile(r"^step_(\d+)_(\d+)_ps = (\S+)$")


class PlotError(ValueError):
    pass


def sweep_steps(text):
    """Forward step of every code to the next, from the figures a sweep run printed."""
    steps = {}
    for line in text.splitlines():
        if not line.startswith("step_"):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise PlotError(f"unreadable step line: {line[:80]}")
        first, second = int(match.group(1)), int(match.group(2))
        try:
            value = float(match.group(3))
        except ValueError:
            raise PlotError(f"step {first}-{second} is not a number: {match.group(3)}") from None
        if second != first + 1 or not 0 <= first < CODES - 1 or not np.isfinite(value):
            raise PlotError(f"step {first}-{second} is not a one-code step with a value")
        if first in steps:
            raise PlotError(f"step {first}-{second} is printed twice")
        steps[first] = value
    missing = [code for code in range(CODES - 1) if code not in steps]
    if missing:
        raise PlotError(f"{len(missing)} steps missing, the first from code {missing[0]}")
    return np.array([steps[code] for code in range(CODES - 1)])


def main(arguments):
    if len(arguments) < 2:
        raise PlotError("usage: plot_steering.py RUN_FOLDER [RUN_FOLDER ...] OUT.png")
    texts = []
    for folder in arguments[:-1]:
        log = Path(folder) / "command.log"
        if not log.is_file():
            raise PlotError(f"missing {log}")
        texts.append(log.read_text(errors="replace"))
    errors = sweep_steps("\n".join(texts)) - NOMINAL

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 3.2))
    axes.bar(np.arange(CODES - 1), errors, width=0.8, color="tab:blue")
    axes.axhline(0.0, color="black", linewidth=0.6)
    axes.set_xlabel("step from code")
    axes.set_ylabel("step less 39.06 ps (ps)")
    axes.set_xlim(-1, CODES - 1)
    axes.grid(axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments[-1], dpi=100)
    print(f"largest step error {errors[np.argmax(np.abs(errors))]:+.2f} ps")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as failure:
        sys.exit(f"plot_steering: {failure}")
