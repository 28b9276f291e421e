# =============================================================================
# test_merge_fingers.py  merging of extracted fingers
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402
from merge_fingers import MergeError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_merge_in_both_orientations():
    text, counts = merge_fingers.merge((CASES / "merge_core.spice").read_text())
    assert counts == (5, 3, 1)
    first = devices(text)[0]
    assert first[1:5] == ["a", "g", "b", "vss"]
    params = dict(token.split("=") for token in first[6:])
    assert float(params["w"]) == pytest.approx(8)
    assert params["nf"] == "2"
    # X1 runs from b to a, so its source and drain figures swap before adding
    assert float(params["ad"]) == pytest.approx(2 + 0.5)
    assert float(params["as"]) == pytest.approx(1 + 3)
    assert float(params["pd"]) == pytest.approx(10 + 4)
    assert float(params["ps"]) == pytest.approx(5 + 12)


def test_other_length_and_model_stay_apart():
    text, _ = merge_fingers.merge((CASES / "merge_core.spice").read_text())
    rows = devices(text)
    assert [row[5] for row in rows] == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]
    assert "l=1" in rows[1] and "nf=1" in rows[1]


def test_dummy_dropped_and_capacitors_kept():
    text, _ = merge_fingers.merge((CASES / "merge_core.spice").read_text())
    assert "1k" not in text and "ad=100" not in text
    assert "Cw0 a vss 1.5e-15" in text and "Cw1 a b 2e-16" in text
    assert text.splitlines()[1] == ".subckt core a b g vdd vss"
    assert text.rstrip().endswith(".ends core")


@pytest.mark.parametrize("case", ["merge_core_garbled.spice", "merge_core_missing.spice"])
def test_bad_device_fails(case):
    with pytest.raises(MergeError):
        merge_fingers.merge((CASES / case).read_text())


def test_no_subcircuit_fails():
    with pytest.raises(MergeError):
        merge_fingers.merge("* nothing\nX0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n")


def test_command_fails_on_missing_file(tmp_path):
    sys.argv = ["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]
    assert merge_fingers.main() == 1
    assert not (tmp_path / "out.spice").exists()
