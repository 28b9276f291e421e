#!/usr/bin/env python3
# =============================================================================
# model.py  stage model's parameters and its step against the transistors
# =============================================================================

import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402
from trim import TrimError  # noqa: E402

# -----------------------------------------------------------------------------
# Files and conditions
# -----------------------------------------------------------------------------

ROOT        = Path.cwd()
BLOCKS      = ROOT / "benches" / "blocks.sp"
GAIN        = ROOT / "benches" / "gain.sp"
AMP         = ROOT / "cells" / "elacas_amp.spice"
CTRL        = ROOT / "rtl" / "elacas_ctrl.sv"
MODEL       = ROOT / "model" / "elacas_model.sv"
STEP_TB     = ROOT / "model" / "elacas_model_step_tb.sv"
PARAMS      = "elacas_model_params.svh"

NS          = 1e-9
LEVELS      = {"05": 0.5, "07": 0.7, "09": 0.9, "11": 1.1, "13": 1.3}
# The blocks bench runs at the headline step's final level, where its tail is
# judged, and the gain bench's level of that name sets the conductance there.
STEP_LEVEL  = trim.VCMX + trim.STEP
LOOP_LEVEL  = "13"
WIRES       = {"x": "cw_x", "vout": "cw_vout", "cb": "cw_cb"}

BLOCK_FIGURES = ["gm1_us", "g1_us", "c1_held_pf", "gm2_us", "g2_us", "c2_held_pf", "gm3_us", "gmf_us", "gmo_us",
                 "gm1_10mhz_us", "gm2_10mhz_us", "gm3_10mhz_us", "gmf_10mhz_us", "gmo_10mhz_us",
                 "gl_us", "cs_pf", "cf_pf", "cx_pf", "co_pf", "gain_cl", "cc_pf", "cn_pf", "v2_op_v",
                 "i1_max_ua", "i1_min_ua", "io_max_ua", "io_min_ua", "i2_max_ua", "i2_min_ua",
                 "if_max_ua", "if_min_ua", "i3_max_ua", "i3_min_ua"]
GAIN_FIGURES = [f"gain_{level}_db" for level in LEVELS]
LOOP_VECTORS = ["a_loop", "a1_loop", "a2_loop"]

# model parameter, its figure name and the scale from SI to the figure's unit
PARAMETERS = [
    ("GM1", "gm1_us", 1e6), ("G1", "g1_us", 1e6), ("C1", "c1_pf", 1e12),
    ("GM2", "gm2_us", 1e6), ("G2", "g2_us", 1e6), ("C2", "c2_pf", 1e12),
    ("GM3", "gm3_us", 1e6), ("GMF", "gmf_us", 1e6), ("GMO", "gmo_us", 1e6),
    ("GL05", "gl05_us", 1e6), ("GL07", "gl07_us", 1e6), ("GL09", "gl09_us", 1e6),
    ("GL11", "gl11_us", 1e6), ("GL13", "gl13_us", 1e6),
    ("CS", "cs_pf", 1e12), ("CF", "cf_pf", 1e12), ("CX", "cx_pf", 1e12), ("CL", "cl_pf", 1e12),
    ("CB", "cb_pf", 1e12), ("VOP", "vop_v", 1.0), ("CC", "cc_pf", 1e12), ("CN", "cn_pf", 1e12),
    ("V2OP", "v2_op_v", 1.0),
    ("I1HI", "i1_hi_ua", 1e6), ("I1LO", "i1_lo_ua", 1e6), ("I2HI", "i2_hi_ua", 1e6), ("I2LO", "i2_lo_ua", 1e6),
    ("I3HI", "i3_hi_ua", 1e6), ("I3LO", "i3_lo_ua", 1e6), ("IFHI", "if_hi_ua", 1e6), ("IFLO", "if_lo_ua", 1e6),
    ("IOHI", "io_hi_ua", 1e6), ("IOLO", "io_lo_ua", 1e6),
]


class ModelError(Exception):
    pass


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def corner_deck(text, header, netlist, where):
    """A bench deck with its own cell includes swapped for the corner's.

    The deck's title stays first. Its includes of ../cells/ go, and the
    corner's header, the leaf cells and the amplifier level take their place.
    """
    lines = text.splitlines()
    own = [i for i, line in enumerate(lines) if re.match(r"\s*\.include\s+\.\./cells/", line, re.IGNORECASE)]
    if not own:
        raise ModelError(f"{where}: no include of ../cells/ to replace")
    kept = [line for i, line in enumerate(lines) if i not in own]
    return "\n".join([kept[0], f".include {header}", f".include {netlist}", f".include {AMP}"] + kept[1:]) + "\n"


def blocks_deck(text, code, level, header, netlist):
    """The blocks bench at the given code and output level."""
    for name, value in (("code", f"{code}"), ("level", f"{level:g}")):
        found = re.findall(rf"^\.param {name}=\S+$", text, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"{BLOCKS}: {len(found)} lines '.param {name}=value', not one")
        text = text.replace(found[0], f".param {name}={value}")
    return corner_deck(text, header, netlist, BLOCKS)


def gain_deck(text, code, header, netlist):
    """The gain bench at the given code instead of its own code 0."""
    pattern = re.compile(r"^(Vtr([012])(b?)\s+\S+\s+0)\s+(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if sorted((bit, inverse) for _, bit, inverse, _ in found) != [(b, i) for b in "012" for i in ("", "b")]:
        raise ModelError(f"{GAIN}: the trim sources are not Vtr0..Vtr2 and Vtr0b..Vtr2b, one each")

    def level(match):
        high = bool(code >> int(match.group(2)) & 1) != (match.group(3) == "b")
        return f"{match.group(1)} {'{vdd}' if high else '0'}"

    return corner_deck(pattern.sub(level, text), header, netlist, GAIN)


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def read_figures(text, names, where):
    """Each named 'name = number' line of a log, exactly once and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"{where}: {len(found)} lines of '{name} = number', not one")
        try:
            value = float(found[0])
        except ValueError:
            raise ModelError(f"{where}: {name} is {found[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{where}: {name} is {value}")
        values[name] = value
    return values


def read_wires(path):
    """The stage cell's estimated wire loads on x, vout and cb, in F."""
    wires = {}
    for line in trim.logical_lines(path.read_text()):
        tokens = line.split("$")[0].split()
        if len(tokens) == 4 and tokens[0].lower() in WIRES.values() and tokens[2].lower() in ("vss", "0"):
            if tokens[0].lower() in wires:
                raise ModelError(f"{path}: {tokens[0]} twice")
            wires[tokens[0].lower()] = spice_number(tokens[3], path)
    missing = [name for name in WIRES.values() if name not in wires]
    if missing:
        raise ModelError(f"{path}: no wire load {', '.join(missing)}")
    return {node: wires[name] for node, name in WIRES.items()}


def spice_number(token, where):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(f|p|n|u|m)?", token.lower())
    if not found:
        raise ModelError(f"{where}: {token!r} is not a value")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, None: 1.0}[found.group(2)]
    return float(found.group(1)) * scale


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def crossover(f, gain, beta):
    """First frequency at which beta |gain| falls through 1, on log f."""
    loop = beta * np.abs(gain)
    if loop[0] <= 1:
        raise ModelError(f"the loop starts at {loop[0]:.3g}, not above 1")
    falls = np.flatnonzero((loop[:-1] > 1) & (loop[1:] <= 1))
    if falls.size == 0:
        raise ModelError("the loop never falls through 1")
    k = falls[0]
    l0, l1 = math.log10(loop[k]), math.log10(loop[k + 1])
    return 10 ** (math.log10(f[k]) + (0 - l0) * (math.log10(f[k + 1]) - math.log10(f[k])) / (l1 - l0))


def output_current(params, f):
    """Short-circuit output current for 1 V at x, through the model's stages."""
    s = 2j * np.pi * np.asarray(f)
    stage1 = params["GM1"] / (params["G1"] + s * params["C1"])
    stage2 = params["GM2"] / (params["G2"] + s * params["C2"])
    return -(params["GMO"] + params["GMF"] * stage1 + params["GM3"] * stage1 * stage2)


def fit_load(f, gain, params, beta):
    """Output capacitance that gives the model the blocks loop's gain at crossover.

    In the blocks bench's loop, vout carries CL and Cf in series with Cs. The
    first-order stages miss OTA1's mirror pole, which turns GMF's current
    against GMO's near the crossover. With CL from the held output node alone
    the model crossed at 112 MHz at tt, where a trim bench run measured the
    stage's loop at 80.8 MHz.
    """
    fc = crossover(f, gain, beta)
    magnitude = 10 ** float(np.interp(math.log10(fc), np.log10(f), np.log10(np.abs(gain))))
    current = abs(output_current(params, fc))
    w = 2 * math.pi * fc
    conductance = params[f"GL{LOOP_LEVEL}"]
    if current / magnitude <= conductance:
        raise ModelError("the blocks loop's gain at crossover is above the model's DC limit")
    total = math.sqrt((current / magnitude) ** 2 - conductance ** 2) / w
    load = total - params["CF"] * params["CS"] / (params["CF"] + params["CS"])
    if load <= 0:
        raise ModelError(f"fitted output capacitance {load:.3g} F is not positive")
    return load, fc


def model_parameters(blocks, gains, wires, f, gain, code):
    """Model parameters in SI units from the block figures at one corner and code.

    The transconductances are those at 10 MHz, in the main response's band.
    OTA2 and GMF share the reference vb, which follows v1 above a few MHz, so
    their transconductances there lie about a tenth below their 1 kHz values;
    taken at 1 kHz, the model's inner path carried too much of the main
    response. Each inner stage's conductance is scaled with its gm, so that
    the stage keeps its gain at 1 kHz.

    C1 and C2 are the inner nodes' capacitances with their neighbours held.
    In the closed loop's slow tail vout barely moves, so OTA3's Miller term on
    v2, which the blocks bench's in-loop c2_pf holds, is absent there. With
    c2_pf the model's residual overshoot at tt stood 3.5 codes above the
    transistors', with c2_held_pf 1.5 codes.

    CN, the next stage's capacitor, comes from a unit of its own. CL is
    fitted with it on vout, and the model takes it off vout while the next
    stage is held, as the benches do.

    Cf is the one that gives the closed-loop gain of the blocks bench, so it
    holds the amplifier's own coupling from vout to x. The output conductance
    at each level follows the gain bench, with the numerator of the DC gain
    held at its value at the blocks bench's level.
    """
    b = blocks
    for name in ("gm1_us", "g1_us", "gm2_us", "g2_us", "gm1_10mhz_us", "gm2_10mhz_us", "gm3_10mhz_us",
                 "gmf_10mhz_us", "gmo_10mhz_us", "c1_held_pf", "c2_held_pf"):
        if b[name] <= 0:
            raise ModelError(f"{name} is {b[name]:.4g}, not positive")
    p = {"GM1": b["gm1_10mhz_us"] * 1e-6, "G1": b["g1_us"] * 1e-6 * b["gm1_10mhz_us"] / b["gm1_us"],
         "C1": b["c1_held_pf"] * 1e-12,
         "GM2": b["gm2_10mhz_us"] * 1e-6, "G2": b["g2_us"] * 1e-6 * b["gm2_10mhz_us"] / b["gm2_us"],
         "C2": b["c2_held_pf"] * 1e-12,
         "GM3": b["gm3_10mhz_us"] * 1e-6, "GMF": b["gmf_10mhz_us"] * 1e-6, "GMO": b["gmo_10mhz_us"] * 1e-6}
    if b["gl_us"] <= 0:
        raise ModelError(f"gl_us is {b['gl_us']:.4g}, not positive")

    reference = gains[f"gain_{LOOP_LEVEL}_db"]
    for level in LEVELS:
        p[f"GL{level}"] = b["gl_us"] * 1e-6 * 10 ** ((reference - gains[f"gain_{level}_db"]) / 20)

    # feedback capacitors
    cs = b["cs_pf"] * 1e-12
    held_x = (b["cx_pf"] + b["cs_pf"] + b["cf_pf"]) * 1e-12
    a0 = 10 ** (reference / 20)
    if b["gain_cl"] <= 0 or cs <= 0:
        raise ModelError("closed-loop gain or Cs not positive")
    cf = (cs - b["gain_cl"] * held_x / a0) / b["gain_cl"]
    p["CS"] = cs
    p["CF"] = cf
    p["CX"] = held_x - cs - cf + wires["x"]
    p["CB"] = wires["cb"]
    p["VOP"] = LEVELS[LOOP_LEVEL]
    p["CC"] = b["cc_pf"] * 1e-12
    p["CN"] = b["cn_pf"] * 1e-12
    p["V2OP"] = b["v2_op_v"]
    for name, what in (("CC", "carry capacitor"), ("CN", "next stage's capacitor")):
        if p[name] <= 0:
            raise ModelError(f"{what} {p[name]:.3g} F is not positive")
    if p["CX"] <= 0:
        raise ModelError(f"input capacitance {p['CX']:.3g} F is not positive")

    # output node
    beta = p["CF"] / (p["CS"] + p["CF"] + p["CX"])
    load, fc = fit_load(f, gain, p, beta)
    p["CL"] = load + wires["vout"]
    if p["CL"] <= p["CN"] + p["CC"]:
        raise ModelError(f"output capacitance {p['CL']:.3g} F does not hold CN and CC")

    # large-signal limits
    for stage, key in (("1", "i1"), ("2", "i2"), ("3", "i3"), ("F", "if"), ("O", "io")):
        high, low = b[f"{key}_max_ua"] * 1e-6, b[f"{key}_min_ua"] * 1e-6
        if not (high > 0 > low):
            raise ModelError(f"{key} limits {high:.3g} and {low:.3g} A do not straddle zero")
        p[f"I{stage}HI"], p[f"I{stage}LO"] = high, low

    extra = {"fit_mhz": fc / 1e6, "cl_held_pf": (b["co_pf"] - cf * 1e12), "beta": beta}
    return p, extra


def params_text(params, code):
    lines = [f"    .{name:<5}({params[name]:.6e})," for name, _, _ in PARAMETERS]
    lines.append(f"    .CODE ({code})")
    return "// " + "=" * 77 + f"\n// {PARAMS}  model parameters, written by scripts/model.py\n// " + "=" * 77 + \
        "\n\n" + "\n".join(lines) + "\n"


def settle_error(model_s, spice_s):
    """|model - spice| / spice, in %."""
    for name, value in (("model", model_s), ("spice", spice_s)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} settling time {value} is not a positive number")
    return 100.0 * abs(model_s - spice_s) / spice_s


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def spice_figures(directory, name, deck, names):
    """Run a deck that prints figures, and read them from its log."""
    log_path, text = trim.run_deck(directory, name, deck)
    return read_figures(text, names, log_path)


def run_testbench(directory, testbench, parameters, name):
    """Compile the control logic, the model and one of its testbenches with
    the parameters in directory, and run it there; its log is NAME.log."""
    top = testbench.stem
    for path in (CTRL, MODEL, testbench, directory / PARAMS):
        if not path.is_file():
            raise ModelError(f"{path}: missing")
    image = directory / f"{name}.vvp"
    overrides = [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    compile_run = subprocess.run(["iverilog", "-g2012", "-DMODEL_PARAMS", "-I", str(directory), "-I", str(MODEL.parent),
                                  *overrides, "-s", top, "-o", str(image), str(CTRL), str(MODEL), str(testbench)],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise ModelError(f"{name}: compile error\n" + compile_run.stderr.strip())
    run = subprocess.run(["vvp", "-n", str(image)], cwd=directory, capture_output=True, text=True)
    log = directory / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"error|fatal", run.stdout + run.stderr, re.IGNORECASE):
        raise ModelError(f"{name}: the run failed, see {log}")


def run_model(directory, params, code):
    """The model's headline step in Icarus, measured as the trim bench does."""
    (directory / PARAMS).write_text(params_text(params, code))
    record = directory / "model_step.txt"
    record.unlink(missing_ok=True)
    run_testbench(directory, STEP_TB, {"TRIM": code}, "model_step")
    if not record.is_file():
        raise ModelError(f"the model wrote no {record.name}")
    return trim.measure_step(record)


# -----------------------------------------------------------------------------
# Procedure
# -----------------------------------------------------------------------------

def main():
    header = Path(trim.setting("SIGNOFF_HEADER"))
    netlist = Path(trim.setting("SIGNOFF_NETLIST"))
    directory = Path(trim.setting("SIGNOFF_DIR"))
    try:
        vdd = float(trim.setting("SIGNOFF_VDD"))
        temp = float(trim.setting("SIGNOFF_TEMP"))
    except ValueError as error:
        raise ModelError(f"corner setting is no number ({error})") from None
    for path in (header, netlist, BLOCKS, GAIN, AMP, trim.STAGE, trim.SUPPLY, trim.ENV):
        if not path.is_file():
            raise ModelError(f"{path}: missing")
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(trim.SPICEINIT)
    notes = []

    # production code, by the trim bench's search
    at_production, steps, code = trim.production_search(directory, header, netlist, temp, vdd, notes)
    trim.figure("code", code)

    # transistors' headline step at the corner
    if at_production:
        _, spice_settle, spice_peak = steps[code]
    else:
        _, spice_settle, spice_peak = trim.step_run(directory, f"step_c{code}", code, vdd, header, netlist, notes)

    # block figures at the corner and code
    deck = blocks_deck(BLOCKS.read_text(), code, STEP_LEVEL, header, netlist)
    blocks = spice_figures(directory, "blocks", deck, BLOCK_FIGURES)
    f, vectors = measure.read_wrdata(directory / "blocks_loop.txt", LOOP_VECTORS, complex_values=True, min_rows=50)
    gains = spice_figures(directory, "gain", gain_deck(GAIN.read_text(), code, header, netlist), GAIN_FIGURES)
    wires = read_wires(trim.STAGE)

    params, extra = model_parameters(blocks, gains, wires, f, vectors["a_loop"], code)

    # model's step
    _, model_settle, model_peak, _, _ = run_model(directory, params, code)

    trim.figure("model_settle_ns", model_settle / NS)
    trim.figure("spice_settle_ns", spice_settle / NS)
    trim.figure("settle_error_pct", settle_error(model_settle, spice_settle))
    trim.figure("model_peak_pct", model_peak)
    trim.figure("spice_peak_pct", spice_peak)
    for name, figure_name, scale in PARAMETERS:
        trim.figure(figure_name, params[name] * scale)
    trim.figure("fit_mhz", extra["fit_mhz"])
    trim.figure("cl_held_pf", extra["cl_held_pf"])
    trim.figure("beta", extra["beta"])

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    trim.figure("cpu_s", children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime)
    (directory / "model.log").write_text("\n".join(notes) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, TrimError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
