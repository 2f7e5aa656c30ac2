"""The model's parameter file and its SystemVerilog include, the linear loop margin and the lock-time comparison."""

import cmath
import math

DIVIDE = 8
REF_PERIOD = 40e-9

SCALARS = ("vdd", "vddh", "r1_ohm", "r2_ohm", "c2_f", "c3_f", "t_rst_s",
           "t_on_up_s", "t_on_dn_s", "q_tail_up_c", "q_tail_dn_c")
TABLES = ("vco_hz", "pump_up_a", "pump_dn_a", "leak_cp_a", "leak_vctrl_a",
          "leak_vc1_a", "c1_f", "start_up", "start_dn", "start_offset")


class ParamError(Exception):
    pass


# Parameter file

def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise ParamError(f"{path}:{line}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ParamError(f"{path}:{line}: not a finite number: {text!r}")
    return value


def read_params(path):
    """Return (scalars, tables) of a parameter file, or raise ParamError.

    A line is 'name value', or 'table name rows' followed by that many
    'x y' lines with x rising. '#' starts a comment line.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ParamError(f"cannot read {path}: {error}") from None

    scalars, tables = {}, {}
    k = 0
    while k < len(lines):
        words = lines[k].split()
        k += 1
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "table":
            if len(words) != 3 or words[1] not in TABLES:
                raise ParamError(f"{path}:{k}: bad table line {lines[k - 1]!r}")
            name = words[1]
            try:
                rows = int(words[2])
            except ValueError:
                raise ParamError(f"{path}:{k}: bad row count {words[2]!r}") from None
            if rows < 2 or name in tables:
                raise ParamError(f"{path}:{k}: table {name} repeated or under 2 rows")
            points = []
            for _ in range(rows):
                if k >= len(lines):
                    raise ParamError(f"{path}: table {name} ends after {len(points)} rows")
                row = lines[k].split()
                k += 1
                if len(row) != 2:
                    raise ParamError(f"{path}:{k}: bad table row {lines[k - 1]!r}")
                x, y = number(row[0], path, k), number(row[1], path, k)
                if points and x <= points[-1][0]:
                    raise ParamError(f"{path}:{k}: table {name} does not rise in x")
                points.append((x, y))
            tables[name] = points
            continue
        if len(words) != 2 or words[0] not in SCALARS:
            raise ParamError(f"{path}:{k}: bad line {lines[k - 1]!r}")
        if words[0] in scalars:
            raise ParamError(f"{path}:{k}: {words[0]} given twice")
        scalars[words[0]] = number(words[1], path, k)

    missing = [name for name in SCALARS if name not in scalars]
    missing += [name for name in TABLES if name not in tables]
    if missing:
        raise ParamError(f"{path}: missing {', '.join(missing)}")
    return scalars, tables


def write_params(path, scalars, tables, title):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(f"# {title}\n")
        for name in SCALARS:
            handle.write(f"{name} {scalars[name]:.6e}\n")
        for name in TABLES:
            handle.write(f"table {name} {len(tables[name])}\n")
            for x, y in tables[name]:
                handle.write(f"{x:.6e} {y:.6e}\n")


def camel(name):
    return "".join(word[:1].upper() + word[1:] for word in name.split("_"))


def write_include(path, scalars, tables, title):
    """SystemVerilog constants and tables of the model, for nostarve_params.svh.

    Scalars become localparam reals named in CamelCase (t_rst_s is TRstS).
    The tables sit one after another in table_x and table_y; each table's
    name is its index into table_first and table_rows (c1_f is C1F).
    """
    missing = [name for name in SCALARS if name not in scalars]
    missing += [name for name in TABLES if name not in tables]
    if missing:
        raise ParamError(f"{path}: missing {', '.join(missing)}")
    for name in TABLES:
        points = tables[name]
        if len(points) < 2 or any(x1 <= x0 for (x0, _), (x1, _) in zip(points, points[1:])):
            raise ParamError(f"table {name} has under 2 rows or does not rise in x")
    values = [scalars[name] for name in SCALARS] + [v for name in TABLES for point in tables[name] for v in point]
    if not all(math.isfinite(value) for value in values):
        raise ParamError("a parameter is not a finite number")

    # repr gives the shortest text that reads back as the same double
    lines = [f"// {line}" for line in title.splitlines()]
    lines += ["", "// Scalars"]
    lines += [f"localparam real {camel(name)} = {scalars[name]!r};" for name in SCALARS]
    firsts, rows = [], []
    for name in TABLES:
        firsts.append(sum(rows))
        rows.append(len(tables[name]))
    lines += ["", "// Tables"]
    lines += [f"localparam int {camel(name)} = {k};" for k, name in enumerate(TABLES)]
    lines += [f"localparam int Tables = {len(TABLES)}, TableRows = {sum(rows)};",
              f"int table_first [Tables] = '{{{', '.join(map(str, firsts))}}};",
              f"int table_rows [Tables] = '{{{', '.join(map(str, rows))}}};"]
    for column, label in ((0, "x"), (1, "y")):
        lines.append(f"real table_{label} [TableRows] = '{{")
        for k, name in enumerate(TABLES):
            lines.append(f"  // {name}")
            text = [repr(point[column]) for point in tables[name]]
            for start in range(0, len(text), 6):
                last = k == len(TABLES) - 1 and start + 6 >= len(text)
                lines.append("  " + ", ".join(text[start:start + 6]) + ("" if last else ","))
        lines.append("};")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


# Tables

def lookup(table, x):
    """Linear interpolation, held at the ends."""
    if x <= table[0][0]:
        return table[0][1]
    for (x0, y0), (x1, y1) in zip(table, table[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return table[-1][1]


def crossing(table, y):
    """First x at which a table rises through y, or None."""
    for (x0, y0), (x1, y1) in zip(table, table[1:]):
        if y0 < y <= y1:
            return x0 + (y - y0) * (x1 - x0) / (y1 - y0)
    return None


def slope(table, x, half=0.05):
    return (lookup(table, x + half) - lookup(table, x - half)) / (2 * half)


# Linear loop

def filter_impedance(s, r1, r2, c1, c2, c3):
    """vctrl over the pump current into cp."""
    branch = r1 + 1 / (s * c1)
    zb = 1 / (s * c2 + 1 / branch)
    vcp = 1 / (s * c3 + 1 / (r2 + zb))
    return vcp * zb / (r2 + zb)


def open_loop(f, icp, kv_hz, r1, r2, c1, c2, c3, delay=REF_PERIOD / 2, divide=DIVIDE):
    s = 2j * math.pi * f
    # the pfd and pump give Icp / (2 pi) per radian and the vco 2 pi Kv rad/s per volt
    return icp * kv_hz * filter_impedance(s, r1, r2, c1, c2, c3) \
        / (divide * s) * cmath.exp(-s * delay)


def margin(icp, kv_hz, r1, r2, c1, c2, c3, delay=REF_PERIOD / 2, divide=DIVIDE):
    """(phase margin in degrees, crossover in Hz) of the open loop."""
    def gain(f):
        return abs(open_loop(f, icp, kv_hz, r1, r2, c1, c2, c3, delay, divide))

    low, high = 1e3, 1e10
    if not gain(low) > 1 > gain(high):
        raise ParamError("the open-loop gain does not cross 1 between 1 kHz and 10 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain(middle) > 1:
            low = middle
        else:
            high = middle
    fc = math.sqrt(low * high)

    # The delay-free part lies between -180 and -90 degrees, so its phase needs
    # no unwrapping, and the delay is added as a plain angle.
    free = open_loop(fc, icp, kv_hz, r1, r2, c1, c2, c3, 0.0, divide)
    phase = math.degrees(cmath.phase(free)) - math.degrees(2 * math.pi * fc * delay)
    return 180 + phase, fc


def loop_point(scalars, tables, target=200e6):
    """Lock point, Kv, Icp and C1 there, as the model's tables give them."""
    vlock = crossing(tables["vco_hz"], target)
    if vlock is None:
        raise ParamError("the vco table does not reach 200 MHz")
    icp = (lookup(tables["pump_up_a"], vlock) + lookup(tables["pump_dn_a"], vlock)) / 2
    return {
        "vlock": vlock,
        "kv_hz": slope(tables["vco_hz"], vlock),
        "icp": icp,
        "c1": lookup(tables["c1_f"], scalars["vddh"] - vlock),
    }


def loop_margin(scalars, tables):
    point = loop_point(scalars, tables)
    pm, fc = margin(point["icp"], point["kv_hz"], scalars["r1_ohm"], scalars["r2_ohm"],
                    point["c1"], scalars["c2_f"], scalars["c3_f"])
    return pm, fc, point


# Lock time

def lock_error_pct(model_us, transistor_us):
    """Worse of the simulators' |model - transistor| over transistor, in percent."""
    if not transistor_us > 0:
        raise ParamError(f"transistor lock time {transistor_us} is not positive")
    worst = 0.0
    for value in model_us:
        if not math.isfinite(value):
            raise ParamError("a model run gave no lock time")
        worst = max(worst, abs(value - transistor_us) / transistor_us * 100)
    return worst
