"""Kit plumbing shared by the layout scripts: the PCell library, layer numbers, boxes, via stacks, port
labels and a picture. Placement and routing stay in each block's own script."""

import os
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import pya  # noqa: E402

# The PCell library writes and deletes files of fixed names in the temporary folder while it loads, so two
# scripts loading it at once (the planted faults' builds run side by side) race. Each load gets its own.
_temporary = tempfile.tempdir
tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2_pcells_")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = _temporary

# GDS layer and datatype (the kit's sg13g2.map); pin shapes are datatype 2 and labels 25 of each metal
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
for _level in range(1, 6):
    LAYERS[f"metal{_level}_pin"] = (LAYERS[f"metal{_level}"][0], 2)
    LAYERS[f"metal{_level}_text"] = (LAYERS[f"metal{_level}"][0], 25)
LAYERS["topmetal1_pin"], LAYERS["topmetal1_text"] = (126, 2), (126, 25)


class Canvas:
    """One top cell in a fresh layout, in um."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def stack(self, x, y, lower, upper):
        """Vias from metal `lower` up to metal `upper` at one point. Pads between two vias are drawn long to
        meet the 0.144 um2 minimum area."""
        for level in range(lower, upper + 1):
            reach = 0.26 if lower < level < upper else 0.145
            self.box(f"metal{level}", x - 0.145, y - reach, x + 0.145, y + reach)
            if level < upper:
                self.square(f"via{level}", x, y, 0.095)

    def pcell(self, name, x, y, rotation=0, **params):
        """One of the kit's PCells (SG13_dev), each distinct size made once."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.pcells[key]
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))
        return cell

    def shapes_of(self, cell, layer):
        """A PCell's boxes on one layer, left to right."""
        return sorted((shape.dbbox() for shape in cell.shapes(self.layers[layer]).each()), key=lambda b: b.left)

    def substrate_ring(self, left, bottom, right, top, width):
        """A contacted p+ ring on the substrate, its outer edge on the given box."""
        for layer, grow in (("activ", 0.0), ("metal1", -0.05), ("psd", 0.1)):
            outer = pya.DBox(left - grow, bottom - grow, right + grow, top + grow)
            inner = pya.DBox(left + width + grow, bottom + width + grow, right - width - grow, top - width - grow)
            ring = pya.Region(outer.to_itype(self.layout.dbu)) - pya.Region(inner.to_itype(self.layout.dbu))
            self.top.shapes(self.layers[layer]).insert(ring)
        middle = width / 2
        for index in range(int((top - bottom - 1.0) / 0.34)):
            for x in (left + middle, right - middle):
                self.square("cont", x, bottom + 0.5 + index * 0.34, 0.08)
        for index in range(int((right - left - 2.0) / 0.34)):
            for y in (bottom + middle, top - middle):
                self.square("cont", left + 1.0 + index * 0.34, y, 0.08)

    def port(self, layer, net, x1, y1, x2, y2):
        """A port: a pin shape and its label on metal, in the top cell."""
        self.box(layer, x1, y1, x2, y2)
        self.box(f"{layer}_pin", x1, y1, x2, y2)
        self.top.shapes(self.layers[f"{layer}_text"]).insert(pya.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))

    def write(self, gds):
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        Path(gds).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(gds), options)


def picture(gds, png, width=1200, height=900):
    """A picture of a GDS with the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.load_layer_props(str(KIT_PYTHON.parent / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def area_um2(gds, cell):
    """The area of a cell's bounding box, in um2."""
    layout = pya.Layout()
    layout.read(str(gds))
    box = layout.cell(cell).dbbox()
    return box.width() * box.height()
