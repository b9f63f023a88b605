"""Jitter transfer of the clock PLL at each corner, from the loop gain bench's printed figures, as a small PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hawserclock.loop import LoopError, corner_loops, read_figures  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", metavar="CORNER=LOG",
                        help="a corner's name and the printed output of its loop_gain run (command.log)")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    hertz = np.logspace(5, 9, 801)
    curves = []
    try:
        for item in arguments.logs:
            corner, _, path = item.partition("=")
            if not corner or not path:
                raise LoopError(f"{item!r} is not CORNER=LOG")
            loops = corner_loops(read_figures(Path(path).read_text()))
            # the gains whose loop peaks most
            transfers = [20 * np.log10(np.abs(loop.jitter_transfer(hertz))) for loop in loops.values()]
            worst = max(transfers, key=np.max)
            curves.append((corner, worst))
    except (LoopError, OSError) as failure:
        print(f"plot_jitter_transfer: {failure}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for corner, transfer in curves:
        axes.semilogx(hertz / 1e6, transfer, label=f"{corner}, peak {max(np.max(transfer), 0):.2f} dB")
    axes.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-3.0, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("jitter frequency (MHz)")
    axes.set_ylabel("jitter transfer (dB)")
    axes.set_ylim(-12, 3)
    axes.set_title("small-signal loop from measured gains, worst sector and tuning slope", fontsize=9)
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
