#!/usr/bin/env python3

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PORTS = ("vin", "gnd")
POWER_PINS = {"VPWR": "vin", "VPB": "vin", "VGND": "gnd", "VNB": "gnd"}
KIT_PREFIX = "sky130_fd_sc_hd__"
SPICE_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class NetlistError(Exception):
    pass


# KIT CELLS
def read_kit_pins(text):
    """Pin order of every .subckt in the kit's SPICE library, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    pins = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            if words[1] in pins:
                raise NetlistError(f"kit library defines {words[1]} twice")
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError("no .subckt in the kit library")
    return pins


# YOSYS NETLIST
def top_module(design, top):
    """The named module of a Yosys JSON netlist, with its ports and cells checked for shape."""
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError("not a Yosys JSON netlist: no modules")
    module = design["modules"].get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"no module {top} in the netlist")
    ports = module.get("ports")
    cells = module.get("cells")
    if not isinstance(ports, dict) or not ports or not isinstance(cells, dict) or not cells:
        raise NetlistError(f"module {top} has no ports or no cells")

    for name, port in ports.items():
        if not isinstance(port, dict) or port.get("direction") not in ("input", "output"):
            raise NetlistError(f"port {name}: no input or output direction")
        if not isinstance(port.get("bits"), list) or not port["bits"]:
            raise NetlistError(f"port {name}: no bits")
    for name, cell in cells.items():
        if not isinstance(cell, dict) or not isinstance(cell.get("type"), str):
            raise NetlistError(f"cell {name}: no type")
        if not isinstance(cell.get("connections"), dict):
            raise NetlistError(f"cell {name}: no connections")
    return module


def spice_name(name):
    """Bus bits become name_index, and anything else that SPICE cannot take fails."""
    match = re.match(r"^(.*)\[(\d+)\]$", name)
    if match:
        name = f"{match.group(1)}_{match.group(2)}"
    if not SPICE_NAME.match(name):
        raise NetlistError(f"{name!r} cannot be a SPICE name")
    return name


def port_nets(module):
    """Subcircuit port names in port order, MSB first within a bus, and the net of each bit."""
    names = []
    nets = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} bit {index} is the constant {bit!r}")
            # Yosys lists bits LSB first; a one-bit port keeps its own name.
            name = spice_name(port if len(bits) == 1 else f"{port}[{index}]")
            if name in SUPPLY_PORTS:
                raise NetlistError(f"port {port} takes the supply name {name}")
            if bit in nets:
                raise NetlistError(f"ports {nets[bit]} and {name} are one net")
            nets[bit] = name
        names.extend(nets[bit] for bit in reversed(bits))
    return names, nets


def inner_nets(module, nets):
    """Names of the other nets that carry a public name in the netlist, where it is free."""
    names = {name.lower() for name in nets.values()}
    inner = {}
    for name, info in module.get("netnames", {}).items():
        if not isinstance(info, dict) or info.get("hide_name") or not isinstance(info.get("bits"), list):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in nets or bit in inner:
                continue
            label = re.sub(r"\W", "_", name if len(bits) == 1 else f"{name}_{index}")
            if label.lower() in names or not SPICE_NAME.match(label) or re.match(r"^n\d+$", label):
                continue
            names.add(label.lower())
            inner[bit] = label
    return inner


def instance_lines(module, kit_pins, nets, directions):
    lines = []
    used = set()
    for index, (name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if not kind.startswith(KIT_PREFIX) or kind not in kit_pins:
            raise NetlistError(f"cell {name} is {kind}, not a cell of the kit library")
        instance = f"Xu{index}" if name.startswith("$") else "X" + re.sub(r"\W", "_", name)
        if instance.lower() in used:
            raise NetlistError(f"two instances named {instance}")
        used.add(instance.lower())

        connections = dict(cell["connections"])
        nodes = []
        for pin in kit_pins[kind]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            bits = connections.pop(pin, None)
            if bits is None:
                # An output that nothing reads, such as the spare half of a tie cell,
                # gets a node of its own.
                if directions.get(kind, {}).get(pin) != "output":
                    raise NetlistError(f"cell {name} ({kind}) leaves pin {pin} unconnected")
                nodes.append(f"{instance}_{pin}".lower())
                continue
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"cell {name} pin {pin}: {bits!r} is not one bit")
            if not isinstance(bits[0], int):
                raise NetlistError(f"cell {name} pin {pin} is tied to the constant {bits[0]!r}")
            nodes.append(nets.get(bits[0], f"n{bits[0]}"))
        if connections:
            raise NetlistError(f"cell {name} ({kind}) has pins that the kit cell lacks: "
                               + ", ".join(sorted(connections)))
        lines.append(" ".join([instance, *nodes, kind]))
    return lines


def pin_directions(design):
    """Pin directions of the cells that the netlist declares, from read_liberty -lib."""
    directions = {}
    for name, module in design["modules"].items():
        ports = module.get("ports") if isinstance(module, dict) else None
        if isinstance(ports, dict):
            directions[name] = {pin: port.get("direction") for pin, port in ports.items()
                                if isinstance(port, dict)}
    return directions


def write_subckt(design, kit_pins, top, source):
    module = top_module(design, top)
    ports, nets = port_nets(module)
    nets = {**inner_nets(module, nets), **nets}
    lines = [
        f"* {top} in {KIT_PREFIX[:-2]} cells, written by scripts/logic_netlist.py from {source}",
        " ".join([".subckt", top, *SUPPLY_PORTS, *ports]),
        *instance_lines(module, kit_pins, nets, pin_directions(design)),
        f".ends {top}",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Yosys JSON netlist of kit cells to a SPICE subcircuit")
    parser.add_argument("netlist", type=Path, help="Yosys write_json output")
    parser.add_argument("kit", type=Path, help="the kit's SPICE library of the cells")
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", required=True)
    arguments = parser.parse_args()
    try:
        design = json.loads(arguments.netlist.read_text())
        kit_pins = read_kit_pins(arguments.kit.read_text())
        text = write_subckt(design, kit_pins, arguments.top, arguments.netlist.name)
    except (NetlistError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
