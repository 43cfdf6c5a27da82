#!/usr/bin/env python3
"""Write the kit-cell SPICE subcircuit of tac_seq from yosys's JSON netlist."""

import argparse
import json
import os
import re
import sys

TOP = "tac_seq"
SCALAR_PORTS = ["clk", "rst_n", "start", "stop", "ramp_en", "log_end", "pretrack", "arm"]
# the mode ports come after the stages, so that the older pins keep their places
LATE_PORTS = ["fe_stop", "fe_cal"]
STEPS = 32
BUSES = {"step": STEPS, "mode": 2, "cal": 5}
SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
CONSTANTS = {"0": "vss", "1": "vdd"}


def fail(message):
    sys.exit(f"seq_netlist: {message}")


def kit_spice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    return os.path.join(root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def read_pin_orders(path):
    orders = {}
    with open(path) as kit:
        for line in kit:
            if line.lower().startswith(".subckt "):
                fields = line.split()
                orders[fields[1]] = fields[2:]
    if not orders:
        fail(f"no subcircuits in {path}")
    return orders


def extracted_name(kind):
    """The name under which scripts/seq_cells.py writes a kit cell's extraction."""
    return "tac_seq__" + kind.split("__")[-1]


def subckt_ports():
    """tac_seq's subcircuit pins, in the order that spice/tac_top.spice uses."""
    ports = ["vdd", "vss"] + SCALAR_PORTS + [f"step{k}" for k in range(STEPS)] + LATE_PORTS
    return ports + [f"{bus}{k}" for bus in ("mode", "cal") for k in range(BUSES[bus])]


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_") or "n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json_netlist")
    parser.add_argument("spice_out")
    parser.add_argument("--kit", default=None, help="kit SPICE library (default from PDK_ROOT)")
    parser.add_argument("--cells", default=None,
                        help="the kit cells extracted by scripts/seq_cells.py, instantiated in place of the kit's")
    args = parser.parse_args()
    extracted = open(args.cells).read() if args.cells else ""

    pin_orders = read_pin_orders(args.kit or kit_spice())
    with open(args.json_netlist) as handle:
        design = json.load(handle)
    module = design.get("modules", {}).get(TOP)
    if module is None:
        fail(f"module {TOP} not in {args.json_netlist}")

    # port bits
    names = {}
    ports = module["ports"]
    expected = set(SCALAR_PORTS) | set(LATE_PORTS) | set(BUSES)
    if set(ports) != expected:
        fail(f"ports {sorted(ports)} differ from {sorted(expected)}")
    for port, info in ports.items():
        bits = info["bits"]
        if port in BUSES:
            if len(bits) != BUSES[port]:
                fail(f"{port} is {len(bits)} bits wide")
            labels = [f"{port}{k}" for k in range(BUSES[port])]
        else:
            if len(bits) != 1:
                fail(f"{port} is {len(bits)} bits wide")
            labels = [port]
        for bit, label in zip(bits, labels):
            if isinstance(bit, str):
                fail(f"port {label} is tied to constant {bit}, which needs a driver cell")
            if bit in names:
                fail(f"ports {names[bit]} and {label} share one net, which needs a buffer")
            names[bit] = label

    # internal nets, public names first
    used = set(names.values()) | set(CONSTANTS.values())
    netnames = sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for netname, info in netnames:
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            label = spice_name(netname if len(bits) == 1 else f"{netname}_{index}")
            if info.get("hide_name", 0):
                label = f"n{bit}"
            while label in used:
                label = f"{label}_{bit}"
            names[bit] = label
            used.add(label)

    def net(bit, where):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                fail(f"{where} is tied to undefined value {bit!r}")
            return CONSTANTS[bit]
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    # instances
    lines = []
    serial = 0
    for cell_name, cell in sorted(module["cells"].items(), key=lambda item: (item[0].startswith("$"), item[0])):
        kind = cell["type"]
        if kind not in pin_orders:
            fail(f"cell {cell_name} of type {kind} is not in the kit library")
        if cell.get("hide_name", 0) or cell_name.startswith("$"):
            serial += 1
            instance = f"x{serial}_{kind.split('__')[-1]}"
        else:
            instance = "x" + spice_name(cell_name)
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        extra = set(connections) - set(pin_orders[kind])
        if extra:
            fail(f"{cell_name} ({kind}) has pins {sorted(extra)} that the kit cell lacks")
        nodes = []
        for pin in pin_orders[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    fail(f"{cell_name}.{pin} has {len(bits)} bits")
                nodes.append(net(bits[0], f"{cell_name}.{pin}"))
            elif directions.get(pin) == "output" or (not directions and pin in ("Q_N", "HI", "LO")):
                nodes.append(f"{instance}_{pin.lower()}_nc")
            else:
                fail(f"{cell_name} ({kind}) leaves pin {pin} unconnected")
        if extracted:
            kind = extracted_name(kind)
            if f".subckt {kind} " not in extracted:
                fail(f"{args.cells} has no {kind}")
        lines.append(f"{instance} {' '.join(nodes)} {kind}")

    port_list = subckt_ports()
    cells = len(lines)
    with open(args.spice_out, "w") as out:
        out.write("* generated by scripts/seq_netlist.py from "
                  f"{os.path.basename(args.json_netlist)}, do not edit\n")
        if extracted:
            out.write(f"* {cells} kit cells, each as extracted from the kit's layout "
                      f"({os.path.basename(args.cells)})\n\n")
        else:
            out.write(f"* {cells} kit cells\n\n")
        out.write(f".subckt {TOP} {' '.join(port_list)}\n")
        out.write("\n".join(lines) + "\n")
        out.write(f".ends {TOP}\n")
        if extracted:
            out.write("\n" + extracted)
    print(f"seq_netlist: {cells} cells written to {args.spice_out}")


if __name__ == "__main__":
    main()
