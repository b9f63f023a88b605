import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "cases" / "rtl"
BENCHES = ["prbs7_test", "checker_test", "stages_test", "steer_test", "frequency_test",
           "filter_test", "register_test", "fifo_test", "aligner_test", "sequencer_test"]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run(command, cwd, limit=600):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=limit)
    return result.returncode, result.stdout + result.stderr


def figure(text, name):
    found = re.findall(rf"^{name} = (-?\d+)$", text, flags=re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return int(found[0])


def icarus(bench, folder):
    assert RTL, "no rtl/*.sv"
    binary = folder / bench
    code, text = run([tool("iverilog"), "-g2012", "-s", bench, "-o", str(binary),
                      *RTL, str(CASES / f"{bench}.sv")], folder)
    assert code == 0 and not text.strip(), f"{bench} does not build cleanly:\n{text}"
    return run([tool("vvp"), "-n", str(binary)], folder)


@pytest.mark.parametrize("bench", BENCHES)
def test_unit_bench(bench, tmp_path):
    code, text = icarus(bench, tmp_path)
    assert code == 0, text
    assert "FAIL" not in text, text
    assert figure(text, "failures") == 0, text
    assert figure(text, "checks") > 0, text


def test_reset_leaves_no_unknown_output(tmp_path):
    code, text = icarus("reset_test", tmp_path)
    assert code == 0, text
    assert figure(text, "unknown_outputs") == 0, text


def test_lint_clean(tmp_path):
    code, text = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "hawserclock_logic", *RTL],
                     tmp_path)
    assert code == 0 and "%Warning" not in text and "%Error" not in text, text


def test_synthesis(tmp_path):
    script = f"read_slang {' '.join(RTL)} --top hawserclock_logic; synth -top hawserclock_logic; check -assert"
    code, text = run([tool("yosys"), "-q", "-p", script], tmp_path)
    assert code == 0, text[-4000:]


def test_figure_reader_rejects_missing_and_repeated_lines():
    assert figure("checks = 3\nfailures = 0\n", "failures") == 0
    with pytest.raises(AssertionError):
        figure("checks = 3\n", "failures")
    with pytest.raises(AssertionError):
        figure("failures = 0\nfailures = 0\n", "failures")
    with pytest.raises(AssertionError):
        figure("failures = none\n", "failures")


def bench_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_parameter_changes():
    bench = bench_module()
    values = ["0", "1", "2", "3", "4"]
    assert bench.changed(values, "rotate 1") == ["4", "0", "1", "2", "3"]
    assert bench.changed(values, "rotate -1") == ["1", "2", "3", "4", "0"]
    assert bench.changed(values, "rotate 5") == values
    assert bench.changed(["2", "10"], "scale 0.5") == ["1", "5"]
    assert bench.changed(["7"], "1") == ["1"]


def test_parameter_file_rejects_unknown_name(tmp_path):
    bench = bench_module()
    path = bench.parameters(tmp_path, "case", {"rx_div2_start": "1"})
    assert "rx_div2_start 1" in path.read_text().splitlines()
    with pytest.raises(SystemExit):
        bench.parameters(tmp_path, "case", {"no_such_parameter": "1"})


def test_case_verdict():
    bench = bench_module()
    assert bench.verdict(0, "train_us = 103.9\ncase_failures = 0\n")[:2] == (True, True)
    assert bench.verdict(1, "check failed: x\ncase_failures = 1\n")[:2] == (True, False)
    assert bench.verdict(0, "train_us = 103.9\n")[:2] == (False, False)
    assert bench.verdict(0, "case_failures = 0\ncase_failures = 0\n")[:2] == (False, False)
    assert bench.verdict(-11, "case_failures = 0\n")[:2] == (False, False)
    assert bench.verdict(2, "simulation stopped at 5 ps\n")[:2] == (False, False)
    assert bench.verdict(0, "case_failures = zero\n")[:2] == (False, False)


def test_slower_lock_needs_a_longer_lock_time_in_each_case():
    bench = bench_module()
    nominal = {"wrong_band": {"lock_time_us": 14.0}}
    slower = {"detector_quarter": {"lock_time_us": 18.0}, "detector_eighth": {"lock_time_us": 25.0}}
    assert bench.slower_lock({**nominal, **slower}) == []
    same = {**nominal, **slower, "detector_eighth": {"lock_time_us": 14.0}}
    assert [name for name, _ in bench.slower_lock(same)] == ["detector_eighth"]
    faster = {**nominal, **slower, "detector_quarter": {"lock_time_us": 9.5}}
    assert [name for name, _ in bench.slower_lock(faster)] == ["detector_quarter"]
    missing = {**nominal, "detector_quarter": {}, "detector_eighth": {"lock_time_us": 25.0}}
    assert [name for name, _ in bench.slower_lock(missing)] == ["detector_quarter"]
    assert len(bench.slower_lock(slower)) == 2
