#!/usr/bin/env python3
"""Write the synthesised encoder as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import json
import os
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
KIT_RELATIVE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise NetlistError(f"{what} not found: {path}") from None
    except OSError as error:
        raise NetlistError(f"cannot read {what} {path}: {error.strerror}") from None


def read_kit(path):
    """Pin order of every .subckt in the kit's SPICE file, continuation lines included."""
    text = read_text(path, "cell library SPICE file")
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
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no .subckt found in cell library SPICE file {path}")
    return pins


def read_design(path, top):
    text = read_text(path, "netlist JSON")
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from None
    try:
        return design["modules"][top]
    except (KeyError, TypeError):
        raise NetlistError(f"{path} holds no module '{top}'") from None


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "net"


def port_nets(module):
    """SPICE names of the port bits, bus bits numbered from the bus's own offset."""
    names = {}
    order = []
    for port, info in module.get("ports", {}).items():
        bits = info["bits"]
        offset = info.get("offset", 0)
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{offset + index}"
            if isinstance(bit, str):
                raise NetlistError(f"port bit {name} is tied to the constant '{bit}'")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} share one net; "
                                   "insert a buffer in synthesis")
            names[bit] = name
            order.append((name, info["direction"], bit))
    return names, order


def convert(module, kit, top):
    names, order = port_nets(module)
    taken = set(names.values()) | {"vdd", "vss"}

    # Internal net names
    for netname, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name", 0):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            name = spice_name(netname if len(bits) == 1 else f"{netname}_{index}")
            while name in taken:
                name += "_"
            names[bit] = name
            taken.add(name)

    def net(bit):
        if isinstance(bit, str):
            return CONSTANTS[bit]
        if bit not in names:
            names[bit] = f"net{bit}"
        return names[bit]

    # Drivers, to find inputs that nothing drives
    driven = {bit for _, direction, bit in order if direction == "input"}
    for cell in module.get("cells", {}).values():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction == "output":
                driven.update(bit for bit in cell["connections"].get(pin, [])
                              if not isinstance(bit, str))

    lines = []
    for number, (name, cell) in enumerate(sorted(module.get("cells", {}).items()), 1):
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"cell {kind} ({name}) is not in the cell library")
        directions = cell.get("port_directions", {})
        connections = cell.get("connections", {})
        nodes = []
        for pin in kit[kind]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            bits = connections.get(pin)
            if bits is None and directions.get(pin) == "output":
                nodes.append(f"unused_{number}_{spice_name(pin)}")
                continue
            if not bits:
                raise NetlistError(f"pin {pin} of {kind} ({name}) is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {kind} ({name}) has {len(bits)} bits")
            bit = bits[0]
            if bit in ("x", "z"):
                raise NetlistError(f"pin {pin} of {kind} ({name}) is unconnected ('{bit}')")
            if directions.get(pin) != "output" and not isinstance(bit, str) and bit not in driven:
                raise NetlistError(f"pin {pin} of {kind} ({name}) is on an undriven net")
            nodes.append(net(bit))
        unknown = set(connections) - set(kit[kind])
        if unknown:
            raise NetlistError(f"{kind} ({name}) has pins {sorted(unknown)} "
                               "that the cell library does not list")
        lines.append(f"X{number} {' '.join(nodes)} {kind}")

    ports = ["vdd", "vss"] + [name for name, _, _ in order]
    text = [f"* {top}: sky130_fd_sc_hd cells, written from the synthesised netlist",
            f".subckt {top} {' '.join(ports)}"]
    text += lines
    text += [f".ends {top}", ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", default="build/encoder/encoder.json")
    parser.add_argument("--out", default="build/encoder/encoder.sp")
    parser.add_argument("--kit", help="cell library SPICE file (default: under $PDK_ROOT)")
    parser.add_argument("--top", default="encoder")
    args = parser.parse_args(argv)

    kit_path = args.kit
    if kit_path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            print("encoder_spice: PDK_ROOT is not set and no --kit was given", file=sys.stderr)
            return 1
        kit_path = os.path.join(root, KIT_RELATIVE)

    try:
        kit = read_kit(kit_path)
        module = read_design(args.json, args.top)
        text = convert(module, kit, args.top)
    except NetlistError as error:
        print(f"encoder_spice: {error}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        print(f"encoder_spice: {args.json} is not a Yosys JSON netlist ({error!r})",
              file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w", encoding="utf-8") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
