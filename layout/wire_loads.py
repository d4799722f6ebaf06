#!/usr/bin/env python3
"""Wire loads from the macro's extraction"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = "* Wire loads between the blocks, from the extracted macro less its extracted leaves.\n" \
         "* Written by layout/wire_loads.py (make wire-loads); do not edit.\n"
MACRO = "sutiva"
CHANNEL = "sutiva_channel"


class Failure(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise Failure(f"{path}: no such file")
    return path.read_text()


def statements(path):
    """(line number, words) of each statement of a netlist, continuation lines joined."""
    found = []
    for number, line in enumerate(read(path).split("\n"), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not found:
                raise Failure(f"{path}:{number}: a continuation line with nothing to continue")
            found[-1][1].extend(line.split("+", 1)[1].split())
            continue
        found.append((number, words))
    return found


def ports(path, cell):
    """Port names of a subcircuit, from its .subckt line."""
    for _, words in statements(path):
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return words[2:]
    raise Failure(f"{path}: no subcircuit {cell}")


def instances(path, cell):
    """(instance, nets, cell) of every instance line of a subcircuit."""
    found, inside = [], False
    for _, words in statements(path):
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            found.append((words[0], words[1:-1], words[-1]))
    if not found:
        raise Failure(f"{path}: no instance in subcircuit {cell}")
    return found


def capacitors(path):
    """(node, node, farads) of every capacitor of an extracted netlist."""
    found = []
    for number, words in statements(path):
        if words[0].lower() in (".subckt", ".ends", ".end") or words[0][0] in "XxRr":
            continue
        try:
            if words[0][0] not in "Cc" or len(words) != 4:
                raise ValueError
            found.append((words[1], words[2], float(words[3])))
        except ValueError:
            raise Failure(f"{path}:{number}: expected a device or 'Cname node node farads', read '{' '.join(words)}'") from None
    return found


def on_nets(caps, nets):
    """Total capacitance on each net, to every other net."""
    totals = dict.fromkeys(nets, 0.0)
    for first, second, value in caps:
        if first != second:
            for node in {first, second} & set(nets):
                totals[node] += value
    return totals


def macro_nets(top):
    """The macro's net on each port of the channel, which differ where the macro joins two ports."""
    order = ports(top, CHANNEL)
    for instance, joined, cell in instances(top, MACRO):
        if cell == CHANNEL:
            if len(joined) != len(order):
                raise Failure(f"{top}: {instance} joins {len(joined)} nets, and {CHANNEL} has {len(order)} ports")
            return dict(zip(order, joined))
    raise Failure(f"{top}: {MACRO} holds no instance of {CHANNEL}")


def leaf_share(top, extracted, nets):
    """Capacitance that the leaves' extractions put on each net, over every instance of the channel."""
    totals = dict.fromkeys(nets, 0.0)
    outside = macro_nets(top)
    for instance, joined, cell in instances(top, CHANNEL):
        schematic, netlist = top.parent / f"{cell}.spice", extracted / f"{cell}.spice"
        order = ports(schematic, cell)
        if len(order) != len(joined):
            raise Failure(f"{top}: {instance} joins {len(joined)} nets, and {cell} has {len(order)} ports")
        if set(ports(netlist, cell)) != set(order):
            raise Failure(f"{netlist}: the ports of {cell} differ from those in {schematic}")

        # Name inner nodes by their instance, since two leaves may use the same inner name.
        to_net = {port: outside.get(net, net) for port, net in zip(order, joined)}
        for first, second, value in capacitors(netlist):
            ends = {to_net.get(first, f"{instance}.{first}"), to_net.get(second, f"{instance}.{second}")}
            if len(ends) == 2:
                for net in ends & set(nets):
                    totals[net] += value
    return totals


def wire_loads(top, extracted):
    """The capacitance of the top-level wires on each loaded net, in farads."""
    nets = re.findall(r"c=\{wire_(\w+)\}", read(top))
    if not nets:
        raise Failure(f"{top}: no wire load of the form c={{wire_NET}}")

    # Take the macro's capacitance on each loaded net. Every loaded net is a net of
    # the macro's own subcircuit, so the extraction gives it the schematic's name.
    macro_path = extracted / f"{MACRO}.spice"
    macro_caps = capacitors(macro_path)
    present = {node for first, second, _ in macro_caps for node in (first, second)}
    if missing := [net for net in nets if net not in present]:
        raise Failure(f"{macro_path}: no capacitance on {', '.join(missing)}")
    macro = on_nets(macro_caps, nets)

    # less the leaves' own
    leaves = leaf_share(top, extracted, nets)
    loads = {net: macro[net] - leaves[net] for net in nets}
    if negative := [f"{net} ({loads[net] * 1e15:.3f} fF)" for net in nets if loads[net] < 0]:
        raise Failure(f"the leaves hold more capacitance than the macro on {', '.join(negative)}")
    return loads


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the top cell's wire loads from the macro's extraction")
    parser.add_argument("--top", default=str(ROOT / "spice/sutiva.spice"), help="top netlist, beside the leaves' schematics")
    parser.add_argument("--extracted", default=str(ROOT / "build/extracted"), help="folder of sutiva.spice and CELL.spice")
    parser.add_argument("--out", default=str(ROOT / "spice/wire_loads.spice"))
    arguments = parser.parse_args(argv)

    print(f"wire loads: reading {arguments.extracted}")
    try:
        loads = wire_loads(Path(arguments.top), Path(arguments.extracted))
    except Failure as error:
        print(f"wire loads: {error}", file=sys.stderr)
        return 1

    lines = [f".param wire_{net}={value * 1e15:.3f}f" for net, value in loads.items()]
    Path(arguments.out).write_text(HEADER + "\n".join(lines) + "\n")
    for net, value in loads.items():
        print(f"wire loads: {net} {value * 1e15:.3f} fF")
    print(f"wire loads: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
