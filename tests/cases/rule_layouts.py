"""Small GDS layouts on either side of the LU.b and wide-metal spacing limits."""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "ind": (27, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# The distance by which a case misses or meets a limit, in um
STEP = 0.01


class Sketch:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.cell).shapes(index).insert(db.DBox(left, bottom, right, top))

    def write(self, folder):
        self.layout.write(str(Path(folder) / f"{self.name}.gds"))


# LU.b

def tie(sketch, x, y, contact=True):
    sketch.box("activ", x, y, x + 2, y + 2)
    sketch.box("psd", x - 0.3, y - 0.3, x + 2.3, y + 2.3)
    if contact:
        sketch.box("cont", x + 0.92, y + 0.92, x + 1.08, y + 1.08)


def nplus_strip(sketch, near, far, nsd=False):
    """N+ Activ beside a tie at the origin, from `near` to `far` um off the tie's right edge."""
    sketch.box("activ", 2 + near, 0, 2 + far, 2)
    if nsd:
        sketch.box("nsd", 2 + near - 0.3, -0.3, 2 + far + 0.3, 2.3)


def lu_b_cases():
    sketch = Sketch("lu_b_far")
    tie(sketch, 0, 0)
    nplus_strip(sketch, 10, 20 + STEP)
    yield sketch

    sketch = Sketch("lu_b_legal")
    tie(sketch, 0, 0)
    nplus_strip(sketch, 10, 20)
    yield sketch

    sketch = Sketch("lu_b_nsd_far")
    tie(sketch, 0, 0)
    nplus_strip(sketch, 10, 20 + STEP, nsd=True)
    yield sketch

    sketch = Sketch("lu_b_nsd_legal")
    tie(sketch, 0, 0)
    nplus_strip(sketch, 10, 20, nsd=True)
    yield sketch

    # One strip each side of the tie
    sketch = Sketch("lu_b_two_far")
    tie(sketch, 0, 0)
    nplus_strip(sketch, 10, 20 + STEP)
    sketch.box("activ", -20 - STEP, 0, -10, 2)
    yield sketch

    # Off the tie's corner, 20.08 um and 19.94 um away along the diagonal
    sketch = Sketch("lu_b_diagonal_far")
    tie(sketch, 0, 0)
    sketch.box("activ", 16.2, 16.2, 16.5, 16.5)
    yield sketch

    sketch = Sketch("lu_b_diagonal_legal")
    tie(sketch, 0, 0)
    sketch.box("activ", 15.8, 15.8, 16.1, 16.1)
    yield sketch

    sketch = Sketch("lu_b_uncontacted")
    tie(sketch, 0, 0, contact=False)
    nplus_strip(sketch, 3, 5)
    yield sketch

    sketch = Sketch("lu_b_tie_in_nwell")
    tie(sketch, 0, 0)
    sketch.box("nwell", -1, -1, 3, 3)
    nplus_strip(sketch, 3, 5)
    yield sketch

    sketch = Sketch("lu_b_nplus_in_nwell")
    tie(sketch, 0, 0)
    nplus_strip(sketch, 28, 30)
    sketch.box("nwell", 29, -1, 33, 3)
    yield sketch

    # p+ Activ far off is no N+, and without a contact it is no tie either
    sketch = Sketch("lu_b_pplus_far")
    tie(sketch, 0, 0)
    tie(sketch, 30, 0, contact=False)
    yield sketch


# Wide-metal spacing

# layer, space, width above which a line is wide, run, width of the narrow neighbour
FAMILIES = {
    "metal1_e": ("metal1", 0.22, 0.3, 1.0, 0.2),
    "metal2_e": ("metal2", 0.24, 0.39, 1.0, 0.2),
    "metal3_e": ("metal3", 0.24, 0.39, 1.0, 0.2),
    "metal4_e": ("metal4", 0.24, 0.39, 1.0, 0.2),
    "metal5_e": ("metal5", 0.24, 0.39, 1.0, 0.2),
    "metal1_f": ("metal1", 0.6, 10.0, 10.0, 1.0),
    "metal3_f": ("metal3", 0.6, 10.0, 10.0, 1.0),
    "topmetal2": ("topmetal2", 5.0, 5.0, 50.0, 2.0),
}


def wide_pair(sketch, layer, width, run, space, narrow, x=0, y=0, cell=None):
    """A wide line and, `space` to its right, a narrow one whose whole length `run` lies beside it."""
    sketch.box(layer, x, y, x + width, y + run + 2, cell)
    left = x + width + space
    sketch.box(layer, left, y + 1, left + narrow, y + 1 + run, cell)


def wide_metal_cases():
    for family, (layer, space, width, run, narrow) in FAMILIES.items():
        variants = {
            "close": (width + STEP, run + STEP, space - STEP),
            "legal": (width + STEP, run + STEP, space),
            "narrow": (width, run + STEP, space - STEP),
            "short": (width + STEP, run, space - STEP),
        }
        for variant, (line_width, line_run, line_space) in variants.items():
            sketch = Sketch(f"{family}_{variant}")
            wide_pair(sketch, layer, line_width, line_run, line_space, narrow)
            yield sketch

    sketch = Sketch("metal2_both_wide")
    sketch.box("metal2", 0, 0, 0.4, 3)
    sketch.box("metal2", 0.63, 0, 1.03, 3)
    yield sketch

    sketch = Sketch("metal1_two_gaps")
    sketch.box("metal1", 0, 0, 0.2, 3)
    sketch.box("metal1", 0.41, 0, 0.72, 3)
    sketch.box("metal1", 0.93, 0, 1.13, 3)
    yield sketch

    sketch = Sketch("topmetal2_inductor")
    wide_pair(sketch, "topmetal2", 5 + STEP, 50 + STEP, 5 - STEP, 2.0)
    sketch.box("ind", -1, -1, 14, 54)
    yield sketch

    # The same close pair twice through a child cell, to be found in the flattened top
    sketch = Sketch("metal1_e_hierarchy")
    child = sketch.layout.create_cell("metal1_e_pair")
    wide_pair(sketch, "metal1", 0.3 + STEP, 1 + STEP, 0.22 - STEP, 0.2, cell=child)
    for x in (0, 20):
        sketch.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 0))))
    yield sketch

    # Two top cells, each with one close pair
    sketch = Sketch("metal1_e_two_tops")
    other = sketch.layout.create_cell("other_top")
    wide_pair(sketch, "metal1", 0.3 + STEP, 1 + STEP, 0.22 - STEP, 0.2)
    wide_pair(sketch, "metal2", 0.39 + STEP, 1 + STEP, 0.24 - STEP, 0.2, cell=other)
    yield sketch


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = []
    for sketch in [*lu_b_cases(), *wide_metal_cases()]:
        sketch.write(folder)
        names.append(sketch.name)
    return names


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_layouts.py FOLDER")
    for name in write_all(sys.argv[1]):
        print(name)
