#!/usr/bin/env python3
# =============================================================================
# test_ctrl_measure.py  known-answer tests of scripts/ctrl_measure.sp
# =============================================================================

import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
MEASURE = os.path.join(ROOT, "scripts", "ctrl_measure.sp")

SUPPLY = 1.8
PERIODS = 4
DECISIONS = [(1, 0), (0, 1), (0, 0), (1, 1)]
TRIM = (0, 0, 1)
BASE_DELAY = 0.3e-9
EDGE = 0.2e-9

# 50% points of the bench's clocks, per period
PHI1_RISE, PHI1_FALL = 0.0, 47.5e-9
PHI1E_RISE, PHI1E_FALL = 0.0, 46.5e-9
PHI2_RISE, PHI2_FALL = 50e-9, 97.5e-9


# -----------------------------------------------------------------------------
# Ideal waveforms
# -----------------------------------------------------------------------------
# Each output is a PWL whose 50% crossings sit exactly at clock plus delay, so
# the measured delay has a known answer.

def reference_of(decision):
    return {(1, 0): "s_rp", (0, 1): "s_rn"}.get(decision, "s_rm")


def pulses():
    """High intervals (rise, fall, period) of every enable, at the clocks' 50% points."""
    intervals = {node: [] for node in ("s_in", "s_fb", "s_rp", "s_rm", "s_rn")}
    for k in range(PERIODS):
        start = k * 100e-9
        plan = [("s_in", PHI1_RISE, PHI1_FALL), ("s_fb", PHI1E_RISE, PHI1E_FALL),
                (reference_of(DECISIONS[k]), PHI2_RISE, PHI2_FALL)]
        for node, rise, fall in plan:
            intervals[node].append((start + rise, start + fall, k))
    return intervals


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def output_points(intervals, complement, delay_of, node):
    """Edges are named by the true output, so a complement's "rise" falls."""
    low, high = (SUPPLY, 0.0) if complement else (0.0, SUPPLY)
    points = [(0.0, low)]
    pin = node + ("_b" if complement else "")
    for rise, fall, k in intervals:
        for when, edge, before, after in ((rise, "rise", low, high), (fall, "fall", high, low)):
            t = when + delay_of(pin, k, edge)
            points += [(t - EDGE / 2, before), (t + EDGE / 2, after)]
    return points


def deck(delay_of=lambda pin, k, edge: BASE_DELAY, replace=None, drop=()):
    lines = ["ctrl_measure test deck",
             f".param vdd={SUPPLY}",
             ".csparam supply = {vdd}",
             f".csparam ctrl_periods = {PERIODS}",
             "Vphi1  phi1  0 PULSE(0 {vdd} -0.1n 0.2n 0.2n 47.3n 100n)",
             "Vphi1e phi1e 0 PULSE(0 {vdd} -0.1n 0.2n 0.2n 46.3n 100n)",
             "Vphi2  phi2  0 PULSE(0 {vdd} 49.9n 0.2n 0.2n 47.3n 100n)"]

    for index, name in enumerate(("dac_p", "dac_n")):
        levels = [SUPPLY * decision[index] for decision in DECISIONS]
        points = [(0.0, levels[0])]
        for k in range(1, PERIODS):
            points += [(k * 100e-9 + 20e-9, levels[k - 1]), (k * 100e-9 + 20.2e-9, levels[k])]
        lines.append(f"V{name} {name} 0 {pwl(points)}")
    for bit, level in enumerate(TRIM):
        lines.append(f"Vtrim{bit} trim{bit} 0 {SUPPLY * level}")
        lines.append(f"Vtr{bit} tr{bit} 0 {SUPPLY * level}")
        lines.append(f"Vtr{bit}_b tr{bit}_b 0 {SUPPLY * (1 - level)}")

    for node, intervals in pulses().items():
        for complement in (False, True):
            pin = node + ("_b" if complement else "")
            points = output_points(intervals, complement, delay_of, node)
            if replace and pin in replace:
                points = replace[pin](points)
            lines.append(f"V{pin} {pin} 0 {pwl(points)}")

    lines = [line for line in lines
             if not any(re.match(rf"V{name} ", line) for name in drop)]
    lines += [f".include {MEASURE}", ".end", ""]
    return "\n".join(lines)


def run(text):
    folder = tempfile.mkdtemp(prefix="ctrl_measure_")
    try:
        path = os.path.join(folder, "test.sp")
        with open(path, "w") as handle:
            handle.write(text)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                                cwd=folder, timeout=300)
        output = result.stdout + result.stderr
    finally:
        shutil.rmtree(folder)
    figures = {name: float(value) for name, value in
               re.findall(r"^(ctrl_\w+) = (\S+)\s*$", output, re.MULTILINE)}
    return figures, output


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

class CtrlMeasureTest(unittest.TestCase):

    def assertFigures(self, figures, errors, delay_ns, skew_ns):
        self.assertEqual(set(figures), {"ctrl_errors", "ctrl_delay_ns", "ctrl_skew_ns"})
        self.assertEqual(figures["ctrl_errors"], errors)
        self.assertAlmostEqual(figures["ctrl_delay_ns"], delay_ns, delta=0.005)
        self.assertAlmostEqual(figures["ctrl_skew_ns"], skew_ns, delta=0.005)

    def test_clean(self):
        figures, output = run(deck())
        self.assertFigures(figures, 0, 0.3, 0.0)

    def test_worst_late(self):
        def delay_of(pin, k, edge):
            if (pin, k, edge) == ("s_in", 1, "rise"):
                return 0.6e-9
            if (pin, k, edge) == ("s_rm_b", 3, "fall"):
                return 0.9e-9
            return BASE_DELAY
        figures, output = run(deck(delay_of))
        self.assertFigures(figures, 0, 0.9, 0.6)

    def test_worst_early(self):
        def delay_of(pin, k, edge):
            if (pin, k, edge) == ("s_in", 1, "rise"):
                return 0.9e-9
            if (pin, k, edge) == ("s_rm_b", 3, "fall"):
                return 0.6e-9
            return BASE_DELAY
        figures, output = run(deck(delay_of))
        self.assertFigures(figures, 0, 0.9, 0.6)

    def test_complement_late_on_falling_clock(self):
        def delay_of(pin, k, edge):
            return 0.75e-9 if (pin, k, edge) == ("s_fb_b", 1, "fall") else BASE_DELAY
        figures, output = run(deck(delay_of))
        self.assertFigures(figures, 0, 0.75, 0.45)

    def test_extra_reference(self):
        # s_rm also on through phase 2 of period 0, where s_rp is selected
        def extra(points):
            return sorted(points + [(50.5e-9, 0.0), (50.7e-9, SUPPLY),
                                    (97.5e-9, SUPPLY), (97.7e-9, 0.0)])
        figures, output = run(deck(replace={"s_rm": extra}))
        self.assertFigures(figures, 3, 0.3, 0.0)

    def test_trim_at_mid_level(self):
        text = deck().replace(f"Vtr1 tr1 0 {SUPPLY * TRIM[1]}", f"Vtr1 tr1 0 {SUPPLY / 2}")
        figures, output = run(text)
        self.assertFigures(figures, PERIODS * 9, 0.3, 0.0)

    def test_stuck_enable_gives_no_figures(self):
        figures, output = run(deck(replace={"s_in": lambda points: [(0.0, 0.0)]}))
        self.assertEqual(figures, {})
        self.assertIn("measurements failed", output)

    def test_edge_in_the_wrong_phase_gives_no_figures(self):
        def delay_of(pin, k, edge):
            return 30e-9 if (pin, k, edge) == ("s_rn", 1, "fall") else BASE_DELAY
        figures, output = run(deck(delay_of))
        self.assertEqual(figures, {})

    def test_missing_node_gives_no_figures(self):
        figures, output = run(deck(drop=("s_fb_b",)))
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
