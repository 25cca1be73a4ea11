"""Wiring capacitance of an extracted netlist, on signal nets and by net."""

import argparse
import sys
from pathlib import Path

SUPPLIES = ("vdd", "vdd_pu", "vss", "0", "gnd")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class WiringError(Exception):
    pass


def farads(text):
    """A SPICE value (3.1e-16, 0.31f, 12fF) in farads."""
    word = text.lower()
    if word.endswith("ff"):
        word = word[:-1]
    scale = 1.0
    if word and word[-1] in UNITS:
        scale, word = UNITS[word[-1]], word[:-1]
    try:
        return float(word) * scale
    except ValueError:
        raise WiringError(f"capacitor value {text!r} is not a number") from None


def capacitors(path):
    """Each capacitor card of a netlist as (node, node, farads)."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} is missing")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise WiringError(f"{path}:{number}: capacitor card with {len(words)} fields")
        found.append((words[1].lower(), words[2].lower(), farads(words[3])))
    if not found:
        raise WiringError(f"{path} has no capacitor")
    return found


def signal_wiring(cards, supplies=SUPPLIES):
    """Total on capacitors that touch a signal net, and each signal net's share in fF."""
    total = 0.0
    by_net = {}
    for first, second, value in cards:
        signals = [node for node in (first, second) if node not in supplies]
        if not signals:
            continue
        total += value
        for node in set(signals):
            by_net[node] = by_net.get(node, 0.0) + value * 1e15
    return total * 1e15, by_net


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--top", type=int, default=12, help="largest nets to list")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply for the energy of one full swing")
    args = parser.parse_args()
    try:
        cards = capacitors(args.netlist)
    except WiringError as error:
        sys.exit(f"wiring: {error}")
    total, by_net = signal_wiring(cards)
    print(f"wiring_ff = {sum(value for _, _, value in cards) * 1e15:.1f}")
    print(f"signal_wiring_ff = {total:.1f}")
    for net, value in sorted(by_net.items(), key=lambda item: -item[1])[:args.top]:
        print(f"  {net:24s} {value:7.1f} fF {value * args.vdd ** 2:7.1f} fJ a swing")


if __name__ == "__main__":
    main()
