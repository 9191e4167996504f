import re
import subprocess
import sys
from pathlib import Path

from bench_parts import environment, netlist_copy

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/power.sp"
INCLUDES = ("cells/ragtrack.spice", "build/ragtrack_ctrl.spice", "build/stdcells.spice")
FIGURES = ("total_uw", "dout_first", "dout_second", "sink_first", "sink_second")
BOBBLE = (20.0, 28.0)        # uA, the DAC current at counts 16 and 24, which bobble about the 24 mA point
SINK_TOLERANCE = 1.0         # uA
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
ERROR = re.compile(r"(?im)^(?:error|fatal)\b|timestep too small|no such vector|unknown subckt")


class PowerError(RuntimeError):
    pass


def deck(settings, text):
    """The power deck behind the corner's header and cell netlist, with its own includes made absolute."""
    lines = text.split("\n")
    own = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    if sorted(Path(path).as_posix().removeprefix("../") for path in own) != sorted(INCLUDES):
        raise PowerError(f"{DECK.name} includes {own}, expected {list(INCLUDES)}")
    body = [line for line in lines[1:] if not line.lower().startswith((".include", ".param vdd"))]
    head = [f".include {settings['header']}", f".include {settings['netlist']}"]
    head += [f".include {ROOT / path}" for path in INCLUDES]
    return "\n".join([lines[0], *head, *body]) + "\n"


def figures(output):
    """The measured values that the deck prints, each exactly once."""
    found = [line for line in output.split("\n") if ERROR.search(line)]
    if found:
        raise PowerError(f"ngspice reported: {found[0].strip()}")
    values = {}
    for name, value in MEASURE.findall(output):
        if name in FIGURES:
            if name in values:
                raise PowerError(f"{name} is printed twice")
            values[name] = float(value)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise PowerError(f"no value for {', '.join(missing)}")
    return values


def tracking(values, vdd):
    """Fails unless the window holds both counts of the bobble, with DOUT asking for more at 20 and less at 28 uA.

    Count 16 sinks 20 uA and leaves VS 4 mV above VL, so DEC asks for more.
    """
    sinks = (values["sink_first"], values["sink_second"])
    douts = (values["dout_first"], values["dout_second"])
    counts = []
    for sink in sinks:
        near = [count for count in BOBBLE if abs(sink - count) <= SINK_TOLERANCE]
        if not near:
            raise PowerError(f"the DACs sink {sink:.3g} uA in the window, not one of the bobble's {BOBBLE} uA")
        counts.append(near[0])
    if sorted(counts) != sorted(BOBBLE):
        raise PowerError(f"the DACs sink {sinks[0]:.3g} and {sinks[1]:.3g} uA, so the count does not bobble")
    for count, dout in zip(counts, douts):
        wanted = vdd if count == BOBBLE[0] else 0.0
        if abs(dout - wanted) > 0.1 * vdd:
            raise PowerError(f"DOUT reads {dout:.3g} V at {count:g} uA, where tracking puts it at {wanted:g} V")


def main():
    settings = environment()
    folder = Path(settings["dir"])
    path = folder / "power.sp"
    netlist, dropped = netlist_copy(settings, folder)
    print(f"shorted dummies left out: {dropped}")
    path.write_text(deck({**settings, "netlist": str(netlist)}, DECK.read_text()))
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise PowerError(f"ngspice exited with {run.returncode}")
    values = figures(run.stdout + run.stderr)
    tracking(values, float(settings["vdd"]))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (PowerError, FileNotFoundError, ValueError) as error:
        sys.exit(f"power: {error}")
