import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hawserclock.deemphasis import CLASSES, NAMES, summary, sweep  # noqa: E402
from hawserclock.wave import read_wrdata  # noqa: E402

UI = 1.25e-9
PATTERN = [1, 0, 0, 1, 1, 1, 0, 0]
SETTLE = 8e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    traces = read_wrdata(Path(folder) / "driver_wave.txt", ["tx", "rx", "ck_rel", "code"])
    if round(traces.code[-1]) != 15:
        raise SystemExit(f"code sweep ends at {traces.code[-1]:.2f}, not 15")

    # transmit pads
    per_code, swing = sweep(traces.time, traces.tx, traces.ck_rel, traces.code, UI, PATTERN, SETTLE)
    figures = summary(per_code)
    print(f"swing_mvppd = {1000 * swing:.2f}")
    print(f"deemphasis_least_db = {figures['least']:.3f}")
    print(f"deemphasis_most_db = {figures['most']:.3f}")
    print(f"deemphasis_least_step_db = {figures['least_step']:.3f}")
    for code in (8, 15):
        for key in CLASSES:
            print(f"deemphasis_code{code}_{NAMES[key]}_db = {per_code[code][key]:.3f}")

    # receive pads, after the wire
    per_code, swing = sweep(traces.time, traces.rx, traces.ck_rel, traces.code, UI, PATTERN, SETTLE)
    print(f"swing_rx_mvppd = {1000 * swing:.2f}")
    print(f"deemphasis_rx_most_db = {summary(per_code)['most']:.3f}")


if __name__ == "__main__":
    main()
