# Latch-up and wide-metal rules

import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")
LAYER_FILE = os.path.join(TECH, "sg13g2.lyp")
RULE_FILE = os.path.join(TECH, "drc", "rule_decks", "sg13g2_tech_default.json")

# wide-metal rules: layer, kit rule names of space, width and run
WIDE_RULES = [
    ("Metal1", "M1_e"), ("Metal1", "M1_f"),
    ("Metal2", "Mn_e"), ("Metal2", "Mn_f"),
    ("Metal3", "Mn_e"), ("Metal3", "Mn_f"),
    ("Metal4", "Mn_e"), ("Metal4", "Mn_f"),
    ("Metal5", "Mn_e"), ("Metal5", "Mn_f"),
    ("TopMetal2", "TM2_bR"),
]
LAYER_NAMES = ["Activ", "pSD", "nSD.block", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
               "TopMetal2"]
REPORTED = 5


class RuleError(Exception):
    pass


def kit_layers(path=LAYER_FILE):
    """Layer and datatype of each drawing layer, by name, from the kit's layer properties."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer file {path}: {error}")
    found = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name") or "", entry.findtext("source") or ""
        layer = name.split(".")[0] if name.endswith(".drawing") else name
        if layer in LAYER_NAMES and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            found[layer] = (int(number), int(datatype))
    missing = [name for name in LAYER_NAMES if name not in found]
    if missing:
        raise RuleError(f"the kit's layer file has no {', '.join(missing)}")
    return found


def kit_rules(path=RULE_FILE):
    try:
        with open(path) as handle:
            rules = json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise RuleError(f"cannot read the kit's rule values {path}: {error}")
    return rules


def load(path):
    """The flattened single top cell of a GDS file."""
    if not os.path.isfile(path):
        raise RuleError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def where(layout, boxes):
    return ", ".join(f"({b.center().x * layout.dbu:.2f}, {b.center().y * layout.dbu:.2f})"
                     for b in sorted(boxes, key=lambda b: (b.left, b.bottom))[:REPORTED])


def latch_up(layout, cell, layers, rules):
    """LU.b: every part of an N+ area outside a well lies within the distance of a substrate tie."""
    distance = rules["LU_b"]
    activ = region(layout, cell, layers["Activ"])
    psd = region(layout, cell, layers["pSD"])
    block = region(layout, cell, layers["nSD.block"])
    well = region(layout, cell, layers["NWell"])
    n_plus = (activ - psd - block) - well
    ties = (activ & psd) - well

    # reach of the ties, a polygon inscribed in the circle so that it never claims too much
    steps = 64
    radius = distance / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / steps)),
                                  round(radius * math.sin(2 * math.pi * k / steps))) for k in range(steps)])
    reach = db.Region()
    for polygon in ties.each():
        reach.insert(polygon.minkowski_sum(circle, False))
    outside = n_plus - reach.merged()
    boxes = [polygon.bbox() for polygon in outside.each()]
    print(f"LU.b: {n_plus.count()} N+ areas outside a well, {ties.count()} substrate ties, "
          f"{len(boxes)} parts farther than {distance} um from a tie"
          + (f" at {where(layout, boxes)}" if boxes else ""))
    return len(boxes)


def wide_spacing(layout, cell, layers, rules, layer, rule):
    space, width, run = rules[rule], rules[rule + "_w"], rules[rule + "_cr"]
    metal = region(layout, cell, layers[layer])
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Region.Projection, None,
                                   round(run / layout.dbu) + 1, None)
    boxes = [pair.bbox() for pair in pairs.each()]
    name = rule.replace("Mn", layer.replace("Metal", "M")).replace("_", ".")
    print(f"{name}: {layer} {space} um beside a line wider than {width} um over a run above {run} um, "
          f"{wide.count()} wide parts, {len(boxes)} violations" + (f" at {where(layout, boxes)}" if boxes else ""))
    return len(boxes)


def check(path):
    layers, rules = kit_layers(), kit_rules()
    layout, cell = load(path)
    if all(region(layout, cell, spec).is_empty() for spec in layers.values()):
        raise RuleError(f"{path} holds no shape on the checked layers")
    print(f"checking {cell.name} in {path}")
    failures = latch_up(layout, cell, layers, rules)
    for layer, rule in WIDE_RULES:
        failures += wide_spacing(layout, cell, layers, rules, layer, rule)
    return failures


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        failures = check(argv[1])
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("rules: " + ("pass" if failures == 0 else f"fail, {failures} violations"))
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
