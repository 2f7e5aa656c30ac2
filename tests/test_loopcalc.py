"""Tests of the loop margin and parameter file code against closed forms."""

import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loopcalc  # noqa: E402

TT_PARAMS = os.path.join(ROOT, "tests", "cases", "model_tt.params")

ICP = 36e-6
KV = 450e6
R1 = 5e3
C1 = 60e-12


def closed_form(icp, kv, r1, c1, delay):
    """Margin and crossover of Icp Kv (R1 + 1/(s C1)) exp(-s delay) / (N s).

    |G| = 1 gives C1^2 w^4 - K^2 R1^2 C1^2 w^2 - K^2 = 0 with K = Icp Kv / N.
    """
    k = icp * kv / loopcalc.DIVIDE
    b = (k * r1 * c1) ** 2
    w2 = (b + math.sqrt(b * b + 4 * c1 * c1 * k * k)) / (2 * c1 * c1)
    wc = math.sqrt(w2)
    return math.degrees(math.atan(wc * r1 * c1) - wc * delay), wc / (2 * math.pi)


class Margin(unittest.TestCase):
    def check(self, icp, kv, delay):
        pm, fc = loopcalc.margin(icp, kv, R1, 0.0, C1, 0.0, 0.0, delay=delay)
        want_pm, want_fc = closed_form(icp, kv, R1, C1, delay)
        self.assertAlmostEqual(pm, want_pm, places=6)
        self.assertAlmostEqual(fc / want_fc, 1.0, places=8)
        return pm, fc

    def test_zero_and_integrators(self):
        self.check(ICP, KV, 0.0)

    def test_sampling_delay(self):
        pm0, fc0 = self.check(ICP, KV, 0.0)
        pm, fc = self.check(ICP, KV, loopcalc.REF_PERIOD / 2)
        self.assertAlmostEqual(fc, fc0, delta=fc0 * 1e-9)
        self.assertAlmostEqual(pm0 - pm, math.degrees(2 * math.pi * fc * 20e-9), places=6)

    def test_twice_kv(self):
        pm1, fc1 = self.check(ICP, KV, loopcalc.REF_PERIOD / 2)
        pm2, fc2 = self.check(ICP, 2 * KV, loopcalc.REF_PERIOD / 2)
        # well above the zero, the crossover follows Kv Icp R1 = N wc
        self.assertGreater(fc2 / fc1, 1.9)
        self.assertLess(fc2 / fc1, 2.0)
        self.assertNotAlmostEqual(pm1, pm2, places=1)

    def test_twice_icp_equals_twice_kv(self):
        by_icp = self.check(2 * ICP, KV, loopcalc.REF_PERIOD / 2)
        by_kv = loopcalc.margin(ICP, 2 * KV, R1, 0.0, C1, 0.0, 0.0)
        self.assertAlmostEqual(by_icp[0], by_kv[0], places=6)
        self.assertAlmostEqual(by_icp[1] / by_kv[1], 1.0, places=8)

    def test_ripple_poles_cost_margin(self):
        bare, _ = loopcalc.margin(ICP, KV, R1, 0.0, C1, 0.0, 0.0)
        full, _ = loopcalc.margin(ICP, KV, R1, 2e3, C1, 2.4e-12, 0.5e-12)
        self.assertLess(full, bare)

    def test_no_crossing_fails(self):
        with self.assertRaises(loopcalc.ParamError):
            loopcalc.margin(1e-15, 1.0, R1, 0.0, C1, 0.0, 0.0)


class ParamFile(unittest.TestCase):
    def setUp(self):
        with open(TT_PARAMS) as handle:
            self.lines = handle.read().splitlines()
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, lines):
        path = os.path.join(self.folder.name, "case.params")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def test_tt_file_reads(self):
        scalars, tables = loopcalc.read_params(TT_PARAMS)
        pm, fc, point = loopcalc.loop_margin(scalars, tables)
        self.assertTrue(0.3 < point["vlock"] < 0.8)
        self.assertTrue(0 < pm < 90)
        self.assertTrue(0.5e6 < fc < 5e6)

    def test_missing_file(self):
        with self.assertRaises(loopcalc.ParamError):
            loopcalc.read_params(os.path.join(self.folder.name, "none.params"))

    def test_missing_parameter(self):
        lines = [line for line in self.lines if not line.startswith("r1_ohm ")]
        with self.assertRaisesRegex(loopcalc.ParamError, "missing r1_ohm"):
            loopcalc.read_params(self.write(lines))

    def test_garbled_value(self):
        lines = [line.replace("r1_ohm ", "r1_ohm 4.9x") if line.startswith("r1_ohm ") else line
                 for line in self.lines]
        with self.assertRaises(loopcalc.ParamError):
            loopcalc.read_params(self.write(lines))

    def test_garbled_table_row(self):
        start = self.lines.index(next(line for line in self.lines if line.startswith("table c1_f")))
        lines = list(self.lines)
        lines[start + 2] = lines[start + 2] + " 7"
        with self.assertRaises(loopcalc.ParamError):
            loopcalc.read_params(self.write(lines))

    def test_short_table(self):
        start = self.lines.index(next(line for line in self.lines if line.startswith("table c1_f")))
        lines = self.lines[:start + 3]
        with self.assertRaises(loopcalc.ParamError):
            loopcalc.read_params(self.write(lines))


class Include(unittest.TestCase):
    def setUp(self):
        self.scalars, self.tables = loopcalc.read_params(TT_PARAMS)
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "nostarve_params.svh")

    def tearDown(self):
        self.folder.cleanup()

    def test_values_read_back_exactly(self):
        loopcalc.write_include(self.path, self.scalars, self.tables, "test")
        with open(self.path) as handle:
            text = handle.read()
        self.assertIn(f"localparam real R1Ohm = {self.scalars['r1_ohm']!r};", text)
        self.assertIn("localparam int C1F = 6;", text)
        body = text.split("real table_x [TableRows] = '{")[1].split("};")[0]
        xs = [float(word) for line in body.splitlines() if not line.strip().startswith("//")
              for word in line.replace(",", " ").split()]
        self.assertEqual(xs, [x for name in loopcalc.TABLES for x, _ in self.tables[name]])

    def test_refuses_bad_tables(self):
        self.tables["c1_f"][3] = (self.tables["c1_f"][2][0], 1e-12)
        with self.assertRaisesRegex(loopcalc.ParamError, "c1_f"):
            loopcalc.write_include(self.path, self.scalars, self.tables, "test")
        self.assertFalse(os.path.exists(self.path))

    def test_refuses_bad_scalars(self):
        self.scalars["c2_f"] = math.inf
        with self.assertRaisesRegex(loopcalc.ParamError, "finite"):
            loopcalc.write_include(self.path, self.scalars, self.tables, "test")
        del self.scalars["c2_f"]
        with self.assertRaisesRegex(loopcalc.ParamError, "missing c2_f"):
            loopcalc.write_include(self.path, self.scalars, self.tables, "test")


class LockError(unittest.TestCase):
    def test_worse_simulator(self):
        self.assertAlmostEqual(loopcalc.lock_error_pct([2.2, 2.6], 2.0), 30.0)

    def test_no_model_lock_fails(self):
        with self.assertRaises(loopcalc.ParamError):
            loopcalc.lock_error_pct([math.nan, 2.0], 2.0)


if __name__ == "__main__":
    unittest.main()
