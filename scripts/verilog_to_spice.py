#!/usr/bin/env python3
"""Turn Yosys's gate-level Verilog of pump_control into a SPICE subcircuit of sg13g2_stdcell cells."""

import argparse
import re
import sys
from pathlib import Path

INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\(([^()]*)\)")
ASSIGN = re.compile(r"^\s*assign\s+(\S+)\s*=\s*(\S+)\s*;", re.M)
MODULE = re.compile(r"^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;", re.M)


def cell_ports(spice_text):
    return {name.lower(): ports for name, ports in
            ((line.split()[1], line.split()[2:]) for line in spice_text.splitlines() if line.lower().startswith(".subckt"))}


def spice_net(name):
    name = name.strip().lstrip("\\")
    if name in ("1'b0", "1'h0"):
        raise ValueError("constant 0 left in the netlist; map it to a tie cell")
    if name in ("1'b1", "1'h1"):
        raise ValueError("constant 1 left in the netlist; map it to a tie cell")
    return re.sub(r"[\[\]]", "_", name).replace(".", "_")


def convert(verilog, kit_spice, supply="VDD", ground="VSS"):
    ports_of = cell_ports(kit_spice)
    module = MODULE.search(verilog)
    if not module:
        raise ValueError("no module header found")
    top, top_ports = module[1], [port.strip() for port in module[2].split(",")]

    alias = {}

    def root(net):
        while net in alias:
            net = alias[net]
        return net

    for left, right in ASSIGN.findall(verilog):
        left, right = root(spice_net(left)), root(spice_net(right))
        if left != right:
            # keep the port name where one side is a port
            if right in top_ports:
                alias[left] = right
            else:
                alias[right] = left

    lines = [f"* {top} in sg13g2_stdcell, written by scripts/verilog_to_spice.py from Yosys's netlist",
             f".subckt {top} {' '.join(top_ports)} {supply} {ground}"]
    count = 0
    for cell, name, body in INSTANCE.findall(verilog):
        order = ports_of.get(cell.lower())
        if order is None:
            raise ValueError(f"cell {cell} is not in the kit's SPICE library")
        pins = {pin: root(spice_net(net)) for pin, net in PIN.findall(body)}
        nets = []
        for port in order:
            if port == "VDD":
                nets.append(supply)
            elif port == "VSS":
                nets.append(ground)
            elif port in pins:
                nets.append(pins[port])
            else:
                # an unused output (Q_N) gets a net of its own
                nets.append(f"open_{spice_net(name)}_{port.lower()}")
        unknown = set(pins) - set(order)
        if unknown:
            raise ValueError(f"instance {name}: pins {sorted(unknown)} are not in {cell}")
        lines.append(f"X{spice_net(name).strip('_')} {' '.join(nets)} {cell}")
        count += 1
    if count == 0:
        raise ValueError("no sg13g2 instance found")
    leftover = re.sub(r"(?s)/\*.*?\*/|//[^\n]*", "", verilog)
    leftover = INSTANCE.sub("", MODULE.sub("", ASSIGN.sub("", leftover)))
    leftover = re.sub(r"(?m)^\s*(input|output|wire)\b[^;]*;\s*$", "", leftover)
    leftover = re.sub(r"\s*endmodule\s*", "", leftover).strip()
    if leftover:
        raise ValueError(f"unparsed netlist text: {leftover[:120]!r}")
    # ports that an assign ties to another port
    for port in top_ports:
        if root(port) != port:
            raise ValueError(f"port {port} is tied to {root(port)}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        text = convert(Path(args.verilog).read_text(), Path(args.kit_spice).read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"verilog_to_spice: {error}")
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
