# =============================================================================
# test_layout.py  finger order, tracks and extraction of the core layout
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import elacas_core as core  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "cells" / "elacas_core.spice"
MERGED = ROOT / "build" / "merged" / "elacas_core.spice"

# Bound on the extracted capacitance from oo and fo to vout, per um of the
# width of the cascode between them. What remains once no track crosses is
# the cascode's own drain and source strips side by side: the drawing gives
# 0.092 fF/um for both GMO and GMF, where strips across every track gave
# 0.102 and 0.106.
COUPLING_PER_UM = 0.1e-15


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


# -----------------------------------------------------------------------------
# Tracks of vout, oo and fo
# -----------------------------------------------------------------------------

def distance(first, second):
    # between two boxes (x0, y0, x1, y1)
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def test_no_strip_of_oo_or_fo_crosses_a_track_of_vout(tmp_path):
    rows, _, _, _ = core.build(NETLIST, "elacas_core", tmp_path / "core.gds")
    crossings = [c for row in rows for c in row.crossings()]
    assert crossings
    for pair in (("vout", "oo"), ("vout", "fo")):
        assert not [c for c in crossings if {c[1], c[2]} == set(pair)], pair


def test_cascode_sources_rise_in_their_own_diffusion(tmp_path):
    rows, _, _, _ = core.build(NETLIST, "elacas_core", tmp_path / "core.gds")
    risen = {net: row for row in rows for net in row.up_tracks}
    assert set(risen) == {"oo", "fo"}
    for net, row in risen.items():
        joins = [x for x, name, _, _ in row.regions if row.sides[x] == "join"]
        assert len(joins) == 1
        for x, name, low, high in row.strips():
            if name == net and row.sides[x] == "up":
                assert high == row.up_tracks[net][1] and low > row.under_tap[1]


def test_vout_keeps_its_distance_from_oo_and_fo(tmp_path):
    rows, spines, _, _ = core.build(NETLIST, "elacas_core", tmp_path / "core.gds")
    boxes = {"vout": [], "oo": [], "fo": []}
    for row in rows:
        for net, x0, x1, low, high, _ in row.tracks():
            if net in boxes:
                boxes[net].append((x0, low, x1, high))
    for net, x0, low, x1, high in spines:
        if net in boxes:
            boxes[net].append((x0, low, x1, high))
    assert len(boxes["vout"]) > 3 and boxes["oo"] and boxes["fo"]
    nearest = min(distance(a, b) for a in boxes["vout"] for b in boxes["oo"] + boxes["fo"])
    assert nearest >= core.APART_GAP


def test_short_cascode_fails(tmp_path):
    rows, _, _, _ = core.build(CASES / "layout_core_cascode.spice", "elacas_core", tmp_path / "good.gds")
    assert [row.up_tracks for row in rows if row.up_tracks] == [{"oo": (core.GATE_TRACK, core.GATE_TRACK + core.TRACK)}]
    with pytest.raises(core.LayoutError, match="oo at x = .* too short"):
        core.build(CASES / "layout_core_short_cascode.spice", "elacas_core", tmp_path / "short.gds")


# -----------------------------------------------------------------------------
# Extracted coupling
# -----------------------------------------------------------------------------

def test_coupling_sums_both_node_orders():
    path = CASES / "layout_coupling.spice"
    assert core.coupling(path, "elacas_core", "oo", "vout") == pytest.approx(4.5e-15, rel=1e-9)
    assert core.coupling(path, "elacas_core", "vout", "oo") == pytest.approx(4.5e-15, rel=1e-9)
    assert core.coupling(path, "elacas_core", "fo", "vout") == pytest.approx(0.25e-15, rel=1e-9)
    assert core.coupling(path, "elacas_core", "vout", "vss") == pytest.approx(40e-15, rel=1e-9)
    assert core.coupling(path, "elacas_other", "oo", "vout") == pytest.approx(1e-12, rel=1e-9)


def test_coupling_of_nets_with_no_capacitor_is_zero():
    assert core.coupling(CASES / "layout_coupling.spice", "elacas_core", "x", "vout") == 0


def test_coupling_of_a_missing_net_fails():
    with pytest.raises(core.LayoutError, match="no net od"):
        core.coupling(CASES / "layout_coupling.spice", "elacas_core", "od", "vout")


def test_garbled_capacitance_fails():
    with pytest.raises(core.LayoutError, match="line 5"):
        core.coupling(CASES / "layout_coupling_garbled.spice", "elacas_core", "oo", "vout")


def test_truncated_extraction_fails():
    with pytest.raises(core.LayoutError, match="no complete subcircuit"):
        core.coupling(CASES / "layout_coupling_truncated.spice", "elacas_core", "oo", "vout")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(core.LayoutError, match="No such file"):
        core.coupling(tmp_path / "elacas_core.spice", "elacas_core", "oo", "vout")


def test_extracted_coupling_to_vout(capsys):
    # make builds the drawing and its merged extraction if they are stale
    run = subprocess.run(["make", "-s", "layout"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    _, devices = core.read_netlist(NETLIST, "elacas_core")
    figures = {}
    for source in ("oo", "fo"):
        width = sum(d["w"] for d in devices if {d["d"], d["s"]} == {source, "vout"})
        assert width > 0, source
        figures[source] = (core.coupling(MERGED, "elacas_core", source, "vout"), width)
    with capsys.disabled():
        print()
        for source, (farads, width) in figures.items():
            print(f"extracted {source} to vout: {farads * 1e15:.2f} fF, {farads / width * 1e15:.4f} fF/um "
                  f"of its {width:g} um cascode (at most {COUPLING_PER_UM * 1e15:g})")
    for source, (farads, width) in figures.items():
        assert farads <= COUPLING_PER_UM * width, source
