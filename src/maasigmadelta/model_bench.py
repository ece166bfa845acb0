"""The model bench: block runs at signoff's corner, the model's parameters from them, and the model's figures."""

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import measure, model
from .stdcell_spice import logical_lines

ROOT = Path(__file__).resolve().parents[2]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LISTED_CELLS = ("ota_core", "int1_network", "int2_network", "comparator", "clockgen", "bias")

# Tones of the SNDR figure: 2^18 cycles each, four odd bins across the band. Over six seeds one tone's
# SNDR scattered by 0.12 dB (sigma) at this length and by 0.27 dB at 2^16.
SNDR_LENGTH = 2 ** 18
SNDR_BINS = (515, 1029, 2053, 3077)
LEVEL_FS = 0.5

# Open-loop comparison with the transistors
RESET_CYCLES = 12
COMPARED_CYCLES = 64
COMPARED_TONE_HZ = 250e3
PERIOD_S = 1 / model.CLOCK_HZ


class BenchError(RuntimeError):
    """A block run failed or printed something the model can't use."""


# Capacitors of the integrator networks

# Each role joins one pair of nets on each side, top plate first. Magic renames every device and a
# capacitor is drawn as many units, so a role is every cap_cmim between its nets, whatever its name.
CAPACITOR_ROLES = {
    "int1_network": {"sampling1": (("ta", "ba"), ("tb", "bb")), "resonator": (("tra", "bra"), ("trb", "brb")),
                     "integrating1": (("suma", "x1p"), ("sumb", "x1n"))},
    "int2_network": {"sampling2a": (("ta", "ba"), ("tb", "bb")), "sampling2b": (("ta", "da"), ("tb", "db")),
                     "integrating2": (("suma", "x2p"), ("sumb", "x2n"))},
}
SUMMING_NODES = ("suma", "sumb")
WIRE_LOADS = {"int1_network": "parasitic1", "int2_network": "parasitic2"}


def _value(word):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", word.lower())
    if not match:
        raise BenchError(f"not a number: {word!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale[match.group(2)]


def subcircuit(netlist_text, name):
    """Element lines of one .subckt in a netlist, continuation lines joined."""
    body, inside = [], False
    for line in logical_lines(netlist_text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if inside or body:
                raise BenchError(f"the netlist defines {name} twice")
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
            if not body:
                raise BenchError(f"{name} holds no elements")
        elif inside and not keyword.startswith("*"):
            body.append(words)
    if inside:
        raise BenchError(f"{name} has no .ends")
    if not body:
        raise BenchError(f"the netlist has no subcircuit {name}")
    return body


def cell_capacitors(netlist_text, cell):
    """One network's units of each role as (w, l) pairs, side by side, its summing nodes' wiring
    capacitance, and the count of units that join no role's nets (shorted dummies aside).

    The wiring is every capacitor element (Magic's C lines, or a cparasitic) on a summing node, whatever
    its other end.
    """
    roles = CAPACITOR_ROLES[cell]
    units = {role: ([], []) for role in roles}
    wiring = dict.fromkeys(SUMMING_NODES, 0.0)
    stray = 0
    for words in subcircuit(netlist_text, cell):
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        nets = [word.lower() for word in words[1:] if "=" not in word]
        if "cap_cmim" in nets:
            plates = tuple(nets[:2])
            if "w" not in parameters or "l" not in parameters:
                raise BenchError(f"{cell}: {words[0]} gives no w and l")
            size = (_value(parameters["w"]), _value(parameters["l"]))
            found = [(role, side) for role, pairs in roles.items() for side, pair in enumerate(pairs)
                     if plates in (pair, pair[::-1])]
            for role, side in found:
                units[role][side].append(size)
            if not found and plates[0] != plates[1]:
                stray += 1
        elif (words[0][0].lower() == "c" and len(nets) >= 3) or "cparasitic" in nets:
            value = _value(parameters["c"]) if "cparasitic" in nets else _value(nets[2])
            for node in SUMMING_NODES:
                if node in nets[:2] and nets[0] != nets[1]:
                    wiring[node] += value
    for role, sides in units.items():
        for pair, found in zip(roles[role], sides):
            if not found:
                raise BenchError(f"{cell}: no cap_cmim between {pair[0]} and {pair[1]}")
    return units, wiring, stray


def network_capacitors(netlist_text):
    """Each role's units, side by side, and the summing-node wiring of each network, side by side."""
    sizes, wires = {}, {}
    for cell in CAPACITOR_ROLES:
        units, wiring, _ = cell_capacitors(netlist_text, cell)
        sizes.update(units)
        wires[WIRE_LOADS[cell]] = [wiring[node] for node in SUMMING_NODES]
    return sizes, wires


# Running ngspice

def _resolved(line, folder):
    """One deck line as the run folder needs it: listed cells dropped, bench bodies (.inc) inlined, other
    relative includes made absolute."""
    words = line.split()
    if len(words) != 2 or words[0].lower() != ".include":
        return [line]
    target = (folder / words[1]).resolve()
    if target.parent == ROOT / "spice" and target.stem in LISTED_CELLS:
        return []
    if not target.is_file():
        return [line]
    if target.suffix == ".inc":
        return [inner for body in target.read_text().splitlines() for inner in _resolved(body, target.parent)]
    return [f".include {target}"]


def deck(source, header, netlist, replacements=()):
    """A bench deck set up to run from the run folder: signoff's header and cells, the kit's stdcells.

    The deck's own includes of listed cells are dropped, because the netlist holds them (extracted or
    schematic, as signoff chose). Bench bodies (.inc) are inlined, so that a replacement can reach their
    lines too, and other relative includes are made absolute.
    """
    source = Path(source)
    lines = source.read_text().splitlines()
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    out = [lines[0], f".include {header}", f".include {netlist}", f".include {kit}"]
    for line in lines[1:]:
        out += _resolved(line, source.parent)
    text = "\n".join(out) + "\n"
    for old, new in replacements:
        if text.count(old) != 1:
            raise BenchError(f"{source}: expected one line {old!r}")
        text = text.replace(old, new)
    return text


def run(folder, name, text):
    """Run one deck in its own folder and return its log, failing on any ngspice error."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(text)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    with open(Path(folder) / "run_times.txt", "a") as times:
        times.write(f"{name} {time.monotonic() - start:.1f}\n")
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")
              or "timestep too small" in line.lower() or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({errors[0].strip() if errors else f'exit {result.returncode}'}); see {work / 'run.log'}")
    return work, log


def printed(log, name):
    """Every value that a run printed as `name = number`."""
    values = [float(match) for match in re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)]
    if not values:
        raise BenchError(f"the run printed no {name}")
    return values


# Figures from the block runs

def capacitances(folder, header, netlist, sizes):
    """Each role's capacitance at the corner, the sum of a side's units and the mean of the sides, from each
    distinct cap_cmim size measured at 1 MHz."""
    distinct = sorted({size for sides in sizes.values() for side in sides for size in side})
    lines = ["* cap_cmim sizes of the integrator networks", f".include {header}"]
    for index, (width, length) in enumerate(distinct):
        lines += [f"V{index} n{index} 0 dc 0 ac 1", f"X{index} n{index} 0 cap_cmim w={width:.4g} l={length:.4g}"]
    lines += [".control", "ac lin 1 1meg 1meg"]
    for index in range(len(distinct)):
        lines += [f"let c{index} = abs(imag(i(v{index}))) / (2 * pi * 1e6)", f"print c{index}"]
    lines += ["quit", ".endc", ".end"]
    _, log = run(folder, "capacitors", "\n".join(lines) + "\n")
    measured = {size: printed(log, f"c{index}")[-1] for index, size in enumerate(distinct)}
    return {role: float(np.mean([sum(measured[size] for size in side) for side in sides]))
            for role, sides in sizes.items()}


def drive_figures(table):
    """Largest output current of one side and its slope at zero input, against the differential input."""
    half_input, current = (np.asarray(values, float) for values in table)
    order = np.argsort(half_input)
    half_input, current = half_input[order], current[order]
    if len(half_input) < 5 or not (half_input[0] < 0 < half_input[-1]):
        raise BenchError("the drive sweep must run through zero")
    step = np.min(np.diff(half_input))
    slope = abs(np.interp(step, half_input, current) - np.interp(-step, half_input, current)) / (2 * step)
    return float(min(abs(current[0]), abs(current[-1]))), float(slope / 2)


def noise_fit(frequency, gain, output_noise, highest):
    """White density W and flicker coefficient K of the input-referred density K/f + W, up to `highest` Hz.

    The fit weighs each point by its own density, so that the flicker end and the white end count alike.
    """
    density = (np.asarray(output_noise) / np.asarray(gain)) ** 2
    use = (frequency > 0) & (frequency <= highest)
    if use.sum() < 8:
        raise BenchError("too few noise points below the fit's upper frequency")
    f, s = frequency[use], density[use]
    design = np.column_stack([1 / f, np.ones_like(f)]) / s[:, None]
    (flicker, white), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    if not (white > 0 and flicker >= 0):
        raise BenchError(f"the noise fit gave white {white:.3g} and flicker {flicker:.3g}")
    return float(white), float(flicker)


def transfer_window(time, phase2, dac_positive, dac_negative, threshold, after):
    """Shortest time from a DAC phase rising to phase 2 falling, over the edges after `after`."""
    falls = measure.edges(time, phase2, threshold, rising=False)
    rises = np.concatenate([measure.edges(time, dac_positive, threshold), measure.edges(time, dac_negative, threshold)])
    windows = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if len(later):
            windows.append(later[0] - rise)
    if not windows:
        raise BenchError("no DAC edge followed by the end of phase 2")
    return float(min(windows))


def held_outputs(text):
    """Differential outputs at which ota_ac reads its gains, in the order that it prints them."""
    halves = re.findall(r"^\s*let half = ([-+0-9.eE]+)\s*$", text, re.M)
    if len(halves) != 1:
        raise BenchError(f"the OTA deck sets its held half swing {len(halves)} times where once was expected")
    swing = 2 * float(halves[0])
    if not swing > 0:
        raise BenchError(f"the held swing {swing} V is not positive")
    return (0.0, swing, -swing)


def gain_curve(outputs, gains_db):
    """The OTA's static gain curve from the incremental gains read at the held outputs."""
    if len(gains_db) != len(outputs):
        raise BenchError(f"{len(gains_db)} gains printed for {len(outputs)} held outputs")
    return model.fit_static_gain(outputs, [10 ** (gain / 20) for gain in gains_db])


def equivalent_side(sizes, role):
    """The side of one square cap_cmim with the area of a role's units on one side (the mean of the sides).

    The OTA deck draws each load as one square. Against the units it leaves out their extra edges only.
    """
    sides = sizes.get(role)
    if not sides or not all(sides):
        raise BenchError(f"{role}: no units on one side or both")
    return math.sqrt(np.mean([sum(width * length for width, length in side) for side in sides]))


def second_load(sizes):
    """ota_ac's load sides for the second OTA: Ci2, Cs2a, Cs2b in the place of Cr, and Cr as the load."""
    slots = (("integrating", "integrating2"), ("sampling", "sampling2a"), ("resonator", "sampling2b"),
             ("load", "resonator"))
    return ".param " + " ".join(f"side_{slot}={equivalent_side(sizes, role) * 1e6:.4g}u" for slot, role in slots)


def load_line(text):
    """The .param line of the load sides in a deck."""
    lines = [line for line in text.splitlines() if line.startswith(".param side_integrating=")]
    if len(lines) != 1:
        raise BenchError(f"the OTA deck gives its load sides {len(lines)} times where once was expected")
    return lines[0]


def ota_figures(folder, header, netlist, name, decks, replacements=(), noise=False):
    """Gain curve from the three held points, GBW, offset, slew rate and, if asked, the noise fit."""
    ac_deck, drive_deck = decks
    replacements = list(replacements) + ([(".param noise_run=0\n", ".param noise_run=1\n")] if noise else [])
    text = deck(ac_deck, header, netlist, replacements)
    work, log = run(folder, name, text)
    curve = gain_curve(held_outputs(text), printed(log, "gain_db"))
    figures = {"gain": curve.gain, "curvature": curve.curvature, "gbw_hz": printed(log, "gbw_mhz")[-1] * 1e6,
               "offset_v": printed(log, "input_offset_mv")[-1] * 1e-3}
    if noise:
        frequency, (gain,) = measure.read_wrdata(work / "ota_gain.txt", 1)
        noise_frequency, (output_noise,) = measure.read_wrdata(work / "ota_noise.txt", 1)
        if len(frequency) != len(noise_frequency) or not np.allclose(frequency, noise_frequency):
            raise BenchError("the gain and noise sweeps are not on one grid")
        figures["white"], figures["flicker"] = noise_fit(frequency, gain, output_noise, figures["gbw_hz"] / 10)
    work, _ = run(folder, name + "_drive", deck(drive_deck, header, netlist))
    half_input, (current_out,) = measure.read_wrdata(work / "ota_drive.txt", 1)
    largest, slope = drive_figures((half_input, current_out))
    figures["slew_v_s"] = 2 * math.pi * figures["gbw_hz"] * largest / slope
    return figures


def network(folder, header, netlist):
    """Each role's capacitance at the corner and the summing-node wire loads, each side, and the sizes."""
    sizes, wires = network_capacitors(Path(netlist).read_text())
    capacitors = capacitances(folder, header, netlist, sizes)
    capacitors["parasitic1"] = sum(wires["parasitic1"]) / 2
    capacitors["parasitic2"] = sum(wires["parasitic2"]) / 2
    return capacitors, sizes


def with_capacitors(parameters, capacitors):
    return replace(parameters, **{f"{role}_f": value for role, value in capacitors.items()})


FIRST_OTA = (ROOT / "bench/ota_ac.sp", ROOT / "bench/model/ota_drive.sp")
SECOND_OTA = (ROOT / "bench/model/ota2_ac.sp", ROOT / "bench/model/ota2_drive.sp")


def second_ota(folder, header, netlist, sizes):
    """The second OTA core on the bias cell's ib2, in its own phase 2 load."""
    load = load_line((ROOT / "bench/ota_ac.inc").read_text())
    return ota_figures(folder, header, netlist, "ota2", SECOND_OTA, [(load + "\n", second_load(sizes) + "\n")])


def parameters(folder, header, netlist, corner, temperature, supply, capacitors, second):
    first = ota_figures(folder, header, netlist, "ota1", FIRST_OTA, noise=True)

    work, _ = run(folder, "clock", deck(ROOT / "bench/model/clock.sp", header, netlist))
    instants, (phase2, dac_positive, dac_negative) = measure.read_wrdata(work / "clock.txt", 3)
    transfer = transfer_window(instants, phase2, dac_positive, dac_negative, supply / 2, 1.5 * PERIOD_S)

    _, log = run(folder, "comparator_offset", deck(ROOT / "bench/comp_offset.sp", header, netlist))
    comparator_offset = printed(log, "offset_mv")[-1]
    if abs(comparator_offset) >= 1000:
        raise BenchError("the comparator's offset lies outside its ramp")
    _, log = run(folder, "comparator_noise", deck(ROOT / "bench/model/comparator_noise.sp", header, netlist))
    comparator_noise = printed(log, "comparator_noise_uv")[-1] * 1e-6

    return with_capacitors(model.Parameters(
        corner=corner, temperature_c=temperature, reference_v=0.5,
        sampling1_f=1.0, resonator_f=1.0, integrating1_f=1.0, parasitic1_f=0.0,
        sampling2a_f=1.0, sampling2b_f=1.0, integrating2_f=1.0, parasitic2_f=0.0,
        gain1=first["gain"], gain2=second["gain"], curvature1_v2=first["curvature"],
        curvature2_v2=second["curvature"], gbw1_hz=first["gbw_hz"], gbw2_hz=second["gbw_hz"],
        slew1_v_s=first["slew_v_s"], slew2_v_s=second["slew_v_s"],
        offset1_v=first["offset_v"], offset2_v=second["offset_v"], transfer_s=transfer,
        white_v2_hz=first["white"], flicker_v2=first["flicker"],
        comparator_offset_v=comparator_offset * 1e-3, comparator_noise_v=comparator_noise), capacitors)


# Agreement with the transistor first integrator

def compared_inputs():
    """The tone as the first integrator samples it, at the end of each phase 1 after reset."""
    cycles = np.arange(COMPARED_CYCLES + 1)
    sampled = (RESET_CYCLES + cycles) * PERIOD_S + PERIOD_S / 2
    return LEVEL_FS * np.sin(2 * np.pi * COMPARED_TONE_HZ * sampled)


def drive_include(bits, supply):
    """Tone and cycle parameters, and the bit source: each bit is set 8 ns into phase 1 of its cycle."""
    points = ["0 0"]
    level = 0.0
    for cycle, bit in enumerate(bits):
        change = (RESET_CYCLES + cycle) * PERIOD_S + 8e-9
        points.append(f"{change:.6e} {level:.4f}")
        level = supply * (bit + 1) / 2
        points.append(f"{change + 0.1e-9:.6e} {level:.4f}")
    lines = [f".param level_fs={LEVEL_FS} tone={COMPARED_TONE_HZ:.6g} reset_cycles={RESET_CYCLES} "
             f"compared_cycles={COMPARED_CYCLES}", "Vbit bit_src 0 pwl("]
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def transistor_states(time, x1, x2, phase2, threshold, before=0.2e-9):
    """x1 and x2 as the first compared phase 2 begins, and x1 just before each compared phase 2 ends.

    Reset releases 5 ns into the first compared cycle. The states that it leaves need not be zero, because
    the DAC still moves charge into both integrators in every cycle of the reset, so the model starts
    from them.
    """
    release = RESET_CYCLES * PERIOD_S + 5e-9
    rises = measure.edges(time, phase2, threshold)
    falls = measure.edges(time, phase2, threshold, rising=False)
    rises, falls = rises[rises > release], falls[falls > release][:COMPARED_CYCLES]
    if len(falls) < COMPARED_CYCLES or not len(rises):
        raise BenchError(f"only {len(falls)} phase-2 ends after reset, where {COMPARED_CYCLES} were wanted")
    start = (float(np.interp(rises[0] - before, time, x1)), float(np.interp(rises[0] - before, time, x2)))
    return start, np.interp(falls - before, time, x1)


def transistor_integrator(folder, header, netlist, bits, supply):
    """The first integrator on transistors, driven by the compared tone and by `bits`."""
    work = Path(folder) / "integrator"
    work.mkdir(parents=True, exist_ok=True)
    (work / "drive.inc").write_text(drive_include(bits, supply))
    work, _ = run(folder, "integrator", deck(ROOT / "bench/model/integrator.sp", header, netlist))
    time, (x1, x2, phase2) = measure.read_wrdata(work / "integrator.txt", 3)
    return transistor_states(time, x1, x2, phase2, supply / 2)


def agreement(folder, parameters, bits, states):
    """Largest x1 difference over the compared cycles, in % of full scale, with the model open loop."""
    inputs = compared_inputs()
    start, transistors = states
    start = tuple(value / parameters.reference_v for value in start)
    modelled = model.simulate(parameters, inputs, noise=False, bits=bits, start=start)
    modelled = modelled.x1[1:COMPARED_CYCLES + 1] * parameters.reference_v
    np.savetxt(Path(folder) / "agreement.txt", np.column_stack([np.arange(COMPARED_CYCLES), modelled, transistors]),
               fmt="%.6e", header="cycle x1_model_v x1_transistor_v")
    return float(np.max(np.abs(modelled - transistors)) / parameters.reference_v * 100)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        temperature, supply = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"error: {missing} is not set; the model bench runs under signoff", file=sys.stderr)
        return 1
    try:
        # The compared bits come from the model with the networks' capacitors and an ideal OTA, so that
        # the transistor run can start while the OTA, clock and comparator runs go on beside it. The
        # comparison then drives the whole model with the same bits.
        capacitors, sizes = network(folder, header, netlist)
        bits = model.simulate(with_capacitors(model.ideal(corner), capacitors), compared_inputs(), noise=False).bits
        with ThreadPoolExecutor(max_workers=1) as pool:
            states = pool.submit(transistor_integrator, folder, header, netlist, bits, supply)
            second = second_ota(folder, header, netlist, sizes)
            found = parameters(folder, header, netlist, corner, temperature, supply, capacitors, second)
            states = states.result()
        found.save(folder / "params.json")
        found = model.Parameters.load(folder / "params.json")
        # the swing gain is printed at ota_ac's own outer held point, as the fit read it
        swing = held_outputs((ROOT / "bench/ota_ac.inc").read_text())[1]
        for index in (1, 2):
            curve = model.StaticGain(getattr(found, f"gain{index}"), getattr(found, f"curvature{index}_v2"))
            print(f"gain{index}_db = {20 * math.log10(curve.gain):.2f}")
            print(f"gain{index}_swing_db = {20 * math.log10(curve.incremental(swing)):.2f}")
            print(f"curvature{index}_v2 = {curve.curvature:.4f}")
            print(f"gbw{index}_mhz = {getattr(found, f'gbw{index}_hz') * 1e-6:.1f}")
            print(f"slew{index}_v_us = {getattr(found, f'slew{index}_v_s') * 1e-6:.1f}")
        print(f"transfer_ns = {found.transfer_s * 1e9:.3f}")
        print(f"white_nv_rthz = {math.sqrt(found.white_v2_hz) * 1e9:.2f}")
        for seed, tone_bin in enumerate(SNDR_BINS, 1):
            record = model.simulate(found, model.tone(LEVEL_FS, tone_bin, SNDR_LENGTH), seed=seed).bits
            print(f"sndr_db = {model.sndr_db(record, tone_bin):.3f}")
        print(f"error_pct = {agreement(folder, found, bits, states):.4f}")
    except (BenchError, model.ModelError, measure.MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
