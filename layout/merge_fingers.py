#!/usr/bin/env python3
"""Merge the extracted fingers of the comparator core"""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18, "": 1.0}
# a SPICE number with its scale suffix; a trailing f after the suffix is the unit of a capacitor
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)f?$")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")


def value(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the number {text!r}")
    return float(match[1]) * SCALE[match[2]]


def parse_mos(line):
    """Name, drain, gate, source, bulk, model and parameters of one MOS card, or None for another card."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"cannot read the parameter {word!r} in: {line.strip()}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"no {key} in: {line.strip()}")
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


def connection(model, drain, gate, source, bulk, length):
    """What identifies a device between the schematic and the extraction: nets in any case, drain and
    source either way round."""
    return (model, gate.lower(), bulk.lower(), frozenset((drain.lower(), source.lower())), round(length, 12))


def schematic_names(text):
    """Schematic device names by connection, for the connections that only one device has."""
    names = {}
    for line in text.splitlines():
        card = parse_mos(line)
        if card is None:
            continue
        name, drain, gate, source, bulk, model, parameters = card
        names.setdefault(connection(model, drain, gate, source, bulk, value(parameters["l"])), []).append(name)
    return {key: found[0] for key, found in names.items() if len(found) == 1}


def merge(text, names=None):
    """Return the netlist with every set of parallel fingers written as one multi-finger device.

    names maps a connection to the schematic's device name; a merged device that matches one takes
    that name, so that a bench can probe it on the schematic and the extraction alike, and the others
    are numbered XE0, XE1 and so on.
    """
    names = names or {}
    groups, order, others = {}, [], []
    for line in text.splitlines():
        card = parse_mos(line)
        if card is None:
            others.append(line)
            continue
        _, drain, gate, source, bulk, model, parameters = card
        fingers = int(value(parameters.get("ng", "1")))
        width = value(parameters["w"]) / fingers
        rest = tuple(sorted((key, text) for key, text in parameters.items() if key not in SUMMED + ("l",)))
        key = (connection(model, drain, gate, source, bulk, value(parameters["l"])), round(width, 12), rest)
        numbers = {field: value(parameters.get(field, "0")) for field in ("as", "ad", "ps", "pd")}
        if key not in groups:
            groups[key] = {"drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
                           "w": 0.0, "ng": 0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0, "l": parameters["l"],
                           "rest": rest}
            order.append(key)
        group = groups[key]

        # keep the first finger's orientation; a finger the other way round swaps its junctions
        if drain.lower() != group["drain"].lower() and drain.lower() != source.lower():
            numbers = {"as": numbers["ad"], "ad": numbers["as"], "ps": numbers["pd"], "pd": numbers["ps"]}
        group["w"] += value(parameters["w"])
        group["ng"] += fingers
        for field, number in numbers.items():
            group[field] += number

    # write the merged devices at the end of the subcircuit
    cards, taken = [], set()
    for index, key in enumerate(order):
        group = groups[key]
        name = names.get(key[0])
        if name is None or name in taken:
            name = f"XE{index}"
        taken.add(name)
        extra = "".join(f" {field}={text}" for field, text in group["rest"])
        cards.append(f"{name} {group['drain']} {group['gate']} {group['source']} {group['bulk']} {group['model']}"
                     f" w={group['w']:.6g} l={group['l']} ng={group['ng']} as={group['as']:.6g} ad={group['ad']:.6g}"
                     f" ps={group['ps']:.6g} pd={group['pd']:.6g}{extra}")
    ends = next((index for index, line in enumerate(others) if line.lower().startswith(".ends")), None)
    if ends is None:
        raise ValueError("the netlist has no .ends")
    return "\n".join(others[:ends] + cards + others[ends:]) + "\n", len(order)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="extracted netlist")
    parser.add_argument("output", type=Path)
    parser.add_argument("--schematic", type=Path, help="schematic netlist whose device names the merged devices take")
    args = parser.parse_args()
    for path in (args.netlist, args.schematic):
        if path is not None and not path.is_file():
            sys.exit(f"merge_fingers: {path} does not exist")
    text = args.netlist.read_text()
    before = sum(parse_mos(line) is not None for line in text.splitlines())
    if before == 0:
        sys.exit(f"merge_fingers: {args.netlist} holds no MOS device")
    names = schematic_names(args.schematic.read_text()) if args.schematic else {}
    merged, after = merge(text, names)
    named = sum(card[0] in names.values() for card in map(parse_mos, merged.splitlines()) if card)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(merged)
    print(f"merge_fingers: {before} fingers into {after} devices, {named} of them named as in the schematic, "
          f"{args.output}")


if __name__ == "__main__":
    main()
