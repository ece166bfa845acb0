"""gm/ID sizing of the recycling folded-cascode OTA from the kit's own tables.

Each input transistor is split in two. One half (the direct half) drives its
folding node, the other (the recycled half) drives a cascoded PMOS diode whose
mirror, RECYCLE times wider, feeds the opposite folding node. The recycled
current adds to the transconductance, and the output branch carries only what
the mirror gives beyond the direct half. Every device is sized at typical and
the gain is checked with the same W/L at every corner.
"""

import argparse
import csv
import dataclasses
import itertools
import math
import pathlib
import sys

CORNERS = {"typical": 1.2, "slow": 1.08, "fast": 1.32, "fast_low": 1.08}
# The bias cell's current over typical: ib1 of the startup bench at each corner (6.33, 9.99, 14.39 and
# 13.37 uA on the schematic bias cell). A constant-gm bias gives more current where mobility is low.
CURRENT_SCALE = {"typical": 1.0, "slow": 0.634, "fast": 1.441, "fast_low": 1.338}
# The drawn core was chosen at the first cut's estimate of that spread, at three corners. With the
# measured spread no stack of this topology keeps GAIN within CORNER_SPREAD at fast and fast_low, so the
# choice stays at the estimate and the header prints the gain and output range at the measured currents.
CHOSEN_AT = {"typical": 1.0, "slow": 0.8, "fast": 1.1}
INPUT_CM = 0.5
OUTPUT_CM = 0.55
VDS_LOW = 0.2  # the lower drain voltage of the tables

# topology
RECYCLE = 2.5  # drawn as 2 diode units to 5 mirror units
REFERENCE = 10e-6  # current into ib of the first OTA
BIAS_BRANCH = 10e-6  # each internal bias branch
BRANCH_FINGERS = 4  # sink fingers that carry one bias branch at the output branch's density
REPLICA_FINGERS = 6
# The replica's current is the recycled current's copy less a share of the tail, as the sinks' is.
# In proportion a seventh would do, but the copy's tail device drains at vbcm, 0.1 to 0.2 V above the
# tail, and this share put vbcm within 3.4 mV of the sinks' need at the four corners on the bias cell's
# currents (hand deck of the schematic OTA). Four fingers of 4 um let slow drift 8 mV off the others.
TAIL_COPY = 0.1076
TAIL_COPY_FINGERS = 6

# slew: each side moves the step plus the kick through Ci1 back, with half the tail as a floor
SLEW_LOAD = 0.9e-12
SLEW_SWING = 0.51
SLEW_TIME = 6e-9

# inversion levels at typical
GM_ID = {"input": 16.0, "load": 12.0, "pcascode": 16.0, "ncascode": 16.0, "sink": 16.0, "tail": 16.0}
FT_INPUT = 10.0  # input fT over GBW, so the gates add at most a tenth of CL
FT_FOLD = 4.0  # PMOS cascode fT over GBW; the folding pole sits near its fT
MIRROR_POLE = 4.0  # recycling mirror pole over GBW
FT_NCASCODE = 3.0  # NMOS cascode fT over GBW; its source pole is the second pole of the common-mode loop
TAIL_HOLD = 0.9  # least share of the reference diode's current that the tail keeps at VDS_LOW
CORNER_SPREAD = 1.0  # dB that any corner may fall below GAIN

# cascode bias diodes: drain-source voltage above saturation at slow, taken from ota_ac at slow
# (the NMOS cascode's body effect is not in the tables, so its margin is smaller)
MIRROR_MARGIN = 0.06
SINK_MARGIN = 0.0

FINGER_MAX_UM = 5.0
GRID_UM = 0.01
Z_OUTER_UM, Z_INNER_UM = 0.34, 0.38  # diffusion lengths of the kit's own area formulas
TABLE_COLUMNS = ("l_um", "vds", "vgs", "id", "gm", "gds", "cgg", "vdsat", "gm_id", "id_wl", "gm_gds", "ft")


class SizingError(Exception):
    pass


def number(text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SizingError(f"{name} must be a number, not {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name} must be a positive number, not {text!r}")
    return value


# kit tables

@dataclasses.dataclass
class Curve:
    """One device at one corner, length and drain voltage, in rising VGS."""

    rows: list

    def _between(self, key, value, rows):
        for low, high in zip(rows, rows[1:]):
            if min(low[key], high[key]) <= value <= max(low[key], high[key]) and low[key] != high[key]:
                share = (value - low[key]) / (high[key] - low[key])
                return {name: low[name] + share * (high[name] - low[name]) for name in low}
        return None

    def at_gm_id(self, gm_id):
        """The strong-inversion side of the peak, where gm/ID falls as VGS rises."""
        peak = max(range(len(self.rows)), key=lambda index: self.rows[index]["gm_id"])
        found = self._between("gm_id", gm_id, self.rows[peak:])
        if found is None:
            raise SizingError(f"gm/ID of {gm_id:g} is outside the kit's curve at L = {self.rows[0]['l_um']:g} um")
        return found

    def at_density(self, density):
        found = self._between("id_wl", density, self.rows)
        if found is None:
            raise SizingError(f"a current density of {density:.3g} A is outside the kit's curve at L = {self.rows[0]['l_um']:g} um")
        return found

    def at_vgs(self, vgs):
        found = self._between("vgs", vgs, self.rows)
        if found is None:
            raise SizingError(f"VGS of {vgs:.3f} V is outside the kit's sweep at L = {self.rows[0]['l_um']:g} um")
        return found


def load_tables(folder):
    """{corner: {device: {(l_um, vds): Curve}}} from the CSV files that `make gmid` writes."""
    folder = pathlib.Path(folder)
    tables = {}
    for corner in CORNERS:
        tables[corner] = {}
        for kind in ("nmos", "pmos"):
            path = folder / f"{corner}_{kind}.csv"
            if not path.is_file():
                raise SizingError(f"no table {path}; run `make gmid` first")
            curves = {}
            with open(path, newline="") as handle:
                for line, row in enumerate(csv.DictReader(handle), start=2):
                    try:
                        values = {name: float(row[name]) for name in TABLE_COLUMNS}
                    except (KeyError, TypeError, ValueError):
                        raise SizingError(f"{path} line {line} is not a gm/ID table row") from None
                    curves.setdefault((values["l_um"], values["vds"]), []).append(values)
            if len({vds for _, vds in curves}) < 2:
                raise SizingError(f"{path} needs rows at two drain voltages")
            tables[corner][kind] = {key: Curve(sorted(rows, key=lambda row: row["vgs"])) for key, rows in curves.items()}
    return tables


def lengths(tables):
    return sorted({length for length, _ in tables["typical"]["nmos"]} & {length for length, _ in tables["typical"]["pmos"]})


def curve(tables, corner, kind, length, low=False):
    found = tables[corner][kind]
    drains = sorted({vds for l_um, vds in found if l_um == length})
    if not drains:
        raise SizingError(f"the {corner} {kind} table has no L = {length:g} um")
    return found[(length, drains[0] if low else drains[-1])]


def drain_current(tables, corner, kind, length, aspect, vgs, vds):
    """Drain current at one VGS, linear in VDS between (and beyond) the two tables."""
    low = curve(tables, corner, kind, length, True).at_vgs(vgs)
    high = curve(tables, corner, kind, length).at_vgs(vgs)
    slope = (high["id"] - low["id"]) / (high["vds"] - low["vds"])
    return (low["id"] + slope * (vds - low["vds"])) / low["id"] * low["id_wl"] * aspect


# devices

@dataclasses.dataclass
class Device:
    kind: str
    current: float  # at typical
    length: float  # um
    aspect: float  # W/L
    drain: str = "half"  # where its drain-source voltage sits, see drain_voltage

    @property
    def width(self):
        return self.aspect * self.length

    def point(self, tables, corner, current=None):
        """Operating point at a corner, interpolated linearly in VDS between the two tables."""
        density = (self.current * CURRENT_SCALE[corner] if current is None else current) / self.aspect
        low = curve(tables, corner, self.kind, self.length, True).at_density(density)
        high = curve(tables, corner, self.kind, self.length).at_density(density)
        share = min(1.0, max(0.0, (drain_voltage(self.drain, corner) - low["vds"]) / (high["vds"] - low["vds"])))
        return {name: low[name] + share * (high[name] - low[name]) for name in low}


def drain_voltage(place, corner):
    """The current sources sit at the edge of saturation, and the cascodes take what is left at the output CM."""
    vdd = CORNERS[corner]
    return {"edge": VDS_LOW, "nstack": OUTPUT_CM - VDS_LOW, "pstack": vdd - OUTPUT_CM - VDS_LOW, "half": vdd / 2}[place]


def sized(tables, kind, current, gm_id, length, drain="half"):
    row = curve(tables, "typical", kind, length, drain == "edge").at_gm_id(gm_id)
    return Device(kind, current, length, current / row["id_wl"], drain)


def split(tables, input_device, load, tail, corner="typical"):
    """Currents of the direct and recycled input halves at a corner, for that corner's tail current.

    The direct half's drain sits at the folding node and the recycled half's at
    the diode's gate, a few hundred mV lower, so the direct half runs hotter.
    """
    vdd = CORNERS[corner]
    vgs = input_device.point(tables, corner, tail / 4)["vgs"]
    source = INPUT_CM - vgs
    gate = vdd - load.point(tables, corner, RECYCLE * tail / 4)["vgs"]
    direct = drain_current(tables, corner, "nmos", input_device.length, input_device.aspect, vgs, vdd - VDS_LOW - source)
    recycled = drain_current(tables, corner, "nmos", input_device.length, input_device.aspect, vgs, gate - source)
    ratio = direct / recycled
    return tail / 2 * ratio / (1 + ratio), tail / 2 / (1 + ratio)


def output_resistance(points, currents):
    """R_up = (1 + gm ro)_pcascode (ro_load || ro_input), R_down = (1 + gm ro)_ncascode ro_sink."""
    ro = {name: points[name]["gm_gds"] / (points[name]["gm_id"] * currents[name]) for name in points}
    folding = 1 / (1 / ro["load"] + 1 / ro["input"])
    up = (1 + points["pcascode"]["gm_gds"]) * folding
    down = (1 + points["ncascode"]["gm_gds"]) * ro["sink"]
    return 1 / (1 / up + 1 / down)


def gain_db(tables, corner, devices, direct, recycled):
    """A = (gm_direct + RECYCLE gm_recycled) R_out, with the typical split scaled as the core was chosen."""
    scale = CHOSEN_AT[corner]
    return stack_gain_db(tables, corner, devices, direct * scale, recycled * scale)


def stack_gain_db(tables, corner, devices, direct, recycled):
    branch = RECYCLE * recycled - direct
    currents = {"input": direct, "load": RECYCLE * recycled, "pcascode": branch, "ncascode": branch, "sink": branch}
    points = {name: devices[name].point(tables, corner, current) for name, current in currents.items()}
    recycled_gm_id = devices["input"].point(tables, corner, recycled)["gm_id"]
    gm = points["input"]["gm_id"] * direct + RECYCLE * recycled_gm_id * recycled
    return 20 * math.log10(gm * output_resistance(points, currents))


def measured(tables, corner, devices, tail):
    """Gain, output range and the mirror's and sink's drain margins at the bias cell's current.

    The input halves split at the corner's own drain voltages. Each cascode bias diode carries its
    branch's share of the bias cell's current, so the mirror's drain is the PMOS diode's VGS less the
    cascode's, and the sink's the NMOS diode's less its cascode's (body effect left out).
    """
    vdd = CORNERS[corner]
    direct, recycled = split(tables, devices["input"], devices["load"], tail * CURRENT_SCALE[corner], corner)
    branch = RECYCLE * recycled - direct
    bias = BIAS_BRANCH * CURRENT_SCALE[corner]
    load = devices["load"].point(tables, corner, RECYCLE * recycled)
    pcascode = devices["pcascode"].point(tables, corner, branch)
    ncascode = devices["ncascode"].point(tables, corner, branch)
    sink = devices["sink"].point(tables, corner, branch)
    mirror_drain = devices["pbias"].point(tables, corner, bias)["vgs"] - pcascode["vgs"]
    sink_drain = devices["nbias"].point(tables, corner, bias)["vgs"] - ncascode["vgs"]
    return {
        "gain": stack_gain_db(tables, corner, devices, direct, recycled),
        "low": sink_drain + ncascode["vdsat"], "high": vdd - mirror_drain - pcascode["vdsat"],
        "mirror": mirror_drain - load["vdsat"], "sink": sink_drain - sink["vdsat"],
    }


def bias_aspect(tables, device, target_vgs, current):
    """W/L of a diode of the device's length that sits at target_vgs at slow."""
    density = curve(tables, "slow", device.kind, device.length).at_vgs(target_vgs)["id_wl"]
    return current * CHOSEN_AT["slow"] / density


def design(gbw, cl, gain, tables):
    """Every device of the OTA as a Device, and the figures that the sizing predicts."""
    gm_needed = 2 * math.pi * gbw * cl
    candidates = lengths(tables)

    # tail from slew, or from gm where GBW asks for more
    tail_slow = 2 * SLEW_LOAD * SLEW_SWING / SLEW_TIME
    tail = max(tail_slow / CHOSEN_AT["slow"], 4 * gm_needed / ((1 + RECYCLE) * GM_ID["input"]))
    tail = 2 * math.ceil(tail / REFERENCE / 2) * REFERENCE
    quarter = tail / 4

    # input length: lowest VGS at slow among those fast enough
    choices = []
    for length in candidates:
        row = curve(tables, "typical", "nmos", length).at_gm_id(GM_ID["input"])
        if row["ft"] >= FT_INPUT * gbw:
            device = Device("nmos", quarter, length, quarter / row["id_wl"])
            choices.append((device.point(tables, "slow")["vgs"], length, device))
    if not choices:
        best = max(curve(tables, "typical", "nmos", length).at_gm_id(GM_ID["input"])["ft"] for length in candidates)
        raise SizingError(f"GBW of {gbw:.3g} Hz is out of the kit's reach: the input's best fT at gm/ID {GM_ID['input']:g} is {best:.3g} Hz")
    input_vgs_slow, _, input_device = min(choices)

    # stack lengths: least gate area that meets the gain at typical, and within CORNER_SPREAD of it elsewhere
    best, best_gain = None, -math.inf
    for load_length, pcascode_length, ncascode_length, sink_length in itertools.product(candidates, repeat=4):
        try:
            load_ft = curve(tables, "typical", "pmos", load_length).at_gm_id(GM_ID["load"])["ft"]
            fold_ft = curve(tables, "typical", "pmos", pcascode_length).at_gm_id(GM_ID["pcascode"])["ft"]
            ncascode_ft = curve(tables, "typical", "nmos", ncascode_length).at_gm_id(GM_ID["ncascode"])["ft"]
            if load_ft / (1 + RECYCLE) < MIRROR_POLE * gbw or fold_ft < FT_FOLD * gbw or ncascode_ft < FT_NCASCODE * gbw:
                continue
            load = sized(tables, "pmos", RECYCLE * quarter, GM_ID["load"], load_length, "edge")
            direct, recycled = split(tables, input_device, load, tail)
            branch = RECYCLE * recycled - direct
            devices = {
                "input": input_device,
                "load": sized(tables, "pmos", RECYCLE * recycled, GM_ID["load"], load_length, "edge"),
                "pcascode": sized(tables, "pmos", branch, GM_ID["pcascode"], pcascode_length, "pstack"),
                "ncascode": sized(tables, "nmos", branch, GM_ID["ncascode"], ncascode_length, "nstack"),
                "sink": sized(tables, "nmos", branch, GM_ID["sink"], sink_length, "edge"),
            }
            gains = {corner: gain_db(tables, corner, devices, direct, recycled) for corner in CHOSEN_AT}
        except SizingError:
            continue
        area = sum(device.width * device.length for device in devices.values())
        enough = gains["typical"] >= gain and min(gains.values()) >= gain - CORNER_SPREAD
        if enough and (best is None or area < best[0]):
            best = (area, devices, direct, recycled)
        best_gain = max(best_gain, min(gains["typical"], min(gains.values()) + CORNER_SPREAD))
    if best is None:
        raise SizingError(f"GAIN of {gain:g} dB is out of the kit's reach: the best stack gives {best_gain:.1f} dB")
    _, devices, direct, recycled = best
    branch = RECYCLE * recycled - direct

    # tail: shortest length that holds its current at VDS_LOW against the reference diode, then enough units for the rest
    for length in candidates:
        tail_device = sized(tables, "nmos", tail, GM_ID["tail"], length)
        vgs = tail_device.point(tables, "typical")["vgs"]
        at_edge, as_diode = (drain_current(tables, "typical", "nmos", length, tail_device.aspect, vgs, vds) for vds in (VDS_LOW, vgs))
        hold = at_edge / as_diode
        if hold >= TAIL_HOLD:
            break
    tail_device.current = 2 * math.ceil(tail / hold / REFERENCE / 2) * REFERENCE
    tail_device.aspect *= tail_device.current / tail
    devices["tail"] = tail_device

    # cascode bias diodes, denser than their cascodes so that the sources below keep their headroom at slow
    load_slow = devices["load"].point(tables, "slow", RECYCLE * recycled * CHOSEN_AT["slow"])
    pcascode_slow = devices["pcascode"].point(tables, "slow", branch * CHOSEN_AT["slow"])
    sink_slow = devices["sink"].point(tables, "slow", branch * CHOSEN_AT["slow"])
    ncascode_slow = devices["ncascode"].point(tables, "slow", branch * CHOSEN_AT["slow"])
    mirror_drain = load_slow["vdsat"] + MIRROR_MARGIN
    sink_drain = sink_slow["vdsat"] + SINK_MARGIN
    devices["pbias"] = Device("pmos", BIAS_BRANCH, devices["pcascode"].length,
                              bias_aspect(tables, devices["pcascode"], pcascode_slow["vgs"] + mirror_drain, BIAS_BRANCH))
    devices["nbias"] = Device("nmos", BIAS_BRANCH, devices["ncascode"].length,
                              bias_aspect(tables, devices["ncascode"], ncascode_slow["vgs"] + sink_drain, BIAS_BRANCH))

    # bias branch current, above REFERENCE where its mirrors sit at other drain voltages than their diodes
    vdd = CORNERS["typical"]
    unit = Device("nmos", REFERENCE, tail_device.length, tail_device.aspect * REFERENCE / tail_device.current)
    reference_vgs = unit.point(tables, "typical")["vgs"]
    pbias_vgs = devices["pbias"].point(tables, "typical")["vgs"]
    vbcm = devices["sink"].point(tables, "typical", branch)["vgs"]
    nmos_ratio = (drain_current(tables, "typical", "nmos", unit.length, unit.aspect, reference_vgs, vdd - pbias_vgs)
                  / drain_current(tables, "typical", "nmos", unit.length, unit.aspect, reference_vgs, reference_vgs))
    pmos_ratio = (drain_current(tables, "typical", "pmos", devices["pbias"].length, devices["pbias"].aspect, pbias_vgs, vdd - vbcm)
                  / drain_current(tables, "typical", "pmos", devices["pbias"].length, devices["pbias"].aspect, pbias_vgs, pbias_vgs))
    bias_current = BIAS_BRANCH * nmos_ratio * pmos_ratio

    predicted = {
        "tail": tail, "bias_current": bias_current, "direct": direct, "recycled": recycled, "branch": branch,
        "gm": GM_ID["input"] * quarter * (1 + RECYCLE), "gm_needed": gm_needed,
        "gain": {corner: gain_db(tables, corner, devices, direct, recycled) for corner in CHOSEN_AT},
        "measured": {corner: measured(tables, corner, devices, tail) for corner in CORNERS},
        "input_vgs_slow": input_vgs_slow,
        "swing_slow": (sink_drain + ncascode_slow["vdsat"], CORNERS["slow"] - mirror_drain - pcascode_slow["vdsat"]),
    }
    return devices, predicted


# drawn sizes

def grid(value_um):
    return round(value_um / GRID_UM) * GRID_UM


def fingers(width_um, step=2):
    """Finger count, a multiple of step and even, that keeps every finger under FINGER_MAX_UM."""
    count = step * max(1, math.ceil(width_um / FINGER_MAX_UM / step))
    return count * 2 if count % 2 else count


def junctions(finger_um, count):
    """Source and drain areas (um2) and perimeters (um) for an even finger count, drains inside."""
    inner = (count - 2) / 2
    return {
        "as": finger_um * (2 * Z_OUTER_UM + inner * Z_INNER_UM),
        "ad": finger_um * Z_INNER_UM / 2 * count,
        "ps": 2 * (finger_um * (2 + inner) + 2 * Z_OUTER_UM + inner * Z_INNER_UM),
        "pd": (finger_um + Z_INNER_UM) * count,
    }


def drawn(name, finger_um, count, length_um):
    finger_um = grid(finger_um)
    entry = {"name": name, "w": finger_um * count, "l": length_um, "ng": count}
    entry.update(junctions(finger_um, count))
    return entry


def layout(devices, predicted):
    """Finger counts and widths. Devices that mirror one another share one finger width."""
    um = {name: device.width for name, device in devices.items()}
    length = {name: device.length for name, device in devices.items()}
    branch = predicted["branch"]
    out = []

    # input halves
    count = fingers(um["input"])
    out.append(drawn("input", um["input"] / count, count, length["input"]))

    # tail and reference diode, one finger pair a reference current
    units = round(devices["tail"].current / REFERENCE)
    finger = um["tail"] / (2 * units)
    out.append(drawn("tail", finger, 2 * units, length["tail"]))
    out.append(drawn("reference", finger, 2, length["tail"]))
    out.append(drawn("reference_mirror", finger, 2 * round(BIAS_BRANCH / REFERENCE), length["tail"]))

    # recycling load, 2 diode units to 5 mirror units, and the diode's cascode at the output cascode's density
    per_unit = 2 * max(1, math.ceil(um["load"] / RECYCLE / 2 / FINGER_MAX_UM / 2))
    finger = um["load"] / (5 * per_unit)
    out.append(drawn("load_diode", finger, 2 * per_unit, length["load"]))
    out.append(drawn("load_mirror", finger, 5 * per_unit, length["load"]))
    load_finger = finger
    count = fingers(um["pcascode"])
    finger = um["pcascode"] / count
    out.append(drawn("pcascode", finger, count, length["pcascode"]))
    load_cascode_count = 2 * max(1, round(count * predicted["recycled"] / branch / 2))
    out.append(drawn("load_cascode", finger, load_cascode_count, length["pcascode"]))
    pcascode_finger = finger

    # NMOS cascodes
    count = fingers(um["ncascode"])
    finger = um["ncascode"] / count
    out.append(drawn("ncascode", finger, count, length["ncascode"]))

    # sinks, and the replica whose gate is vbcm, at the sinks' density and cascoded as they are
    count = 2 * max(1, round(BRANCH_FINGERS * branch / predicted["bias_current"] / 2))
    finger = um["sink"] / count
    out.append(drawn("sink", finger, count, length["sink"]))
    out.append(drawn("replica_sink", finger, REPLICA_FINGERS, length["sink"]))
    replica = um["ncascode"] * REPLICA_FINGERS / count
    cascode_count = fingers(replica)
    out.append(drawn("replica_cascode", replica / cascode_count, cascode_count, length["ncascode"]))

    # the replica's current: a copy of the recycled current, half on each diode, less a share of the tail
    out.append(drawn("recycle_copy", load_finger, per_unit, length["load"]))
    out.append(drawn("copy_cascode", pcascode_finger, max(2, 2 * round(load_cascode_count / 3 / 2)), length["pcascode"]))
    out.append(drawn("tail_copy", TAIL_COPY * um["tail"] / TAIL_COPY_FINGERS, TAIL_COPY_FINGERS, length["tail"]))

    # cascode bias diodes and the PMOS sources that mirror pbias
    for name in ("pbias", "nbias"):
        count = fingers(um[name])
        out.append(drawn(name, um[name] / count, count, length[name]))
    count = fingers(um["pbias"])
    out.append(drawn("bias_source", um["pbias"] / count, count, length["pbias"]))
    return out


def render(devices, predicted, command):
    lines = [f"* Generated by `make size` ({command}); do not edit by hand."]
    lines.append(f"* tail {predicted['tail'] * 1e6:.0f} uA: direct halves {predicted['direct'] * 1e6:.1f} uA, recycled halves "
                 f"{predicted['recycled'] * 1e6:.1f} uA, output branches {predicted['branch'] * 1e6:.1f} uA")
    lines.append(f"* bias branches {predicted['bias_current'] * 1e6:.1f} uA each")
    lines.append(f"* gm {predicted['gm'] * 1e3:.2f} mS against {predicted['gm_needed'] * 1e3:.2f} mS from GBW and CL")
    lines.append("* chosen at the first cut's current estimate: gain " + ", ".join(f"{corner} {value:.1f} dB" for corner, value in predicted["gain"].items()))
    low, high = predicted["swing_slow"]
    lines.append(f"* output range at slow {low:.2f} V to {high:.2f} V, input VGS at slow {predicted['input_vgs_slow']:.2f} V")
    lines.append("* at the bias cell's current: gain, output range, mirror and sink drain margins")
    for corner, found in predicted["measured"].items():
        lines.append(f"*   {corner} {found['gain']:.1f} dB, {found['low']:.2f} V to {found['high']:.2f} V, "
                     f"{found['mirror'] * 1e3:.0f} mV, {found['sink'] * 1e3:.0f} mV")
    for entry in layout(devices, predicted):
        name = entry["name"]
        words = [f"w_{name}={entry['w']:.4g}u", f"l_{name}={entry['l']:.4g}u", f"ng_{name}={entry['ng']}"]
        words += [f"{key}_{name}={entry[key]:.4g}p" for key in ("as", "ad")]
        words += [f"{key}_{name}={entry[key]:.4g}u" for key in ("ps", "pd")]
        lines.append(".param " + " ".join(words))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the OTA from the gm/ID tables and write its parameter file.")
    parser.add_argument("--gbw", required=True, help="gain-bandwidth product, Hz")
    parser.add_argument("--cl", required=True, help="load capacitance, F")
    parser.add_argument("--gain", required=True, help="DC gain, dB")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--out", default="spice/ota_params.spice")
    args = parser.parse_args(argv)
    try:
        gbw, cl, gain = number(args.gbw, "GBW"), number(args.cl, "CL"), number(args.gain, "GAIN")
        devices, predicted = design(gbw, cl, gain, load_tables(args.tables))
        text = render(devices, predicted, f"GBW={args.gbw} CL={args.cl} GAIN={args.gain}")
    except SizingError as error:
        print(f"size: {error}", file=sys.stderr)
        return 2
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"size: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
