"""Pieces that the command benches share."""

import os


def environment():
    """The run folder, model header, cell netlist and corner that signoff hands to a command bench."""
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "temp", "vdd")}
    except KeyError as missing:
        raise SystemExit(f"{missing.args[0]} is not set; run this bench through signoff") from None


def reference_source(rail="rail", node="IREF", current="16u"):
    """IREF from the bench, with a PMOS clamp that keeps the pin from rising past the rail while it ramps."""
    return [
        f"Ireference {rail} {node} {current}",
        f"Xreference_clamp {rail} {rail} {node} {rail} sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"Creference {node} 0 1p",
    ]


def pins(name, width, resistance="1k"):
    """A 0 V source and a series resistor for each bit of a logic input, altered by value later."""
    return [f"V{name}{bit} {name}_source{bit} 0 0\nR{name}{bit} {name}_source{bit} {name.upper()}{bit} {resistance}" for bit in range(width)]
