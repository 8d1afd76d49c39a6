#!/usr/bin/env python3
import argparse
import re
import sys

SUPPLY_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}

TOKEN = re.compile(r"""
    (?P<space>\s+|//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<symbol>[()\[\].,;:=])
""", re.VERBOSE | re.DOTALL)


class NetlistError(Exception):
    pass


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError("line %d: cannot read %r" % (line, text[position:position + 20]))
        position = match.end()
        if match.lastgroup == "space":
            continue
        line = text.count("\n", 0, match.start()) + 1
        value = match.group()
        if match.lastgroup == "escaped":
            value = value[1:]
        tokens.append((match.lastgroup, value, line))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            raise NetlistError("netlist ends early")
        return self.tokens[self.index]

    def take(self, expected=None):
        kind, value, line = self.peek()
        if expected is not None and value != expected:
            raise NetlistError("line %d: expected %r, found %r" % (line, expected, value))
        self.index += 1
        return kind, value, line

    def identifier(self):
        kind, value, line = self.take()
        if kind not in ("name", "escaped"):
            raise NetlistError("line %d: expected a name, found %r" % (line, value))
        return value

    def net(self):
        kind, value, line = self.peek()
        if kind == "number":
            raise NetlistError("line %d: constant %s must come from a tie cell" % (line, value))
        name = self.identifier()
        if self.peek()[1] == "[":
            self.take("[")
            kind, bit, line = self.take()
            if kind != "number" or "'" in bit:
                raise NetlistError("line %d: bad bit select %r" % (line, bit))
            self.take("]")
            name = "%s[%s]" % (name, bit)
        return name

    def module(self):
        self.take("module")
        top = self.identifier()
        ports = []
        self.take("(")
        ports.append(self.identifier())
        while self.peek()[1] == ",":
            self.take(",")
            ports.append(self.identifier())
        self.take(")")
        self.take(";")
        directions, assigns, instances = {}, [], []
        while self.peek()[1] != "endmodule":
            kind, word, line = self.peek()
            if word in ("input", "output", "inout", "wire"):
                self.take()
                if self.peek()[1] == "[":
                    if word != "wire":
                        raise NetlistError("line %d: vector port" % line)
                    self.range()
                names = [self.identifier()]
                while self.peek()[1] == ",":
                    self.take(",")
                    names.append(self.identifier())
                self.take(";")
                if word == "inout":
                    raise NetlistError("line %d: inout port" % line)
                if word != "wire":
                    directions.update((name, word) for name in names)
            elif word == "assign":
                self.take()
                left = self.net()
                self.take("=")
                right = self.net()
                self.take(";")
                assigns.append((left, right, line))
            else:
                instances.append(self.instance())
        self.take("endmodule")
        if self.index != len(self.tokens):
            raise NetlistError("line %d: text after endmodule" % self.peek()[2])
        missing = [port for port in ports if port not in directions]
        if missing:
            raise NetlistError("ports without a direction: %s" % " ".join(missing))
        return top, ports, assigns, instances

    def range(self):
        self.take("[")
        for _ in range(3):
            self.take()
        self.take("]")

    def instance(self):
        cell = self.identifier()
        line = self.peek()[2]
        name = self.identifier()
        pins = {}
        self.take("(")
        while True:
            self.take(".")
            pin = self.identifier()
            self.take("(")
            net = None if self.peek()[1] == ")" else self.net()
            self.take(")")
            if pin in pins:
                raise NetlistError("line %d: pin %s of %s connected twice" % (line, pin, name))
            pins[pin] = net
            if self.peek()[1] != ",":
                break
            self.take(",")
        self.take(")")
        self.take(";")
        return cell, name, pins, line


def read_library(text):
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            cells[words[1]] = pins
    return cells


def node_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def convert(verilog, library, power="VDIG", ground="VSS"):
    top, ports, assigns, instances = Parser(tokenize(verilog)).module()
    cells = read_library(library)

    # nets joined by assign statements share one node, named after a port where there is one
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right, line in assigns:
        left, right = find(left), find(right)
        if left in ports and right in ports and left != right:
            raise NetlistError("line %d: assign joins ports %s and %s" % (line, left, right))
        if right in ports:
            left, right = right, left
        parent[right] = left

    nodes = {}
    supplies = {"power": power, "ground": ground}
    taken = {power.lower(): power, ground.lower(): ground}

    def node(net):
        net = find(net)
        if net not in nodes:
            name = net.upper() if net in ports else node_name(net)
            if name.lower() in taken:
                raise NetlistError("nets %s and %s both become node %s" % (taken[name.lower()], net, name))
            taken[name.lower()] = net
            nodes[net] = name
        return nodes[net]

    header = [node(port) for port in ports] + [power, ground]
    lines = [".subckt %s %s" % (top, " ".join(header))]
    names = set()
    for cell, name, pins, line in instances:
        if cell not in cells:
            raise NetlistError("line %d: cell %s is not in the library" % (line, cell))
        instance = "X" + node_name(name)
        if instance.lower() in names:
            raise NetlistError("line %d: instance name %s repeats" % (line, instance))
        names.add(instance.lower())
        unknown = set(pins) - set(cells[cell])
        if unknown:
            raise NetlistError("line %d: %s has no pin %s" % (line, cell, " ".join(sorted(unknown))))
        row = [instance]
        for pin in cells[cell]:
            if pin in SUPPLY_PINS:
                row.append(supplies[SUPPLY_PINS[pin]])
            elif pin not in pins:
                raise NetlistError("line %d: pin %s of %s is not connected" % (line, pin, name))
            elif pins[pin] is None:
                row.append(node("%s.%s.open" % (name, pin)))
            else:
                row.append(node(pins[pin]))
        row.append(cell)
        lines.append(" ".join(row))
    lines.append(".ends %s" % top)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Gate-level Verilog to a SPICE subcircuit of library cells.")
    parser.add_argument("verilog")
    parser.add_argument("library", help="SPICE file with the cells' subcircuits")
    parser.add_argument("output")
    parser.add_argument("--power", default="VDIG")
    parser.add_argument("--ground", default="VSS")
    args = parser.parse_args()
    try:
        with open(args.verilog) as source, open(args.library) as library:
            text = convert(source.read(), library.read(), args.power, args.ground)
    except (OSError, NetlistError) as error:
        sys.exit("verilog_to_spice: %s" % error)
    with open(args.output, "w") as output:
        output.write(text)


if __name__ == "__main__":
    main()
