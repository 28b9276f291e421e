#!/usr/bin/env python3
# =============================================================================
# plot_datasheet.py  datasheet plots of the stage from sign-off runs
# =============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS     = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
STEP        = 0.5          # V
BAND        = 150e-6       # V, 0.03% of the step
SETTLE_NS   = 40
GAIN_MIN_DB = 84
LEVELS      = {"gain_05_db": 0.5, "gain_07_db": 0.7, "gain_09_db": 0.9, "gain_11_db": 1.1, "gain_13_db": 1.3}
LOOP_NAMES  = ["v(lg_x)", "v(lg_y)", "v(vout)", "i(vlg)"]
EXTRACTED   = "* elacas_core, extracted by the project"
CONFIG      = "signoff/elacas.toml"

# The plotted figures are taken again from the records and must agree with
# what the bench printed, so that a plot never shows some other run.
SETTLE_TOL  = 0.01         # ns
MARGIN_TOL  = 0.01         # deg
CROSS_TOL   = 1e-4         # relative


class PlotError(Exception):
    pass


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_name(bench, corner):
    return f"plots_{corner}" if bench == "trim" else f"plots_{bench}_{corner}"


def command(runs, bench, corner):
    return f"signoff sim {CONFIG} {bench} --corner {corner} --out {Path(runs) / run_name(bench, corner)}"


def run_dir(runs, bench, corner):
    """A bench's folder in its run, which must have simulated the extracted core."""
    directory = Path(runs) / run_name(bench, corner) / "spec" / bench / corner
    cells = directory / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{directory}: no cells.spice, run {command(runs, bench, corner)}")
    if EXTRACTED not in cells.read_text(errors="replace").splitlines():
        raise PlotError(f"{cells}: elacas_core is not the extracted core")
    return directory


def read_figures(path, names):
    """Figures printed as 'name = number' in a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}: {name} is '{text}', not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}: {name} is {value}")
        if name in found and found[name] != value:
            raise PlotError(f"{path}: {name} printed as {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return found


def agree(what, value, printed, tol):
    if abs(value - printed) > tol:
        raise PlotError(f"{what}: the record gives {value:.6g}, the bench printed {printed:.6g}")


# -----------------------------------------------------------------------------
# Step
# -----------------------------------------------------------------------------

def step_record(directory, code):
    """The judged step record: the corner's own, or the production run's at production conditions."""
    corner = directory / f"step_c{code}.txt"
    production = directory / f"prod_step_c{code}.txt"
    if corner.is_file():
        return corner
    if (directory / "header_production.spice").exists():
        raise PlotError(f"{directory}: no {corner.name}, and the corner is not the production condition")
    if not production.is_file():
        raise PlotError(f"{directory}: neither {corner.name} nor {production.name}")
    return production


def step_curve(directory):
    # The production code's own settling, since settle_ns is the worst of the
    # codes that the noisy procedure picks.
    code = read_figures(directory / "command.log", ["code"])["code"]
    if code != int(code):
        raise PlotError(f"{directory}: code {code:g} is not an integer")
    code = int(code)
    printed = read_figures(directory / "command.log", [f"settle_ns_c{code}"])[f"settle_ns_c{code}"]
    t, vectors = measure.read_wrdata(step_record(directory, code), ["v(phi2)", "v(nload)"], min_rows=100)
    load = vectors["v(nload)"]
    edge = measure.crossing_time(t, vectors["v(phi2)"], "rise")
    settle = measure.settle_time(t, load, edge, load[-1], BAND) * 1e9
    agree(f"{directory}: settling (ns)", settle, printed, SETTLE_TOL)
    return code, settle, (t - edge) * 1e9, load


# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------

def loop_gain(directory, phase="amplify"):
    """Loop gain T from the trim bench's two injection runs of one phase.

    i(vlg) flows from lg_x to lg_y inside the source, and the current run
    injects 1 A into lg_y.
    """
    f, voltage = measure.read_wrdata(directory / f"loop_{phase}_v.txt", LOOP_NAMES, complex_values=True, min_rows=100)
    f_current, current = measure.read_wrdata(directory / f"loop_{phase}_i.txt", LOOP_NAMES, complex_values=True,
                                             min_rows=100)
    if not np.array_equal(f, f_current):
        raise PlotError(f"{directory}: the injection runs have different frequencies")
    ix = -current["i(vlg)"]
    return f, measure.double_injection(voltage["v(lg_x)"], voltage["v(lg_y)"], ix, ix - 1.0)


def loop_curve(directory):
    figures = read_figures(directory / "command.log", ["pm_deg", "crossover_mhz"])
    f, loop = loop_gain(directory)
    crossover, margin = measure.phase_margin(f, loop)
    agree(f"{directory}: phase margin (deg)", margin, figures["pm_deg"], MARGIN_TOL)
    agree(f"{directory}: crossover (MHz)", crossover / 1e6, figures["crossover_mhz"],
          CROSS_TOL * figures["crossover_mhz"])
    return crossover, margin, f, loop


def worst_corners(margins, count=2):
    """Corners other than tt with the least phase margin, least first."""
    others = {corner: margin for corner, margin in margins.items() if corner != "tt"}
    if len(others) < count:
        raise PlotError(f"{len(others)} corners besides tt, fewer than {count}")
    return sorted(others, key=lambda corner: (others[corner], corner))[:count]


# -----------------------------------------------------------------------------
# DC gain
# -----------------------------------------------------------------------------

def gain_curve(directory):
    figures = read_figures(directory / "run.log", list(LEVELS) + ["dc_gain_db"])
    gains = [figures[name] for name in LEVELS]
    agree(f"{directory}: least gain (dB)", min(gains), figures["dc_gain_db"], 1e-3)
    return list(LEVELS.values()), gains


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="dimgrey", va="bottom")


def save(figure, output, runs):
    figure.savefig(output, dpi=80, metadata={"Description": f"Generated by scripts/plot_datasheet.py from {runs}"})


def plot_steps(plt, runs, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for corner in CORNERS:
        code, settle, after, load = step_curve(run_dir(runs, "trim", corner))
        shown = (after >= -5) & (after <= 120)
        label = f"{corner}, code {code}, {settle:.1f} ns"
        top.plot(after[shown], load[shown], linewidth=1, label=label)
        bottom.plot(after[shown], (load[shown] - load[-1]) / STEP * 100, linewidth=1)
        print(f"step {corner}: code {code}, settling {settle:.2f} ns")
    top.set_title("Headline 0.5 V step, extracted elacas_core", fontsize=9)
    top.set_ylabel("next-stage cap (V)", fontsize=8)
    top.legend(fontsize=6, loc="lower right")
    band = 100 * BAND / STEP
    bottom.axhline(band, color="grey", linestyle="--", linewidth=0.8)
    bottom.axhline(-band, color="grey", linestyle="--", linewidth=0.8)
    bottom.axvline(SETTLE_NS, color="red", linestyle=":", linewidth=0.8)
    bottom.set_ylim(-0.2, 0.2)
    bottom.set_ylabel("error (% of 0.5 V)", fontsize=8)
    bottom.set_xlabel("time after phi2 rises (ns)", fontsize=8)
    for axes in (top, bottom):
        axes.tick_params(labelsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, command(runs, "trim", "CORNER") + ", each corner")
    save(figure, output, runs)
    plt.close(figure)


def plot_loop(plt, runs, output):
    curves = {corner: loop_curve(run_dir(runs, "trim", corner)) for corner in CORNERS}
    for corner, (crossover, margin, _, _) in curves.items():
        print(f"loop {corner}: crossover {crossover / 1e6:.2f} MHz, phase margin {margin:.2f} deg")
    shown = ["tt"] + worst_corners({corner: curve[1] for corner, curve in curves.items()})

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for corner in shown:
        crossover, margin, f, loop = curves[corner]
        phase = np.degrees(np.unwrap(np.angle(loop)))
        line, = top.semilogx(f, 20 * np.log10(np.abs(loop)), linewidth=1,
                             label=f"{corner}, {crossover / 1e6:.1f} MHz, PM {margin:.1f} deg")
        bottom.semilogx(f, phase, linewidth=1, color=line.get_color())
        bottom.plot([crossover, crossover], [-180, margin - 180], color=line.get_color(), linewidth=2)
        top.axvline(crossover, color=line.get_color(), linestyle=":", linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.8)
    bottom.axhline(-180, color="grey", linewidth=0.8)
    top.set_title("Loop gain in phase 2, feedback factor 1/3, extracted elacas_core", fontsize=9)
    top.set_ylabel("|T| (dB)", fontsize=8)
    top.legend(fontsize=6, loc="lower left")
    bottom.set_ylabel("phase (deg)", fontsize=8)
    bottom.set_xlabel("frequency (Hz)", fontsize=8)
    for axes in (top, bottom):
        axes.tick_params(labelsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, command(runs, "trim", "CORNER") + f", corners {', '.join(shown)}")
    save(figure, output, runs)
    plt.close(figure)


def plot_gain(plt, runs, output):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        levels, gains = gain_curve(run_dir(runs, "gain", corner))
        axes.plot(levels, gains, marker="o", markersize=3, linewidth=1, label=f"{corner}, least {min(gains):.1f} dB")
        print(f"gain {corner}: " + ", ".join(f"{gain:.2f}" for gain in gains) + " dB")
    axes.axhline(GAIN_MIN_DB, color="red", linestyle="--", linewidth=0.8, label=f"specification, {GAIN_MIN_DB} dB")
    axes.set_title("Open-loop DC gain at code 0, nominal devices, extracted elacas_core", fontsize=9)
    axes.set_xlabel("output level (V)", fontsize=8)
    axes.set_ylabel("gain (dB)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, command(runs, "gain", "CORNER") + ", each corner")
    save(figure, output, runs)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the plots_* sign-off runs.")
    parser.add_argument("--runs", type=Path, default=Path("build/signoff"), help="folder that holds the runs")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()

    # matplotlib is imported here, so that the tests import the readers
    # without it, as CI does not install it.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        plot_steps(plt, args.runs, args.out / "step_corners.png")
        plot_loop(plt, args.runs, args.out / "loop_gain.png")
        plot_gain(plt, args.runs, args.out / "dc_gain.png")
    except (PlotError, MeasureError) as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
