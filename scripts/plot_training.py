#!/usr/bin/env python3
"""Training trace of a model bench run: python3 scripts/plot_training.py RUN_FOLDER OUT.png"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ["time_us", "ring_mhz", "lock", "loop_voltage", "steer", "phase_error_ps"]


def fail(message):
    sys.exit(f"plot_training: {message}")


def read_trace(path):
    if not path.is_file():
        fail(f"missing {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        fail(f"{path}: header is not {' '.join(COLUMNS)}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        fail(f"{path}: not a number")
    if table.ndim != 2 or table.shape[1] != len(COLUMNS) or len(table) < 10:
        fail(f"{path}: garbled or short trace")
    return {name: table[:, column] for column, name in enumerate(COLUMNS)}


def read_scan(path):
    if not path.is_file():
        fail(f"missing {path}")
    settings, rows = [], []
    for line in path.read_text().splitlines():
        if line.startswith("scan deemph"):
            head, marks = line.split(":", 1)
            settings.append(int(head.split()[-1]))
            rows.append([1 if mark == "o" else 0 for mark in marks.split()])
    if not rows or len({len(row) for row in rows}) != 1:
        fail(f"{path}: no scan map")
    figures = {}
    for line in path.read_text().splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = value.strip()
    return settings, np.array(rows), figures


def main():
    if len(sys.argv) != 3:
        fail("usage: plot_training.py RUN_FOLDER OUT.png")
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    trace = read_trace(folder / "wrong_band_trace.txt")
    settings, scan, figures = read_scan(folder / "wrong_band.log")

    figure, axes = plt.subplots(4, 1, figsize=(7, 8), gridspec_kw={"height_ratios": [2, 1, 2, 2]})
    time = trace["time_us"]
    axes[0].plot(time, trace["ring_mhz"], lw=1)
    axes[0].axhline(400, color="grey", lw=0.5, ls="--")
    axes[0].set_ylabel("ring (MHz)")
    axes[0].set_title(f"training from a wrong band: band {figures.get('band', '?')}, steer {figures.get('steer', '?')}, "
                      f"de-emphasis {figures.get('deemph', '?')}, {figures.get('train_us', '?')} us", fontsize=9)
    axes[1].step(time, trace["lock"], where="post", lw=1)
    axes[1].set_ylabel("lock")
    axes[1].set_yticks([0, 1])
    axes[2].step(time, trace["steer"], where="post", lw=1)
    axes[2].set_ylabel("steer code")
    axes[2].set_xlabel("time after reset release (us)")
    axes[3].imshow(scan, aspect="auto", cmap="RdYlGn", vmin=0, vmax=1, interpolation="nearest")
    axes[3].set_yticks(range(len(settings)), [str(setting) for setting in settings])
    axes[3].set_ylabel("de-emphasis")
    axes[3].set_xticks(range(scan.shape[1]), [str(2 * point) for point in range(scan.shape[1])])
    axes[3].set_xlabel("steer code of the scan, green error-free")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
