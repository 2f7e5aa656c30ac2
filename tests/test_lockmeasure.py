"""Tests of the lock bench measurement on raw files of known answer."""

import math
import os
import shutil
import struct
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "lockmeasure.py")
VDD = 1.2
RUN = 6.5e-6
NS = 1e-9
PS = 1e-12


# Waveforms

def square(rises, high_time, edge=20 * PS):
    """Breakpoints of a 0 to VDD square wave crossing VDD/2 at each rise."""
    points = [(0.0, 0.0)]
    for rise in (rise for rise in rises if rise + high_time + edge < RUN):
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                   (rise + high_time - edge / 2, VDD), (rise + high_time + edge / 2, 0.0)]
    points.append((RUN, 0.0))
    return points


def steps(changes, edge=100 * PS):
    """Breakpoints of a level signal, changes given as (crossing time, high)."""
    level = 0.0
    points = [(0.0, level)]
    for time, high in changes:
        points += [(time - edge / 2, level), (time + edge / 2, VDD if high else 0.0)]
        level = VDD if high else 0.0
    points.append((RUN, level))
    return points


def sample(points, times):
    values = []
    k = 0
    for time in times:
        while k + 1 < len(points) and points[k + 1][0] <= time:
            k += 1
        if k + 1 == len(points):
            values.append(points[k][1])
            continue
        (t0, v0), (t1, v1) = points[k], points[k + 1]
        values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0))
    return values


def write_raw(path, signals, binary=True, scale=1.0):
    """Write signals (name: breakpoints) as an ngspice transient raw file."""
    times = sorted({time for points in signals.values() for time, _ in points})
    columns = [times] + [[value * scale for value in sample(points, times)]
                         for points in signals.values()]
    names = ["time"] + [f"v({name})" for name in signals]
    lines = ["Title: lockmeasure test", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(times)}",
             "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Binary:" if binary else "Values:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode("ascii"))
        if binary:
            for row in zip(*columns):
                handle.write(struct.pack(f"<{len(row)}d", *row))
        else:
            for k, row in enumerate(zip(*columns)):
                handle.write(f" {k}\t{row[0]:.17e}\n".encode("ascii"))
                for value in row[1:]:
                    handle.write(f"\t{value:.17e}\n".encode("ascii"))


def ref_rises():
    return [10 * NS + 40 * NS * k for k in range(int(RUN / (40 * NS)))]


def clock_from_periods(start, periods):
    edges = [start]
    for period in periods:
        edges.append(edges[-1] + period)
    return [edge for edge in edges if edge < RUN - 1 * NS]


def pll(ref=None, fb=None, clk=None, flag=((1e-6, True),), omit=(), fb_high=20 * NS):
    """Signals of a locked PLL, with any of them replaced."""
    ref = ref_rises() if ref is None else ref
    fb = [edge + 50 * PS for edge in ref] if fb is None else fb
    clk = clock_from_periods(ref[0] + 1 * NS, [5 * NS] * 1400) if clk is None else clk
    # Unequal edges move spe if the threshold is not at half the supply
    signals = {"ref": square(ref, 20 * NS, 200 * PS), "fb": square(fb, fb_high, 40 * PS),
               "clkout": square(clk, 2.5 * NS), "lock": steps(flag),
               "vctrl": [(0.0, 0.5), (RUN, 0.5)]}
    return {name: points for name, points in signals.items() if name not in omit}


# Running the script

class LockMeasureCase(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="lockmeasure")
        self.raw = os.path.join(self.folder, "lock.raw")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_script(self, *arguments, vdd=str(VDD), path=None):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
        if vdd is not None:
            environment["SIGNOFF_VDD"] = vdd
        return subprocess.run([sys.executable, SCRIPT, path or self.raw, *arguments],
                              cwd=ROOT, env=environment, capture_output=True, text=True)

    def measure(self, signals, *arguments, binary=True, vdd=VDD):
        write_raw(self.raw, signals, binary, vdd / VDD)
        result = self.run_script(*arguments, vdd=str(vdd))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return figures

    def fails(self, message, *arguments, **options):
        result = self.run_script(*arguments, **options)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertNotIn(" = ", result.stdout)


class CleanLock(LockMeasureCase):

    def test_locked_clock(self):
        figures = self.measure(pll())
        self.assertAlmostEqual(figures["spe_ps"], 50.0, places=3)
        self.assertAlmostEqual(figures["period_dev_ps"], 0.0, places=3)
        self.assertAlmostEqual(figures["freq_mhz"], 200.0, places=5)
        for k in range(8):
            self.assertAlmostEqual(figures[f"fold_p{k}_ps"], 5000.0, places=3)
        self.assertEqual(figures["slips"], 0)
        self.assertEqual(figures["slip_last_us"], 0)
        self.assertAlmostEqual(figures["flag_us"], 1.0, places=5)
        self.assertAlmostEqual(figures["freq_settle_us"], 0.01, places=5)
        self.assertAlmostEqual(figures["lock_us"], 1.0, places=5)
        self.assertAlmostEqual(figures["ripple_mv"], 0.0, places=6)
        self.assertAlmostEqual(figures["lock_start_us"], 2.0, places=5)
        # 112 ref edges from 2.01 to 6.45 us; each window needs 10 cycles and one after
        self.assertEqual(figures["windows"], 112 - 10 - 1)

    def test_fb_ahead(self):
        fb = [edge - 50 * PS for edge in ref_rises()]
        figures = self.measure(pll(fb=fb))
        self.assertAlmostEqual(figures["spe_ps"], -50.0, places=3)

    def test_other_supply(self):
        self.assertEqual(self.measure(pll(), vdd=1.08), self.measure(pll()))
        self.assertEqual(self.measure(pll(), vdd=2.0), self.measure(pll()))

    def test_ascii_values(self):
        binary = self.measure(pll())
        self.assertEqual(self.measure(pll(), binary=False), binary)

    def test_window_options(self):
        figures = self.measure(pll(flag=((0.2e-6, True),)), "--settle", "0.5", "--cycles", "4")
        self.assertAlmostEqual(figures["lock_start_us"], 0.7, places=5)
        self.assertAlmostEqual(figures["spe_ps"], 50.0, places=3)
        self.assertAlmostEqual(figures["freq_mhz"], 200.0, places=5)
        self.assertEqual(figures["windows"], 144 - 4 - 1)


class PeriodDeviation(LockMeasureCase):

    def odd_period(self, position, step):
        """One period in eight off by step from the others, eight making up 40 ns."""
        others = 5 * NS - step / 8
        pattern = [others + step if k == position else others for k in range(8)]
        clk = clock_from_periods(ref_rises()[0] + 1 * NS, pattern * 175)
        figures = self.measure(pll(clk=clk))
        self.assertAlmostEqual(figures["period_dev_ps"], 20.0, places=3)
        for k in range(8):
            expected = pattern[k] / PS
            self.assertAlmostEqual(figures[f"fold_p{k}_ps"], expected, places=3, msg=f"p{k}")
        self.assertAlmostEqual(figures["freq_mhz"], 200.0, places=5)

    def test_short_third(self):
        self.odd_period(2, -20 * PS)

    def test_short_last(self):
        self.odd_period(7, -20 * PS)

    def test_long_first(self):
        self.odd_period(0, 20 * PS)


class WorstWindow(LockMeasureCase):
    """period_dev_ps and ripple_mv are the worst of every 10-cycle window in lock.

    The flag rises at 1 us, so the figures start at 2 us; a disturbance before
    that must not count, and the worst one must win in whichever order they come.
    """

    def control(self, bumps):
        """0.5 V with a 10 ns triangular bump of each (time, height) in bumps."""
        points = [(0.0, 0.5)]
        for time, height in bumps:
            points += [(time - 5 * NS, 0.5), (time, 0.5 + height), (time + 5 * NS, 0.5)]
        return points + [(RUN, 0.5)]

    def ripple(self, bumps):
        signals = pll()
        signals["vctrl"] = self.control(bumps)
        return self.measure(signals)["ripple_mv"]

    def test_known_ripple(self):
        self.assertAlmostEqual(self.ripple([(4.003e-6, 1e-3)]), 1.0, places=6)
        self.assertAlmostEqual(self.ripple([(4.003e-6, 2e-3)]), 2.0, places=6)
        self.assertAlmostEqual(self.ripple([(4.003e-6, -1.5e-3)]), 1.5, places=6)

    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(self.ripple([(3.003e-6, 1e-3), (5.003e-6, 2e-3)]), 2.0, places=6)
        self.assertAlmostEqual(self.ripple([(3.003e-6, 2e-3), (5.003e-6, 1e-3)]), 2.0, places=6)

    def test_before_lock_ignored(self):
        self.assertAlmostEqual(self.ripple([(1.503e-6, 5e-3), (4.003e-6, 1e-3)]), 1.0, places=6)

    def periods(self, steps):
        """5 ns periods, with one period at each (time, step) longer by step."""
        clk = [ref_rises()[0] + 1 * NS]
        pending = sorted(steps)
        while clk[-1] < RUN - 2 * NS:
            period = 5 * NS
            if pending and clk[-1] >= pending[0][0]:
                period += pending.pop(0)[1]
            clk.append(clk[-1] + period)
        return self.measure(pll(clk=clk[:-1]))["period_dev_ps"]

    def test_period_worst_in_both_orders(self):
        self.assertAlmostEqual(self.periods([(3.0e-6, 20 * PS), (5.0e-6, 40 * PS)]), 40.0, places=3)
        self.assertAlmostEqual(self.periods([(3.0e-6, 40 * PS), (5.0e-6, 20 * PS)]), 40.0, places=3)
        self.assertAlmostEqual(self.periods([(3.0e-6, 20 * PS)]), 20.0, places=3)

    def test_period_before_lock_ignored(self):
        self.assertAlmostEqual(self.periods([(1.5e-6, 100 * PS), (4.0e-6, 20 * PS)]), 20.0, places=3)


class Flag(LockMeasureCase):

    def test_last_rise(self):
        flag = ((1e-6, True), (2e-6, False), (3e-6, True))
        figures = self.measure(pll(flag=flag))
        self.assertAlmostEqual(figures["flag_us"], 3.0, places=5)
        self.assertAlmostEqual(figures["lock_us"], 3.0, places=5)

    def test_low_at_end(self):
        write_raw(self.raw, pll(flag=((1e-6, True), (5e-6, False))))
        self.fails("lock flag is not high at the end")

    def test_never_rises(self):
        for level in (0.0, VDD / 2, VDD):
            signals = pll()
            signals["lock"] = [(0.0, level), (RUN, level)]
            write_raw(self.raw, signals)
            self.fails("lock flag is not high at the end")

    def test_unknown_at_end(self):
        signals = pll(flag=((1e-6, True),))
        signals["lock"][-1] = (RUN, VDD / 2)
        signals["lock"].insert(-1, (5e-6, VDD))
        write_raw(self.raw, signals)
        self.fails("lock flag is not high at the end")


class FrequencySettling(LockMeasureCase):
    """Groups of eight clkout periods, a ref edge 0.5 ns before each group.

    Groups 0 to 9 are 1% fast except group 5, which is exact, 10 to 13 are 0.7% off (one of them slow), 14 to
    17 average 0.35% off and 18 on are exact. Each group from 14 to 17 has four
    periods 0.7% fast and four exact, so only an 8-period average reads good.
    """

    def signals(self, flag):
        periods = []
        for group in range(165):
            if group == 5:
                pattern = [5 * NS] * 8
            elif group < 10:
                pattern = [5 * NS / 1.01] * 8
            elif group < 14:
                pattern = [5 * NS / (0.993 if group == 12 else 1.007)] * 8
            elif group < 18:
                pattern = [5 * NS / 1.007] * 4 + [5 * NS] * 4
            else:
                pattern = [5 * NS] * 8
            periods += pattern
        clk = clock_from_periods(11 * NS, periods)
        ref = [clk[k] - 0.5 * NS for k in range(0, len(clk), 8)]
        self.settle = ref[14]
        return pll(ref=ref, clk=clk, flag=flag)

    def test_settle(self):
        figures = self.measure(self.signals(((0.3e-6, True),)))
        self.assertAlmostEqual(figures["freq_settle_us"], self.settle * 1e6, places=5)
        self.assertAlmostEqual(figures["lock_us"], self.settle * 1e6, places=5)
        self.assertAlmostEqual(figures["flag_us"], 0.3, places=5)
        self.assertGreater(self.settle, 0.5e-6)

    def test_flag_later(self):
        figures = self.measure(self.signals(((2.5e-6, True),)))
        self.assertAlmostEqual(figures["freq_settle_us"], self.settle * 1e6, places=5)
        self.assertAlmostEqual(figures["lock_us"], 2.5, places=5)


class Slips(LockMeasureCase):

    def test_missed_fb_edge(self):
        ref = ref_rises()
        fb = [edge + 50 * PS for k, edge in enumerate(ref) if k != 50]
        figures = self.measure(pll(fb=fb))
        self.assertEqual(figures["slips"], 1)
        self.assertAlmostEqual(figures["slip_last_us"], ref[50] * 1e6, places=5)
        self.assertAlmostEqual(figures["slip_last_us"], 2.01, places=5)

    def test_extra_fb_edge(self):
        ref = ref_rises()
        fb = sorted([edge + 50 * PS for edge in ref] + [ref[80] + 15 * NS])
        figures = self.measure(pll(fb=fb, fb_high=10 * NS))
        self.assertEqual(figures["slips"], 1)
        self.assertAlmostEqual(figures["slip_last_us"], ref[80] * 1e6, places=5)

    def test_fb_wanders_across_ref(self):
        fb = [edge + (30 if k % 2 else -30) * PS for k, edge in enumerate(ref_rises())]
        figures = self.measure(pll(fb=fb))
        self.assertEqual(figures["slips"], 0)
        self.assertEqual(figures["slip_last_us"], 0)

    def test_slow_start(self):
        fb = [edge + 50 * PS for k, edge in enumerate(ref_rises()) if k not in (3, 7, 12)]
        figures = self.measure(pll(fb=fb))
        self.assertEqual(figures["slips"], 3)
        self.assertAlmostEqual(figures["slip_last_us"], 0.49, places=5)


class Failures(LockMeasureCase):

    def test_missing_file(self):
        self.fails("cannot read", path=os.path.join(self.folder, "none.raw"))

    def test_truncated_data(self):
        write_raw(self.raw, pll())
        with open(self.raw, "r+b") as handle:
            handle.truncate(os.path.getsize(self.raw) - 100)
        self.fails("truncated")

    def test_garbled_header(self):
        write_raw(self.raw, pll())
        with open(self.raw, "rb") as handle:
            data = handle.read()
        header_end = data.index(b"Binary:\n")
        points = data[:header_end].split(b"No. Points: ")[1].split(b"\n")[0]
        with open(self.raw, "wb") as handle:
            handle.write(data.replace(b"No. Points: " + points, b"No. Points: many", 1))
        self.fails("No. Points")
        with open(self.raw, "wb") as handle:
            handle.write(data.replace(b"\t3\tv(clkout)", b"\t4\tv(clkout)", 1))
        self.fails("bad variable line")
        with open(self.raw, "wb") as handle:
            handle.write(data.replace(b"Binary:\n", b"Bin\n", 1))
        self.fails("bad header line")
        with open(self.raw, "wb") as handle:
            handle.write(bytes(range(256)) * 4)
        self.fails("not an ngspice raw file")

    def rewrite_header(self, old, new):
        with open(self.raw, "rb") as handle:
            data = handle.read()
        with open(self.raw, "wb") as handle:
            handle.write(data.replace(old, new, 1))

    def points(self):
        with open(self.raw, "rb") as handle:
            return int(handle.read().split(b"No. Points: ")[1].split(b"\n")[0])

    def test_wrong_point_count(self):
        for change, message in ((1, "truncated"), (-1, "unexpected bytes after the last point")):
            write_raw(self.raw, pll())
            points = self.points()
            self.rewrite_header(f"No. Points: {points}\n".encode(), f"No. Points: {points + change}\n".encode())
            self.fails(message)
        write_raw(self.raw, pll(), binary=False)
        points = self.points()
        self.rewrite_header(f"No. Points: {points}\n".encode(), f"No. Points: {points + 1}\n".encode())
        self.fails("truncated")

    def test_complex_data(self):
        # complex points are twice as long, so half the count spans the same bytes
        write_raw(self.raw, pll())
        points = self.points()
        self.assertEqual(points % 2, 0)
        self.rewrite_header(b"Flags: real", b"Flags: complex")
        self.rewrite_header(f"No. Points: {points}\n".encode(), f"No. Points: {points // 2}\n".encode())
        self.fails("complex data, a transient run is expected")

    def test_garbled_values(self):
        write_raw(self.raw, pll(), binary=False)
        self.rewrite_header(b"\n 5\t", b"\n 6\t")
        self.fails("points out of order")
        write_raw(self.raw, pll(), binary=False)
        self.rewrite_header(b"\n 5\t", b"\n five\t")
        self.fails("bad value")

    def test_missing_vector(self):
        write_raw(self.raw, pll(omit=("lock",)))
        self.fails("no vector lock")

    def test_supply(self):
        write_raw(self.raw, pll())
        self.fails("SIGNOFF_VDD is not set", vdd=None)
        self.fails("SIGNOFF_VDD is not a number", vdd="1.2V")
        self.fails("SIGNOFF_VDD is not a positive supply", vdd="0")

    def test_span_too_short(self):
        write_raw(self.raw, pll(flag=((5.2e-6, True),)))
        self.fails("no window of 10 reference cycles")
        write_raw(self.raw, pll())
        self.fails("--settle must be", "--settle", "-1")
        self.fails("--settle must be", "--cycles", "0")

    def test_clock_stops(self):
        clk = [edge for edge in clock_from_periods(11 * NS, [5 * NS] * 1400) if edge < 6.2e-6]
        write_raw(self.raw, pll(clk=clk))
        self.fails("clkout periods")

    def test_missing_control(self):
        write_raw(self.raw, pll(omit=("vctrl",)))
        self.fails("no vector vctrl")
        signals = pll()
        signals["vctrl"] = [(0.0, 0.5), (3e-6, float("nan")), (RUN, 0.5)]
        write_raw(self.raw, signals)
        self.fails("vector vctrl holds a value that is not finite")

    def test_no_fb_edges(self):
        write_raw(self.raw, pll(fb=[]))
        self.fails("no fb rising edge")


class CpuTime(LockMeasureCase):
    """cpu_s comes from the line that 'rusage trantime' writes in the run's log."""

    def write_log(self, text):
        path = os.path.join(self.folder, "run.log")
        with open(path, "w") as log:
            log.write(text)
        return path

    def test_known_time(self):
        log = self.write_log("No. of Data Rows : 5008\nTransient analysis time = 412.75\n\npts = 5008\n")
        self.assertAlmostEqual(self.measure(pll(), "--log", log)["cpu_s"], 412.8, places=6)

    def test_missing_log(self):
        write_raw(self.raw, pll())
        self.fails("No such file", "--log", os.path.join(self.folder, "absent.log"))

    def test_log_without_time(self):
        write_raw(self.raw, pll())
        self.fails("found 0", "--log", self.write_log("Total analysis time (seconds) = 3\n"))

    def test_garbled_time(self):
        write_raw(self.raw, pll())
        self.fails("bad line", "--log", self.write_log("Transient analysis time = fast\n"))


class NgspiceFile(LockMeasureCase):
    """A binary raw file written by ngspice itself, from pulse sources."""

    def test_pulses(self):
        self.assertTrue(shutil.which("ngspice"), "ngspice is not installed, so this test can't run")
        deck = os.path.join(ROOT, "tests", "cases", "lockmeasure_pulses.sp")
        run = subprocess.run(["ngspice", "-b", deck], cwd=self.folder,
                             capture_output=True, text=True)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        result = self.run_script("--settle", "0.05", "--cycles", "5")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        figures = {name: float(value) for name, value in figures.items()}
        self.assertAlmostEqual(figures["spe_ps"], 50.0, places=2)
        self.assertAlmostEqual(figures["period_dev_ps"], 0.0, places=2)
        self.assertAlmostEqual(figures["freq_mhz"], 200.0, places=4)
        self.assertAlmostEqual(figures["fold_p3_ps"], 5000.0, places=2)
        self.assertAlmostEqual(figures["flag_us"], 0.3, places=5)
        self.assertAlmostEqual(figures["lock_us"], 0.3, places=5)
        self.assertAlmostEqual(figures["freq_settle_us"], 0.01, places=5)
        self.assertEqual(figures["slips"], 0)
        self.assertAlmostEqual(figures["ripple_mv"], 0.0, places=4)
        self.assertAlmostEqual(figures["lock_start_us"], 0.35, places=5)


if __name__ == "__main__":
    unittest.main()
