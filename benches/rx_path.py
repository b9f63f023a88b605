"""Bit errors, demux timing and pin eye of the receive path bench, from its wrdata files."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hawserclock.prbs import PrbsError, errors_at, find_lag, prbs7  # noqa: E402
from hawserclock.timing import edge_mismatches, setup_hold  # noqa: E402
from hawserclock.wave import WaveError, crossings, read_wrdata, sample  # noqa: E402

SEED = 0x7F
SENT_BITS = 144
WORD = 5e-9
SETTLE = 12e-9
NAMES = ["v(dclk)", "v(s0)", "v(s4)", "v(s2)", "v(s6)", "v(q0)", "v(q1)", "v(q2)", "v(q3)",
         "v(e0)", "v(e1)", "v(e2)", "v(e3)", "v(padp)", "v(padn)",
         "v(xdd.rise)", "v(xdd.fall)", "v(xdd.word)", "v(xde.rise)", "v(xde.fall)", "v(xde.word)"]
DATA = ("v(q0)", "v(q1)", "v(q2)", "v(q3)")
EDGE = ("v(e0)", "v(e1)", "v(e2)", "v(e3)")

# every flop clock (rising edge) that samples a slicer output
DATA_SAMPLED_BY = {"v(s0)": ("v(xdd.rise)", "v(xdd.fall)"), "v(s4)": ("v(xdd.fall)", "v(xdd.word)")}
EDGE_SAMPLED_BY = {"v(s2)": ("v(xde.rise)", "v(xde.fall)"), "v(s6)": ("v(xde.fall)", "v(xde.word)")}
CPU = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


class PathError(RuntimeError):
    pass


def received_words(traces, vdd, outputs=DATA):
    """Line-order bits of four demux outputs, read halfway between demux clock rising edges."""
    half = vdd / 2
    rising = crossings(traces.time, traces["v(dclk)"], half, "rise")
    rising = rising[rising > SETTLE]
    if rising.size < 3:
        raise PathError("fewer than three demux clock edges")
    period = np.diff(rising)
    if np.any(np.abs(period - WORD) > 0.05 * WORD):
        raise PathError(f"demux clock period {period.min() * 1e9:.3f} to {period.max() * 1e9:.3f} ns")
    at = rising[:-1] + WORD / 2
    words = [sample(traces.time, traces[name], at) for name in outputs]
    levels = np.stack(words, axis=1)
    undecided = np.abs(levels - half) < 0.3 * vdd
    if undecided.any():
        raise PathError(f"{int(undecided.sum())} demux outputs between levels at the read time")
    return (levels > half).astype(np.int8).reshape(-1), rising


def compare(received):
    sent = prbs7(SENT_BITS, SEED)
    lag, _ = find_lag(received, sent)
    return errors_at(received, sent, lag), received.size, lag


def demux_timing(traces, vdd, sampled_by=DATA_SAMPLED_BY):
    """Worst setup and hold (s) of the slicer outputs at the clock pins of the flops that sample them."""
    half = vdd / 2
    setups, holds = [], []
    for data, clocks in sampled_by.items():
        edges = np.concatenate([crossings(traces.time, traces[clock], half, "rise") for clock in clocks])
        edges = np.sort(edges[edges > SETTLE])
        changes = crossings(traces.time, traces[data], half)
        changes = changes[changes > SETTLE - WORD]
        setup, hold = setup_hold(changes, edges)
        setups.append(setup)
        holds.append(hold)
    return min(setups), min(holds)


def pin_swing(traces):
    """Differential peak-to-peak at the pins after the start-up, in volts."""
    keep = traces.time > SETTLE
    difference = traces["v(padp)"][keep] - traces["v(padn)"][keep]
    return float(difference.max() - difference.min())


def cpu_seconds(log):
    """ngspice CPU time summed over the runs of a log, one figure printed before each reset and at the end."""
    path = Path(log)
    if not path.is_file():
        raise PathError(f"{path}: no such file")
    found = CPU.findall(path.read_text(errors="replace"))
    if not found:
        raise PathError(f"{path}: no analysis time")
    return sum(float(value) for value in found)


def measure(path, vdd):
    traces = read_wrdata(path, NAMES)
    bits, _ = received_words(traces, vdd)
    errors, count, lag = compare(bits)
    edges, _ = received_words(traces, vdd, EDGE)
    wrong, checked = edge_mismatches(edges, prbs7(SENT_BITS, SEED), lag)
    setup, hold = demux_timing(traces, vdd)
    edge_setup, edge_hold = demux_timing(traces, vdd, EDGE_SAMPLED_BY)
    return {"errors": errors, "bits": count, "lag": lag, "setup": setup, "hold": hold,
            "edge_errors": wrong, "edges": checked, "edge_setup": edge_setup, "edge_hold": edge_hold,
            "swing": pin_swing(traces)}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd_text:
        raise PathError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd_text)
    results = {label: measure(Path(folder) / f"rx_path_{label}.txt", vdd) for label in ("100mv", "20mv")}

    for label, result in results.items():
        print(f"errors_{label} = {result['errors']}")
        print(f"bits_{label} = {result['bits']}")
        print(f"pin_swing_{label} = {result['swing'] * 1e3:.1f}")
        print(f"demux_setup_{label}_ps = {result['setup'] * 1e12:.1f}")
        print(f"demux_hold_{label}_ps = {result['hold'] * 1e12:.1f}")
        print(f"edge_errors_{label} = {result['edge_errors']}")
        print(f"edges_checked_{label} = {result['edges']}")
        print(f"edge_setup_{label}_ps = {result['edge_setup'] * 1e12:.1f}")
        print(f"edge_hold_{label}_ps = {result['edge_hold'] * 1e12:.1f}")
    print(f"errors = {sum(result['errors'] for result in results.values())}")
    print(f"bits = {min(result['bits'] for result in results.values())}")
    print(f"demux_setup_ps = {min(result['setup'] for result in results.values()) * 1e12:.1f}")
    print(f"demux_hold_ps = {min(result['hold'] for result in results.values()) * 1e12:.1f}")
    wrong = sum(result["edge_errors"] for result in results.values())
    print(f"edge_errors = {wrong}")
    print(f"edge_setup_ps = {min(result['edge_setup'] for result in results.values()) * 1e12:.1f}")
    print(f"edge_hold_ps = {min(result['edge_hold'] for result in results.values()) * 1e12:.1f}")
    print(f"cpu_s = {cpu_seconds(Path(folder) / 'run.log'):.1f}")
    if wrong:
        raise PathError(f"{wrong} edge samples contradict the sent bits")


if __name__ == "__main__":
    try:
        main()
    except (PathError, PrbsError, WaveError, OSError, ValueError) as failure:
        print(f"rx_path: {failure}", file=sys.stderr)
        sys.exit(1)
