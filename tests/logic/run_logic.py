#!/usr/bin/env python3
# =============================================================================
# run_logic.py  Icarus benches of elacas_ctrl, RTL and gates
# =============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
HERE = os.path.dirname(os.path.abspath(__file__))
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

MODEL = os.path.join(ROOT, "model", "elacas_model.sv")

# bench and the sources that it needs beside the design
BENCHES = {
    "elacas_ctrl_tb":       [],
    "elacas_ctrl_reset_tb": [],
    "elacas_stage_tb":      [MODEL],
}


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Result of one bench
# -----------------------------------------------------------------------------
# A bench that stops early or prints no count is an error, never a pass.

def parse_result(text, returncode=0):
    if returncode != 0:
        raise BenchError(f"simulator exit code {returncode}")
    counts = {}
    for key in ("checks", "failures"):
        found = re.findall(rf"^{key} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{len(found)} lines of '{key} = N', expected one")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"unreadable {key} count {found[0]!r}")
        counts[key] = int(found[0])
    if counts["checks"] == 0:
        raise BenchError("no checks were made")
    if counts["failures"] > 0 and "FAIL" not in text:
        raise BenchError("failures counted but none reported")
    return counts["checks"], counts["failures"]


# -----------------------------------------------------------------------------
# Compile and run
# -----------------------------------------------------------------------------

def kit_verilog():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set; set it to the folder that holds sky130A")
    return os.path.join(root, KIT_VERILOG)


def run_bench(view, bench, design, work, extra=()):
    sources = [design, *extra, os.path.join(HERE, bench + ".sv")]
    defines = []
    if view == "gates":
        kit = kit_verilog()
        sources = [os.path.join(kit, "primitives.v"), os.path.join(kit, "sky130_fd_sc_hd.v")] + sources
        defines = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"missing file {path}")

    image = os.path.join(work, f"{view}_{bench}.vvp")
    compile_run = subprocess.run(
        ["iverilog", "-g2012", *defines, "-I", HERE, "-I", os.path.dirname(MODEL), "-s", bench, "-o", image, *sources],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError("compile error\n" + compile_run.stderr.strip())

    sim_run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=work)
    text = sim_run.stdout + sim_run.stderr
    with open(os.path.join(work, f"{view}_{bench}.log"), "w") as handle:
        handle.write(text)
    return text, parse_result(text, sim_run.returncode)


def main():
    parser = argparse.ArgumentParser(description="Run the Icarus benches of elacas_ctrl.")
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl/elacas_ctrl.sv"))
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build/logic/elacas_ctrl.v"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR")
                        or os.path.join(ROOT, "build/logic/tests"))
    parser.add_argument("--strict", action="store_true",
                        help="exit 1 when a check fails, for make")
    args = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"run_logic: {tool} is not on PATH")
    try:
        kit_verilog()
    except BenchError as error:
        sys.exit(f"run_logic: {error}")
    os.makedirs(args.work, exist_ok=True)

    total = 0
    for view, design in (("rtl", args.rtl), ("gates", args.netlist)):
        for bench, extra in BENCHES.items():
            try:
                text, (checks, failures) = run_bench(view, bench, design, args.work, extra)
            except BenchError as error:
                sys.exit(f"run_logic: {view} {bench}: {error}")
            for line in text.splitlines():
                if line.startswith("FAIL"):
                    print(f"{view} {bench}: {line}")
            print(f"{view:<6}{bench:<24}{checks:>6} checks {failures:>6} failed")
            total += failures

    print(f"failures = {total}")
    if args.strict and total:
        sys.exit(1)


if __name__ == "__main__":
    main()
