"""Folded eye at the receiver pins from a lane run folder."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hawserclock.wave import read_wrdata  # noqa: E402


def main(folder, output):
    folder = Path(folder)
    window = json.loads((folder / "eye_window.json").read_text())
    traces = read_wrdata(folder / "lane.txt")
    time = traces.time
    differential = (traces["v(xlane.rxp)"] - traces["v(xlane.rxn)"]) * 1e3
    ui = window["ui"]
    span = np.linspace(-0.5 * ui, 1.5 * ui, 200)

    figure, axes = plt.subplots(figsize=(4.0, 2.8), dpi=120)
    for k in range(window["count"]):
        start = window["origin"] + k * ui
        axes.plot((span + 0.5 * ui) / ui, np.interp(start + span, time, differential),
                  color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.set_xlim(0, 2)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("v(rxp) - v(rxn) (mV)")
    axes.set_title(f"receiver pins, {window['corner']}, {window['count']} bits", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: lane_eye_plot.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
