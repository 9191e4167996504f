#!/usr/bin/env python3
import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_SPICE = KIT / "spice/sky130_fd_sc_hd.spice"
KIT_VERILOG = KIT / "verilog/sky130_fd_sc_hd__blackbox.v"

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
RAILS = ("VDD", "VSS")
NO_LOGIC = re.compile(r"__(fill|decap|tapvpwrvgnd|tapvgnd|tap)", re.IGNORECASE)

TOKEN = re.compile(
    r"""\s*(?:
        (?P<escaped>\\\S+)
      | (?P<number>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+ | \d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<punct>[()\[\]:;,.{}=])
    )""",
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


# KIT CELLS

def read_kit_pins(path):
    """Pin order of every .subckt in the kit's SPICE library."""
    text = Path(path).read_text().replace("\n+", " ")
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def read_kit_devices(path):
    """Number of device lines in every .subckt of the kit's SPICE library."""
    devices, cell = {}, None
    for line in Path(path).read_text().replace("\n+", " ").splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) >= 2:
            cell = fields[1]
            devices[cell] = 0
        elif fields[0].lower().startswith(".ends"):
            cell = None
        elif cell and fields[0][0].upper() in "XMRCD":
            devices[cell] += 1
    if not devices:
        raise NetlistError(f"no .subckt found in {path}")
    return devices


def read_kit_outputs(path):
    """Output pins of every cell in the kit's blackbox Verilog."""
    outputs = {}
    for match in re.finditer(r"^module\s+(\w+)(.*?)^endmodule", Path(path).read_text(), re.M | re.S):
        names = re.findall(r"^\s*output\s+(?:\[[^\]]*\]\s*)?([\w\s,]+);", match.group(2), re.M)
        outputs[match.group(1)] = {pin.strip() for group in names for pin in group.split(",") if pin.strip()}
    return outputs


# VERILOG PARSER

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    tokens, position = [], 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            return tokens
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise NetlistError(f"cannot read netlist near {text[position:position + 30]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
        position = match.end()


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] is None:
            raise NetlistError("netlist ends early")
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            raise NetlistError(f"expected {value or kind}, found {token[1]!r}")
        self.index += 1
        return token[1]

    def integer(self):
        return int(self.take(kind="number"))

    def expression(self):
        """One bit: a name, a bit select or a 1-bit constant."""
        kind, value = self.peek()
        if kind == "number":
            self.take()
            bit = value.split("'")[-1][1:].replace("_", "").lower()
            if value.split("'")[0] not in ("", "1") or bit not in ("0", "1"):
                raise NetlistError(f"unsupported constant {value}")
            return ("const", bit)
        if value == "{":
            raise NetlistError("concatenations are not supported on cell pins")
        name = self.take(kind="name")
        if self.peek()[1] == "[":
            self.take("[")
            bit = self.integer()
            self.take("]")
            return ("net", f"{name}[{bit}]")
        return ("net", name)

    def module(self):
        self.take("module")
        module = {"name": self.take(kind="name"), "ports": [], "widths": {},
                  "directions": {}, "cells": [], "assigns": []}
        self.take("(")
        while self.peek()[1] != ")":
            module["ports"].append(self.take(kind="name"))
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        while True:
            kind, value = self.peek()
            if kind is None:
                raise NetlistError("netlist ends early")
            if value == "endmodule":
                self.take()
                return module
            if value in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif value == "assign":
                self.take()
                left = self.expression()
                self.take("=")
                right = self.expression()
                self.take(";")
                module["assigns"].append((left, right))
            elif kind == "name":
                self.instance(module)
            else:
                raise NetlistError(f"unexpected {value!r} in module {module['name']}")

    def declaration(self, module):
        keyword = self.take()
        width = None
        if self.peek()[1] == "[":
            self.take("[")
            high = self.integer()
            self.take(":")
            low = self.integer()
            self.take("]")
            width = (high, low)
        while True:
            name = self.take(kind="name")
            if keyword != "wire":
                module["directions"][name] = keyword
                module["widths"][name] = width
            if self.peek()[1] == ",":
                self.take(",")
                continue
            self.take(";")
            return

    def instance(self, module):
        cell = self.take(kind="name")
        name = self.take(kind="name")
        self.take("(")
        pins = {}
        while self.peek()[1] != ")":
            self.take(".")
            pin = self.take(kind="name")
            self.take("(")
            if self.peek()[1] != ")":
                pins[pin] = self.expression()
            self.take(")")
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        module["cells"].append((cell, name, pins))


def parse_netlist(text, top=None):
    parser = Parser(tokenize(text))
    modules = []
    while parser.peek()[0] is not None:
        modules.append(parser.module())
    if not modules:
        raise NetlistError("no module in netlist")
    if top is None:
        if len(modules) > 1:
            raise NetlistError("several modules, name the top one")
        return modules[0]
    for module in modules:
        if module["name"] == top:
            return module
    raise NetlistError(f"module {top} not found")


# NET NAMES

def port_bits(module, order):
    """Port bits as (Verilog name, SPICE name), buses from bit 0 up."""
    bits = []
    for port in order:
        if port not in module["directions"]:
            raise NetlistError(f"port {port} is not declared")
        width = module["widths"][port]
        if width is None:
            bits.append((port, port))
        else:
            for index in range(min(width), max(width) + 1):
                bits.append((f"{port}[{index}]", f"{port}{index}"))
    return bits


class Nets:
    """Union of nets joined by assign statements, with SPICE names."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = dict(ports)
        self.names = {}
        self.used = {name.upper() for name in self.ports.values()} | set(RAILS)

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, left, right):
        left, right = self.find(left), self.find(right)
        if left == right:
            return
        if left in self.ports and right in self.ports:
            raise NetlistError(f"ports {left} and {right} are shorted, insert a buffer in synthesis")
        if right in self.ports or right.startswith("'"):
            left, right = right, left
        if left.startswith("'") and right.startswith("'"):
            raise NetlistError("a constant is assigned to a constant")
        self.parent[right] = left

    def spice(self, net):
        root = self.find(net)
        if root in self.ports:
            return self.ports[root]
        if root == "'0":
            return "VSS"
        if root == "'1":
            return "VDD"
        if root not in self.names:
            base = "n" + re.sub(r"[^A-Za-z0-9_]", "_", root)
            name, count = base, 1
            while name.upper() in self.used:
                count += 1
                name = f"{base}_{count}"
            self.used.add(name.upper())
            self.names[root] = name
        return self.names[root]


def net_key(expression):
    kind, value = expression
    return "'" + value if kind == "const" else value


# CONVERSION

def instance_line(cell, name, pins, kit_pins, kit_outputs, nets, used):
    """The SPICE line of one kit cell, named once among the instance names in used, which it extends."""
    base = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
    instance, count = base, 1
    while instance.upper() in used:
        count += 1
        instance = f"{base}_{count}"
    used.add(instance.upper())
    nodes = []
    for pin in kit_pins[cell]:
        if pin in SUPPLY_PINS:
            nodes.append(SUPPLY_PINS[pin])
        elif pin in pins:
            nodes.append(nets.spice(net_key(pins[pin])))
        elif pin in kit_outputs.get(cell, ()):
            nodes.append(nets.spice(f"{name}.{pin}.open"))
        else:
            raise NetlistError(f"input {pin} of {cell} ({name}) is not connected")
    return f"{instance} " + " ".join(nodes) + f" {cell}"


def joined(text, top=None, order=None):
    """The module, its port bits in the given order, and its nets with every assign joined."""
    module = parse_netlist(text, top)
    if order is None:
        order = module["ports"]
    if sorted(order) != sorted(module["ports"]):
        raise NetlistError(f"port list {order} does not match the module's {module['ports']}")
    bits = port_bits(module, order)
    nets = Nets(bits)
    for left, right in module["assigns"]:
        if left[0] == "const":
            raise NetlistError("assign to a constant")
        if right[0] == "const" and nets.find(left[1]) in nets.ports:
            raise NetlistError(f"port {left[1]} is tied to a constant, use a tie cell in synthesis")
        nets.join(net_key(left), net_key(right))
    return module, bits, nets


def convert(text, kit_pins, kit_outputs, top=None, order=None, source="netlist"):
    module, bits, nets = joined(text, top, order)

    lines = [f"* Generated by scripts/netlist_to_spice.py from {source}",
             f".subckt {module['name']} VDD VSS " + " ".join(spice for _, spice in bits)]
    instance_names = set()
    for cell, name, pins in module["cells"]:
        if cell not in kit_pins:
            raise NetlistError(f"cell {cell} ({name}) is not in the kit")
        if NO_LOGIC.search(cell):
            raise NetlistError(f"cell {cell} ({name}) has no logic function")
        unknown = set(pins) - set(kit_pins[cell])
        if unknown:
            raise NetlistError(f"cell {cell} ({name}) has no pin {', '.join(sorted(unknown))}")
        lines.append(instance_line(cell, name, pins, kit_pins, kit_outputs, nets, instance_names))
    lines.append(f".ends {module['name']}")
    return "\n".join(lines) + "\n"


# CELLS LEFT OUT OF THE NETLIST

def layout_masters(text):
    """Count of each master in the COMPONENTS section of a DEF file."""
    match = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", text, re.M | re.S)
    if not match:
        raise NetlistError("layout has no COMPONENTS section")
    masters = re.findall(r"^\s*-\s+\S+\s+(\S+)", match.group(2), re.M)
    if len(masters) != int(match.group(1)):
        raise NetlistError(f"layout lists {len(masters)} components, its header says {match.group(1)}")
    return Counter(masters)


def left_out_cells(layout_text, netlist_text, kit_devices, top=None):
    """Cells that the layout places and the netlist leaves out, by master. Each must hold no device."""
    placed = layout_masters(layout_text)
    used = Counter(cell for cell, _, _ in parse_netlist(netlist_text, top)["cells"])
    missing = used - placed
    if missing:
        raise NetlistError(f"netlist cells not in the layout: {', '.join(sorted(missing))}")
    left_out = placed - used
    for master in sorted(left_out):
        if master not in kit_devices:
            raise NetlistError(f"layout cell {master} is not in the kit")
        if kit_devices[master]:
            raise NetlistError(f"layout holds {left_out[master]} {master} with devices that the netlist leaves out")
    return left_out


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Convert a Yosys netlist of sky130_fd_sc_hd cells to a SPICE subcircuit.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--top")
    parser.add_argument("--ports", nargs="+", help="port order of the .subckt line, VDD and VSS come first")
    parser.add_argument("--layout", type=Path, help="DEF of the placed block, checked for cells left out")
    parser.add_argument("--kit-spice", type=Path, default=KIT_SPICE)
    parser.add_argument("--kit-verilog", type=Path, default=KIT_VERILOG)
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
        spice = convert(text, read_kit_pins(args.kit_spice), read_kit_outputs(args.kit_verilog),
                        args.top, args.ports, args.netlist.as_posix())
        if args.layout:
            left_out = left_out_cells(args.layout.read_text(), text, read_kit_devices(args.kit_spice), args.top)
            for master, count in sorted(left_out.items()):
                print(f"left out, no device: {count} {master}")
    except (OSError, NetlistError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
