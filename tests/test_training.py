import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TRAINING = ROOT / "training"
CASES = 20


def make(build, target):
    return subprocess.run(["make", "-s", "-C", str(TRAINING), f"BUILD={build}", target],
                          capture_output=True, text=True, timeout=300)


def test_training_cases(tmp_path):
    built = make(tmp_path, str(tmp_path / "training_test"))
    assert built.returncode == 0, built.stdout + built.stderr

    run = subprocess.run([str(tmp_path / "training_test")], capture_output=True, text=True, timeout=120)
    lines = run.stdout.splitlines()
    assert lines, run.stderr
    closing = re.fullmatch(r"(\d+) passed, (\d+) failed", lines[-1])
    assert closing, lines[-1]
    failures = [line for line in lines[:-1] if not line.startswith("pass ")]
    assert not failures, "\n".join(failures)
    assert int(closing.group(1)) == len(lines) - 1 >= CASES
    assert closing.group(2) == "0"
    assert run.returncode == 0


def test_no_state_and_no_library_calls(tmp_path):
    built = make(tmp_path, str(tmp_path / "hawserclock_train.o"))
    assert built.returncode == 0, built.stdout + built.stderr

    symbols = subprocess.run(["nm", str(tmp_path / "hawserclock_train.o")],
                             capture_output=True, text=True, check=True).stdout.splitlines()
    kinds = {line.split()[-1]: line.split()[-2] for line in symbols}
    assert {"hawserclock_train", "hawserclock_find_window", "hawserclock_default_limits"} <= set(kinds)
    assert not [name for name, kind in kinds.items() if kind in "BbDdCGgSs"]
    assert {name for name, kind in kinds.items() if kind == "U"} <= {"memset"}


def test_builds_as_cxx(tmp_path):
    built = subprocess.run(["g++", "-std=c++11", "-Wall", "-Wextra", "-Werror", "-O2", "-x", "c++",
                            "-c", str(TRAINING / "hawserclock_train.c"), "-o", str(tmp_path / "train.o")],
                           capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stderr
