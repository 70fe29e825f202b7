#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import klayout.db as db

# LAYERS
# From the kit's layer map and the derivations of its KLayout DRC deck. N+ active is Activ with
# neither pSD nor nSD:block over it, and p+ active is Activ under pSD. The substrate is every place
# outside NWell and PWell:block. An N+ area is N+ active in the substrate (MOS source, drain and
# channel included), and a substrate tie is p+ active in the substrate.
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1": 8,
    "Metal2": 10,
    "Metal3": 30,
    "Metal4": 50,
    "Metal5": 67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}

# Magic reads port labels from the text (25) and pin (2) datatypes only, so a label on the
# kit's label datatype (1) would not reach LVS and is not counted.
LABEL_DATATYPES = (2, 25)

# LIMITS
TIE_REACH = 20.0  # um, LU.b
CIRCLE_POINTS = 256  # sides of the inscribed polygon that stands for a circle, 1.5 nm short at 20 um
DISTANCE_RESOLUTION = 0.005  # um, reported tie distance

# rule, layer, width above, parallel run above, least space, all in um
WIDE_SPACE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (rule, layer, width, run, space)
    for layer in ("Metal2", "Metal3", "Metal4", "Metal5")
    for rule, width, run, space in (("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class MeasureError(Exception):
    pass


# LAYOUT INPUT

def load(path, cell_name):
    if not os.path.isfile(path):
        raise MeasureError(f"no GDS at {path}")
    if os.path.getsize(path) == 0:
        raise MeasureError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    top = layout.cell(cell_name)
    if top is None:
        raise MeasureError(f"{path} has no cell {cell_name}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return value * layout.dbu


def dbu(layout, value):
    return int(round(value / layout.dbu))


# LU.B SUBSTRATE TIE REACH

def circle(radius):
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius):
    return ties.minkowski_sum(circle(radius)).merged()


def farthest_distance(layout, piece, ties, start):
    """Largest distance in um from any point of piece to the nearest tie, found by bisection on
    the radius that covers the piece."""
    def covered(radius_um):
        radius = dbu(layout, radius_um)
        near = ties.interacting(db.Region(piece.bbox().enlarged(radius, radius)))
        return near.count() > 0 and (piece - reach(near, radius)).is_empty()

    low, high = start, 2 * start
    while not covered(high):
        low, high = high, 2 * high
    while high - low > DISTANCE_RESOLUTION:
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def lub_check(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    wells = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK) - wells).merged()
    ties = ((activ & psd) - wells).merged()

    violations = []
    if ties.is_empty():
        for polygon in nplus.each():
            violations.append((polygon.bbox(), None))
        return nplus.count(), 0, violations

    radius = dbu(layout, TIE_REACH)
    outside = (nplus - reach(ties, radius)).merged()
    for polygon in outside.each():
        piece = db.Region(polygon)
        violations.append((polygon.bbox(), farthest_distance(layout, piece, ties, TIE_REACH)))
    return nplus.count(), ties.count(), violations


# WIDE-LINE SPACE

def wide_space_check(layout, top):
    violations = []
    for rule, layer, width, run, space in WIDE_SPACE_RULES:
        metal = region(layout, top, (METALS[layer], 0))
        if metal.is_empty():
            continue
        half = dbu(layout, width / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # Shielding is off because a wide line's own edges, which lie on metal's, shield every
        # pair of two wide lines. A pair with metal in its gap is dropped instead.
        pairs = metal.separation_check(
            wide, dbu(layout, space), False, db.Region.Projection, None,
            dbu(layout, run) + 1, None, False)
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            if box in seen or not (db.Region(pair.polygon(0)) & metal).is_empty():
                continue
            seen.add(box)
            center = box.center()
            violations.append((rule, layer, um(layout, center.x), um(layout, center.y),
                               um(layout, pair.distance()), space))
    return violations


def metal_present(layout, top):
    return any(not region(layout, top, (number, 0)).is_empty() for number in METALS.values())


# PORT LABELS

def subckt_ports(path, cell_name):
    if not path:
        raise MeasureError("no netlist given and SIGNOFF_NETLIST is not set")
    if not os.path.isfile(path):
        raise MeasureError(f"no netlist at {path}")
    with open(path, encoding="utf-8", errors="replace") as stream:
        text = stream.read()

    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell_name.lower():
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            if not ports:
                raise MeasureError(f".subckt {cell_name} in {path} has no ports")
            return ports
    raise MeasureError(f"{path} has no .subckt {cell_name}")


def top_labels(layout, top):
    names = set()
    for number in METALS.values():
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    names.add(shape.text_string.lower())
    return names


# REPORT

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""))
    parser.add_argument("--cell", default="lavra_cdac")
    arguments = parser.parse_args(argv)

    try:
        layout, top = load(arguments.gds, arguments.cell)
        ports = subckt_ports(arguments.netlist, arguments.cell)
        if not metal_present(layout, top):
            raise MeasureError(f"cell {arguments.cell} holds no metal from Metal1 to TopMetal2")
        nplus_count, tie_count, lub = lub_check(layout, top)
        wide = wide_space_check(layout, top)
        labels = top_labels(layout, top)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for box, distance in lub:
        center = box.center()
        where = f"({um(layout, center.x):.3f}, {um(layout, center.y):.3f}) um"
        size = f"{um(layout, box.width()):.3f} x {um(layout, box.height()):.3f} um"
        if distance is None:
            print(f"LU.b N+ area at {where}, {size}: no substrate tie in the cell")
        else:
            print(f"LU.b N+ area at {where}, {size}: {distance:.2f} um from the nearest substrate tie, limit {TIE_REACH:g} um")
    for rule, layer, x, y, space, limit in wide:
        print(f"{rule} {layer} at ({x:.3f}, {y:.3f}) um: space {space:.3f} um beside a wide line, limit {limit:g} um")
    missing = [port for port in ports if port.lower() not in labels]
    for port in missing:
        print(f"label missing: port {port} of {arguments.cell} has no text on a metal text or pin layer of the top cell")

    print(f"nplus_areas = {nplus_count}")
    print(f"substrate_ties = {tie_count}")
    print(f"lub_violations = {len(lub)}")
    print(f"wide_space_violations = {len(wide)}")
    print(f"missing_labels = {len(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
