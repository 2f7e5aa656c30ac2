#!/usr/bin/env python3
"""nostarve model bench: block simulations, model runs in Icarus and Verilator, one transistor acquisition."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import corenet  # noqa: E402
import loopcalc  # noqa: E402
import lockmeasure  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
MODEL = os.path.join(ROOT, "model", "nostarve_model.sv")
TESTBENCH = os.path.join(ROOT, "model", "model_tb.sv")
DETECTOR = os.path.join(ROOT, "rtl", "lockdetect.sv")
TARGET_HZ = 200e6

# vco sweep: 50 mV steps of 40 ns, frequency over the last 30 ns of each, which
# holds at least two edges of the slowest ring (89 MHz at 0 V, ff 1.32 V 85 C)
SWEEP_STEP_V = 0.05
SWEEP_HOLD = 40e-9
SWEEP_START = 60e-9
SWEEP_READ = 30e-9
# Below the input stage's threshold only the offset leg runs the ring, and the
# curve is flat within the reading's spread
SWEEP_FLAT = 0.005

ACQUIRE_STOP = "3.8u"
MODEL_STOP_US = 6.5


class BenchError(Exception):
    pass


# Environment

def env_number(name):
    text = os.environ.get(name)
    if text is None:
        raise BenchError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite: {text!r}")
    return value


def env_path(name):
    path = os.environ.get(name)
    if not path or not os.path.exists(path):
        raise BenchError(f"{name} is not set or names no file")
    return path


class Corner:
    def __init__(self):
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.vdd = env_number("SIGNOFF_VDD")
        self.vddh = env_number("SIGNOFF_VDDH")
        self.temp = env_number("SIGNOFF_TEMP")
        self.header = env_path("SIGNOFF_HEADER")
        self.netlist = env_path("SIGNOFF_NETLIST")
        self.dir = env_path("SIGNOFF_DIR")


# Runs

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, cwd, log, env=None):
    """Run a command to its end, return its CPU seconds; fail on a non-zero exit."""
    start = child_cpu()
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT,
                                env=env).returncode
    seconds = child_cpu() - start
    if status != 0:
        with open(log, errors="replace") as handle:
            tail = handle.read()[-2000:]
        raise BenchError(f"{' '.join(command)} exited with {status}; end of {log}:\n{tail}")
    return seconds


def follow_core(corner, deck):
    """The deck with its probes into the core named as the corner's netlist has them."""
    with open(corner.netlist) as handle:
        netlist = handle.read()
    try:
        return corenet.follow_core(deck, netlist)
    except corenet.NetlistError as error:
        raise BenchError(f"{corner.netlist}: {error}") from None


def spice(corner, template, name, fields):
    """Fill a deck template, run it in ngspice, return (log text, CPU seconds)."""
    with open(os.path.join(DECKS, template)) as handle:
        text = handle.read()
    fields = {"HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": ROOT, **fields}
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template}: unfilled {', '.join(sorted(set(left)))}")
    text = follow_core(corner, text)
    deck = os.path.join(corner.dir, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    init = os.path.join(corner.dir, ".spiceinit")
    if not os.path.exists(init):
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        shutil.copy(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), init)
    env = dict(os.environ, PDK=os.environ.get("PDK", "ihp-sg13g2"))
    env.setdefault("PDK_ROOT", "/opt/pdk")
    log = os.path.join(corner.dir, f"{name}.log")
    seconds = run(["ngspice", "-b", deck], corner.dir, log, env)
    with open(log, errors="replace") as handle:
        output = handle.read()
    # ngspice can end a batch run with status 0 after a failed analysis
    for marker in ("Error:", "error:", "Timestep too small", "simulation(s) aborted", "doAnalyses",
                   "Unable to open"):
        if marker in output:
            raise BenchError(f"{name}: ngspice reports '{marker.strip()}', see {log}")
    return output, seconds


def printed(output, name):
    """Every value that ngspice printed as 'name = value'."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
    if not values:
        raise BenchError(f"ngspice printed no {name}")
    try:
        return [float(value) for value in values]
    except ValueError:
        raise BenchError(f"ngspice printed a bad {name}: {values}") from None


def read_vectors(path, names):
    """Vectors of an ngspice raw file, as lists."""
    try:
        plot = lockmeasure.read_plot(path)
    except lockmeasure.MeasureError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in names if name not in plot]
    if missing:
        raise BenchError(f"{path}: no vector {', '.join(missing)}")
    return [plot[name].tolist() for name in names]


# Blocks

def vco_curve(corner):
    """f(vctrl) of the extracted core over 0 V to vdd."""
    levels = [round(k * SWEEP_STEP_V, 4) for k in range(int(corner.vdd / SWEEP_STEP_V + 1e-6) + 1)]
    if levels[-1] < corner.vdd - 1e-6:
        levels.append(corner.vdd)
    points = ["0 0"]
    starts = []
    t = SWEEP_START
    for k, level in enumerate(levels):
        if k:
            points.append(f"{t:.4e} {levels[k - 1]} {t + 0.1e-9:.4e} {level}")
        starts.append(t)
        t += SWEEP_HOLD
    output, seconds = spice(corner, "vcosweep.sp", "vcosweep",
                            {"STEPS": " ".join(points), "STOP": f"{t:.4e}"})
    time, clk, vctrl = read_vectors(os.path.join(corner.dir, "vcosweep.raw"),
                                    ["time", "clkout", "vctrl"])
    edges = lockmeasure.rising_edges(time, clk, corner.vdd / 2)
    table = []
    for level, start in zip(levels, starts):
        stop = start + SWEEP_HOLD
        inside = [edge for edge in edges if stop - SWEEP_READ <= edge < stop]
        if len(inside) < 2:
            raise BenchError(f"vco sweep: {len(inside)} clkout edges at vctrl {level} V")
        hz = (len(inside) - 1) / (inside[-1] - inside[0])
        node = lockmeasure.value_at(time, vctrl, stop - SWEEP_READ / 2)
        table.append((node, hz))
    for (v0, f0), (v1, f1) in zip(table, table[1:]):
        if not (v1 > v0 and f1 > f0 * (1 - SWEEP_FLAT)):
            raise BenchError(f"vco sweep is not monotonic near {v0:.3f} V")
    return table, seconds


def pump_and_filter(corner, vlock):
    """Pump currents, pfd window and pump charge, C1(vgs), passives and leakage."""
    # the sweeps reach 0.6 V past each rail, so the tables hold the junction
    # clamps that a vddh ramp with the pump held off runs into
    low, high = -0.6, corner.vdd + 0.6
    pump_step = (high - low) / max(int(round((high - low) / 0.01)), 2)
    leak_step = (high - low) / max(int(round((high - low) / 0.05)), 2)
    # C1 from vgs of vddh down to -vdd, which a vddh ramp from 0 V reaches
    top = corner.vddh + corner.vdd
    c1_points = [round(0.1 * k, 4) for k in range(int(top / 0.1 + 1e-6) + 1)]
    if c1_points[-1] < top - 1e-6:
        c1_points.append(round(top, 4))
    fields = {"VLOCK": f"{vlock:.5f}"}
    half = f"{corner.vdd / 2:.4f}"

    dc = [f"dc vcp {low} {high:.4f} {pump_step:.6f}",
          "wrdata pump_dc.txt i(vmup) i(vmdn) i(vmoff) i(vmbias)"]
    _, cpu_dc = spice(corner, "pumpdc.sp", "pumpdc", {**fields, "CONTROL": "\n".join(dc)})

    # three nodes driven alike, so the resistors carry no AC current and each
    # ammeter reads its own capacitor
    flt = ["op",
           "let r2_ohm = 0.01/i(vmr2)",
           "let r1_ohm = 0.01/i(vmr1)",
           "print r1_ohm r2_ohm",
           f"dc vflt {low} {high:.4f} {leak_step:.6f}",
           "wrdata leak_dc.txt i(vmf1) i(vmf2) i(vmf3)"]
    for vc1 in c1_points:
        flt += [f"alter vflt dc = {vc1}",
                "ac lin 1 1meg 1meg",
                "let cc1 = imag(i(vmf3))/(2*pi*1e6)",
                "let cc2 = imag(i(vmf2))/(2*pi*1e6)",
                "let cc3 = imag(i(vmf1))/(2*pi*1e6)",
                f"echo \"acpoint {vc1} $&cc1 $&cc2 $&cc3\""]
    filtered, cpu_filter = spice(corner, "filter.sp", "filter", {**fields, "CONTROL": "\n".join(flt)})

    # third reference cycle; the pump's charge is split at the off edge of its
    # input into the part inside the window and the tail over the next 10 ns
    tran = ["tran 20p 105n 0 50p",
            f"meas tran tupon when v(upb_n)={half} fall=1 td=88n",
            f"meas tran tupoff when v(upb_n)={half} rise=1 td=88n",
            f"meas tran tdnon when v(dnb)={half} rise=1 td=88n",
            f"meas tran tdnoff when v(dnb)={half} fall=1 td=88n",
            "let t_rst_s = min(tupoff - tupon, tdnoff - tdnon)",
            f"meas tran uon when v(upu_n)={half} fall=1 td=88n",
            f"meas tran uoff when v(upu_n)={half} rise=1 td=88n",
            "let uend = uoff + 10n",
            "meas tran quwin integ i(vmu) from=uon to=uoff",
            "meas tran qutail integ i(vmu) from=uoff to=uend",
            f"meas tran don when v(dnd)={half} rise=1 td=88n",
            f"meas tran doff when v(dnd)={half} fall=1 td=88n",
            "let dend = doff + 10n",
            "meas tran qdwin integ i(vmd) from=don to=doff",
            "meas tran qdtail integ i(vmd) from=doff to=dend",
            "let width_up_s = uoff - uon",
            "let width_dn_s = doff - don",
            "let q_tail_up_c = qutail",
            "let q_tail_dn_c = -qdtail",
            "let q_win_up_c = quwin",
            "let q_win_dn_c = -qdwin",
            "print t_rst_s width_up_s width_dn_s q_tail_up_c q_tail_dn_c q_win_up_c q_win_dn_c"]
    tail, cpu_tail = spice(corner, "tail.sp", "tail", {**fields, "CONTROL": "\n".join(tran)})

    # power-up: each side's current and the offset leg's over their final values
    start = ["tran 1n 1u", "wrdata startup.txt i(vmup) i(vmdn) i(vmoff)"]
    _, cpu_start = spice(corner, "startup.sp", "startup", {"CONTROL": "\n".join(start)})
    rising = read_columns(os.path.join(corner.dir, "startup.txt"), 3)
    final = rising[-1][1]
    if not (final[0] > 0 and final[1] < 0 and final[2] > 0):
        raise BenchError(f"startup deck: final currents {final} have the wrong signs")
    samples = [round(k * 10e-9, 12) for k in range(101)]
    times = [row[0] for row in rising]

    def share(column):
        points = [(row[0], row[1][column] / final[column]) for row in rising]
        return [(when, loopcalc.lookup(points, when)) for when in samples]

    if times[-1] < samples[-1] * 0.999:
        raise BenchError("startup deck stopped early")

    pump = read_columns(os.path.join(corner.dir, "pump_dc.txt"), 4)
    leak = read_columns(os.path.join(corner.dir, "leak_dc.txt"), 3)
    tables = {
        "pump_up_a": [(v, up) for v, (up, dn, off, bias) in pump],
        "pump_dn_a": [(v, -dn) for v, (up, dn, off, bias) in pump],
    }
    # leakage is the current drawn from each node, so a positive value discharges it;
    # cp adds the held-off pump and vctrl the vco's input stage
    pump_off = [(v, -off) for v, (up, dn, off, bias) in pump]
    bias_in = [(v, -bias) for v, (up, dn, off, bias) in pump]
    tables["leak_cp_a"] = [(v, i1 + loopcalc.lookup(pump_off, v)) for v, (i1, i2, i3) in leak]
    tables["leak_vctrl_a"] = [(v, i2 + loopcalc.lookup(bias_in, v)) for v, (i1, i2, i3) in leak]
    tables["leak_vc1_a"] = [(v, i3) for v, (i1, i2, i3) in leak]
    tables["start_up"] = share(0)
    tables["start_dn"] = share(1)
    tables["start_offset"] = share(2)

    rows = re.findall(r"^acpoint\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", filtered, re.M)
    if len(rows) != len(c1_points):
        raise BenchError(f"filter deck: {len(rows)} of {len(c1_points)} AC points printed")
    tables["c1_f"] = sorted((corner.vddh - float(v), float(a)) for v, a, b, c in rows)
    near = min(rows, key=lambda row: abs(float(row[0]) - vlock))

    iup = loopcalc.lookup(tables["pump_up_a"], vlock)
    idn = loopcalc.lookup(tables["pump_dn_a"], vlock)
    scalars = {
        "vdd": corner.vdd,
        "vddh": corner.vddh,
        "r1_ohm": printed(filtered, "r1_ohm")[0],
        "r2_ohm": printed(filtered, "r2_ohm")[0],
        "c2_f": float(near[2]),
        "c3_f": float(near[3]),
        "t_rst_s": printed(tail, "t_rst_s")[0],
        "t_on_up_s": printed(tail, "width_up_s")[0] - printed(tail, "q_win_up_c")[0] / iup,
        "t_on_dn_s": printed(tail, "width_dn_s")[0] - printed(tail, "q_win_dn_c")[0] / idn,
        "q_tail_up_c": printed(tail, "q_tail_up_c")[0],
        "q_tail_dn_c": printed(tail, "q_tail_dn_c")[0],
    }
    extra = {"q_win_up_c": printed(tail, "q_win_up_c")[0],
             "q_win_dn_c": printed(tail, "q_win_dn_c")[0],
             "cpu": {"pumpdc": cpu_dc, "filter": cpu_filter, "tail": cpu_tail, "startup": cpu_start}}
    return scalars, tables, extra, cpu_dc + cpu_filter + cpu_tail + cpu_start


def read_columns(path, count):
    """Rows of (sweep value, [count values]) from ngspice's wrdata pairs."""
    rows = []
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if not words:
                    continue
                if len(words) != 2 * count:
                    raise BenchError(f"{path}: bad line {line.strip()!r}")
                values = [float(word) for word in words]
                rows.append((values[0], values[1::2]))
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if len(rows) < 2:
        raise BenchError(f"{path}: {len(rows)} rows")
    return rows


# Model runs

def model_icarus(corner, include):
    build = os.path.join(corner.dir, "model_icarus.vvp")
    seconds = run(["iverilog", "-g2012", f"-I{include}", "-o", build, TESTBENCH, MODEL, DETECTOR],
                  corner.dir, os.path.join(corner.dir, "icarus_build.log"))
    log = os.path.join(corner.dir, "icarus.log")
    seconds += run(["vvp", "-n", build, f"+stop_us={MODEL_STOP_US}",
                    f"+trace={os.path.join(corner.dir, 'model_vctrl.txt')}"], corner.dir, log)
    return model_lock(log), seconds


def model_verilator(corner, include):
    folder = os.path.join(corner.dir, "verilator")
    log = os.path.join(corner.dir, "verilator_build.log")
    seconds = run(["verilator", "--binary", "--timing", "-Wno-fatal", "-O1", f"-I{include}",
                   "--top-module", "model_tb", "-Mdir", folder, "-o", "model_tb",
                   "--build-jobs", "1", TESTBENCH, MODEL, DETECTOR], corner.dir, log)
    log = os.path.join(corner.dir, "verilator.log")
    seconds += run([os.path.join(folder, "model_tb"), f"+stop_us={MODEL_STOP_US}"], corner.dir, log)
    return model_lock(log), seconds


def model_lock(log):
    with open(log, errors="replace") as handle:
        text = handle.read()
    found = re.findall(r"^lock_us = (\S+)", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{log}: expected one lock_us line, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise BenchError(f"{log}: the model did not lock")
    return value


# Transistor acquisition

def acquisition(corner):
    # ngspice lowercases the model's sim_args, so an absolute path breaks in a
    # folder with capitals; the run reads a copy of the detector beside the deck
    compiled = os.path.join(ROOT, "build", "rtl", "lockdetect.vvp")
    if not os.path.isfile(compiled):
        raise BenchError(f"no compiled detector {compiled} (make rtl)")
    shutil.copy(compiled, os.path.join(corner.dir, "lockdetect.vvp"))
    with open(os.path.join(ROOT, "benches", "lockdetect_cosim.spice")) as handle:
        cosim = handle.read()
    cosim, found_vvp = re.subn(r'"\$ROOT/build/rtl/lockdetect\.vvp"', '"./lockdetect.vvp"', cosim)
    if found_vvp != 1 or "$ROOT" in cosim:
        raise BenchError("benches/lockdetect_cosim.spice no longer names the detector as this bench expects")
    cosim_path = os.path.join(corner.dir, "lockdetect_cosim.spice")
    with open(cosim_path, "w") as handle:
        handle.write(cosim)
    # the netlist holds the core, so the top level's own include of it goes
    with open(os.path.join(ROOT, "spice", "pll.spice")) as handle:
        try:
            pll = corenet.drop_core_include(handle.read())
        except corenet.NetlistError as error:
            raise BenchError(f"spice/pll.spice: {error}") from None
    pll_path = os.path.join(corner.dir, "pll.spice")
    with open(pll_path, "w") as handle:
        handle.write(pll)
    with open(os.path.join(ROOT, "benches", "lockcore.inc")) as handle:
        core = handle.read()
    core, found_pll = re.subn(r"(?m)^\.include \.\./spice/pll\.spice$",
                              f".include {pll_path}", core)
    core, found_cosim = re.subn(r"(?m)^\.include lockdetect_cosim\.spice$",
                                f".include {cosim_path}", core)
    if found_pll != 1 or found_cosim != 1:
        raise BenchError("benches/lockcore.inc no longer has the two includes this bench rewrites")
    core_path = os.path.join(corner.dir, "lockcore.inc")
    with open(core_path, "w") as handle:
        handle.write(core)
    with open(os.path.join(ROOT, "benches", "lockloop.inc")) as handle:
        loop = handle.read()
    loop, found_core = re.subn(r"(?m)^\.include lockcore\.inc$", f".include {core_path}", loop)
    if found_core != 1:
        raise BenchError("benches/lockloop.inc no longer has the include of lockcore.inc this bench rewrites")
    loop_path = os.path.join(corner.dir, "lockloop.inc")
    with open(loop_path, "w") as handle:
        handle.write(loop)

    output, seconds = spice(corner, "acquire.sp", "acquire", {"LOOP": loop_path, "STOP": ACQUIRE_STOP})
    raw = os.path.join(corner.dir, "acquire.raw")
    try:
        vectors = lockmeasure.read_raw(raw)
    except lockmeasure.MeasureError as error:
        raise BenchError(str(error)) from None
    time = vectors["time"]
    level = corner.vdd / 2
    ref = lockmeasure.rising_edges(time, vectors["ref"], level)
    clk = lockmeasure.rising_edges(time, vectors["clkout"], level)
    flag = lockmeasure.flag_rise(time, vectors["lock"], level)
    settle = lockmeasure.settle_time(ref, clk)
    if math.isnan(flag) or math.isnan(settle):
        raise BenchError("the transistor run did not lock before its end")
    return max(flag, settle) * 1e6, seconds


# Model include

INCLUDE = "nostarve_params.svh"


def write_include(params, include, command="benches/model.py"):
    """The model's include from a parameter file, which stays the one source of both."""
    scalars, tables = loopcalc.read_params(params)
    with open(params, encoding="ascii") as handle:
        first = handle.readline().strip()
    shown = os.path.relpath(params, ROOT) if params.startswith(ROOT + os.sep) else params
    title = f"generated by {command} from {shown}"
    if first.startswith("#"):
        title += f"\nwhich was {first.lstrip('#').strip()}"
    loopcalc.write_include(include, scalars, tables, title)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks-only", action="store_true",
                        help="stop after writing the parameter file and the model's include")
    parser.add_argument("--params-title", default=None,
                        help="first line of the parameter file")
    parser.add_argument("--write-include", nargs=2, metavar=("PARAMS", "FOLDER"),
                        help=f"only write the model's {INCLUDE} into FOLDER from the parameter file PARAMS")
    args = parser.parse_args()
    if args.write_include:
        params, folder = (os.path.abspath(path) for path in args.write_include)
        try:
            write_include(params, os.path.join(folder, INCLUDE), "benches/model.py --write-include")
        except (OSError, loopcalc.ParamError) as error:
            sys.exit(f"model bench: {error}")
        return
    try:
        corner = Corner()
        curve, cpu_vco = vco_curve(corner)
        vlock = loopcalc.crossing(curve, TARGET_HZ)
        if vlock is None:
            raise BenchError("the vco does not reach 200 MHz between 0 V and vdd")
        scalars, tables, extra, cpu_pump = pump_and_filter(corner, vlock)
        tables["vco_hz"] = curve
        params = os.path.join(corner.dir, "model.params")
        title = args.params_title or f"generated by benches/model.py from block simulations at " \
            f"{corner.name} (signoff sim signoff/nostarve.toml model --corner {corner.name})"
        loopcalc.write_params(params, scalars, tables, title)
        write_include(params, os.path.join(corner.dir, INCLUDE))
        scalars, tables = loopcalc.read_params(params)
        pm, fc, point = loopcalc.loop_margin(scalars, tables)

        print(f"vlock_v = {point['vlock']:.4f}")
        print(f"kv_mhz_per_v = {point['kv_hz'] / 1e6:.2f}")
        print(f"icp_ua = {point['icp'] * 1e6:.3f}")
        print(f"c1_pf = {point['c1'] * 1e12:.3f}")
        print(f"c2_pf = {scalars['c2_f'] * 1e12:.4f}")
        print(f"c3_pf = {scalars['c3_f'] * 1e12:.4f}")
        print(f"r1_kohm = {scalars['r1_ohm'] / 1e3:.4f}")
        print(f"r2_kohm = {scalars['r2_ohm'] / 1e3:.4f}")
        print(f"t_rst_ps = {scalars['t_rst_s'] * 1e12:.1f}")
        print(f"q_tail_up_fc = {scalars['q_tail_up_c'] * 1e15:.4f}")
        print(f"q_tail_dn_fc = {scalars['q_tail_dn_c'] * 1e15:.4f}")
        print(f"q_window_up_fc = {extra['q_win_up_c'] * 1e15:.3f}")
        print(f"q_window_dn_fc = {extra['q_win_dn_c'] * 1e15:.3f}")
        print(f"t_on_up_ps = {scalars['t_on_up_s'] * 1e12:.1f}")
        print(f"t_on_dn_ps = {scalars['t_on_dn_s'] * 1e12:.1f}")
        for part, seconds in extra["cpu"].items():
            print(f"cpu_{part}_s = {seconds:.1f}")
        print(f"cpu_vcosweep_s = {cpu_vco:.1f}")
        print(f"phase_margin_deg = {pm:.2f}")
        print(f"crossover_mhz = {fc / 1e6:.4f}")
        print(f"cpu_blocks_s = {cpu_vco + cpu_pump:.1f}")
        sys.stdout.flush()
        if args.blocks_only:
            return

        icarus, cpu_icarus = model_icarus(corner, corner.dir)
        print(f"lock_us_icarus = {icarus:.4f}")
        print(f"cpu_icarus_s = {cpu_icarus:.1f}")
        sys.stdout.flush()
        verilator, cpu_verilator = model_verilator(corner, corner.dir)
        print(f"lock_us_verilator = {verilator:.4f}")
        print(f"cpu_verilator_s = {cpu_verilator:.1f}")
        sys.stdout.flush()
        transistor, cpu_transistor = acquisition(corner)
        print(f"lock_us_transistor = {transistor:.4f}")
        print(f"cpu_transistor_s = {cpu_transistor:.1f}")
        print(f"lock_err_pct = {loopcalc.lock_error_pct([icarus, verilator], transistor):.2f}")
    except (BenchError, loopcalc.ParamError) as error:
        sys.exit(f"model bench: {error}")


if __name__ == "__main__":
    main()
