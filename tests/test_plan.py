# =============================================================================
# test_plan.py  tests of the frequency plan's run
# =============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402
import plan  # noqa: E402
from measure import MeasureError  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_model import bad_blocks_log  # noqa: E402
from model import ModelError  # noqa: E402
from plan import PlanError  # noqa: E402

CASES = ROOT / "tests" / "cases"
WIRES = {"x": 10e-15, "vout": 30e-15, "cb": 25e-15}
BAND = math.log(1 / 3e-4)


# -----------------------------------------------------------------------------
# Linear step
# -----------------------------------------------------------------------------

def figures(numerator, denominator):
    return plan.step_figures(*plan.step_terms(numerator, denominator))


@pytest.mark.parametrize("wu", [2 * math.pi * 50e6, 2 * math.pi * 100e6])
def test_single_pole_settles_in_ln_of_the_band_over_wu(wu):
    result = figures([wu], [1, wu])
    assert result["settle"] == pytest.approx(BAND / wu, rel=0.01)
    assert result["peak"] == pytest.approx(0.0, abs=1e-9)


def loop(**changes):
    """Transfer function quantities near the first circuit's at tt."""
    values = {"GM1": 126e-6, "G1": 0.8e-6, "C1": 0.39e-12, "GM2": 128e-6, "G2": 0.83e-6, "C2": 1.46e-12,
              "GM3": 668e-6, "GMF": 2835e-6, "GMO": 5308e-6, "GL": 82e-6, "CL": 2.4e-12, "BETA": 0.24}
    values.update(changes)
    return values


@pytest.mark.parametrize("cl", [2.4e-12, 4.8e-12])
def test_loop_without_inner_paths_has_one_pole_at_wu(cl):
    # with gm3 and gmf at zero and GL near zero, T = beta gmo / (s CL)
    result = plan.linear_step(loop(GM3=0.0, GMF=0.0, GL=1e-12, CL=cl))
    assert result["settle"] == pytest.approx(BAND * cl / (0.24 * 5308e-6), rel=0.01)


def test_zeros_with_equal_stage_loads():
    gm, g, c, gmf, gmo, gm3 = 100e-6, 1e-6, 0.5e-12, 3000e-6, 5000e-6, 300e-6
    result = plan.linear_step(loop(GM1=gm, G1=g, C1=c, GM2=gm, G2=g, C2=c, GMF=gmf, GMO=gmo, GM3=gm3))
    p, w1 = g / c, gm / c
    root = math.sqrt(gmf ** 2 - 4 * gmo * gm3)
    expected = sorted([-(p + w1 * (gmf - root) / (2 * gmo)), -(p + w1 * (gmf + root) / (2 * gmo))])
    assert sorted(result["zeros"].real) == pytest.approx(expected, rel=1e-6)
    assert np.all(result["zeros"].imag == 0)


@pytest.mark.parametrize("zeta", [0.3, 0.5])
def test_peak_of_a_second_order_loop(zeta):
    wn = 2 * math.pi * 80e6
    result = figures([wn ** 2], [1, 2 * zeta * wn, wn ** 2])
    assert result["peak"] == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=0.01)


def test_reading_of_a_first_order_step():
    # y = 1 - exp(-t / 20 ns): the reading is y(60 ns) - y(299.9 ns), negative
    tau = 20e-9
    result = figures([1 / tau], [1, 1 / tau])
    expected = 100 * (math.exp(-299.9e-9 / tau) - math.exp(-60e-9 / tau))
    assert result["reading"] == pytest.approx(expected, rel=1e-3)
    assert result["reading"] < 0


@pytest.mark.parametrize("ratio", [1.02, 0.98])
def test_doublet_tail_sets_the_settling_and_the_reading(ratio):
    # H = (p w / z) (s + z) / ((s + p)(s + w)): a tail -w (z - p) / (z (w - p)) exp(-p t)
    p, w = 2 * math.pi * 4e6, 2 * math.pi * 300e6
    z = ratio * p
    tail = -w * (z - p) / (z * (w - p))
    result = figures(np.array([1, z]) * p * w / z, np.polymul([1, p], [1, w]))
    assert result["settle"] == pytest.approx(math.log(abs(tail) / 3e-4) / p, rel=0.01)
    expected = 100 * tail * (math.exp(-p * 60e-9) - math.exp(-p * 299.9e-9))
    assert result["reading"] == pytest.approx(expected, rel=0.01)


def test_unstable_loop_fails():
    with pytest.raises(PlanError):
        figures([1e8], [1, -1e7, 1e16])


def test_improper_loop_fails():
    with pytest.raises(PlanError):
        figures([1, 1e8], [1, 1e8])


def test_negative_quantity_fails():
    with pytest.raises(PlanError):
        plan.linear_step(loop(GL=-1e-6))
    with pytest.raises(PlanError):
        plan.linear_step(loop(CL=math.nan))


def test_linear_parameters_load_and_feedback():
    params = {"GM1": 1.0, "G1": 2.0, "C1": 3.0, "GM2": 4.0, "G2": 5.0, "C2": 6.0, "GM3": 7.0, "GMF": 8.0,
              "GMO": 9.0, "GL13": 60e-6, "GL09": 1.0, "CS": 1e-12, "CF": 0.5e-12, "CX": 0.5e-12, "CL": 2e-12}
    extra = {"cl_held_pf": 1.5}
    held = plan.linear_parameters(params, extra, WIRES, fitted=False)
    fitted = plan.linear_parameters(params, extra, WIRES, fitted=True)
    assert held["BETA"] == pytest.approx(0.25)
    assert held["GL"] == pytest.approx(60e-6)
    assert held["CL"] == pytest.approx(1.5e-12 + 30e-15 + 0.5e-12 * 1.5 / 2)
    assert fitted["CL"] == pytest.approx(2e-12 + 0.5e-12 * 1.5 / 2)


def test_scaled_linear_quantities():
    result = plan.scaled(loop(), (0.5, 2.0, 1.0))
    assert result["GL"] == pytest.approx(41e-6)
    assert result["G1"] == pytest.approx(1.6e-6)
    assert result["G2"] == pytest.approx(0.83e-6)
    assert result["GM3"] == loop()["GM3"]


def test_format_roots():
    roots = np.array([-2 * math.pi * 1e6 * (40 + 30j), -2 * math.pi * 1e6 * 2.5, -2 * math.pi * 1e6 * (40 - 30j)])
    assert plan.format_roots(roots) == "-2.5 -40+-j30"


# -----------------------------------------------------------------------------
# Choices
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("readings, code", [
    ({3: 0.20, 4: -0.10, 5: 0.40}, 4),
    ({3: -0.10, 4: 0.20, 5: 0.40}, 3),
    ({3: 0.10, 4: -0.10}, 3),
    ({6: -0.30, 7: 0.05}, 7),
])
def test_production_code(readings, code):
    assert plan.production_code(readings) == code


def test_production_code_refuses_nan():
    with pytest.raises(MeasureError):
        plan.production_code({3: 0.1, 4: math.nan})


@pytest.mark.parametrize("settles, worst", [
    ({(0.5, 1.0, 1.0): 40e-9, (2.0, 1.0, 1.0): 30e-9}, (0.5, 1.0, 1.0)),
    ({(0.5, 1.0, 1.0): 30e-9, (2.0, 1.0, 1.0): 40e-9}, (2.0, 1.0, 1.0)),
    ({(2.0, 1.0, 1.0): 40e-9, (0.5, 1.0, 1.0): 40e-9}, (0.5, 1.0, 1.0)),
])
def test_worst_combination(settles, worst):
    assert plan.worst_combination(settles) == worst


@pytest.mark.parametrize("settles", [{}, {(1.0, 1.0, 1.0): math.nan}, {(1.0, 1.0, 1.0): 0.0},
                                     {(1.0, 1.0, 1.0): 30e-9, (2.0, 1.0, 1.0): math.inf}])
def test_worst_combination_fails(settles):
    with pytest.raises(PlanError):
        plan.worst_combination(settles)


# -----------------------------------------------------------------------------
# Figures and records
# -----------------------------------------------------------------------------

def test_parse_codes():
    assert plan.parse_codes(["tt=4", "ss=5,3"]) == {"tt": [4], "ss": [3, 5]}


@pytest.mark.parametrize("tokens", [["tt=8"], ["tt"], ["tt=4", "tt=5"], ["tt=4;5"], ["tt=-1"]])
def test_parse_codes_fails(tokens):
    with pytest.raises(PlanError):
        plan.parse_codes(tokens)


def test_check_point(tmp_path):
    (tmp_path / "point.txt").write_text((CASES / "plan_point.txt").read_text())
    plan.check_point(tmp_path, 27, 1.8)
    with pytest.raises(PlanError):
        plan.check_point(tmp_path, 125, 1.7)


@pytest.mark.parametrize("name", ["plan_point_garbled.txt", "plan_point_missing.txt", None])
def test_check_point_fails(tmp_path, name):
    if name:
        (tmp_path / "point.txt").write_text((CASES / name).read_text())
    with pytest.raises((PlanError, ModelError)):
        plan.check_point(tmp_path, 27, 1.8)


def point_folder(tmp_path, blocks=None, gain="model_gain.log", rows=101):
    """A code's folder with the model bench's case logs and a known loop;
    blocks, when given, is the text of the blocks log instead of the case's."""
    runs = tmp_path / "c4"
    runs.mkdir()
    (runs / "blocks.log").write_text(blocks if blocks is not None else (CASES / "model_blocks.log").read_text())
    if gain:
        (runs / "gain.log").write_text((CASES / gain).read_text())
    f = np.logspace(4, 9, rows)
    stages = {"GM1": 120e-6, "G1": 0.8e-6, "C1": 0.4e-12, "GM2": 130e-6, "G2": 0.9e-6, "C2": 1.6e-12,
              "GM3": 700e-6, "GMF": 2900e-6, "GMO": 5400e-6}
    gain = model.output_current(stages, f) / (60e-6 + 2j * np.pi * f * 2.4e-12)
    lines = ["frequency a_loop a_loop a1_loop a1_loop a2_loop a2_loop"]
    lines += [f"{x:.8e} {g.real:.8e} {g.imag:.8e} 1 0 1 0" for x, g in zip(f, gain)]
    (runs / "blocks_loop.txt").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_point_parameters(tmp_path):
    params, extra = plan.point_parameters(point_folder(tmp_path), 4, WIRES)
    assert params["GM3"] == pytest.approx(693e-6)  # the case log's gm3 at 10 MHz
    assert params["GL13"] == pytest.approx(60e-6)
    assert extra["cl_held_pf"] == pytest.approx(2 - params["CF"] * 1e12)


@pytest.mark.parametrize("changes", [{"blocks": bad_blocks_log("garbled")}, {"blocks": bad_blocks_log("missing")},
                                     {"gain": None}, {"rows": 20}])
def test_point_parameters_fail(tmp_path, changes):
    with pytest.raises((PlanError, ModelError, MeasureError)):
        plan.point_parameters(point_folder(tmp_path, **changes), 4, WIRES)


def test_scaled_parameters_keep_the_rest():
    params = {"G1": 1e-6, "G2": 2e-6, "GM3": 7e-4, "CL": 2e-12, **{f"GL{level}": 60e-6 for level in model.LEVELS}}
    result = plan.scaled_parameters(params, (2.0, 0.5, 1.0))
    assert all(result[f"GL{level}"] == pytest.approx(120e-6) for level in model.LEVELS)
    assert result["G1"] == pytest.approx(0.5e-6) and result["G2"] == pytest.approx(2e-6)
    assert result["GM3"] == 7e-4 and result["CL"] == 2e-12
    assert params["G1"] == 1e-6


def write_record(path, tau=5e-9, end=plan.READ_END, start=300e-9):
    # phi2's 50% point 50 ns into the conversion, then a step of 0.5 V to 1.3 V
    t = start + np.arange(0, 50e-9 + end + 1e-13, 0.1e-9)
    edge = start + 50e-9
    phi2 = np.clip((t - edge + 0.1e-9) / 0.2e-9, 0, 1) * 1.8
    cap = np.where(t < edge, 0.85, 1.3 - 0.5 * np.exp(-np.clip(t - edge, 0, None) / tau))
    lines = [" time v(phi2) v(nload)"] + [f"{a:.10e} {b:.10e} {c:.10e}" for a, b, c in zip(t, phi2, cap)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("tau", [5e-9, 2.5e-9])
def test_measure_headline(tmp_path, tau):
    result = plan.measure_headline(write_record(tmp_path / "record.txt", tau))
    assert result["settle"] == pytest.approx(tau * math.log(0.5 / 150e-6), rel=0.01)
    assert result["peak"] <= 0


def test_measure_headline_wrong_length_fails(tmp_path):
    with pytest.raises(MeasureError):
        plan.measure_headline(write_record(tmp_path / "record.txt", end=200e-9))


@pytest.mark.parametrize("old, new", [("1.8000000000e+00", "1,8"), ("v(nload)", "v(vout)"),
                                      ("1.3000000000e+00", "nan")])
def test_measure_headline_garbled_fails(tmp_path, old, new):
    record = write_record(tmp_path / "record.txt")
    lines = record.read_text().splitlines()
    lines = [line.replace(old, new) if number in (0, len(lines) - 1) else line for number, line in enumerate(lines)]
    record.write_text("\n".join(lines) + "\n")
    assert new in record.read_text()
    with pytest.raises(MeasureError):
        plan.measure_headline(record)


# -----------------------------------------------------------------------------
# Run and report
# -----------------------------------------------------------------------------

def test_config_copy_adds_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(plan, "WORK", tmp_path)
    text = plan.config_copy("copy", "python3 scripts/plan.py extract --production").read_text()
    assert text.startswith(plan.CONFIG.read_text())
    assert 'name    = "plan"' in text and "extract --production" in text


def test_config_copy_refuses_a_second_bench(tmp_path, monkeypatch):
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "plan"\n')
    monkeypatch.setattr(plan, "CONFIG", config)
    monkeypatch.setattr(plan, "WORK", tmp_path)
    with pytest.raises(PlanError):
        plan.config_copy("copy", "true")


def test_failed_row_carries_no_figure():
    row = plan.failed_row({"name": "ss_hot", "process": "ss"}, "stage", "vvp: error\n at line 3")
    assert row["status"] == "failed: vvp: error at line 3"
    assert all(row[field] == "" for field in plan.FIELDS if field not in ("corner", "process", "model", "status"))
    text = plan.report({"ss": "no such file"}, [row], 40e-9, True, ["signoff sim exited with 1"])
    assert "ss_hot   stage   failed: vvp: error at line 3" in text
    assert "Failed: signoff sim exited with 1" in text


def test_report_names_a_code_at_the_range_end():
    rising = {code: 0.1 - 0.01 * code for code in plan.CODES}
    crossing = {code: 0.04 - 0.01 * code for code in plan.CODES}
    text = plan.report({"tt": {"linear": (rising, 7), "stage": (crossing, 4)}}, [], 40e-9, True)
    assert "range's end: tt linear." in text


def test_corners_of_the_specification():
    names = [corner["name"] for corner in plan.corners()]
    assert names[0] == "tt" and len(names) == len(set(names)) >= 3
    assert plan.settling_limit() > 0


def test_plan_testbench_records_both_steps(tmp_path):
    image = tmp_path / "plan.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", "elacas_model_plan_tb", "-o", str(image),
                    str(ROOT / "rtl" / "elacas_ctrl.sv"), str(ROOT / "model" / "elacas_model.sv"), str(plan.PLAN_TB)],
                   check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    for record in plan.SEQUENCES.values():
        result = plan.measure_headline(tmp_path / record)
        assert 5e-9 < result["settle"] < 300e-9
