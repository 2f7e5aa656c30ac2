"""Tests of the kit's-reading copy of an extracted netlist."""

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import vcokit  # noqa: E402

MOS = "X6 ioff vctrl xbias_src vss sg13_lv_nmos ad=1.02p pd=6.68u w=3u l=1u pre_layout=0"
MOS_PLAIN = "X27 n1 n5 xs1_sp vdd sg13_lv_pmos ad=0.85p pd=5.68u w=2.5u l=0.13u"
RESISTOR = "X0 a b vss rppd l=15u w=1u"
CAPACITOR = "C12 n1 vss 6.3283e-16"


class KitReading(unittest.TestCase):
    def test_setting_changed(self):
        text, changed = vcokit.kit_reading("\n".join([".subckt vco a b", MOS, RESISTOR, ".ends"]))
        self.assertEqual(changed, 1)
        self.assertIn("w=3u l=1u pre_layout=1", text)
        self.assertNotIn("pre_layout=0", text)

    def test_other_lines_kept(self):
        lines = [MOS, MOS_PLAIN, RESISTOR, CAPACITOR]
        text, changed = vcokit.kit_reading("\n".join(lines))
        self.assertEqual(changed, 1)
        self.assertEqual(text.splitlines()[1:], lines[1:])

    def test_nothing_to_change(self):
        with self.assertRaises(vcokit.BenchError):
            vcokit.kit_reading("\n".join([MOS_PLAIN, RESISTOR, CAPACITOR]))

    def test_garbled_value(self):
        with self.assertRaises(vcokit.BenchError):
            vcokit.kit_reading("\n".join([MOS, MOS.replace("pre_layout=0", "pre_layout=0x")]))

    def test_setting_off_a_mos_line(self):
        with self.assertRaises(vcokit.BenchError):
            vcokit.kit_reading("\n".join([MOS, RESISTOR + " pre_layout=0"]))


if __name__ == "__main__":
    unittest.main()
