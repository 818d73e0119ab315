#!/usr/bin/env python3
"""Write the node pairs of an overstress testbench (overstress.sp, kickback.sp) from the schematics it simulates."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "overstress.sp"
NETLISTS = [ROOT / "spice" / "switches.sp", ROOT / "benches" / "next_stage.sp"]

SAVES = ("* begin generated saves (scripts/overstress_pairs.py), do not edit", "* end generated saves")
PAIRS = ("* begin generated pairs (scripts/overstress_pairs.py), do not edit", "* end generated pairs")

# the kit's 1.8 V core devices, the only MOS the 1.95 V limit applies to
MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_hvt",
}
# other kit devices and their terminal counts, which add no pairs
PASSIVES = {"sky130_fd_pr__res_": 3, "sky130_fd_pr__cap_mim_": 2}
# bench elements with no device of ours in them (a MOS must be a kit subcircuit)
PRIMITIVES = "rclegfhvib"
GROUND = "0"
WIDTH = 100

# an instance of a larger block than this gets its own group in the deck
GROUP_DEVICES = 8


class PairsError(Exception):
    pass


def logical_lines(text, source):
    """Joins continuation lines and drops comments. Returns (line number, text) pairs."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0]
        if " $ " in line:
            line = line.split(" $ ", 1)[0]
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PairsError(f"{source}:{number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def split_instance(tokens, where):
    """Nodes and model of an instance line, its parameters dropped."""
    fields = tokens[1:]
    first = next((index for index, token in enumerate(fields) if "=" in token), len(fields))
    if any("=" not in token for token in fields[first:]):
        raise PairsError(f"{where}: stray word among the parameters of {tokens[0]}")
    names = fields[:first]
    if len(names) < 2:
        raise PairsError(f"{where}: {tokens[0]} has no nodes")
    for name in names:
        if any(character in name for character in "{}()=,"):
            raise PairsError(f"{where}: {tokens[0]} has a malformed node or model '{name}'")
    return [name.lower() for name in names[:-1]], names[-1].lower()


def parse_netlist(text, source="netlist", subcircuits=None):
    """Subcircuits of a netlist: name -> {'ports': [...], 'body': [(name, nodes, model, where)]}."""
    subcircuits = {} if subcircuits is None else subcircuits
    current = None
    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise PairsError(f"{where}: .subckt inside {current}")
            if len(tokens) < 2:
                raise PairsError(f"{where}: .subckt without a name")
            current = tokens[1].lower()
            if current in subcircuits:
                raise PairsError(f"{where}: {current} is defined twice")
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            subcircuits[current] = {"ports": ports, "body": []}
        elif keyword == ".ends":
            if current is None:
                raise PairsError(f"{where}: .ends without .subckt")
            if len(tokens) > 1 and tokens[1].lower() != current:
                raise PairsError(f"{where}: .ends {tokens[1]} closes {current}")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            continue
        elif keyword[0] == "x":
            nodes, model = split_instance(tokens, where)
            subcircuits[current]["body"].append((keyword, nodes, model, where))
        elif keyword[0] == "m":
            # a MOS line must name one of the kit's 1.8 V models and its four nodes
            nodes, model = split_instance(tokens, where)
            if model not in MOS_MODELS or len(nodes) != 4:
                raise PairsError(f"{where}: {tokens[0]} is not a four-node MOS of the kit's 1.8 V models")
            subcircuits[current]["body"].append((keyword, nodes, model, where))
        elif keyword[0] in PRIMITIVES:
            if len(tokens) < 4:
                raise PairsError(f"{where}: {tokens[0]} needs two nodes and a value")
        else:
            raise PairsError(f"{where}: element {tokens[0]} is not read, use a kit device")
    if current is not None:
        raise PairsError(f"{source}: {current} has no .ends")
    return subcircuits


def top_instances(text, subcircuits, source="deck"):
    """The deck's top-level instances of the subcircuits read, outside .control."""
    instances = []
    inside = False
    for number, line in logical_lines(text, source):
        keyword = line.split()[0].lower()
        if keyword == ".control":
            inside = True
        elif keyword == ".endc":
            inside = False
        elif not inside and keyword[0] == "x":
            nodes, model = split_instance(line.split(), f"{source}:{number}")
            if model in subcircuits:
                instances.append((keyword, nodes, model))
    if not instances:
        raise PairsError(f"{source}: no instance of the subcircuits read")
    return instances


def kind(model):
    if model in MOS_MODELS:
        return "mos"
    for prefix, count in PASSIVES.items():
        if model.startswith(prefix):
            return count
    return None


def flatten(subcircuits, model, prefix, nodes, chain, devices):
    """Appends (device, [d, g, s, b], chain) for every MOS device below an instance of model.

    chain lists the (instance, subcircuit) pairs from the top instance down to the device.
    """
    if len(chain) > 20:
        raise PairsError(f"{model} instantiates itself")
    ports = subcircuits[model]["ports"]
    if len(nodes) != len(ports):
        raise PairsError(f"{prefix.rstrip('.')}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
    mapping = dict(zip(ports, nodes))

    def node(name):
        if name == GROUND:
            return GROUND
        return mapping.get(name, prefix + name)

    for name, local, child, where in subcircuits[model]["body"]:
        connected = [node(item) for item in local]
        if child in subcircuits:
            flatten(subcircuits, child, prefix + name + ".", connected, chain + [(name, child)], devices)
            continue
        device = kind(child)
        if device == "mos":
            if len(local) != 4:
                raise PairsError(f"{where}: {name} has {len(local)} nodes, a MOS device has 4")
            devices.append((prefix + name, connected, chain))
        elif device is None:
            raise PairsError(f"{where}: {name} uses unknown subcircuit or device {child}")
        elif len(local) != device:
            raise PairsError(f"{where}: {name} has {len(local)} nodes, {child} has {device}")


def collect(subcircuits, instances):
    """Every MOS device of the instances, grouped by top instance and by larger blocks below it."""
    devices = []
    for name, nodes, model in instances:
        flatten(subcircuits, model, name + ".", nodes, [(name, model)], devices)

    sizes = {}
    for _, _, chain in devices:
        if len(chain) > 1:
            block = tuple(chain[:2])
            sizes[block] = sizes.get(block, 0) + 1

    groups = {}
    for device, terminals, chain in devices:
        block = tuple(chain[:2])
        if len(chain) > 1 and sizes[block] > GROUP_DEVICES:
            (top, _), (instance, model) = block
            group = f"{top}.{instance} ({model})"
        else:
            group = f"{chain[0][0]} ({chain[0][1]})"
        groups.setdefault(group, []).append((device, terminals))
    return list(groups.items())


def pairs(groups):
    """(group, [(label, node, node)]) with every node pair once, in device order."""
    seen = set()
    result = []
    for group, devices in groups:
        items = []
        for device, (drain, gate, source, _bulk) in devices:
            for tag, first, second in (("gs", gate, source), ("gd", gate, drain), ("ds", drain, source)):
                key = tuple(sorted((first, second)))
                if first == second or key in seen:
                    continue
                seen.add(key)
                if first == GROUND:
                    first, second = second, first
                items.append((f"{device}:{tag}", first, second))
        if items:
            result.append((group, items))
    return result


def wrap(head, words, indent="+ "):
    lines = []
    line = head
    for word in words:
        if len(line) + len(word) + 1 > WIDTH and line.strip() not in ("", "+"):
            lines.append(line.rstrip())
            line = indent
        line += word + " "
    lines.append(line.rstrip())
    return lines


def voltage(node):
    return GROUND if node == GROUND else f"v({node})"


def render(groups):
    """The two generated blocks, saves and pairs, as lists of lines without markers."""
    nodes = sorted({node for _, items in groups for _, first, second in items for node in (first, second)} - {GROUND})
    saves = wrap("save ", [voltage(node) for node in nodes])

    total = sum(len(items) for _, items in groups)
    peaks = [
        "* largest |Vgs|, |Vgd| and |Vds| of every device, each node pair once",
        "* Every entry starts at -1, so a line that fails leaves a mark that withholds the figure.",
        f"let peaks = 0*vector({total}) - 1",
        "set pairs = ( )",
    ]
    index = 0
    for group, items in groups:
        peaks += ["", f"* {group}"]
        peaks += wrap("set pairs = ( $pairs ", [label for label, _, _ in items] + [")"])
        for _, first, second in items:
            peaks.append(f"let peaks[{index}] = peak({voltage(first)}, {voltage(second)})")
            index += 1
    return saves, peaks


def replace_block(lines, markers, body, source):
    begin, end = markers
    if lines.count(begin) != 1 or lines.count(end) != 1:
        raise PairsError(f"{source}: needs exactly one '{begin}' and one '{end}' line")
    start, stop = lines.index(begin), lines.index(end)
    if stop < start:
        raise PairsError(f"{source}: '{end}' comes before '{begin}'")
    return lines[: start + 1] + body + lines[stop:]


def generate(deck_text, netlist_texts, source="deck"):
    """The deck's text with both generated blocks rewritten."""
    subcircuits = {}
    for name, text in netlist_texts:
        parse_netlist(text, name, subcircuits)
    instances = top_instances(deck_text, subcircuits, source)
    saves, peaks = render(pairs(collect(subcircuits, instances)))
    lines = deck_text.splitlines()
    lines = replace_block(lines, SAVES, saves, source)
    lines = replace_block(lines, PAIRS, peaks, source)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="fail if the deck differs from the output")
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("netlists", type=Path, nargs="*", default=NETLISTS)
    args = parser.parse_args(argv)

    try:
        deck_text = args.deck.read_text()
        texts = [(str(path), path.read_text()) for path in args.netlists]
        new = generate(deck_text, texts, str(args.deck))
    except (PairsError, OSError) as error:
        print(f"overstress_pairs: {error}", file=sys.stderr)
        return 1

    if args.check:
        if new != deck_text:
            print(f"overstress_pairs: out of date: {args.deck}", file=sys.stderr)
            return 1
        return 0
    if new != deck_text:
        args.deck.write_text(new)
    return 0


if __name__ == "__main__":
    sys.exit(main())
