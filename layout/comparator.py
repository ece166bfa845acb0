"""Layout of the StrongARM comparator and its SR latch on IHP SG13G2, from the kit's PCells."""

import argparse
import re

from kit import ROOT, Canvas, area_um2, picture

import pya

# Bands from the bottom up, each a row, a channel of tracks and a second row facing down onto the
# same channel (or none); rows are drawn about x = 0, d is a dummy unit and d:NAME a dummy of NAME's size
BANDS = [
    (("n", "xm0 xm0"), None),
    (("n", "d xm1 xm2 d"), ("n", "d xm2 xm1 d")),
    (("n", "xm11 xm3 xm4 xm13"), ("p", "xm12 xm9 xm7 xm5 xm6 xm8 xm10 xm14")),
    (("n", "xm15 xm24 xm25 xm17 xm18 xm22 xm21 xm30 xm29 xm28"),
     ("p", "xm16 xm27 xm26 xm20 xm19 xm23 d:xm20 xm31 xm32 xm33")),
]

# Fingers in one drawn unit; the pair's units share a drain between two fingers
UNIT_FINGERS = {"xm1": 2, "xm2": 2}

# Left net and its mirror on the right
PAIRS = [("dp", "dn"), ("outn", "outp"), ("set", "clr"), ("q", "qb"), ("setb", "clrb"), ("inp", "inn")]
SHARED = ["vss", "vdd", "tail", "clk"]

# Pairs that may change sides at the axis, and the vss shield row either side of each twist
TWISTED = {"dp", "outn", "inp"}
SHIELD = [(None, 0.0, 0.0)]

# Series nodes joined in Metal1 between neighbouring units
LOCAL = {"sx", "cx", "qx", "qy", "qz"}

# Metal4 trunk columns from the rows outward, left net and right net
TRUNKS = [("dp", "dn"), ("tail", "tail"), ("set", "clr"), ("clk", "clk"), ("vdd", "vdd")]
PORTS = "inp inn clk rst q qb vdd vss".split()

# Drawing pitches in um. The gap at the middle of each row keeps every stub 0.21 um clear of the twists
# on the axis.
UNIT_GAP = 0.5
CENTRE_GAP = 2.9
TAB = 0.51
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.7
TRUNK_WIDTH = 0.3
SUPPLY_TRUNK_WIDTH = 0.6
TRUNK_PITCH = 0.7
TRUNK_OFFSET = 1.4
FACING_GAP = 2.1
BAND_GAP = 1.0
RING_MARGIN = 1.0
RING_WIDTH = 0.6

# Twist geometry. The two crossings sit 0.74 um apart, so their middle Metal3 pads keep the 0.21 um space,
# and the tracks are 1.8 um apart to leave the jogs clear of both.
TWIST_PITCH = 1.8
TWIST_INNER = 0.5
TWIST_OUTER = 1.05
TWIST_RISE = 0.37


def devices():
    """Drain, gate, source, polarity, finger width, length and finger count of each schematic device."""
    found = {}
    for line in (ROOT / "spice/comparator.spice").read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].startswith("xm"):
            continue
        name, drain, gate, source, _, model = fields[:6]
        sizes = dict(re.findall(r"(\w+)=([\d.]+)u", " ".join(fields[6:])))
        fingers = int(re.search(r"ng=(\d+)", line).group(1))
        found[name] = ((drain, gate, source), model[-4], float(sizes["w"]) / fingers, float(sizes["l"]), fingers)
    return found


def mirror(net):
    for left, right in PAIRS:
        if net == left:
            return right
        if net == right:
            return left
    return net


class Comparator(Canvas):
    def __init__(self):
        super().__init__("comparator")
        self.stubs = []
        self.locals = []
        self.level = 2

    def terminal(self, x, y, net):
        """A via stack up to the row's stub metal, and a stub from it to the channel later."""
        self.stack(x, y, 1, self.level)
        self.stubs.append((x, y, net, self.level))

    def mos(self, x, y, polarity, finger, length, fingers, nets, flip, supply):
        """One unit at x, y. A single finger gets its gate contact on a tab beyond the drain; a two-finger
        unit has its drain in the middle. Sources on the row's supply are strapped to the tie strip."""
        drain, gate, source = nets
        dummy = drain == gate == source == supply
        offset = TAB + 0.02 if fingers == 1 and flip else 0.0
        cell = self.pcell("nmos" if polarity == "n" else "pmos", x + offset, y,
                          w=f"{fingers * finger:.2f}u", l=f"{length:.2f}u", ng=str(fingers))
        strips = sorted({round((box.left + box.right) / 2, 3) for box in self.shapes_of(cell, "metal1")})
        strips = [x + offset + centre for centre in strips]
        active = max(self.shapes_of(cell, "activ"), key=lambda box: box.width())
        left, right, height = x + offset + active.left, x + offset + active.right, active.height()

        if fingers == 1:
            drain_x, source_x = (strips[0], strips[1]) if flip else (strips[1], strips[0])
            gates = [strips[0] - TAB] if flip else [strips[1] + TAB]
            sources = [source_x]
            bar = (gates[0] - 0.17, right) if flip else (left, gates[0] + 0.17)
        else:
            drain_x = strips[1]
            sources = [strips[2]] if flip else [strips[0]]
            gates = strips[::2] if source == supply else [strips[0]] if flip else [strips[2]]
            bar = (left, right)
            self.box("metal1", left, y - 0.70, right, y - 0.40)
            for centre in strips[::2]:
                self.box("metal1", centre - 0.08, y - 0.40, centre + 0.08, y + 0.05)
            if source == supply:
                sources = strips[::2]

        # gate bar above the active
        self.box("poly", bar[0], y + height + 0.18, bar[1], y + height + 0.50)
        count = int((bar[1] - bar[0] - 0.30) / 0.34) + 1
        first = (bar[0] + bar[1]) / 2 - (count - 1) * 0.17
        for index in range(count):
            self.square("cont", first + index * 0.34, y + height + 0.34, 0.08)
        self.box("metal1", bar[0], y + height + 0.19, bar[1], y + height + 0.49)

        # a dummy is shorted in Metal1 to the tie strip
        if dummy:
            for centre in strips:
                self.box("metal1", centre - 0.08, y - 1.30, centre + 0.08, y + height + 0.20)
            return height + 0.50

        for centre in gates:
            self.terminal(centre, y + height + 0.34, gate)

        if drain in LOCAL:
            self.locals.append((drain_x, y + height / 2, drain))
        else:
            self.terminal(drain_x, y + height / 2, drain)

        for centre in sources:
            if source == supply:
                self.box("metal1", centre - 0.08, y - 1.30, centre + 0.08, y + 0.05)
            elif source in LOCAL:
                self.locals.append((centre, y + height / 2, source))
            else:
                if fingers == 1:
                    self.box("metal1", centre - 0.08, y - 0.55, centre + 0.08, y + 0.05)
                self.terminal(centre, y - 0.55, source)
        return height + 0.50

    def tie(self, left, right, y, polarity):
        self.box("activ", left - 1.0, y - 1.65, right + 1.0, y - 1.15)
        if polarity == "n":
            self.box("psd", left - 1.1, y - 1.75, right + 1.1, y - 1.05)
        count = int((right - left + 2.0 - 0.30) / 0.34) + 1
        first = (left + right) / 2 - (count - 1) * 0.17
        for index in range(count):
            self.square("cont", first + index * 0.34, y - 1.40, 0.08)
        self.box("metal1", left - 1.0, y - 1.55, right + 1.0, y - 1.25)
        if polarity == "p":
            for x in (left - 0.6, right + 0.6):
                self.terminal(x, y - 1.40, "vdd")

    def join_locals(self):
        """Metal1 between the facing strips of a series node."""
        self.locals.sort()
        for (x1, y1, net1), (x2, y2, net2) in zip(self.locals[::2], self.locals[1::2]):
            if net1 != net2 or abs(y1 - y2) > 0.5:
                raise SystemExit(f"{net1} and {net2} at {x1:.2f} and {x2:.2f} do not face each other")
            level = min(y1, y2)
            self.box("metal1", x1 - 0.08, level - 0.15, x2 + 0.08, level + 0.15)


def plan_channel(points):
    """Rows of track segments (net, low x, high x) for one channel, bottom up, and the twists.

    Shared nets get a track of their own across the axis. A pair whose left net stays left of the axis and
    right net right of it shares one track, split at the axis. A twisted pair has two tracks: each net is on
    the lower one on its own side and on the upper one on the far side, so the two are mirror images. A vss
    shield runs below and above every twist, so the crossing of each net faces the same net at the same
    distance.
    """
    rows, twists, placed = [], [], set()

    def span(xs):
        low, high = min(xs), max(xs)
        if high - low < 0.3:
            # two stubs in line would leave a via pad under the 0.144 um2 minimum area
            high = low + 0.3
        return low, high

    for net in SHARED:
        if net in points:
            xs = points[net] + [-x for x in points[net]]
            rows.append([(net, *span(xs))])
            placed.add(net)

    for left, right in PAIRS:
        ours, theirs = points.get(left, []), points.get(right, [])
        if not ours or not theirs:
            continue
        placed |= {left, right}
        near = [x for x in ours if x < 0] + [-x for x in theirs if x > 0]
        far = [x for x in ours if x > 0] + [-x for x in theirs if x < 0]
        if not far:
            low, high = span(near)
            rows.append([(left, low, high), (right, -high, -low)])
        elif left in TWISTED:
            low, _ = span(near + [-TWIST_INNER])
            _, high = span(far + [TWIST_OUTER])
            if not rows or rows[-1] != SHIELD:
                rows.append(SHIELD)
            twists.append((left, right, len(rows)))
            rows.append([(left, low, -TWIST_INNER), (right, TWIST_INNER, -low)])
            rows.append([(right, -high, -TWIST_OUTER), (left, TWIST_OUTER, high)])
            rows.append(SHIELD)
        else:
            low, high = span(ours + [-x for x in theirs])
            rows.append([(left, low, high)])
            rows.append([(right, -high, -low)])

    for net in points:
        if net not in placed:
            rows.append([(net, *span(points[net]))])

    def track(net, x):
        """The row that a stub of net at x runs to."""
        for index, row in enumerate(rows):
            for name, low, high in row:
                if name == net and net and low - 0.01 <= x <= high + 0.01:
                    return index
        raise SystemExit(f"no track for {net} at {x:.2f}")

    levels = [0.0]
    for index in range(1, len(rows)):
        wide = any(index == first + 1 for _, _, first in twists)
        levels.append(levels[-1] + (TWIST_PITCH if wide else TRACK_PITCH))
    return rows, levels, twists, track


def unit_width(token, sizes):
    fingers = UNIT_FINGERS.get(token, 1)
    active = 0.68 + fingers * sizes[token][3] + (fingers - 1) * 0.38
    return active + (TAB + 0.02 if fingers == 1 else 0.0)


def draw_row(comp, row, base, sizes, drawn):
    """One row of units about x = 0 with its tie strip; returns its half width and height."""
    polarity, text = row
    tokens = text.split()
    supply = "vss" if polarity == "n" else "vdd"
    parts = []
    for index, token in enumerate(tokens):
        flip = index < len(tokens) / 2
        if token == "d":
            beside = tokens[index + 1] if flip else tokens[index - 1]
            parts.append((beside, flip, (supply,) * 3))
        elif token.startswith("d:"):
            parts.append((token[2:], flip, (supply,) * 3))
        else:
            parts.append((token, flip, sizes[token][0]))
            drawn[token] += UNIT_FINGERS.get(token, 1)
    widths = [unit_width(token, sizes) for token, _, _ in parts]
    gaps = [CENTRE_GAP if 2 * (index + 1) == len(parts) else UNIT_GAP for index in range(len(parts))]
    x = -(sum(widths) + sum(gaps[:-1])) / 2
    height = 0.0
    for (token, flip, nets), width, gap in zip(parts, widths, gaps):
        _, kind, finger, length, _ = sizes[token]
        top = comp.mos(x, base, kind, finger, length, UNIT_FINGERS.get(token, 1), nets, flip, supply)
        x += width + gap
        height = max(height, top)
    half = x - gaps[-1]
    comp.tie(-half, half, base, polarity)
    if polarity == "p":
        comp.box("nwell", -half - 1.3, base - 1.9, half + 1.3, base + height + 0.31)
        comp.box("psd", -half - 0.2, base - 0.3, half + 0.2, base + height + 0.3)
    return half, height


def draw_twist(comp, low, high):
    """The change of sides of a twisted pair. Each net jogs up on Metal3 either side of the axis and crosses
    it half on Metal2 and half on Metal4, the left net a little below the middle and the right net a little
    above. The jogs of both run the full height between the two crossings, so the two nets differ only in
    the height of their crossing."""
    middle = (low + high) / 2
    for side, level in ((-1, middle - TWIST_RISE), (1, middle + TWIST_RISE)):
        inner, outer = side * TWIST_INNER, -side * TWIST_OUTER
        comp.box("metal3", inner - 0.1, low, inner + 0.1, middle + TWIST_RISE)
        comp.stack(inner, level, 2, 3)
        comp.box("metal2", min(inner, 0) - 0.1, level - 0.1, max(inner, 0) + 0.1, level + 0.1)
        comp.stack(0, level, 2, 4)
        comp.box("metal4", min(outer, 0) - 0.1, level - 0.1, max(outer, 0) + 0.1, level + 0.1)
        comp.stack(outer, level, 3, 4)
        comp.box("metal3", outer - 0.1, middle - TWIST_RISE, outer + 0.1, high)


def draw():
    comp = Comparator()
    sizes = devices()
    drawn = dict.fromkeys(sizes, 0)

    # Trial drawing of every band at y = 0, for the row widths and the nets of each channel
    half, band_nets = 0.0, []
    for band in BANDS:
        probe = Comparator()
        for row in filter(None, band):
            half = max(half, draw_row(probe, row, 0.0, sizes, dict.fromkeys(sizes, 0))[0])
        band_nets.append({net for _, _, net, _ in probe.stubs})

    # Trunk columns on Metal4, mirrored about the axis
    x = half + TRUNK_OFFSET
    trunks = {}
    for left_net, right_net in TRUNKS:
        width = SUPPLY_TRUNK_WIDTH if left_net == "vdd" else TRUNK_WIDTH
        for net, side in ((left_net, -1), (right_net, 1)):
            trunks.setdefault(net, []).append((side * (x + width / 2), width))
        x += width + TRUNK_PITCH - TRUNK_WIDTH
    edge = x - TRUNK_PITCH + TRUNK_WIDTH
    spread = {net for net in set().union(*band_nets) if sum(net in nets for nets in band_nets) > 1}
    if spread - set(trunks):
        raise SystemExit(f"no trunk for {sorted(spread - set(trunks))}")

    # Bands: the lower row's stubs run up to the channel, the upper row's down
    bands, ties = [], []
    base = 1.9
    for lower, upper in BANDS:
        first_stub = len(comp.stubs)
        _, height = draw_row(comp, lower, base, sizes, drawn)
        ties.append((lower[0], base))
        channel = base + height + 0.8
        probe = Comparator()
        if upper:
            draw_row(probe, upper, 0.0, sizes, dict.fromkeys(sizes, 0))
        points = {}
        for x, _, net, _ in comp.stubs[first_stub:] + probe.stubs:
            points.setdefault(net, []).append(x)
        for net in spread & set(points):
            points[net] += [x for x, _ in trunks[net]]
        rows, levels, twists, track = plan_channel(points)
        top_track = channel + levels[-1]

        # Tracks are on Metal3. The lower row's stubs rise on Metal2 and the upper row's drop on Metal4,
        # so the two never meet where their terminals line up.
        stubs = comp.stubs[first_stub:]
        if upper:
            base = top_track + FACING_GAP
            first_stub, comp.level = len(comp.stubs), 4
            _, height = draw_row(comp, upper, base, sizes, drawn)
            comp.level = 2
            ties.append((upper[0], base))
            stubs += comp.stubs[first_stub:]
            base += height + BAND_GAP + 1.9
        else:
            base = top_track + BAND_GAP + 1.9
        bands.append({"stubs": stubs, "rows": rows, "twists": twists, "track": track,
                      "levels": [channel + level for level in levels]})
    top = base - BAND_GAP - 1.9
    comp.join_locals()

    # Every schematic finger drawn once
    for name, count in drawn.items():
        if count != sizes[name][4]:
            raise SystemExit(f"{name}: {count} fingers drawn, {sizes[name][4]} wanted")

    # Substrate ring, and the NMOS tie strips out to it
    bottom = -RING_MARGIN
    outer = edge + RING_MARGIN
    ceiling = top + 0.5 + RING_MARGIN
    for layer, grow in (("activ", 0.0), ("metal1", -0.05), ("psd", 0.1)):
        ring = pya.Region(pya.DBox(-outer - grow, bottom - grow, outer + grow, ceiling + grow).to_itype(0.001))
        ring -= pya.Region(pya.DBox(-outer + RING_WIDTH + grow, bottom + RING_WIDTH + grow,
                                    outer - RING_WIDTH - grow, ceiling - RING_WIDTH - grow).to_itype(0.001))
        comp.top.shapes(comp.layers[layer]).insert(ring)
    middle = RING_WIDTH / 2
    for index in range(int((ceiling - bottom - 1.0) / 0.34)):
        for x in (-outer + middle, outer - middle):
            comp.square("cont", x, bottom + 0.5 + index * 0.34, 0.08)
    for index in range(int((2 * outer - 2.0) / 0.34)):
        for y in (bottom + middle, ceiling - middle):
            comp.square("cont", -outer + 1.0 + index * 0.34, y, 0.08)
    for polarity, y in ties:
        if polarity == "n":
            comp.box("metal1", -outer + 0.1, y - 1.55, outer - 0.1, y - 1.25)

    # Stubs to their tracks, tracks and twists, trunk vias
    reach = {}
    labelled = set()
    for band in bands:
        levels = band["levels"]
        for x, y, net, level in band["stubs"]:
            end = levels[band["track"](net, x)]
            comp.box(f"metal{level}", x - 0.1, min(y, end), x + 0.1, max(y, end))
            comp.stack(x, end, min(level, 3), max(level, 3))
            for left, _, index in band["twists"]:
                low, high = levels[index], levels[index + 1]
                if abs(x) < TWIST_OUTER + 0.5 and min(y, end) < high + 0.3 and max(y, end) > low - 0.3:
                    raise SystemExit(f"stub of {net} at {x:.2f} crosses the twist of {left}")
        for index, row in enumerate(band["rows"]):
            y = levels[index]
            if row == SHIELD:
                # tied to the ring at both ends, and on all three metals where the twists cross the axis
                comp.box("metal3", -outer + middle - 0.145, y - TRACK_WIDTH / 2, outer - middle + 0.145,
                         y + TRACK_WIDTH / 2)
                for x in (-outer + middle, outer - middle):
                    comp.stack(x, y, 1, 3)
                for level in (2, 4):
                    comp.box(f"metal{level}", -TWIST_OUTER - 0.145, y - TRACK_WIDTH / 2, TWIST_OUTER + 0.145,
                             y + TRACK_WIDTH / 2)
                comp.stack(0, y, 2, 4)
                continue
            for net, low, high in row:
                comp.box("metal3", low - 0.145, y - TRACK_WIDTH / 2, high + 0.145, y + TRACK_WIDTH / 2)
                if net in PORTS and net not in trunks and net not in labelled:
                    comp.port("metal3", net, low - 0.145, y - TRACK_WIDTH / 2, low + 0.145, y + TRACK_WIDTH / 2)
                    labelled.add(net)
                for x, _ in trunks.get(net, []):
                    if low - 0.01 <= x <= high + 0.01:
                        comp.stack(x, y, 3, 4)
                        reach.setdefault((net, x), []).append(y)
        for _, _, index in band["twists"]:
            draw_twist(comp, levels[index], levels[index + 1])

    # Trunks and their port labels
    for net, columns in trunks.items():
        for number, (x, width) in enumerate(columns):
            ends = reach.get((net, x), [])
            if len(ends) < 2:
                continue
            low, high = min(ends), max(ends)
            comp.box("metal4", x - width / 2, low - 0.3, x + width / 2, high + 0.3)
            if net in PORTS and number == 0:
                comp.port("metal4", net, x - width / 2, high - 0.145, x + width / 2, high + 0.145)
    comp.port("metal1", "vss", -1.0, bottom + 0.05, 1.0, bottom + RING_WIDTH - 0.05)
    return comp


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the comparator and write it as GDS.")
    parser.add_argument("gds", help="output GDS file")
    parser.add_argument("--png", help="also write a picture of the layout here")
    arguments = parser.parse_args(argv)
    draw().write(arguments.gds)
    print(f"comparator: {area_um2(arguments.gds, 'comparator'):.1f} um2")
    if arguments.png:
        picture(arguments.gds, arguments.png)


if __name__ == "__main__":
    main()
