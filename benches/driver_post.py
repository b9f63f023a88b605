import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hawserclock.deemphasis import CLASSES, NAMES, clock_swing, least_margin, summary, sweep  # noqa: E402
from hawserclock.wave import read_wrdata  # noqa: E402

UI = 1.25e-9
PATTERN = [1, 0, 0, 1, 1, 1, 0, 0]
SETTLE = 8e-9
CODES = 16
MARGINS = ["margin0", "margin1", "margin2", "margin3", "marginmain"]
CLOCKS = {"clock_swing_mvppd": "clock", "clock_swing_low_mvppd": "clock_low", "clock_swing_high_mvppd": "clock_high"}
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$", re.MULTILINE)
LOAD = re.compile(r"^([0-9.]+) [0-9.]+ [0-9.]+ \d+/\d+ \d+\s*$", re.MULTILINE)


def analysis_seconds(log):
    """ngspice's own analysis time from its log, the last cumulative figure that rusage printed."""
    found = ANALYSIS_TIME.findall(log)
    if not found:
        raise ValueError("no 'Total analysis time' line in the ngspice log")
    seconds = float(found[-1])
    if not seconds > 0:
        raise ValueError(f"analysis time {seconds} is not positive")
    return seconds


def logged_figure(log, name):
    """A figure that the deck echoed, which must appear exactly once and be positive."""
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines of {name} in the ngspice log")
    value = float(found[0])
    if not value > 0:
        raise ValueError(f"{name} {value} is not positive")
    return value


def load_at_start(log):
    """One-minute load average that the deck read from /proc/loadavg before its first analysis."""
    found = LOAD.search(log)
    if not found:
        raise ValueError("no load average line in the ngspice log")
    return float(found.group(1))


def print_cpu(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise SystemExit(f"{log} is missing, so the CPU time is unknown")
    text = log.read_text(errors="replace")
    seconds = analysis_seconds(text)
    simulated = logged_figure(text, "simulated_ns")
    print(f"cpu_s = {seconds:.1f}")
    print(f"cpu_per_simulated_ns_s = {seconds / simulated:.3f}")
    print(f"load_start = {load_at_start(text):.2f}")
    print(f"load_end = {os.getloadavg()[0]:.2f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    folder = Path(folder)

    # the skew deck has no waveform to read
    if sys.argv[1:] == ["cpu"]:
        print_cpu(folder)
        return
    if sys.argv[1:]:
        raise SystemExit(f"unknown arguments {sys.argv[1:]}")

    traces = read_wrdata(folder / "driver_wave.txt", ["tx", "rx", "ck_rel", "code"] + list(CLOCKS.values()) + MARGINS)
    if round(traces.code[-1]) != CODES - 1:
        raise SystemExit(f"code sweep ends at {traces.code[-1]:.2f}, not {CODES - 1}")

    # transmit pads
    result = sweep(traces.time, traces.tx, traces.ck_rel, traces.code, UI, PATTERN, SETTLE)
    figures = summary(result.per_code)
    print(f"swing_mvppd = {1000 * result.swing:.2f}")
    print(f"deemphasis_least_db = {figures['least']:.3f}")
    print(f"deemphasis_most_db = {figures['most']:.3f}")
    print(f"deemphasis_least_step_db = {figures['least_step']:.3f}")
    for code in (8, 15):
        for key in CLASSES:
            print(f"deemphasis_code{code}_{NAMES[key]}_db = {result.per_code[code][key]:.3f}")
    print(f"pad_kick_mv = {1000 * result.kick:.2f}")
    print(f"pad_kick_pct = {100 * result.kick / result.swing:.2f}")

    # receive pads, after the wire
    received = sweep(traces.time, traces.rx, traces.ck_rel, traces.code, UI, PATTERN, SETTLE)
    print(f"swing_rx_mvppd = {1000 * received.swing:.2f}")
    print(f"deemphasis_rx_most_db = {summary(received.per_code)['most']:.3f}")

    # driver tails through every edge
    margin = least_margin(traces.time, [traces[name] for name in MARGINS], SETTLE)
    print(f"tail_margin_least_mv = {1000 * margin:.1f}")

    # clock pads, vdd_clock equal to vdd_tx and 20 mv either side
    for name, trace in CLOCKS.items():
        print(f"{name} = {1000 * clock_swing(traces.time, traces[trace], UI, SETTLE):.2f}")

    print_cpu(folder)


if __name__ == "__main__":
    main()
