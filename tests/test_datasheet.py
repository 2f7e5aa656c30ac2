"""Tests of the datasheet generator's parsing and measurements."""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "doc"))

import make_datasheet  # noqa: E402
import plots  # noqa: E402


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


def clock_edges(pattern, cycles, start=1e-9):
    """ref edges every 8 clkout periods, clkout periods repeating pattern after each ref edge."""
    ref, clk, now = [], [], start
    for _ in range(cycles):
        ref.append(now - 10e-12)
        for period in pattern:
            clk.append(now)
            now += period
    clk.append(now)
    return ref, clk


class Folding(unittest.TestCase):

    def test_positions_keep_their_periods(self):
        pattern = [5.0e-9 + k * 1e-12 for k in range(8)]
        ref, clk = clock_edges(pattern, 14)
        periods = plots.fold_periods(ref, clk)
        self.assertEqual(periods.shape, (10, 8))
        numpy.testing.assert_allclose(periods.mean(axis=0), pattern, rtol=0, atol=1e-18)

    def test_reversed_pattern_is_read_reversed(self):
        pattern = [5.0e-9 + k * 1e-12 for k in range(8)][::-1]
        ref, clk = clock_edges(pattern, 12)
        periods = plots.fold_periods(ref, clk)
        self.assertGreater(periods[0, 0], periods[0, 7])

    def test_last_cycles_are_taken(self):
        first = [5.0e-9] * 8
        last = [5.0e-9 + 2e-12] * 8
        ref_a, clk_a = clock_edges(first, 5)
        ref_b, clk_b = clock_edges(last, 11, start=clk_a[-1])
        periods = plots.fold_periods(ref_a + ref_b, clk_a[:-1] + clk_b)
        numpy.testing.assert_allclose(periods, 5.002e-9, rtol=0, atol=1e-18)

    def test_too_few_cycles_fail(self):
        ref, clk = clock_edges([5e-9] * 8, 9)
        with self.assertRaises(plots.DataError):
            plots.fold_periods(ref, clk)

    def test_cycle_frequency(self):
        ref, clk = clock_edges([5e-9] * 8, 4)
        starts, frequency = plots.cycle_frequency(ref, clk)
        self.assertEqual(len(starts), 4)
        numpy.testing.assert_allclose(frequency, 200e6, rtol=1e-9)
        ref, clk = clock_edges([10e-9] * 8, 4)
        numpy.testing.assert_allclose(plots.cycle_frequency(ref, clk)[1], 100e6, rtol=1e-9)


class Logs(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_vco_curve_sorted(self):
        text = "".join(f"curve vctrl {v} V f {f} Hz\n" for v, f in
                       [(0.4, 1.8e8), (0, 1.1e8), (0.2, 1.2e8), (0.8, 4e8), (0.6, 2.8e8), (0.42, 1.9e8)])
        vctrl, frequency = plots.vco_curve(write(self.folder, "run.log", "noise\n" + text))
        self.assertEqual(list(vctrl), sorted(vctrl))
        self.assertEqual(frequency[list(vctrl).index(0.8)], 4e8)

    def test_vco_curve_garbled(self):
        text = "".join(f"curve vctrl {v} V f 1e8 Hz\n" for v in (0, 0.1, 0.2, 0.3, 0.4))
        with self.assertRaises(plots.DataError):
            plots.vco_curve(write(self.folder, "run.log", text + "curve vctrl 0.5 V f nan Hz\n"))
        with self.assertRaises(plots.DataError):
            plots.vco_curve(write(self.folder, "short.log", "curve vctrl 0 V f 1e8 Hz\n"))
        with self.assertRaises(plots.DataError):
            plots.vco_curve(os.path.join(self.folder, "absent.log"))

    def test_pump_points(self):
        text = ("iup_ua_0p30 = 3.7e+01\niup_ua_0p55 = 3.6e+01\niup_ua_0p80 = 3.5e+01\n"
                "idn_ua_0p30 = 3.4e+01\nidn_ua_0p55 = 3.5e+01\nidn_ua_0p80 = 3.8e+01\n")
        vctrl, up, down, whole = plots.pump_curve(write(self.folder, "run.log", text))
        self.assertFalse(whole)
        numpy.testing.assert_allclose(vctrl, [0.3, 0.55, 0.8])
        numpy.testing.assert_allclose(up, [37e-6, 36e-6, 35e-6])
        numpy.testing.assert_allclose(down, [34e-6, 35e-6, 38e-6])

    def test_pump_points_missing(self):
        text = "iup_ua_0p30 = 3.7e+01\niup_ua_0p55 = 3.6e+01\nidn_ua_0p30 = 3.4e+01\n"
        with self.assertRaises(plots.DataError):
            plots.pump_curve(write(self.folder, "run.log", text))

    def test_values_csv(self):
        good = "row,where,value,unit,netlist\nlock,tt_1p20V_27C,2.31,us,schematic\n"
        values = make_datasheet.read_values(write(self.folder, "values.csv", good))
        self.assertEqual(values["lock"], [("tt_1p20V_27C", 2.31, "us")])
        for bad in ("row,where,value\nlock,tt,2\n",
                    "row,where,value,unit,netlist\nlock,tt_1p20V_27C,two,us,schematic\n",
                    "row,where,value,unit,netlist\nlock,tt_1p20V_27C,2.31,us\n"):
            with self.assertRaises(make_datasheet.DataError):
                make_datasheet.read_values(write(self.folder, "bad.csv", bad))

    def test_cells_and_area(self):
        text = ("* The cells of bench droop\n* vco, extracted by Magic\n.subckt vco a b\n.ends\n"
                "* loopfilter\n.subckt loopfilter cp vctrl vc1 vddh vss\n"
                "XM1 vddh vc1 vddh vddh sg13_hv_pmos w=40u l=8u ng=4 m=42\n.ends loopfilter\n")
        path = write(self.folder, "cells.spice", text)
        self.assertEqual(make_datasheet.bench_cells(self.folder), (["vco"], ["loopfilter"]))
        self.assertAlmostEqual(make_datasheet.capacitor_area(path, "loopfilter", "sg13_hv_pmos"), 13440)
        with self.assertRaises(make_datasheet.DataError):
            make_datasheet.capacitor_area(path, "loopfilter", "sg13_lv_nmos")

    def test_core_label_and_area(self):
        self.assertEqual(make_datasheet.netlist_label(["dff", "core"], ["pfd"]),
                         "extracted core, dff; schematic pfd")
        self.assertEqual(make_datasheet.netlist_label(["vco", "outbuf"], []), "extracted outbuf, vco")
        figures = {"core.area_um2": 882.1, "core.wiring_fF": 84.6, "vco.area_um2": 602.3,
                   "outbuf.area_um2": 95.9, "dff.area_um2": 121.6}
        lines, area = make_datasheet.area_lines({"figures": figures})
        self.assertEqual(area, 882.1)
        self.assertTrue(lines[2].startswith("| core (") and lines[2].endswith("| 882.1 | 84.6 |"))
        del figures["core.area_um2"]
        with self.assertRaises(make_datasheet.DataError):
            make_datasheet.area_lines({"figures": figures})

    def test_model_trace(self):
        time, vctrl = plots.model_trace(write(self.folder, "trace.txt", "# time_s vctrl_v\n0 0\n1e-9 0.01\n"))
        numpy.testing.assert_allclose(vctrl, [0, 0.01])
        with self.assertRaises(plots.DataError):
            plots.model_trace(write(self.folder, "bad.txt", "0 0\n1e-9 0.01 7\n"))

    def test_sampled_row_in_either_order(self):
        folder = os.path.join(self.folder, "spec", "pumppfd", "tt_1p20V_27C")
        os.makedirs(folder)
        write(folder, "cells.spice", "* The cells of bench pumppfd\n* vco, extracted by Magic\n* pfd\n")
        corners = [{"name": "tt_1p20V_27C", "process": "tt", "vdd": 1.2, "temp": 27}]
        row = {"name": "spe", "about": "Static phase error", "figure": "pumppfd.spe_ps",
               "min": -100, "max": 100, "unit": "ps"}
        report = {"checks": {"spec": {"items": []}}}
        where = "tt_1p20V_27C, 3sigma of 30 samples"
        texts = []
        for pair in ((59.6, -30.5), (-30.5, 59.6)):
            values = {"spe": [(where, value, "ps") for value in pair]}
            lines, benches, missing = make_datasheet.electrical_table(
                self.folder, corners, [row], values, {"Static phase error": "met on the schematic"}, report)
            texts.append(lines[-1])
        self.assertEqual(texts[0], texts[1])
        self.assertIn("-30.5 to 59.6 (3sigma of 30 samples)", texts[0])
        self.assertEqual(benches, {"pumppfd": "extracted vco; schematic pfd"})

    def test_comparison_folders(self):
        for corner in ("tt", "ff"):
            os.makedirs(os.path.join(self.folder, corner, "spec", "droop_lvcap", corner))
        os.makedirs(os.path.join(self.folder, "ff", "spec", "droop", "ff"))
        found = make_datasheet.compare_folders(self.folder)
        self.assertEqual(sorted(found), ["ff", "tt"])
        self.assertIsNone(found["tt"][1])
        self.assertTrue(found["ff"][1].endswith(os.path.join("ff", "spec", "droop", "ff")))
        os.makedirs(os.path.join(self.folder, "again", "spec", "droop_lvcap", "tt"))
        with self.assertRaises(make_datasheet.DataError):
            make_datasheet.compare_folders(self.folder)
        with self.assertRaises(make_datasheet.DataError):
            make_datasheet.compare_folders(tempfile.mkdtemp())

    def test_limit_text(self):
        self.assertEqual(make_datasheet.limit_text({"min": -100, "max": 100}), "-100 to 100")
        self.assertEqual(make_datasheet.limit_text({"max": 4}), "at most 4")
        self.assertEqual(make_datasheet.limit_text({"min": 45}), "at least 45")


class Runs(unittest.TestCase):

    def test_missing_run_fails(self):
        folder = tempfile.mkdtemp()
        result = subprocess.run([sys.executable, os.path.join(ROOT, "doc", "make_datasheet.py"),
                                 os.path.join(folder, "absent"), "--out", os.path.join(folder, "d.md"),
                                 "--plots", folder], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no sign-off run folder", result.stderr)
        self.assertFalse(os.path.exists(os.path.join(folder, "d.md")))

    def test_incomplete_run_fails(self):
        folder = tempfile.mkdtemp()
        for run in ("nostarve", "nostarve_core"):
            os.makedirs(os.path.join(folder, run, "spec"))
            write(os.path.join(folder, run), "report.json", '{"checks": {"spec": {"items": []}}}')
        result = subprocess.run([sys.executable, os.path.join(ROOT, "doc", "make_datasheet.py"),
                                 os.path.join(folder, "nostarve"), "--core-run",
                                 os.path.join(folder, "nostarve_core"), "--out", os.path.join(folder, "d.md"),
                                 "--plots", folder], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("values.csv", result.stderr)


if __name__ == "__main__":
    unittest.main()
