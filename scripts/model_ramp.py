#!/usr/bin/env python3
# =============================================================================
# model_ramp.py  stage model's residue ramp at each corner's parameters
# =============================================================================

import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402

ROOT        = Path(__file__).resolve().parent.parent
CONFIG      = "signoff/elacas.toml"
CORNERS     = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RAMP_TB     = ROOT / "model" / "elacas_model_ramp_tb.sv"
WORK        = ROOT / "build" / "model"
RESULT      = WORK / "ramp.csv"
TRANSFER    = ROOT / "doc" / "model_ramp_transfer.png"
LINEARITY   = ROOT / "doc" / "model_ramp_linearity.png"

CONVERSIONS = 1000
PARALLEL    = 2            # signoff runs at a time
VCMX        = 0.80
REFERENCES  = {(1, 0): 1.05, (0, 0): 0.85, (1, 1): 0.85, (0, 1): 0.65}
# 10 bits over the 0.8 V input range
LSB         = 0.8 / 1024   # V at the input
COLUMNS     = ["conversion", "vin", "dac_p", "dac_n", "vout"]
FIGURES     = ["code", "model_settle_ns", "spice_settle_ns", "settle_error_pct"]
FIELDS      = ["corner", "code", "conversions", "lsb_uv", "deviation_lsb", "gain_error_pct",
               "model_settle_ns", "spice_settle_ns", "settle_error_pct", "status"]


class RampError(Exception):
    pass


# -----------------------------------------------------------------------------
# Linearity
# -----------------------------------------------------------------------------

def read_ramp(path, least=CONVERSIONS):
    """Conversions of a ramp record: input, decision bits and residue."""
    path = Path(path)
    if not path.is_file():
        raise RampError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise RampError(f"{path}: header is not {','.join(COLUMNS)}")
    if len(rows) - 1 < least:
        raise RampError(f"{path}: {len(rows) - 1} conversions, fewer than {least}")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise RampError(f"{path}: line {number} has {len(row)} columns, not {len(COLUMNS)}")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise RampError(f"{path}: not a number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise RampError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 1]) <= 0):
        raise RampError(f"{path}: the input does not rise")
    bits = data[:, 2:4]
    if np.any((bits != 0) & (bits != 1)):
        raise RampError(f"{path}: a decision bit is neither 0 nor 1")
    return data[:, 1], bits.astype(int), data[:, 4]


def linearity(vin, bits, vout, lsb=LSB):
    """Gain error in % and the largest deviation from a straight line in LSB.

    Each residue is taken back through its decision, vout + 2 vref, which is
    VCMX + 2 vin for an ideal stage over the whole range. A least-squares line
    through that gives the gain, and the deviation from it, referred to the
    input through the fitted gain, is counted in LSB at the input.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.size < 3 or vin.size != vout.size or len(bits) != vin.size:
        raise RampError("the ramp needs three or more conversions of equal length")
    reference = np.array([REFERENCES[(int(p), int(n))] for p, n in bits])
    joined = vout + 2.0 * reference
    slope, intercept = np.polyfit(vin, joined, 1)
    if not slope > 0:
        raise RampError(f"the fitted gain {slope:.4g} is not positive")
    deviation = (joined - (slope * vin + intercept)) / slope / lsb
    worst = int(np.argmax(np.abs(deviation)))
    return {"gain_error_pct": 100.0 * (slope / 2.0 - 1.0),
            "deviation_lsb": float(abs(deviation[worst])),
            "deviation_signed_lsb": float(deviation[worst]),
            "deviation": deviation, "slope": float(slope), "intercept": float(intercept)}


# -----------------------------------------------------------------------------
# Model bench figures and parameters
# -----------------------------------------------------------------------------

def run_folder(corner):
    return ROOT / "build" / "signoff" / f"model_{corner}" / "spec" / "model" / corner


def bench_figures(path):
    """The model bench's figures from its command log, each exactly once."""
    if not path.is_file():
        raise RampError(f"{path}: no such file")
    try:
        values = model.read_figures(path.read_text(errors="replace"), FIGURES, path)
    except model.ModelError as error:
        raise RampError(str(error)) from None
    if values["code"] != int(values["code"]) or not 0 <= values["code"] <= 7:
        raise RampError(f"{path}: code {values['code']} is not 0 to 7")
    return values


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def extract(corners, config):
    """The model bench at each corner through signoff, PARALLEL at a time."""
    WORK.mkdir(parents=True, exist_ok=True)

    def run(corner):
        command = ["signoff", "sim", config, "model", "--corner", corner,
                   "--out", f"build/signoff/model_{corner}"]
        with open(WORK / f"extract_{corner}.log", "w") as log:
            return subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode

    with ThreadPoolExecutor(PARALLEL) as pool:
        return dict(zip(corners, pool.map(run, corners)))


def ramp(corner, code):
    """The ramp on the model with the corner's parameters; its record's path."""
    params = run_folder(corner) / model.PARAMS
    if not params.is_file():
        raise RampError(f"{params}: no such file")
    work = WORK / f"ramp_{corner}"
    work.mkdir(parents=True, exist_ok=True)
    (work / model.PARAMS).write_text(params.read_text())
    record = work / "ramp.csv"
    record.unlink(missing_ok=True)
    try:
        model.run_testbench(work, RAMP_TB, {"TRIM": code, "CONVERSIONS": CONVERSIONS}, "ramp")
    except model.ModelError as error:
        raise RampError(str(error)) from None
    return record


def corner_result(corner, returncode):
    row = {field: "" for field in FIELDS}
    row.update(corner=corner, conversions=CONVERSIONS, lsb_uv=f"{LSB * 1e6:.2f}")
    # signoff sim also exits with 1 when the row is missed, so the bench's own
    # figures decide whether the extraction ran, and the exit code is noted
    try:
        figures = bench_figures(run_folder(corner) / "command.log")
        code = int(figures["code"])
        vin, bits, vout = read_ramp(ramp(corner, code))
        result = linearity(vin, bits, vout)
        row.update(code=code, deviation_lsb=f"{result['deviation_lsb']:.3f}",
                   gain_error_pct=f"{result['gain_error_pct']:.4f}",
                   model_settle_ns=f"{figures['model_settle_ns']:.2f}",
                   spice_settle_ns=f"{figures['spice_settle_ns']:.2f}",
                   settle_error_pct=f"{figures['settle_error_pct']:.1f}",
                   status="done" if returncode == 0 else f"done, signoff sim exited with {returncode}")
    except RampError as error:
        row["status"] = f"failed: {error}"
    return row


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def plot(corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    results = {}
    for corner in corners:
        record = WORK / f"ramp_{corner}" / "ramp.csv"
        if record.is_file():
            vin, bits, vout = read_ramp(record)
            results[corner] = (vin, vout, linearity(vin, bits, vout)["deviation"])
    if not results:
        raise RampError("no ramp record to plot; run make ramp first")
    run = f"make ramp, model bench extraction at {', '.join(results)}"

    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, (vin, vout, _) in results.items():
        axes.plot(vin, vout, label=corner)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("residue (V)")
    axes.set_title(f"Model residue transfer\n{run}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True)
    figure.tight_layout()
    figure.savefig(TRANSFER, dpi=80)

    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, (vin, _, deviation) in results.items():
        axes.plot(vin, deviation, label=corner)
    axes.set_xlabel("input (V)")
    axes.set_ylabel(f"deviation from a line (LSB of {LSB * 1e6:.0f} uV)")
    axes.set_title(f"Model residue linearity\n{run}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True)
    figure.tight_layout()
    figure.savefig(LINEARITY, dpi=80)


# -----------------------------------------------------------------------------
# Procedure
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Ramp the stage model at each corner's parameters.")
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--config", default=CONFIG, help="sign-off configuration that holds the model bench")
    parser.add_argument("--no-extract", action="store_true", help="use the model bench runs already in build/signoff")
    parser.add_argument("--plot", action="store_true", help="draw the two plots from the ramp records only")
    args = parser.parse_args()

    if args.plot:
        plot(args.corners)
        return 0

    outcome = {corner: 0 for corner in args.corners} if args.no_extract else extract(args.corners, args.config)
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        rows = list(pool.map(lambda corner: corner_result(corner, outcome[corner]), args.corners))
    WORK.mkdir(parents=True, exist_ok=True)
    with open(RESULT, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(", ".join(f"{field} {row[field]}" for field in FIELDS))
    return 0 if all(row["status"].startswith("done") for row in rows) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RampError as error:
        print(f"model_ramp: {error}", file=sys.stderr)
        sys.exit(1)
