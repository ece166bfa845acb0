"""Layout of the OTA core (OTA and its switched-capacitor CMFB) on IHP SG13G2, from the kit's PCells."""

import argparse
import math
import re

import pya
from kit import ROOT, Canvas, picture

# OTA devices: drain, gate, source and the size key in spice/ota_params.spice
OTA = {
    "reference": ("n", "ib", "ib", "vss", "reference"),
    "tail": ("n", "tail", "ib", "vss", "tail"),
    "input_pa": ("n", "foldn", "inp", "tail", "input"),
    "input_pb": ("n", "diodep", "inp", "tail", "input"),
    "input_na": ("n", "foldp", "inn", "tail", "input"),
    "input_nb": ("n", "dioden", "inn", "tail", "input"),
    "load_dp": ("p", "cascp", "diodep", "vdd", "load_diode"),
    "load_mp": ("p", "foldp", "diodep", "vdd", "load_mirror"),
    "load_dn": ("p", "cascn", "dioden", "vdd", "load_diode"),
    "load_mn": ("p", "foldn", "dioden", "vdd", "load_mirror"),
    "load_cp": ("p", "diodep", "vbpc", "cascp", "load_cascode"),
    "load_cn": ("p", "dioden", "vbpc", "cascn", "load_cascode"),
    "pcascode_p": ("p", "outp", "vbpc", "foldp", "pcascode"),
    "pcascode_n": ("p", "outn", "vbpc", "foldn", "pcascode"),
    "ncascode_p": ("n", "outp", "vbnc", "sinkp", "ncascode"),
    "ncascode_n": ("n", "outn", "vbnc", "sinkn", "ncascode"),
    "sink_p": ("n", "sinkp", "cmc", "vss", "sink"),
    "sink_n": ("n", "sinkn", "cmc", "vss", "sink"),
    "reference_mirror": ("n", "vbpc", "ib", "vss", "reference_mirror"),
    "pbias": ("p", "vbpc", "vbpc", "vdd", "pbias"),
    "source_nbias": ("p", "vbnc", "vbpc", "vdd", "bias_source"),
    "nbias": ("n", "vbnc", "vbnc", "vss", "nbias"),
    "recycle_copy_p": ("p", "copy", "diodep", "vdd", "recycle_copy"),
    "recycle_copy_n": ("p", "copy", "dioden", "vdd", "recycle_copy"),
    "copy_cascode": ("p", "vbcm", "vbpc", "copy", "copy_cascode"),
    "tail_copy": ("n", "vbcm", "ib", "vss", "tail_copy"),
    "replica_cascode": ("n", "vbcm", "vbnc", "replica", "replica_cascode"),
    "replica_sink": ("n", "replica", "vbcm", "vss", "replica_sink"),
}

# CMFB switches as in spice/cmfb.spice: drain, gate, source, total width, length, fingers
CMFB = {
    "s1_tpn": ("n", "topp", "ph1", "vcm", 1, 0.13, 2), "s1_tpp": ("p", "topp", "ph1b", "vcm", 2, 0.13, 2),
    "s1_bpn": ("n", "botp", "ph1", "vbcm", 1, 0.13, 2), "s1_bpp": ("p", "botp", "ph1b", "vbcm", 2, 0.13, 2),
    "s1_tnn": ("n", "topn", "ph1", "vcm", 1, 0.13, 2), "s1_tnp": ("p", "topn", "ph1b", "vcm", 2, 0.13, 2),
    "s1_bnn": ("n", "botn", "ph1", "vbcm", 1, 0.13, 2), "s1_bnp": ("p", "botn", "ph1b", "vbcm", 2, 0.13, 2),
    "s2_tpn": ("n", "topp", "ph2", "sensep", 8, 0.13, 4), "s2_tpp": ("p", "topp", "ph2b", "sensep", 16, 0.13, 4),
    "s2_bpn": ("n", "botp", "ph2", "cmc", 1, 0.13, 2), "s2_bpp": ("p", "botp", "ph2b", "cmc", 2, 0.13, 2),
    "s2_tnn": ("n", "topn", "ph2", "sensen", 8, 0.13, 4), "s2_tnp": ("p", "topn", "ph2b", "sensen", 16, 0.13, 4),
    "s2_bnn": ("n", "botn", "ph2", "cmc", 1, 0.13, 2), "s2_bnp": ("p", "botn", "ph2b", "cmc", 2, 0.13, 2),
    "join_tpn": ("n", "boostp", "rst", "topp", 4, 0.13, 2), "join_tpp": ("p", "boostp", "rstb", "topp", 8, 0.13, 4),
    "join_bpn": ("n", "boostbp", "rst", "botp", 1, 0.13, 2), "join_bpp": ("p", "boostbp", "rstb", "botp", 2, 0.13, 2),
    "join_tnn": ("n", "boostn", "rst", "topn", 4, 0.13, 2), "join_tnp": ("p", "boostn", "rstb", "topn", 8, 0.13, 4),
    "join_bnn": ("n", "boostbn", "rst", "botn", 1, 0.13, 2), "join_bnp": ("p", "boostbn", "rstb", "botn", 2, 0.13, 2),
    "s1_xpn": ("n", "boostp", "ph1", "vcm", 4, 0.13, 2), "s1_xpp": ("p", "boostp", "ph1b", "vcm", 8, 0.13, 4),
    "s1_ypn": ("n", "boostbp", "ph1", "vbcm", 1, 0.13, 2), "s1_ypp": ("p", "boostbp", "ph1b", "vbcm", 2, 0.13, 2),
    "s1_xnn": ("n", "boostn", "ph1", "vcm", 4, 0.13, 2), "s1_xnp": ("p", "boostn", "ph1b", "vcm", 8, 0.13, 4),
    "s1_ynn": ("n", "boostbn", "ph1", "vbcm", 1, 0.13, 2), "s1_ynp": ("p", "boostbn", "ph1b", "vbcm", 2, 0.13, 2),
    "hold_tpn": ("n", "boostp", "rstb", "vcm", 1, 0.13, 2), "hold_tpp": ("p", "boostp", "rst", "vcm", 2, 0.13, 2),
    "hold_bpn": ("n", "boostbp", "rstb", "vbcm", 1, 0.13, 2), "hold_bpp": ("p", "boostbp", "rst", "vbcm", 2, 0.13, 2),
    "hold_tnn": ("n", "boostn", "rstb", "vcm", 1, 0.13, 2), "hold_tnp": ("p", "boostn", "rst", "vcm", 2, 0.13, 2),
    "hold_bnn": ("n", "boostbn", "rstb", "vbcm", 1, 0.13, 2), "hold_bnp": ("p", "boostbn", "rst", "vbcm", 2, 0.13, 2),
}

# CMFB capacitors (top plate, bottom plate, side in um) and resistors (ends, w, l)
CAPACITORS = {
    "sense_p": ("platep", "cmc", 28.8), "sense_n": ("platen", "cmc", 28.8),
    "refresh_p": ("topp", "botp", 9.8), "refresh_n": ("topn", "botn", 9.8),
    "boost_p": ("boostp", "boostbp", 17.2), "boost_n": ("boostn", "boostbn", 17.2),
}
CAPACITOR_UNITS = 2
RESISTORS = {"zero_p": ("sensep", "platep", 2.0, 2.75), "zero_n": ("sensen", "platen", 2.0, 2.75)}

# Rows from the bottom up; each token is one two-finger unit (or capacitor unit), d a dummy
ROWS = [
    "sense_p sense_n sense_n sense_p",
    "refresh_p refresh_n refresh_n refresh_p boost_p boost_n boost_n boost_p",
    "zero_p zero_n d nbias d",
    "d ncascode_p ncascode_n ncascode_p ncascode_n replica_cascode replica_cascode ncascode_n ncascode_p ncascode_n ncascode_p d",
    "d sink_p sink_n sink_p sink_n sink_p replica_sink sink_n sink_p sink_n sink_p sink_n d",
    "d sink_n sink_p sink_n sink_p replica_sink replica_sink sink_n sink_p sink_n sink_p d",
    "d tail tail tail tail tail tail_copy reference tail_copy tail tail tail tail tail tail d",
    "d tail tail tail tail tail tail reference_mirror tail_copy tail tail tail tail tail d",
    "d input_pa input_na input_pb input_nb d",
    "d input_nb input_pb input_na input_pa d",
    "s1_tpn s1_bpn s1_tnn s1_bnn s2_tpn s2_tpn s2_bpn s2_tnn s2_tnn s2_bnn"
    " join_tpn join_bpn join_tnn join_bnn s1_xpn s1_ypn s1_xnn s1_ynn hold_tpn hold_bpn hold_tnn hold_bnn",
    "s1_tpp s1_bpp s1_tnp s1_bnp s2_tpp s2_tpp s2_bpp s2_tnp s2_tnp s2_bnp"
    " join_tpp join_tpp join_bpp join_tnp join_tnp join_bnp s1_xpp s1_xpp s1_ypp s1_xnp s1_xnp s1_ynp"
    " hold_tpp hold_bpp hold_tnp hold_bnp",
    "d pcascode_p pcascode_n pcascode_p pcascode_n load_cp load_cn load_cp load_cn load_cn load_cp load_cn load_cp"
    " pcascode_n pcascode_p pcascode_n pcascode_p d",
    "d copy_cascode pcascode_n pcascode_p pcascode_n pcascode_p load_cp load_cn load_cn load_cp pcascode_p pcascode_n"
    " pcascode_p pcascode_n copy_cascode d",
    "d recycle_copy_p load_mp load_mn load_dp load_mp load_mn load_mp load_dn load_dp load_mn load_mp load_mn load_dn"
    " load_mp load_mn recycle_copy_n d",
    "d pbias source_nbias d",
]

PORTS = "inp inn outp outn sensep sensen vcm ib ph1 ph1b ph2 ph2b rst rstb vdd vss".split()
PROBED = ["cmc", "vbcm"]
CLOCKS = ("ph1", "ph1b", "ph2", "ph2b", "rst", "rstb")

# Drawing pitches in um
UNIT_GAP = 0.8
CAPACITOR_GAP = 2.0
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.7
TRUNK_WIDTH = 0.3
SUPPLY_TRUNK_WIDTH = 1.0
TRUNK_GAP = 1.0
RING_MARGIN = 2.0
RING_WIDTH = 0.6

def read_params(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith(".param"):
            for key, value in re.findall(r"(\w+)=([\d.eE+-]+)u?p?", line):
                values[key] = float(value)
    return values


def sizes():
    params = read_params(ROOT / "spice/ota_params.spice")
    devices = {}
    for name, (kind, drain, gate, source, key) in OTA.items():
        fingers = round(params[f"ng_{key}"])
        devices[name] = (kind, (drain, gate, source), params[f"w_{key}"] / fingers, params[f"l_{key}"], fingers)
    for name, (kind, drain, gate, source, width, length, fingers) in CMFB.items():
        devices[name] = (kind, (drain, gate, source), width / fingers, length, fingers)
    return devices


class Core(Canvas):
    """The core's canvas, drawn row by row: base is the current row's origin."""

    def __init__(self):
        super().__init__("ota_core")
        self.base = 0.0
        self.stubs = []

    def box(self, layer, x1, y1, x2, y2):
        super().box(layer, x1, y1 + self.base, x2, y2 + self.base)

    def stub(self, x, y, net):
        self.stubs.append((x, y + self.base, net))

    def pcell(self, name, x, **params):
        return super().pcell(name, x, self.base, **params)

    # Units: two fingers with sources outside, or one passive

    def mos(self, x, polarity, finger, length, nets):
        finger = round(finger, 2)
        cell = self.pcell("nmos" if polarity == "n" else "pmos", x,
                          w=f"{2 * finger:.2f}u", l=f"{length:.2f}u", ng="2")
        strips = sorted({(round(box.left, 3), round(box.right, 3)) for box in self.shapes_of(cell, "metal1")})
        centres = [x + (left + right) / 2 for left, right in strips]
        active = max(self.shapes_of(cell, "activ"), key=lambda box: box.width())
        left, right, height = x + active.left, x + active.right, active.height()

        # source bar below the active
        for centre in (centres[0], centres[2]):
            self.box("metal1", centre - 0.08, -0.40, centre + 0.08, 0.05)
        self.box("metal1", left, -0.70, right, -0.40)

        # gate bar above it
        self.box("poly", left, height + 0.18, right, height + 0.50)
        count = int((right - left - 0.30) / 0.34) + 1
        first = (left + right) / 2 - (count - 1) * 0.17
        for index in range(count):
            self.square("cont", first + index * 0.34, height + 0.34, 0.08)
        self.box("metal1", left, height + 0.19, right, height + 0.49)

        # Via1 needs a wider pad than the 0.16 um strip
        self.box("metal1", centres[1] - 0.105, height / 2 - 0.145, centres[1] + 0.105, height / 2 + 0.145)
        drain, gate, source = nets
        for centre, level, net in ((centres[1], height / 2, drain), (centres[0], -0.55, source),
                                   (centres[2], height + 0.34, gate)):
            self.stack(centre, level, 1, 3)
            self.stub(centre, level, net)
        return right, height + 0.50

    def resistor(self, x, ends, width, length):
        self.pcell("rppd", x, w=f"{width:.2f}u", l=f"{length:.2f}u", b="0")
        for centre, level, net in ((x + 0.3, -0.28, ends[0]), (x + width - 0.3, length + 0.28, ends[1])):
            self.stack(centre, level, 1, 3)
            self.stub(centre, level, net)
        return x + width, length + 0.43

    def capacitor(self, x, plates, side):
        self.pcell("cmim", x, w=f"{side:.2f}u", l=f"{side:.2f}u")
        top, bottom = plates

        # bottom plate: a Metal5 tab
        self.box("metal5", x, side + 0.5, x + 0.6, side + 1.3)
        self.stack(x + 0.3, side + 1.0, 3, 5)
        self.stub(x + 0.3, side + 1.0, bottom)

        # top plate: a TopMetal1 tab down to a Metal5 island
        centre, level = x + side - 1.31, side + 1.9
        self.box("topmetal1", centre - 0.82, side - 0.6, centre + 0.82, side + 2.9)
        self.box("metal5", centre - 0.45, level - 0.45, centre + 1.15, level + 0.45)
        self.square("topvia1", centre, level, 0.21)
        self.stack(centre + 0.75, level, 3, 5)
        self.stub(centre + 0.75, level, top)
        return x + side + 0.6, side + 2.9

    # Ties: a strip below a row, reached from both ends

    def tie(self, left, right, polarity):
        self.box("activ", left - 1.0, -1.65, right + 1.0, -1.15)
        if polarity == "n":
            self.box("psd", left - 1.1, -1.75, right + 1.1, -1.05)
        count = int((right - left + 2.0 - 0.30) / 0.34) + 1
        first = (left + right) / 2 - (count - 1) * 0.17
        for index in range(count):
            self.square("cont", first + index * 0.34, -1.40, 0.08)
        self.box("metal1", left - 1.0, -1.55, right + 1.0, -1.25)
        supply = "vss" if polarity == "n" else "vdd"
        for x in (left - 0.6, right + 0.6):
            self.stack(x, -1.40, 1, 3)
            self.stub(x, -1.40, supply)


def channel_order(nets):
    """Tracks of one channel: shared nets, each p net, their n partners mirrored, then the clocks.

    Mirroring gives every p track the partner of its n track's neighbour, and an empty track keeps the
    clocks off the last signal track. With the tracks in stub order, ph2 and ph2b ran beside sensep
    only: 8 fF against 2 fF on sensen, which the first integrator took as a 2.4 mV offset at fast.
    """
    nets = list(nets)
    clocks = [net for net in nets if net in CLOCKS]
    pairs = [net for net in nets if net.endswith("p") and net[:-1] + "n" in nets and net not in CLOCKS]
    partners = [net[:-1] + "n" for net in reversed(pairs)]
    shared = [net for net in nets if net not in clocks and net not in pairs and net not in partners]
    return shared + pairs + partners + ([None] + clocks if clocks else [])


def draw(offsets=None):
    core = Core()
    devices = sizes()
    used = dict.fromkeys(list(devices) + list(CAPACITORS) + list(RESISTORS), 0)
    rows = []

    # Rows of units, each with a channel of Metal2 tracks above it
    for number, text in enumerate(ROWS):
        tokens = text.split()
        start = offsets[number] if offsets else 0.0
        first_stub, x, height, kind = len(core.stubs), start, 0.0, None
        for index, token in enumerate(tokens):
            if token in CAPACITORS:
                top, bottom, side = CAPACITORS[token]
                right, top_edge = core.capacitor(x, (top, bottom), round(side / math.sqrt(CAPACITOR_UNITS), 2))
                x, kind = right + CAPACITOR_GAP, "c"
            elif token in RESISTORS:
                first, second, width, length = RESISTORS[token]
                right, top_edge = core.resistor(x, (first, second), width, length)
                x, kind = right + UNIT_GAP + 0.4, "n"
            else:
                if token == "d":
                    beside = tokens[index + 1] if index + 1 < len(tokens) and tokens[index + 1] != "d" else tokens[index - 1]
                    polarity, _, finger, length, _ = devices[beside]
                    supply = "vss" if polarity == "n" else "vdd"
                    nets = (supply,) * 3
                else:
                    polarity, nets, finger, length, _ = devices[token]
                right, top_edge = core.mos(x, polarity, finger, length, nets)
                x, kind = right + UNIT_GAP, kind if kind == "n" else polarity
            if token != "d":
                used[token] += 1
            height = max(height, top_edge)
        right = x - UNIT_GAP
        if kind in "np":
            core.tie(start, right, kind)
        if kind == "p":
            core.box("nwell", start - 1.3, -1.9, right + 1.3, height + 0.31)
            core.box("psd", start - 0.2, -0.3, right + 0.2, height + 0.3)

        stubs = core.stubs[first_stub:]
        order = channel_order(dict.fromkeys(net for _, _, net in stubs))
        channel = core.base + height + 0.8
        tracks = {net: channel + index * TRACK_PITCH for index, net in enumerate(order) if net}
        rows.append({"stubs": stubs, "tracks": tracks, "bottom": core.base - 1.9, "width": right - start,
                     "right": right + 1.0})
        core.base = channel + len(order) * TRACK_PITCH + 2.2

    # Every unit drawn as often as the schematic's fingers ask
    for name, count in used.items():
        fingers = devices[name][4] if name in devices else CAPACITOR_UNITS if name in CAPACITORS else 1
        want = fingers // 2 if name in devices else fingers
        if count != want:
            raise SystemExit(f"{name}: {count} units drawn, {want} wanted")

    core.base = 0.0
    core.widths = [row["width"] for row in rows]
    wanted = set(PORTS) | set(PROBED)
    rows_of = {}
    for index, row in enumerate(rows):
        for net in row["tracks"]:
            rows_of.setdefault(net, []).append(index)
    trunked = [net for net in rows_of if len(rows_of[net]) > 1 or net in wanted]

    # Trunks on Metal4 beside the rows
    x = max(row["right"] for row in rows) + 2.0
    trunks = {}
    for net in trunked:
        width = SUPPLY_TRUNK_WIDTH if net in ("vdd", "vss") else TRUNK_WIDTH
        trunks[net] = (x + width / 2, width)
        x += width + TRUNK_GAP
    right_edge = x

    # Stubs up to their tracks, tracks to the trunks
    for row in rows:
        spans = {}
        for x, y, net in row["stubs"]:
            track = row["tracks"][net]
            core.box("metal3", x - 0.1, y, x + 0.1, track)
            core.stack(x, track, 2, 3)
            spans.setdefault(net, []).append(x)
        for net, xs in spans.items():
            track = row["tracks"][net]
            if net in trunks:
                xs.append(trunks[net][0])
                core.stack(trunks[net][0], track, 2, 4)
            core.box("metal2", min(xs) - 0.145, track - TRACK_WIDTH / 2, max(xs) + 0.145, track + TRACK_WIDTH / 2)

    # Substrate ring around the whole core
    bottom = min(row["bottom"] for row in rows) - RING_MARGIN
    top = max(max(row["tracks"].values()) for row in rows) + RING_MARGIN
    left, right = -RING_MARGIN - 1.5, right_edge + RING_MARGIN
    core.substrate_ring(left, bottom, right, top, RING_WIDTH)

    # Trunks, the ground trunk down to the ring, and the labels
    for net, (x, width) in trunks.items():
        levels = [row["tracks"][net] for row in rows if net in row["tracks"]]
        low, high = min(levels), max(levels)
        if net == "vss":
            low = bottom + RING_WIDTH / 2
            core.stack(x, low, 1, 4)
        core.box("metal4", x - width / 2, low - 0.3, x + width / 2, high + 0.3)
        if net in wanted:
            core.box("metal4_pin", x - width / 2, high - 0.145, x + width / 2, high + 0.145)
            core.top.shapes(core.layers["metal4_text"]).insert(pya.DText(net, x, high))
    return core


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the OTA core and write it as GDS.")
    parser.add_argument("gds", help="output GDS file")
    parser.add_argument("--png", help="also write a picture of the layout here")
    arguments = parser.parse_args(argv)
    # Rows are drawn once to measure them, then again flush right against the trunks.
    widths = draw().widths
    core = draw([max(widths) - width for width in widths])
    core.write(arguments.gds)
    if arguments.png:
        picture(arguments.gds, arguments.png)


if __name__ == "__main__":
    main()
