# =============================================================================
# test_layout.py  finger order and netlist reading of the core layout
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import elacas_core as core  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "cells" / "elacas_core.spice"


def centroids(segments):
    # finger centres in units of one finger, by device
    positions, index = {}, 0
    for segment in segments:
        for finger in segment:
            positions.setdefault(finger["device"], []).append(index)
            index += 1
    return {device: sum(p) / len(p) for device, p in positions.items()}, index


def drawn_groups(netlist):
    _, devices = core.read_netlist(netlist, "elacas_core")
    for kind, groups in core.assign_groups(devices):
        tie = core.SUPPLY[kind]
        for name, arrangement, members in groups:
            yield name, arrangement, members, core.add_dummies(core.group_segments(arrangement, members, tie), tie)


# -----------------------------------------------------------------------------
# Centroids
# -----------------------------------------------------------------------------

def test_every_pair_shares_its_centroid():
    pairs = [g for g in drawn_groups(NETLIST) if g[1] == "pair"]
    assert len(pairs) == 5
    for name, _, members, segments in pairs:
        centre, count = centroids(segments)
        first, second = (m["name"] for m in members)
        assert centre[first] == centre[second] == (count - 1) / 2, name


def test_pair_ends_are_dummies_on_the_supply():
    for name, _, _, segments in (g for g in drawn_groups(NETLIST) if g[1] == "pair"):
        for finger in (segments[0][0], segments[-1][-1]):
            assert finger["device"] == "dummy", name
            assert finger["gate"] == finger["left"] == finger["right"] == "vss", name


def test_trim_bits_share_the_base_centroid():
    (_, _, members, segments), = (g for g in drawn_groups(NETLIST) if g[0] == "ota3_tail")
    centre = {}
    index = 0
    for segment in segments:
        for finger in segment:
            if finger["device"] != "dummy":
                centre.setdefault(finger["gate"], []).append(index)
            index += 1
    means = {gate: sum(p) / len(p) for gate, p in centre.items()}
    assert set(means) == {"vbn", "g3b0", "g3b1", "g3b2"}
    assert len(set(means.values())) == 1
    assert len(centre["g3b2"]) == 2 * len(centre["g3b1"]) == 4 * len(centre["g3b0"])


def test_fingers_share_diffusion_with_their_neighbours():
    for name, _, _, segments in drawn_groups(NETLIST):
        for segment in segments:
            for left, right in zip(segment, segment[1:]):
                assert left["right"] == right["left"], name


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

def test_odd_pair_is_split_and_clamp_goes_to_an_extra_row():
    groups = list(drawn_groups(CASES / "layout_core_extra.spice"))
    (_, _, _, pair), = (g for g in groups if g[0] == "ota1_pair")
    fingers = [f for segment in pair for f in segment if f["device"] != "dummy"]
    assert len(fingers) == 12
    assert {f["w"] for f in fingers} == {1000}
    extra = [g for g in groups if g[0] == "extra"]
    assert [m["name"] for _, _, members, _ in extra for m in members] == ["XCL1"]


def test_tall_finger_is_split_under_the_latch_up_limit():
    (_, _, _, tail), = (g for g in drawn_groups(CASES / "layout_core_extra.spice") if g[0] == "ota1_tail")
    fingers = [f for segment in tail for f in segment if f["device"] != "dummy"]
    assert len(fingers) == 4
    assert {f["w"] for f in fingers} == {12000}


def test_size_expression_fails():
    with pytest.raises(core.LayoutError, match="XM1C"):
        core.read_netlist(CASES / "layout_core_garbled.spice", "elacas_core")


def test_missing_cell_fails():
    with pytest.raises(core.LayoutError, match="no subcircuit"):
        core.read_netlist(CASES / "layout_core_extra.spice", "elacas_amp")
