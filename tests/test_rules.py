import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)
METAL1_TEXT = (8, 25)
METAL2_PIN = (10, 2)
METAL1_LABEL = (8, 1)

NETLIST = """* two ports on one line, one on a continuation
.subckt lavra_cdac top_a
+ top_b vss
r1 top_a top_b 1k
.ends lavra_cdac
"""
LABELS = [(METAL1_TEXT, "top_a", 0.1, 0.1), (METAL2_PIN, "TOP_B", 0.1, 0.1), (METAL1_TEXT, "vss", 0.1, 0.1)]


# DRAWING AND RUNNING

def draw(path, boxes, labels=LABELS, cell="lavra_cdac"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, name, x, y in labels:
        top.shapes(layout.layer(*layer)).insert(db.DText(name, x, y))
    layout.write(str(path))
    return path


def run(tmp_path, boxes, labels=LABELS, netlist=NETLIST):
    gds = draw(tmp_path / "cell.gds", boxes, labels)
    spice = tmp_path / "cells.spice"
    spice.write_text(netlist)
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), "--netlist", str(spice)],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}


def reported(result, rule):
    """Measured values on the violation lines of one rule."""
    return [float(value) for value in re.findall(rf"(?m)^{re.escape(rule)} .*?(?:space )?([\d.]+) um(?: from| beside)", result.stdout)]


# LU.B

def nplus_and_tie(nplus, tie):
    """An N+ area and a p+ tie, each drawn as Activ, the tie under pSD; a Metal1 strap keeps
    the cell from having no metal."""
    x1, y1, x2, y2 = tie
    return [(ACTIV, nplus), (ACTIV, tie), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)), (METAL1, (0, 0, 0.2, 0.2))]


def test_tie_within_reach_passes(tmp_path):
    result = run(tmp_path, nplus_and_tie((0, 0, 1, 1), (19, 0, 20, 1)))
    values = figures(result)
    assert values["lub_violations"] == 0
    assert values["nplus_areas"] == 1 and values["substrate_ties"] == 1


def test_tie_beyond_reach_fails(tmp_path):
    result = run(tmp_path, nplus_and_tie((0, 0, 1, 1), (21, 0, 22, 1)))
    assert figures(result)["lub_violations"] == 1
    assert reported(result, "LU.b") == [pytest.approx(21.0, abs=0.01)]


def test_tie_above_and_below(tmp_path):
    assert figures(run(tmp_path, nplus_and_tie((0, 0, 1, 1), (0, -19, 1, -18))))["lub_violations"] == 0
    result = run(tmp_path, nplus_and_tie((0, 0, 1, 1), (0, 21, 1, 22)))
    assert reported(result, "LU.b") == [pytest.approx(21.0, abs=0.01)]


def test_diagonal_tie_is_euclidean(tmp_path):
    """15 um apart in x and in y is 21.2 um, which a square reach would pass."""
    result = run(tmp_path, nplus_and_tie((0, 0, 1, 1), (15, 15, 16, 16)))
    assert reported(result, "LU.b") == [pytest.approx(15 * 2 ** 0.5, abs=0.01)]
    assert figures(run(tmp_path, nplus_and_tie((0, 0, 1, 1), (14, 14, 15, 15))))["lub_violations"] == 0


def test_long_area_partly_beyond_fails(tmp_path):
    """The tie covers the right end of a 40 um strip, the left end is 39 um away."""
    result = run(tmp_path, nplus_and_tie((0, 0, 40, 1), (40.5, 0, 41.5, 1)))
    assert figures(result)["lub_violations"] == 1
    assert reported(result, "LU.b") == [pytest.approx(40.5, abs=0.01)]


def test_tie_inside_nwell_is_not_a_tie(tmp_path):
    boxes = nplus_and_tie((0, 0, 1, 1), (5, 0, 6, 1)) + [(NWELL, (4, -1, 7, 2))]
    result = run(tmp_path, boxes)
    values = figures(result)
    assert values["substrate_ties"] == 0 and values["lub_violations"] == 1
    assert "no substrate tie" in result.stdout


def test_nplus_inside_nwell_is_not_checked(tmp_path):
    boxes = nplus_and_tie((0, 0, 1, 1), (40, 0, 41, 1)) + [(NWELL, (-1, -1, 2, 2))]
    values = figures(run(tmp_path, boxes))
    assert values["nplus_areas"] == 0 and values["lub_violations"] == 0


# WIDE-LINE SPACE

def pair(layer, wide, neighbour, wide_first):
    boxes = [(layer, wide), (layer, neighbour)]
    return boxes if wide_first else boxes[::-1]


def mirrored(box, side):
    """box drawn beside a wide line on its top side, moved to the given side."""
    x1, y1, x2, y2 = box
    return {"above": (x1, y1, x2, y2), "below": (x1, -y2, x2, -y1),
            "right": (y1, x1, y2, x2), "left": (-y2, x1, -y1, x2)}[side]


SIDES = ["above", "below", "left", "right"]


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("side", SIDES)
def test_metal2_wide_line(tmp_path, side, wide_first):
    """A 20 x 1 um line centred on the origin, a 0.2 um neighbour over a 2 um run."""
    wide = mirrored((-10, -0.5, 10, 0.5), side)
    near = mirrored((0, 0.73, 2, 0.93), side)
    far = mirrored((0, 0.75, 2, 0.95), side)
    result = run(tmp_path, pair(METAL2, wide, near, wide_first))
    assert figures(result)["wide_space_violations"] == 1
    assert reported(result, "Mn.e") == [pytest.approx(0.23, abs=1e-6)]
    assert figures(run(tmp_path, pair(METAL2, wide, far, wide_first)))["wide_space_violations"] == 0


def test_metal2_short_run_and_narrow_line_pass(tmp_path):
    short = [(METAL2, (-10, -0.5, 10, 0.5)), (METAL2, (0, 0.6, 0.9, 0.8))]
    narrow = [(METAL2, (-10, -0.19, 10, 0.19)), (METAL2, (0, 0.3, 2, 0.5))]
    assert figures(run(tmp_path, short))["wide_space_violations"] == 0
    assert figures(run(tmp_path, narrow))["wide_space_violations"] == 0


def test_two_wide_lines(tmp_path):
    result = run(tmp_path, [(METAL2, (0, 0, 20, 1)), (METAL2, (3, 1.2, 5, 2.2))])
    assert figures(result)["wide_space_violations"] == 1
    assert reported(result, "Mn.e") == [pytest.approx(0.2, abs=1e-6)]


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("side", SIDES)
def test_metal2_ten_micron_case(tmp_path, side, wide_first):
    """A 12 um wide line and a neighbour over a 12 um run: 0.5 um fails, 0.65 um passes."""
    wide = mirrored((-20, -6, 20, 6), side)
    near = mirrored((0, 6.5, 12, 6.7), side)
    far = mirrored((0, 6.65, 12, 6.85), side)
    result = run(tmp_path, pair(METAL2, wide, near, wide_first))
    assert figures(result)["wide_space_violations"] == 1
    assert reported(result, "Mn.f") == [pytest.approx(0.5, abs=1e-6)]
    assert figures(run(tmp_path, pair(METAL2, wide, far, wide_first)))["wide_space_violations"] == 0


def test_ten_micron_case_needs_the_run(tmp_path):
    boxes = [(METAL2, (-20, -6, 20, 6)), (METAL2, (0, 6.5, 9, 6.7))]
    assert figures(run(tmp_path, boxes))["wide_space_violations"] == 0


def test_metal1(tmp_path):
    """Metal1 lines wider than 0.3 um need 0.22 um, less than the 0.24 um of Metal2 to Metal5."""
    near = [(METAL1, (0, 0, 20, 0.32)), (METAL1, (0, 0.53, 2, 0.73))]
    far = [(METAL1, (0, 0, 20, 0.32)), (METAL1, (0, 0.55, 2, 0.75))]
    result = run(tmp_path, near)
    assert figures(result)["wide_space_violations"] == 1
    assert reported(result, "M1.e") == [pytest.approx(0.21, abs=1e-6)]
    assert figures(run(tmp_path, far))["wide_space_violations"] == 0
    assert figures(run(tmp_path, [(METAL1, (0, 0, 20, 0.3)), (METAL1, (0, 0.5, 2, 0.7))]))["wide_space_violations"] == 0


@pytest.mark.parametrize("wide_first", [True, False])
def test_topmetal2(tmp_path, wide_first):
    """A 6 um line and a 2 um neighbour over a 60 um run: 4.5 um fails, 5.5 um passes, and a
    40 um run passes at 4.5 um."""
    wide = (0, 0, 100, 6)
    result = run(tmp_path, pair(TOPMETAL2, wide, (10, 10.5, 70, 12.5), wide_first))
    assert figures(result)["wide_space_violations"] == 1
    assert reported(result, "TM2.bR") == [pytest.approx(4.5, abs=1e-6)]
    assert figures(run(tmp_path, pair(TOPMETAL2, wide, (10, 11.5, 70, 13.5), wide_first)))["wide_space_violations"] == 0
    assert figures(run(tmp_path, pair(TOPMETAL2, wide, (10, 10.5, 50, 12.5), wide_first)))["wide_space_violations"] == 0


# PORT LABELS

def test_all_ports_labelled(tmp_path):
    assert figures(run(tmp_path, [(METAL1, (0, 0, 1, 1))]))["missing_labels"] == 0


def test_port_without_label(tmp_path):
    """vss is on Metal1's label datatype, which LVS does not read, and top_b has no text at all."""
    labels = [(METAL1_TEXT, "top_a", 0.1, 0.1), (METAL1_LABEL, "vss", 0.1, 0.1)]
    result = run(tmp_path, [(METAL1, (0, 0, 1, 1))], labels)
    assert figures(result)["missing_labels"] == 2
    assert re.findall(r"port (\w+) of lavra_cdac", result.stdout) == ["top_b", "vss"]


def test_label_in_a_subcell_does_not_count(tmp_path):
    gds = tmp_path / "cell.gds"
    layout = db.Layout()
    top = layout.create_cell("lavra_cdac")
    child = layout.create_cell("unit")
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    for name in ("top_a", "top_b"):
        top.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText(name, 0.1, 0.1))
    child.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText("vss", 0.1, 0.1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    layout.write(str(gds))
    spice = tmp_path / "cells.spice"
    spice.write_text(NETLIST)
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "--netlist", str(spice)], capture_output=True, text=True)
    assert figures(result)["missing_labels"] == 1


# INPUTS THAT MUST FAIL

def failed(result):
    return result.returncode != 0 and not re.search(r"(?m)^\w+ = ", result.stdout)


def test_missing_gds_fails(tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text(NETLIST)
    assert failed(subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds"), "--netlist", str(spice)],
                                 capture_output=True, text=True))


def test_empty_gds_fails(tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text(NETLIST)
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert failed(subprocess.run([sys.executable, str(SCRIPT), str(empty), "--netlist", str(spice)],
                                 capture_output=True, text=True))
    assert failed(run(tmp_path, [], labels=[]))


def test_garbled_gds_fails(tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text(NETLIST)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    assert failed(subprocess.run([sys.executable, str(SCRIPT), str(garbled), "--netlist", str(spice)],
                                 capture_output=True, text=True))


def test_missing_top_cell_fails(tmp_path):
    gds = draw(tmp_path / "other.gds", [(METAL1, (0, 0, 1, 1))], cell="other")
    spice = tmp_path / "cells.spice"
    spice.write_text(NETLIST)
    assert failed(subprocess.run([sys.executable, str(SCRIPT), str(gds), "--netlist", str(spice)],
                                 capture_output=True, text=True))


def test_cell_without_metal_fails(tmp_path):
    assert failed(run(tmp_path, [(ACTIV, (0, 0, 1, 1))]))


def test_missing_netlist_fails(tmp_path):
    gds = draw(tmp_path / "cell.gds", [(METAL1, (0, 0, 1, 1))])
    environment = {key: value for key, value in __import__("os").environ.items() if key != "SIGNOFF_NETLIST"}
    assert failed(subprocess.run([sys.executable, str(SCRIPT), str(gds)], capture_output=True, text=True, env=environment))
    assert failed(subprocess.run([sys.executable, str(SCRIPT), str(gds), "--netlist", str(tmp_path / "none.spice")],
                                 capture_output=True, text=True))


def test_netlist_without_the_cell_fails(tmp_path):
    assert failed(run(tmp_path, [(METAL1, (0, 0, 1, 1))], netlist=".subckt other a b\n.ends\n"))
