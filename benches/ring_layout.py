"""Phase spacing of the drawn ring locked to the forwarded clock with its lane loads, at the band nearest 400 MHz."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ring_phase  # noqa: E402
from hawserclock.lane_netlist import NetlistError  # noqa: E402
from hawserclock.spice import BenchError  # noqa: E402
from hawserclock.wave import WaveError  # noqa: E402

# the ring's own configuration holds pll_ring alone, so the rest of the clock path comes from its schematics
BLOCKS = ["circuits/term50.spice", "circuits/pad_esd.spice", "circuits/bias.spice", "circuits/cml2cmos.spice",
          "circuits/clk_receiver.spice", "circuits/pll_xorpd.spice", "circuits/pll_chargepump.spice",
          "circuits/pll_loopfilter.spice"]


if __name__ == "__main__":
    try:
        ring_phase.main(["pll_ring"], BLOCKS + ring_phase.INCLUDES)
    except (BenchError, NetlistError, WaveError, KeyError, ValueError) as failure:
        print(f"ring_layout: {failure}", file=sys.stderr)
        sys.exit(1)
