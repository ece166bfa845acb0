"""The project's own measurement of the IHP SG13G2 rules LU.b and the wide-metal spacings."""

import argparse
import sys
from pathlib import Path

import klayout.db as db


class RuleError(RuntimeError):
    """The layout can't be checked."""


# Kit layers (GDS layer, datatype)

ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# Rule values in um

LU_B_REACH = 20.0
LU_B_STEP = 0.5
OCTAGON_LIMIT = 1

# space, width above which a line is wide, run above which the space applies
M1_E = (0.22, 0.3, 1.0)
MN_E = (0.24, 0.39, 1.0)
MN_F = (0.6, 10.0, 10.0)
# The kit deck runs TM2.bR only as a recommended rule; the specification makes it binding.
TM2_BR = (5.0, 5.0, 50.0)

WIDE_METAL_RULES = [
    ("metal1", METAL1, [M1_E, MN_F]),
    ("metal2", METAL2, [MN_E, MN_F]),
    ("metal3", METAL3, [MN_E, MN_F]),
    ("metal4", METAL4, [MN_E, MN_F]),
    ("metal5", METAL5, [MN_E, MN_F]),
    ("topmetal2", TOPMETAL2, [TM2_BR]),
]


# Layout input

class Layers:
    """Flat regions of one top cell, in database units."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def __getitem__(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region

    def units(self, microns):
        return round(microns / self.dbu)

    def area_um2(self, region):
        return region.area() * self.dbu ** 2


def read_layout(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})") from None

    if cell_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path}: give the cell with --cell, the top cells are: {names}")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell named {cell_name}")

    layers = Layers(layout, cell)
    read = [ACTIV, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2]
    if all(layers[layer].is_empty() for layer in read):
        raise RuleError(f"{path}: cell {cell.name} draws nothing on Activ or the metals of this kit")
    return layers


# LU.b

def lu_b(layers):
    # Outside the p-well, as the kit deck derives it
    no_pwell = layers[NWELL] + layers[PWELL_BLOCK]
    activ = layers[ACTIV]
    psd = layers[PSD]

    # nSD is the default implant, so Activ that pSD leaves free is N+ whether or not nSD is drawn
    nplus = (activ & layers[NSD]) + (activ - psd)
    nplus = (nplus - layers[NSD_BLOCK] - no_pwell).merged()

    # Unlike the kit deck, only contacted p+ counts as a tie
    pplus = (activ & psd) - no_pwell
    ties = pplus.interacting(layers[CONT] & pplus)

    # Octagon sizing in 0.5 um steps, as the kit deck does
    reach = ties.dup()
    for _ in range(round(LU_B_REACH / LU_B_STEP)):
        reach = reach.sized(layers.units(LU_B_STEP), OCTAGON_LIMIT)

    # The kit deck flags only N+ that no reach touches, but the specification wants every part within reach.
    violations = nplus.interacting(nplus - reach)
    return {
        "lu_b_nplus_area_um2": round(layers.area_um2(nplus), 3),
        "lu_b_ties": ties.count(),
        "lu_b_violations": violations.count(),
    }


# Wide-metal spacing

def wide_space_markers(layers, metal, rule, exempt=None):
    space, width, run = rule
    half = layers.units(width / 2)
    wide = metal if exempt is None else metal - exempt
    wide = wide.sized(-half).sized(half)

    # Shielding is off because with it each edge of a wide line hides behind its own copy in the
    # wide layer, so a narrow gap between two wide lines would go unseen.
    pairs = metal.separation_check(
        other=wide, d=layers.units(space), metrics=db.Metrics.Euclidian,
        min_projection=layers.units(run) + 1, shielded=False,
    )
    return pairs.polygons()


def wide_metal(layers):
    figures = {}
    total = 0
    for name, layer, rules in WIDE_METAL_RULES:
        metal = layers[layer]

        # Inductor windings are exempt from TM2.bR, as in the kit deck
        exempt = layers[IND] if layer == TOPMETAL2 else None
        markers = db.Region()
        for rule in rules:
            markers += wide_space_markers(layers, metal, rule, exempt)

        # One violation for each gap, however many edge pairs and rules mark it
        count = markers.merged().count()
        figures[f"wide_{name}_violations"] = count
        total += count
    figures["wide_metal_violations"] = total
    return figures


def check(path, cell_name=None):
    layers = read_layout(path, cell_name)
    figures = lu_b(layers)
    figures.update(wide_metal(layers))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maasigmadelta.rules")
    parser.add_argument("gds", nargs="+", help="layouts to check, each block's own")
    parser.add_argument("--cell", help="top cell of a single layout (default its only top cell)")
    arguments = parser.parse_args(argv)
    if arguments.cell and len(arguments.gds) > 1:
        parser.error("--cell needs a single layout")
    totals = {}
    try:
        for path in arguments.gds:
            figures = check(path, arguments.cell)
            for name, value in figures.items():
                if len(arguments.gds) > 1:
                    print(f"{Path(path).stem}_{name} = {value}")
                totals[name] = totals.get(name, 0) + value
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
