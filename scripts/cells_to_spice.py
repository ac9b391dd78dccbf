#!/usr/bin/env python3
"""Transistor-level subcircuit of a routed top from the kit's sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd"
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
RESERVED = {"vdd", "vss", "0", "gnd"}


class NetlistError(Exception):
    pass


# top's ports in declaration order

def rtl_ports(path, top):
    """[(direction, name, msb, lsb)] from an ANSI module header, lsb None for a scalar."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(path).read_text(), flags=re.S)
    header = re.search(r"\bmodule\s+" + re.escape(top) + r"\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S)
    if not header:
        raise NetlistError(f"{path}: no module {top}")
    ports = []
    direction = None
    rng = None
    for item in header.group(1).split(","):
        match = re.fullmatch(r"\s*(?:(input|output|inout)\s+)?(?:(?:logic|wire|reg)\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\w+)\s*",
                             item)
        if not match:
            raise NetlistError(f"{path}: unreadable port '{item.strip()}' in module {top}")
        if match.group(1):
            direction = match.group(1)
            rng = (int(match.group(2)), int(match.group(3))) if match.group(2) else None
        elif match.group(2):
            rng = (int(match.group(2)), int(match.group(3)))
        if direction is None:
            raise NetlistError(f"{path}: port {match.group(4)} has no direction")
        ports.append((direction, match.group(4), rng[0] if rng else None, rng[1] if rng else None))
    return ports


def port_bits(ports):
    """Bit names of the ports in order, buses most significant bit first."""
    bits = []
    for _, name, msb, lsb in ports:
        if msb is None:
            bits.append(name)
        else:
            step = -1 if msb >= lsb else 1
            bits.extend(f"{name}[{index}]" for index in range(msb, lsb + step, step))
    return bits


# structural Verilog

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bB][01]|\d+|\[|\]|\(|\)|\.|,|;|:|=|\{|\}|#|\S")


def tokens(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    for token in TOKEN.findall(text):
        yield token[1:] if token.startswith("\\") else token


class Reader:
    def __init__(self, text, path):
        self.items = list(tokens(text))
        self.position = 0
        self.path = path

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise NetlistError(f"{self.path}: ends early")
        if expected is not None and token != expected:
            raise NetlistError(f"{self.path}: '{expected}' expected, '{token}' found")
        self.position += 1
        return token

    def until(self, end):
        found = []
        while self.peek() != end:
            found.append(self.take())
        self.take(end)
        return found


def net_expression(reader):
    """One bit: name, name[index] or a constant; None for an empty connection."""
    token = reader.peek()
    if token == ")":
        return None
    if token in ("{",):
        raise NetlistError(f"{reader.path}: concatenations are not handled")
    token = reader.take()
    if re.fullmatch(r"\d+'[bB][01]", token):
        return "1'b" + token[-1]
    if reader.peek() == "[":
        reader.take("[")
        index = reader.take()
        if reader.peek() == ":":
            raise NetlistError(f"{reader.path}: part select {token}[{index}:...] is not handled")
        reader.take("]")
        return f"{token}[{index}]"
    return token


def read_netlist(path, top):
    """Ports with their directions and ranges, instances and assigns of one module."""
    reader = Reader(Path(path).read_text(), path)
    while reader.peek() is not None:
        if reader.take() == "module" and reader.peek() == top:
            break
    else:
        raise NetlistError(f"{path}: no module {top}")
    reader.take(top)
    reader.take("(")
    reader.until(")")
    reader.take(";")

    ports = {}
    instances = []
    assigns = []
    while True:
        word = reader.take()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            statement = reader.until(";")
            rng = None
            if statement and statement[0] == "[":
                if len(statement) < 5 or statement[2] != ":" or statement[4] != "]":
                    raise NetlistError(f"{path}: unreadable range in {word} {' '.join(statement)}")
                rng = (int(statement[1]), int(statement[3]))
                statement = statement[5:]
            names = [name for name in statement if name != ","]
            if word != "wire":
                for name in names:
                    ports[name] = (word, rng)
        elif word == "assign":
            left = net_expression(reader)
            reader.take("=")
            right = net_expression(reader)
            reader.take(";")
            assigns.append((left, right))
        else:
            cell = word
            name = reader.take()
            if name == "#":
                raise NetlistError(f"{path}: parameters on instance of {cell} are not handled")
            reader.take("(")
            pins = {}
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.take()
                reader.take("(")
                pins[pin] = net_expression(reader)
                reader.take(")")
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            instances.append((cell, name, pins))
    return ports, instances, assigns


# kit views

def subcircuits(paths):
    """{cell: (pins, device count)} from the kit's SPICE files."""
    found = {}
    for path in paths:
        current = None
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                found[current] = (words[2:], 0)
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0].upper() in "XMDRC":
                pins, count = found[current]
                found[current] = (pins, count + 1)
    return found


def directions(paths):
    """{cell: {pin: direction}} from the kit's LEF files."""
    found = {}
    for path in paths:
        cell = pin = None
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                cell = words[1]
                found[cell] = {}
            elif len(words) >= 2 and words[0] == "PIN" and cell:
                pin = words[1]
            elif len(words) >= 2 and words[0] == "DIRECTION" and cell and pin:
                found[cell][pin] = words[1].lower()
    return found


# SPICE names

def safe(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name) or "n"


def port_node(bit):
    match = re.fullmatch(r"(\w+)\[(\d+)\]", bit)
    return (match.group(1) + match.group(2)).upper() if match else bit.upper()


class Nodes:
    """SPICE node for each netlist bit, unique without regard to case."""

    def __init__(self, port_list):
        self.names = {}
        self.taken = set(RESERVED)
        for bit in port_list:
            self.claim(bit, port_node(bit))

    def claim(self, bit, wanted):
        name = wanted
        number = 1
        while name.lower() in self.taken:
            number += 1
            name = f"{wanted}_{number}"
        self.taken.add(name.lower())
        self.names[bit] = name
        return name

    def __getitem__(self, bit):
        if bit == "1'b1":
            return "VDD"
        if bit == "1'b0":
            return "VSS"
        if bit not in self.names:
            self.claim(bit, safe(bit))
        return self.names[bit]


def convert(netlist, rtl, top, spice_files, lef_files, shown_netlist, shown_spice):
    ports = rtl_ports(rtl, top)
    order = port_bits(ports)
    netlist_ports, instances, assigns = read_netlist(netlist, top)

    # the netlist's ports must be the RTL's
    declared = {name: (direction, (msb, lsb) if msb is not None else None) for direction, name, msb, lsb in ports}
    if declared != netlist_ports:
        raise NetlistError(f"{netlist}: ports {sorted(netlist_ports.items())} differ from {rtl}'s {sorted(declared.items())}")

    # an assign joins two nets, and two ports joined need an element between them
    alias = {}

    def root(bit):
        while bit in alias:
            bit = alias[bit]
        return bit

    port_set = set(order)

    def rank(bit):
        return 2 if bit in ("1'b0", "1'b1") else 1 if bit in port_set else 0

    for left, right in assigns:
        if left is None or right is None:
            raise NetlistError(f"{netlist}: assign without a net")
        kept, joined = root(left), root(right)
        if kept == joined:
            continue
        if rank(kept) and rank(kept) == rank(joined):
            raise NetlistError(f"{netlist}: assign joins {kept} and {joined}")
        if rank(kept) < rank(joined):
            kept, joined = joined, kept
        alias[joined] = kept

    cells = subcircuits(spice_files)
    pin_directions = directions(lef_files)
    nodes = Nodes(order)
    lines = []
    left_out = {}
    instance_names = set()

    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{netlist}: cell {cell} of {name} has no SPICE in the kit")
        cell_pins, devices = cells[cell]
        if devices == 0:
            left_out[cell] = left_out.get(cell, 0) + 1
            continue
        unknown = set(pins) - set(cell_pins)
        if unknown:
            raise NetlistError(f"{netlist}: {name} connects {sorted(unknown)}, which {cell} lacks")
        connections = []
        for pin in cell_pins:
            if pin in SUPPLIES:
                if pins.get(pin) is not None:
                    raise NetlistError(f"{netlist}: {name} connects its supply pin {pin}")
                connections.append(SUPPLIES[pin])
            elif pins.get(pin) is not None:
                connections.append(nodes[root(pins[pin])])
            elif pin_directions.get(cell, {}).get(pin) == "output":
                connections.append(nodes[f"{name}.{pin}.open"])
            else:
                raise NetlistError(f"{netlist}: input {pin} of {name} ({cell}) is not connected")
        instance = "X" + safe(name)
        while instance.lower() in instance_names:
            instance += "_"
        instance_names.add(instance.lower())
        lines.append(" ".join([instance] + connections + [cell]))

    if not lines:
        raise NetlistError(f"{netlist}: no cell with devices in {top}")

    # every port bit must reach a cell
    used = {word.lower() for line in lines for word in line.split()[1:-1]}
    for bit in order:
        if nodes[bit].lower() not in used:
            raise NetlistError(f"{netlist}: port {bit} reaches no cell")

    header = [f"* Generated by scripts/cells_to_spice.py from {shown_netlist}; do not edit",
              f"* {top} as the kit's sky130_fd_sc_hd cells, {len(lines)} instances"]
    if left_out:
        header.append("* left out for having no devices: "
                      + ", ".join(f"{count} {cell}" for cell, count in sorted(left_out.items())))
    includes = [f".include {path}" for path in shown_spice]
    ports_line = ["VDD", "VSS"] + [nodes[bit] for bit in order]
    subckt = [f".subckt {top} " + " ".join(ports_line[:12])]
    for start in range(12, len(ports_line), 12):
        subckt.append("+ " + " ".join(ports_line[start:start + 12]))
    return "\n".join(header + [""] + includes + [""] + subckt + lines + [".ends", ""])


def kit_files(kit_root, netlist, top):
    """The library's SPICE and LEF, and the ef cells' own files where the netlist uses them."""
    library = Path(kit_root) / LIBRARY
    spice = [library / "spice" / "sky130_fd_sc_hd.spice"]
    lef = [library / "lef" / "sky130_fd_sc_hd.lef", library / "lef" / "sky130_ef_sc_hd.lef"]
    used = set(re.findall(r"\b(sky130_ef_sc_hd__\w+)", Path(netlist).read_text()))
    spice += [library / "spice" / f"{cell}.spice" for cell in sorted(used)]
    for path in spice + lef:
        if not path.is_file():
            raise NetlistError(f"kit file {path} not found")
    return spice, lef


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="the flow's final netlist, such as results/.../6_final.v")
    parser.add_argument("rtl", help="the top's SystemVerilog, for its port order")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="witlev_logic")
    parser.add_argument("--kit", default=os.environ.get("PDK_ROOT"), help="PDK root, by default $PDK_ROOT")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.kit:
            raise NetlistError("no PDK root: set PDK_ROOT or give --kit")
        spice, lef = kit_files(arguments.kit, arguments.netlist, arguments.top)

        # The file includes the kit through $PDK_ROOT, which ngspice expands.
        kit = Path(arguments.kit).resolve()
        shown_spice = ["$PDK_ROOT/" + str(path.resolve().relative_to(kit)) for path in spice]
        netlist = Path(arguments.netlist).resolve()
        shown_netlist = str(netlist.relative_to(ROOT)) if netlist.is_relative_to(ROOT) else str(netlist)
        text = convert(arguments.netlist, arguments.rtl, arguments.top, spice, lef, shown_netlist, shown_spice)
    except (NetlistError, OSError) as error:
        print(f"cells_to_spice: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
