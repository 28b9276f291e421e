# =============================================================================
# test_plot_datasheet.py  tests of the datasheet plots' readers
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plot_datasheet  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402

CASES = ROOT / "tests" / "cases"
NAMES = ["code", "settle_ns", "pm_deg"]
NS = 1e-9


def write_wrdata(path, scale_name, scale, vectors):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    header, columns = [scale_name], [scale]
    for name, values in vectors.items():
        if np.iscomplexobj(values):
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(values)
    rows = [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


# -----------------------------------------------------------------------------
# Figures in a log
# -----------------------------------------------------------------------------

def test_read_figures():
    found = plot_datasheet.read_figures(CASES / "plot_figures.txt", NAMES)
    assert found == {"code": 3, "settle_ns": 38.3694, "pm_deg": 61.25}


@pytest.mark.parametrize("name", ["absent.txt", "plot_figures_garbled.txt", "plot_figures_twice.txt",
                                  "plot_figures_nan.txt"])
def test_read_figures_bad_file(name):
    with pytest.raises(PlotError):
        plot_datasheet.read_figures(CASES / name, NAMES)


def test_read_figures_missing_name():
    with pytest.raises(PlotError, match="crossover_mhz"):
        plot_datasheet.read_figures(CASES / "plot_figures.txt", NAMES + ["crossover_mhz"])


def test_run_dir_needs_extracted_core(tmp_path):
    directory = tmp_path / "plots_ss_hot" / "spec" / "trim" / "ss_hot"
    directory.mkdir(parents=True)
    with pytest.raises(PlotError):
        plot_datasheet.run_dir(tmp_path, "trim", "ss_hot")
    (directory / "cells.spice").write_text("* elacas_core\n.subckt elacas_core x\n.ends\n")
    with pytest.raises(PlotError):
        plot_datasheet.run_dir(tmp_path, "trim", "ss_hot")
    (directory / "cells.spice").write_text(f"*\n{plot_datasheet.EXTRACTED}\n.subckt elacas_core x\n.ends\n")
    assert plot_datasheet.run_dir(tmp_path, "trim", "ss_hot") == directory
    gain = tmp_path / "plots_gain_tt" / "spec" / "gain" / "tt"
    gain.mkdir(parents=True)
    (gain / "cells.spice").write_text(f"{plot_datasheet.EXTRACTED}\n")
    assert plot_datasheet.run_dir(tmp_path, "gain", "tt") == gain


# -----------------------------------------------------------------------------
# Step
# -----------------------------------------------------------------------------

def test_step_record_choice(tmp_path):
    (tmp_path / "prod_step_c2.txt").write_text("")
    assert plot_datasheet.step_record(tmp_path, 2).name == "prod_step_c2.txt"
    (tmp_path / "header_production.spice").write_text("")
    with pytest.raises(PlotError):
        plot_datasheet.step_record(tmp_path, 2)
    (tmp_path / "step_c2.txt").write_text("")
    assert plot_datasheet.step_record(tmp_path, 2).name == "step_c2.txt"
    with pytest.raises(PlotError):
        plot_datasheet.step_record(tmp_path, 3)


def step_case(directory, settle_ns):
    """phi2 rises at 450 ns and falls at 700 ns; the load settles with 5 ns from 0.8 V to 1.3 V."""
    t = np.arange(400e-9, 749.9e-9, 0.05e-9)
    phi2 = np.interp(t, [0, 449.9e-9, 450.1e-9, 699.9e-9, 700.1e-9, 1], [0, 0, 1.8, 1.8, 0, 0])
    after = np.clip(t - 450e-9, 0, None)
    load = 1.3 - 0.5 * np.exp(-after / 5e-9)
    write_wrdata(directory / "step_c4.txt", "time", t, {"v(phi2)": phi2, "v(nload)": load})
    # settle_ns is the worst over the picked codes, and settle_ns_c4 the code's own
    (directory / "command.log").write_text(f"code = 4\novershoot_pct = 0.01\nsettle_ns_c3 = 20.2789\n"
                                           f"settle_ns_c4 = {settle_ns}\nsettle_ns = 81.1157\n")


def test_step_curve(tmp_path):
    expected = 5 * math.log(0.5 / 150e-6)
    step_case(tmp_path, f"{expected:.6g}")
    code, settle, after, load = plot_datasheet.step_curve(tmp_path)
    assert code == 4
    assert settle == pytest.approx(expected, abs=0.005)
    assert np.interp(0.0, after, load) == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("printed", ["20.2789", "81.1157", "58.1"])
def test_step_curve_other_run(tmp_path, printed):
    step_case(tmp_path, printed)
    with pytest.raises(PlotError):
        plot_datasheet.step_curve(tmp_path)


def test_step_curve_needs_the_code_settling(tmp_path):
    step_case(tmp_path, "58.1")
    log = tmp_path / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if not line.startswith("settle_ns_c4")) + "\n")
    with pytest.raises(PlotError):
        plot_datasheet.step_curve(tmp_path)


# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------

def loop_case(directory, flip_current=False):
    """Amplifier of gain A into x (1 pF) and 10 kohm out of y; the true loop gain is A/(1 + jwCR)."""
    f = np.logspace(3, 10, 281)
    s = 2j * math.pi * f
    gain = 1e4 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 3e7)))
    admittance, resistance = s * 1e-12, 1e4
    ratio = admittance * resistance

    # voltage run: v(lg_x) - v(lg_y) = 1
    vx = 1 / (1 + gain + ratio)
    voltage = {"v(lg_x)": vx, "v(lg_y)": vx - 1, "v(vout)": -gain * vx, "i(vlg)": -vx * admittance}
    # current run: 1 A into lg_y, and no voltage across the source
    v = 1 / (admittance + (1 + gain) / resistance)
    current = {"v(lg_x)": v, "v(lg_y)": v, "v(vout)": -gain * v, "i(vlg)": -v * admittance}
    if flip_current:
        current["i(vlg)"] = -current["i(vlg)"]
    write_wrdata(directory / "loop_amplify_v.txt", "frequency", f, voltage)
    write_wrdata(directory / "loop_amplify_i.txt", "frequency", f, current)
    return f, gain / (1 + ratio)


def true_margin(loop_of):
    f = np.logspace(6, 9, 300001)
    loop = loop_of(f)
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return f[index], 180 + math.degrees(np.angle(loop[index]))


def test_loop_gain(tmp_path):
    f, expected = loop_case(tmp_path)
    f_read, loop = plot_datasheet.loop_gain(tmp_path)
    assert np.allclose(f_read, f)
    assert np.allclose(loop, expected, rtol=1e-6)


def analytic_loop(f):
    s = 2j * math.pi * f
    return 1e4 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 3e7)) * (1 + s * 1e-8))


def test_loop_curve(tmp_path):
    loop_case(tmp_path)
    crossover, margin = true_margin(analytic_loop)
    (tmp_path / "command.log").write_text(f"pm_deg = {margin:.6g}\ncrossover_mhz = {crossover / 1e6:.6g}\n")
    found_crossover, found_margin, _, _ = plot_datasheet.loop_curve(tmp_path)
    assert found_margin == pytest.approx(margin, abs=0.01)
    assert found_crossover == pytest.approx(crossover, rel=1e-4)


@pytest.mark.parametrize("margin_shift, crossover_scale", [(1.0, 1.0), (0.0, 2.0), (0.0, 0.5)])
def test_loop_curve_other_run(tmp_path, margin_shift, crossover_scale):
    loop_case(tmp_path)
    crossover, margin = true_margin(analytic_loop)
    (tmp_path / "command.log").write_text(f"pm_deg = {margin + margin_shift:.6g}\n"
                                          f"crossover_mhz = {crossover * crossover_scale / 1e6:.6g}\n")
    with pytest.raises(PlotError):
        plot_datasheet.loop_curve(tmp_path)


def test_loop_gain_current_sign(tmp_path):
    _, expected = loop_case(tmp_path, flip_current=True)
    _, loop = plot_datasheet.loop_gain(tmp_path)
    assert not np.allclose(loop, expected, rtol=1e-3)


def test_loop_gain_missing_run(tmp_path):
    loop_case(tmp_path)
    (tmp_path / "loop_amplify_i.txt").unlink()
    with pytest.raises(plot_datasheet.MeasureError):
        plot_datasheet.loop_gain(tmp_path)


def test_loop_gain_other_sweep(tmp_path):
    loop_case(tmp_path)
    text = (tmp_path / "loop_amplify_i.txt").read_text().splitlines()
    (tmp_path / "loop_amplify_i.txt").write_text("\n".join(text[:1] + text[2:]) + "\n")
    with pytest.raises(PlotError):
        plot_datasheet.loop_gain(tmp_path)


def test_worst_corners():
    margins = {"tt": 50.0, "ss_cold": 70.0, "ss_hot": 60.0, "ff_cold": 65.0, "ff_hot": 55.0}
    assert plot_datasheet.worst_corners(margins) == ["ff_hot", "ss_hot"]
    assert plot_datasheet.worst_corners(dict(reversed(margins.items()))) == ["ff_hot", "ss_hot"]
    swapped = dict(margins, ss_hot=55.0, ff_hot=60.0)
    assert plot_datasheet.worst_corners(swapped) == ["ss_hot", "ff_hot"]
    with pytest.raises(PlotError):
        plot_datasheet.worst_corners({"tt": 50.0, "ss_hot": 60.0})


# -----------------------------------------------------------------------------
# DC gain
# -----------------------------------------------------------------------------

def test_gain_curve(tmp_path):
    (tmp_path / "run.log").write_text("gain_05_db = 86.5\ngain_07_db = 92\ngain_09_db = 95\n"
                                      "gain_11_db = 93\ngain_13_db = 88.25\ndc_gain_db = 86.5\ngain_137_db = 85\n")
    levels, gains = plot_datasheet.gain_curve(tmp_path)
    assert levels == [0.5, 0.7, 0.9, 1.1, 1.3]
    assert gains == [86.5, 92, 95, 93, 88.25]


def test_gain_curve_other_least(tmp_path):
    (tmp_path / "run.log").write_text("gain_05_db = 86.5\ngain_07_db = 92\ngain_09_db = 95\n"
                                      "gain_11_db = 93\ngain_13_db = 88.25\ndc_gain_db = 88.25\n")
    with pytest.raises(PlotError):
        plot_datasheet.gain_curve(tmp_path)


def test_gain_curve_missing_level(tmp_path):
    (tmp_path / "run.log").write_text("gain_05_db = 86.5\ngain_07_db = 92\ngain_09_db = 95\n"
                                      "gain_13_db = 88.25\ndc_gain_db = 86.5\n")
    with pytest.raises(PlotError):
        plot_datasheet.gain_curve(tmp_path)
