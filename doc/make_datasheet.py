#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from one whole sign-off run."""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plots  # noqa: E402
from plots import DataError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TYPICAL = "tt_1p20V_27C"
CORE_CELLS = {"vco", "outbuf", "dff"}
VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = 8
FIGURE_LINE = re.compile(rf"^(\w+)\s*=\s*({plots.NUMBER})(?:\s|$)")
DEVICE_SIZE = re.compile(r"\b(w|l|m|ng)=([0-9.eE+-]+)(u?)")

COMMAND_BENCHES = {
    "model": "model, with parameters from block simulations at the corner",
    "lockdetect_bench": "logic, the detector's RTL around the model",
    "lockdetect_reset": "logic, the synthesised netlist in Icarus",
    "lockdetect_flow": "logic, the stock OpenROAD flow",
}

# The specification's conditions that the limits file does not hold
VDDH_RAMP_V_PER_US = 0.05
# what benches/lock.sp adds to power_uw for the detector
DETECTOR_ALLOWANCE_UW = 150
# vddh ripple in all over the band: the peak figure always, the higher one when none of the
# ripple lies in the band where the loop peaks near its crossover (open at both ends)
VDDH_RIPPLE_MV_PP = 0.5
VDDH_RIPPLE_BAND_MHZ = (0.1, 20)
VDDH_RIPPLE_PEAK_MV_PP = 0.4
VDDH_RIPPLE_PEAK_BAND_MHZ = (0.5, 3)
HV_GATE_LIMIT_V = 3.3
# the lock bench's supply (benches/lockcore.inc): 1 ohm and three 60 x 60 um cap_cmim
VDD_SOURCE_OHM = 1
VDD_DECOUPLING_PF = 16

PLOT_FILES = {
    "vco": "datasheet_vco.png",
    "lock": "datasheet_lock.png",
    "fold": "datasheet_fold.png",
    "pump": "datasheet_pump.png",
}


# Inputs

def need_file(path):
    if not os.path.isfile(path):
        raise DataError(f"missing {path}")
    return path


def read_toml(path):
    try:
        with open(need_file(path), "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"{path}: {error}") from None


def read_json(path):
    try:
        with open(need_file(path), encoding="utf-8") as handle:
            return json.load(handle)
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: {error}") from None


def load_rows(limits, config):
    """Corners and [[spec]] rows of the locked limits and of the project's configuration."""
    corners, rows = [], []
    for data in (limits, config):
        corners.extend(data.get("corner", []))
        rows.extend(data.get("spec", []))
    if not corners or not rows:
        raise DataError("the limits and configuration name no corner or no row")
    return corners, rows


def read_values(path):
    """values.csv as {row: [(where, value, unit)]}."""
    values = {}
    with open(need_file(path), encoding="utf-8", newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_HEADER:
            raise DataError(f"{path}: header {header}, expected {VALUE_HEADER}")
        for number, line in enumerate(reader, 2):
            if len(line) != len(VALUE_HEADER):
                raise DataError(f"{path}: line {number} has {len(line)} fields")
            try:
                value = float(line[2])
            except ValueError:
                raise DataError(f"{path}: line {number}: value {line[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise DataError(f"{path}: line {number}: value {line[2]!r} is not finite")
            values.setdefault(line[0], []).append((line[1], value, line[3]))
    return values


def split_row(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_table(path):
    """table.md as {about: status}."""
    lines = [line for line in plots.read_text(need_file(path)).splitlines() if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise DataError(f"{path}: no results table")
    status = {}
    for line in lines[2:]:
        cells = split_row(line)
        if cells is None or len(cells) != TABLE_COLUMNS:
            raise DataError(f"{path}: unreadable table line {line!r}")
        status[cells[0]] = cells[-1]
    return status


def log_figures(path):
    """Every 'name = number' line of a run log, the last one of each name."""
    figures = {}
    for line in plots.read_text(need_file(path)).splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def log_figure(path, name):
    figures = log_figures(path)
    if name not in figures:
        raise DataError(f"{path}: no figure {name}")
    return figures[name]


def bench_cells(folder):
    """Cells of one run folder, as (extracted, schematic) from its cells.spice headers."""
    path = need_file(os.path.join(folder, "cells.spice"))
    extracted, schematic = [], []
    for line in plots.read_text(path).splitlines():
        if not line.startswith("* ") or line.startswith("* The cells of bench"):
            continue
        name = line[2:].strip()
        if name.endswith(", extracted by Magic"):
            extracted.append(name[:-len(", extracted by Magic")])
        elif re.fullmatch(r"\w+", name):
            schematic.append(name)
    if not extracted and not schematic:
        raise DataError(f"{path}: no cell headers")
    return extracted, schematic


def netlist_label(extracted, schematic):
    parts = []
    if extracted:
        names = set(extracted)
        if "core" in names:
            rest = sorted(names - {"core"})
            parts.append("extracted core" + "".join(f", {name}" for name in rest))
        else:
            parts.append("extracted " + ", ".join(sorted(names)))
    if schematic:
        parts.append("schematic " + ", ".join(sorted(schematic)))
    return "; ".join(parts)


def bench_label(folder, bench):
    """What a bench's figures were simulated on."""
    # Command benches write their own decks, so their cells.spice says little
    if bench in COMMAND_BENCHES:
        return COMMAND_BENCHES[bench]
    if os.path.isfile(os.path.join(folder, "cells.spice")):
        return netlist_label(*bench_cells(folder))
    raise DataError(f"missing {os.path.join(folder, 'cells.spice')}")


def schematic_notes(report):
    """Cells that the run's notes call simulated with no layout extracted."""
    cells = set()
    for note in report["checks"]["spec"].get("notes", []):
        head, colon, tail = note.partition(":")
        if colon and "with no layout extracted" in tail:
            cells.update(name.strip() for name in head.split(","))
    return cells


def device_area_um2(line, path):
    sizes = {key: float(value) * (1e-6 if unit else 1) for key, value, unit in DEVICE_SIZE.findall(line)}
    if "w" not in sizes or "l" not in sizes:
        raise DataError(f"{path}: no w and l on {line.strip()!r}")
    return sizes["w"] * sizes["l"] * sizes.get("m", 1) * 1e12


def capacitor_area(path, subckt, device):
    """Gate area of the C1 device inside one subcircuit of a netlist."""
    inside = False
    for line in plots.read_text(need_file(path)).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == "xm1" and device in words:
            return device_area_um2(line, path)
    raise DataError(f"{path}: no {device} C1 in {subckt}")


# Formatting

def shown(path):
    """A run folder as the datasheet names it: relative to the project, and nothing outside it."""
    relative = os.path.relpath(os.path.abspath(path), ROOT)
    return "" if relative.startswith("..") else f" ({relative})"


def number(value, unit=""):
    if value == 0:
        return "0"
    digits = 5 if not unit else 3
    if abs(value) >= 10 ** digits:
        return f"{value:.0f}"
    return f"{value:.{digits}g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        text = f"at least {number(low)}"
    return text + (" (stretch)" if row.get("stretch") else "")


def corner_title(corner):
    return f"{corner['process']} {number(corner['vdd'])} V {number(corner['temp'])} C"


def short_status(text):
    if not text:
        raise DataError("a row has no status in table.md")
    return text.replace(" on the schematic", "")


# Sections

def electrical_table(run, corners, rows, values, status, report):
    """The results table, the netlists of each bench, and the rows with no figure."""
    names = [corner["name"] for corner in corners]
    header = "| Row | Limit | Unit | " + " | ".join(corner_title(c) for c in corners) + " | Bench | Status |"
    lines = [header, "|" + "---|" * (len(corners) + 5)]
    missing, benches = [], {}
    pending = {item["name"]: item.get("pending", "") for item in report["checks"]["spec"]["items"]}
    for row in rows:
        found = values.get(row["name"], [])
        if not found:
            missing.append((row, pending.get(row["name"], "")))
            continue
        bench = row["figure"].split(".")[0]
        unit = row.get("unit", "")
        cells = []
        for name in names:
            here = [value for where, value, _ in found if where.split(",")[0] == name]
            if not here:
                cells.append("")
                continue
            sampled = [where for where, _, _ in found if where.startswith(name + ",")]
            if sampled:
                cells.append(f"{number(min(here), unit)} to {number(max(here), unit)} "
                             f"({sampled[0].split(', ', 1)[1]})")
            else:
                cells.append(number(here[0], unit))
            label = bench_label(os.path.join(run, "spec", bench, name), bench)
            if benches.setdefault(bench, label) != label:
                raise DataError(f"bench {bench} ran on different netlists at its corners: "
                                f"{benches[bench]!r} and {label!r}")
        about = row["about"]
        lines.append(f"| {about.replace('|', chr(92) + '|')} | {limit_text(row)} | {unit} | "
                     + " | ".join(cells) + f" | {bench} | {short_status(status.get(about))} |")
    return lines, benches, missing


def overstress_lines(run, corners):
    lines = ["| Corner | vddh (V) | Time above 3.3 V across the hv gate (ns) |", "|---|---|---|"]
    for corner in corners:
        log = os.path.join(run, "spec", "startup", corner["name"], "run.log")
        over = log_figure(log, "hv_over_3p3_ns")
        lines.append(f"| {corner_title(corner)} | {number(corner['params']['vddh'])} | {number(over, 'ns')} |")
    return lines


def compare_folders(compare):
    """{corner: (droop_lvcap folder, droop folder or None)} from a signoff sim folder or its sub-folders."""
    found = {}
    for top in [compare] + sorted(os.path.join(compare, name) for name in os.listdir(compare)):
        lv_root = os.path.join(top, "spec", "droop_lvcap")
        if not os.path.isdir(lv_root):
            continue
        for name in os.listdir(lv_root):
            if name in found:
                raise DataError(f"{compare}: two droop_lvcap runs at {name}")
            hv = os.path.join(top, "spec", "droop", name)
            found[name] = (os.path.join(lv_root, name), hv if os.path.isdir(hv) else None)
    if not found:
        raise DataError(f"{compare}: no droop_lvcap run folders")
    return found


def compare_lines(compare, compare_name, run, run_name, corners):
    found = compare_folders(compare)
    titles = {corner["name"]: corner_title(corner) for corner in corners}
    strays = sorted(set(found) - set(titles))
    if strays:
        raise DataError(f"{compare}: runs at {', '.join(strays)}, which is no corner of the configuration")
    folders = [name for name in titles if name in found]
    lines = ["| Corner | C1 | Gate area (um2) | vctrl at lock (V) | Drift in 1 us (mV) | Leakage (nA) "
             "| Droop at 0.3 V, magnitude (mV) | Run |", "|---|---|---|---|---|---|---|---|"]
    summary = []
    for name in folders:
        droops = []
        lv_folder, hv_folder = found[name]
        hv_name = compare_name
        if hv_folder is None:
            hv_folder, hv_name = os.path.join(run, "spec", "droop", name), run_name
        for label, folder, source, area in (
                ("hv PMOS to vddh", hv_folder, hv_name,
                 capacitor_area(os.path.join(hv_folder, "cells.spice"), "loopfilter", "sg13_hv_pmos")),
                ("thin-oxide NMOS to vss", lv_folder, compare_name,
                 capacitor_area(os.path.join(lv_folder, "run.sp"), "loopfilter_lvcap", "sg13_lv_nmos"))):
            figures = log_figures(os.path.join(folder, "run.log"))
            wanted = ("vlock_v", "drift_mv", "leakage_na", "droop_0p3v_mv")
            absent = [key for key in wanted if key not in figures]
            if absent:
                raise DataError(f"{folder}/run.log: no figure {', '.join(absent)}")
            lines.append(f"| {titles[name]} | {label} | {area:.0f} | {figures['vlock_v']:.3f} | "
                         f"{figures['drift_mv']:.4f} | {figures['leakage_na']:.3g} | "
                         f"{figures['droop_0p3v_mv']:.4f} | {source} |")
            droops.append(abs(figures["drift_mv"]))
        summary.append((titles[name], *droops))
    return lines, summary


def readme_parts(path):
    text = plots.read_text(need_file(path))
    diagram = re.search(r"```\n(.*?)```", text, re.S)
    ports = re.search(r"^## Ports\n\n((?:\|.*\n)+)", text, re.M)
    if not diagram or not ports:
        raise DataError(f"{path}: no block diagram or no Ports table")
    return diagram.group(1).rstrip("\n"), ports.group(1).rstrip("\n")


def area_lines(core_report):
    """The drawn cells' table and the core's own area, from the core's sign-off run."""
    figures = core_report.get("figures", {})
    cells = sorted(key[:-len(".area_um2")] for key in figures if key.endswith(".area_um2"))
    missing = sorted((CORE_CELLS | {"core"}) - set(cells))
    if missing:
        raise DataError(f"the core's report.json has no area of {', '.join(missing)}")
    lines = ["| Cell | Area (um2) | Wiring capacitance (fF) |", "|---|---|---|"]
    for cell in ["core", "vco", "vcobias", "vcostage", "vcoload", "outbuf", "dff"]:
        if cell in cells:
            if cell == "core":
                name = "core (vco, outbuf and dff with the wiring between them)"
            elif cell.startswith("vco") and cell != "vco":
                name = f"{cell} (in the vco)"
            else:
                name = cell
            wiring = figures.get(f"{cell}.wiring_fF")
            lines.append(f"| {name} | {figures[cell + '.area_um2']:.1f} | "
                         f"{'' if wiring is None else f'{wiring:.1f}'} |")
    return lines, figures["core.area_um2"]


# Main

def records_lines(path):
    """The model's vddh tone and ramp tables from make vddh-sweep, as Markdown."""
    tones, ramps, table = [], [], None
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            words = line.split()
            if not words or words[0] == "#":
                continue
            if words[0] in ("tone_mhz", "ramp_v_per_us"):
                table = tones if words[0] == "tone_mhz" else ramps
                continue
            if table is None:
                raise DataError(f"{path}: data before a header line: {line.strip()}")
            table.append(words)
    if not tones or not ramps:
        raise DataError(f"{path}: no tone or no ramp table")
    lines = ["| vddh tone (MHz) | Period deviation, 10 cycles (ps) | Control ripple (mV) | Lock held |",
             "|---|---|---|---|"]
    for words in tones:
        if len(words) != 5:
            raise DataError(f"{path}: bad tone line {' '.join(words)}")
        lines.append(f"| {words[0]} | {words[1]} | {words[2]} | {words[3]} |")
    lines += ["", "| Ramp (V/us) | rst_n | Lock flag | fb lead over ref, most and least (ns) | vctrl (V) |",
              "|---|---|---|---|---|"]
    for words in ramps:
        if len(words) != 9:
            raise DataError(f"{path}: bad ramp line {' '.join(words)}")
        rate, held, before, lowest, end, lead_max, lead_min, low, high = words
        flag = ("held" if lowest == "1" else "dropped, then set again" if end == "1"
                else "low throughout" if before == "0" and end == "0" else "dropped")
        lead = "none" if lead_max == "nan" else f"{lead_max} / {lead_min}"
        lines.append(f"| {rate} | {'low' if held == '1' else 'high'} | {flag} | {lead} | {low} to {high} |")
    return lines


def build(args):
    run, core = args.run, args.core_run
    for folder in (run, core):
        if not os.path.isdir(folder):
            raise DataError(f"no sign-off run folder {folder}; run 'make test' first")
    report = read_json(os.path.join(run, "report.json"))
    core_report = read_json(os.path.join(core, "report.json"))
    values = read_values(os.path.join(run, "spec", "values.csv"))
    status = read_table(os.path.join(run, "spec", "table.md"))
    core_values = read_values(os.path.join(core, "spec", "values.csv"))
    corners, rows = load_rows(read_toml(args.limits), read_toml(args.config))
    diagram, ports = readme_parts(args.readme)
    run_name = args.run_name or f"sign-off run in {os.path.relpath(run, ROOT)}"

    # A row added to the configuration after the run has no line in its table
    later = [row for row in rows if row["about"] not in status]
    rows = [row for row in rows if row["about"] in status]
    notes = schematic_notes(report)
    electrical, benches, missing = electrical_table(run, corners, rows, values, status, report)
    for folder, _, files in os.walk(os.path.join(run, "spec")):
        bench = os.path.relpath(folder, os.path.join(run, "spec")).split(os.sep)[0]
        if "cells.spice" in files and bench not in COMMAND_BENCHES:
            extracted, _ = bench_cells(folder)
            if notes & set(extracted):
                raise DataError(f"{folder}: {sorted(notes & set(extracted))} extracted here, "
                                "but the run's notes call them schematic")

    # plots
    os.makedirs(args.plots, exist_ok=True)
    paths = {key: os.path.join(args.plots, name) for key, name in PLOT_FILES.items()}
    curves = []
    for corner in corners:
        folder = os.path.join(run, "spec", "vco", corner["name"])
        vctrl, frequency = plots.vco_curve(os.path.join(folder, "run.log"))
        curves.append((corner_title(corner), vctrl, frequency))
    vco_netlist = netlist_label(*bench_cells(os.path.join(run, "spec", "vco", TYPICAL)))
    plots.plot_vco(curves, paths["vco"], f"vco bench, {run_name}, {vco_netlist}")

    lock_folder = os.path.join(run, "spec", "lock", TYPICAL)
    lock_netlist = netlist_label(*bench_cells(lock_folder))
    typical = [corner for corner in corners if corner["name"] == TYPICAL]
    if not typical:
        raise DataError(f"no corner {TYPICAL} in the limits")
    tt = typical[0]
    time, vctrl, edges, flag = plots.lock_edges(need_file(os.path.join(lock_folder, "lock.raw")), tt["vdd"])
    starts, frequency = plots.cycle_frequency(edges["ref"], edges["clkout"])
    model_file = os.path.join(run, "spec", "model", TYPICAL, "model_vctrl.txt")
    model = plots.model_trace(model_file) if os.path.isfile(model_file) else None
    plots.plot_lock(time, vctrl, starts, frequency, flag, paths["lock"],
                    f"lock bench at tt, {run_name}, {lock_netlist}"
                    + ("; dashed: model" if model is not None else ""), model)
    periods = plots.fold_periods(edges["ref"], edges["clkout"])
    plots.plot_fold(periods, paths["fold"], f"lock bench at tt, last 10 reference cycles, {run_name}, {lock_netlist}")

    pump, whole = [], []
    for corner in corners:
        folder = os.path.join(run, "spec", "pumpdc", corner["name"])
        vctrl_dc, up, down, full = plots.pump_curve(os.path.join(folder, "run.log"))
        pump.append((corner_title(corner), vctrl_dc, up, down, full))
        whole.append(full)
    pump_netlist = netlist_label(*bench_cells(os.path.join(run, "spec", "pumpdc", TYPICAL)))
    plots.plot_pump(pump, paths["pump"], f"pumpdc bench, {run_name}, {pump_netlist}")

    overstress = overstress_lines(run, corners)
    area, core_total = area_lines(core_report)
    model_rows = [row for row in rows if row["figure"].startswith("model.")]
    model_built = any(values.get(row["name"]) for row in model_rows)
    compare = args.compare
    comparison = None
    if compare and os.path.isdir(compare):
        compare_name = args.compare_name or f"run in {os.path.relpath(compare, ROOT)}"
        comparison = compare_lines(compare, compare_name, run, run_name, corners)
    if compare and comparison is None and args.compare_required:
        raise DataError(f"no comparison run folder {compare}")

    droop_limit = next((row.get("max") for row in rows if row["figure"] == "droop.droop_mv"), None)
    vdds = [corner["vdd"] for corner in corners]
    vddhs = [corner["params"]["vddh"] for corner in corners]
    temps = [corner["temp"] for corner in corners]
    core_range = {where: value for where, value, _ in core_values.get("core_vco_range", [])}
    if not core_range:
        raise DataError(f"{core}: the core's run has no figure of core_vco_range")
    relative = os.path.relpath(args.plots, os.path.dirname(os.path.abspath(args.out)))

    def image(key, text):
        return f"![{text}]({os.path.normpath(os.path.join(relative, PLOT_FILES[key]))})"

    out = []
    add = out.append
    add("<!-- Generated by make datasheet (doc/make_datasheet.py) from a sign-off run; do not edit. -->")
    add("# nostarve")
    add("")
    add("nostarve is an integer-N clock multiplier for IHP SG13G2 that turns a 25 MHz reference into "
        "a 200 MHz clock (N = 8) for control and retiming logic. It is a charge-pump PLL with a NAND "
        "phase-frequency detector, a source-switched charge pump, a five-stage current-starved ring VCO "
        "and a divide-by-8 chain of static flip-flops, all built from stock sg13_lv devices on the core "
        "supply. The integrating capacitor of the loop filter is an array of thick-oxide sg13_hv PMOS "
        "devices whose gates sit on the filter node while source, drain and n-well go to the 3.3 V rail "
        "(vddh). These devices stay in strong inversion over the whole control range and carry no gate "
        "tunneling current into the filter, so the control voltage holds while the pump is off. A "
        "SystemVerilog lock detector sets the lock flag.")
    add("")
    add("```")
    add(diagram)
    add("```")
    add("")
    add(f"Every figure below comes from the {run_name}{shown(run)}, unless its table names another run. "
        "The core (vco, outbuf and first dff with the wiring between them) is simulated as one "
        "extracted netlist and the other two dffs from their own (Magic, capacitance only), and each "
        "table and plot names the netlists of its bench.")
    add("")
    add("## Pins")
    add("")
    add(ports)
    add("")
    add("## Operating conditions")
    add("")
    add("| Parameter | Min | Typ | Max | Unit |")
    add("|---|---|---|---|---|")
    add(f"| Core supply vdd | {number(min(vdds))} | {number(tt['vdd'])} | {number(max(vdds))} | V |")
    add(f"| Capacitor rail vddh | {number(min(vddhs))} | {number(tt['params']['vddh'])} | "
        f"{number(max(vddhs))} | V |")
    add(f"| Temperature | {number(min(temps))} | {number(tt['temp'])} | {number(max(temps))} | C |")
    add(f"| vddh ramp rate | | | {VDDH_RAMP_V_PER_US} | V/us |")
    add(f"| vddh ripple in all, {VDDH_RIPPLE_BAND_MHZ[0]} to {VDDH_RIPPLE_BAND_MHZ[1]} MHz | | | "
        f"{VDDH_RIPPLE_PEAK_MV_PP} | mV pk-pk |")
    add(f"| vddh ripple in all, {VDDH_RIPPLE_BAND_MHZ[0]} to {VDDH_RIPPLE_BAND_MHZ[1]} MHz, when none "
        f"of it lies above {VDDH_RIPPLE_PEAK_BAND_MHZ[0]} and below {VDDH_RIPPLE_PEAK_BAND_MHZ[1]} MHz "
        f"| | | {VDDH_RIPPLE_MV_PP} | mV pk-pk |")
    add(f"| vdd source resistance | | | {VDD_SOURCE_OHM} | ohm |")
    add(f"| vdd decoupling on chip, at the IP | {VDD_DECOUPLING_PF} | | | pF |")
    add("")
    add(f"Every figure below was taken with vdd supplied through {VDD_SOURCE_OHM} ohm and "
        f"{VDD_DECOUPLING_PF} pF of cap_cmim between vdd and vss beside the IP (three 60 x 60 um "
        f"plates, benches/lockcore.inc), so the user must provide at least this decoupling and at "
        f"most this source resistance. No run has been made with a softer supply.")
    add("")
    add(f"vddh may ramp only before vdd or while the lock flag is set. With the pump held off, C1 "
        f"couples a ramp on vddh onto vc1 almost one for one, and the pump is held off both while "
        f"rst_n is low and while ref is absent. The ripple limit comes from the same coupling, "
        f"because ripple between the loop bandwidth and the pole of R1 and C2 reaches the control node "
        f"and the loop answers it with correction pulses. The limit is lower when ripple lies above "
        f"{VDDH_RIPPLE_PEAK_BAND_MHZ[0]} and below {VDDH_RIPPLE_PEAK_BAND_MHZ[1]} MHz, where the loop "
        f"peaks near its crossover: {VDDH_RIPPLE_MV_PP} mV at 1 to 1.5 MHz makes the control ripple "
        f"fail its 1 mV limit at ff, 85 C at both supplies. The loop answers each tone on its own, so "
        f"the control ripple of two tones is close to the sum of what each gives alone: ripple in both "
        f"ranges at once, each at its own range's figure ({VDDH_RIPPLE_PEAK_MV_PP} mV at 1.5 MHz with "
        f"{VDDH_RIPPLE_MV_PP} mV at 3 MHz), makes the control ripple fail its 1 mV limit at ff, "
        f"1.08 V, 85 C, which is why the limits bound the ripple in all. {VDDH_RIPPLE_PEAK_MV_PP} mV "
        f"at 1.5 MHz alone holds it at ff, 85 C at both supplies, and 0.2 mV at 1.5 MHz with 0.2 mV "
        f"at 3 MHz holds it at ff, 1.08 V, 85 C. These are whole-PLL lock runs on the extracted core, "
        f"outside CI, and no other case of {VDDH_RIPPLE_PEAK_MV_PP} mV has run on transistors.")
    add("")
    add(f"At power-up vc1 starts at 0 V, so the whole of vddh is across the hv gate until the loop has "
        f"lifted vc1. With vddh above {HV_GATE_LIMIT_V} V the gate is overstressed at every power-up, "
        f"and the startup bench measures for how long in its 1.5 us run (hv_over_3p3_ns).")
    add("")
    out.extend(overstress)
    add("")
    add("## Electrical characteristics")
    add("")
    add("Every lock run starts from 0 V control. The status is the sign-off tool's verdict on the row. "
        "The tool counts a row as met on the schematic while any block of its bench is a schematic, "
        "and the bench table below names the netlists of each.")
    add("")
    out.extend(electrical)
    add("")
    detector = values.get("lockdetect_power")
    power = values.get("power")
    if detector and power:
        analog = power[0][1] - DETECTOR_ALLOWANCE_UW
        add(f"The lock bench's power in lock adds {DETECTOR_ALLOWANCE_UW} uW for the lock detector, "
            f"which d_cosim simulates without drawing current. The detector's own flow reports "
            f"{detector[0][1]:.1f} uW at 200 MHz in lock (row lockdetect_power; OpenSTA on the "
            f"routed netlist, with the activity of an in-lock simulation of that netlist and each "
            f"flip-flop's clock power counted once), so the whole IP takes "
            f"{analog + detector[0][1]:.1f} uW at tt ({analog:.1f} uW analog plus "
            f"{detector[0][1]:.1f} uW), against the specification's 500 uW.")
        add("")
    add("| Bench | Netlists |")
    add("|---|---|")
    for bench, label in benches.items():
        add(f"| {bench} | {label} |")
    add("")
    missing += [(row, "the row is newer than this run") for row in later]
    if missing:
        add("These rows were not measured in this run:")
        add("")
        add("| Row | Limit | Reason |")
        add("|---|---|---|")
        for row, reason in missing:
            add(f"| {row['about']} | {limit_text(row)} {row.get('unit', '')} | {reason or 'not measured'} |")
        add("")
    add("## Loop model")
    add("")
    if model_built:
        add("The real-number model takes its parameters from block simulations at each corner. Its "
            "phase margin and its lock-time agreement with the transistors are rows of the table above.")
    else:
        add(f"The real-number model is not built in this run, so the phase margin and the model's "
            f"agreement with the transistors are not measured, and the lock plot shows the transistors "
            f"alone.")
    add("")
    add("## Thin-oxide comparison")
    add("")
    if comparison:
        add("To show what the hv capacitor buys, the droop bench was also run with a twin loop filter "
            "whose C1 is built from thin-oxide sg13_lv_nmos devices, sized for the same capacitance "
            "at the lock point (benches/droop_lvcap.sp). Both benches hold the pump off by reset "
            "and find the loop's own lock point first. Leakage is the drift over 1 us times 62.4 pF "
            "in both, and a negative drift means vctrl falls.")
        add("")
        out.extend(comparison[0])
        add("")
        if droop_limit is not None:
            add(" ".join(f"At {title} the thin-oxide C1 droops {lv:.3g} mV in 1 us and the hv array "
                         f"{hv:.2g} mV, against the specification's limit of {number(droop_limit)} mV."
                         for title, hv, lv in comparison[1]))
            add("")
        add("The thin-oxide gate leaks into vc1 through its tunneling current, and the hv gate does "
            "not, since the kit's hv models carry no gate tunneling current.")
    else:
        add("The comparison with a thin-oxide C1 (benches/droop_lvcap.sp, make droop-compare) is not "
            "part of this run.")
    add("")
    add("## Records on the model and long transistor runs")
    add("")
    records = args.records
    if records and os.path.isfile(records):
        add(f"The vddh tone sweep and ramps are too long for transistors in CI and run on the model "
            f"with the tt parameters ({args.records_name or os.path.relpath(records, ROOT)}, make vddh-sweep; model). A tone "
            f"of 0.5 mV peak-to-peak is applied on vddh, to which C1 is referred, and the period "
            f"deviation and ripple are the worst over 10-cycle windows. The model has none of the "
            f"transistors' own disturbances, so it reads lower than the lock bench does at 3 MHz.")
        add("")
        out.extend(records_lines(records))
        records_ff = args.records_ff
        if records_ff and os.path.isfile(records_ff):
            add("")
            add(f"With the parameters of ff, 1.32 V, 85 C (tests/cases/model_ff.params, "
                f"{args.records_ff_name or os.path.relpath(records_ff, ROOT)}, make vddh-sweep; model), "
                f"where vddh is 3.6 V:")
            add("")
            out.extend(records_lines(records_ff))
    else:
        add("The model's vddh tone sweep and ramps (make vddh-sweep) are not part of this run.")
    add("")
    add("Five lock-bench variants at ff, 1.32 V, 85 C are recorded in doc/lock_variants.rst "
        "(extracted core). With ref stopped for 2 us the lock detector holds the pfd in reset, vc1 "
        "stays near its lock point and the loop relocks by itself once ref returns. With vddh ramping "
        "at the allowed 0.05 V/us after lock, the lock flag holds, but the correction pulse that the "
        "ramp needs every reference cycle puts tens of millivolts of ripple on vctrl and hundreds of "
        "picoseconds of period deviation on clkout, so the in-lock figures above hold on a steady "
        "vddh only. The same holds with vddh rising from 0 V after vdd and dropping to 0 V while the "
        "loop runs, through the range where C1 leaves strong inversion: the flag stays set with about "
        "2 ns of fb lead or lag. With vddh up before vdd, the loop locks 1.54 us after vdd, and the hv "
        "gate carries up to 47 mV more than 3.3 V for 1.67 us, as at every start.")
    add("")
    add("Over a long reference loss the held-off control drifts to where the pump's held-off leakage "
        "and the VCO input's gate current balance, at ff, 85 C by up to 1.1 mV/ms upward from "
        "0.35 V and 5.5 mV/ms downward from 0.8 V (benches/drift.sp, make drift on the tree of commit 80a16be, doc/lock_variants.rst). It "
        "settles at 0.357 to 0.535 V at the four corners of the electrical characteristics, within "
        "0.4 s at ff and up to 29 s at "
        "ss, so the loop waits near its lock point. From the farthest of these, 0.357 V at ss, 0.23 V "
        "under the lock point, the loop relocked in 1.98 us once ref returned, against 2.94 us from "
        "0 V. At fs, 1.2 V, 27 C the control settles at 0.275 V, so with vddh at 3.6 V a loss of "
        "more than about 3 s leaves 3.33 V across the hv gate; this is an open item.")
    add("")
    add("## Drawn core")
    add("")
    add(f"The core holds the vco, the outbuf and the first dff, drawn in Magic and checked by DRC, "
        f"LVS and extraction in the drawn core's own sign-off run, the {args.core_run_name or run_name}{shown(core)}, "
        f"whose verdict was "
        f"{core_report.get('verdict', 'unknown')}. The core's top cell places the three and "
        f"draws clkout, the dff's qb to d and both supplies between them, with its seven ports "
        f"labelled, and covers {core_total:.0f} um2. Every bench simulates the core as one "
        f"extracted netlist.")
    add("")
    out.extend(area)
    add("")
    add("On the core alone, extracted as a whole, vctrl at 200 MHz reads "
        + ", ".join(f"{value:.3f} V at {where}" for where, value in core_range.items())
        + " (row core_vco_range, limit 0.3 to 0.8 V).")
    add("")
    add("![Drawn core: vco inside its guard ring, outbuf, dff](core_layout.png)")
    add("")
    add("The layout picture is generated from the build's GDS by layout/picture.py (make picture).")
    add("")
    add("## Plots")
    add("")
    add("Each plot is drawn by doc/plots.py from the run folders named in its caption.")
    add("")
    add(f"VCO frequency against vctrl at every corner, from the vco bench's sweep ({vco_netlist}).")
    add("")
    add(image("vco", "VCO curve at every corner"))
    add("")
    add(f"Lock from 0 V control at tt: vctrl, and the clkout frequency averaged over each reference "
        f"cycle, from lock.raw ({lock_netlist}). The band is 200 MHz plus or minus 0.5%, and the "
        f"dotted line is the last rise of the lock flag."
        + (" The dashed line is the model at the same corner." if model is not None
           else " The model's trace is not in this run."))
    add("")
    add(image("lock", "Lock transient at tt"))
    add("")
    add(f"The 80 clkout periods of the last 10 reference cycles of the same run, grouped by their "
        f"position after the ref edge. A fixed pattern across positions is the pump's correction "
        f"pulse, and the scatter within a position is the cycle-to-cycle part.")
    add("")
    add(image("fold", "Periods folded by position after the ref edge"))
    add("")
    add(f"Up and down pump currents against the control voltage at every corner, from the pumpdc "
        f"bench ({pump_netlist})."
        + ("" if all(whole) else " The bench's log holds the three points that it prints as figures "
           "(0.3, 0.55 and 0.8 V), not the whole sweep."))
    add("")
    add(image("pump", "Pump currents against vctrl"))
    add("")

    with open(args.out, "w", encoding="utf-8") as handle:
        handle.write("\n".join(out))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=os.path.join(ROOT, "build/signoff/nostarve"),
                        help="whole sign-off run of signoff/nostarve.toml")
    parser.add_argument("--core-run", default=os.path.join(ROOT, "build/signoff/nostarve_core"),
                        help="sign-off run of the drawn core")
    parser.add_argument("--core-run-name", help="how the datasheet names the core's run (default: as the run)")
    parser.add_argument("--run-name", help="how the datasheet names the run, e.g. 'CI run of commit e1fec76'")
    parser.add_argument("--compare", default=os.path.join(ROOT, "build/compare"),
                        help="signoff sim folder with droop_lvcap (and droop) runs")
    parser.add_argument("--records", default=os.path.join(ROOT, "build/vddh_records.txt"),
                        help="the model's vddh records from make vddh-sweep")
    parser.add_argument("--records-name", help="how the datasheet names the records' run")
    parser.add_argument("--records-ff", default=os.path.join(ROOT, "build/vddh_records_ff.txt"),
                        help="the model's vddh records with the ff parameters, from make vddh-sweep")
    parser.add_argument("--records-ff-name", help="how the datasheet names the ff records' run")
    parser.add_argument("--compare-name", help="how the datasheet names the comparison run")
    parser.add_argument("--compare-required", action="store_true", help="fail without the comparison run")
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff/nostarve.limits.toml"))
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff/nostarve.toml"))
    parser.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc/datasheet.md"))
    parser.add_argument("--plots", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args()
    try:
        build(args)
    except DataError as error:
        sys.exit(f"datasheet: {error}")
    except KeyError as error:
        sys.exit(f"datasheet: a configuration or report lacks the key {error}")
    except OSError as error:
        sys.exit(f"datasheet: {error.filename}: {error.strerror}")


if __name__ == "__main__":
    main()
