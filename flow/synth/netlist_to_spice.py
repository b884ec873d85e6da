#!/usr/bin/env python3
# ==============================================================================
# netlist_to_spice.py   Yosys JSON netlist to a SPICE subcircuit
# ==============================================================================

import argparse
import json
import os
import re
import sys

SUPPLIES = ("VDD", "VSS")
TIE_CELLS = {"1": ("sg13g2_tiehi", "L_HI"), "0": ("sg13g2_tielo", "L_LO")}
RAIL_OF = {"1": "VDD", "0": "VSS"}


class ConversionError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def read_kit_ports(path):
    """Port order of every .subckt in the kit's SPICE library."""
    ports = {}
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) >= 2 and fields[0].lower() == ".subckt":
                    ports[fields[1]] = fields[2:]
    except OSError as error:
        raise ConversionError(f"cannot read the kit's cell netlist {path}: {error.strerror}")
    if not ports:
        raise ConversionError(f"no .subckt line in {path}")
    return ports


# ------------------------------------------------------------------------------
# Net names
# ------------------------------------------------------------------------------

def node_names(module, port_names):
    """One SPICE node name for each net bit, public names first."""
    names = {}
    taken = set(SUPPLIES)

    for name in port_names:
        bits = module["ports"][name]["bits"]
        if len(bits) != 1:
            raise ConversionError(f"port {name} is {len(bits)} bits wide, expected 1")
        bit = bits[0]
        if isinstance(bit, str):
            continue
        if bit in names:
            raise ConversionError(f"ports {names[bit]} and {name} are the same net")
        names[bit] = name
        taken.add(name)

    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            base = name if len(net["bits"]) == 1 else f"{name}_{index}"
            base = re.sub(r"[^A-Za-z0-9_]", "_", base)
            if base in taken:
                raise ConversionError(f"net name {base} is used twice")
            names[bit] = base
            taken.add(base)

    return names, taken


def unique(prefix, taken):
    index = 0
    while f"{prefix}{index}" in taken:
        index += 1
    name = f"{prefix}{index}"
    taken.add(name)
    return name


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def convert(netlist, top, port_names, kit_ports):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise ConversionError(f"module {top} is not in the netlist")
    module = modules[top]

    found = set(module["ports"])
    wanted = set(port_names)
    if found != wanted:
        raise ConversionError(
            f"module {top} has ports {sorted(found)}, expected {sorted(wanted)}")

    names, taken = node_names(module, port_names)

    def node(bit):
        if bit in ("0", "1"):
            return RAIL_OF[bit]
        if isinstance(bit, str):
            return None
        if bit not in names:
            names[bit] = f"n{bit}" if f"n{bit}" not in taken else unique(f"n{bit}_", taken)
            taken.add(names[bit])
        return names[bit]

    lines = []
    cells = sorted(module["cells"].items())
    for index, (name, cell) in enumerate(cells):
        kind = cell["type"]
        if kind not in kit_ports:
            raise ConversionError(f"cell {name} is of type {kind}, which the kit does not have")
        directions = cell.get("port_directions", {})
        connections = cell.get("connections", {})

        unknown = set(connections) - set(kit_ports[kind])
        if unknown:
            raise ConversionError(f"cell {name} ({kind}) has ports {sorted(unknown)} "
                                  f"that the kit's subcircuit does not have")

        pins = []
        for port in kit_ports[kind]:
            if port in SUPPLIES:
                pins.append(port)
                continue
            direction = directions.get(port)
            if direction is None:
                raise ConversionError(f"cell {name} ({kind}) gives no direction for port {port}")
            bits = connections.get(port, [])
            if len(bits) > 1:
                raise ConversionError(f"cell {name} ({kind}) port {port} is {len(bits)} bits wide")
            bit = bits[0] if bits else None
            if direction == "output":
                if bit in ("0", "1"):
                    raise ConversionError(f"cell {name} ({kind}) drives a constant on {port}")
                pin = node(bit) if bit is not None else None
                pins.append(pin or unique(f"open_{index}_{port}_", taken))
            elif direction == "input":
                if bit is None:
                    raise ConversionError(f"cell {name} ({kind}) input {port} is unconnected")
                pin = node(bit)
                if pin is None:
                    raise ConversionError(f"cell {name} ({kind}) input {port} is driven by '{bit}'")
                pins.append(pin)
            else:
                raise ConversionError(f"cell {name} ({kind}) port {port} is {direction}")
        lines.append(f"X{index} " + " ".join(pins) + f" {kind}")

    # Ports that synthesis tied to a constant get a tie cell
    for name in port_names:
        bit = module["ports"][name]["bits"][0]
        if bit in TIE_CELLS:
            kind, output = TIE_CELLS[bit]
            pins = [name if port == output else port for port in kit_ports[kind]]
            lines.append(f"Xtie_{name} " + " ".join(pins) + f" {kind}")
        elif isinstance(bit, str):
            raise ConversionError(f"port {name} is driven by '{bit}'")

    return lines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Yosys JSON netlist to a SPICE subcircuit")
    parser.add_argument("netlist", help="Yosys write_json netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True,
                        help="subcircuit ports after VDD VSS, comma separated")
    parser.add_argument("--kit", help="kit SPICE library (default: from PDK_ROOT)")
    args = parser.parse_args()

    kit = args.kit
    if kit is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            print("netlist_to_spice: PDK_ROOT is not set and --kit is not given", file=sys.stderr)
            return 1
        kit = os.path.join(root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    port_names = [name for name in args.ports.split(",") if name]

    try:
        kit_ports = read_kit_ports(kit)
        try:
            with open(args.netlist) as handle:
                netlist = json.load(handle)
        except (OSError, ValueError) as error:
            raise ConversionError(f"cannot read {args.netlist}: {error}")
        lines = convert(netlist, args.top, port_names, kit_ports)
    except ConversionError as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1

    header = [
        "* " + "=" * 78,
        f"* {os.path.basename(args.output)}   {args.top} on sg13g2 standard cells",
        "* " + "=" * 78,
        f"* Generated by flow/synth/netlist_to_spice.py from {args.netlist},",
        "* the Yosys netlist of flow/synth/synth.tcl. Do not edit.",
        "",
        f".subckt {args.top} " + " ".join(SUPPLIES + tuple(port_names)),
    ]
    text = "\n".join(header + lines + [".ends", ""])
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"netlist_to_spice: {args.output}: {len(lines)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
