#!/usr/bin/env python3
"""Wiring capacitance per net of an extracted netlist"""

import argparse
import sys
from pathlib import Path

from merge_fingers import value

# nets and couplings that the layout budgets name
NETS = ["DP", "DN", "HP", "HN", "LP", "LN", "INP", "INN"]
COUPLINGS = [("DP", "DN"), ("HP", "HN"), ("DP", "VDDA"), ("DN", "VDDA"), ("HP", "VDDA"), ("HN", "VDDA"),
             ("DP", "VSS"), ("DN", "VSS"), ("LP", "LN"), ("INP", "INN")]


class NetlistError(Exception):
    pass


def farads(text):
    try:
        return value(text)
    except ValueError:
        raise NetlistError(f"cannot read the capacitance {text!r}") from None


def read(text):
    """Capacitance between each pair of nets, in fF, keyed by a frozenset of upper-case names."""
    pairs = {}
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"line {number}: a capacitor needs two nets and a value: {line.strip()}")
            one, other = words[1].upper(), words[2].upper()
            if one == other:
                continue
            key = frozenset((one, other))
            pairs[key] = pairs.get(key, 0.0) + farads(words[3]) * 1e15
    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    if not pairs:
        raise NetlistError("the netlist holds no capacitor")
    return pairs


def totals(pairs):
    result = {}
    for key, femto in pairs.items():
        for net in key:
            result[net] = result.get(net, 0.0) + femto
    return result


def coupling(pairs, one, other):
    return pairs.get(frozenset((one.upper(), other.upper())), 0.0)


def report(pairs, nets=NETS, couplings=COUPLINGS):
    total = totals(pairs)
    lines = [f"{'net':6} {'total fF':>9}  largest couplings"]
    for net in nets:
        largest = sorted(((femto, next(iter(key - {net}))) for key, femto in pairs.items() if net in key),
                         reverse=True)[:4]
        named = ", ".join(f"{other} {femto:.2f}" for femto, other in largest)
        lines.append(f"{net:6} {total.get(net, 0.0):9.2f}  {named}")
    lines.append("")
    for one, other in couplings:
        lines.append(f"{one + '-' + other:10} {coupling(pairs, one, other):7.2f} fF")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="extracted netlist")
    parser.add_argument("--net", action="append", help="net to print (default: Di, HA, latch and input nodes)")
    args = parser.parse_args()

    # read the netlist
    if not args.netlist.is_file():
        sys.exit(f"wiring: {args.netlist} does not exist")
    try:
        pairs = read(args.netlist.read_text())
    except (NetlistError, OSError, UnicodeDecodeError) as error:
        sys.exit(f"wiring: {args.netlist}: {error}")

    # check that every net asked for is there
    nets = [net.upper() for net in args.net] if args.net else NETS
    missing = [net for net in nets if net not in totals(pairs)]
    if missing:
        sys.exit(f"wiring: {args.netlist} has no capacitor on {', '.join(missing)}")
    print(f"wiring of {args.netlist}, {len(pairs)} net pairs")
    print(report(pairs, nets))


if __name__ == "__main__":
    main()
