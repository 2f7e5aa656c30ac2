"""Tests of the real-number model in Icarus and Verilator: a tt acquisition and bad parameter files."""

import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "model_tb.sv"),
           os.path.join(ROOT, "model", "nostarve_model.sv"),
           os.path.join(ROOT, "rtl", "lockdetect.sv")]
TT_PARAMS = os.path.join(ROOT, "tests", "cases", "model_tt.params")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise AssertionError(f"{name} is not on the path, so the model cannot be tested")
    return path


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.vvp = os.path.join(cls.folder.name, "model_tb.vvp")
        subprocess.run([tool("iverilog"), "-g2012", "-o", cls.vvp, *SOURCES], check=True)
        with open(TT_PARAMS) as handle:
            cls.lines = handle.read().splitlines()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def icarus(self, params, stop_us=6.5):
        return subprocess.run([tool("vvp"), "-n", self.vvp, f"+nostarve_params={params}",
                               f"+stop_us={stop_us}"], capture_output=True, text=True)

    def write(self, name, lines):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def fails(self, result, message):
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("nostarve_model:", result.stdout + result.stderr)
        self.assertRegex(result.stdout + result.stderr, message)
        self.assertNotIn("lock_us", result.stdout)

    def test_tt_locks(self):
        result = self.icarus(TT_PARAMS)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        found = re.findall(r"^lock_us = (\S+)", result.stdout, re.M)
        self.assertEqual(len(found), 1, result.stdout)
        self.assertTrue(1.0 < float(found[0]) < 4.0, result.stdout)

    def test_missing_file(self):
        self.fails(self.icarus(os.path.join(self.folder.name, "none.params"), 0.1), "cannot open")

    def test_missing_parameter(self):
        lines = [line for line in self.lines if not line.startswith("t_rst_s ")]
        self.fails(self.icarus(self.write("missing.params", lines), 0.1), "missing parameter t_rst_s")

    def test_missing_table(self):
        start = next(k for k, line in enumerate(self.lines) if line.startswith("table c1_f"))
        rows = int(self.lines[start].split()[2])
        lines = self.lines[:start] + self.lines[start + 1 + rows:]
        self.fails(self.icarus(self.write("notable.params", lines), 0.1), "missing table c1_f")

    def test_garbled_line(self):
        lines = [line.replace("r2_ohm ", "r2_ohm 2.1e3.5") if line.startswith("r2_ohm ") else line
                 for line in self.lines]
        self.fails(self.icarus(self.write("garbled.params", lines), 0.1), "bad line")

    def test_garbled_table_row(self):
        start = next(k for k, line in enumerate(self.lines) if line.startswith("table vco_hz"))
        lines = list(self.lines)
        lines[start + 3] = "0.1 fast"
        self.fails(self.icarus(self.write("row.params", lines), 0.1), "bad table row")

    def test_verilator_garbled_line(self):
        build = os.path.join(self.folder.name, "verilator")
        subprocess.run([tool("verilator"), "--binary", "--timing", "-Wno-fatal", "-O1",
                        "--top-module", "model_tb", "-Mdir", build, "-o", "model_tb",
                        "--build-jobs", "1", *SOURCES],
                       check=True, capture_output=True)
        lines = [line.replace("c2_f ", "c2_f x") if line.startswith("c2_f ") else line
                 for line in self.lines]
        result = subprocess.run([os.path.join(build, "model_tb"),
                                 f"+nostarve_params={self.write('verilator.params', lines)}"],
                                capture_output=True, text=True)
        self.fails(result, "bad line")


if __name__ == "__main__":
    unittest.main()
