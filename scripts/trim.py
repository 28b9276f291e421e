#!/usr/bin/env python3
# =============================================================================
# trim.py  trim code search, settling and loop gain of the stage
# =============================================================================

import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ctrl_netlist  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# -----------------------------------------------------------------------------
# Conditions
# -----------------------------------------------------------------------------

CODES       = range(8)
VIN         = 1.3          # V, headline input, decided dac_p
STEP        = 0.5          # V, 0.8 V to 1.3 V
BAND        = 150e-6       # V, 0.03% of the step
VCMX        = 0.80         # V
VREFM       = 0.85         # V, next-stage capacitor in phase 1
VOUT_LOOP   = 0.90         # V, output level of the phase-2 loop-gain run

NS          = 1e-9
PERIOD      = 400 * NS     # clock period of the step runs
PHI2_RISE   = 50 * NS      # 50% point of phi2 in each period
PHASE2      = 300 * NS

# The judged step is the second conversion. In the first the boost capacitors
# are still empty, and its final value was 27.6 mV off the second's.
WARMUP      = PERIOD

# The first reading is taken once the main response has rung down, so that it
# holds the doublet's tail alone. At 30 ns the ringing still reads -0.5% at
# every code, and the search ran to code 7 at ss.
READ_AFTER  = 60 * NS
END         = WARMUP + PHI2_RISE + PHASE2 - 0.1 * NS   # phi2 starts to fall
STEP_MAX    = 200e-12      # s
AC_SWEEP    = "dec 40 1e3 1e10"
HOLD_L      = "1e9"        # H, DC-only paths of the loop-gain runs

# Sequences of conversions at 10 MS/s, each judged after the mean of its
# judged residues, over the 0.8 V range, as the residue rows judge. Each
# input and decision is (VIN, reference), and the warm-up conversions come
# before the judged ones.
# - alternate: residues between the ends of the range in turn, as a
#   full-scale input near Nyquist gives, after one conversion at the middle.
# - spread: residues from 0.5 to 1.3 V in a scrambled order, whose mean
#   does not centre a gain term as the alternating residues' mean does.
# They run only at the corners below, where their rows hold them, because at
# every judged code each one doubles the bench's run time.
SEQ_CORNERS = ("tt",)
SEQ_PERIOD  = 100 * NS
SEQ_PHASE2  = 47.5 * NS
SEQ_RANGE   = 0.8          # V, residue full scale
SEQ_LEVELS  = {"p": 1.05, "m": 0.85, "n": 0.65}
SEQUENCES   = {
    "alternate": {
        "env": "plain",
        "warmup": [(0.90, "m")],
        "judged": [(1.30, "p"), (0.50, "n")] * 8,
    },
    "spread": {
        "env": "driven",
        "warmup": [(1.30, "p"), (0.50, "n"), (0.85, "m"), (1.15, "p")],
        "judged": [(0.50, "n"), (0.65, "n"), (0.70, "m"), (0.85, "m"), (1.00, "m"), (1.05, "m"),
                   (1.00, "p"), (1.15, "p"), (1.30, "p"), (0.60, "n"), (0.95, "m"), (1.25, "p")],
    },
}

# Environments of the sequences. VIN changes 1 ns before phi1 rises.
# - plain: the environment of the other stage benches, clocks through 100 ohm,
#   each decision changed with VIN and each residue read 0.3 ns before phi2's
#   source falls.
# - driven: clocks from kit buffers, the next stage's switches from a kit
#   buffer and inverter, references behind 10 ohm from their decoupling
#   capacitor, VIN through 50 ohm, each decision set 20 ns into phase 1, and
#   each residue read 0.1 ns before the next stage's switch starts to open,
#   when the first of its enables crosses half the supply (nx falling or nxb
#   rising).
ENVS = {
    "plain":  {"file": "stage_env.sp", "vin_ohm": 100, "decision_ns": -1.0, "read_ns": 97.2},
    "driven": {"file": "stage_env_driven.sp", "vin_ohm": 50, "decision_ns": 20.0, "read_ns": None},
}
READ_BEFORE = 0.1 * NS     # s, driven reading before the switch opens
DRIVEN_KIT  = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_4")

# production test, whose code the part keeps at every temperature and supply
PROD_TEMP   = 27           # C
PROD_VDD    = 1.8          # V
CONVERSIONS = 10000        # conversions averaged in each reading
TRIALS      = 1000
SEED        = 1
# Noise of one conversion at the output: the noise bench's estimate at tt and
# 125 C (771 uV at the input, a run of the noise bench on the schematic of the
# cells that the drawn core follows) times the gain of two. The test runs at
# 27 C, so this is an upper bound.
READ_NOISE  = 1.54e-3      # V rms
WORKERS     = 2            # step runs at once
SEQ_WORKERS = 4            # sequence runs at once, at the corners that run them

ROOT        = Path.cwd()
STAGE       = ROOT / "cells" / "elacas.spice"
SUPPLY      = ROOT / "benches" / "lib" / "supply.sp"
ENV         = ROOT / "benches" / "lib" / "stage_env.sp"
LIB         = ROOT / "benches" / "lib"
NEXT_CAP    = "v(nload)"
STAGE_PINS  = "vdd 0 vin vout vcmx vrefp vrefm vrefn iref phi1 phi1e phi2 dac_p dac_n trim2 trim1 trim0 rst_n"

# DC levels of the environment's clock sources in each loop-gain phase
PHASES = {
    "amplify": {"vphi1_s": 0, "vphi1e_s": 0, "vphi2_s": 1, "vnx_s": 1, "vnxb_s": 0, "vnr_s": 0, "vnrb_s": 1},
    "reset":   {"vphi1_s": 1, "vphi1e_s": 1, "vphi2_s": 0, "vnx_s": 0, "vnxb_s": 1, "vnr_s": 1, "vnrb_s": 0},
}

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
"""

FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|aborted|interrupted|timestep too small|no such vector|"
                     r"transient op started|unknown subckt|could not find|cannot open|unable to open|"
                     r"undefined parameter|no such command|is not a valid|too (few|many) parameters|"
                     r"warning from checkvalid|(upper|lower) limit|ic on non-existent node",
                     re.IGNORECASE | re.MULTILINE)


class TrimError(Exception):
    pass


# -----------------------------------------------------------------------------
# Netlist handling
# -----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def find_subckt(lines, name, where):
    starts = [i for i, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{name}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise TrimError(f"{where}: {len(starts)} definitions of subcircuit {name}")
    for end in range(starts[0], len(lines)):
        if re.match(r"\s*\.ends\b", lines[end], re.IGNORECASE):
            return starts[0], end
    raise TrimError(f"{where}: subcircuit {name} has no .ends")


def instance_nodes(line, model):
    """Nodes of an X instance of `model`, or None for any other line."""
    tokens = line.split("$")[0].split()
    if not tokens or tokens[0][0] not in "xX":
        return None
    names = [token.lower() for token in tokens]
    if model not in names:
        return None
    return tokens[1:names.index(model)]


def loop_stage(path):
    """Copy of the stage with the amplifier's input brought out for injection.

    The copy, elacas_loop, has two ports more than elacas: lg_x, the
    amplifier's input, and lg_y, the summing node on the capacitor side.
    """
    lines = logical_lines(path.read_text())
    start, end = find_subckt(lines, "elacas", path)
    body = lines[start:end + 1]

    amps = [i for i, line in enumerate(body) if instance_nodes(line, "elacas_amp") is not None]
    if len(amps) != 1:
        raise TrimError(f"{path}: {len(amps)} instances of elacas_amp in elacas")
    tokens = body[amps[0]].split()
    summing = tokens[1]
    tokens[1] = "lg_x"
    body[amps[0]] = " ".join(tokens)

    head = body[0].split()
    if summing.lower() in (token.lower() for token in head[2:]):
        raise TrimError(f"{path}: the amplifier's input {summing} is a port of elacas")
    body[0] = " ".join([".subckt", "elacas_loop"] + head[2:] + ["lg_x", summing])

    text = []
    for i, line in enumerate(lines):
        if start <= i <= end:
            continue
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            included = (path.parent / match.group(1).strip('"')).resolve()
            line = f".include {included}"
        text.append(line)
    return "\n".join(text + body) + "\n"


def boost_plates(netlist):
    """The two plates of the boost capacitor in elacas_switch."""
    lines = logical_lines(netlist.read_text())
    start, end = find_subckt(lines, "elacas_switch", netlist)
    caps = [nodes for nodes in (instance_nodes(line, "sky130_fd_pr__cap_mim_m3_1") for line in lines[start:end])
            if nodes is not None]
    if len(caps) != 1 or len(caps[0]) != 2:
        raise TrimError(f"{netlist}: elacas_switch has {len(caps)} MIM capacitors, not one")
    return caps[0]


def held_netlist(netlist, plates, boost):
    """Leaf cells with every bootstrapped switch's boost voltage held in DC.

    An operating point leaves the boost capacitor of a switch that is on
    without charge, so its gate sits near vdd instead of a + vdd. A source in
    series with a large inductor across the capacitor restores the voltage
    that clocking leaves on it, and is open in the AC sweep.
    """
    lines = logical_lines(netlist.read_text())
    _, end = find_subckt(lines, "elacas_switch", netlist)
    top, bottom = plates
    hold = [f"Vlg_boost lg_boost {bottom} DC {boost:.6f}", f"Llg_boost {top} lg_boost {HOLD_L}"]
    return "\n".join(lines[:end] + hold + lines[end:]) + "\n"


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def pins(vdd, code, rst_n):
    """Input, decision, reset and trim pins, each through 100 ohm."""
    levels = {"vin": f"DC {VIN}", "dac_p": f"DC {vdd}", "dac_n": "DC 0", "rst_n": rst_n}
    for bit in range(3):
        levels[f"trim{bit}"] = f"DC {vdd if code >> bit & 1 else 0}"
    lines = []
    for pin, value in levels.items():
        lines += [f"V{pin} {pin}_s 0 {value}", f"R{pin} {pin}_s {pin} 100"]
    return "\n".join(lines)


def step_deck(code, vdd, header, netlist, output="step.txt"):
    # rst_n pulses low first so the decision register starts known
    return f"""* trim step, code {code}
.include {header}
.include {netlist}
.include {STAGE}
.param tper={PERIOD / NS:g}n tp2={PHASE2 / NS:g}n
.include {SUPPLY}
.include {ENV}

xdut {STAGE_PINS} elacas
{pins(vdd, code, f"PWL(0 0 5n 0 5.2n {vdd})")}
Vnpre vnpre 0 DC {VREFM}

.control
set wr_singlescale
set wr_vecnames
save v(phi2) {NEXT_CAP}
option klu reltol=1e-4
tran 100p {END / NS:.4f}n {WARMUP / NS:g}n {STEP_MAX / NS:g}n
wrdata {output} v(phi2) {NEXT_CAP}
.endc
.end
"""


def switch_read(sequence):
    """Whether the sequence reads each residue before the next stage's switch opens."""
    return ENVS[SEQUENCES[sequence]["env"]]["read_ns"] is None


def sequence_vectors(sequence):
    """Vectors that a sequence's run saves and its measurement reads."""
    return [NEXT_CAP, "v(nx)", "v(nxb)"] if switch_read(sequence) else [NEXT_CAP]


def sequence_conversions(sequence):
    """Input, decision and ideal residue of every period, warm-up first."""
    if sequence not in SEQUENCES:
        raise TrimError(f"no conversion sequence {sequence!r}")
    conversions = SEQUENCES[sequence]["warmup"] + SEQUENCES[sequence]["judged"]
    return [(vin, dac, VCMX + 2 * (vin - SEQ_LEVELS[dac])) for vin, dac in conversions]


def kit_cells(netlist_text, names, library):
    """Subcircuits of `names` from the kit's library that the netlist lacks."""
    defined = {match.group(1).lower() for match in
               re.finditer(r"^\s*\.subckt\s+(\S+)", netlist_text, re.IGNORECASE | re.MULTILINE)}
    lines = logical_lines(library.read_text()) if library.is_file() else None
    if lines is None:
        raise TrimError(f"{library}: missing")
    found = []
    for name in names:
        if name.lower() in defined:
            continue
        start, end = find_subckt(lines, name, library)
        found += lines[start:end + 1]
    return "\n".join(found) + "\n"


def sequence_deck(sequence, code, vdd, header, netlist, output, kit=None):
    """Deck of one sequence; kit is the file of kit cells that the driven environment needs."""
    conversions = sequence_conversions(sequence)
    env = ENVS[SEQUENCES[sequence]["env"]]
    if switch_read(sequence) and kit is None:
        raise TrimError(f"the {sequence} sequence's environment needs the kit's cells")

    # VIN changes 1 ns before phi1 rises, each decision at its environment's time
    def pwl(levels, at):
        points = [f"0 {levels[0]:g}"]
        for k in range(1, len(levels)):
            start = k * SEQ_PERIOD / NS + at
            points += [f"{start:g}n {levels[k - 1]:g}", f"{start + 0.2:g}n {levels[k]:g}"]
        return "PWL(" + " ".join(points) + ")"

    vin = pwl([level for level, _, _ in conversions], -1.0)
    dac_p = pwl([vdd if dac == "p" else 0 for _, dac, _ in conversions], env["decision_ns"])
    dac_n = pwl([vdd if dac == "n" else 0 for _, dac, _ in conversions], env["decision_ns"])
    stop = len(conversions) * SEQ_PERIOD / NS
    keep = [line for line in pins(vdd, code, f"PWL(0 0 5n 0 5.2n {vdd})").splitlines()
            if not re.match(r"[VR](vin|dac_p|dac_n)\b", line)]
    saved = " ".join(sequence_vectors(sequence))
    kit_line = f".include {kit}\n" if kit is not None else ""
    return f"""* trim {sequence} sequence of residues, code {code}
.include {header}
.include {netlist}
{kit_line}.include {STAGE}
.param tper={SEQ_PERIOD / NS:g}n tp2={SEQ_PHASE2 / NS:g}n
.include {SUPPLY}
.include {LIB / env["file"]}

xdut {STAGE_PINS} elacas
{chr(10).join(keep)}
Vvin vin_s 0 {vin}
Rvin vin_s vin {env["vin_ohm"]}
Vdac_p dac_p_s 0 {dac_p}
Rdac_p dac_p_s dac_p 100
Vdac_n dac_n_s 0 {dac_n}
Rdac_n dac_n_s dac_n 100
Vnpre vnpre 0 DC {VREFM}

.control
set wr_singlescale
set wr_vecnames
save {saved}
option klu reltol=1e-4
tran 100p {stop:g}n 0 0.1n
wrdata {output} {saved}
.endc
.end
"""


def boost_deck(vdd, header, netlist, plates):
    top, bottom = plates
    return f"""* trim boost voltage of elacas_switch
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Va a_s 0 DC {VREFM}
Ra a_s a 10
xs a b en en_b vdd 0 elacas_switch
XCL b 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
Ven en_s 0 pulse(0 {vdd} 49.9n 0.2n 0.2n 47.3n 100n)
Ren en_s en 100
Venb en_b_s 0 pulse({vdd} 0 49.9n 0.2n 0.2n 47.3n 100n)
Renb en_b_s en_b 100

.control
set wr_singlescale
set wr_vecnames
save v(xs.{top}) v(xs.{bottom})
tran 100p 297n 0 0.5n
wrdata boost.txt v(xs.{top}) v(xs.{bottom})
.endc
.end
"""


def loop_deck(phase, injection, code, vdd, header, netlist, stage):
    """AC deck of one phase with voltage ("v") or current ("i") injection.

    Phase 2 has no DC path at the summing node, so a 0.1 V source in series
    with a large inductor from vout to lg_y sets vout near 0.9 V. Leakage
    can't shift an inductor's DC level, and it is open in the sweep.
    """
    voltage, current = (1, 0) if injection == "v" else (0, 1)
    dc_path = ""
    if phase == "amplify":
        dc_path = f"Vlg_dc vout lg_dc DC {VOUT_LOOP - VCMX:g}\nLlg_dc lg_dc lg_y {HOLD_L}"
    clocks = "\n".join(f"alter {source} dc = {level * vdd:g}" for source, level in PHASES[phase].items())
    # rst_n low clears the decision register, so phase 2 takes the mid reference
    return f"""* trim loop gain, {phase} phase, {injection} injection
.include {header}
.include {netlist}
.include {stage}
.param tper=100n tp2=47.5n
.include {SUPPLY}
.include {ENV}

xdut {STAGE_PINS} lg_x lg_y elacas_loop
{pins(vdd, code, "DC 0")}
Vnpre vnpre 0 DC {VREFM}

* injection at the amplifier's input
Vlg lg_x lg_y DC 0 AC {voltage}
Ilg 0 lg_y DC 0 AC {current}
{dc_path}

.control
set wr_singlescale
set wr_vecnames
{clocks}
op
echo "loop_op vout $&v(vout) x $&v(lg_x)"
save v(lg_x) v(lg_y) v(vout) i(vlg)
ac {AC_SWEEP}
wrdata loop.txt v(lg_x) v(lg_y) v(vout) i(vlg)
.endc
.end
"""


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def run_deck(directory, name, deck):
    """Run one deck in ngspice as NAME.sp and check its log, NAME.log."""
    deck_path = directory / f"{name}.sp"
    log_path = directory / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=directory,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise TrimError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    found = FAILURE.search(text)
    if found:
        raise TrimError(f"{name}: ngspice reported '{found.group(0).strip()}', see {log_path}")
    return log_path, text


def simulate(directory, name, deck, output):
    """Run one deck and keep the file that it writes as NAME.txt."""
    result_path = directory / f"{name}.txt"
    for path in (directory / output, result_path):
        path.unlink(missing_ok=True)
    log_path, text = run_deck(directory, name, deck)
    if not (directory / output).is_file():
        raise TrimError(f"{name}: ngspice wrote no {output}, see {log_path}")
    os.replace(directory / output, result_path)
    return result_path, text


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def measure_step(path):
    t, vectors = measure.read_wrdata(path, ["v(phi2)", NEXT_CAP], min_rows=100)
    phi2, cap = vectors["v(phi2)"], vectors[NEXT_CAP]
    if abs(t[-1] - END) > 1e-12:
        raise MeasureError(f"{path}: record ends at {t[-1]:.4g} s, not {END:.4g} s")
    if t[0] < WARMUP - 1e-12:
        raise MeasureError(f"{path}: record starts at {t[0]:.4g} s, inside the warm-up conversion")
    edge = measure.crossing_time(t, phi2, "rise", after=WARMUP)
    final = float(cap[-1])
    overshoot = measure.residual_overshoot(t, cap, edge + READ_AFTER, t[-1], STEP)
    settle = measure.settle_time(t, cap, edge, final, BAND)
    peak = measure.peak_overshoot(t, cap, edge, final, STEP)
    return overshoot, settle, peak, measure.value_at(t, cap, edge), final


def sequence_read_times(sequence, t, vectors):
    """Reading time of each judged residue: fixed, or before the next stage's switch opens."""
    first = len(SEQUENCES[sequence]["warmup"])
    periods = range(first, len(sequence_conversions(sequence)))
    if not switch_read(sequence):
        return [k * SEQ_PERIOD + ENVS[SEQUENCES[sequence]["env"]]["read_ns"] * NS for k in periods]
    times = []
    for k in periods:
        # the enables switch about 50 ns into the period and again 47.5 ns later
        start = k * SEQ_PERIOD + 60 * NS
        opens = min(measure.crossing_time(t, vectors["v(nx)"], "fall", after=start),
                    measure.crossing_time(t, vectors["v(nxb)"], "rise", after=start))
        if not k * SEQ_PERIOD + 90 * NS < opens < (k + 1) * SEQ_PERIOD:
            raise MeasureError(f"the next stage's switch opens at {opens / NS:.3f} ns, outside period {k}'s phase-2 end")
        times.append(opens - READ_BEFORE)
    return times


def measure_sequence(sequence, path):
    """Worst error after the mean of the judged residues, and that mean in V."""
    t, vectors = measure.read_wrdata(path, sequence_vectors(sequence), min_rows=100)
    conversions = sequence_conversions(sequence)
    first = len(SEQUENCES[sequence]["warmup"])
    times = sequence_read_times(sequence, t, vectors)
    ideal = [residue for _, _, residue in conversions[first:]]
    return measure.residue_error(t, vectors[NEXT_CAP], times, ideal, SEQ_RANGE)


def measure_boost(path, plates):
    names = [f"v(xs.{plate})".lower() for plate in plates]
    t, vectors = measure.read_wrdata(path, names, min_rows=100)
    return measure.value_at(t, vectors[names[0]] - vectors[names[1]], t[-1])


def measure_loop(directory, phase, code, vdd, header, netlist, stage, notes):
    runs = {}
    for injection in ("v", "i"):
        name = f"loop_{phase}_{injection}"
        deck = loop_deck(phase, injection, code, vdd, header, netlist, stage)
        path, log = simulate(directory, name, deck, "loop.txt")
        found = re.search(r"loop_op vout (\S+) x (\S+)", log)
        if not found:
            raise TrimError(f"{name}: no operating point in the log")
        notes.append(f"{name}: operating point vout {found.group(1)} V, x {found.group(2)} V")
        runs[injection] = measure.read_wrdata(path, ["v(lg_x)", "v(lg_y)", "v(vout)", "i(vlg)"],
                                              complex_values=True, min_rows=100)

    return loop_figures(runs["v"], runs["i"])


def loop_figures(voltage_run, current_run):
    """Phase margin and low-frequency check from the two injection runs."""
    f, voltage = voltage_run
    f_current, current = current_run
    if not np.array_equal(f, f_current):
        raise TrimError("the injection runs have different frequencies")

    # i(vlg) flows from lg_x to lg_y inside the source; 1 A is injected into lg_y
    ix = -current["i(vlg)"]
    iy = ix - 1.0
    loop = measure.double_injection(voltage["v(lg_x)"], voltage["v(lg_y)"], ix, iy)
    crossover, margin = measure.phase_margin(f, loop)

    # low-frequency check: T against the amplifier's own gain in the same run
    gain = voltage["v(vout)"] / voltage["v(lg_x)"]
    admittance = -voltage["i(vlg)"] / voltage["v(lg_x)"]
    return {
        "margin": margin,
        "crossover_mhz": crossover / 1e6,
        "crossings": len(measure.unity_crossings(f, loop)),
        "loop_low_db": 20 * math.log10(abs(loop[0])),
        "amp_low_db": 20 * math.log10(abs(gain[0])),
        "beta_low": abs(loop[0] / gain[0]),
        "cin_pf": admittance[0].imag / (2 * math.pi * f[0]) * 1e12,
    }


# -----------------------------------------------------------------------------
# Procedure
# -----------------------------------------------------------------------------

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def figure(name, value):
    if not math.isfinite(value):
        raise TrimError(f"{name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def production_header(text, temp, vdd):
    """The corner's header moved to production test conditions.

    Process, passives and parameters such as iref_scale stay the corner's,
    and only the one .temp line and the one .param vdd line change. A header
    that sets either in any other way, or not to the corner's own value,
    fails rather than being guessed at.
    """
    lines = text.splitlines()
    temps = [i for i, line in enumerate(lines) if re.match(r"\s*\.temp\b", line, re.IGNORECASE)]
    supplies = [i for i, line in enumerate(lines)
                if re.match(r"\s*\.param\b.*(?<![\w.])vdd\s*=", line, re.IGNORECASE)]
    if len(temps) != 1:
        raise TrimError(f"the header has {len(temps)} .temp lines, not one")
    if len(supplies) != 1:
        raise TrimError(f"the header sets vdd on {len(supplies)} .param lines, not one")
    others = [line for line in lines if re.match(r"\s*\.(option|options|opt)\b.*\btemp\s*=", line, re.IGNORECASE)]
    if others:
        raise TrimError(f"the header sets the temperature in '{others[0].strip()}'")

    found_temp = re.fullmatch(r"\s*\.temp\s+(\S+)\s*", lines[temps[0]], re.IGNORECASE)
    found_vdd = re.fullmatch(r"\s*\.param\s+vdd\s*=\s*(\S+)\s*", lines[supplies[0]], re.IGNORECASE)
    if not found_temp or not found_vdd:
        raise TrimError(f"can't read '{lines[temps[0]].strip()}' and '{lines[supplies[0]].strip()}' of the header")
    try:
        header_temp, header_vdd = float(found_temp.group(1)), float(found_vdd.group(1))
    except ValueError:
        raise TrimError(f"the header's temperature {found_temp.group(1)} or vdd {found_vdd.group(1)} is no number") from None
    if abs(header_temp - temp) > 1e-9 or abs(header_vdd - vdd) > 1e-9:
        raise TrimError(f"the header is at {header_temp:g} C and {header_vdd:g} V, the corner at {temp:g} C and {vdd:g} V")

    lines[temps[0]] = f".temp {PROD_TEMP}"
    lines[supplies[0]] = f".param vdd={PROD_VDD}"
    return "\n".join(lines) + "\n"


def step_run(directory, name, code, vdd, header, netlist, notes):
    # each run writes its own record, since runs share the directory
    output = f"{name}.wr"
    path, _ = simulate(directory, name, step_deck(code, vdd, header, netlist, output), output)
    overshoot, settle, peak, start, final = measure_step(path)
    notes.append(f"{name}: next-stage capacitor {start:.6f} V at phi2, {final:.6f} V at the end, "
                 f"peak {peak:.3f}% of the step above it")
    return overshoot, settle, peak


def pooled(calls, workers):
    """Each call of {key: call}, at most `workers` at once, results by key.

    Results come back in the order of calls, whichever ends first. A failed
    call stops the calls not yet started and raises once the running ones
    have ended.
    """
    if workers < 1:
        raise TrimError(f"{workers} workers, fewer than one")
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = {key: pool.submit(call) for key, call in calls.items()}
        return {key: future.result() for key, future in futures.items()}
    finally:
        pool.shutdown(cancel_futures=True)


def step_runs(directory, names, vdd, header, netlist, notes, workers=1):
    """Headline steps of several codes, at most `workers` runs at once.

    names maps each code to its run's name, and results and notes come back
    in that order.
    """
    def one(code, name):
        own = []
        return step_run(directory, name, code, vdd, header, netlist, own), own

    results = pooled({code: partial(one, code, name) for code, name in names.items()}, workers)
    steps = {}
    for code, (step, own) in results.items():
        steps[code] = step
        notes.extend(own)
    return steps


def sequence_runs(sequences, directory, codes, vdd, header, netlist, notes, workers=1):
    """Each sequence of residues at each code, at most `workers` runs at once.

    Returns {sequence: {code: worst error}}, in the order of sequences and codes.
    """
    kit = None
    if any(switch_read(sequence) for sequence in sequences):
        try:
            library = Path(ctrl_netlist.kit_library())
        except ctrl_netlist.NetlistError as error:
            raise TrimError(f"the driven environment needs the kit's cells: {error}") from None
        kit = directory / "kit_cells.spice"
        kit.write_text(kit_cells(netlist.read_text(), DRIVEN_KIT, library))

    def one(sequence, code):
        name = f"{sequence}_c{code}"
        deck = sequence_deck(sequence, code, vdd, header, netlist, f"{name}.wr", kit)
        path, _ = simulate(directory, name, deck, f"{name}.wr")
        return measure_sequence(sequence, path)

    calls = {(sequence, code): partial(one, sequence, code) for sequence in sequences for code in codes}
    results = pooled(calls, workers)
    errors = {sequence: {} for sequence in sequences}
    for (sequence, code), (error, mean) in results.items():
        notes.append(f"{sequence}_c{code}: worst error {error:.4f}% after the mean, mean {mean * 1e3:+.3f} mV")
        errors[sequence][code] = error
    return errors


def production_search(directory, header, netlist, temp, vdd, notes, workers=1):
    """Each code's headline step at production conditions, and the chosen code.

    Returns whether the corner is itself at production conditions, each
    code's (residual overshoot, settling time, peak), and the code.
    """
    production_text = production_header(header.read_text(), temp, vdd)
    at_production = abs(temp - PROD_TEMP) < 1e-9 and abs(vdd - PROD_VDD) < 1e-9
    production = header
    if not at_production:
        production = directory / "header_production.spice"
        production.write_text(production_text)
    names = {code: f"prod_step_c{code}" for code in CODES}
    steps = step_runs(directory, names, PROD_VDD, production, netlist, notes, workers)
    code = measure.choose_code({code: step[0] for code, step in steps.items()})
    return at_production, steps, code


def main():
    header = Path(setting("SIGNOFF_HEADER"))
    netlist = Path(setting("SIGNOFF_NETLIST"))
    directory = Path(setting("SIGNOFF_DIR"))
    try:
        vdd = float(setting("SIGNOFF_VDD"))
        temp = float(setting("SIGNOFF_TEMP"))
    except ValueError as error:
        raise TrimError(f"corner setting is no number ({error})") from None
    for path in (header, netlist, STAGE, SUPPLY, ENV):
        if not path.is_file():
            raise TrimError(f"{path}: missing")
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(SPICEINIT)
    notes = []

    # code search on the headline step at production conditions
    at_production, steps, code = production_search(directory, header, netlist, temp, vdd, notes, WORKERS)
    overshoot = {step_code: step[0] for step_code, step in steps.items()}
    for step_code, (residual, settle, _) in steps.items():
        figure(f"prod_overshoot_pct_c{step_code}", residual)
        figure(f"prod_settle_ns_c{step_code}", settle / NS)
    figure("code", code)

    # noise on the readings, averaged and single
    reading_rms = 100.0 * READ_NOISE / math.sqrt(CONVERSIONS) / STEP
    single_rms = 100.0 * READ_NOISE / STEP
    figure("code_noise_agree_pct", measure.choice_agreement(overshoot, reading_rms, TRIALS, SEED))
    figure("code_noise_agree_single_pct", measure.choice_agreement(overshoot, single_rms, TRIALS, SEED))

    # codes that the noisy procedure picks
    picked = measure.picked_codes(overshoot, reading_rms, TRIALS, SEED)
    figure("code_set_low", min(picked))
    figure("code_set_high", max(picked))
    figure("code_set_count", len(picked))
    for picked_code, count in picked.items():
        figure(f"code_set_share_c{picked_code}", 100.0 * count / TRIALS)
        notes.append(f"noisy procedure: code {picked_code} in {count} of {TRIALS} trials")
    figure("reading_margin", measure.reading_margin(overshoot, code, reading_rms))

    # headline step at the corner with every picked code
    # The noiseless code is judged too, even in the unlikely case that no
    # noisy trial picks it, because it sets the loop-gain figures.
    judged = sorted(set(picked) | {code})
    if at_production:
        corner = {step_code: steps[step_code] for step_code in judged}
    else:
        names = {step_code: f"step_c{step_code}" for step_code in judged}
        corner = step_runs(directory, names, vdd, header, netlist, notes, WORKERS)
    settle = {step_code: step[1] for step_code, step in corner.items()}
    for step_code, value in settle.items():
        figure(f"settle_ns_c{step_code}", value / NS)
    worst = measure.worst_code(settle)
    figure("overshoot_pct", corner[code][0])
    figure("peak_pct", corner[code][2])
    figure("settle_ns", settle[worst] / NS)
    figure("settle_code", worst)

    # sequences of residues over the range at every judged code
    if setting("SIGNOFF_CORNER") in SEQ_CORNERS:
        runs = sequence_runs(list(SEQUENCES), directory, judged, vdd, header, netlist, notes, SEQ_WORKERS)
        for sequence, errors in runs.items():
            for step_code, value in errors.items():
                figure(f"{sequence}_error_pct_c{step_code}", value)
            worst = measure.worst_code(errors)
            figure(f"{sequence}_error_pct", errors[worst])
            figure(f"{sequence}_code", worst)

    # boost voltage that clocking leaves on a switch
    plates = boost_plates(netlist)
    path, _ = simulate(directory, "boost", boost_deck(vdd, header, netlist, plates), "boost.txt")
    boost = measure_boost(path, plates)
    figure("boost_v", boost)

    # loop gain at the production code
    held = directory / "cells_loop.spice"
    held.write_text(held_netlist(netlist, plates, boost))
    stage = directory / "elacas_loop.spice"
    stage.write_text(loop_stage(STAGE))
    for phase, suffix in (("amplify", ""), ("reset", "_reset")):
        result = measure_loop(directory, phase, code, vdd, header, held, stage, notes)
        figure(f"pm{suffix}_deg", result.pop("margin"))
        for key, value in result.items():
            figure(f"{key}{suffix}", value)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figure("cpu_s", children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime)
    (directory / "trim.log").write_text("\n".join(notes) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
