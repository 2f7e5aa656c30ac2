#!/usr/bin/env python3
"""Lock time and in-lock figures of the whole PLL from its ngspice raw file."""

import argparse
import math
import os
import sys
from bisect import bisect_left, bisect_right

import numpy as np

TARGET_HZ = 200e6
TOLERANCE = 0.005
PERIODS_PER_REF = 8
VECTORS = ("time", "ref", "fb", "clkout", "lock", "vctrl")


class MeasureError(Exception):
    pass


# Raw file

def vector_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def parse_header(data, path):
    """Return (variable names, points, data offset, "binary" or "values", numpy dtype)."""
    if not data.startswith(b"Title:"):
        raise MeasureError(f"{path}: not an ngspice raw file (no 'Title:' line)")
    fields = {}
    names = []
    count = None
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends without 'Binary:' or 'Values:'")
        line = data[position:end].decode("utf-8", "replace").rstrip("\r")
        position = end + 1

        if count is not None and len(names) < count:
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise MeasureError(f"{path}: bad variable line {line!r}")
            names.append(parts[1])
            continue
        if line in ("Binary:", "Values:"):
            kind = line[:-1].lower()
            break

        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}: bad header line {line!r}")
        fields[key] = value.strip()
        if key == "Variables":
            try:
                count = int(fields["No. Variables"])
            except (KeyError, ValueError):
                raise MeasureError(f"{path}: no valid 'No. Variables' before 'Variables:'") from None

    if count is None or len(names) != count or count < 2:
        raise MeasureError(f"{path}: variable list missing or incomplete")
    try:
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no valid 'No. Points' line") from None
    if points < 2:
        raise MeasureError(f"{path}: {points} points")
    # ngspice writes the host's byte order, and the bench reads the file on the
    # host that wrote it, so the block is read in the native order
    dtype = np.dtype("=c16" if "complex" in fields.get("Flags", "").lower() else "=f8")
    return names, points, position, kind, dtype


def read_plot(path):
    """First plot of an ngspice raw file, as a dict of numpy vectors by lower-case node name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    names, points, offset, kind, dtype = parse_header(data, path)
    width = len(names)

    if kind == "binary":
        size = points * width * dtype.itemsize
        if len(data) - offset < size:
            raise MeasureError(f"{path}: truncated, {len(data) - offset} of {size} data bytes")
        rest = data[offset + size:]
        if rest.strip() and not rest.startswith(b"Title:"):
            raise MeasureError(f"{path}: unexpected bytes after the last point")
        table = np.frombuffer(data, dtype, points * width, offset).reshape(points, width)
    else:
        if dtype.kind == "c":
            raise MeasureError(f"{path}: complex values in text form are not read")
        # each point is its index and then its values, all separated by white space
        size = points * (width + 1)
        tokens = data[offset:].split()[:size]
        if len(tokens) < size:
            raise MeasureError(f"{path}: truncated, {len(tokens)} of {size} values")
        try:
            table = np.array(tokens, dtype=float).reshape(points, width + 1)
        except ValueError:
            raise MeasureError(f"{path}: bad value in the data") from None
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise MeasureError(f"{path}: points out of order")
        table = table[:, 1:]

    vectors = {}
    for k, name in enumerate(names):
        vectors.setdefault(vector_name(name), table[:, k])
    return vectors


def read_raw(path):
    """The lock bench's vectors from the first plot of a transient raw file, as lists."""
    plot = read_plot(path)
    missing = [name for name in VECTORS if name not in plot]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} (has {', '.join(plot)})")
    if any(vector.dtype.kind == "c" for vector in plot.values()):
        raise MeasureError(f"{path}: complex data, a transient run is expected")
    for name in VECTORS:
        if not np.isfinite(plot[name]).all():
            raise MeasureError(f"{path}: vector {name} holds a value that is not finite")
    time = plot["time"]
    if (np.diff(time) < 0).any():
        raise MeasureError(f"{path}: time goes backwards")
    # the measurements below walk the vectors point by point, which is quicker on lists
    return {name: vector.tolist() for name, vector in plot.items()}


# Edges

def rising_edges(time, values, level):
    edges = []
    for k in range(1, len(values)):
        before, after = values[k - 1], values[k]
        if before < level <= after:
            edges.append(time[k - 1] + (level - before) * (time[k] - time[k - 1]) / (after - before))
    return edges


def count_between(edges, start, stop):
    return bisect_left(edges, stop) - bisect_left(edges, start)


# Acquisition

def flag_rise(time, flag, level):
    """Last rise of a flag that is high at the end, or nan."""
    # A flag that never rose counts as unset, and so does one resting at half
    # the supply, which is how the bridge shows an unknown detector output.
    rises = rising_edges(time, flag, level)
    if not rises or flag[-1] <= level:
        return math.nan
    return rises[-1]


def settle_time(ref, clk):
    """Start of the first reference cycle of the final run of good cycles, or nan."""
    good = []
    for edge in ref:
        first = bisect_right(clk, edge)
        if first + PERIODS_PER_REF >= len(clk):
            break
        frequency = PERIODS_PER_REF / (clk[first + PERIODS_PER_REF] - clk[first])
        good.append((edge, abs(frequency / TARGET_HZ - 1) <= TOLERANCE))
    if not good or not good[-1][1]:
        return math.nan
    index = len(good) - 1
    while index > 0 and good[index - 1][1]:
        index -= 1
    return good[index][0]


def slip_times(ref, fb):
    """Start of each reference cycle in which fb gains or loses a whole cycle on ref."""
    # Edges are counted up to the middle of each reference cycle, so an fb edge
    # that wanders across its ref edge in lock is never read as a slip.
    slips = []
    lead = None
    for k in range(len(ref) - 1):
        middle = (ref[k] + ref[k + 1]) / 2
        now = bisect_left(fb, middle) - (k + 1)
        if lead is not None and now != lead:
            slips.append(ref[k])
        lead = now
    return slips


# In lock

def value_at(time, values, when):
    k = bisect_left(time, when)
    if k == 0:
        return values[0]
    if k == len(time):
        return values[-1]
    t0, t1 = time[k - 1], time[k]
    return values[k] if t1 == t0 else values[k - 1] + (values[k] - values[k - 1]) * (when - t0) / (t1 - t0)


def span_pp(time, values, start, stop):
    """Peak-to-peak of a piecewise linear signal from start to stop."""
    first, last = bisect_right(time, start), bisect_left(time, stop)
    inside = list(values[first:last]) + [value_at(time, values, start), value_at(time, values, stop)]
    return max(inside) - min(inside)


def lock_figures(time, vctrl, ref, fb, clk, start, cycles):
    """Figures in lock from start to the end of the run.

    period_dev_ps and ripple_mv are the worst over every window of `cycles`
    reference cycles that starts at a ref edge after start and ends inside the run.
    """
    if not fb:
        raise MeasureError("no fb rising edge in the run")
    edges = [edge for edge in ref if edge >= start]
    # A window needs one more reference cycle after it inside the run, which its
    # last clkout periods reach into.
    windows = list(range(len(edges) - cycles - 1))
    if not windows:
        raise MeasureError(f"no window of {cycles} reference cycles between "
                           f"{start * 1e6:.4f} us and the end of the run")
    for k in windows:
        if bisect_right(clk, edges[k]) + PERIODS_PER_REF * cycles >= len(clk):
            raise MeasureError(f"fewer than {PERIODS_PER_REF * cycles} clkout periods after "
                               f"the ref edge at {edges[k] * 1e6:.4f} us")
    used = edges[:windows[-1] + cycles]

    offsets = []
    for edge in used:
        k = bisect_left(fb, edge)
        nearest = min(fb[max(k - 1, 0):k + 1], key=lambda f: abs(f - edge))
        offsets.append(nearest - edge)

    folds = [[] for _ in range(PERIODS_PER_REF)]
    for edge in used:
        first = bisect_right(clk, edge)
        for k in range(PERIODS_PER_REF):
            folds[k].append(clk[first + k + 1] - clk[first + k])

    # A window's periods are the 8 clkout periods that follow each of its ref
    # edges, so they run on past its last ref edge by up to one period.
    deviation = ripple = 0.0
    for k in windows:
        first = bisect_right(clk, edges[k])
        periods = [clk[n + 1] - clk[n] for n in range(first, first + PERIODS_PER_REF * cycles)]
        deviation = max(deviation, max(periods) - min(periods))
        ripple = max(ripple, span_pp(time, vctrl, edges[k], edges[k + cycles]))

    first = bisect_right(clk, used[0])
    count = PERIODS_PER_REF * len(used)
    return {
        "spe_ps": sum(offsets) / len(offsets) * 1e12,
        "period_dev_ps": deviation * 1e12,
        "ripple_mv": ripple * 1e3,
        **{f"fold_p{k}_ps": sum(fold) / len(fold) * 1e12 for k, fold in enumerate(folds)},
        "freq_mhz": count / (clk[first + count] - clk[first]) * 1e-6,
        "lock_start_us": start * 1e6,
        "windows": len(windows),
    }


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"SIGNOFF_VDD is not a positive supply: {text!r}")
    return vdd


def cpu_seconds(path):
    """The transient's CPU time, as ngspice's 'rusage trantime' writes it in the run's log."""
    try:
        with open(path, encoding="utf-8", errors="replace") as log:
            lines = [line for line in log if line.startswith("Transient analysis time = ")]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(lines) != 1:
        raise MeasureError(f"{path}: expected one 'Transient analysis time' line, found {len(lines)}")
    try:
        seconds = float(lines[0].split("=", 1)[1])
    except ValueError:
        raise MeasureError(f"{path}: bad line {lines[0].strip()!r}") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise MeasureError(f"{path}: bad line {lines[0].strip()!r}")
    return seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", help="raw file (default $SIGNOFF_DIR/lock.raw)")
    parser.add_argument("--settle", type=float, default=1.0,
                        help="time from the lock flag to the start of the in-lock figures, us")
    parser.add_argument("--cycles", type=int, default=10,
                        help="reference cycles in each window of period_dev_ps and ripple_mv")
    parser.add_argument("--log", help="ngspice log with 'rusage trantime', for cpu_s")
    args = parser.parse_args()

    try:
        if not args.settle >= 0 or args.cycles < 1:
            raise MeasureError("--settle must be 0 or more and --cycles at least 1")
        path = args.raw
        if path is None:
            if "SIGNOFF_DIR" not in os.environ:
                raise MeasureError("no raw file given and SIGNOFF_DIR is not set")
            path = os.path.join(os.environ["SIGNOFF_DIR"], "lock.raw")
        level = supply() / 2
        vectors = read_raw(path)
        time = vectors["time"]

        ref = rising_edges(time, vectors["ref"], level)
        fb = rising_edges(time, vectors["fb"], level)
        clk = rising_edges(time, vectors["clkout"], level)
        if len(ref) < 2:
            raise MeasureError("fewer than two ref rising edges in the run")

        flag = flag_rise(time, vectors["lock"], level)
        settle = settle_time(ref, clk)
        lock = math.nan if math.isnan(flag) or math.isnan(settle) else max(flag, settle)
        slips = slip_times(ref, fb)
        if math.isnan(flag):
            raise MeasureError("the lock flag is not high at the end of the run, so nothing "
                               "is measured in lock")
        figures = lock_figures(time, vectors["vctrl"], ref, fb, clk,
                               flag + args.settle * 1e-6, args.cycles)
        cpu = cpu_seconds(args.log) if args.log else None
    except MeasureError as error:
        sys.exit(f"lockmeasure: {error}")

    print(f"lock_us = {lock * 1e6:.5f}")
    print(f"flag_us = {flag * 1e6:.5f}")
    print(f"freq_settle_us = {settle * 1e6:.5f}")
    print(f"slips = {len(slips)}")
    print(f"slip_last_us = {slips[-1] * 1e6 if slips else 0:.5f}")
    for name, value in figures.items():
        digits = 0 if name == "windows" else 5 if name in ("freq_mhz", "lock_start_us") else 4 if name == "ripple_mv" else 3
        print(f"{name} = {value:.{digits}f}")
    if cpu is not None:
        print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
