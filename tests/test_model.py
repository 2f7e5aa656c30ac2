"""Tests of the real-number model in Icarus and Verilator: a tt acquisition, the committed includes and bad includes."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "model_tb.sv"),
           os.path.join(ROOT, "model", "nostarve_model.sv"),
           os.path.join(ROOT, "rtl", "lockdetect.sv")]
BENCH = os.path.join(ROOT, "benches", "model.py")
CASES = os.path.join(ROOT, "tests", "cases")
INCLUDE = "nostarve_params.svh"


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise AssertionError(f"{name} is not on the path, so the model cannot be tested")
    return path


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        with open(os.path.join(CASES, "model_tt", INCLUDE)) as handle:
            cls.lines = handle.read().splitlines()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def include(self, name, lines):
        """A folder holding an include of the given lines."""
        folder = os.path.join(self.folder.name, name)
        os.makedirs(folder)
        with open(os.path.join(folder, INCLUDE), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return folder

    def compile(self, folder):
        vvp = os.path.join(self.folder.name, f"{os.path.basename(folder)}.vvp")
        result = subprocess.run([tool("iverilog"), "-g2012", f"-I{folder}", "-o", vvp, *SOURCES],
                                capture_output=True, text=True)
        return result, vvp

    def icarus(self, folder, stop_us=6.5):
        result, vvp = self.compile(folder)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return subprocess.run([tool("vvp"), "-n", vvp, f"+stop_us={stop_us}"],
                              capture_output=True, text=True)

    def compile_fails(self, folder, message):
        result, _ = self.compile(folder)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertRegex(result.stdout + result.stderr, message)

    def stops(self, result, message):
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("nostarve_model:", result.stdout + result.stderr)
        self.assertRegex(result.stdout + result.stderr, message)
        self.assertNotIn("lock_us", result.stdout)

    def edited(self, old, new):
        """The tt include with its first line holding old changed to new."""
        index = next(k for k, line in enumerate(self.lines) if old in line)
        lines = list(self.lines)
        lines[index] = lines[index].replace(old, new, 1)
        return lines

    def test_tt_locks(self):
        result = self.icarus(os.path.join(CASES, "model_tt"))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        found = re.findall(r"^lock_us = (\S+)", result.stdout, re.M)
        self.assertEqual(len(found), 1, result.stdout)
        self.assertTrue(1.0 < float(found[0]) < 4.0, result.stdout)

    def test_includes_current(self):
        # each committed include is what the generator writes from the parameter file beside it
        for case in ("model_tt", "model_ff"):
            folder = os.path.join(self.folder.name, f"current_{case}")
            os.makedirs(folder)
            subprocess.run([sys.executable, BENCH, "--write-include",
                            os.path.join(CASES, f"{case}.params"), folder], check=True, cwd=ROOT)
            with open(os.path.join(folder, INCLUDE)) as generated, \
                    open(os.path.join(CASES, case, INCLUDE)) as committed:
                self.assertEqual(committed.read(), generated.read(), f"run make model-cases for {case}")

    def test_generator_refuses_bad_file(self):
        with open(os.path.join(CASES, "model_tt.params")) as handle:
            lines = handle.read().splitlines()
        lines = [line for line in lines if not line.startswith("t_rst_s ")]
        params = os.path.join(self.folder.name, "missing.params")
        with open(params, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        folder = os.path.join(self.folder.name, "refused")
        os.makedirs(folder)
        result = subprocess.run([sys.executable, BENCH, "--write-include", params, folder],
                                capture_output=True, text=True, cwd=ROOT)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("missing t_rst_s", result.stderr)
        self.assertFalse(os.path.exists(os.path.join(folder, INCLUDE)))

    def test_missing_include(self):
        folder = os.path.join(self.folder.name, "empty")
        os.makedirs(folder)
        self.compile_fails(folder, INCLUDE)

    def test_missing_parameter(self):
        lines = [line for line in self.lines if not line.startswith("localparam real TRstS ")]
        self.compile_fails(self.include("noparameter", lines), "TRstS")

    def test_missing_table(self):
        lines = [line for line in self.lines if not line.startswith("localparam int C1F ")]
        self.compile_fails(self.include("notable", lines), "C1F")

    def first_row(self, change):
        """The tt include with the first row of vco_hz's x values changed."""
        start = self.lines.index("  // vco_hz")
        values = self.lines[start + 1].strip().rstrip(",").split(", ")
        lines = list(self.lines)
        lines[start + 1] = "  " + ", ".join(change(values)) + ","
        return lines

    def test_missing_row(self):
        lines = self.first_row(lambda values: values[1:])
        self.compile_fails(self.include("norow", lines), "(?i)element|pattern")

    def test_garbled_value(self):
        lines = self.edited("R2Ohm = ", "R2Ohm = 2.1e3.5 + ")
        self.compile_fails(self.include("garbled", lines), "(?i)syntax")

    def test_garbled_table_row(self):
        lines = self.first_row(lambda values: ["fast"] + values[1:])
        self.compile_fails(self.include("row", lines), "fast")

    def test_falling_table(self):
        lines = self.first_row(lambda values: [values[1], values[0]] + values[2:])
        self.stops(self.icarus(self.include("falling", lines), 0.1), "table 0 does not rise at row 1")

    def test_negative_resistor(self):
        lines = self.edited("R1Ohm = ", "R1Ohm = -")
        self.stops(self.icarus(self.include("negative", lines), 0.1), "must be positive")

    def test_verilator_garbled_value(self):
        lines = self.edited("C2F = ", "C2F = slow")
        build = os.path.join(self.folder.name, "verilator")
        result = subprocess.run([tool("verilator"), "--binary", "--timing", "-Wno-fatal", "-O1",
                                 f"-I{self.include('verilator', lines)}",
                                 "--top-module", "model_tb", "-Mdir", build, "-o", "model_tb",
                                 "--build-jobs", "1", *SOURCES],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("slow", result.stdout + result.stderr)
        self.assertFalse(os.path.exists(os.path.join(build, "model_tb")))


if __name__ == "__main__":
    unittest.main()
