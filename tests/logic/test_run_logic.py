#!/usr/bin/env python3
# =============================================================================
# test_run_logic.py  tests of the Icarus bench runner
# =============================================================================

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)

import run_logic  # noqa: E402

RUNNER = os.path.join(HERE, "run_logic.py")
RTL = os.path.join(ROOT, "rtl", "elacas_ctrl.sv")


class ParseResultTest(unittest.TestCase):

    def test_counts(self):
        self.assertEqual(run_logic.parse_result("checks = 12\nfailures = 0\n"), (12, 0))
        text = "FAIL 10 a: b\nFAIL 20 c: d\nFAIL 30 e: f\nchecks = 7\nfailures = 3\n"
        self.assertEqual(run_logic.parse_result(text), (7, 3))

    def test_missing_count(self):
        for text in ("checks = 12\n", "failures = 0\n", ""):
            with self.assertRaises(run_logic.BenchError):
                run_logic.parse_result(text)

    def test_repeated_count(self):
        with self.assertRaises(run_logic.BenchError):
            run_logic.parse_result("checks = 5\nfailures = 0\nchecks = 5\nfailures = 0\n")

    def test_garbled_count(self):
        for text in ("checks = 5\nfailures = x\n", "checks = -5\nfailures = 0\n",
                     "checks = 5\nfailures = 1.5\n"):
            with self.assertRaises(run_logic.BenchError):
                run_logic.parse_result(text)

    def test_no_checks(self):
        with self.assertRaises(run_logic.BenchError):
            run_logic.parse_result("checks = 0\nfailures = 0\n")

    def test_failures_without_report(self):
        with self.assertRaises(run_logic.BenchError):
            run_logic.parse_result("checks = 5\nfailures = 2\n")

    def test_simulator_error(self):
        with self.assertRaises(run_logic.BenchError):
            run_logic.parse_result("checks = 5\nfailures = 0\n", returncode=1)


class RunnerTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="run_logic_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_runner(self, *arguments):
        return subprocess.run([sys.executable, RUNNER, "--work", self.folder, *arguments],
                              capture_output=True, text=True, timeout=600)

    def copy_rtl(self, old, new):
        with open(RTL) as handle:
            text = handle.read()
        self.assertIn(old, text)
        path = os.path.join(self.folder, "elacas_ctrl.sv")
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))
        return path

    def test_missing_pdk_root_fails(self):
        environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
        result = subprocess.run([sys.executable, RUNNER, "--work", self.folder], env=environment,
                                capture_output=True, text=True, timeout=600)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("PDK_ROOT is not set", result.stderr)
        self.assertNotIn("failures =", result.stdout)

    def test_missing_netlist_fails(self):
        result = self.run_runner("--netlist", os.path.join(self.folder, "none.v"))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)

    def test_compile_error_fails(self):
        path = self.copy_rtl("endmodule", "endmodul")
        result = self.run_runner("--rtl", path)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)

    def test_wrong_logic_is_counted(self):
        # Deliberate test bug in a temporary copy: phi1e no longer closes the
        # reference window, so an overlap of phi1e and phi2 must be counted.
        path = self.copy_rtl("assign refer_on  = phi2 & ~phi1 & ~phi1e;",
                             "assign refer_on  = phi2 & ~phi1;")
        result = self.run_runner("--rtl", path)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        last = result.stdout.strip().splitlines()[-1]
        match = re.fullmatch(r"failures = (\d+)", last)
        self.assertIsNotNone(match, last)
        self.assertGreater(int(match.group(1)), 0)


if __name__ == "__main__":
    unittest.main()
