#!/usr/bin/env python3
"""Write a Yosys JSON netlist as a SPICE subcircuit of kit standard cells."""

import argparse
import json
import os
import re
import sys

SUPPLY_PINS = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    """Pin order of every .subckt in a SPICE library, as written there."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error}") from None

    # join continuation lines
    text = re.sub(r"\n\+", " ", text)

    cells = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            cells[words[1]] = pins
    if not cells:
        raise NetlistError(f"no .subckt found in cell library {path}")
    return cells


def read_netlist(path):
    try:
        with open(path) as handle:
            netlist = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not a JSON netlist: {error}") from None
    if not isinstance(netlist, dict) or not isinstance(netlist.get("modules"), dict):
        raise NetlistError(f"{path} has no 'modules' section")
    return netlist


def find_top(netlist, top=None):
    modules = netlist["modules"]
    if top is None:
        tops = [name for name, module in modules.items()
                if int(str(module.get("attributes", {}).get("top", "0")), 2)]
        if len(tops) != 1:
            raise NetlistError(f"cannot tell the top module among {sorted(modules)}")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    module = modules[top]
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} has no '{key}' section")
    return top, module


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def port_nets(module, order=None):
    """SPICE name of every port bit, in subcircuit order (bus bits LSB first)."""
    ports = module["ports"]
    if order is None:
        order = list(ports)
    elif sorted(order) != sorted(ports):
        raise NetlistError(f"ports {sorted(ports)} do not map onto {order}")

    names = []
    for port in order:
        entry = ports[port]
        bits = entry.get("bits")
        if entry.get("direction") not in ("input", "output") or not bits:
            raise NetlistError(f"port {port} has no direction or bits")
        offset = entry.get("offset", 0)
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} bit {index} is the constant {bit!r}")
            if len(bits) == 1:
                name = port
            elif entry.get("upto"):
                name = f"{port}{offset + len(bits) - 1 - index}"
            else:
                name = f"{port}{offset + index}"
            names.append((spice_name(name), bit, entry["direction"]))
    return names


def convert(netlist, cell_pins, top=None, order=None, power="VDDD", ground="VSSD",
            wire_cap="5f", source="a Yosys JSON netlist"):
    top, module = find_top(netlist, top)
    ports = port_nets(module, order)

    # port nets
    net_names = {}
    taken = {power.lower(), ground.lower()}
    for name, bit, _ in ports:
        if bit in net_names:
            raise NetlistError(f"ports {net_names[bit]} and {name} share one net")
        if name.lower() in taken:
            raise NetlistError(f"port {name} clashes with another port or a supply")
        net_names[bit] = name
        taken.add(name.lower())
    port_bits = set(net_names)

    # named inner nets
    for wire, entry in module.get("netnames", {}).items():
        if entry.get("hide_name"):
            continue
        bits = entry.get("bits", [])
        offset = entry.get("offset", 0)
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in net_names:
                continue
            name = spice_name(wire if len(bits) == 1 else f"{wire}_{offset + index}")
            if name.lower() not in taken:
                net_names[bit] = name
                taken.add(name.lower())

    def net(bit):
        if bit not in net_names:
            name = f"n{bit}"
            if name.lower() in taken:
                raise NetlistError(f"cannot give net {bit} a unique name")
            net_names[bit] = name
            taken.add(name.lower())
        return net_names[bit]

    # drivers
    drivers = {bit: f"port {name}" for name, bit, direction in ports if direction == "input"}
    for instance, cell in module["cells"].items():
        directions = cell.get("port_directions")
        if not directions:
            raise NetlistError(f"cell {instance} ({cell.get('type')}) has no pin directions")
        for pin, bits in cell.get("connections", {}).items():
            if directions.get(pin) == "output":
                for bit in bits:
                    if bit in drivers:
                        raise NetlistError(
                            f"net {net(bit)} is driven by {drivers[bit]} and {instance}")
                    drivers[bit] = f"{cell.get('type')} {instance}"

    for name, bit, direction in ports:
        if direction == "output" and bit not in drivers:
            raise NetlistError(f"output port {name} has no driver")

    # cell instances
    lines = []
    for count, (instance, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell.get("type")
        if kind not in cell_pins:
            raise NetlistError(f"cell {kind} ({instance}) is not in the cell library")
        connections = cell.get("connections", {})
        directions = cell["port_directions"]
        for pin in connections:
            if pin not in cell_pins[kind] or pin in SUPPLY_PINS:
                raise NetlistError(f"pin {pin} of {instance} is not a signal pin of {kind}")
        for pin in SUPPLY_PINS:
            if pin not in cell_pins[kind]:
                raise NetlistError(f"cell {kind} has no {pin} pin")

        nodes = []
        for pin in cell_pins[kind]:
            if pin == "VDD":
                nodes.append(power)
                continue
            if pin == "VSS":
                nodes.append(ground)
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"{directions.get(pin, 'pin')} {pin} of {instance} ({kind}) "
                                   "is not connected")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {instance} has {len(bits)} bits")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"pin {pin} of {instance} is tied to the constant {bit!r}, "
                                   "which must come from a tie cell")
            if directions.get(pin) != "output" and bit not in drivers:
                raise NetlistError(f"input {pin} of {instance} ({kind}) is on net {net(bit)}, "
                                   "which nothing drives")
            nodes.append(net(bit))
        lines.append(f"X{count} {' '.join(nodes)} {kind}")

    # wire loads on inner nets
    used = {bit for cell in module["cells"].values()
            for bits in cell["connections"].values() for bit in bits}
    inner = sorted((bit, net_names[bit]) for bit in used - port_bits)
    loads = [f"C{count} {name} {ground} {wire_cap}"
             for count, (bit, name) in enumerate(inner, start=1)]

    header = [power, ground] + [name for name, _, _ in ports]
    wrapped = [f".subckt {top}"]
    for name in header:
        if len(wrapped[-1]) + len(name) > 90:
            wrapped.append("+")
        wrapped[-1] += f" {name}"

    creator = netlist.get("creator", "Yosys")
    return "\n".join(
        [f"* Generated by logic/spice_netlist.py from {source} ({creator}); do not edit", ""]
        + wrapped + [""] + lines + ["", "* wire loads"] + loads + [f".ends {top}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--cells", required=True, help="SPICE library of the standard cells")
    parser.add_argument("--top", help="top module, else the one marked top")
    parser.add_argument("--ports", nargs="+", help="port order, by port name")
    parser.add_argument("--power", default="VDDD")
    parser.add_argument("--ground", default="VSSD")
    parser.add_argument("--wire-cap", default="5f")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        text = convert(read_netlist(args.netlist), read_cell_pins(args.cells), args.top,
                       args.ports, args.power, args.ground, args.wire_cap, args.netlist)
    except NetlistError as error:
        print(f"spice_netlist: error: {error}", file=sys.stderr)
        return 1

    # Write through a temporary file so that an interrupted run leaves no partial netlist.
    temporary = args.output + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
