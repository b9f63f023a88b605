import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# targets whose benches hold the drawn ring
RING_TARGETS = ["lane", "lane-corners", "driver", "offset", "steering", "steering-mismatch", "steering-sweep", "model",
                "model-corners", "blocks", "block-corners", "budget", "signoff",
                "pll-supply", "loop-gain", "crossing", "crossing-lane"]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def fresh_tree(folder):
    """The tracked files of the working tree, as a fresh clone would hold them, with no build/."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    assert not (folder / "build").exists()
    return folder


def dry_run(folder, target):
    result = subprocess.run([tool("make"), "-n", target], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, MAKEFLAGS=""))
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout.splitlines()


def position(lines, words):
    found = [index for index, line in enumerate(lines) if all(word in line for word in words)]
    return found[0] if found else None


@pytest.mark.parametrize("target", RING_TARGETS)
def test_ring_targets_draw_the_ring_first(target, tmp_path):
    lines = dry_run(fresh_tree(tmp_path), target)
    drawn = position(lines, ["magic", "layout/pll_ring.tcl"])
    simulated = position(lines, ["signoff"])
    assert drawn is not None, f"make {target} on a fresh clone does not draw the ring:\n" + "\n".join(lines)
    assert simulated is not None, "\n".join(lines)
    assert drawn < simulated


def test_lane_on_a_fresh_clone_finds_the_drawn_ring(tmp_path):
    tree = fresh_tree(tmp_path)
    tool("magic")
    tool("klayout")
    built = subprocess.run([tool("make"), "layout"], cwd=tree, capture_output=True, text=True, timeout=600)
    assert built.returncode == 0, built.stdout[-3000:] + built.stderr[-3000:]
    assert (tree / "build" / "layout" / "pll_ring.gds").stat().st_size > 0

    lines = dry_run(tree, "lane")
    assert position(lines, ["magic"]) is None, "\n".join(lines)
    assert position(lines, ["signoff", "sim", "signoff/hawserclock.toml", "lane"]) is not None, "\n".join(lines)


def test_position_needs_every_word():
    lines = ["magic -dnull layout/other.tcl", "magic -dnull layout/pll_ring.tcl", "signoff sim x lane"]
    assert position(lines, ["magic", "layout/pll_ring.tcl"]) == 1
    assert position(lines, ["signoff", "lane"]) == 2
    assert position(lines, ["klayout"]) is None
