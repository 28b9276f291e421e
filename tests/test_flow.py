# =============================================================================
# test_flow.py  readers and figures of the logic's flow bench
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# -----------------------------------------------------------------------------
# Route metrics
# -----------------------------------------------------------------------------

def test_violations_add_routing_and_antenna_nets():
    # 3 routing errors and 2 antenna nets; the 4 antenna pins and the first
    # iteration's 11 errors are not counted
    assert flow.read_violations(CASES / "flow_route.json") == 5


@pytest.mark.parametrize("name", ["flow_route_missing.json", "flow_route_garbled.json",
                                  "flow_route_truncated.json", "flow_route_absent.json"])
def test_violations_fail(name):
    with pytest.raises(FlowError):
        flow.read_violations(CASES / name)


# -----------------------------------------------------------------------------
# Slack log
# -----------------------------------------------------------------------------

def test_slacks_read():
    slacks = flow.read_slacks(CASES / "flow_slack.log")
    assert slacks == {("setup", "slow"): 0.2596, ("hold", "slow"): 0.5857,
                      ("setup", "fast"): 1.8693, ("hold", "fast"): 0.1985}


def test_worst_setup_at_slow_and_hold_at_fast():
    values = flow.figures(0, flow.read_slacks(CASES / "flow_slack.log"))
    assert values["setup_slack_ns"] == 0.2596
    assert values["hold_slack_ns"] == 0.1985


def test_worst_setup_at_fast_and_hold_at_slow():
    values = flow.figures(0, flow.read_slacks(CASES / "flow_slack_swapped.log"))
    assert values["setup_slack_ns"] == -0.3120
    assert values["hold_slack_ns"] == 0.0500
    assert values["setup_slack_slow_ns"] == 1.2500
    assert values["hold_slack_fast_ns"] == 0.4200


@pytest.mark.parametrize("name", ["flow_slack_garbled.log", "flow_slack_missing.log", "flow_slack_nopath.log",
                                  "flow_slack_open.log", "flow_slack_no_supply.log", "flow_slack_twice.log",
                                  "flow_slack_absent.log"])
def test_slacks_fail(name):
    with pytest.raises(FlowError):
        flow.read_slacks(CASES / name)


# -----------------------------------------------------------------------------
# Final SDC
# -----------------------------------------------------------------------------

def test_final_sdc_keeps_clock_and_derate():
    flow.check_final_sdc(CASES / "flow_synth.sdc", CASES / "flow_final.sdc")


@pytest.mark.parametrize("synth, final", [("flow_synth.sdc", "flow_final_waveform.sdc"),
                                          ("flow_synth.sdc", "flow_final_no_derate.sdc"),
                                          ("flow_synth_no_clock.sdc", "flow_synth_no_clock.sdc"),
                                          ("flow_synth.sdc", "flow_final_absent.sdc")])
def test_final_sdc_fails(synth, final):
    with pytest.raises(FlowError):
        flow.check_final_sdc(CASES / synth, CASES / final)


# -----------------------------------------------------------------------------
# Output and command
# -----------------------------------------------------------------------------

def test_printed_figures():
    lines = flow.format_figures(flow.figures(5, flow.read_slacks(CASES / "flow_slack_swapped.log")))
    assert lines == ["violations = 5",
                     "setup_slack_ns = -0.3120",
                     "hold_slack_ns = 0.0500",
                     "setup_slack_slow_ns = 1.2500",
                     "setup_slack_fast_ns = -0.3120",
                     "hold_slack_slow_ns = 0.0500",
                     "hold_slack_fast_ns = 0.4200"]


def test_make_command_paths_are_absolute():
    command = flow.make_command("/flow", "finish")
    assert command[:3] == ["make", "-C", "/flow"]
    assert command[-1] == "finish"
    settings = dict(word.split("=", 1) for word in command[3:-1])
    assert Path(settings["DESIGN_CONFIG"]).is_absolute()
    assert settings["DESIGN_CONFIG"].endswith("flow/config.mk")
    assert Path(settings["WORK_HOME"]).is_absolute()
    assert settings["WORK_HOME"].endswith("build/flow")


def test_scratch_stays_in_the_work_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "WORK", tmp_path / "flow")
    monkeypatch.setenv("TMPDIR", "/elsewhere")
    environment = flow.flow_environment()
    scratch = Path(environment["TMPDIR"])
    assert scratch.is_absolute() and scratch.is_dir()
    assert scratch.parent == (tmp_path / "flow").resolve()
