#!/usr/bin/env python3
"""Transistor deck of the routed lock detector in lock: the kit's cell netlists,
the flow's wire capacitance from the SPEF and the stimulus of activity_tb.sv."""
import argparse
import re
import sys

PORTS = ["clk", "rst_n", "ref_in", "fb_in", "lock", "ref_active"]


def plain(name):
    return name.replace("\\", "").strip()


def subckt_pins(path):
    pins = {}
    for line in open(path):
        if line.lower().startswith(".subckt"):
            words = line.split()
            pins[words[1]] = words[2:]
    return pins


def instances(path):
    text = re.sub(r"//.*", "", open(path).read())
    body = text[text.index(");") + 2:]
    for match in re.finditer(r"(sg13g2_\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\);", body, re.S):
        cell, name, connections = match.groups()
        pins = {pin: plain(net) for pin, net in re.findall(r"\.(\w+)\(\s*((?:\\\S+\s)|[^)]*)\s*\)", connections)}
        yield cell, plain(name), pins
    if re.search(r"^\s*assign\b", body, re.M):
        sys.exit("spice_check: the netlist has assign statements, which this converter does not map")


def wire_caps(path):
    names = {}
    caps = {}
    section = None
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0] == "*NAME_MAP":
            section = "map"
        elif words[0] == "*D_NET":
            section = None
            net = names.get(words[1], words[1])
            caps[plain(net)] = float(words[2]) * 1e-12
        elif section == "map" and len(words) == 2 and words[0].startswith("*"):
            names[words[0]] = words[1]
    return caps


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("spef")
    parser.add_argument("cells")
    parser.add_argument("deck")
    parser.add_argument("--models", required=True)
    parser.add_argument("--start-ns", type=float, default=700.0)
    parser.add_argument("--span-ns", type=float, default=1000.0)
    args = parser.parse_args()

    pins = subckt_pins(args.cells)
    nodes = {port: port for port in PORTS}

    def node(net):
        if not net:
            return None
        return nodes.setdefault(net, f"n{len(nodes)}")

    lines = []
    count = 0
    for cell, name, connections in instances(args.netlist):
        if cell not in pins:
            sys.exit(f"spice_check: no subcircuit {cell} in {args.cells}")
        order = []
        for pin in pins[cell]:
            if pin in ("VDD", "VSS"):
                order.append(pin.lower())
            elif connections.get(pin):
                order.append(node(connections[pin]))
            else:
                order.append(f"open_{count}_{pin}")
        lines.append(f"x{count} {' '.join(order)} {cell}")
        count += 1

    caps = wire_caps(args.spef)
    missing = [net for net in nodes if net not in caps]
    capacitors = [f"cw{index} {nodes[net]} vss {cap:.4e}" for index, (net, cap) in
                  enumerate(sorted(caps.items())) if net in nodes]

    stop = args.start_ns + args.span_ns
    deck = f"""lock detector, routed netlist on the kit's cells with the flow's wire capacitance, in lock
.lib {args.models} mos_tt
.include {args.cells}
.temp 27
.param vdd=1.2
.option method=gear reltol=1e-4

vdd vdd 0 dc {{vdd}}
vss vss 0 dc 0

* clkout at 200 MHz, fb its eighth and ref with it, 1 ns after a rising clk
* edge; rst_n released at 20 ns
vclk clk 0 pulse(0 {{vdd}} 2.45n 50p 50p 2.45n 5n)
vrst rst_n 0 pwl(0 0 20n 0 20.05n {{vdd}})
vfb fb_in 0 pulse(0 {{vdd}} 38.475n 50p 50p 19.95n 40n)
vref ref_in 0 pulse(0 {{vdd}} 38.475n 50p 50p 19.95n 40n)
clock lock 0 10f
cactive ref_active 0 10f

{chr(10).join(lines)}

* wire capacitance
{chr(10).join(capacitors)}

.tran 20p {stop:.1f}n
.control
set num_threads=1
save time v(lock) v(ref_active) i(vdd)
run
meas tran idd_avg avg i(vdd) from={args.start_ns:.1f}n to={stop:.1f}n
meas tran lock_low min v(lock) from={args.start_ns:.1f}n to={stop:.1f}n
let power_uw = -idd_avg * 1.2 * 1e6
print power_uw
print lock_low
rusage trantime
.endc
.end
"""
    open(args.deck, "w").write(deck)
    print(f"instances = {count}")
    print(f"wire_capacitors = {len(capacitors)}")
    print(f"nets_without_spef = {len(missing)} {' '.join(missing)}")


main()
