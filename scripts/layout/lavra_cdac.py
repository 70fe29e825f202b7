#!/usr/bin/env python3
import math
import sys

import klayout.db as db

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]  # Metal1 to TopMetal1
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]  # Via1 to TopVia1
MIM, VMIM = (36, 0), (129, 0)
M1, M2, M3, M4, M5, TM1 = range(6)
TEXT = 25

# UNIT ARRAY
UNIT = 2.5
PITCH = 4.6
CENTRE_PITCH = 6.2  # room between the two middle rows for the TopVia1 landings of half and the spare
ROWS, COLUMNS = 10, 13
MIDDLE = COLUMNS // 2
TRACKS = [-1.68 + 0.42 * k for k in range(9)]  # Metal4 tracks under a column's plates
VIA_ROW = -1.55  # a unit's Via4, in the Metal5 margin below its MIM
LANDING = 0.56  # TopVia1 centre of half and the spare, above the array's centre
CHANNEL_PITCH = 1.0  # Metal3 lines below the array, spaced to keep their coupling low

# GROUPS
# Bottom to top, the columns left of the middle and the middle one. The right columns are the left
# ones turned about the array's centre, so every group keeps its centroid there. The single units and
# the half unit's series pair sit beside the centre, and the 130th place holds a dummy on vss.
COLUMN_GROUPS = [
    [11] * 10,
    [12] * 10,
    [7] * 4 + [11] * 6,
    [8] * 4 + [12] * 6,
    [6] * 2 + [10] * 8,
    [9] * 4 + [1, "spare"] + [9] * 4,
    [5, 5, 4, 3, "half", 13, 3, 4, 5, 5],
]
PARTNERS = {1: 2, "spare": 0}  # single units, turned about the centre

# DRIVERS
NMOS_WIDTHS = [0.3, 0.3, 0.3, 0.3, 0.3, 0.4, 0.4, 0.6, 0.6, 1.1, 1.1, 2.0, 2.0, 0.3]
PMOS_WIDTHS = [0.8, 0.8, 0.8, 0.8, 0.8, 1.0, 1.0, 1.5, 1.5, 2.8, 2.8, 5.0, 5.0, 0.8]
PMOS_START = 3.2  # above the NMOS row, leaving the gap for the gate and output contacts
GATE_Y = 2.6
VSS_RAIL, VDDA_RAIL = (-1.2, -0.4), (8.75, 9.55)  # Metal1, from the bottom of the NMOS

LAYOUT = db.Layout()
LAYOUT.dbu = 0.001


def rect(cell, layer, left, bottom, right, top):
    cell.shapes(LAYOUT.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def square(cell, layer, x, y, side):
    rect(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via(cell, level, x, y):
    square(cell, VIAS[level], x, y, 0.42 if level == M5 else 0.19)


def stack(cell, x, y, low, high):
    """Vias from metal low up to metal high at one point, with a pad on each metal but the highest."""
    for level in range(low, high):
        via(cell, level, x, y)
    for level in range(low, high):
        rect(cell, METALS[level], x - 0.11, y - 0.37, x + 0.11, y + 0.37)


def column_x(column):
    return (column - MIDDLE) * PITCH


def row_y(row):
    half_way = (ROWS - 1) / 2
    return (row - half_way) * PITCH + math.copysign((CENTRE_PITCH - PITCH) / 2, row - half_way)


# UNIT CELL
def unit_cell():
    cell = LAYOUT.create_cell("lavra_cdac_unit")
    square(cell, MIM, 0, 0, UNIT)
    square(cell, METALS[M5], 0, 0, UNIT + 1.2)
    square(cell, METALS[TM1], 0, 0, UNIT + 0.02)
    for x in (-0.63, 0.63):
        for y in (-0.63, 0.63):
            square(cell, VMIM, x, y, 0.42)
    return cell


def dummy_cell():
    """A ring unit with its outside up. Its TopMetal1 covers only the outer half, away from the top plates."""
    cell = LAYOUT.create_cell("lavra_cdac_dummy")
    square(cell, MIM, 0, 0, UNIT)
    square(cell, METALS[M5], 0, 0, UNIT + 1.2)
    for x in (-0.63, 0.63):
        square(cell, VMIM, x, 0.63, 0.42)
    rect(cell, METALS[TM1], -1.26, 0, 1.26, 2.69)
    via(cell, M5, 0, 2.06)
    return cell


# PLACEMENT
def placement():
    """{(row, column): group}, each group point-symmetric about the array's centre."""
    group = {(row, MIDDLE): g for row, g in enumerate(COLUMN_GROUPS[MIDDLE])}
    for column, groups in enumerate(COLUMN_GROUPS[:MIDDLE]):
        for row, g in enumerate(groups):
            group[row, column] = g
            group[ROWS - 1 - row, COLUMNS - 1 - column] = PARTNERS.get(g, g)
    return group


def bottom_net(group):
    return {"half": "half", "spare": "vss"}.get(group, f"bot{group}")


# NMOS AND PMOS
def contacts_along(width):
    count = int((width - 0.3) / 0.36 + 1e-9) + 1
    step = (width - 0.3) / (count - 1) if count > 1 else 0
    return [round((0.07 + n * step) / 0.005) * 0.005 for n in range(count)]


def transistor(cell, left, bottom, width, pmos):
    """Activ and contacts of a one-finger device with its source on the left. Returns the contact rows."""
    rect(cell, ACTIV, left, bottom, left + 0.81, bottom + width)
    rows = [bottom + y for y in contacts_along(width)]
    for y in rows:
        rect(cell, CONT, left + 0.07, y, left + 0.23, y + 0.16)
        rect(cell, CONT, left + 0.58, y, left + 0.74, y + 0.16)
    if pmos:
        rect(cell, PSD, left - 0.18, bottom - 0.3, left + 0.99, bottom + width + 0.3)
    return rows


def inverter(cell, left, base, nmos_width, pmos_width):
    """One bottom-plate driver. Returns the x of its input and output Metal2."""
    nmos_rows = transistor(cell, left, base, nmos_width, False)
    pmos_rows = transistor(cell, left, base + PMOS_START, pmos_width, True)
    rect(cell, GATPOLY, left + 0.34, base - 0.18, left + 0.47, base + PMOS_START + pmos_width + 0.18)

    # sources to the rails, drains joined
    rect(cell, METALS[M1], left + 0.07, base + VSS_RAIL[1] - 0.01, left + 0.23, nmos_rows[-1] + 0.21)
    rect(cell, METALS[M1], left + 0.07, pmos_rows[0] - 0.05, left + 0.23, base + VDDA_RAIL[0] + 0.01)
    rect(cell, METALS[M1], left + 0.58, nmos_rows[0] - 0.05, left + 0.74, pmos_rows[-1] + 0.21)

    # gate contact and input
    gate_y = base + GATE_Y
    rect(cell, GATPOLY, left, gate_y - 0.15, left + 0.47, gate_y + 0.15)
    rect(cell, CONT, left + 0.07, gate_y - 0.08, left + 0.23, gate_y + 0.08)
    rect(cell, METALS[M1], left - 0.3, gate_y - 0.15, left + 0.28, gate_y + 0.15)
    via(cell, M1, left - 0.105, gate_y)

    # output
    rect(cell, METALS[M1], left + 0.555, gate_y - 0.15, left + 0.765, gate_y + 0.15)
    via(cell, M1, left + 0.66, gate_y)
    return left - 0.105, left + 0.66


def tie_cell():
    """xtie and its substrate tie around half's via stack at the origin. The vss stack is one track to the left."""
    cell = LAYOUT.create_cell("lavra_cdac_tie")
    bottom, left = -2.2, -0.72
    rect(cell, ACTIV, left, bottom, left + 0.3, bottom + 0.3)
    rect(cell, ACTIV, left + 0.57, bottom, left + 0.87, bottom + 0.3)
    rect(cell, ACTIV, left + 0.3, bottom + 0.075, left + 0.57, bottom + 0.225)
    rect(cell, GATPOLY, left + 0.37, bottom - 0.6, left + 0.5, bottom + 0.405)
    rect(cell, GATPOLY, left + 0.285, bottom - 0.6, left + 0.585, bottom - 0.3)
    for x, y in ((left + 0.07, bottom + 0.07), (left + 0.64, bottom + 0.07), (left + 0.355, bottom - 0.53)):
        rect(cell, CONT, x, y, x + 0.16, y + 0.16)

    # substrate tie
    rect(cell, ACTIV, left - 0.78, bottom - 0.6, left - 0.28, bottom + 0.3)
    rect(cell, PSD, left - 0.81, bottom - 0.63, left - 0.25, bottom + 0.33)
    for y in (bottom - 0.45, bottom + 0.05):
        rect(cell, CONT, left - 0.61, y, left - 0.45, y + 0.16)

    # vss Metal1 over source, gate contact and tie, up to the vss stack
    rect(cell, METALS[M1], left - 0.7, bottom - 0.6, left + 0.285, bottom + 0.35)
    rect(cell, METALS[M1], left - 0.7, bottom - 0.6, left + 0.565, bottom - 0.32)
    rect(cell, METALS[M1], -0.53, bottom + 0.2, -0.31, -0.63)
    stack(cell, -0.42, -1.0, M1, M4)

    # drain up to half
    rect(cell, METALS[M1], -0.08, bottom + 0.02, 0.08, 0)
    rect(cell, METALS[M4], -0.1, -0.37, 0.1, 0.37)
    stack(cell, 0, 0, M1, M4)
    return cell


# ONE ARRAY
def array_cell(unit, dummy):
    cell = LAYOUT.create_cell("lavra_cdac_array")
    group = placement()

    # inner units and their Via4
    taps = {}  # column: {net: heights of its vias}
    for (row, column), g in sorted(group.items()):
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(column_x(column), row_y(row))))
        taps.setdefault(column, {}).setdefault(bottom_net(g), []).append(row_y(row) + VIA_ROW)
    taps[MIDDLE]["vss"] = [row_y(4) + VIA_ROW + 1.0]  # xtie's vss stack

    # Metal4 positions spread under each column, with vss beside half as a shield in the middle one
    positions = {}
    for column, nets in taps.items():
        fixed = {"half": 3, "vss": 4} if column == MIDDLE else {}
        free = [n for n in range(len(TRACKS)) if n not in fixed.values()]
        others = sorted(net for net in nets if net not in fixed)
        if len(others) > len(free):
            raise SystemExit(f"column {column} needs {len(nets)} tracks")
        step = (len(free) - 1) / max(1, len(others) - 1)
        spread = [free[round(n * step)] for n in range(len(others))] if len(others) > 1 else [4]
        positions.update({(column, net): TRACKS[n] for net, n in zip(others, spread)})
        positions.update({(column, net): TRACKS[n] for net, n in fixed.items()})
    for (row, column), g in group.items():
        via(cell, M4, column_x(column) + positions[column, bottom_net(g)], row_y(row) + VIA_ROW)

    # dummy ring, both plates on vss
    ring_rows, ring_columns = (-1, ROWS), (-1, COLUMNS)
    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            if row in ring_rows or column in ring_columns:
                turn = 2 if row == -1 else 0 if row == ROWS else 1 if column == -1 else 3
                cell.insert(db.DCellInstArray(dummy.cell_index(), db.DTrans(turn, False, column_x(column), row_y(row))))
    low, high = row_y(-1), row_y(ROWS)
    left, right = column_x(-1), column_x(COLUMNS)
    rect(cell, METALS[M5], left - 2.37, low - 2.37, right + 2.37, low - 1.75)
    rect(cell, METALS[M5], left - 2.37, high + 1.75, right + 2.37, high + 2.37)
    rect(cell, METALS[M5], left - 2.37, low - 2.37, left - 1.75, high + 2.37)
    rect(cell, METALS[M5], right + 1.75, low - 2.37, right + 2.37, high + 2.37)

    # top plates: a TopMetal1 strip on each row, joined by the outer columns
    first, last = column_x(0) - 1.26, column_x(COLUMNS - 1) + 1.26
    for row in range(ROWS):
        y = row_y(row)
        if row == ROWS // 2:
            rect(cell, METALS[TM1], first, y - 1.26, column_x(MIDDLE - 2) + 1.26, y + 1.26)
            rect(cell, METALS[TM1], column_x(MIDDLE + 1) - 1.26, y - 1.26, last, y + 1.26)
        else:
            rect(cell, METALS[TM1], first, y - 1.26, last, y + 1.26)
    for x in (column_x(0), column_x(COLUMNS - 1)):
        rect(cell, METALS[TM1], x - 1.26, row_y(0) - 1.26, x + 1.26, row_y(ROWS - 1) + 1.26)

    # half and the spare: TopMetal1 down to a TopVia1 on their own Metal5
    for column in (MIDDLE - 1, MIDDLE):
        x = column_x(column)
        via(cell, M5, x, LANDING)
        rect(cell, METALS[TM1], x - 0.9, LANDING - 0.63, x + 0.9, row_y(5) - 1.2)
    rect(cell, METALS[M5], column_x(MIDDLE) - 0.31, row_y(4) + 1.8, column_x(MIDDLE) + 0.31, LANDING + 0.31)
    rect(cell, METALS[M5], column_x(MIDDLE - 1) - 0.31, LANDING - 0.31, column_x(MIDDLE - 1) + 0.31, row_y(5) - 1.8)

    # tie device under half's own plate, turned so that its vss stack meets the vss track
    tie = db.DTrans(db.DTrans.R180, column_x(MIDDLE) + positions[MIDDLE, "half"], row_y(4) + VIA_ROW)
    cell.insert(db.DCellInstArray(tie_cell().cell_index(), tie))

    # channel lines below the ring, vss first
    nets = ["vss"] + [f"bot{n}" for n in range(14)]
    line_y = {net: low - 3.05 - CHANNEL_PITCH * n for n, net in enumerate(nets)}
    joins = {net: [] for net in nets}

    # Metal4 tracks down to the channel
    for (column, net), offset in positions.items():
        if net == "half":
            continue
        x = column_x(column) + offset
        rect(cell, METALS[M4], x - 0.1, line_y[net] - 0.145, x + 0.1, max(taps[column][net]) + 0.145)
        via(cell, M3, x, line_y[net])
        joins[net].append(x)

    # ring to the vss line
    for x in (left, right):
        via(cell, M4, x, low + VIA_ROW)
        rect(cell, METALS[M4], x - 0.1, line_y["vss"] - 0.145, x + 0.1, low + VIA_ROW + 0.145)
        via(cell, M3, x, line_y["vss"])
        joins["vss"].append(x)

    # driver row
    base = line_y["bot13"] - 0.75 - VDDA_RAIL[1]
    vss_rail, vdda_rail = [tuple(base + y for y in rail) for rail in (VSS_RAIL, VDDA_RAIL)]
    edge_left, edge_right = left - 2.69, right + 2.69
    rect(cell, METALS[M1], edge_left, vss_rail[0], edge_right, vss_rail[1])
    rect(cell, METALS[M1], edge_left, vdda_rail[0], edge_right, vdda_rail[1])

    # substrate and well ties along the row
    slots = [(n - 6.5) * PITCH for n in range(14)]
    tie_left, tie_right = slots[0] - 1.5, slots[-1] + 1.5
    rect(cell, ACTIV, tie_left, base - 1.05, tie_right, base - 0.55)
    rect(cell, PSD, tie_left - 0.03, base - 1.08, tie_right + 0.03, base - 0.52)
    rect(cell, ACTIV, tie_left, base + 8.9, tie_right, base + 9.4)
    rect(cell, NWELL, tie_left - 0.4, base + PMOS_START - 0.31, tie_right + 0.4, base + 9.71)
    x = tie_left + 0.17
    while x + 0.33 < tie_right:
        rect(cell, CONT, x, base - 0.88, x + 0.16, base - 0.72)
        rect(cell, CONT, x, base + 9.07, x + 0.16, base + 9.23)
        x += 0.5

    # drivers in group order
    inputs = []
    for n, slot in enumerate(slots):
        entry, output = inverter(cell, slot - 0.405, base, NMOS_WIDTHS[n], PMOS_WIDTHS[n])
        rect(cell, METALS[M2], entry - 0.1, base - 2.0, entry + 0.1, base + GATE_Y + 0.15)
        rect(cell, METALS[M2], output - 0.1, base + GATE_Y - 0.15, output + 0.1, line_y[f"bot{n}"] + 0.145)
        via(cell, M2, output, line_y[f"bot{n}"])
        joins[f"bot{n}"].append(output)
        inputs.append((entry, base - 1.9))

    # vss line down to the vss rail
    for x in (left, right):
        rect(cell, METALS[M2], x - 0.1, sum(vss_rail) / 2 - 0.15, x + 0.1, line_y["vss"] + 0.145)
        via(cell, M2, x, line_y["vss"])
        via(cell, M1, x, sum(vss_rail) / 2)

    # channel lines
    for net, xs in joins.items():
        rect(cell, METALS[M3], min(xs) - 0.3, line_y[net] - 0.15, max(xs) + 0.3, line_y[net] + 0.15)

    labels = {"top": (TM1, column_x(0), row_y(0)), "vdda": (M1, 0, sum(vdda_rail) / 2), "vss": (M1, 0, sum(vss_rail) / 2)}
    labels |= {f"n{n}": (M2, x, y) for n, (x, y) in enumerate(inputs)}
    return cell, labels, (vss_rail, vdda_rail)


# TOP CELL
def main(path):
    LAYOUT.technology_name = "sg13g2"
    top = LAYOUT.create_cell("lavra_cdac")
    array, labels, rails = array_cell(unit_cell(), dummy_cell())
    box = array.dbbox()
    shift = round(box.width() + 2.0, 3)
    for name, x in (("a", 0.0), ("b", shift)):
        top.insert(db.DCellInstArray(array.cell_index(), db.DTrans(x, 0)))
        for port, (level, px, py) in labels.items():
            if port in ("vdda", "vss") and name == "b":
                continue
            text = f"top_{name}" if port == "top" else f"p{name}_{port}" if port.startswith("n") else port
            top.shapes(LAYOUT.layer(METALS[level][0], TEXT)).insert(db.DText(text, db.DTrans(px + x, py)))

    # rails joined between the arrays
    for bottom, height in rails:
        rect(top, METALS[M1], box.right - 0.01, bottom, shift + box.left + 0.01, height)
    LAYOUT.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
