# =============================================================================
# test_bounded.py  time limit on the build's tool runs
# =============================================================================

import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BOUNDED = ROOT / "scripts" / "bounded.sh"
HANGING = ROOT / "tests" / "cases" / "hanging_tool.sh"


def run(*args):
    start = time.monotonic()
    result = subprocess.run(["bash", str(BOUNDED), *map(str, args)], capture_output=True, text=True, timeout=60)
    return result, time.monotonic() - start


def test_hanging_tool_fails_with_its_name():
    result, took = run("standin", 1, HANGING)
    assert result.returncode == 124
    assert "standin: timed out after 1 s" in result.stderr
    assert "once more" not in result.stderr
    assert took < 15


def test_hanging_yosys_runs_twice():
    result, _ = run("yosys", 1, HANGING)
    assert result.returncode == 124
    assert result.stderr.count("yosys: timed out after 1 s") == 2
    assert "yosys: running once more after the time-out" in result.stderr


def test_tool_status_passes_through():
    assert run("standin", 5, "true")[0].returncode == 0
    failed, _ = run("standin", 5, "sh", "-c", "exit 3")
    assert failed.returncode == 3
    assert "timed out" not in failed.stderr


@pytest.mark.parametrize("args", [["standin", "1"], ["standin", "one", "true"], ["standin", "", "true"]])
def test_bad_arguments_fail(args):
    result = subprocess.run(["bash", str(BOUNDED), *args], capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
