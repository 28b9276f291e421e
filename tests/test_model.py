# =============================================================================
# test_model.py  tests of the model bench's extraction, figures and ramp
# =============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402
import model_ramp  # noqa: E402
from model import ModelError  # noqa: E402
from model_ramp import RampError  # noqa: E402

CASES = ROOT / "tests" / "cases"
WIRES = {"x": 10e-15, "vout": 30e-15, "cb": 25e-15}


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def test_blocks_deck_sets_the_code():
    lines = model.blocks_deck((CASES / "model_blocks.sp").read_text(), 6, 1.3, "/h/header.spice",
                              "/n/cells.spice").splitlines()
    assert lines[0] == "* blocks stand-in: trim code and output level as parameters"
    assert lines[1:4] == [".include /h/header.spice", ".include /n/cells.spice", f".include {model.AMP}"]
    assert ".param code=6" in lines and ".param code=4" not in lines
    assert ".param level=1.3" in lines and ".param level=0.9" not in lines
    assert not any("../cells/" in line for line in lines)


def test_blocks_deck_without_code_fails():
    with pytest.raises(ModelError):
        model.blocks_deck((CASES / "model_blocks_nocode.sp").read_text(), 6, 1.3, "h", "n")


@pytest.mark.parametrize("code, levels", [
    (5, ["{vdd}", "0", "{vdd}", "0", "{vdd}", "0"]),
    (2, ["0", "{vdd}", "0", "{vdd}", "0", "{vdd}"]),
])
def test_gain_deck_levels(code, levels):
    lines = model.gain_deck((CASES / "model_gain.sp").read_text(), code, "h", "n").splitlines()
    sources = [line for line in lines if line.startswith("Vtr")]
    names = ["Vtr0 tr0 0", "Vtr1 tr1 0", "Vtr2 tr2 0", "Vtr0b tr0_b 0", "Vtr1b tr1_b 0", "Vtr2b tr2_b 0"]
    assert sources == [f"{name} {level}" for name, level in zip(names, levels)]
    assert not any("../cells/" in line for line in lines)


def test_gain_deck_missing_source_fails():
    with pytest.raises(ModelError):
        model.gain_deck((CASES / "model_gain_missing.sp").read_text(), 4, "h", "n")


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def test_read_blocks_figures():
    figures = model.read_figures((CASES / "model_blocks.log").read_text(), model.BLOCK_FIGURES, "case")
    assert figures["gmo_us"] == 5400
    assert figures["i1_min_ua"] == -17
    assert figures["gain_cl"] == 2.0004


# Each bad blocks log is the good case log with one defect, made here, so that
# it carries every other figure and fails for its own defect alone.
BAD_BLOCKS = {
    "missing": ("gain_cl = 2.0004\n", ""),
    "garbled": ("gmo_us = 5400\n", "gmo_us = 5.4e-3x\n"),
    "nan": ("c2_held_pf = 1.6\n", "c2_held_pf = nan\n"),
    "twice": ("gm3_us = 700\n", "gm3_us = 700\ngm3_us = 710\n"),
}


def bad_blocks_log(defect):
    """The blocks case log with one defect of BAD_BLOCKS."""
    good = (CASES / "model_blocks.log").read_text()
    old, new = BAD_BLOCKS[defect]
    assert good.count(old) == 1, f"{old!r} is not once in the case log"
    return good.replace(old, new)


@pytest.mark.parametrize("defect, message", [
    ("missing", "0 lines of 'gain_cl"),
    ("garbled", "gmo_us is '5.4e-3x'"),
    ("nan", "c2_held_pf is nan"),
    ("twice", "2 lines of 'gm3_us"),
])
def test_read_blocks_figures_fails(defect, message):
    with pytest.raises(ModelError, match=re.escape(message)):
        model.read_figures(bad_blocks_log(defect), model.BLOCK_FIGURES, defect)


def test_read_wires():
    wires = model.read_wires(CASES / "model_stage.spice")
    assert wires == pytest.approx({"x": 10e-15, "vout": 30e-15, "cb": 25e-15})


@pytest.mark.parametrize("name", ["model_stage_no_x.spice", "model_stage_twice.spice"])
def test_read_wires_fails(name):
    with pytest.raises(ModelError):
        model.read_wires(CASES / name)


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def known_loop(params, load, f):
    """The blocks loop's gain of a model with output capacitance `load`."""
    total = load + params["CF"] * params["CS"] / (params["CF"] + params["CS"])
    return model.output_current(params, f) / (params["GL13"] + 2j * np.pi * f * total)


A0 = 10 ** (86 / 20)
HELD_X = (0.601 + 1 + 0.499) * 1e-12
CF = (1e-12 - 2.0004 * HELD_X / A0) / 2.0004


def stand_in():
    """Parameters of the case log that the loop's gain depends on."""
    return {"GM1": 118e-6, "G1": 0.8e-6 * 118 / 120, "C1": 0.4e-12, "GM2": 117e-6, "G2": 0.9e-6 * 117 / 130,
            "C2": 1.6e-12, "GM3": 693e-6, "GMF": 2610e-6, "GMO": 5450e-6, "GL13": 60e-6, "CS": 1e-12, "CF": CF}


def case_parameters(load=2.0e-12):
    blocks = model.read_figures((CASES / "model_blocks.log").read_text(), model.BLOCK_FIGURES, "case")
    gains = model.read_figures((CASES / "model_gain.log").read_text(), model.GAIN_FIGURES, "case")
    f = np.logspace(4, 9, 101)
    params, _ = model.model_parameters(blocks, gains, WIRES, f, known_loop(stand_in(), load, f), 4)
    return blocks, gains, f, params


def test_parameters_from_the_case_log():
    _, _, _, params = case_parameters()
    # transconductances at 10 MHz, each inner stage's conductance scaled with
    # its gm so that its gain at 1 kHz stays
    assert params["GM1"] == pytest.approx(118e-6)
    assert params["GM2"] == pytest.approx(117e-6)
    assert params["GM3"] == pytest.approx(693e-6)
    assert params["GMF"] == pytest.approx(2610e-6)
    assert params["GMO"] == pytest.approx(5450e-6)
    assert params["GM1"] / params["G1"] == pytest.approx(120 / 0.8)
    assert params["GM2"] / params["G2"] == pytest.approx(130 / 0.9)
    assert params["G2"] == pytest.approx(0.9e-6 * 0.9)
    assert params["C2"] == pytest.approx(1.6e-12)
    assert params["CN"] == pytest.approx(1e-12)

    # Cf from the closed-loop gain with A0 of 86 dB at 1.3 V, and the rest of x in Cx
    assert params["CF"] == pytest.approx(CF, rel=1e-9)
    assert params["CF"] == pytest.approx(1e-12 / 2.0004, rel=1e-4)
    assert params["CX"] == pytest.approx(HELD_X - 1e-12 - CF + 10e-15, rel=1e-9)
    assert params["CB"] == pytest.approx(25e-15)

    # conductance follows the gain bench from the blocks bench's 1.3 V: 20 dB
    # more gain is a tenth, 14 dB a fifth
    assert params["VOP"] == pytest.approx(1.3)
    assert params["GL13"] == pytest.approx(60e-6)
    assert params["GL09"] == pytest.approx(6e-6)
    assert params["GL07"] == pytest.approx(6e-6)
    assert params["GL11"] == pytest.approx(60e-6 * 10 ** (-14 / 20))
    assert params["GL05"] == pytest.approx(60e-6 * 10 ** (-14 / 20))

    # limits keep their sides
    assert params["IOHI"] == pytest.approx(600e-6) and params["IOLO"] == pytest.approx(-660e-6)
    assert params["I3HI"] == pytest.approx(125e-6) and params["I3LO"] == pytest.approx(-110e-6)


@pytest.mark.parametrize("load", [1.5e-12, 3.0e-12])
def test_fit_load_recovers_the_capacitance(load):
    _, _, _, params = case_parameters(load)
    assert params["CL"] == pytest.approx(load + 30e-15, rel=2e-3)


def test_crossover_of_an_integrator():
    f = np.logspace(4, 9, 201)
    gain = 1e8 / (2j * np.pi * f) * 2 * np.pi
    assert model.crossover(f, gain, 0.25) == pytest.approx(25e6, rel=1e-3)


def test_crossover_fails_without_a_crossing():
    f = np.logspace(4, 9, 201)
    with pytest.raises(ModelError):
        model.crossover(f, np.full(f.size, 10.0), 1.0)
    with pytest.raises(ModelError):
        model.crossover(f, np.full(f.size, 0.5), 1.0)


@pytest.mark.parametrize("name, value, message", [
    ("gm2_10mhz_us", 0.0, "gm2_10mhz_us is 0"),
    ("gmf_10mhz_us", -2610.0, "gmf_10mhz_us is -2610"),
    ("cn_pf", 0.0, "next stage's capacitor"),
    ("cn_pf", 2.5, "does not hold CN and CC"),
    ("i3_min_ua", 5.0, "i3 limits"),
])
def test_parameters_fail_on_a_bad_figure(name, value, message):
    blocks = model.read_figures((CASES / "model_blocks.log").read_text(), model.BLOCK_FIGURES, "case")
    gains = model.read_figures((CASES / "model_gain.log").read_text(), model.GAIN_FIGURES, "case")
    blocks[name] = value
    f = np.logspace(4, 9, 101)
    with pytest.raises(ModelError, match=re.escape(message)):
        model.model_parameters(blocks, gains, WIRES, f, known_loop(stand_in(), 2e-12, f), 4)


def test_params_text_lists_every_parameter():
    _, _, _, params = case_parameters()
    text = model.params_text(params, 5)
    for name, _, _ in model.PARAMETERS:
        assert f".{name:<5}(" in text
    assert text.rstrip().endswith(".CODE (5)")


# -----------------------------------------------------------------------------
# Settling error
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("model_ns, spice_ns, error", [(44.0, 40.0, 10.0), (36.0, 40.0, 10.0),
                                                       (40.0, 44.0, 100 * 4 / 44), (80.0, 40.0, 100.0)])
def test_settle_error(model_ns, spice_ns, error):
    assert model.settle_error(model_ns * 1e-9, spice_ns * 1e-9) == pytest.approx(error)


@pytest.mark.parametrize("model_s, spice_s", [(0.0, 40e-9), (40e-9, -1e-9), (math.nan, 40e-9), (40e-9, math.inf)])
def test_settle_error_fails(model_s, spice_s):
    with pytest.raises(ModelError):
        model.settle_error(model_s, spice_s)


# -----------------------------------------------------------------------------
# Ramp linearity
# -----------------------------------------------------------------------------

def ramp_case(gain=2.0, spikes=()):
    vin = np.linspace(0.5, 1.3, 1001)
    bits = np.array([(1 if v > 0.95 else 0, 1 if v < 0.75 else 0) for v in vin])
    reference = np.array([model_ramp.REFERENCES[(p, n)] for p, n in bits])
    vout = 0.8 + gain * (vin - reference)
    for index, lsb in spikes:
        vout[index] += lsb * gain * model_ramp.LSB
    return vin, bits, vout


def test_linearity_of_a_straight_stage():
    result = model_ramp.linearity(*ramp_case())
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["deviation_lsb"] < 1e-6


def test_gain_error_of_a_low_gain():
    vin, bits, _ = ramp_case()
    reference = np.array([model_ramp.REFERENCES[(p, n)] for p, n in bits])
    # 0.1% low in the gain about the mid reference, so each segment is offset
    vout = 0.8 + 2.0 * (1 - 1e-3) * (vin - 0.85) - 2.0 * (reference - 0.85)
    result = model_ramp.linearity(vin, bits, vout)
    assert result["gain_error_pct"] == pytest.approx(-0.1, rel=1e-6)
    assert result["deviation_lsb"] < 1e-6


@pytest.mark.parametrize("peak, sign", [(2.0, -1), (-2.0, 1)])
def test_linearity_of_a_bow(peak, sign):
    vin, bits, vout = ramp_case()
    bow = peak * model_ramp.LSB * (1 - ((vin - 0.9) / 0.4) ** 2)
    result = model_ramp.linearity(vin, bits, vout + 2.0 * bow)
    # a parabola less its least-squares line, a constant of 2/3 of its peak,
    # is furthest from it at the range ends, by 2/3 of the peak
    assert result["deviation_lsb"] == pytest.approx(abs(peak) * 2 / 3, rel=0.01)
    assert math.copysign(1, result["deviation_signed_lsb"]) == sign


@pytest.mark.parametrize("spikes, worst, sign", [(((100, 2.0), (800, -3.0)), 3.0, -1),
                                                 (((100, 3.0), (800, -2.0)), 3.0, 1),
                                                 (((100, -3.0), (800, 2.0)), 3.0, -1)])
def test_linearity_takes_the_largest_deviation(spikes, worst, sign):
    result = model_ramp.linearity(*ramp_case(spikes=spikes))
    assert result["deviation_lsb"] == pytest.approx(worst, rel=0.01)
    assert math.copysign(1, result["deviation_signed_lsb"]) == sign


def test_read_ramp_case(tmp_path):
    vin, bits, vout = ramp_case()
    path = tmp_path / "ramp.csv"
    rows = ["conversion,vin,dac_p,dac_n,vout"]
    rows += [f"{k},{v:.9f},{p},{n},{o:.9f}" for k, (v, (p, n), o) in enumerate(zip(vin, bits, vout))]
    path.write_text("\n".join(rows) + "\n")
    read_vin, read_bits, read_vout = model_ramp.read_ramp(path)
    assert read_vin.size == 1001 and read_bits[0].tolist() == [0, 1] and read_bits[-1].tolist() == [1, 0]
    assert read_vout == pytest.approx(vout, abs=1e-9)


@pytest.mark.parametrize("name", ["model_ramp_garbled.csv", "model_ramp_header.csv", "model_ramp_nan.csv",
                                  "model_ramp_bits.csv", "model_ramp_flat.csv", "model_ramp_truncated.csv",
                                  "no_such_ramp.csv"])
def test_read_ramp_fails(name):
    with pytest.raises(RampError):
        model_ramp.read_ramp(CASES / name, least=3)


def test_read_ramp_too_short_fails():
    with pytest.raises(RampError):
        model_ramp.read_ramp(CASES / "model_ramp_short.csv")


def test_bench_figures():
    figures = model_ramp.bench_figures(CASES / "model_command.log")
    assert figures == {"code": 4, "model_settle_ns": 44.8, "spice_settle_ns": 39.4525, "settle_error_pct": 13.552}


@pytest.mark.parametrize("name", ["model_command_badcode.log", "model_command_missing.log", "no_such.log"])
def test_bench_figures_fail(name):
    with pytest.raises(RampError):
        model_ramp.bench_figures(CASES / name)


# -----------------------------------------------------------------------------
# Model in Icarus
# -----------------------------------------------------------------------------

def test_model_holds_charge_and_follows_the_code(tmp_path):
    image = tmp_path / "hold.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "elacas_model.sv"),
                    str(CASES / "model_hold_tb.sv")], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0
    assert "checks = 11" in run.stdout
    assert "failures = 0" in run.stdout, run.stdout


# -----------------------------------------------------------------------------
# Capacitor units of the blocks bench
# -----------------------------------------------------------------------------
# The blocks bench measures Cs, Cf, CC and the next stage's capacitor on units
# of its own, so each unit must keep the size of the capacitor that the model
# takes it for.

def mim_size(text, name):
    found = re.findall(rf"^{name}\s.*?sky130_fd_pr__cap_mim_m3_1\s+W=(\S+)\s+L=(\S+)", text, re.MULTILINE)
    assert len(found) == 1, f"{name}: {len(found)} MIM lines"
    return found[0]


@pytest.mark.parametrize("unit, path, name", [
    ("XCSu", "cells/elacas.spice", "XCS1"),
    ("XCSu", "cells/elacas.spice", "XCS2"),
    ("XCFu", "cells/elacas.spice", "XCF"),
    ("XCCu", "cells/elacas_amp.spice", "XCC"),
    ("XCNu", "benches/lib/stage_env.sp", "XCnext"),
    ("XCNu", "benches/lib/stage_env_driven.sp", "XCnext"),
])
def test_blocks_units_match_the_stage(unit, path, name):
    blocks = (ROOT / "benches" / "blocks.sp").read_text()
    stage = (ROOT / path).read_text()
    assert mim_size(blocks, unit) == mim_size(stage, name)


def test_mim_size_fails_on_a_missing_unit():
    with pytest.raises(AssertionError):
        mim_size("XCSu a 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1\n", "XCCu")
