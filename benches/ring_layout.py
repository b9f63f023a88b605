"""Phase spacing of the drawn ring with its lane loads, at the band nearest 400 MHz of the corner."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ring_measure  # noqa: E402
from hawserclock.spice import BenchError, Corner, figure, run  # noqa: E402

# bands nearest 400 MHz on the extracted ring
BANDS = {"tt": 8, "ss_hot": 4, "ss_cold": 5, "ff_cold": 13}
TARGET_MHZ = 400.0
NEAR_PCT = 5.0
PHASE_DECK = ROOT / "benches" / "ring_phase.spice"
LOADS = ["circuits/cml2cmos.spice", "circuits/pll_xorpd.spice", "benches/reference.spice",
         "benches/ring_loaded.spice", "benches/ring_wire.spice"]


def body(text):
    """The phase deck without its title, includes and band parameter, which this bench supplies."""
    lines = text.splitlines()[1:]
    kept = [line for line in lines if not re.match(r"\s*\.(include|param\s+bsel)\b", line, re.I)]
    if not any(line.strip().lower() == ".control" for line in kept):
        raise BenchError(f"{PHASE_DECK} has no .control block")
    return [line if line.strip().lower() != ".control" else ".control\nset num_threads=1" for line in kept]


def deck(corner, band):
    lines = [f"ring phase spacing, drawn ring, band {band} at {corner.name}"]
    lines += corner.includes(*LOADS)
    lines.append(f".param bsel={band}")
    lines += body(PHASE_DECK.read_text())
    return "\n".join(lines) + "\n"


def main():
    corner = Corner(["pll_ring"])
    if corner.name not in BANDS:
        raise BenchError(f"no band chosen for corner {corner.name}")
    chosen = os.environ.get("SIGNOFF_BSEL")
    band = int(float(chosen)) if chosen else BANDS[corner.name]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    _, spent = run(folder, "ring_phase", deck(corner, band))
    try:
        ring_measure.phase_report(str(folder), corner.vdd)
        table = ring_measure.read_table(str(folder / "phase.txt"))
        cycle = ring_measure.period(table["time"], table["v(ph0)"] - table["v(ph4)"])
    except ring_measure.MeasureError as error:
        raise BenchError(str(error)) from None
    offset = 100 * (1e-6 / cycle / TARGET_MHZ - 1)
    figure("band", band)
    figure("freq_offset_pct", offset)
    # a band given on the command line is a comparison run, so only the chosen bands must sit near 400 MHz
    if not chosen and abs(offset) > NEAR_PCT:
        raise BenchError(f"band {band} runs {offset:+.1f} % from {TARGET_MHZ:.0f} MHz at {corner.name}")
    figure("cpu_s", spent)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"ring_layout: {error}", file=sys.stderr)
        sys.exit(1)
