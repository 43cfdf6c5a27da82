#!/usr/bin/env python3
"""Write the SPICE subcircuit of tac_seq as the OpenROAD flow routes it.

It is named tac_seq_routed, beside the yosys mapping that the other benches
simulate as tac_seq.

The cells are those of the flow's final Verilog, the mapping with every
buffer, delay cell and resized gate that placement, hold repair and routing
added. Each net carries the wiring capacitance that OpenRCX extracts from the
routed layout at the kit's nominal rules, its total (coupling included)
lumped to vss; the cells' own pins and junctions are in their extracted
subcircuits (scripts/seq_cells.py).
"""

import argparse
import os
import re
import sys

from seq_netlist import (BUSES, LATE_PORTS, SCALAR_PORTS, STEPS, SUPPLY_PINS, TOP,
                         extracted_name, kit_spice, read_pin_orders, spice_name, subckt_ports)

KIT = "sky130_fd_sc_hd__"
# cells with no logic, which the flow may leave in its Verilog
PHYSICAL = ("tapvpwrvgnd", "fill", "decap", "diode")


def fail(message):
    sys.exit(f"seq_routed: {message}")


def verilog_name(text):
    """A Verilog identifier as written, an escaped one without its backslash."""
    text = text.strip()
    return text[1:].strip() if text.startswith("\\") else text


def port_label(name):
    """The subcircuit's node for a port bit: step[3] is step3."""
    match = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    return f"{match.group(1)}{match.group(2)}" if match else name


def read_verilog(path):
    text = open(path).read()
    module = re.search(r"\bmodule\s+" + TOP + r"\b(.*?)\bendmodule\b", text, re.S)
    if not module:
        fail(f"no module {TOP} in {path}")
    body = re.sub(r"//[^\n]*", "", module.group(1))
    if re.search(r"^\s*assign\b", body, re.M):
        fail(f"{path} has assign statements, which need a buffer cell each")
    ports = {}
    for direction, width, names in re.findall(r"^\s*(input|output)\s+(\[\d+:\d+\])?\s*([^;]+);", body, re.M):
        for name in names.split(","):
            name = name.strip()
            if width:
                high, low = map(int, width[1:-1].split(":"))
                for bit in range(min(high, low), max(high, low) + 1):
                    ports[f"{name}[{bit}]"] = direction
            else:
                ports[name] = direction
    instances = []
    pattern = re.compile(r"^\s*(" + KIT + r"\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.S | re.M)
    for kind, name, pins in pattern.findall(body):
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", pins):
            connections[pin] = verilog_name(net)
        instances.append((kind, verilog_name(name), connections))
    if not instances:
        fail(f"no kit cells in {path}")
    return ports, instances


def read_spef(path):
    """Each net's total capacitance in farads, by its Verilog name."""
    names, totals, unit = {}, {}, None
    section = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "*C_UNIT":
                scale = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}.get(fields[2].upper())
                if scale is None:
                    fail(f"unknown capacitance unit {fields[2]} in {path}")
                unit = float(fields[1]) * scale
            elif fields[0] == "*NAME_MAP":
                section = "map"
            elif fields[0] in ("*PORTS", "*D_NET"):
                section = None
                if fields[0] == "*D_NET":
                    net = names.get(fields[1], fields[1])
                    totals[verilog_name(net.replace("\\", ""))] = float(fields[2])
            elif section == "map" and fields[0].startswith("*") and len(fields) == 2:
                names[fields[0]] = fields[1]
    if unit is None:
        fail(f"no *C_UNIT in {path}")
    if not totals:
        fail(f"no nets in {path}")
    return {net: value * unit for net, value in totals.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("verilog", help="the flow's final netlist (6_final.v)")
    parser.add_argument("spef", help="the routed nets extracted at the nominal rules")
    parser.add_argument("spice_out")
    parser.add_argument("--cells", required=True,
                        help="the kit cells extracted by scripts/seq_cells.py from the same Verilog")
    parser.add_argument("--name", default=f"{TOP}_routed",
                        help="the subcircuit's name, apart from the mapped tac_seq that the other benches use")
    args = parser.parse_args()

    orders = read_pin_orders(kit_spice())
    extracted = open(args.cells).read()
    ports, instances = read_verilog(args.verilog)
    wires = read_spef(args.spef)

    expected = set(SCALAR_PORTS) | set(LATE_PORTS)
    expected |= {f"{bus}[{k}]" for bus, width in BUSES.items() for k in range(width)}
    if set(ports) != expected:
        fail(f"ports {sorted(set(ports) ^ expected)} differ from the mapped sequencer's")

    nodes_of = {name: port_label(name) for name in ports}
    used = set(nodes_of.values()) | set(SUPPLY_PINS.values())

    def node(net):
        if net not in nodes_of:
            label = spice_name(net)
            if label[0].isdigit():
                label = "n" + label
            while label in used:
                label += "_"
            nodes_of[net] = label
            used.add(label)
        return nodes_of[net]

    lines, cells = [], 0
    for kind, name, connections in instances:
        if any(kind.startswith(KIT + word) for word in PHYSICAL):
            continue
        if kind not in orders:
            fail(f"{name} is a {kind}, which is not in the kit library")
        sub = extracted_name(kind)
        if f".subckt {sub} " not in extracted:
            fail(f"{args.cells} has no {sub}")
        instance = "x" + spice_name(name)
        pins = []
        for pin in orders[kind]:
            if pin in SUPPLY_PINS:
                pins.append(SUPPLY_PINS[pin])
            elif connections.get(pin):
                pins.append(node(connections[pin]))
            elif pin in ("Q_N", "HI", "LO"):
                pins.append(f"{instance}_{pin.lower()}_nc")
            else:
                fail(f"{name} ({kind}) leaves pin {pin} unconnected")
        lines.append(f"{instance} {' '.join(pins)} {sub}")
        cells += 1

    # a net on one pin alone, such as an unused Q_N, has no wire
    pins_on = {}
    for kind, name, connections in instances:
        for net in connections.values():
            pins_on[net] = pins_on.get(net, 0) + 1
    caps, total = [], 0.0
    for net in sorted(nodes_of, key=lambda n: nodes_of[n]):
        value = wires.get(net)
        if value is None:
            if net in ports or pins_on.get(net, 0) < 2:
                continue
            fail(f"net {net} has no extracted capacitance in {args.spef}")
        total += value
        caps.append(f"cw_{nodes_of[net]} {nodes_of[net]} vss {value * 1e15:.4g}f")
    missing = set(wires) - set(nodes_of)
    if missing:
        fail(f"extracted nets {sorted(missing)[:5]} are on no cell of {args.verilog}")

    port_list = subckt_ports()
    with open(args.spice_out, "w") as out:
        out.write(f"* generated by scripts/seq_routed.py from {os.path.basename(args.verilog)} and "
                  f"{os.path.basename(args.spef)}, do not edit\n")
        out.write(f"* {cells} kit cells as routed, each as extracted from the kit's layout "
                  f"({os.path.basename(args.cells)}),\n")
        out.write(f"* and {len(caps)} routed nets, {total * 1e15:.0f} fF of wiring in all, "
                  f"each lumped to vss\n\n")
        out.write(f".subckt {args.name} {' '.join(port_list)}\n")
        out.write("\n".join(lines) + "\n")
        out.write("\n".join(caps) + "\n")
        out.write(f".ends {args.name}\n\n")
        out.write(extracted)
    print(f"seq_routed: {cells} cells and {len(caps)} nets ({total * 1e15:.0f} fF) written to {args.spice_out}")


if __name__ == "__main__":
    main()
