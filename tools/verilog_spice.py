#!/usr/bin/env python3
# Usage: verilog_spice.py NETLIST.v RTL.sv CELLS.spice OUT.spice
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "VDDD", "VSS": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDDD"}
OUTPUTS = {"X", "Y", "Z", "Q", "Q_N", "L_HI", "L_LO", "GCLK"}  # kit output pins, which may stay open

TOKEN = re.compile(r"\\\S+|\d+'[bdh][0-9a-fA-F_]+|[A-Za-z_][\w$]*|\d+|[()\[\]{}:;,.=]")
RTL_PORT = re.compile(r"\b(?:input|output)\s+(?:logic|wire)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)")


def tokens(text):
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


def bits(name, high, low):
    if not high:
        return [name]
    step = -1 if int(high) >= int(low) else 1
    return [f"{name}[{index}]" for index in range(int(high), int(low) + step, step)]


def rtl_ports(text):
    """Port bits in the RTL's order, a bus from its first index."""
    header = re.search(r"\bmodule\s+\w+\s*(?:#\s*\(.*?\))?\s*\((.*?)\);", text, re.S)
    if not header:
        raise ValueError("no ANSI module header in the RTL")
    header = re.sub(r"//[^\n]*", " ", header[1])
    return [bit for high, low, name in RTL_PORT.findall(header) for bit in bits(name, high, low)]


def kit_pins(text):
    """{cell: [pins in subcircuit order]}"""
    return {words[1]: words[2:] for words in (line.split() for line in text.splitlines())
            if len(words) > 2 and words[0].lower() == ".subckt"}


class Reader:
    def __init__(self, text):
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self, expected=None):
        item = self.peek()
        if item is None or (expected is not None and item != expected):
            raise ValueError(f"expected {expected or 'more'} at token {self.position}, found {item}")
        self.position += 1
        return item

    def name(self):
        item = self.take()
        return item[1:] if item.startswith("\\") else item

    def signal(self):
        """One bit: a net, a net's bit, or a one-bit constant."""
        if self.peek() in ("{", None):
            raise ValueError(f"concatenation or end at token {self.position}")
        constant = re.fullmatch(r"1'[bh]([01])", self.peek())
        if constant:
            self.take()
            return CONSTANTS[constant[1]]
        name = self.name()
        if self.peek() == "[":
            self.take("[")
            name += f"[{self.take()}]"
            self.take("]")
        return name


def read_netlist(text):
    reader = Reader(text)
    ports, assigns, cells = [], [], []
    reader.take("module")
    top = reader.name()
    while reader.take() != ";":
        pass
    while reader.peek() != "endmodule":
        word = reader.take()
        if word in ("input", "output", "wire"):
            high = low = None
            if reader.peek() == "[":
                reader.take("[")
                high = reader.take()
                reader.take(":")
                low = reader.take()
                reader.take("]")
            names = [reader.name()]
            while reader.take() == ",":
                names.append(reader.name())
            if word != "wire":
                ports += [bit for name in names for bit in bits(name, high, low)]
        elif word == "assign":
            left = reader.signal()
            reader.take("=")
            assigns.append((left, reader.signal()))
            reader.take(";")
        else:
            instance = reader.name()
            reader.take("(")
            pins = {}
            while reader.peek() == ".":
                reader.take(".")
                pin = reader.take()
                reader.take("(")
                pins[pin] = reader.signal() if reader.peek() != ")" else None
                reader.take(")")
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            cells.append((word, instance, pins))
    return top, ports, assigns, cells


def spice_name(name):
    return re.sub(r"[^\w\[\]]", "_", name)


def convert(netlist, rtl, kit):
    top, ports, assigns, cells = read_netlist(netlist)
    order = rtl_ports(rtl)
    if sorted(order) != sorted(ports):
        raise ValueError(f"ports differ from the RTL: {sorted(set(order) ^ set(ports))}")

    # ASSIGNS
    # A net driven by an assign takes its driver's node, and an assign onto a port gives the
    # driver the port's name, so no element is added.
    alias = {}

    def node(name):
        while name in alias:
            name = alias[name]
        return name

    for left, right in assigns:
        left, right = node(left), node(right)
        if left in ports and (right in ports or right in CONSTANTS.values()):
            raise ValueError(f"assign joins {left} to {right}, which needs a buffer or tie cell")
        if left in ports:
            alias[right] = left
        else:
            alias[left] = right

    lines = [f"* {top}: kit cells from the synthesised netlist, written by tools/verilog_spice.py",
             f".subckt {top} {' '.join(order)} VDDD VSS"]
    used = set()
    for index, (cell, instance, pins) in enumerate(cells):
        if cell not in kit:
            raise ValueError(f"{cell} is not in the kit's cell SPICE")
        unknown = set(pins) - set(kit[cell])
        if unknown:
            raise ValueError(f"{instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in kit[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is not None:
                nodes.append(spice_name(node(pins[pin])))
            elif pin in OUTPUTS:
                nodes.append(f"open_{index}_{pin}")
            else:
                raise ValueError(f"{instance}: input {pin} of {cell} is not connected")
        name = "x" + re.sub(r"\W", "_", instance)
        while name in used:
            name += "_"
        used.add(name)
        lines.append(f"{name} {' '.join(nodes)} {cell}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: verilog_spice.py NETLIST.v RTL.sv CELLS.spice OUT.spice")
    netlist, rtl, kit, out = (Path(argument) for argument in sys.argv[1:])
    try:
        text = convert(netlist.read_text(), rtl.read_text(), kit_pins(kit.read_text()))
    except ValueError as error:
        sys.exit(f"verilog_spice: {netlist}: {error}")
    out.write_text(text)


if __name__ == "__main__":
    main()
