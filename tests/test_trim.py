# =============================================================================
# test_trim.py  tests of the trim bench's decks, netlists and figures
# =============================================================================

import math
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402
from trim import TrimError  # noqa: E402

CASES = ROOT / "tests" / "cases"
NS = 1e-9


# -----------------------------------------------------------------------------
# Loop-gain copy of the stage
# -----------------------------------------------------------------------------

def test_loop_stage():
    lines = trim.loop_stage(CASES / "trim_stage.spice").splitlines()
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    assert subckts == [".subckt elacas_loop vdd vss vin vout vcmx vrefp vrefm vrefn iref phi1 phi1e phi2 "
                       "dac_p dac_n trim2 trim1 trim0 rst_n lg_x sum"]
    assert "xamp lg_x vcmx vout iref tr0 tr1 tr2 tr0_b tr1_b tr2_b vss vdd vdd vss elacas_amp" in lines
    assert "xsfb vout sum s_fb s_fb_b vdd vss elacas_switch" in lines
    assert f".include {CASES / 'amp_levels.spice'}" in lines
    control = [line for line in lines if line.startswith("xctrl")]
    assert len(control) == 1 and control[0].split()[-1] == "elacas_ctrl"


@pytest.mark.parametrize("name", ["trim_stage_two_amps.spice", "trim_stage_port.spice",
                                  "trim_stage_open.spice", "trim_cells.spice"])
def test_loop_stage_fails(name):
    with pytest.raises(TrimError):
        trim.loop_stage(CASES / name)


# -----------------------------------------------------------------------------
# Boost hold
# -----------------------------------------------------------------------------

def test_boost_plates():
    assert trim.boost_plates(CASES / "trim_cells.spice") == ["plate_hi", "plate_lo"]
    with pytest.raises(TrimError):
        trim.boost_plates(CASES / "trim_cells_two_caps.spice")


def test_held_netlist_holds_only_the_switch():
    text = trim.held_netlist(CASES / "trim_cells.spice", ["plate_hi", "plate_lo"], 1.7)
    lines = text.splitlines()
    start = lines.index(".subckt elacas_switch a b en en_b vdd vss")
    end = lines.index(".ends elacas_switch")
    hold = [i for i, line in enumerate(lines) if "lg_boost" in line]
    assert len(hold) == 2 and all(start < i < end for i in hold)
    assert "Vlg_boost lg_boost plate_lo DC 1.700000" in lines
    assert f"Llg_boost plate_hi lg_boost {trim.HOLD_L}" in lines


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def source_levels(text):
    levels = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("V") and tokens[2] == "0":
            levels[tokens[0][1:]] = " ".join(tokens[3:])
    return levels


def test_pins_trim_bits():
    levels = source_levels(trim.pins(1.8, 5, "DC 0"))
    assert (levels["trim0"], levels["trim1"], levels["trim2"]) == ("DC 1.8", "DC 0", "DC 1.8")
    levels = source_levels(trim.pins(1.7, 6, "DC 0"))
    assert (levels["trim0"], levels["trim1"], levels["trim2"]) == ("DC 0", "DC 1.7", "DC 1.7")


def test_pins_through_100_ohm():
    lines = trim.pins(1.8, 0, "DC 0").splitlines()
    resistors = [line.split() for line in lines if line.startswith("R")]
    assert len(resistors) == 7
    assert all(tokens[3] == "100" and tokens[1] == tokens[2] + "_s" for tokens in resistors)


def test_step_deck_header_first():
    deck = trim.step_deck(3, 1.8, Path("/run/header.spice"), Path("/run/cells.spice"))
    includes = [line for line in deck.splitlines() if line.startswith(".include")]
    assert includes[0] == ".include /run/header.spice"
    assert includes[1] == ".include /run/cells.spice"
    assert "set num_threads=1" in trim.SPICEINIT


def test_loop_deck_phases():
    args = (4, 1.8, Path("/h"), Path("/n"), Path("/s"))
    amplify = trim.loop_deck("amplify", "v", *args)
    reset = trim.loop_deck("reset", "i", *args)
    assert "alter vphi2_s dc = 1.8" in amplify and "alter vphi1_s dc = 0" in amplify
    assert "alter vphi2_s dc = 0" in reset and "alter vphi1_s dc = 1.8" in reset
    assert "Llg_dc" in amplify and "Llg_dc" not in reset
    assert "Vlg lg_x lg_y DC 0 AC 1" in amplify and "Ilg 0 lg_y DC 0 AC 0" in amplify
    assert "Vlg lg_x lg_y DC 0 AC 0" in reset and "Ilg 0 lg_y DC 0 AC 1" in reset


# -----------------------------------------------------------------------------
# Production header
# -----------------------------------------------------------------------------

def header_text():
    return (CASES / "trim_header.spice").read_text()


def test_production_header():
    before = header_text().splitlines()
    after = trim.production_header(header_text(), -40, 1.7).splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(after) == len(before)
    assert changed == [(".temp -40", ".temp 27"), (".param vdd=1.7", ".param vdd=1.8")]
    assert ".param iref_scale=0.9" in after
    assert any(line.endswith("corners/ss.spice") for line in after)


def test_production_header_at_production():
    text = header_text().replace(".temp -40", ".temp 27").replace("vdd=1.7", "vdd=1.8")
    assert trim.production_header(text, 27, 1.8) == text


@pytest.mark.parametrize("old, new", [
    (".temp -40\n", ""),
    (".temp -40\n", ".temp -40\n.temp 27\n"),
    (".param vdd=1.7\n", ""),
    (".param vdd=1.7\n.param iref_scale=0.9", ".param iref_scale=0.9 vdd=1.7"),
    (".param vdd=1.7\n", ".param vdd=1.7\n.param vdd=1.8\n"),
    (".option seed=1 ", ".option seed=1 temp=-40"),
    (".temp -40", ".temp {tcorner}"),
    (".param vdd=1.7", ".param vdd={1.7}"),
    (".temp -40", ".temp 125"),
    (".param vdd=1.7", ".param vdd=1.9"),
])
def test_production_header_fails(old, new):
    text = header_text()
    assert old in text
    with pytest.raises(TrimError):
        trim.production_header(text.replace(old, new), -40, 1.7)


def test_command_with_garbled_header_prints_nothing(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(header_text().replace(".temp -40\n", ""))
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(CASES / "trim_cells.spice"),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="1.7", SIGNOFF_TEMP="-40")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "trim.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "=" not in result.stdout
    assert ".temp" in result.stderr


def test_figure_refuses_nan(capsys):
    with pytest.raises(TrimError):
        trim.figure("settle_ns", float("nan"))
    trim.figure("settle_ns", 31.25)
    assert capsys.readouterr().out == "settle_ns = 31.25\n"


# -----------------------------------------------------------------------------
# Step figures
# -----------------------------------------------------------------------------

def write_step(path, stop=trim.END, start=trim.WARMUP):
    """phi2 rising 50 ns into the judged period; a fast step from 0.8 V with a slow 1 mV tail."""
    t = np.arange(start / NS, stop / NS + 1e-9, 0.05) * NS
    t[-1] = min(t[-1], stop)
    rise = trim.WARMUP + 50 * NS
    phi2 = np.interp(t, [0, rise - 0.1 * NS, rise + 0.1 * NS, 1], [0, 0, 1.8, 1.8])
    after = np.clip(t - rise, 0, None)
    cap = 1.3 + 0.001 * np.exp(-after / (20 * NS)) - 0.501 * np.exp(-after / (2 * NS))
    rows = ["time v(phi2) v(nload)"] + [f"{a:.10e} {b:.10e} {c:.10e}" for a, b, c in zip(t, phi2, cap)]
    path.write_text("\n".join(rows) + "\n")


def test_measure_step(tmp_path):
    write_step(tmp_path / "step.txt")
    overshoot, settle, peak, start, final = trim.measure_step(tmp_path / "step.txt")
    assert overshoot == pytest.approx(0.001 * math.exp(-trim.READ_AFTER / (20 * NS)) / 0.5 * 100, rel=1e-3)
    assert settle == pytest.approx(20 * NS * math.log(0.001 / 150e-6), rel=1e-3)
    after = np.arange(0, 300, 0.001)
    assert peak == pytest.approx(100 * np.max(0.001 * np.exp(-after / 20) - 0.501 * np.exp(-after / 2)) / 0.5, rel=1e-2)
    assert start == pytest.approx(0.8, abs=1e-6)
    assert final == pytest.approx(1.3, abs=1e-9)


def test_measure_step_short_record(tmp_path):
    write_step(tmp_path / "step.txt", stop=trim.END - 100 * NS)
    with pytest.raises(MeasureError):
        trim.measure_step(tmp_path / "step.txt")


def test_measure_step_without_warmup(tmp_path):
    write_step(tmp_path / "step.txt", start=0)
    with pytest.raises(MeasureError):
        trim.measure_step(tmp_path / "step.txt")


# -----------------------------------------------------------------------------
# Sequences of residues
# -----------------------------------------------------------------------------

def write_sequence(path, sequence, errors, stop=None, fall_ns=97.5, rise_ns=97.6, levels=None):
    """The next stage's capacitor at each period's residue plus its error, held all period.

    The driven environment's record also holds nx, high from 50 ns into each
    period to fall_ns, and nxb, low from 50 ns to rise_ns.
    """
    conversions = trim.sequence_conversions(sequence)
    first = len(trim.SEQUENCES[sequence]["warmup"])
    stop = stop if stop is not None else len(conversions) * trim.SEQ_PERIOD
    t = np.arange(0, stop / NS + 1e-9, 0.1) * NS
    period = np.minimum((t / trim.SEQ_PERIOD).astype(int), len(conversions) - 1)
    if levels is None:
        levels = np.array([residue for _, _, residue in conversions])
    offsets = np.array([0.0] * first + list(errors))
    cap = levels[period] + offsets[period]
    if trim.switch_read(sequence):
        phase = (t / NS) % 100
        nx = np.where((phase > 50) & (phase < fall_ns), 1.8, 0.0)
        nxb = np.where((phase > 50) & (phase < rise_ns), 0.0, 1.8)
        rows = ["time v(nload) v(nx) v(nxb)"] + [f"{a:.10e} {b:.10e} {c:.10e} {d:.10e}"
                                                  for a, b, c, d in zip(t, cap, nx, nxb)]
    else:
        rows = ["time v(nload)"] + [f"{a:.10e} {b:.10e}" for a, b in zip(t, cap)]
    path.write_text("\n".join(rows) + "\n")


def test_alternate_conversions():
    conversions = trim.sequence_conversions("alternate")
    assert len(conversions) == 17
    assert conversions[0] == (0.90, "m", pytest.approx(0.90))
    assert [round(residue, 6) for _, _, residue in conversions[1:5]] == [1.30, 0.50, 1.30, 0.50]
    assert [dac for _, dac, _ in conversions[1:5]] == ["p", "n", "p", "n"]


def test_spread_conversions():
    conversions = trim.sequence_conversions("spread")
    assert len(conversions) == 16
    residues = [round(residue, 6) for _, _, residue in conversions]
    assert residues[:4] == [1.30, 0.50, 0.80, 1.00]
    assert residues[4:] == [0.50, 0.80, 0.50, 0.80, 1.10, 1.20, 0.70, 1.00, 1.30, 0.70, 1.00, 1.20]
    # every judged residue inside the range, and its ends both reached
    assert min(residues[4:]) == 0.50 and max(residues[4:]) == 1.30


def test_sequence_unknown():
    with pytest.raises(TrimError):
        trim.sequence_conversions("nokit")


def test_alternate_deck_sequence():
    deck = trim.sequence_deck("alternate", 5, 1.8, Path("/run/header.spice"), Path("/run/cells.spice"),
                              "alternate_c5.wr")
    vin = next(line for line in deck.splitlines() if line.startswith("Vvin "))
    dac_p = next(line for line in deck.splitlines() if line.startswith("Vdac_p "))
    assert "99n 0.9 99.2n 1.3 199n 1.3 199.2n 0.5 299n 0.5 299.2n 1.3" in vin
    assert "99n 0 99.2n 1.8 199n 1.8 199.2n 0 299n 0 299.2n 1.8" in dac_p
    assert "Rvin vin_s vin 100" in deck
    assert "Vtrim0 trim0_s 0 DC 1.8" in deck and "Vtrim1 trim1_s 0 DC 0" in deck
    assert "tran 100p 1700n" in deck
    assert "wrdata alternate_c5.wr v(nload)" in deck
    assert len([line for line in deck.splitlines() if line.startswith("Vvin")]) == 1


def test_spread_deck_sequence():
    deck = trim.sequence_deck("spread", 3, 1.8, Path("/run/header.spice"), Path("/run/cells.spice"),
                              "spread_c3.wr", Path("/run/kit_cells.spice"))
    lines = deck.splitlines()
    vin = next(line for line in lines if line.startswith("Vvin "))
    dac_n = next(line for line in lines if line.startswith("Vdac_n "))
    assert vin.startswith("Vvin vin_s 0 PWL(0 1.3 99n 1.3 99.2n 0.5 199n 0.5 199.2n 0.85")
    assert "399n 1.15 399.2n 0.5 499n 0.5 499.2n 0.65 599n 0.65 599.2n 0.7" in vin
    # decisions 20 ns into phase 1, VIN through 50 ohm, the driven environment
    assert "0 0 120n 0 120.2n 1.8 220n 1.8 220.2n 0" in dac_n
    assert "Rvin vin_s vin 50" in deck
    assert lines.index(".include /run/cells.spice") < lines.index(".include /run/kit_cells.spice")
    assert any(line.endswith("stage_env_driven.sp") for line in lines if line.startswith(".include"))
    assert "tran 100p 1600n" in deck
    assert "wrdata spread_c3.wr v(nload) v(nx) v(nxb)" in deck


def test_spread_deck_needs_kit():
    with pytest.raises(TrimError):
        trim.sequence_deck("spread", 3, 1.8, Path("/run/header.spice"), Path("/run/cells.spice"), "spread_c3.wr")


def test_kit_cells(tmp_path):
    library = tmp_path / "lib.spice"
    library.write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 X a VGND VNB n w=1 l=1\n.ends\n"
                       ".subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X\nX0 X a VGND VNB n w=8 l=1\n.ends\n")
    netlist = ".subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X\n.ends\n"
    text = trim.kit_cells(netlist, ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_8"], library)
    # only the cell that the netlist lacks, whole
    assert text.count(".subckt") == 1 and "buf_2" in text and text.strip().endswith(".ends")
    with pytest.raises(TrimError):
        trim.kit_cells(netlist, ["sky130_fd_sc_hd__inv_4"], library)
    with pytest.raises(TrimError):
        trim.kit_cells(netlist, ["sky130_fd_sc_hd__buf_2"], tmp_path / "none.spice")


def test_measure_alternate_known(tmp_path):
    # 1.30 V residues read 0.8 mV high and 0.50 V ones 0.4 mV low around a +2 mV mean
    errors = [2.8e-3 if k % 2 == 0 else 1.2e-3 for k in range(16)]
    write_sequence(tmp_path / "alt.txt", "alternate", errors)
    error, mean = trim.measure_sequence("alternate", tmp_path / "alt.txt")
    assert mean == pytest.approx(2.0e-3, abs=1e-7)
    assert error == pytest.approx(0.8e-3 / 0.8 * 100, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_measure_spread_gain(tmp_path, sign):
    # a gain error of 0.2% on every residue's distance from VCMX, either sign:
    # the residues' mean is 0.9 V, so the mean error is 0.2 mV of that sign,
    # and the worst is the 0.50 V residue, 0.8 mV from the mean, either way
    conversions = trim.sequence_conversions("spread")[4:]
    errors = [sign * 2e-3 * (residue - 0.8) for _, _, residue in conversions]
    write_sequence(tmp_path / "spread.txt", "spread", errors)
    error, mean = trim.measure_sequence("spread", tmp_path / "spread.txt")
    expected = max(abs(e - np.mean(errors)) for e in errors)
    assert mean == pytest.approx(np.mean(errors), abs=1e-7)
    assert sign * mean == pytest.approx(0.2e-3, abs=1e-7)
    assert error == pytest.approx(expected / 0.8 * 100, rel=1e-3)
    assert error == pytest.approx(0.0995, abs=0.002)


def test_measure_spread_skips_warmup(tmp_path):
    # a warm-up residue 50 mV off is not judged
    levels = np.array([residue for _, _, residue in trim.sequence_conversions("spread")])
    levels[3] += 0.05
    write_sequence(tmp_path / "spread.txt", "spread", [0.0] * 12, levels=levels)
    error, mean = trim.measure_sequence("spread", tmp_path / "spread.txt")
    assert error == pytest.approx(0.0, abs=1e-6)
    assert mean == pytest.approx(0.0, abs=1e-7)


@pytest.mark.parametrize("fall_ns, rise_ns", [(96.0, 97.0), (97.0, 96.0)])
def test_spread_reads_before_the_switch_opens(tmp_path, fall_ns, rise_ns):
    # the first enable to switch, nx falling or nxb rising, opens the switch at 96.0 ns,
    # so each residue is read at 95.9 ns, not at phi2's 97.2 ns
    write_sequence(tmp_path / "spread.txt", "spread", [0.0] * 12, fall_ns=fall_ns, rise_ns=rise_ns)
    t, vectors = trim.measure.read_wrdata(tmp_path / "spread.txt", ["v(nload)", "v(nx)", "v(nxb)"])
    times = trim.sequence_read_times("spread", t, vectors)
    assert len(times) == 12
    assert times[0] == pytest.approx(400 * NS + 95.9 * NS, abs=0.06 * NS)
    assert times[-1] == pytest.approx(1500 * NS + 95.9 * NS, abs=0.06 * NS)


def test_spread_reading_follows_the_switch(tmp_path):
    # a residue that moves 1 mV from 96.05 ns on is read at its old level when the switch opens near 95.95 ns
    conversions = trim.sequence_conversions("spread")
    t = np.arange(0, 1600.05, 0.1) * NS
    period = np.minimum((t / trim.SEQ_PERIOD).astype(int), len(conversions) - 1)
    levels = np.array([residue for _, _, residue in conversions])
    late = ((t / NS) % 100 > 96.05) & (period == 4)
    cap = levels[period] + np.where(late, 1e-3, 0.0)
    phase = (t / NS) % 100
    nx = np.where((phase > 50) & (phase < 95.95), 1.8, 0.0)
    nxb = np.where((phase > 50) & (phase < 96.25), 0.0, 1.8)
    rows = ["time v(nload) v(nx) v(nxb)"] + [f"{a:.10e} {b:.10e} {c:.10e} {d:.10e}" for a, b, c, d in zip(t, cap, nx, nxb)]
    (tmp_path / "spread.txt").write_text("\n".join(rows) + "\n")
    error, _ = trim.measure_sequence("spread", tmp_path / "spread.txt")
    assert error == pytest.approx(0.0, abs=1e-6)


def test_spread_without_nx_fall_fails(tmp_path):
    # nx that never falls inside phase 2's end fails rather than reading elsewhere
    write_sequence(tmp_path / "spread.txt", "spread", [0.0] * 12, fall_ns=80.0)
    with pytest.raises(MeasureError):
        trim.measure_sequence("spread", tmp_path / "spread.txt")


def test_spread_without_nx_column_fails(tmp_path):
    write_sequence(tmp_path / "alt.txt", "alternate", [0.0] * 16)
    with pytest.raises(MeasureError):
        trim.measure_sequence("spread", tmp_path / "alt.txt")


def test_measure_alternate_one_residue_off(tmp_path):
    # the last residue alone reads 4 mV high; the worst is its distance from the mean of all
    errors = [0.0] * 16
    errors[-1] = 4e-3
    write_sequence(tmp_path / "alt.txt", "alternate", errors)
    error, _ = trim.measure_sequence("alternate", tmp_path / "alt.txt")
    assert error == pytest.approx((4e-3 - 4e-3 / 16) / 0.8 * 100, rel=1e-3)


@pytest.mark.parametrize("sequence", ["alternate", "spread"])
def test_measure_sequence_short_record(tmp_path, sequence):
    count = len(trim.sequence_conversions(sequence))
    judged = len(trim.SEQUENCES[sequence]["judged"])
    write_sequence(tmp_path / "seq.txt", sequence, [0.0] * judged, stop=(count - 1) * trim.SEQ_PERIOD)
    with pytest.raises(MeasureError):
        trim.measure_sequence(sequence, tmp_path / "seq.txt")


@pytest.mark.parametrize("sequence", ["alternate", "spread"])
def test_measure_sequence_garbled(tmp_path, sequence):
    (tmp_path / "seq.txt").write_text("time v(nload)\n0 0.8\n1e-9 abc\n")
    with pytest.raises(MeasureError):
        trim.measure_sequence(sequence, tmp_path / "seq.txt")


def test_measure_sequence_missing(tmp_path):
    with pytest.raises(MeasureError):
        trim.measure_sequence("spread", tmp_path / "none.txt")


def test_sequence_runs_worst_and_order(monkeypatch, tmp_path):
    results = {2: 0.061, 4: 0.083, 3: 0.072}
    monkeypatch.setattr(trim, "simulate", lambda directory, name, deck, output: (Path(name), ""))
    monkeypatch.setattr(trim, "measure_sequence",
                        lambda sequence, path: (results[int(str(path).split("_c")[1])], 1e-3))
    notes = []
    found = trim.sequence_runs(["alternate"], tmp_path, [2, 4, 3], 1.8, Path("h"), Path("n"), notes, workers=2)
    assert found == {"alternate": results}
    assert list(found["alternate"]) == [2, 4, 3]
    assert len(notes) == 3 and notes[0].startswith("alternate_c2:")
    with pytest.raises(TrimError):
        trim.sequence_runs(["alternate"], tmp_path, [2], 1.8, Path("h"), Path("n"), notes, workers=0)


def test_sequence_runs_keep_sequences_apart(monkeypatch, tmp_path):
    # two sequences in one pool, each with its own errors, in the order asked
    errors = {("alternate", 3): 0.05, ("alternate", 5): 0.07, ("spread", 3): 0.09, ("spread", 5): 0.04}
    monkeypatch.setattr(trim, "simulate", lambda directory, name, deck, output: (Path(name), ""))
    monkeypatch.setattr(trim, "sequence_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(trim, "measure_sequence",
                        lambda sequence, path: (errors[(sequence, int(str(path).split("_c")[1]))], 0.0))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(trim, "kit_cells", lambda *args: "")
    (tmp_path / "n").write_text("")
    found = trim.sequence_runs(["spread", "alternate"], tmp_path, [5, 3], 1.8, Path("h"), tmp_path / "n", [], workers=4)
    assert list(found) == ["spread", "alternate"]
    assert found["spread"] == {5: 0.04, 3: 0.09} and found["alternate"] == {5: 0.07, 3: 0.05}


def test_sequence_runs_driven_kit(monkeypatch, tmp_path):
    # the driven environment's run writes the kit cells that the netlist lacks, and fails without a kit
    library = tmp_path / "pdk" / trim.ctrl_netlist.KIT_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text("".join(f".subckt {name} A VGND VNB VPB VPWR X\n.ends\n" for name in trim.DRIVEN_KIT))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y\n.ends\n")
    decks = []
    monkeypatch.setattr(trim, "simulate", lambda directory, name, deck, output: (decks.append(deck), (Path(name), ""))[1])
    monkeypatch.setattr(trim, "measure_sequence", lambda sequence, path: (0.05, 0.0))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    found = trim.sequence_runs(["spread"], tmp_path, [4], 1.8, Path("h"), netlist, [])
    assert found == {"spread": {4: 0.05}}
    kit = (tmp_path / "kit_cells.spice").read_text()
    assert "buf_2" in kit and "buf_8" in kit and "inv_4" not in kit
    assert f".include {tmp_path / 'kit_cells.spice'}" in decks[0]
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(TrimError):
        trim.sequence_runs(["spread"], tmp_path, [4], 1.8, Path("h"), netlist, [])


def test_step_deck_record_name():
    args = (3, 1.8, Path("/run/header.spice"), Path("/run/cells.spice"))
    assert "wrdata step.txt v(phi2) v(nload)" in trim.step_deck(*args)
    assert "wrdata prod_step_c3.wr v(phi2) v(nload)" in trim.step_deck(*args, "prod_step_c3.wr")


def test_step_deck_saves_after_warmup():
    deck = trim.step_deck(3, 1.8, Path("/run/header.spice"), Path("/run/cells.spice"))
    assert f"tran 100p {trim.END / NS:.4f}n {trim.WARMUP / NS:g}n" in deck
    assert trim.WARMUP == trim.PERIOD


# -----------------------------------------------------------------------------
# Loop-gain figures
# -----------------------------------------------------------------------------

A0, F1, F2, AMP = 3e4, 5e3, 300e6, 1e5
FREQ = np.logspace(3, 10, 281)


def injection_runs(f):
    """Both runs as ngspice reports them, for a loop of known gain.

    The capacitor side is a source -G v(lg_x) behind Z1, the amplifier's
    input is Z2, and the loop gain is G Z2/(Z1 + Z2), a two-pole response.
    """
    s = 2j * np.pi * f
    loop = A0 / ((1 + 1j * f / F1) * (1 + 1j * f / F2))
    z1 = 1 / (s * 1.5e-12) + 200.0
    z2 = 1 / (s * 0.2e-12)
    gain = loop * (z1 + z2) / z2

    vx = 1 / (1 + gain + z1 / z2)
    voltage = {"v(lg_x)": vx, "v(lg_y)": vx - 1, "v(vout)": -AMP * vx, "i(vlg)": -vx / z2}

    node = 1 / (1 / z2 + (1 + gain) / z1)
    current = {"v(lg_x)": node, "v(lg_y)": node, "v(vout)": -AMP * node, "i(vlg)": -node / z2}
    return (f, voltage), (f, current), loop


def test_loop_figures_known_margin():
    voltage, current, loop = injection_runs(FREQ)
    a, b, c = 1 / (F1 * F2) ** 2, 1 / F1**2 + 1 / F2**2, 1 - A0**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / F1) + math.atan(crossover / F2))

    figures = trim.loop_figures(voltage, current)
    assert figures["margin"] == pytest.approx(margin, abs=0.1)
    assert figures["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=2e-3)
    assert figures["crossings"] == 1
    assert figures["loop_low_db"] == pytest.approx(20 * math.log10(abs(loop[0])), abs=1e-6)
    assert figures["amp_low_db"] == pytest.approx(100.0, abs=1e-6)
    assert figures["beta_low"] == pytest.approx(abs(loop[0]) / AMP, rel=1e-6)
    assert figures["cin_pf"] == pytest.approx(0.2, rel=1e-6)


def test_loop_figures_swapped_runs_fail():
    voltage, current, _ = injection_runs(FREQ)
    with pytest.raises(MeasureError):
        trim.loop_figures(current, voltage)


def test_loop_figures_frequency_mismatch():
    voltage, current, _ = injection_runs(FREQ)
    with pytest.raises(TrimError):
        trim.loop_figures(voltage, (FREQ * 1.01, current[1]))


# -----------------------------------------------------------------------------
# Simulation runner
# -----------------------------------------------------------------------------

STUB = """#!/bin/sh
grep -q WRITE "$2" && echo "time v(a)" > out.txt
grep -q ERROR "$2" && echo "Error: no such device or model name vnone"
grep -q ABORT "$2" && echo "tran simulation(s) aborted"
grep -q TRANOP "$2" && echo "Note: Transient op started"
grep -q EXIT "$2" && exit 1
exit 0
"""


@pytest.fixture
def stub_ngspice(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").write_text(STUB)
    (bin_dir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    return work


def test_simulate_keeps_output(stub_ngspice):
    path, _ = trim.simulate(stub_ngspice, "run", "* WRITE\n", "out.txt")
    assert path == stub_ngspice / "run.txt" and path.is_file()
    assert not (stub_ngspice / "out.txt").exists()


@pytest.mark.parametrize("deck", ["* nothing\n", "* WRITE ERROR\n", "* WRITE ABORT\n",
                                  "* WRITE TRANOP\n", "* WRITE EXIT\n"])
def test_simulate_fails(stub_ngspice, deck):
    with pytest.raises(TrimError):
        trim.simulate(stub_ngspice, "run", deck, "out.txt")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xnext vout nload nx nxb vdd 0 elacas_switch",
    "Error on line 12 :", "    Simulation interrupted due to error!", "Undefined parameter [tper]",
    "tran simulation(s) aborted", "doAnalyses: TRAN:  Timestep too small; time = 5.1e-08",
    "Warning from checkvalid: w = 0.1 is less than 0.15", "Warning: upper limit of vds exceeded",
    "Note: Transient op started", "Too many parameters for subcircuit type elacas",
])
def test_failure_lines(line):
    assert trim.FAILURE.search(f"Circuit: * trim\n{line}\nDone\n")


@pytest.mark.parametrize("line", [
    "Note: Compatibility modes selected: hs a", "option SCALE: Scale is set to 1e-06 for instance and model parameters",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "Initial Transient Solution",
    "loop_op vout 0.900988 V, x 0.800988 V", "No. of Data Rows : 3603",
])
def test_ordinary_lines(line):
    assert not trim.FAILURE.search(f"Circuit: * trim\n{line}\nDone\n")


def test_simulate_clears_old_output(stub_ngspice):
    (stub_ngspice / "out.txt").write_text("time v(a)\n")
    with pytest.raises(TrimError):
        trim.simulate(stub_ngspice, "run", "* nothing\n", "out.txt")


# -----------------------------------------------------------------------------
# Step runs in a pool
# -----------------------------------------------------------------------------

class FakeSteps:
    """Stand-in for step_run that counts the runs going at once.

    Lower codes take longer, so runs end out of code order. A code in `fail`
    raises after its delay.
    """

    def __init__(self, fail=()):
        self.lock = threading.Lock()
        self.running = 0
        self.most = 0
        self.started = []
        self.fail = set(fail)

    def __call__(self, directory, name, code, vdd, header, netlist, notes):
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
            self.started.append(code)
        time.sleep(0.02 * (8 - code))
        with self.lock:
            self.running -= 1
        if code in self.fail:
            raise TrimError(f"{name}: failed")
        notes.append(f"{name} at {vdd:g} V")
        return 0.01 * code, 30e-9 + code * 1e-9, 15.0 + code


def test_step_runs_order_and_pool(monkeypatch):
    fake = FakeSteps()
    monkeypatch.setattr(trim, "step_run", fake)
    names = {code: f"prod_step_c{code}" for code in range(8)}
    notes = ["before"]
    steps = trim.step_runs(Path("/run"), names, 1.8, Path("/h"), Path("/n"), notes, workers=2)
    assert list(steps) == list(range(8))
    assert steps[5] == pytest.approx((0.05, 35e-9, 20.0), rel=1e-12)
    assert notes == ["before"] + [f"prod_step_c{code} at 1.8 V" for code in range(8)]
    assert fake.most == 2


def test_step_runs_one_at_a_time(monkeypatch):
    fake = FakeSteps()
    monkeypatch.setattr(trim, "step_run", fake)
    steps = trim.step_runs(Path("/run"), {5: "step_c5", 3: "step_c3"}, 1.7, Path("/h"), Path("/n"), [])
    assert list(steps) == [5, 3]
    assert fake.most == 1 and fake.started == [5, 3]


def test_step_runs_failure_stops_the_rest(monkeypatch):
    fake = FakeSteps(fail={1})
    monkeypatch.setattr(trim, "step_run", fake)
    names = {code: f"prod_step_c{code}" for code in range(8)}
    notes = []
    with pytest.raises(TrimError):
        trim.step_runs(Path("/run"), names, 1.8, Path("/h"), Path("/n"), notes, workers=2)
    assert notes == []
    assert 7 not in fake.started


def test_step_runs_needs_a_worker(monkeypatch):
    monkeypatch.setattr(trim, "step_run", FakeSteps())
    with pytest.raises(TrimError):
        trim.step_runs(Path("/run"), {4: "step_c4"}, 1.8, Path("/h"), Path("/n"), [], workers=0)


def test_command_without_settings_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "trim.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "=" not in result.stdout
