#!/usr/bin/env python3
# =============================================================================
# flow.py  OpenROAD flow of the control logic, violations and slack
# =============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path.cwd()
CONFIG   = ROOT / "flow" / "config.mk"
NETLIST  = ROOT / "build" / "logic" / "elacas_ctrl.v"
WORK     = ROOT / "build" / "flow"
FLOW_LOG = WORK / "flow.log"

STAGE    = Path("sky130hd") / "elacas_ctrl" / "base"
LOGS     = WORK / "logs" / STAGE
RESULTS  = WORK / "results" / STAGE

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# The slow corner is ss at 100 C, the kit's hottest Liberty view of these
# cells. The stage runs to 125 C, so no slack here covers 100 to 125 C.
CORNERS    = ("slow", "fast")
CHECKS     = ("setup", "hold")

# OpenSTA reports a slack of 1e30 where no path is constrained.
NO_PATH    = 1e6           # ns

# lines of the synthesis SDC that the final SDC must keep
KEPT_SDC   = ("create_clock", "set_timing_derate")

SLACK_LINE = re.compile(r"^elacas (setup|hold) (\S+) (\S+)\s*$")
OPEN_LINE  = re.compile(r"^elacas open supply pins (\S+)\s*$")


class FlowError(Exception):
    pass


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    return path.read_text()


def read_violations(path):
    """Routing plus antenna violations from the detailed route's metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a JSON object")
    total = 0
    for key in ROUTE_KEYS:
        if key not in metrics:
            raise FlowError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


def read_slacks(path):
    """Worst slack of each check and corner from the slack script's log.

    Returns a dict keyed by (check, corner), in ns. Every supply pin must be
    connected, since the route's violation count does not include open ones.
    """
    slacks = {}
    open_pins = None
    for line in read_text(path).splitlines():
        match = OPEN_LINE.match(line)
        if match:
            if open_pins is not None:
                raise FlowError(f"{path}: two counts of open supply pins")
            if not match.group(1).isdigit():
                raise FlowError(f"{path}: open supply pins {match.group(1)!r} is not a count")
            open_pins = int(match.group(1))
            continue
        match = SLACK_LINE.match(line)
        if not match:
            continue
        check, corner, text = match.groups()
        if corner not in CORNERS:
            raise FlowError(f"{path}: unknown corner {corner}")
        if (check, corner) in slacks:
            raise FlowError(f"{path}: two {check} slacks at {corner}")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}: {check} slack at {corner} {text!r} is not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"{path}: {check} slack at {corner} is {text}")
        if abs(value) >= NO_PATH:
            raise FlowError(f"{path}: no constrained {check} path at {corner}")
        slacks[check, corner] = value

    if open_pins is None:
        raise FlowError(f"{path}: no count of open supply pins")
    if open_pins:
        raise FlowError(f"{path}: {open_pins} supply pins are open")
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def check_final_sdc(synth_sdc, final_sdc):
    """The final SDC must keep the clocks and derates of the synthesis SDC."""
    def kept(path):
        return sorted(line.strip() for line in read_text(path).splitlines() if line.startswith(KEPT_SDC))

    synth = kept(synth_sdc)
    if not any(line.startswith("create_clock") for line in synth):
        raise FlowError(f"{synth_sdc}: no clock")
    final = kept(final_sdc)
    if final != synth:
        lost = [line for line in synth if line not in final]
        added = [line for line in final if line not in synth]
        raise FlowError(f"{final_sdc}: clocks or derates differ from {synth_sdc} "
                        f"(lost {lost}, added {added})")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(violations, slacks):
    """Printed figures in order, worst over the corners first."""
    values = {"violations": violations}
    for check in CHECKS:
        values[f"{check}_slack_ns"] = min(slacks[check, corner] for corner in CORNERS)
    for check in CHECKS:
        for corner in CORNERS:
            values[f"{check}_slack_{corner}_ns"] = slacks[check, corner]
    return values


def format_figures(values):
    lines = []
    for name, value in values.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return lines


# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

def make_command(flow_home, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG.resolve()}",
            f"WORK_HOME={WORK.resolve()}", *targets]


def flow_environment():
    """Environment of the flow, with the scratch of abc and yosys in the work folder."""
    scratch = WORK / "tmp"
    scratch.mkdir(parents=True, exist_ok=True)
    return dict(os.environ, TMPDIR=str(scratch.resolve()))


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"FLOW_HOME {flow_home!r} holds no flow Makefile")
    if not NETLIST.is_file():
        raise FlowError(f"{NETLIST}: no such file (make logic)")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    environment = flow_environment()
    with FLOW_LOG.open("w") as log:
        for target in ("finish", "run"):
            result = subprocess.run(make_command(flow_home, target), cwd=ROOT, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
            if result.returncode:
                raise FlowError(f"make {target} exited with {result.returncode}, see {FLOW_LOG}")


def main():
    try:
        run_flow()
        violations = read_violations(LOGS / "5_2_route.json")
        check_final_sdc(RESULTS / "1_synth.sdc", RESULTS / "6_final.sdc")
        slacks = read_slacks(LOGS / "run.log")
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1
    for line in format_figures(figures(violations, slacks)):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
