"""Layout of the second integrator's switched-capacitor network on IHP SG13G2, from the kit's PCells."""

import argparse
import math
import re

from kit import ROOT, Canvas, area_um2, picture, pya

# Capacitor array: two rows of 14 unit capacitors, a and b interleaved, in a ring of dummies.
# Column 13 - c holds the other side's unit of the same capacitor as column c, and row 1 the other side's
# unit of row 0, so every capacitor of either side has its centroid in the middle of the array.
UNITS = {"Ia": ("suma", "x2p"), "Ib": ("sumb", "x2n"), "Xa": ("ta", "ba"), "Xb": ("tb", "bb"),
         "Da": ("ta", "da"), "Db": ("tb", "db")}
ARRAY = [
    "Ia Xb Ib Da Ia Xb Ib Ia Xa Ib Db Ia Xa Ib",
    "Ib Xa Ia Db Ib Xa Ia Ib Xb Ia Da Ib Xb Ia",
]
SIDE = 9.1
PLATE_RIM = 0.6
PITCH = 11.3
SPINE = 7.2

# Switch columns from the middle outward: a side and its mirror partner on the b side.
# Srpa and Srnb have the same sizes and the same reference, as do Srna and Srpb.
# The summing-node and top-plate switches come first, so that those tracks run under no output strap.
COLUMNS = [("Sresa", "Sresb"), ("Sva", "Svb"), ("Sta", "Stb"), ("join", "join"), ("Srna", "Srpb"),
           ("Srpa", "Srnb"), ("Sdca", "Sdcb"), ("Sxca", "Sxcb"), ("Sxa", "Sxb")]
COLUMN_GAP = 1.0
CENTRE_HALF = 6.7
FINGER = 2.0
FINGER_PITCH = 0.51
MAX_FINGERS = 8

# Channels: nets from the row outward, a and b nets sharing a level on their own halves
SIGNAL_LEVELS = [("x1p", "x1n"), ("ba", "bb"), ("da", "db"), ("x2p",), ("x2n",), ("vrefp",), ("vrefn",),
                 ("vcm",), ("vcmi",), ("ta", "tb"), ("suma", "sumb")]
N_CLOCKS = ["rsti", "ph1", "ph2", "ph1d", "ph2d", "dacp", "dacn"]
P_CLOCKS = ["rstib", "ph1b", "ph2b", "ph1db", "ph2db", "dacpb", "dacnb"]
# Coupling from a top-plate net (ta, suma) to a bottom-plate net adds to a capacitor of its side, so the two
# groups are kept apart by grounded shields, and the two sides' summing nodes by an empty gap.
CAP_LEVELS = ["x2p", "ba", "da", "shield_a", "ta", "suma", None, None, "sumb", "tb", "shield_b", "db", "bb", "x2n"]
SPINE_NETS = ["suma", "ta", "shield_a", "da", "ba", "x2p"]
MIRROR = {"suma": "sumb", "ta": "tb", "shield_a": "shield_b", "da": "db", "ba": "bb", "x2p": "x2n"}
SHIELDS = ("shield_a", "shield_b")

# Heights in um: the NMOS active starts at 0
SIGNAL_BASE = 2.6
TRACK_PITCH = 0.7
PMOS_TOP = 12.2
CLOCK_BASE = 2.2
CAP_TRACK_PITCH = 0.9
RING_WIDTH = 0.6
RING_MARGIN = 1.5


def switches():
    """Every tgate of the schematic: nets a, b, en, enb and the NMOS and PMOS finger counts."""
    found = {}
    text = (ROOT / "spice/int2_network.spice").read_text()
    for line in text.splitlines():
        match = re.match(r"X(S\w+) (\w+) (\w+) (\w+) (\w+) vdd vss tgate wn=([\d.]+)u wp=([\d.]+)u", line)
        if match:
            name, a, b, en, enb, wn, wp = match.groups()
            found[name] = (a, b, en, enb, max(1, round(float(wn) / FINGER)), max(1, round(float(wp) / FINGER)))
    return found


def chunks(fingers):
    count = math.ceil(fingers / MAX_FINGERS)
    return [fingers // count + (1 if index < fingers % count else 0) for index in range(count)]


class Network(Canvas):
    def __init__(self):
        super().__init__("int2_network")
        self.stubs, self.lines, self.gate_lines = {}, {}, []

    def stub(self, channel, net, x):
        self.stubs.setdefault((channel, net), []).append(x)

    # Switches: abutted PCells sharing their end diffusions, a on even strips and b on odd ones

    def group(self, polarity, origin, fingers, nets, stub_strips):
        """One switch half. v runs from the gate side of the active (0) to the channel side (2)."""
        if polarity == "n":
            level = lambda v: v
            bottom = 0.0
        else:
            level = lambda v: PMOS_TOP - v
            bottom = PMOS_TOP - FINGER
        box = lambda layer, x1, v1, x2, v2: self.box(layer, x1, level(v1), x2, level(v2))

        offset = 0
        for count in chunks(fingers):
            self.pcell("nmos" if polarity == "n" else "pmos", origin + offset * FINGER_PITCH, bottom,
                       w=f"{count * FINGER:.2f}u", l="0.13u", ng=str(count))
            offset += count
        strips = [round(origin + 0.15 + index * FINGER_PITCH, 3) for index in range(fingers + 1)]
        right = strips[-1] + 0.15

        # a and b straps on Metal2 over the active
        a, b, gate = nets
        for parity, v in ((0, 0.5), (1, 1.5)):
            chosen = strips[parity::2]
            for x in chosen:
                box("metal1", x - 0.105, v - 0.145, x + 0.105, v + 0.145)
                self.square("via1", x, level(v), 0.095)
            # A strap over one strip is stretched to Metal2's minimum area.
            reach = max(0.145, 0.25 - (chosen[-1] - chosen[0]) / 2)
            box("metal2", chosen[0] - reach, v - 0.15, chosen[-1] + reach, v + 0.15)

        # gate bar
        box("poly", origin, -0.50, right, -0.18)
        count = int((right - origin - 0.30) / 0.34) + 1
        first = (origin + right) / 2 - (count - 1) * 0.17
        for index in range(count):
            self.square("cont", first + index * 0.34, level(-0.34), 0.08)
        box("metal1", origin, -0.49, right, -0.19)
        middle = (origin + right) / 2
        self.stack(middle, level(-0.34), 1, 3)
        self.stub(f"{polarity}clock", gate, middle)
        self.gate_lines.append((middle, level(-0.34), gate))

        # the a and b lines cross the signal channel to the other half's straps
        for strip, v, net in ((stub_strips[0], 0.5, a), (stub_strips[1], 1.5, b)):
            x = strips[strip]
            self.stack(x, level(v), 2, 3)
            self.lines.setdefault((x, net), []).append(level(v))
        return origin, right

    def switch(self, origin, side, nets, fingers, centred=False):
        """The NMOS and PMOS halves of one switch, aligned on the strips that carry their lines."""
        a, b, en, enb = nets
        spans = []
        for polarity, count, gate in (("n", fingers[0], en), ("p", fingers[1], enb)):
            width = count * FINGER_PITCH + 0.3
            if centred:
                # The lines sit on the middle strip and the one to its right.
                start, strips = -width / 2, (count // 2, count // 2 + 1)
            elif side == "a":
                start, strips = origin, (0, 1)
            else:
                start, strips = origin - width, (count, count - 1)
            spans.append(self.group(polarity, start, count, (a, b, gate), strips))
        return min(span[0] for span in spans), max(span[1] for span in spans)


def place_switches(network):
    found = switches()
    join = found.pop("Sjoin")
    half = (join[4] // 2, join[5] // 2)
    extents = []

    a, b, en, enb, wn, wp = found.pop("Sshort")
    extents.append(network.switch(0.0, "a", (a, b, en, enb), (wn, wp), centred=True))

    left, right = -CENTRE_HALF - COLUMN_GAP, CENTRE_HALF + COLUMN_GAP
    for name_a, name_b in COLUMNS:
        if name_a == "join":
            # Each half of the join gate is drawn as its own switch, the b half with x2n outermost.
            switch_a = join[:4] + half
            switch_b = (join[1], join[0]) + join[2:4] + half
        else:
            switch_a, switch_b = found.pop(name_a), found.pop(name_b)
        if switch_a[4:] != switch_b[4:]:
            raise SystemExit(f"{name_a} and {name_b} differ in size")
        width = max(switch_a[4:]) * FINGER_PITCH + 0.3
        span_a = network.switch(left - width, "a", switch_a[:4], switch_a[4:])
        span_b = network.switch(right + width, "b", switch_b[:4], switch_b[4:])
        extents += [span_a, span_b]
        left, right = left - width - COLUMN_GAP, right + width + COLUMN_GAP
    if found:
        raise SystemExit(f"switches not placed: {sorted(found)}")
    return min(span[0] for span in extents), max(span[1] for span in extents)


def cap_x(column):
    """Left edge of the MIM of an array column (-1 and 14 are dummies)."""
    if column <= 6:
        return -SPINE - PLATE_RIM - SIDE - (6 - column) * PITCH
    return SPINE + PLATE_RIM + (column - 7) * PITCH


def draw_capacitor(network, column, bottom, facing, nets):
    """One unit with its plate tabs on the side it faces; nets None makes a dummy tied to vss."""
    x = cap_x(column)
    network.pcell("cmim", x, bottom, w=f"{SIDE}u", l=f"{SIDE}u")
    level = (lambda u: bottom + u) if facing > 0 else (lambda u: bottom + SIDE - u)
    mirrored = column >= 7
    place = (lambda offset: x + SIDE - offset) if mirrored else (lambda offset: x + offset)
    turn = -1 if mirrored else 1
    plate_stub, top_tab = (0.6, 3.0) if facing > 0 else (5.6, 7.0)
    if nets is None:
        plate_stub, top_tab = None, 3.0

    # top plate: a TopMetal1 tab down to a Metal5 island
    centre = place(top_tab)
    network.box("topmetal1", centre - 0.82, level(SIDE - 0.6), centre + 0.82, level(SIDE + 2.9))
    network.square("topvia1", centre, level(SIDE + 1.9), 0.21)
    island = (centre - 0.45 * turn, centre + 1.15 * turn)
    if nets is None:
        network.box("metal5", island[0], level(SIDE + 0.5), island[1], level(SIDE + 2.35))
        return []
    network.box("metal5", island[0], level(SIDE + 1.45), island[1], level(SIDE + 2.35))
    top_x = centre + 0.75 * turn
    network.stack(top_x, level(SIDE + 1.9), 4, 5)

    # bottom plate: a Metal5 tab off the plate
    plate_x = place(plate_stub)
    network.box("metal5", plate_x - 0.3, level(SIDE + 0.5), plate_x + 0.3, level(SIDE + 1.3))
    network.stack(plate_x, level(SIDE + 1.0), 4, 5)
    return [(top_x, level(SIDE + 1.9), nets[0]), (plate_x, level(SIDE + 1.0), nets[1])]


def draw():
    network = Network()
    row_left, row_right = place_switches(network)

    # Signal channel: the a and b lines of both rows, cut where they meet their tracks
    signal_level = {}
    for index, nets in enumerate(SIGNAL_LEVELS):
        for net in nets:
            signal_level[net] = SIGNAL_BASE + index * TRACK_PITCH
    for (x, net), ends in network.lines.items():
        if len(ends) != 2:
            raise SystemExit(f"line of {net} at {x:.2f} has {len(ends)} ends")
        network.box("metal3", x - 0.1, min(ends), x + 0.1, max(ends))
        network.stack(x, signal_level[net], 2, 3)
        network.stub("signal", net, x)

    # Clock channels below the NMOS row and above the PMOS row
    clock_level = {}
    for index, net in enumerate(N_CLOCKS):
        clock_level[net] = -CLOCK_BASE - index * TRACK_PITCH
    for index, net in enumerate(P_CLOCKS):
        clock_level[net] = PMOS_TOP + CLOCK_BASE + 0.2 + index * TRACK_PITCH
    for x, y, net in network.gate_lines:
        network.box("metal3", x - 0.1, y, x + 0.1, clock_level[net])
        network.stack(x, clock_level[net], 2, 3)

    # Capacitor rows: dummy row, row 0 facing up, the channel, row 1 facing down, dummy row
    clock_top = max(clock_level.values())
    dummy_low = clock_top + 2.2
    row0 = dummy_low + PITCH
    channel = row0 + SIDE + 2.9 + 0.7
    cap_level = {net: channel + index * CAP_TRACK_PITCH for index, net in enumerate(CAP_LEVELS) if net}
    row1 = max(cap_level.values()) + 0.7 + 2.9
    dummy_high = row1 + PITCH
    rows = [(dummy_low, -1, None), (row0, 1, ARRAY[0]), (row1, -1, ARRAY[1]), (dummy_high, 1, None)]

    centroids = {}
    for bottom, facing, labels in rows:
        tokens = labels.split() if labels else []
        for column in range(-1, 15):
            if labels and 0 <= column <= 13:
                token = tokens[column]
                centroids.setdefault(token, []).append((column, bottom))
                for x, y, net in draw_capacitor(network, column, bottom, facing, UNITS[token]):
                    network.box("metal4", x - 0.15, y, x + 0.15, cap_level[net])
                    network.stack(x, cap_level[net], 3, 4)
                    network.stub("cap", net, x)
            else:
                draw_capacitor(network, column, bottom, facing, None)

    # Every capacitor of either side centred on the array
    middle = (6.5, (row0 + row1) / 2)
    for token, places in centroids.items():
        columns = sum(place[0] for place in places) / len(places)
        heights = sum(place[1] for place in places) / len(places)
        if abs(columns - middle[0]) > 1e-9 or abs(heights - middle[1]) > 1e-6:
            raise SystemExit(f"{token} is off centre")

    # Dummy plates joined on Metal5 around the array
    left_edge, right_edge = cap_x(-1) - PLATE_RIM, cap_x(14) + SIDE + PLATE_RIM
    for bottom in (dummy_low, dummy_high):
        network.box("metal5", left_edge, bottom + 4.0, right_edge, bottom + 5.0)
    for x in (left_edge, right_edge - 1.0):
        network.box("metal5", x, dummy_low + 4.0, x + 1.0, dummy_high + 5.0)

    # Spine: Metal4 trunks from the signal channel up to the capacitor channel
    trunks = {}
    for index, net in enumerate(SPINE_NETS):
        for name, x in ((net, -2.0 - 0.8 * index), (MIRROR[net], 2.0 + 0.8 * index)):
            high = cap_level[name]
            if name in SHIELDS:
                low = max(signal_level.values())
            else:
                low = signal_level[name]
                network.stack(x, low, 2, 4)
                network.stub("signal", name, x)
            network.box("metal4", x - 0.15, low - 0.145, x + 0.15, high + 0.145)
            network.stack(x, high, 3, 4)
            network.stub("cap", name, x)
            trunks[name] = x

    # Substrate ring
    ring_left = min(left_edge, row_left) - RING_MARGIN - RING_WIDTH
    ring_right = max(right_edge, row_right) + RING_MARGIN + RING_WIDTH
    ring_bottom = min(clock_level.values()) - 0.15 - RING_MARGIN - RING_WIDTH
    ring_top = dummy_high + SIDE + 2.9 + RING_MARGIN + RING_WIDTH
    network.substrate_ring(ring_left, ring_bottom, ring_right, ring_top, RING_WIDTH)
    middle = RING_WIDTH / 2

    # Dummies and the shield track down to the ring
    for x in (ring_left + middle, ring_right - middle):
        inside = left_edge if x < 0 else right_edge
        for y in (dummy_low + 4.5, dummy_high + 4.5):
            network.box("metal5", min(x, inside), y - 0.5, max(x, inside), y + 0.5)
            network.stack(x, y, 1, 5)
    for x in (left_edge + 0.5, right_edge - 0.5):
        for shield in SHIELDS:
            network.stack(x, cap_level[shield], 3, 5)
            network.stub("cap", shield, x)

    # Row ties: a ptap strip under the NMOS gates, to the ring, and an ntap strip over the PMOS gates
    tie_left, tie_right = row_left - 1.0, row_right + 1.0
    count = int((tie_right - tie_left - 0.30) / 0.34) + 1
    for low, polarity in ((-1.65, "n"), (PMOS_TOP + 1.15, "p")):
        network.box("activ", tie_left, low, tie_right, low + 0.5)
        if polarity == "n":
            network.box("psd", tie_left - 0.1, low - 0.1, tie_right + 0.1, low + 0.6)
            network.box("metal1", ring_left + 0.3, low + 0.1, ring_right - 0.3, low + 0.4)
        else:
            network.box("metal1", tie_left, low + 0.1, tie_right, low + 0.4)
            network.port("metal1", "vdd", tie_left, low + 0.1, tie_left + 1.0, low + 0.4)
        for index in range(count):
            network.square("cont", (tie_left + tie_right) / 2 + (index - (count - 1) / 2) * 0.34, low + 0.25, 0.08)
    network.box("nwell", tie_left - 0.3, PMOS_TOP - FINGER - 0.31, tie_right + 0.3, PMOS_TOP + 1.9)

    # Ports on the left and right ends of the channels, on the trunks, and on the ring
    port_left, port_right = row_left - 0.5, row_right + 0.5
    for net in ("x1p", "vrefp", "vrefn", "vcm", "vcmi"):
        network.stub("signal", net, port_left)
    network.stub("signal", "x1n", port_right)
    for net in N_CLOCKS + P_CLOCKS:
        network.stub("clock", net, port_left)

    # Tracks from end to end of their stubs
    levels = {"signal": signal_level, "cap": cap_level, "clock": clock_level}
    spans = {}
    for (channel, net), xs in network.stubs.items():
        kind = "clock" if channel.endswith("clock") else channel
        key = (kind, net)
        low, high = spans.get(key, (math.inf, -math.inf))
        spans[key] = (min(low, *xs), max(high, *xs))
    for (kind, net), (low, high) in spans.items():
        y = levels[kind][net]
        layer = "metal3" if kind == "cap" else "metal2"
        network.box(layer, low - 0.145, y - 0.15, high + 0.145, y + 0.15)

    # Tracks that share a level must not meet
    for kind in ("signal", "cap"):
        taken = {}
        for (other, net), span in spans.items():
            if other == kind:
                taken.setdefault(round(levels[kind][net], 3), []).append((span, net))
        for entries in taken.values():
            entries.sort()
            for (first, name), (second, other_name) in zip(entries, entries[1:]):
                if second[0] - first[1] < 0.29 + 0.21:
                    raise SystemExit(f"{name} and {other_name} meet on one level")

    for net in ("x1p", "vrefp", "vrefn", "vcm", "vcmi"):
        y = signal_level[net]
        network.port("metal2", net, port_left - 0.145, y - 0.15, port_left + 0.855, y + 0.15)
    y = signal_level["x1n"]
    network.port("metal2", "x1n", port_right - 0.855, y - 0.15, port_right + 0.145, y + 0.15)
    for net in N_CLOCKS + P_CLOCKS:
        y = clock_level[net]
        network.port("metal2", net, port_left - 0.145, y - 0.15, port_left + 0.855, y + 0.15)
    for net in ("suma", "sumb", "x2p", "x2n"):
        x = trunks[net]
        network.port("metal4", net, x - 0.15, clock_top + 0.6, x + 0.15, clock_top + 1.4)

    # The plates' own nets are labelled too, so that a netlist of a faulty drawing still names them for the
    # model, which reads each capacitor by its nets.
    for net in ("ta", "tb", "ba", "bb", "da", "db"):
        x = trunks[net]
        network.port("metal4", net, x - 0.15, clock_top + 0.6, x + 0.15, clock_top + 1.4)
    network.port("metal1", "vss", ring_left + 2.0, ring_bottom + 0.05, ring_left + 4.0, ring_bottom + RING_WIDTH - 0.05)
    return network


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the second integrator's capacitor network as GDS.")
    parser.add_argument("gds", help="output GDS file")
    parser.add_argument("--png", help="also write a picture of the layout here")
    arguments = parser.parse_args(argv)
    draw().write(arguments.gds)
    if arguments.png:
        picture(arguments.gds, arguments.png)
    print(f"int2_network: {area_um2(arguments.gds, 'int2_network'):.0f} um2")


if __name__ == "__main__":
    main()
