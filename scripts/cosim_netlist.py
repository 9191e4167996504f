#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

from netlist_to_spice import (KIT_SPICE, KIT_VERILOG, NetlistError, instance_line, joined, net_key, port_bits,
                              read_kit_outputs, read_kit_pins)

# The Icarus shim packs each vector port into one 32-bit word.
MAX_BITS = 32
FROM_SPICE, TO_SPICE = "from_spice", "to_spice"
PLAIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
RESERVED = {"assign", "begin", "end", "endmodule", "inout", "input", "module", "output", "reg", "wire",
            FROM_SPICE, TO_SPICE}

# BRIDGES
# Each threshold sits at half the supply with no band between in_low and in_high, because a slow edge would
# otherwise hand Icarus an x, which the kit's flip-flop primitives can keep.
SENSE = "adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p"
GATE_DRIVE = "dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p"
OUTPUT_DRIVE = "dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=300p t_fall=300p"

# d_cosim cuts an analog step that passes an output of Icarus back to a third of this delay after it. At 100 ps
# the shortened step failed during reset and fell back behind Icarus's time, which the shim reports as a time
# reversal.
LOGIC_DELAY = "1n"


class Split:
    """The logic cut at its port cells: which cells stay transistors and which nets cross to Icarus.

    Both vectors list the port bits first, in port order, then inner nets in natural order of their names.
    """

    def __init__(self, module, bits, nets, kept, digital, inputs, outputs):
        self.module, self.bits, self.nets = module, bits, nets
        self.kept, self.digital = kept, digital
        self.inputs, self.outputs = inputs, outputs

    def kept_cells(self):
        return [self.module["cells"][index] for index in self.kept]

    def digital_cells(self):
        return [self.module["cells"][index] for index in self.digital]


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def base_port(verilog):
    return re.sub(r"\[\d+\]$", "", verilog)


# SPLIT

def split(text, kit_outputs, order, drivers, loads, top=None):
    module, bits, nets = joined(text, top, order)
    direction = {verilog: module["directions"][base_port(verilog)] for verilog, _ in bits}
    port_roots = {nets.find(verilog): verilog for verilog, _ in bits}

    # PINS BY NET
    driver, readers = {}, {}
    for index, (cell, name, pins) in enumerate(module["cells"]):
        if cell not in kit_outputs:
            raise NetlistError(f"cell {cell} ({name}) is not in the kit")
        for pin, expression in pins.items():
            root = nets.find(net_key(expression))
            if pin not in kit_outputs[cell]:
                readers.setdefault(root, []).append(index)
            elif root.startswith("'"):
                raise NetlistError(f"output {pin} of {cell} ({name}) drives a constant")
            elif root in driver:
                raise NetlistError(f"net {root} has two drivers, {module['cells'][driver[root]][1]} and {name}")
            elif direction.get(port_roots.get(root)) == "input":
                raise NetlistError(f"output {pin} of {cell} ({name}) drives the input port {port_roots[root]}")
            else:
                driver[root] = index
    for root in readers:
        if not root.startswith("'") and root not in driver and direction.get(port_roots.get(root)) != "input":
            raise NetlistError(f"net {root} is read but never driven")
    for root, verilog in port_roots.items():
        if direction[verilog] == "output" and root not in driver:
            raise NetlistError(f"output port {verilog} is not driven by a cell")

    # PORT CELLS
    kept = set()
    for port in drivers:
        if module["directions"].get(port) != "output":
            raise NetlistError(f"{port} is not an output port of {module['name']}")
        kept.update(driver[nets.find(verilog)] for verilog, _ in port_bits(module, [port]))
    for port in loads:
        if module["directions"].get(port) != "input":
            raise NetlistError(f"{port} is not an input port of {module['name']}")
        for verilog, _ in port_bits(module, [port]):
            if not readers.get(nets.find(verilog)):
                raise NetlistError(f"input port {verilog} drives no cell")
            kept.update(readers[nets.find(verilog)])
    digital = [index for index in range(len(module["cells"])) if index not in kept]

    # CROSSING NETS
    def analog(root):
        return root in driver and driver[root] in kept or direction.get(port_roots.get(root)) == "input"

    def read_by(root, on_transistors):
        return any((index in kept) == on_transistors for index in readers.get(root, []))

    def ordered(roots):
        ports = [nets.find(verilog) for verilog, _ in bits if nets.find(verilog) in roots]
        return list(dict.fromkeys(ports)) + sorted(roots - set(ports), key=natural)

    roots = set(readers) | set(driver)
    inputs = ordered({root for root in roots if analog(root) and read_by(root, False)})
    outputs = ordered({root for root in roots if root in driver and not analog(root)
                       and (read_by(root, True) or root in port_roots)})
    for label, vector in (("inputs", inputs), ("outputs", outputs)):
        if not vector:
            raise NetlistError(f"the logic in Icarus has no {label}")
        if len(vector) > MAX_BITS:
            raise NetlistError(f"{len(vector)} {label} cross to Icarus, more than its {MAX_BITS}-bit vector holds")
    return Split(module, bits, nets, sorted(kept), digital, inputs, outputs)


# VERILOG

def identifier(name):
    if PLAIN_NAME.match(name) and name not in RESERVED:
        return name
    return f"\\{name} "


def verilog_net(root):
    return {"'0": "1'b0", "'1": "1'b1"}.get(root) or identifier(root)


def verilog(part, name, source):
    wires = {root for _, _, pins in part.digital_cells() for root in
             (part.nets.find(net_key(expression)) for expression in pins.values())} | set(part.inputs) | set(part.outputs)
    lines = [f"// Generated by scripts/cosim_netlist.py from {source}",
             "`timescale 1ns / 1ps",
             f"module {name} ({FROM_SPICE}, {TO_SPICE});",
             f"  input [0:{len(part.inputs) - 1}] {FROM_SPICE};",
             f"  output [0:{len(part.outputs) - 1}] {TO_SPICE};"]
    lines += [f"  wire {identifier(root)};" for root in sorted(wires, key=natural) if not root.startswith("'")]
    lines += [f"  assign {identifier(root)} = {FROM_SPICE}[{bit}];" for bit, root in enumerate(part.inputs)]
    lines += [f"  assign {TO_SPICE}[{bit}] = {identifier(root)};" for bit, root in enumerate(part.outputs)]
    for cell, instance, pins in part.digital_cells():
        connections = ", ".join(f".{pin}({verilog_net(part.nets.find(net_key(expression)))})"
                                for pin, expression in pins.items())
        lines.append(f"  {cell} {identifier(instance)} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# SPICE

def instance_lines(part, kit_pins, kit_outputs):
    lines, used = [], set()
    for cell, name, pins in part.kept_cells():
        if cell not in kit_pins:
            raise NetlistError(f"cell {cell} ({name}) has no SPICE subcircuit in the kit")
        lines.append(instance_line(cell, name, pins, kit_pins, kit_outputs, part.nets, used))
    return lines


def digital_node(part, root):
    return "d_" + part.nets.spice(root)


def spice(part, kit_pins, kit_outputs, name, image, source):
    cells = instance_lines(part, kit_pins, kit_outputs)
    analog = {root: part.nets.spice(root) for root in part.inputs + part.outputs}
    taken = {node.upper() for node in part.nets.used}
    for root in analog:
        if digital_node(part, root).upper() in taken:
            raise NetlistError(f"digital node {digital_node(part, root)} is also an analog net")
    gates = [root for root in part.outputs if root not in part.nets.ports]
    pins = [root for root in part.outputs if root in part.nets.ports]

    def vector(roots, kind):
        return "[" + " ".join(digital_node(part, root) if kind == "d" else f"%vd({analog[root]} VSS)"
                              for root in roots) + "]"

    lines = [f"* Generated by scripts/cosim_netlist.py from {source}",
             f".subckt {part.module['name']} VDD VSS " + " ".join(node for _, node in part.bits),
             "",
             "* PORT CELLS ON TRANSISTORS",
             *cells,
             "",
             "* LOGIC IN ICARUS",
             f"asense {vector(part.inputs, 'v')} {vector(part.inputs, 'd')} sense",
             f"alogic {vector(part.inputs, 'd')} {vector(part.outputs, 'd')} logic"]
    if gates:
        lines.append(f"agates {vector(gates, 'd')} {vector(gates, 'v')} gate_drive")
    if pins:
        lines.append(f"apins {vector(pins, 'd')} {vector(pins, 'v')} output_drive")
    lines += ["",
              "* BRIDGE AND LOGIC MODELS",
              "* The levels follow the deck's vdd parameter, the corner's supply.",
              f".model sense {SENSE}",
              f'.model logic d_cosim simulation="ivlng" delay={LOGIC_DELAY} sim_args=["{image}"]',
              f".model gate_drive {GATE_DRIVE}",
              f".model output_drive {OUTPUT_DRIVE}",
              f".ends {part.module['name']}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Split a routed netlist of sky130_fd_sc_hd cells into port cells on transistors and "
                    "the rest of the logic in Icarus, behind XSPICE bridges and d_cosim.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path, help="SPICE subcircuit with the port cells and the d_cosim instance")
    parser.add_argument("--verilog", type=Path, required=True, help="Verilog of the logic that Icarus runs")
    parser.add_argument("--image", type=Path, help="compiled Verilog that d_cosim loads, relative to where the benches "
                                                   "start, by default beside the Verilog with the suffix .vvp")
    parser.add_argument("--top")
    parser.add_argument("--ports", nargs="+", help="port order of the .subckt line, VDD and VSS come first")
    parser.add_argument("--drivers", nargs="+", default=[], help="output ports whose driving cells stay transistors")
    parser.add_argument("--loads", nargs="+", default=[], help="input ports whose loading cells stay transistors")
    parser.add_argument("--kit-spice", type=Path, default=KIT_SPICE)
    parser.add_argument("--kit-verilog", type=Path, default=KIT_VERILOG)
    args = parser.parse_args(argv)
    # ngspice lowercases the model line, so the image's path is kept as given, relative to the folder that the
    # benches start in, and must hold no capital letter.
    image = args.image or args.verilog.with_suffix(".vvp")
    if image.as_posix() != image.as_posix().lower():
        print(f"cosim_netlist: ngspice would lowercase the image path {image}", file=sys.stderr)
        return 1
    try:
        kit_pins, kit_outputs = read_kit_pins(args.kit_spice), read_kit_outputs(args.kit_verilog)
        part = split(args.netlist.read_text(), kit_outputs, args.ports, args.drivers, args.loads, args.top)
        name = part.module["name"] + "_digital"
        source = args.netlist.as_posix()
        texts = {args.output: spice(part, kit_pins, kit_outputs, name, image.as_posix(), source),
                 args.verilog: verilog(part, name, source)}
    except (OSError, NetlistError) as error:
        print(f"cosim_netlist: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    kept = ", ".join(f"{instance} {cell.removeprefix('sky130_fd_sc_hd__')}" for cell, instance, _ in part.kept_cells())
    print(f"on transistors: {len(part.kept)} cells ({kept})")
    print(f"in Icarus: {len(part.digital)} cells, {len(part.inputs)} bits in, {len(part.outputs)} bits out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
