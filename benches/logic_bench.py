"""Logic bench: hawserclock_logic, the lane model and the C training code under Verilator."""

import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (-?\d+(?:\.\d+)?)$", re.MULTILINE)

# name, harness arguments, parameter changes
CASES = [
    ("wrong_band", [], {}),
    ("open_line", ["open=1"], {}),
    ("idle_wake", [], {}),
    ("drift", [], {}),
    ("noisy_drift", ["case=drift"], {"preamp_noise_mv": "5.0", "sampling_jitter_ps": "10.0"}),
    ("start_state_0", ["case=start_state"], {"rx_div2_start": "0"}),
    ("start_state_1", ["case=start_state"], {"rx_div2_start": "1"}),
    ("scan_fifo", [], {}),
    ("wrap_hunt", [], {}),
    ("track_early", [], {}),
    ("long_walk", ["case=start_state"], {"steer_lock_ps": "rotate 4"}),
    ("bands_slow", ["case=band_failure"], {"ring_band_mhz": "scale 0.4156"}),
    ("bands_fast", ["case=band_failure"], {"ring_band_mhz": "scale 1.978"}),
    ("lane_swap", ["case=alignment_failure", "swap"], {}),
    ("detector_quarter", ["case=start_state"], {"detector_unit_ua": "scale 0.25"}),
    ("detector_eighth", ["case=start_state"], {"detector_unit_ua": "scale 0.125"}),
    ("detector_sixteenth", ["case=lock_failure"], {"detector_unit_ua": "scale 0.0625"}),
    ("phase_slip", ["case=lock_failure", "slip=500"], {}),
    ("host_bus_20", ["case=start_state", "bus=20"], {}),
]

# cases whose lock time must exceed that of the nominal case
SLOWER_LOCK = {"detector_quarter": "wrong_band", "detector_eighth": "wrong_band"}

# plain figures worth keeping from each case's log
SHOWN = {
    "wrong_band": ["train_us", "lock_time_us", "bits"],
    "open_line": ["cause"],
    "idle_wake": ["wake_ns", "steer_before", "steer_at_wake", "steer_after"],
    "drift": ["drift_steps", "excursion_codes", "phase_error_pp_ps"],
    "noisy_drift": ["excursion_codes", "phase_error_pp_ps"],
    "scan_fifo": ["fifo_lowest", "fifo_highest"],
    "wrap_hunt": ["hunt_codes"],
    "detector_quarter": ["train_us", "lock_time_us"],
    "detector_eighth": ["train_us", "lock_time_us"],
    "detector_sixteenth": ["train_us", "cause"],
    "phase_slip": ["train_us", "cause"],
    "host_bus_20": ["train_us", "lock_time_us"],
}


def changed(values, change):
    """A parameter's values after a change: new values, "scale F" or "rotate N" (entry k takes entry k - N)."""
    how, _, amount = change.partition(" ")
    if how == "scale":
        return [f"{float(value) * float(amount):.6g}" for value in values]
    if how == "rotate":
        shift = int(amount) % len(values)
        return values[-shift:] + values[:-shift] if shift else values
    return change.split()


def parameters(folder, name, changes):
    lines = []
    pending = dict(changes)
    for line in NOMINAL.read_text().splitlines():
        key = line.split()[0] if line.strip() and not line.startswith("#") else None
        if key in pending:
            line = " ".join([key, *changed(line.split()[1:], pending.pop(key))])
        lines.append(line)
    if pending:
        raise SystemExit(f"{name}: no parameter {', '.join(pending)} in {NOMINAL.name}")
    path = folder / f"{name}.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def build(folder):
    model = [str(ROOT / line.strip()) for line in (ROOT / "model" / "files.f").read_text().splitlines() if line.strip()]
    # Loops of more than eight passes stay rolled and the C++ is built at -O1, because the unrolled model
    # came to 15 MB of C++ whose build at -O2 cost about 200 CPU s, against about 45 s this way.
    command = ["verilator", "--cc", "--exe", "--build", "--timing", "--no-sched-zero-delay", "-j", "2",
               "--timescale", "1ps/1fs", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--unroll-count", "8", "--unroll-stmts", "200",
               "--top-module", "logic_bench_top", "-Mdir", str(folder / "obj"), "-o", "logic_bench",
               "-CFLAGS", f"-O1 -I{ROOT / 'training'}",
               "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1",
               *model, *sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")),
               str(ROOT / "benches" / "logic_bench_top.sv"), str(ROOT / "benches" / "logic_harness.cpp"),
               str(ROOT / "training" / "hawserclock_train.c")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    binary = folder / "obj" / "logic_bench"
    if result.returncode != 0 or not binary.is_file():
        print(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit("logic bench: Verilator build failed")
    return binary


def run_case(binary, folder, name, arguments, changes):
    params = parameters(folder, name, changes)
    if not any(argument.startswith("case=") for argument in arguments):
        arguments = [f"case={name}", *arguments]
    result = subprocess.run([str(binary), *arguments, f"+params={params}"], cwd=folder,
                            capture_output=True, text=True, timeout=3600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    return (*verdict(result.returncode, log), log)


def verdict(code, log):
    """Whether a case ran to its end and passed, and its figures.

    The harness exits 0 or 1 after printing case_failures once; anything else
    is a simulation that did not finish.
    """
    found = FIGURE.findall(log)
    figures = {key: float(value) for key, value in found}
    counts = [value for key, value in found if key == "case_failures"]
    finished = code in (0, 1) and len(counts) == 1
    passed = finished and code == 0 and float(counts[0]) == 0
    return finished, passed, figures


def slower_lock(results):
    """Cases whose lock time is missing or no longer than their reference case's, with the reason."""
    misses = []
    for name, reference in SLOWER_LOCK.items():
        own = results.get(name, {}).get("lock_time_us")
        base = results.get(reference, {}).get("lock_time_us")
        if own is None or base is None:
            misses.append((name, f"no lock_time_us from {name if own is None else reference}"))
        elif own <= base:
            misses.append((name, f"lock_time_us {own:g} is not above {reference}'s {base:g}"))
    return misses


def reset_test(folder):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    binary = folder / "reset_test"
    built = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(binary), *sources,
                            str(ROOT / "tests" / "cases" / "rtl" / "reset_test.sv")],
                           cwd=folder, capture_output=True, text=True)
    if built.returncode != 0:
        print(built.stdout + built.stderr)
        return None
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "reset_test.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, flags=re.MULTILINE)
    if len(found) != 1:
        return None
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_"))
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    binary = build(folder)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"build_cpu_s = {(start.ru_utime + start.ru_stime) - (before.ru_utime + before.ru_stime):.1f}")

    failed = []
    crashed = []
    results = {}
    for name, arguments, changes in CASES:
        finished, passed, figures, log = run_case(binary, folder, name, arguments, changes)
        results[name] = figures
        if not finished:
            crashed.append(name)
            print(f"{name}: simulation did not finish, see {name}.log")
            print("\n".join("  " + line for line in log.strip().splitlines()[-5:]))
        elif not passed:
            failed.append(name)
            for line in log.splitlines():
                if line.startswith("check failed"):
                    print(f"{name}: {line}")
        for key in SHOWN.get(name, []):
            if key in figures:
                print(f"{name}_{key} = {figures[key]:g}")

    for name, reason in slower_lock(results):
        print(f"{name}: check failed: {reason}")
        if name not in failed and name not in crashed:
            failed.append(name)

    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)
    misses = failed + crashed
    print(f"failed cases: {', '.join(misses) if misses else 'none'}")
    print(f"failures = {len(misses)}")
    print(f"cases = {len(CASES)}")
    print(f"cpu_s = {cpu:.1f}")

    unknown = reset_test(folder)
    if unknown is None:
        print("reset test did not run to its figure")
        return 1
    print(f"unknown_outputs = {unknown}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
