"""Pieces of netlist that the command benches share."""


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
