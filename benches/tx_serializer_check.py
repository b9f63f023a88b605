import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hawserclock.prbs import find_lag, prbs7  # noqa: E402
from hawserclock.sampling import edge_delay, mid_ui_instants, paired_skew, sample_bits, select_margins  # noqa: E402
from hawserclock.wave import WaveError, crossings, read_wrdata  # noqa: E402

UI = 1.25e-9
START = 20e-9
WORDS = 40
LEAST_BITS = 127
NAMES = ["v(vdd)", "v(ck)", "v(clk)", "v(main)", "v(post)", "v(even)", "v(odd)",
         "v(even_late)", "v(odd_late)", "v(qlo)", "v(qhi)"]


def changes(traces, name, level):
    found = crossings(traces.time, traces[name], level)
    return found[found > START]


def divider_fault(time, value, level):
    rises = crossings(time, value, level, "rise")
    rises = rises[rises > START]
    expected = int((time[-1] - START) / (4 * UI))
    if abs(rises.size - expected) > 1:
        return True
    return bool(np.any(np.abs(np.diff(rises) - 4 * UI) > 0.05 * UI))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    traces = read_wrdata(Path(folder) / "serializer.txt", NAMES)
    time = traces.time
    level = 0.5 * float(np.median(traces["v(vdd)"]))
    if level < 0.4:
        raise WaveError(f"supply of {2 * level:.3f} V")

    # clock edges
    rises = crossings(time, traces["v(ck)"], level, "rise")
    falls = crossings(time, traces["v(ck)"], level, "fall")
    rises = rises[rises > START - 2 * UI]
    falls = falls[falls > START - 2 * UI]
    edges = np.sort(np.concatenate([rises, falls]))

    # main against prbs7
    main_changes = changes(traces, "v(main)", level)
    post_changes = changes(traces, "v(post)", level)
    delay = float(np.median(edge_delay(main_changes, edges, 0.5 * UI)))
    instants = mid_ui_instants(edges[edges > START], delay)
    instants = instants[instants < time[-1] - 0.25 * UI]
    main_bits = sample_bits(time, traces["v(main)"], instants, level)
    post_bits = sample_bits(time, traces["v(post)"], instants, level)
    if main_bits.size < LEAST_BITS:
        raise WaveError(f"{main_bits.size} bits compared, need {LEAST_BITS}")
    lag, errors = find_lag(main_bits, prbs7(4 * WORDS))
    post_errors = int(np.count_nonzero(post_bits[1:] != main_bits[:-1]))

    # output alignment
    skew, pairs = paired_skew(main_changes, post_changes, edges, 0.5 * UI)

    # mux inputs against their select windows, both ui parities
    setups = []
    holds = []
    stable = []
    for name, select, deselect in (("v(even)", rises, falls), ("v(odd)", falls, rises),
                                   ("v(odd_late)", rises, falls), ("v(even_late)", falls, rises)):
        found = changes(traces, name, level)
        setup, hold = select_margins(found, select, deselect)
        setups.append(setup.min())
        holds.append(hold.min())
        stable.append(np.diff(found).min())

    faults = sum(divider_fault(time, traces[name], level) for name in ("v(clk)", "v(qlo)", "v(qhi)"))

    print(f"bits = {main_bits.size}")
    print(f"post_bits = {post_bits.size - 1}")
    print(f"errors = {errors}")
    print(f"post_errors = {post_errors}")
    print(f"prbs_lag = {lag}")
    print(f"mux_delay_ps = {delay * 1e12:.1f}")
    print(f"skew_ps = {skew * 1e12:.2f}")
    print(f"skew_edges = {pairs}")
    print(f"margin_ps = {min(setups) * 1e12:.1f}")
    print(f"hold_ps = {min(holds) * 1e12:.1f}")
    print(f"stable_ps = {min(stable) * 1e12:.1f}")
    print(f"divider_start_faults = {faults}")


if __name__ == "__main__":
    main()
