"""Tests of the core's node names and include in command benches."""

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import corenet  # noqa: E402

JOINED = """* nostarve core
.subckt core vctrl ioff rst_n clkout div2 vdd vss
xvco vctrl ioff ringbuf vdd vss vco
xbuf ringbuf clkout vdd vss outbuf
.ends core
"""

FLAT = """* core, extracted by Magic
.subckt core vctrl ioff rst_n clkout div2 vdd vss
X9 xvco_n1 xvco_n5 xvco_xs1_sn vss sg13_lv_nmos w=1.25u l=0.13u pre_layout=0
X14 xvco_dummy1 xvco_n1 vss vss sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
C3 xvco_dummy1 vss 1.2e-16
.ends
.subckt vco vctrl ioff out vdd vss
X0 dummy1 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
.ends
"""

DECK = """* bench
.include $ROOT/spice/core.spice
xcore vctrl ioff rst_n clkout div2 vdd 0 core
xkick xcore.xvco.dummy1 kickg 0 0 sg13_lv_nmos w=0.3u l=0.13u
.ic v(xcore.xvco.n1)=0 v(xdut.xcore.xvco.n1)=0
"""


class CoreNode(unittest.TestCase):
    def test_joined_keeps_hierarchy(self):
        self.assertEqual(corenet.core_node(JOINED, "xvco.dummy1"), "xcore.xvco.dummy1")

    def test_flat_joins_names(self):
        self.assertEqual(corenet.core_node(FLAT, "xvco.dummy1"), "xcore.xvco_dummy1")

    def test_flat_node_missing(self):
        with self.assertRaises(corenet.NetlistError):
            corenet.core_node(FLAT, "xvco.vbn")

    def test_node_of_another_cell_is_not_taken(self):
        with self.assertRaises(corenet.NetlistError):
            corenet.core_node(FLAT.replace("xvco_dummy1", "xvco_other"), "xvco.dummy1")

    def test_no_core(self):
        with self.assertRaises(corenet.NetlistError):
            corenet.core_node(FLAT.split(".subckt vco")[0].replace("core", "vco"), "xvco.n1")

    def test_core_twice(self):
        with self.assertRaises(corenet.NetlistError):
            corenet.core_node(FLAT + JOINED, "xvco.n1")

    def test_bad_path(self):
        with self.assertRaises(corenet.NetlistError):
            corenet.core_node(FLAT, "xvco")


class Deck(unittest.TestCase):
    def test_follow_flat(self):
        deck = corenet.follow_core(DECK, FLAT)
        self.assertIn("xkick xcore.xvco_dummy1 kickg", deck)
        self.assertIn("v(xcore.xvco_n1)=0", deck)
        # a path through another instance is not the bench's core
        self.assertIn("v(xdut.xcore.xvco.n1)=0", deck)

    def test_follow_joined(self):
        self.assertEqual(corenet.follow_core(DECK, JOINED), DECK)

    def test_include_dropped_once(self):
        deck = corenet.drop_core_include(DECK)
        self.assertNotIn("core.spice", deck)
        self.assertEqual(len(deck.splitlines()), len(DECK.splitlines()) - 1)

    def test_include_missing_or_twice(self):
        without = corenet.drop_core_include(DECK)
        with self.assertRaises(corenet.NetlistError):
            corenet.drop_core_include(without)
        with self.assertRaises(corenet.NetlistError):
            corenet.drop_core_include(DECK + ".include core.spice\n")


if __name__ == "__main__":
    unittest.main()
