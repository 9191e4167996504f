import math
import os
from pathlib import Path

HALF_PINS = ("coarse_half", "fine_half")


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


def half_pins(resistance="1k"):
    """The select pins of the two half-LSB units, as pins() writes the DAC bits."""
    return [f"V{name} {name}_source 0 0\nR{name} {name}_source {name.upper()} {resistance}" for name in HALF_PINS]


def without_shorted_devices(text, models=("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")):
    """A netlist without the transistors whose drain, gate, source and body are one net, and how many went.

    Such a dummy carries no current and no charge, and LVS drops it too, but in an extracted core it still costs a
    device evaluation at every iteration.
    """
    lines, dropped = [], 0
    for line in text.replace("\n+", " ").split("\n"):
        fields = line.split()
        if len(fields) > 5 and fields[0][:1] in "Xx" and fields[5] in models:
            if not all(field and "=" not in field for field in fields[1:5]):
                raise ValueError(f"a transistor line without four terminals: {line.strip()[:80]}")
            if len({field.lower() for field in fields[1:5]}) == 1:
                dropped += 1
                continue
        lines.append(line)
    return "\n".join(lines), dropped


def netlist_copy(settings, folder):
    """The cell netlist that signoff hands over, written into the run folder without shorted dummies."""
    source = Path(settings["netlist"])
    if not source.is_file():
        raise FileNotFoundError(f"the cell netlist {source} is missing")
    text, dropped = without_shorted_devices(source.read_text())
    target = Path(folder) / "cells_without_dummies.spice"
    target.write_text(text)
    return target, dropped


def read_wrdata(path, columns, error, what):
    """Rows of finite numbers, one per point, from an ngspice wrdata file whose header names the columns, with at
    least ten points and a first column that rises. error is the exception that a missing or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no {what}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(word.lower() for word in lines[0]) != tuple(columns):
        raise error(f"{path}: the header is not {' '.join(columns)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            values = tuple(float(word) for word in words)
        except ValueError:
            raise error(f"{path}, line {number}: not a number in {' '.join(words)}") from None
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise error(f"{path}, line {number}: expected {len(columns)} finite numbers")
        rows.append(values)
    if len(rows) < 10:
        raise error(f"{path}: only {len(rows)} points")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise error(f"{path}: the {columns[0]} column does not rise")
    return rows
