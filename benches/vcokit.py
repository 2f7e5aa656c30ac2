#!/usr/bin/env python3
"""nostarve vco sweep on the extracted core in the kit's reading (pre_layout=1 on every MOS)."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import corenet  # noqa: E402

FIGURES = ("vctrl_200_v", "kv_mhz_per_v", "f0_mhz", "fmax_mhz")
MOS_MODEL = re.compile(r"\bsg13_(lv|hv)_(nmos|pmos)\b")
SETTING = re.compile(r"\bpre_layout\s*=\s*(\S+)")


class BenchError(Exception):
    pass


def kit_reading(text):
    """Return (text with pre_layout=1 on every MOS, count of changed settings).

    signoff writes pre_layout=0 on the extracted MOS lines. Any other value, or the
    setting on a line that is not a MOS instance, means the netlist is not what the
    bench expects, so it is refused rather than passed on half changed.
    """
    changed = 0
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        settings = SETTING.findall(line)
        if settings:
            if not MOS_MODEL.search(line):
                raise BenchError(f"line {number}: pre_layout on a line that is no MOS: {line.strip()!r}")
            for value in settings:
                if value not in ("0", "1"):
                    raise BenchError(f"line {number}: pre_layout={value} is neither 0 nor 1")
                changed += value == "0"
            line = SETTING.sub("pre_layout=1", line)
        lines.append(line)
    if not changed:
        raise BenchError("no pre_layout=0 found to change")
    return "\n".join(lines) + "\n", changed


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def deck_text(header, netlist, cells):
    """The vco bench's deck after its title line, on the given header and netlist.

    cells is the netlist's text, which holds the core, so the deck's own include of
    spice/core.spice goes and its probes follow the core's node names.
    """
    with open(os.path.join(ROOT, "benches", "vco.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    try:
        body = corenet.follow_core(corenet.drop_core_include(body), cells)
    except corenet.NetlistError as error:
        raise BenchError(str(error)) from None
    body = body.replace("$ROOT", ROOT)

    # 1 Tohm from every node to ground: at ss, -40 C the kit's reading stopped with
    # "timestep too small" at the rst_n release without it; it carries under 2 pA
    return (f"nostarve vco tuning curve, extracted core in the kit's reading\n"
            f".include {header}\n.include {netlist}\n.option rshunt=1e12\n{body}")


def run(directory, deck):
    init = os.path.join(directory, ".spiceinit")
    if not os.path.exists(init):
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        shutil.copy(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), init)
    env = dict(os.environ, PDK=os.environ.get("PDK", "ihp-sg13g2"))
    env.setdefault("PDK_ROOT", "/opt/pdk")
    log = os.path.join(directory, "vcokit.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT, env=env).returncode
    with open(log, errors="replace") as handle:
        output = handle.read()
    if status != 0:
        raise BenchError(f"ngspice exited with {status}, see {log}")

    # ngspice can end a batch run with status 0 after a failed analysis
    for marker in ("Error:", "Timestep too small", "simulation(s) aborted", "doAnalyses"):
        if marker in output:
            raise BenchError(f"ngspice reports '{marker.strip()}', see {log}")
    return output


def figures(output):
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
        if not found:
            raise BenchError(f"ngspice printed no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BenchError(f"ngspice printed a bad {name}: {found[-1]!r}") from None
    return values


def main():
    directory = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    with open(netlist) as handle:
        text, changed = kit_reading(handle.read())
    copy = os.path.join(directory, "cells_kit.spice")
    with open(copy, "w") as handle:
        handle.write(text)

    deck = os.path.join(directory, "vcokit.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(header, copy, text))
    values = figures(run(directory, deck))

    print(f"pre_layout settings changed: {changed}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"vcokit: {error}", file=sys.stderr)
        sys.exit(1)
