"""Layout of the first integrator's switched-capacitor network on IHP SG13G2, from the kit's PCells."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pya  # noqa: E402
from kit import ROOT, Canvas, area_um2, picture  # noqa: E402

# The a side is drawn left of x = 0 and the b side is its mirror image, with these nets exchanged
MIRROR = {"ta": "tb", "ba": "bb", "tra": "trb", "bra": "brb", "suma": "sumb", "x1p": "x1n", "inp": "inn",
          "x2n": "x2p", "dacp": "dacn", "dacpb": "dacnb"}
MIRROR.update({value: key for key, value in list(MIRROR.items())})
CLOCKS = {"ph1", "ph1b", "ph1d", "ph1db", "ph2", "ph2b", "ph2d", "ph2db", "dacp", "dacpb", "dacn", "dacnb",
          "rsti", "rstib"}
PORTS = ("inp inn x2p x2n vrefp vrefn vcm vcmi suma sumb x1p x1n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db"
         " dacp dacpb dacn dacnb rsti rstib vdd vss").split()

# The plates' own nets are labelled too, so that a netlist of a faulty drawing still names them for the
# model, which reads each capacitor by its nets.
PLATE_NETS = "ta tb ba bb tra trb bra brb".split()

# Capacitor array, a side from the centre outward (columns) and from the bottom up (rows)
UNIT_SIDE = 9.1
PLATES = {"ia": ("suma", "x1p"), "ib": ("sumb", "x1n"), "sa": ("ta", "ba"), "sb": ("tb", "bb")}
ARRAY = [
    "ia ib ia ib",
    "sb ib sa ia",
    "ib ia ia ib",
    "sa ib sb ia",
    "ia ib ia ib",
]
RESONATOR = ("tra", "bra", 2.8)

# Switch rows from the bottom up, each listed from the centre outward. Sshort and Sjoin sit across the
# centre line, half of their fingers on each side.
SHARED = ("short", "join")
SWITCH_ROWS = [
    ("n", "join rna rpa ina"),
    ("n", "short xa cra tra ta vra va resa"),
    ("p", "ina"),
    ("p", "short join rna rpa xa cra tra ta vra va resa"),
]
MOST_FINGERS = 16

# Each b side switch is drawn as the mirror of its a side twin. The DAC gates change places, because Srpb
# has the size of Srna and Srnb that of Srpa.
TWINS = {"inb": "ina", "rpb": "rna", "rnb": "rpa", "xb": "xa", "crb": "cra", "tb": "ta", "vb": "va",
         "trb": "tra", "vrb": "vra", "resb": "resa"}

# Nets that sit at the virtual ground or at vcmi in both phases, and nets that the sources and the OTA
# drive. Coupling from a driven net onto a quiet one adds to Cs1, Ci1 or Cr, so the two groups are routed
# apart with a DC net between them.
QUIET_A = ["suma", "tra", "ta"]
DRIVEN_A = ["inp", "x2n", "bra", "ba", "x1p"]
DC = ["vss", "vdd", "vcm", "vrefn", "vrefp", "vcmi"]

# Trunks of the left edge from the inside out, mirrored on the right: those that reach the capacitors,
# with vss between the quiet and the driven ones, then the nets of the switch rows alone
TALL_TRUNKS = ["suma", "ta", "tra", "vss", "x1p", "ba", "bra"]
LOW_TRUNKS = ["vcmi", "vcm", "vrefp", "vrefn", "inp", "x2n", "ph2", "ph2b", "ph2d", "ph2db", "ph1", "ph1b",
              "ph1d", "ph1db", "dacp", "dacpb", "rsti", "rstib", "vdd"]

# Drawing pitches in um
CENTRE_GAP = 1.0
UNIT_GAP = 0.8
CAPACITOR_GAP = 1.2
DUMMY_GAP = 2.0
FINGER_PITCH = 0.51
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.7
TRUNK_WIDTH = 0.3
SUPPLY_TRUNK_WIDTH = 1.0
TRUNK_GAP = 1.0
LOW_TRUNK_GAP = 0.6
RING_MARGIN = 2.0
RING_WIDTH = 0.6
BRIDGE_WIDTH = 2.0


def switches():
    """Transmission gates of the schematic: name without the X S prefix, terminals a and b, gates, sizes."""
    found = {}
    for line in (ROOT / "spice/int1_network.spice").read_text().splitlines():
        match = re.match(r"XS(\w+) (\w+) (\w+) (\w+) (\w+) vdd vss tgate wn=([\d.]+)u wp=([\d.]+)u", line)
        if match:
            name, a, b, enable, enable_bar, wn, wp = match.groups()
            found[name] = (a, b, enable, enable_bar, float(wn), float(wp))
    return found


def fingers(width):
    """Fingers of one half of a switch and their width, as spice/tgate.spice counts them."""
    count = max(1, math.floor(width / 2 + 0.5))
    return count, round(width / count, 2)


def split(count):
    """A device's fingers over as few PCells as MOST_FINGERS allows, as evenly as possible."""
    cells = math.ceil(count / MOST_FINGERS)
    return [count // cells + (1 if index < count % cells else 0) for index in range(cells)]


class Side:
    """Drawing in outward coordinates u >= 0 from a row's base: x = -u on the a side, and x = u with the nets
    exchanged on the b side."""

    def __init__(self, canvas, sign):
        self.canvas = canvas
        self.sign = sign
        self.base = 0.0
        self.stubs = []

    def net(self, name):
        return MIRROR.get(name, name) if self.sign > 0 else name

    def box(self, layer, u1, y1, u2, y2):
        self.canvas.box(layer, self.sign * u1, y1 + self.base, self.sign * u2, y2 + self.base)

    def square(self, layer, u, y, half):
        self.canvas.square(layer, self.sign * u, y + self.base, half)

    def stack(self, u, y, lower, upper):
        self.canvas.stack(self.sign * u, y + self.base, lower, upper)

    def stub(self, u, y, net):
        self.stubs.append((self.sign * u, y + self.base, self.net(net)))

    def pcell(self, name, u, **params):
        # The a side's instances are mirrored about the y axis.
        canvas = self.canvas
        key = (name, tuple(sorted(params.items())))
        if key not in canvas.pcells:
            canvas.pcells[key] = canvas.layout.create_cell(name, "SG13_dev", params)
        cell = canvas.pcells[key]
        mirrored = self.sign < 0
        transform = pya.DTrans(2 if mirrored else 0, mirrored, self.sign * u, self.base)
        canvas.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
        return cell

    # One PCell of a switch, even diffusions to a and odd ones to b

    def mos(self, u, polarity, count, finger, nets):
        cell = self.pcell("nmos" if polarity == "n" else "pmos", u,
                          w=f"{count * finger:.2f}u", l="0.13u", ng=str(count))
        active = max(self.canvas.shapes_of(cell, "activ"), key=lambda box: box.width())
        height, width = active.height(), active.width()
        strips = [u + 0.15 + index * FINGER_PITCH for index in range(count + 1)]
        gate = u + 0.15 + 2 * FINGER_PITCH
        right = max(u + width, gate + 0.2)

        # a: strips down to a bar below the active
        for centre in strips[::2]:
            self.box("metal1", centre - 0.08, -0.40, centre + 0.08, 0.05)
        self.box("metal1", u, -0.70, u + width, -0.40)

        # b: Via1 on each strip, joined on Metal2 across the middle
        for centre in strips[1::2]:
            self.box("metal1", centre - 0.105, height / 2 - 0.145, centre + 0.105, height / 2 + 0.145)
            self.square("via1", centre, height / 2, 0.095)
        # a lone b strip gets a tall pad to meet the Metal2 minimum area
        last, reach = strips[1::2][-1], 0.145 if count > 2 else 0.26
        self.box("metal2", strips[1] - 0.145, height / 2 - reach, last + 0.145, height / 2 + reach)

        # gate bar above, long enough for the gate stub beside a single finger
        self.box("poly", u, height + 0.18, right, height + 0.50)
        contacts = int((right - u - 0.30) / 0.34) + 1
        first = (u + right) / 2 - (contacts - 1) * 0.17
        for index in range(contacts):
            self.square("cont", first + index * 0.34, height + 0.34, 0.08)
        self.box("metal1", u, height + 0.19, right, height + 0.49)

        a, b, enable = nets
        for centre, level, lower, net in ((strips[0], -0.55, 1, a), (strips[1], height / 2, 2, b),
                                          (gate, height + 0.34, 1, enable)):
            self.stack(centre, level, lower, 3)
            self.stub(centre, level, net)
        return right, height + 0.50

    # One MIM unit with its top plate brought out above it and its bottom plate below, or turned round
    # when flipped so that the plates of two facing rows land at different places

    def capacitor(self, u, side, plates=None, flipped=False):
        self.pcell("cmim", u, w=f"{side:.2f}u", l=f"{side:.2f}u")

        def place(x, y):
            return (2 * u + side - x, side - y) if flipped else (x, y)

        def box(layer, x1, y1, x2, y2):
            self.box(layer, *place(x1, y1), *place(x2, y2))

        centre, level = u + side - 1.31, side + 1.9
        box("topmetal1", centre - 0.82, side - 0.6, centre + 0.82, side + 2.9)
        box("metal5", centre - 0.45, level - 0.45, centre + 1.15, level + 0.45)
        self.square("topvia1", *place(centre, level), 0.21)

        # a dummy's top plate lands on its own bottom plate
        if plates is None:
            box("metal5", centre - 0.45, side, centre + 1.15, level)
            return
        top, bottom = plates
        for x, y, net in ((centre + 0.75, level, top), (u + 0.3, -1.0, bottom)):
            self.stack(*place(x, y), 3, 5)
            self.stub(*place(x, y), net)
        box("metal5", u, -1.3, u + 0.6, -0.5)


def mirrored(group, nets):
    """The a side's nets of a group in their order, then their b partners in reverse."""
    side_a = [net for net in group if net in nets]
    return side_a + [MIRROR[net] for net in reversed(side_a)]


def quiet_block(nets):
    """Quiet nets between two vss shields, the summing nodes two tracks apart and never beside a shield."""
    side_a = [net for net in QUIET_A if net in nets]
    if not side_a:
        return []
    side_a += [None] * (2 - len(side_a))
    return ["shield"] + side_a[::-1] + [None, None] + [MIRROR.get(net) for net in side_a] + ["shield"]


def switch_order(nets):
    """Clocks nearest the gates, a free track, driven nets, DC nets, then the quiet nets."""
    clocks = sorted(net for net in nets if net in CLOCKS)
    steady = [net for net in DC if net in nets and net != "vss"]
    quiet = quiet_block(nets)
    ground = ["vss"] if "vss" in nets and not quiet else []
    return clocks + [None] + mirrored(DRIVEN_A, nets) + steady + quiet + ground


def capacitor_order(nets):
    """A capacitor channel holds either top plates (quiet) or bottom plates (driven)."""
    return quiet_block(nets) + mirrored(DRIVEN_A[::-1], nets)


def tie(canvas, base, half, polarity):
    """A tap strip below a switch row across both sides, reached at both ends."""
    canvas.box("activ", -half - 1.0, base - 1.65, half + 1.0, base - 1.15)
    if polarity == "n":
        canvas.box("psd", -half - 1.1, base - 1.75, half + 1.1, base - 1.05)
    count = int((2 * half + 2.0 - 0.30) / 0.34) + 1
    for index in range(count):
        canvas.square("cont", (index - (count - 1) / 2) * 0.34, base - 1.40, 0.08)
    canvas.box("metal1", -half - 1.0, base - 1.55, half + 1.0, base - 1.25)
    supply = "vss" if polarity == "n" else "vdd"
    for x in (-half - 0.6, half + 0.6):
        canvas.stack(x, base - 1.40, 1, 3)
    return [(-half - 0.6, base - 1.40, supply), (half + 0.6, base - 1.40, supply)]


def draw():
    canvas = Canvas("int1_network")
    sides = (Side(canvas, -1), Side(canvas, 1))
    gates = switches()
    drawn = {name: [0, 0] for name in gates}
    channels = []

    def channel(order, y, stubs=()):
        """Tracks from y up; returns the top of the channel."""
        tracks = [("vss" if net == "shield" else net, y + index * TRACK_PITCH)
                  for index, net in enumerate(order) if net]
        channels.append({"stubs": list(stubs), "tracks": tracks})
        return y + (len(order) - 1) * TRACK_PITCH + TRACK_WIDTH / 2

    # Switch rows, each side outward from the centre, with a channel above each
    base, extent = 0.0, 0.0
    for polarity, text in SWITCH_ROWS:
        height, half = 0.0, 0.0
        for side in sides:
            side.base, side.stubs, u = base, [], CENTRE_GAP
            for name in text.split():
                a, b, enable, enable_bar, wn, wp = gates[name]
                count, finger = fingers(wn if polarity == "n" else wp)
                if name in SHARED:
                    count //= 2
                for part in split(count):
                    right, top = side.mos(u, polarity, part, finger,
                                          (a, b, enable if polarity == "n" else enable_bar))
                    u, height = right + UNIT_GAP, max(height, top)
                    if side.sign < 0:
                        drawn[name][polarity == "p"] += part * (2 if name in SHARED else 1)
            half = u - UNIT_GAP
        stubs = sides[0].stubs + sides[1].stubs + tie(canvas, base, half, polarity)
        if polarity == "p":
            canvas.box("nwell", -half - 1.3, base - 1.9, half + 1.3, base + height + 0.31)
            canvas.box("psd", -half - 0.2, base - 0.3, half + 0.2, base + height + 0.3)
        extent = max(extent, half + 1.1)
        order = switch_order(dict.fromkeys(net for _, _, net in stubs))
        base = channel(order, base + height + 0.8, stubs) + 2.05

    # Every finger of the schematic drawn exactly once, the b side's as the mirror of its twin
    for name, (a, b, enable, enable_bar, wn, wp) in gates.items():
        twin = TWINS.get(name, name)
        nets = [MIRROR.get(net, net) for net in gates[twin][:4]] if twin != name else [a, b, enable, enable_bar]
        want = [fingers(wn)[0], fingers(wp)[0]]
        if drawn[twin] != want or nets != [a, b, enable, enable_bar]:
            raise SystemExit(f"S{name}: {drawn[twin]} fingers drawn on {nets}, {want} wanted")

    # Cra and Crb, then the capacitor array inside its ring of dummies, from the bottom up. Every other
    # array row is flipped, so that two rows share each channel of top plates and each of bottom plates.
    pitch = UNIT_SIDE + 1.2 + CAPACITOR_GAP
    columns = len(ARRAY[0].split()) + 1
    first = CAPACITOR_GAP / 2 + 0.6
    outer = first + (columns - 1) * pitch
    rows = [([(CENTRE_GAP + 0.6, RESONATOR[2], RESONATOR[:2])], False), ([], False)]
    rows += [([(first + column * pitch, UNIT_SIDE, PLATES[token]) for column, token in enumerate(text.split())],
              number % 2 == 1) for number, text in enumerate(ARRAY)]
    rows.append(([], False))
    y, facing, levels = base - 2.05, ([], []), []
    for units, flipped in rows:
        top_nets = [plates[0] for _, _, plates in units]
        bottom_nets = [plates[1] for _, _, plates in units]
        lower = top_nets if flipped else bottom_nets
        order = capacitor_order(facing[0] + lower)
        if order:
            y = channel(order, y + 0.8, facing[1]) + 0.8
        size = units[0][1] if units else UNIT_SIDE
        base = y + (2.9 if flipped else 1.3 if units else DUMMY_GAP - 0.2)
        levels.append(base)
        for side in sides:
            side.base, side.stubs = base, []
            for u, _, plates in units:
                side.capacitor(u, size, plates, flipped)
            for column in range(len(units) if size == UNIT_SIDE else columns, columns):
                side.capacitor(first + column * pitch, UNIT_SIDE)
        stubs = sides[0].stubs + sides[1].stubs
        if order:
            channels[-1]["stubs"] += [stub for stub in stubs if stub[1] < base + size / 2]
        facing = (bottom_nets if flipped else top_nets, [stub for stub in stubs if stub[1] > base + size / 2])
        y = base + size + (1.3 if flipped else 2.9)
    extent = max(extent, outer + UNIT_SIDE + 0.6)
    dummies = levels[1:2] + levels[-1:]

    # Dummies joined on Metal5 along the outer rows and up the outer columns
    for side in sides:
        side.base = 0.0
        for level in dummies:
            side.box("metal5", 0.0, level + UNIT_SIDE / 2 - BRIDGE_WIDTH / 2, outer + UNIT_SIDE,
                     level + UNIT_SIDE / 2 + BRIDGE_WIDTH / 2)
        side.box("metal5", outer - 0.6, dummies[0], outer - 0.6 + BRIDGE_WIDTH, dummies[-1] + UNIT_SIDE)

    route(canvas, channels, extent, dummies[0] + UNIT_SIDE / 2, outer + UNIT_SIDE + 0.6, y)
    return canvas


def route(canvas, rows, extent, dummy_level, dummy_edge, top_edge):
    """Stubs to their channel tracks, tracks out to Metal4 trunks at both edges, the dummies and the
    substrate ring to vss, and the port labels."""
    rows_of = {}
    for index, row in enumerate(rows):
        for net, _ in row["tracks"]:
            rows_of.setdefault(net, set()).add(index)
    trunked = {net for net in rows_of if len(rows_of[net]) > 1 or net in PORTS}

    # trunk places, the b side's mirrored
    trunks = {}
    x = extent + 2.0
    for group, gap in ((TALL_TRUNKS, TRUNK_GAP), (LOW_TRUNKS, LOW_TRUNK_GAP)):
        for net in group:
            if net not in trunked:
                continue
            width = SUPPLY_TRUNK_WIDTH if net in ("vdd", "vss") else TRUNK_WIDTH
            centre = x + width / 2
            trunks.setdefault(net, []).append((-centre, width))
            trunks.setdefault(MIRROR.get(net, net), []).append((centre, width))
            x += width + gap
    outside = x
    missing = trunked - set(trunks)
    if missing:
        raise SystemExit(f"no trunk for {sorted(missing)}")

    # a stub joins the first track of its net
    labelled = set()
    for row in rows:
        spans = {track: [] for track in row["tracks"]}
        for x, y, net in row["stubs"]:
            track = next(track for track in row["tracks"] if track[0] == net)
            canvas.box("metal3", x - 0.1, y, x + 0.1, track[1])
            canvas.stack(x, track[1], 2, 3)
            spans[track].append(x)
        for (net, track), xs in spans.items():
            for x, _ in trunks.get(net, []):
                xs.append(x)
                canvas.stack(x, track, 2, 4)
            canvas.box("metal2", min(xs) - 0.145, track - TRACK_WIDTH / 2, max(xs) + 0.145,
                       track + TRACK_WIDTH / 2)
            if net in PLATE_NETS and net not in labelled and xs:
                canvas.port("metal2", net, min(xs) - 0.145, track - TRACK_WIDTH / 2, min(xs) + 0.145,
                            track + TRACK_WIDTH / 2)
                labelled.add(net)

    # Substrate ring around the block
    bottom = -1.9 - RING_MARGIN
    top = top_edge + RING_MARGIN
    right = outside + RING_MARGIN
    for layer, grow in (("activ", 0.0), ("metal1", -0.05), ("psd", 0.1)):
        outer = pya.DBox(-right - grow, bottom - grow, right + grow, top + grow)
        inner = pya.DBox(-right + RING_WIDTH + grow, bottom + RING_WIDTH + grow,
                         right - RING_WIDTH - grow, top - RING_WIDTH - grow)
        ring = pya.Region(outer.to_itype(canvas.layout.dbu)) - pya.Region(inner.to_itype(canvas.layout.dbu))
        canvas.top.shapes(canvas.layers[layer]).insert(ring)
    middle = RING_WIDTH / 2
    for index in range(int((top - bottom - 1.0) / 0.34)):
        for x in (-right + middle, right - middle):
            canvas.square("cont", x, bottom + 0.5 + index * 0.34, 0.08)
    count = int((2 * right - 2.0) / 0.34)
    for index in range(count):
        for y in (bottom + middle, top - middle):
            canvas.square("cont", (index - (count - 1) / 2) * 0.34, y, 0.08)

    # Trunks; vss also down to the ring and up to the dummies
    for net, places in trunks.items():
        levels = [y for row in rows for name, y in row["tracks"] if name == net]
        for x, width in places:
            low, high = min(levels), max(levels)
            if net == "vss":
                low = bottom + middle
                canvas.stack(x, low, 1, 4)
                high = max(high, dummy_level)
                canvas.box("metal5", x, dummy_level - BRIDGE_WIDTH / 2, math.copysign(dummy_edge, x),
                           dummy_level + BRIDGE_WIDTH / 2)
                canvas.stack(x, dummy_level, 4, 5)
            canvas.box("metal4", x - width / 2, low - 0.3, x + width / 2, high + 0.3)
            if net in PORTS and net not in labelled:
                canvas.port("metal4", net, x - width / 2, high - 0.145, x + width / 2, high + 0.145)
                labelled.add(net)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the first integrator's network and write it as GDS.")
    parser.add_argument("gds", help="output GDS file")
    parser.add_argument("--png", help="also write a picture of the layout here")
    arguments = parser.parse_args(argv)
    canvas = draw()
    canvas.write(arguments.gds)
    print(f"int1_network area {area_um2(arguments.gds, 'int1_network'):.0f} um2")
    if arguments.png:
        picture(arguments.gds, arguments.png)


if __name__ == "__main__":
    main()
