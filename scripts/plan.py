#!/usr/bin/env python3
# =============================================================================
# plan.py  frequency plan's settling over corners and scaled conductances
# =============================================================================

import argparse
import csv
import itertools
import json
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import ModelError  # noqa: E402
from trim import TrimError  # noqa: E402

# -----------------------------------------------------------------------------
# Files and conditions
# -----------------------------------------------------------------------------

ROOT        = Path(__file__).resolve().parent.parent
CONFIG      = ROOT / "signoff" / "elacas.toml"
LIMITS      = ROOT / "signoff" / "elacas.limits.toml"
PLAN_TB     = ROOT / "model" / "elacas_model_plan_tb.sv"
WORK        = ROOT / "build" / "plan"
TABLE       = WORK / "plan.txt"
RESULT      = WORK / "plan.csv"
DETAILS     = WORK / "plan_combinations.csv"

BENCH       = "plan"
CELLS       = ["elacas_core", "elacas_bias"]
MINUTES     = 40
PARALLEL    = 3            # corners, and Icarus runs, at once
CODES       = list(trim.CODES)
SCALES      = (0.5, 1.0, 2.0)
NOMINAL     = (1.0, 1.0, 1.0)
MODELS      = ("linear", "stage")
SEQUENCES   = {"over": "plan_over.txt", "under": "plan_under.txt"}

NS          = 1e-9
TOL         = trim.BAND / trim.STEP                       # 0.03% of the step
READ_AT     = trim.READ_AFTER
READ_END    = trim.END - trim.WARMUP - trim.PHI2_RISE     # 0.1 ns before phi2 falls
MAX_SAMPLES = 2_000_000

FIELDS = ["corner", "process", "model", "code", "settle_ns", "worst_settle_ns", "worst_gl", "worst_g1", "worst_g2",
          "worst_sequence", "peak_pct", "settle_over_ns", "settle_under_ns", "zeros_mhz", "poles_mhz",
          "within_limit", "status"]
COMBINATION_FIELDS = ["corner", "model", "code", "gl", "g1", "g2", "settle_ns", "peak_pct",
                      "settle_over_ns", "settle_under_ns"]


class PlanError(Exception):
    pass


FAILURES = (PlanError, ModelError, TrimError, MeasureError)


# -----------------------------------------------------------------------------
# Linear model
# -----------------------------------------------------------------------------

def linear_parameters(params, extra, wires, fitted):
    """The transfer function's quantities at the blocks bench's level.

    CL is the output node's own load plus Cf in series with Cs and Cx. With
    fitted, the own load is the stage model's CL (fitted at the crossover),
    otherwise the output node with x held less Cf, and the wire estimate.
    """
    cs, cf, cx = params["CS"], params["CF"], params["CX"]
    own = params["CL"] if fitted else extra["cl_held_pf"] * 1e-12 + wires["vout"]
    if own <= 0:
        raise PlanError(f"output load {own:.4g} F is not positive")
    linear = {name: params[name] for name in ("GM1", "G1", "C1", "GM2", "G2", "C2", "GM3", "GMF", "GMO")}
    linear["GL"] = params[f"GL{model.LOOP_LEVEL}"]
    linear["CL"] = own + cf * (cs + cx) / (cs + cf + cx)
    linear["BETA"] = cf / (cs + cf + cx)
    return linear


def scaled(linear, scales):
    gl, g1, g2 = scales
    return dict(linear, GL=linear["GL"] * gl, G1=linear["G1"] * g1, G2=linear["G2"] * g2)


def loop_polynomials(linear):
    """A(s) = N(s) / D(s) and the closed loop's denominator, highest power first."""
    p = linear
    for name in ("GM1", "G1", "C1", "GM2", "G2", "C2", "GM3", "GMF", "GMO", "GL", "CL", "BETA"):
        if not (math.isfinite(p[name]) and p[name] >= 0):
            raise PlanError(f"{name} is {p[name]}, negative or not finite")
    stage1 = np.array([p["C1"], p["G1"]])
    stage2 = np.array([p["C2"], p["G2"]])
    numerator = np.polyadd(np.polyadd(p["GMO"] * np.polymul(stage1, stage2), p["GMF"] * p["GM1"] * stage2),
                           [p["GM3"] * p["GM1"] * p["GM2"]])
    denominator = np.polymul(np.polymul(stage1, stage2), [p["CL"], p["GL"]])
    closed = np.polyadd(denominator, p["BETA"] * numerator)
    return numerator, denominator, closed


def in_rad_per_ns(coefficients):
    """Coefficients of p(1e9 u), so that u is in rad/ns, highest power first."""
    coefficients = np.trim_zeros(np.asarray(coefficients, dtype=float), "f")
    return coefficients * 1e9 ** np.arange(coefficients.size - 1, -1, -1)


def step_terms(numerator, denominator):
    """Poles and weights of a step through numerator / denominator.

    The step response divided by its final value is 1 + sum w exp(p t). The
    poles must be distinct, and the weights and the final value must add up
    to the response's zero start, which fails when two poles nearly coincide.
    """
    num = in_rad_per_ns(numerator)
    den = in_rad_per_ns(denominator)
    if num.size == 0 or den.size == 0 or num.size >= den.size:
        raise PlanError("the closed loop must be strictly proper")
    num, den = num / den[0], den / den[0]
    gain = num[-1] / den[-1]
    if not (math.isfinite(gain) and gain != 0):
        raise PlanError(f"the closed loop's DC gain is {gain}")

    poles = np.roots(den)
    if np.any(poles.real >= 0):
        raise PlanError("the closed loop is not stable, with poles at "
                        + format_roots(poles * 1e9) + " MHz")
    slope = np.polyval(np.polyder(den), poles)
    if np.any(slope == 0):
        raise PlanError("the closed loop has a repeated pole")
    weights = np.polyval(num, poles) / (poles * slope) / gain
    if abs(1.0 + weights.sum()) > 1e-6:
        raise PlanError("the closed loop's poles are too close for partial fractions")
    return poles * 1e9, weights


def response(poles, weights, t):
    return 1.0 + np.real(np.exp(np.outer(t, poles)) @ weights)


def step_figures(poles, weights):
    """Settling time to TOL, peak overshoot and the production reading.

    The record runs until every term is below a tenth of the band, with a
    sample every twentieth of the fastest time constant. The reading is the
    response 60 ns after the step less the one at the end of phase 2, in % of
    the step, as the trim procedure reads it.
    """
    decay = -poles.real
    horizon = READ_END * 1.05
    for pole_decay, weight in zip(decay, np.abs(weights)):
        if weight > 1e-15:
            horizon = max(horizon, math.log(10 * len(poles) * weight / TOL) / pole_decay)
    spacing = 1.0 / (20.0 * float(np.max(np.abs(poles))))
    count = int(math.ceil(horizon / spacing)) + 1
    if count > MAX_SAMPLES:
        raise PlanError(f"the step needs {count} samples to settle, more than {MAX_SAMPLES}")
    t = np.linspace(0.0, horizon, count)
    y = response(poles, weights, t)
    return {"settle": measure.settle_time(t, y, 0.0, 1.0, TOL),
            "peak": measure.peak_overshoot(t, y, 0.0, 1.0, 1.0),
            "reading": measure.residual_overshoot(t, y, READ_AT, READ_END, 1.0)}


def linear_step(linear):
    """The closed loop's step figures, zeros and poles."""
    numerator, _, closed = loop_polynomials(linear)
    poles, weights = step_terms(linear["BETA"] * numerator, closed)
    figures = step_figures(poles, weights)
    figures["zeros"] = np.roots(in_rad_per_ns(numerator)) * 1e9
    figures["poles"] = poles
    return figures


# -----------------------------------------------------------------------------
# Choices
# -----------------------------------------------------------------------------

def production_code(readings):
    """The trim procedure's code: smallest |reading|, the lower code on a tie."""
    return measure.choose_code(readings)


def worst_combination(settles):
    """Scale combination with the longest settling, the first in order on a tie."""
    if not settles:
        raise PlanError("no combinations to judge")
    for combination, value in settles.items():
        if not (math.isfinite(value) and value > 0):
            raise PlanError(f"combination {combination}: settling time {value}")
    worst = max(settles.values())
    return min(combination for combination, value in settles.items() if value == worst)


# -----------------------------------------------------------------------------
# Block figures
# -----------------------------------------------------------------------------

def read_log(path, names):
    if not path.is_file():
        raise PlanError(f"{path}: no such file")
    return model.read_figures(path.read_text(errors="replace"), names, path)


def point_parameters(folder, code, wires):
    """The stage model's parameters from one code's blocks and gain runs."""
    runs = folder / f"c{code}"
    blocks = read_log(runs / "blocks.log", model.BLOCK_FIGURES)
    gains = read_log(runs / "gain.log", model.GAIN_FIGURES)
    f, vectors = measure.read_wrdata(runs / "blocks_loop.txt", model.LOOP_VECTORS, complex_values=True, min_rows=50)
    return model.model_parameters(blocks, gains, wires, f, vectors["a_loop"], code)


def check_point(folder, temp, vdd):
    """The run's own record of the conditions that it simulated."""
    figures = read_log(folder / "point.txt", ["temp_c", "vdd_v"])
    if abs(figures["temp_c"] - temp) > 1e-9 or abs(figures["vdd_v"] - vdd) > 1e-9:
        raise PlanError(f"{folder}: ran at {figures['temp_c']:g} C and {figures['vdd_v']:g} V, "
                        f"not {temp:g} C and {vdd:g} V")


def parse_codes(tokens):
    """Codes for each process from 'process=code,code' tokens."""
    codes = {}
    for token in tokens:
        found = re.fullmatch(r"([a-z]+)=(\d(?:,\d)*)", token)
        if not found or found.group(1) in codes:
            raise PlanError(f"codes {token!r} are not 'process=code,code' for a new process")
        values = sorted({int(value) for value in found.group(2).split(",")})
        if any(value not in CODES for value in values):
            raise PlanError(f"codes {token!r} are outside {CODES[0]} to {CODES[-1]}")
        codes[found.group(1)] = values
    return codes


def extract(production, codes_by_process):
    """Blocks and gain benches at one corner, or at its process's 27 C, 1.8 V point.

    Runs as a command bench of a copy of the sign-off configuration, one code
    after another, and leaves each code's logs in its own folder because the
    blocks bench writes its loop file under a fixed name.
    """
    header = Path(trim.setting("SIGNOFF_HEADER"))
    netlist = Path(trim.setting("SIGNOFF_NETLIST"))
    directory = Path(trim.setting("SIGNOFF_DIR"))
    process = trim.setting("SIGNOFF_PROCESS")
    try:
        vdd = float(trim.setting("SIGNOFF_VDD"))
        temp = float(trim.setting("SIGNOFF_TEMP"))
    except ValueError as error:
        raise PlanError(f"corner setting is no number ({error})") from None
    for path in (header, netlist, model.BLOCKS, model.GAIN, model.AMP):
        if not path.is_file():
            raise PlanError(f"{path}: missing")
    directory.mkdir(parents=True, exist_ok=True)

    if production:
        codes = CODES
        text = trim.production_header(header.read_text(), temp, vdd)
        header = directory / "header_production.spice"
        header.write_text(text)
        temp, vdd = trim.PROD_TEMP, trim.PROD_VDD
    elif process in codes_by_process:
        codes = codes_by_process[process]
    else:
        raise PlanError(f"no codes given for process {process}")

    blocks_text = model.BLOCKS.read_text()
    gain_text = model.GAIN.read_text()
    for code in codes:
        runs = directory / f"c{code}"
        runs.mkdir(exist_ok=True)
        (runs / ".spiceinit").write_text(trim.SPICEINIT)
        deck = model.blocks_deck(blocks_text, code, model.STEP_LEVEL, header, netlist)
        blocks = model.spice_figures(runs, "blocks", deck, model.BLOCK_FIGURES)
        model.spice_figures(runs, "gain", model.gain_deck(gain_text, code, header, netlist), model.GAIN_FIGURES)
        trim.figure(f"gm3_us_c{code}", blocks["gm3_us"])
        trim.figure(f"gl_us_c{code}", blocks["gl_us"])
    (directory / "point.txt").write_text(f"temp_c = {temp:g}\nvdd_v = {vdd:g}\n")


# -----------------------------------------------------------------------------
# Sign-off runs
# -----------------------------------------------------------------------------

def corners():
    """Corners of the specification, in its order."""
    data = tomllib.loads(LIMITS.read_text())
    found = []
    for corner in data.get("corner", []):
        try:
            found.append({"name": str(corner["name"]), "process": str(corner["process"]),
                          "vdd": float(corner["vdd"]), "temp": float(corner["temp"])})
        except (KeyError, TypeError, ValueError) as error:
            raise PlanError(f"{LIMITS}: corner {corner} unreadable ({error})") from None
    if not found:
        raise PlanError(f"{LIMITS}: no corners")
    return found


def settling_limit():
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row.get("name") == "settling"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise PlanError(f"{LIMITS}: {len(rows)} settling rows with a max, not one")
    return float(rows[0]["max"]) * NS


def config_copy(name, command):
    text = CONFIG.read_text()
    if re.search(rf'^name\s*=\s*"{BENCH}"', text, re.MULTILINE):
        raise PlanError(f"{CONFIG} already has a bench named {BENCH}")
    bench = (f'\n[[bench]]\nname    = "{BENCH}"\ncommand = "{command}"\n'
             f"cell    = {json.dumps(CELLS)}\nminutes = {MINUTES}\n")
    path = WORK / f"{name}.toml"
    path.write_text(text + bench)
    return path


def run_folder(name, corner):
    return WORK / name / "spec" / BENCH / corner


def signoff_sim(name, command, names):
    """The extraction at the named corners, PARALLEL corners at once."""
    config = config_copy(name, command)
    arguments = ["signoff", "sim", str(config.relative_to(ROOT)), BENCH, "--corner", ",".join(names),
                 "-j", str(PARALLEL), "--out", str((WORK / name).relative_to(ROOT))]
    with open(WORK / f"{name}.log", "w") as log:
        result = subprocess.run(arguments, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return result.returncode


# -----------------------------------------------------------------------------
# Stage model
# -----------------------------------------------------------------------------

def scaled_parameters(params, scales):
    """Stage model parameters with the output-current curve, G1 and G2 scaled."""
    gl, g1, g2 = scales
    result = dict(params, G1=params["G1"] * g1, G2=params["G2"] * g2)
    for level in model.LEVELS:
        result[f"GL{level}"] = params[f"GL{level}"] * gl
    return result


def measure_headline(path):
    """Settling and peak of a judged step, read as the trim bench reads it."""
    t, vectors = measure.read_wrdata(path, ["v(phi2)", trim.NEXT_CAP], min_rows=100)
    phi2, cap = vectors["v(phi2)"], vectors[trim.NEXT_CAP]
    edge = measure.crossing_time(t, phi2, "rise")
    if abs(t[-1] - edge - READ_END) > 0.05 * NS:
        raise MeasureError(f"{path}: record ends {(t[-1] - edge) / NS:.3f} ns after phi2, "
                           f"not {READ_END / NS:.3f} ns")
    final = float(cap[-1])
    return {"settle": measure.settle_time(t, cap, edge, final, trim.BAND),
            "peak": measure.peak_overshoot(t, cap, edge, final, trim.STEP)}


def sequence_run(directory, params, code, scales):
    directory.mkdir(parents=True, exist_ok=True)
    (directory / model.PARAMS).write_text(model.params_text(scaled_parameters(params, scales), code))
    for record in SEQUENCES.values():
        (directory / record).unlink(missing_ok=True)
    model.run_testbench(directory, PLAN_TB, {"TRIM": code}, "plan")
    return {kind: measure_headline(directory / record) for kind, record in SEQUENCES.items()}


def production_step(directory, params, code):
    directory.mkdir(parents=True, exist_ok=True)
    overshoot, settle, peak, _, _ = model.run_model(directory, params, code)
    return {"reading": overshoot, "settle": settle, "peak": peak}


def parallel(function, items):
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        return list(pool.map(function, items))


# -----------------------------------------------------------------------------
# Evaluation
# -----------------------------------------------------------------------------

def combinations():
    return list(itertools.product(SCALES, repeat=3))


def choose(process, folder, wires):
    """Each model's production readings and code at one process's 27 C, 1.8 V point."""
    params = {code: point_parameters(folder, code, wires) for code in CODES}
    linear = {code: linear_step(linear_parameters(*params[code], wires, fitted=False))["reading"] for code in CODES}
    steps = parallel(lambda code: production_step(WORK / "model" / f"production_{process}" / f"c{code}",
                                                  params[code][0], code), CODES)
    stage = {code: step["reading"] for code, step in zip(CODES, steps)}
    return {"linear": (linear, production_code(linear)), "stage": (stage, production_code(stage))}


def evaluate_linear(params, extra, wires):
    nominal = linear_parameters(params, extra, wires, fitted=False)
    runs = {scales: linear_step(scaled(nominal, scales)) for scales in combinations()}
    return runs, {scales: run["settle"] for scales, run in runs.items()}


def evaluate_stage(corner, params, extra, wires, code):
    folder = WORK / "model" / corner
    items = combinations()

    def one(scales):
        name = "gl_{:g}__g1_{:g}__g2_{:g}".format(*scales)
        return sequence_run(folder / name, params, code, scales)

    results = dict(zip(items, parallel(one, items)))
    runs = {}
    for scales, result in results.items():
        worse = max(SEQUENCES, key=lambda kind: result[kind]["settle"])
        runs[scales] = {"settle": result[worse]["settle"], "sequence": worse,
                        "peak": max(result[kind]["peak"] for kind in SEQUENCES),
                        "over": result["over"]["settle"], "under": result["under"]["settle"]}
    small = linear_step(linear_parameters(params, extra, wires, fitted=True))
    for scales in runs:
        runs[scales]["zeros"], runs[scales]["poles"] = small["zeros"], small["poles"]
    return runs, {scales: run["settle"] for scales, run in runs.items()}


def format_roots(roots):
    """Roots of s as s / 2 pi in MHz, slowest first, a complex pair as a+-jb."""
    values = sorted((root / (2 * math.pi * 1e6) for root in roots), key=lambda value: (abs(value), value.imag))
    words = []
    for value in values:
        if abs(value.imag) <= 1e-9 * abs(value):
            words.append(f"{value.real:.4g}")
        elif value.imag > 0:
            words.append(f"{value.real:.4g}+-j{value.imag:.4g}")
    return " ".join(words)


def corner_rows(corner, model_name, code, runs, settles, limit):
    worst = worst_combination(settles)
    nominal = runs[NOMINAL]
    row = {field: "" for field in FIELDS}
    row.update(corner=corner["name"], process=corner["process"], model=model_name, code=code,
               settle_ns=f"{nominal['settle'] / NS:.2f}", worst_settle_ns=f"{settles[worst] / NS:.2f}",
               worst_gl=f"{worst[0]:g}", worst_g1=f"{worst[1]:g}", worst_g2=f"{worst[2]:g}",
               worst_sequence=runs[worst].get("sequence", ""), peak_pct=f"{nominal['peak']:.2f}",
               settle_over_ns=f"{nominal['over'] / NS:.2f}" if "over" in nominal else "",
               settle_under_ns=f"{nominal['under'] / NS:.2f}" if "under" in nominal else "",
               zeros_mhz=format_roots(nominal["zeros"]), poles_mhz=format_roots(nominal["poles"]),
               within_limit="yes" if settles[worst] <= limit else "no", status="done")
    details = []
    for scales, run in runs.items():
        details.append({"corner": corner["name"], "model": model_name, "code": code,
                        "gl": f"{scales[0]:g}", "g1": f"{scales[1]:g}", "g2": f"{scales[2]:g}",
                        "settle_ns": f"{run['settle'] / NS:.3f}", "peak_pct": f"{run['peak']:.3f}",
                        "settle_over_ns": f"{run['over'] / NS:.3f}" if "over" in run else "",
                        "settle_under_ns": f"{run['under'] / NS:.3f}" if "under" in run else ""})
    return row, details


def failed_row(corner, model_name, reason):
    row = {field: "" for field in FIELDS}
    row.update(corner=corner["name"], process=corner["process"], model=model_name,
               status=f"failed: {' '.join(str(reason).split())}")
    return row


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(choices, rows, limit, extracted, problems=()):
    lines = ["Frequency plan run (make plan)", ""]
    lines += [f"Failed: {problem}" for problem in problems]
    lines.append("Blocks and gain benches at codes 0 to 7 at 27 C and 1.8 V for each process, and at the held")
    lines.append("codes at each corner, so no figure is interpolated by code."
                 + ("" if extracted else " Runs reused from an earlier extraction."))
    lines.append(f"Settling to {trim.BAND * 1e6:.0f} uV ({100 * TOL:.2f}% of the {trim.STEP:g} V step); worst over GL, "
                 "G1 and G2 each scaled by 0.5, 1 and 2.")
    lines.append("linear: transfer function with CL from the output node with x held, no fit.")
    lines.append("stage: real-number model with the model bench's parameters (CL fitted at crossover), judged")
    lines.append("       on the headline step after an over-range and after an under-range conversion.")
    lines.append("")
    lines.append("Production readings at 27 C, 1.8 V (% of the step, 60 ns after phi2 less the end of phase 2)")
    header = f"{'process':<8} {'model':<7} " + " ".join(f"{'c' + str(code):>7}" for code in CODES) + "  code"
    lines.append(header)
    ends = []
    for process, choice in choices.items():
        for model_name in MODELS:
            if isinstance(choice, str):
                lines.append(f"{process:<8} {model_name:<7} failed: {choice}")
                continue
            readings, code = choice[model_name]
            lines.append(f"{process:<8} {model_name:<7} " + " ".join(f"{readings[c]:7.3f}" for c in CODES)
                         + f"  {code:>4}")
            if code in (CODES[0], CODES[-1]) and len({math.copysign(1, value) for value in readings.values()}) == 1:
                ends.append(f"{process} {model_name}")
    if ends:
        lines.append(f"No sign change within the codes, so the code is the range's end: {', '.join(ends)}.")
    lines.append("")
    lines.append(f"Settling, nominal and worst of the combinations, against the settling row's {limit / NS:g} ns")
    lines.append(f"{'corner':<8} {'model':<7} {'code':>4} {'nominal':>9} {'worst':>9} {'GL':>4} {'G1':>4} {'G2':>4} "
                 f"{'after':>6} {'peak %':>7} {'within':>7}")
    for row in rows:
        if row["status"] != "done":
            lines.append(f"{row['corner']:<8} {row['model']:<7} {row['status']}")
            continue
        lines.append(f"{row['corner']:<8} {row['model']:<7} {row['code']:>4} {row['settle_ns'] + ' ns':>9} "
                     f"{row['worst_settle_ns'] + ' ns':>9} {row['worst_gl']:>4} {row['worst_g1']:>4} "
                     f"{row['worst_g2']:>4} {row['worst_sequence'] or '-':>6} {row['peak_pct']:>7} "
                     f"{row['within_limit']:>7}")
    lines.append("")
    lines.append("Zeros and closed-loop poles at nominal scaling, s / 2 pi in MHz (complex pairs as a+-jb)")
    lines.append(f"{'corner':<8} {'model':<7} {'zeros':<24} poles")
    for row in rows:
        if row["status"] == "done":
            lines.append(f"{row['corner']:<8} {row['model']:<7} {row['zeros_mhz']:<24} {row['poles_mhz']}")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Procedure
# -----------------------------------------------------------------------------

def run(extracted):
    WORK.mkdir(parents=True, exist_ok=True)
    limit = settling_limit()
    wires = model.read_wires(trim.STAGE)
    specified = corners()
    points = {}
    for corner in specified:
        points.setdefault(corner["process"], corner["name"])

    # production point of each process, every code
    problems = []
    if extracted:
        outcome = signoff_sim("production", "python3 scripts/plan.py extract --production", list(points.values()))
        if outcome != 0:
            problems.append(f"signoff sim of the production points exited with {outcome}, see "
                            f"{WORK / 'production.log'}")
    choices = {}
    for process, name in points.items():
        try:
            folder = run_folder("production", name)
            check_point(folder, trim.PROD_TEMP, trim.PROD_VDD)
            choices[process] = choose(process, folder, wires)
        except FAILURES as error:
            choices[process] = " ".join(str(error).split())

    # corners at the held codes
    held = {process: sorted({choice[model_name][1] for model_name in MODELS})
            for process, choice in choices.items() if not isinstance(choice, str)}
    reachable = [corner["name"] for corner in specified if corner["process"] in held]
    if extracted and reachable:
        tokens = " ".join(f"{process}={','.join(str(code) for code in codes)}" for process, codes in held.items())
        outcome = signoff_sim("corners", f"python3 scripts/plan.py extract --codes {tokens}", reachable)
        if outcome != 0:
            problems.append(f"signoff sim of the corners exited with {outcome}, see {WORK / 'corners.log'}")

    rows, details = [], []
    for corner in specified:
        choice = choices[corner["process"]]
        for model_name in MODELS:
            if isinstance(choice, str):
                rows.append(failed_row(corner, model_name, f"no code at 27 C, 1.8 V ({choice})"))
                continue
            code = choice[model_name][1]
            try:
                folder = run_folder("corners", corner["name"])
                check_point(folder, corner["temp"], corner["vdd"])
                params, extra = point_parameters(folder, code, wires)
                if model_name == "linear":
                    runs, settles = evaluate_linear(params, extra, wires)
                else:
                    runs, settles = evaluate_stage(corner["name"], params, extra, wires, code)
                row, own = corner_rows(corner, model_name, code, runs, settles, limit)
                rows.append(row)
                details.extend(own)
            except FAILURES as error:
                rows.append(failed_row(corner, model_name, error))

    text = report(choices, rows, limit, extracted, problems)
    TABLE.write_text(text)
    print(text, end="")
    with open(RESULT, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    with open(DETAILS, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COMBINATION_FIELDS)
        writer.writeheader()
        writer.writerows(details)
    return 0 if not problems and all(row["status"] == "done" for row in rows) else 1


def main():
    parser = argparse.ArgumentParser(description="Frequency plan's settling over corners and scaled conductances.")
    parser.add_argument("--no-extract", action="store_true", help="use the runs already in build/plan")
    commands = parser.add_subparsers(dest="command")
    bench = commands.add_parser("extract", help="the command bench that signoff sim runs at each corner")
    bench.add_argument("--production", action="store_true", help="every code at 27 C and 1.8 V")
    bench.add_argument("--codes", nargs="+", default=[], help="process=code,code")
    args = parser.parse_args()

    if args.command == "extract":
        if args.production == bool(args.codes):
            raise PlanError("extract takes either --production or --codes")
        extract(args.production, parse_codes(args.codes))
        return 0
    if Path.cwd().resolve() != ROOT:
        raise PlanError(f"run from the project's root, {ROOT}")
    return run(not args.no_extract)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FAILURES as error:
        print(f"plan: {error}", file=sys.stderr)
        sys.exit(1)
