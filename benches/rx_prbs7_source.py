"""Writes benches/rx_prbs7_source.spice, the differential PRBS7 pin source of the receive path bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hawserclock.prbs import prbs7  # noqa: E402

BITS = 144
SEED = 0x7F
START = 2e-9
UNIT = 1.25e-9
RAMP = 125e-12


def points(bits, high, low):
    """PWL pairs for one side, ramps centred on the bit boundaries."""
    level = [high if bit else low for bit in bits]
    pairs = [(0.0, level[0])]
    for index, value in enumerate(level):
        edge = START + index * UNIT
        before = level[index - 1] if index else level[0]
        pairs.append((edge - RAMP / 2, before))
        pairs.append((edge + RAMP / 2, value))
    return pairs


def deck(bits):
    lines = [
        "* rx_prbs7_source",
        f"* PRBS7 seed {SEED:#x}, {len(bits)} bits of {UNIT * 1e12:.0f} ps from {START * 1e9:.0f} ns. "
        "Regenerate with python3 benches/rx_prbs7_source.py.",
        ".subckt rx_prbs7_source p n vss swing=0.1 common=0.2",
    ]
    for name, node, high, low in (("vp", "p", "{common+swing/2}", "{common-swing/2}"),
                                  ("vn", "n", "{common-swing/2}", "{common+swing/2}")):
        lines.append(f"{name} {node} vss pwl(")
        for time, value in points(bits, high, low):
            lines.append(f"+ {time * 1e12:.1f}p {value}")
        lines.append("+ )")
    lines.append(".ends rx_prbs7_source")
    return "\n".join(lines) + "\n"


def main():
    target = Path(__file__).resolve().parent / "rx_prbs7_source.spice"
    target.write_text(deck(prbs7(BITS, SEED)))


if __name__ == "__main__":
    main()
