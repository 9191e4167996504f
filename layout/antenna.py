#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import signal
import struct
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RCFILE = "sky130A/libs.tech/magic/sky130A.magicrc"
TIME_LIMIT = 900  # seconds for one Magic run

# CUTS
# Magic checks each extracted net from one gate only, the first in its extraction file, so a gate that joins
# that one only through a higher metal is never checked. Each run therefore keeps the layout up to one plane,
# where every piece of a net is a net of its own, and only that plane's results are taken from it.
PLANES = ["locali", "metal1", "metal2", "metal3", "metal4"]
TOP = "metal5"  # the uncut layout, for this plane and any above it
# Each sky130 GDS layer from li up, with its vias and MIM plates, by the index of its plane in the runs.
LEVEL = {67: 0, 68: 1, 69: 2, 70: 3, 89: 3, 71: 4, 97: 4, 72: 5, 74: 6, 76: 6}

# GDS RECORDS
ENDLIB = 0x04
LAYER = 0x0D
ENDEL = 0x11
ELEMENTS = {0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x15, 0x2D}

# MAGIC OUTPUT
START = "Running antenna checks."
FINISH = "antennacheck finished."
HEADER = re.compile(r"Antenna violation detected at plane (\S+)$")
RATIO = re.compile(r"Effective antenna ratio (\S+) > limit (\S+)$")
RECT = r"\((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$"
GATE = re.compile(r"Gate rect " + RECT)
METAL = re.compile(r"Antenna rect " + RECT)
SUSPECT = re.compile(r"antenna violation|antenna ratio|gate rect|antenna rect|antenna error", re.I)
PROGRESS = re.compile(r"\s*\d+ gates analyzed\.$")
DEVICE = re.compile(r"device \S+ \S+ (-?\d+) (-?\d+) ")

SCRIPT = """crashbackups stop
drc off
if {{[catch {{
    gds read {{{gds}}}
    if {{[cellname list exists {{{cell}}}] eq 0}} {{ error {{the GDS holds no cell {cell}}} }}
    load {{{cell}}}
    select top cell
    expand
    flatten {{{flat}}}
    load {{{flat}}}
    select top cell
    puts "ANTENNA UNIT [cif scale out]"
    extract do local
    extract all
    feedback clear
    antennacheck debug
    antennacheck
    puts "ANTENNA END [feedback count]"
}} problem]}} {{ puts "ANTENNA ERROR $problem" }}
quit -noprompt
"""


class AntennaError(Exception):
    pass


@dataclass
class Violation:
    plane: str
    ratio: float
    limit: float
    gate: tuple
    metal: tuple
    net: str = ""

    @property
    def excess(self):
        return self.ratio / self.limit


@dataclass
class Result:
    violations: list
    unit: float
    marked: int


def worst(violations):
    return max(violations, key=lambda violation: violation.excess, default=None)


# PARSER

def parse(text):
    """Violations from the log of one Magic run, which must show the whole antenna check."""
    lines = [line.rstrip() for line in text.splitlines()]
    violations, unit, marked = [], None, None
    started = finished = False
    index = 0
    while index < len(lines):
        line = lines[index].strip()
        index += 1
        if line.startswith("ANTENNA ERROR"):
            raise AntennaError(f"Magic stopped: {line[len('ANTENNA ERROR'):].strip()}")
        if line.startswith("ANTENNA UNIT"):
            try:
                unit = float(line.split()[2])
            except (IndexError, ValueError):
                raise AntennaError(f"unreadable unit line: {line}") from None
            continue
        if line == START:
            if started:
                raise AntennaError("the antenna check started twice")
            started = True
            continue
        if not started or finished:
            if line.startswith("ANTENNA END") and finished and marked is None:
                match = re.fullmatch(r"ANTENNA END (\d+)", line)
                if not match:
                    raise AntennaError(f"unreadable end line: {line}")
                marked = int(match.group(1))
            elif SUSPECT.search(line):
                raise AntennaError(f"violation outside the antenna check: {line}")
            continue

        # INSIDE THE CHECK
        if line == FINISH:
            finished = True
        elif not line or PROGRESS.match(line):
            pass
        elif line.startswith("Cell: "):
            if index >= len(lines) or not HEADER.match(lines[index].strip()):
                raise AntennaError(f"a cell line with no violation after it: {line}")
        elif HEADER.match(line):
            block = [lines[index + k].strip() if index + k < len(lines) else "" for k in range(3)]
            ratio, gate, metal = RATIO.match(block[0]), GATE.match(block[1]), METAL.match(block[2])
            if not (ratio and gate and metal):
                raise AntennaError("unreadable violation: " + " | ".join([line] + block))
            try:
                values = float(ratio.group(1)), float(ratio.group(2))
            except ValueError:
                raise AntennaError(f"unreadable ratio: {block[0]}") from None
            violations.append(Violation(HEADER.match(line).group(1), *values, tuple(map(int, gate.groups())),
                                        tuple(map(int, metal.groups()))))
            index += 3
        else:
            raise AntennaError(f"unexpected line in the antenna check: {line}")

    if not started:
        raise AntennaError("Magic's output holds no antenna check")
    if not finished:
        raise AntennaError("Magic's output ends inside the antenna check")
    if marked is None:
        raise AntennaError("Magic's output has no end line after the antenna check")
    if unit is None or unit <= 0:
        raise AntennaError("Magic's output gives no database unit")
    if bool(marked) != bool(violations):
        raise AntennaError(f"Magic marked {marked} areas and reported {len(violations)} violations")
    return Result(violations, unit, marked)


def gate_nets(path):
    """Gate net of every device in an extraction file, by the corner that Magic gives the device."""
    nets = []
    for line in Path(path).read_text().splitlines():
        corner = DEVICE.match(line)
        names = re.findall(r'"([^"]*)"', line)
        if corner and len(names) >= 2:
            nets.append((int(corner.group(1)), int(corner.group(2)), names[1]))
    return nets


def name_nets(violations, nets):
    for violation in violations:
        x0, y0, x1, y1 = violation.gate
        found = sorted({net for x, y, net in nets if x0 <= x < x1 and y0 <= y < y1})
        violation.net = ",".join(found)


# LAYOUT CUTS

def records(data):
    at = 0
    while at + 4 <= len(data):
        length, kind = struct.unpack_from(">HB", data, at)
        if length < 4 or at + length > len(data):
            raise AntennaError(f"broken GDS record at byte {at}")
        yield kind, data[at:at + length]
        at += length
        if kind == ENDLIB:
            return
    raise AntennaError("the GDS ends before its end of library")


def cut(data, top):
    """The GDS without any shape on a layer above the plane of index top."""
    kept, element, layer = [], None, None
    for kind, record in records(data):
        if element is None and kind in ELEMENTS:
            element, layer = [record], None
        elif element is not None:
            element.append(record)
            if kind == LAYER and len(record) >= 6:
                layer = struct.unpack_from(">h", record, 4)[0]
            elif kind == ENDEL:
                if LEVEL.get(layer, -1) <= top:
                    kept += element
                element = None
        else:
            kept.append(record)
    return b"".join(kept)


# MAGIC RUNS

def run_magic(gds, cell, folder, rcfile):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.ext"):
        old.unlink()
    flat = f"{cell}_flat"
    script = folder / "antenna.tcl"
    script.write_text(SCRIPT.format(gds=gds.resolve(), cell=cell, flat=flat))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    (folder / "command.txt").write_text(" ".join(command) + "\n")
    # Magic runs in a session of its own, so that a time-out stops it and anything it started.
    process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, errors="replace", start_new_session=True)
    try:
        output, _ = process.communicate(timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        (folder / "magic.log").write_text(output)
        raise AntennaError(f"Magic took over {TIME_LIMIT} s in {folder}") from None
    (folder / "magic.log").write_text(output)
    if process.returncode != 0:
        raise AntennaError(f"Magic exited with {process.returncode}, see {folder / 'magic.log'}")
    result = parse(output)
    extraction = folder / f"{flat}.ext"
    if not extraction.is_file():
        raise AntennaError(f"Magic wrote no {extraction}")
    name_nets(result.violations, gate_nets(extraction))
    return result


def check_cell(cell, gds, folder, rcfile):
    """Every violation of one cell, each plane from the run that cuts the layout above it."""
    if not gds.is_file():
        raise AntennaError(f"no GDS at {gds}")
    data = gds.read_bytes()
    found, unit = [], None
    for top, plane in enumerate(PLANES + [TOP]):
        run_folder = folder / plane
        if plane == TOP:
            source = gds
        else:
            run_folder.mkdir(parents=True, exist_ok=True)
            source = run_folder / f"{cell}.gds"
            source.write_bytes(cut(data, top))
        result = run_magic(source, cell, run_folder, rcfile)
        unit = result.unit
        for violation in result.violations:
            if violation.plane not in PLANES:
                if plane == TOP:
                    found.append(violation)
                else:
                    raise AntennaError(f"a violation on {violation.plane} in the layout cut above {plane}")
            elif violation.plane == plane:
                found.append(violation)
            elif PLANES.index(violation.plane) > top:
                raise AntennaError(f"a violation on {violation.plane} in the layout cut above {plane}")
    return found, unit


def describe(cell, violation, unit):
    x0, y0, x1, y1 = (value * unit for value in violation.gate)
    net = f"net {violation.net}" if violation.net else "no device found at the gate"
    return (f"antenna {cell}: {violation.plane} ratio {violation.ratio:g} over limit {violation.limit:g}, "
            f"gate at ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um, {net}")


def summary(cell, violations):
    if not violations:
        return f"antenna {cell}: 0 violations"
    top = worst(violations)
    count = f"{len(violations)} violation" + ("s" if len(violations) > 1 else "")
    return f"antenna {cell}: {count}, worst {top.ratio:g} against {top.limit:g} on {top.plane}"


def cells(config):
    try:
        library = tomllib.loads(config.read_text())["library"]
        names, layout = library["cells"], library["layout"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as problem:
        raise AntennaError(f"{config}: no [library] cells and layout ({problem})") from None
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names) \
            or not isinstance(layout, str):
        raise AntennaError(f"{config}: [library] lists no cells or no layout path")
    return [(name, layout.replace("{cell}", name)) for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--config", default="signoff/cmp_core.toml")
    parser.add_argument("--out", default="build/antenna")
    args = parser.parse_args(argv)

    status = 0
    try:
        if shutil.which("magic") is None:
            raise AntennaError("Magic is not on the path")
        if not os.environ.get("PDK_ROOT"):
            raise AntennaError("PDK_ROOT is not set")
        rcfile = Path(os.environ["PDK_ROOT"]) / RCFILE
        if not rcfile.is_file():
            raise AntennaError(f"no Magic rc file at {rcfile}")
        drawn = cells(args.root / args.config)
    except AntennaError as problem:
        print(f"antenna: check failed, {problem}")
        return 2

    for cell, layout in drawn:
        try:
            violations, unit = check_cell(cell, args.root / layout, args.root / args.out / cell, rcfile)
        except AntennaError as problem:
            print(f"antenna {cell}: check failed, {problem}")
            status = 2
            continue
        for violation in sorted(violations, key=lambda v: -v.excess):
            print(describe(cell, violation, unit))
        print(summary(cell, violations))
        if violations and not status:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
