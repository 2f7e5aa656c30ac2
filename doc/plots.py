"""Plots of the datasheet, each from the logs and raw files of one sign-off run."""

import bisect
import os
import re
import sys
import textwrap

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import lockmeasure  # noqa: E402

TARGET_HZ = lockmeasure.TARGET_HZ
PERIODS_PER_REF = lockmeasure.PERIODS_PER_REF
FIGURE_SIZE = (6, 3.5)
DPI = 100


class DataError(Exception):
    pass


# Log lines

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VCO_CURVE = re.compile(rf"^curve vctrl ({NUMBER}) V f ({NUMBER}) Hz\s*$")
PUMP_CURVE = re.compile(rf"^curve vctrl ({NUMBER}) V iup ({NUMBER}) A idn ({NUMBER}) A off ({NUMBER}) A\s*$")
PUMP_POINT = re.compile(r"^(iup|idn)_ua_(\d)p(\d\d) = (\S+)\s*$")


def read_text(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None


def curve_lines(path, pattern):
    """Every line of a log that starts with 'curve', parsed by pattern."""
    rows = []
    for line in read_text(path).splitlines():
        if not line.startswith("curve"):
            continue
        match = pattern.match(line)
        if not match:
            raise DataError(f"{path}: unreadable curve line {line.strip()!r}")
        rows.append([float(value) for value in match.groups()])
    return rows


def vco_curve(path):
    """vctrl (V) and f (Hz) of the vco bench's sweep, in order of vctrl."""
    rows = curve_lines(path, VCO_CURVE)
    if len(rows) < 5:
        raise DataError(f"{path}: {len(rows)} 'curve vctrl ... V f ... Hz' lines, 5 or more expected")
    rows.sort()
    return numpy.array(rows).T


def pump_curve(path):
    """vctrl (V), Iup and Idn (A) of the pumpdc sweep, and whether it is the whole sweep.

    A log without curve lines gives the three points that the bench prints as figures.
    """
    rows = curve_lines(path, PUMP_CURVE)
    if rows:
        if len(rows) < 5:
            raise DataError(f"{path}: only {len(rows)} pump curve lines")
        rows.sort()
        vctrl, up, down, _ = numpy.array(rows).T
        return vctrl, up, down, True

    points = {}
    for line in read_text(path).splitlines():
        match = PUMP_POINT.match(line)
        if match:
            side, whole, fraction, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise DataError(f"{path}: bad value in {line.strip()!r}") from None
            points[(side, float(f"{whole}.{fraction}"))] = value * 1e-6
    voltages = sorted({voltage for _, voltage in points})
    if len(voltages) < 2 or any((side, v) not in points for side in ("iup", "idn") for v in voltages):
        raise DataError(f"{path}: neither pump curve lines nor iup_ua and idn_ua figures")
    up = [points[("iup", v)] for v in voltages]
    down = [points[("idn", v)] for v in voltages]
    return numpy.array(voltages), numpy.array(up), numpy.array(down), False


def model_trace(path):
    """time (s) and vctrl (V) columns of the model's trace, '#' lines skipped."""
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split()
        try:
            if len(parts) != 2:
                raise ValueError
            rows.append([float(parts[0]), float(parts[1])])
        except ValueError:
            raise DataError(f"{path}: line {number} is not 'time_s vctrl_v': {line!r}") from None
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two points")
    return numpy.array(rows).T


# Lock run

def lock_edges(raw, vdd):
    """Rising edges of ref, fb and clkout, with vctrl and the lock flag's last rise."""
    try:
        vectors = lockmeasure.read_raw(raw)
    except lockmeasure.MeasureError as error:
        raise DataError(str(error)) from None
    time = vectors["time"]
    level = vdd / 2
    edges = {name: lockmeasure.rising_edges(time, vectors[name], level) for name in ("ref", "fb", "clkout")}
    if len(edges["ref"]) < 2 or len(edges["clkout"]) < PERIODS_PER_REF + 1:
        raise DataError(f"{raw}: too few ref or clkout edges")
    flag = lockmeasure.flag_rise(time, vectors["lock"], level)
    return numpy.array(time), numpy.array(vectors["vctrl"]), edges, flag


def cycle_frequency(ref, clk):
    """Start and mean clkout frequency of each reference cycle, over its 8 periods."""
    starts, frequency = [], []
    for edge in ref:
        first = bisect.bisect_right(clk, edge)
        if first + PERIODS_PER_REF >= len(clk):
            break
        starts.append(edge)
        frequency.append(PERIODS_PER_REF / (clk[first + PERIODS_PER_REF] - clk[first]))
    return numpy.array(starts), numpy.array(frequency)


def fold_periods(ref, clk, cycles=10):
    """clkout periods of the last `cycles` reference cycles, one row per cycle.

    Column k is the k-th period after the ref edge, as the lock bench's fold figures count.
    """
    usable = [edge for edge in ref if bisect.bisect_right(clk, edge) + PERIODS_PER_REF < len(clk)]
    if len(usable) < cycles:
        raise DataError(f"only {len(usable)} reference cycles with {PERIODS_PER_REF} clkout periods after them")
    rows = []
    for edge in usable[-cycles:]:
        first = bisect.bisect_right(clk, edge)
        rows.append([clk[first + k + 1] - clk[first + k] for k in range(PERIODS_PER_REF)])
    return numpy.array(rows)


# Figures

def _pyplot():
    # Imported here, so that the parsing and folding above work without matplotlib
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _finish(figure, axes, path, caption):
    for axis in axes:
        axis.grid(True, linewidth=0.4, alpha=0.5)
    lines = textwrap.wrap(caption, 120)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.03 * len(lines) + 0.01, 1, 1))
    figure.savefig(path, dpi=DPI)
    _pyplot().close(figure)


def plot_vco(curves, path, caption):
    """curves: list of (corner, vctrl, f)."""
    figure, axis = _pyplot().subplots(figsize=FIGURE_SIZE)
    axis.axvspan(0.3, 0.8, color="0.92", label="0.3 to 0.8 V")
    axis.axhline(TARGET_HZ / 1e6, color="0.5", linewidth=0.8)
    for corner, vctrl, frequency in curves:
        axis.plot(vctrl, frequency / 1e6, marker=".", markersize=3, linewidth=1, label=corner)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("f clkout (MHz)")
    axis.legend(fontsize=7)
    _finish(figure, [axis], path, caption)


def plot_lock(time, vctrl, starts, frequency, flag, path, caption, model=None):
    figure, (top, bottom) = _pyplot().subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    top.plot(time * 1e6, vctrl, linewidth=0.6, label="transistors")
    if model is not None:
        top.plot(model[0] * 1e6, model[1], linewidth=0.8, linestyle="--", label="model")
    top.set_ylabel("vctrl (V)")
    top.legend(fontsize=7, loc="lower right")
    bottom.axhspan(TARGET_HZ * 0.995 / 1e6, TARGET_HZ * 1.005 / 1e6, color="0.88")
    bottom.plot(starts * 1e6, frequency / 1e6, linewidth=0.8, marker=".", markersize=2)
    bottom.set_ylabel("f, 8-period mean (MHz)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        if numpy.isfinite(flag):
            axis.axvline(flag * 1e6, color="0.4", linewidth=0.8, linestyle=":")
    _finish(figure, [top, bottom], path, caption)


def plot_fold(periods, path, caption):
    figure, axis = _pyplot().subplots(figsize=FIGURE_SIZE)
    positions = numpy.arange(periods.shape[1])
    for row in periods:
        axis.plot(positions, row * 1e12, linestyle="none", marker="o", markersize=3, color="C0", alpha=0.5)
    axis.plot(positions, periods.mean(axis=0) * 1e12, marker="_", markersize=14, linestyle="none",
              color="C3", label="mean of 10")
    axis.axhline(1e12 / TARGET_HZ, color="0.5", linewidth=0.8)
    axis.set_xticks(positions)
    axis.set_xlabel("clkout period after the ref edge")
    axis.set_ylabel("period (ps)")
    axis.legend(fontsize=7)
    _finish(figure, [axis], path, caption)


def plot_pump(curves, path, caption):
    """curves: list of (corner, vctrl, up, down, whole)."""
    figure, axis = _pyplot().subplots(figsize=FIGURE_SIZE)
    for index, (corner, vctrl, up, down, whole) in enumerate(curves):
        color = f"C{index}"
        style = {"linewidth": 1} if whole else {"marker": "o", "markersize": 3, "linewidth": 0.6}
        axis.plot(vctrl, up * 1e6, color=color, label=corner, **style)
        axis.plot(vctrl, down * 1e6, color=color, linestyle="--", **style)
    axis.set_xlabel("vctrl = cp (V)")
    axis.set_ylabel("Iup solid, Idn dashed (uA)")
    axis.legend(fontsize=7)
    _finish(figure, [axis], path, caption)
