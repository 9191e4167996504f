import argparse
import sys
from collections import defaultdict
from pathlib import Path


def read_capacitors(text):
    """Wiring capacitance of an extracted netlist by net pair, in fF. Net names compare without case."""
    pairs = defaultdict(float)
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise ValueError(f"line {number}: a capacitor needs a name, two nets and a value: {line!r}")
        try:
            value = float(words[3])
        except ValueError:
            raise ValueError(f"line {number}: {words[3]!r} is not a capacitance in farads") from None
        if value < 0:
            raise ValueError(f"line {number}: negative capacitance {value}")
        first, second = sorted((words[1].lower(), words[2].lower()))
        pairs[first, second] += value * 1e15
    if not pairs:
        raise ValueError("no capacitors inside a subcircuit")
    return pairs


def total(pairs, net):
    net = net.lower()
    found = [value for (first, second), value in pairs.items() if net in (first, second)]
    if not found:
        raise ValueError(f"net {net} carries no capacitor")
    return sum(found)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("pairs", nargs="+", help="matched nets as A:B")
    args = parser.parse_args()
    try:
        pairs = read_capacitors(Path(args.netlist).read_text())
        for pair in args.pairs:
            first, colon, second = pair.partition(":")
            if not colon or not first or not second:
                raise ValueError(f"{pair!r} is not a pair of nets A:B")
            a, b = total(pairs, first), total(pairs, second)
            print(f"{first} {a:.2f} fF, {second} {b:.2f} fF, difference {a - b:+.2f} fF ({100 * (a - b) / max(a, b):+.2f} %)")
    except (OSError, ValueError) as error:
        sys.exit(f"net_capacitance: {error}")


if __name__ == "__main__":
    main()
