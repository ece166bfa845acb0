"""Writes doc/datasheet.md and its plots from finished runs (make datasheet)."""

import argparse
import dataclasses
import importlib.util
import json
import math
import re
import sys
import textwrap
from pathlib import Path

import matplotlib
import numpy as np

from maasigmadelta import datasheet
from maasigmadelta.datasheet import DatasheetError
from maasigmadelta.measure import MeasurementError, read_wrdata

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff/modulator.toml"
CORE_CONFIG = ROOT / "signoff/ota_core.toml"

# Drawn blocks: name, what it holds and what its picture shows
DRAWN = [
    ("ota_core", "OTA core", "the OTA with its switched-capacitor CMFB, the four input devices in a common-centroid "
     "array and the CMFB capacitors interleaved"),
    ("int1_network", "First integrator's network",
     "Cs1 and Ci1 as 125 fF units interleaved between the sides inside a ring of dummies, Cr as a twin pair, and "
     "the switches mirrored about the centre line"),
    ("int2_network", "Second integrator's network",
     "Cs2a, Cs2b and Ci2 as 125 fF units, every capacitor centred on the array, inside a ring of dummies"),
    ("comparator", "Comparator", "the StrongARM latch and its SR latch, mirrored about the differential axis"),
]

CLOCK_HZ = 16e6
BAND_HZ = 250e3
SPECTRUM_CORNER = "slow"
SETTLE_CORNER = "slow"
POWER_CORNER = "typical"
WAKE_CYCLES = 26
BLOCKS = [
    ("int1_ua", "First integrator (OTA core and its network)"),
    ("int2_ua", "Second integrator (OTA core at half bias and its network)"),
    ("clockgen_ua", "Clock generator, switch drivers and phase wiring"),
    ("bias_ua", "Bias"),
    ("comparator_ua", "Comparator and SR latch"),
    ("buffers_ua", "Output, ready and reset buffers"),
    ("por_ua", "Power-on pulse"),
]

# Model runs
MODEL_LENGTH = 2 ** 16
MODEL_TONE_BIN = 289  # odd, so the tone shares no factor with the record and every sample has its own phase
MODEL_LEVEL_FS = 0.5
MODEL_LEVELS_DBFS = np.arange(-78, 1, 3)

FIGURE = {"dpi": 80, "bbox_inches": "tight"}
NUMBERS = {2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}
CORNER_COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green", "fast_low": "tab:orange"}


@dataclasses.dataclass
class Run:
    folder: Path
    command: str
    commit: str
    model_file: Path = None
    model_command: str = ""

    def cite(self):
        return f"`{self.command}` on commit {self.commit}, run folder {self.folder}"


def _require(path, what):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: no such {what}")
    return path


def _save(figure, folder, name):
    path = Path(folder) / name
    figure.savefig(path, **FIGURE)
    plt.close(figure)
    return path


def _number(value):
    if 1e4 <= abs(value) < 1e9:
        return f"{value:.0f}"
    return f"{value:.4g}"


def _colour(corner):
    return CORNER_COLOURS.get(corner, "black")


def _wrap(text, width=110):
    """Refill the prose paragraphs, leaving headings, tables, pictures and indented blocks as written."""
    blocks = []
    for block in text.strip("\n").split("\n\n"):
        if block.startswith(("|", "    ", "#", "!")):
            blocks.append(block)
            continue

        # Commands in backticks are kept on one line, so a wrapped "--option" never starts a line
        parts = re.split(r"(`[^`]*`)", " ".join(block.split()))
        joined = "".join(part.replace(" ", "\0") if part.startswith("`") else part for part in parts)
        filled = textwrap.fill(joined, width, break_long_words=False, break_on_hyphens=False)
        blocks.append(filled.replace("\0", " "))
    return "\n\n".join(blocks) + "\n"


# Curves

def gmid_figures(tables, folder):
    """gm/ID against ID/(W/L), and intrinsic gain against gm/ID, of both devices at every corner."""
    styles = {"typical": "-", "slow": "--", "fast": ":"}
    efficiency, (efficiency_n, efficiency_p) = plt.subplots(1, 2, figsize=(9, 3.6))
    gain, (gain_n, gain_p) = plt.subplots(1, 2, figsize=(9, 3.6))
    for device, efficiency_axis, gain_axis in (("nmos", efficiency_n, gain_n), ("pmos", efficiency_p, gain_p)):
        for corner, style in styles.items():
            table = datasheet.read_gmid(Path(tables) / f"{corner}_{device}.csv")
            drain = table["vds"].max()
            lengths = sorted(set(table["l_um"]))
            for index, length in enumerate(lengths):
                chosen = (table["l_um"] == length) & (table["vds"] == drain)
                colour = plt.cm.viridis(index / max(1, len(lengths) - 1))
                label = f"L = {length:g} um" if corner == "typical" and device == "nmos" else None
                efficiency_axis.semilogx(table["id_wl"][chosen], table["gm_id"][chosen], style, color=colour, label=label)
                gain_axis.semilogy(table["gm_id"][chosen], table["gm_gds"][chosen], style, color=colour, label=label)
        for axis in (efficiency_axis, gain_axis):
            axis.set_title(f"sg13_lv_{device}, VDS = VDD/2", fontsize=10)
            axis.grid(True, alpha=0.3)
        efficiency_axis.set_xlim(1e-10, 1e-3)
        efficiency_axis.set_xlabel("ID/(W/L) (A)")
        efficiency_axis.set_ylabel("gm/ID (1/V)")
        gain_axis.set_xlim(2, 30)
        gain_axis.set_xlabel("gm/ID (1/V)")
        gain_axis.set_ylabel("gm/gds")
    for axis in (efficiency_p, gain_p):
        for corner, style in styles.items():
            axis.plot([], [], style, color="black", label=corner)
    for axis in (efficiency_n, efficiency_p):
        axis.legend(fontsize=8, loc="upper right")
    for axis in (gain_n, gain_p):
        axis.legend(fontsize=8, loc="lower right")
    for figure in (efficiency, gain):
        figure.tight_layout()
    return _save(efficiency, folder, "gmid.png"), _save(gain, folder, "intrinsic_gain.png")


def open_loop_figure(run, corners, folder):
    """The OTA's open-loop response in the first integrator's phase-2 load, at every corner."""
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    figures = {}
    for corner in corners:
        corner_folder = Path(run.folder) / "spec/ota_ac" / corner
        frequency, (magnitude, phase) = read_wrdata(corner_folder / "open_loop.txt", 2)
        figures[corner] = datasheet.log_figures(corner_folder / "run.log", ["gbw_mhz"])
        figures[corner]["low_gain_db"] = 20 * math.log10(magnitude[0])
        figures[corner]["low_hz"] = frequency[0]
        label = f"{corner}, GBW {figures[corner]['gbw_mhz']:.0f} MHz"
        magnitude_axis.semilogx(frequency, 20 * np.log10(magnitude), color=_colour(corner), label=label)
        phase_axis.semilogx(frequency, phase, color=_colour(corner))
    magnitude_axis.axhline(0, color="grey", linewidth=0.8)
    magnitude_axis.set_ylabel("Gain (dB)")
    magnitude_axis.legend(fontsize=8)
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    for axis in (magnitude_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    return _save(figure, folder, "ota_open_loop.png"), figures


def settling_figure(run, folder):
    """The first integrator's 0.4 V step at the slow corner, and its error against the final value."""
    corner_folder = Path(run.folder) / "spec/int1_settle" / SETTLE_CORNER
    time, (x1,) = read_wrdata(corner_folder / "x1.txt", 1)
    marks = datasheet.log_figures(corner_folder / "run.log", ["dac_edge_s", "phase_end_s"])
    settle_ns = datasheet.log_figures(corner_folder / "post.log", ["settle_ns"])["settle_ns"]
    start, end = marks["dac_edge_s"], marks["phase_end_s"]
    final = np.interp(end, time, x1)
    shown = (time > start - 10e-9) & (time < start + 80e-9)
    since = (time[shown] - start) * 1e9

    figure, (step_axis, error_axis) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    step_axis.plot(since, x1[shown], color=_colour(SETTLE_CORNER))
    step_axis.set_ylabel("x1, differential (V)")
    error_axis.plot(since, (x1[shown] - final) * 1e3, color=_colour(SETTLE_CORNER))
    for bound in (-0.4, 0.4):
        error_axis.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    error_axis.axvline(settle_ns, color="black", linewidth=0.8)
    error_axis.text(settle_ns + 1, 1.5, f"{settle_ns:.1f} ns", fontsize=8)
    error_axis.set_ylim(-2, 2)
    error_axis.set_ylabel("Error (mV)")
    error_axis.set_xlabel("Time from the DAC edge (ns)")
    for axis in (step_axis, error_axis):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    return _save(figure, folder, "int1_settle.png"), settle_ns


def spectrum_axes(axis, bits, colour):
    frequency = np.arange(len(bits) // 2 + 1) * CLOCK_HZ / len(bits)
    level = datasheet.spectrum_dbfs(bits)
    axis.semilogx(frequency[1:], level[1:], color=colour, linewidth=0.7)
    axis.axvline(BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axis.text(BAND_HZ * 1.1, -10, "250 kHz", fontsize=8)
    axis.set_xlim(frequency[1], CLOCK_HZ / 2)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("dBFS (Hann)")
    axis.grid(True, which="both", alpha=0.3)


def transistor_spectrum_figure(run, folder):
    """The transistor bitstream's spectrum from make spectrum."""
    corner_folder = Path(run.folder) / "spec/spectrum" / SPECTRUM_CORNER
    printed = datasheet.log_figures(corner_folder / "run.log", ["tone_hz_used", "record_cycles", "level_fs_used"])
    sndr = datasheet.log_figures(corner_folder / "post.log", ["sndr_db"])["sndr_db"]
    length = printed["record_cycles"]
    if length != round(length) or length < 64:
        raise DatasheetError(f"{corner_folder}/run.log: record_cycles = {length} is not a whole record")
    length = int(length)
    tone_bin = printed["tone_hz_used"] * length / CLOCK_HZ
    if abs(tone_bin - round(tone_bin)) > 1e-6:
        raise DatasheetError(f"{corner_folder}/run.log: the tone at {printed['tone_hz_used']:g} Hz is not on a bin")
    bits = datasheet.read_record(corner_folder / "record.txt", length)
    model_sndr = datasheet.log_figures(_require(Path(run.model_file), "model SNDR of make spectrum"), ["sndr_db"])["sndr_db"]

    figure, axis = plt.subplots(figsize=(7, 4))
    spectrum_axes(axis, bits, _colour(SPECTRUM_CORNER))
    axis.set_title(f"Transistors at {SPECTRUM_CORNER}, {length} cycles, SNDR {sndr:.1f} dB", fontsize=10)
    figure.tight_layout()
    level_dbfs = 20 * math.log10(printed["level_fs_used"])
    return _save(figure, folder, "spectrum_transistors.png"), {
        "sndr_db": sndr, "length": length, "tone_bin": round(tone_bin), "tone_hz": printed["tone_hz_used"],
        "level_dbfs": level_dbfs, "model_sndr_db": model_sndr}


def model_figures(folders, output_folder):
    """Spectrum of the model at the worst corner of the sndr row, and SNDR against input level at every corner.

    Each corner takes the parameters that the model bench wrote in the run folder that holds its sndr figures.
    """
    if importlib.util.find_spec("maasigmadelta.model") is None:
        raise DatasheetError("the behavioural model (maasigmadelta.model) is not there, so the model figures can't be made")
    from maasigmadelta import model

    output_folder = Path(output_folder)
    limits = datasheet.load_limits(CONFIG)
    runs = datasheet.model_runs(folders, limits)
    row = limits.rows["sndr"]
    worst = min(runs.values(), key=lambda run: min(row.margin(number) for number in run.sndr)).corner
    parameters = {corner: model.Parameters.load(run.parameters) for corner, run in runs.items()}

    tone = model.tone(MODEL_LEVEL_FS, MODEL_TONE_BIN, MODEL_LENGTH)
    bits = np.asarray(model.simulate(parameters[worst], tone, seed=1, noise=True).bits, float)
    sndr = model.sndr_db(bits, MODEL_TONE_BIN)
    figure, axis = plt.subplots(figsize=(7, 4))
    spectrum_axes(axis, bits, _colour(worst))
    axis.set_title(f"Model at {worst}, {MODEL_LENGTH} cycles, SNDR {sndr:.1f} dB", fontsize=10)
    figure.tight_layout()
    spectrum_path = _save(figure, output_folder, "spectrum_model.png")

    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in limits.corners:
        curve = []
        for level_dbfs in MODEL_LEVELS_DBFS:
            inputs = model.tone(10 ** (level_dbfs / 20), MODEL_TONE_BIN, MODEL_LENGTH)
            result = model.simulate(parameters[corner], inputs, seed=1, noise=True)
            curve.append(model.sndr_db(np.asarray(result.bits, float), MODEL_TONE_BIN))
        axis.plot(MODEL_LEVELS_DBFS, curve, "o-", markersize=3, color=_colour(corner), label=corner)
    axis.axhline(row.minimum, color="grey", linestyle="--", linewidth=0.8)
    axis.axvline(20 * math.log10(MODEL_LEVEL_FS), color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("Input level (dBFS)")
    axis.set_ylabel("SNDR in 250 kHz (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    level_path = _save(figure, output_folder, "sndr_level.png")
    return {"worst": worst, "sndr_db": sndr, "spectrum": spectrum_path, "levels": level_path, "runs": runs}


# Text

def _figure_cell(value, conditions):
    text = _number(value.value)
    return f"{text} ({value.condition})" if conditions and value.condition else text


def results_table(limits, values, status):
    header = ["Row", "Limit", "Unit", *(corner.capitalize() for corner in limits.corners), "Mismatch at typical",
              "From", "Status"]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for row in limits.rows.values():
        mine = [value for value in values if value.row == row.name]
        cells, mismatch = [], ""
        if row.is_size:
            cells = [f"{_number(mine[0].value)} ({mine[0].condition})" if mine else "not measured"]
            cells += [""] * (len(limits.corners) - 1)
        else:
            conditions = any(value.condition and not (value.is_sample or value.is_statistic) for value in mine)
            figures = datasheet.corner_figures(values, row, limits.corners)
            for corner in limits.corners:
                if corner in figures:
                    cells.append(_figure_cell(figures[corner], conditions))
                elif row.samples or (row.corners and corner not in row.corners):
                    cells.append("")
                else:
                    cells.append("not measured")
        if row.samples:
            spread = datasheet.sample_spread(values, row)
            statistics = [value for value in mine if value.is_statistic]
            if spread:
                mismatch = (f"{_number(spread.least)} to {_number(spread.greatest)}, mean {_number(spread.mean)}, "
                            f"sigma {_number(spread.sigma)} ({spread.count} samples)")
            elif statistics:
                mismatch = ", ".join(f"{_number(value.value)}, {value.condition}" for value in statistics)
            else:
                mismatch = "not measured"
        if mine:
            origin = datasheet.source(row, mine[0].netlist, limits.benches)
        else:
            origin = "model" if row.bench == "model" else "layout" if row.is_size else ""
        state = status.get(row.name, "not measured" + " (stretch)" * row.stretch)
        about = row.about.replace("|", r"\|")
        lines.append(f"| {about} | {row.limit} | {row.unit} | " + " | ".join(cells) + f" | {mismatch} | {origin} | {state} |")
    return "\n".join(lines)


def core_table(limits, values, status):
    header = ["Row", "Limit", "Unit", *(corner.capitalize() for corner in limits.corners), "From", "Status"]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for row in limits.rows.values():
        figures = datasheet.corner_figures(values, row, limits.corners)
        mine = [value for value in values if value.row == row.name]
        cells = [_number(figures[corner].value) if corner in figures else "not measured" for corner in limits.corners]
        origin = datasheet.source(row, mine[0].netlist, limits.benches) if mine else ""
        about = row.about.replace("|", r"\|")
        lines.append(f"| {about} | {row.limit} | {row.unit} | " + " | ".join(cells)
                     + f" | {origin} | {status.get(row.name, 'not measured')} |")
    return "\n".join(lines)


def corners_table(limits):
    lines = ["| Corner | Process | Supply | Temperature | Resistors, capacitors |", "|---|---|---|---|---|"]
    for name, corner in limits.corner_entries.items():
        passives = f"{corner['res']}, {corner['cap']}" if "res" in corner and "cap" in corner else "typical"
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passives} |")
    return "\n".join(lines)


def drawn_areas(block_runs):
    """Each drawn block's area, its bounding box in the layout, from its own run's LVS figure."""
    areas = {}
    for name, _, _ in DRAWN:
        report = _require(Path(block_runs[name].folder) / "report.json", f"report of the {name} run")
        try:
            areas[name] = float(json.loads(report.read_text())["figures"][f"{name}.area_um2"])
        except (ValueError, KeyError, TypeError):
            raise DatasheetError(f"{report}: no figure {name}.area_um2") from None
    return areas


def drawn_section(block_runs, areas, pictures, picture_link):
    lines = ["| Block | Area (um2) | Sign-off run |", "|---|---|---|"]
    for name, title, _ in DRAWN:
        lines.append(f"| {title} | {areas[name]:.0f} | {block_runs[name].cite()} |")
    lines.append(f"| All four | {sum(areas.values()):.0f} | |")
    lines.append(f"| The macro's drawn blocks, with the OTA core twice | {sum(areas.values()) + areas['ota_core']:.0f} | |")
    parts = ["\n".join(lines)]
    for name, title, shows in DRAWN:
        run = block_runs[name]
        config = ROOT / f"signoff/{name}.toml"
        limits = datasheet.load_limits(config)
        values = datasheet.read_values(Path(run.folder) / "spec/values.csv", limits)
        status = datasheet.read_table(Path(run.folder) / "spec/table.md", limits)
        datasheet.check_run(values, status)
        parts.append(f"""### {title}

{core_table(limits, values, status)}

![{title}, layout]({picture_link(pictures[name])})

The layout as drawn by `make gds`: {shows}.""")
    return "\n\n".join(parts)


def power_section(run, values, limits):
    corner_folder = Path(run.folder) / "spec/power_split" / POWER_CORNER
    names = [name for name, _ in BLOCKS] + ["total_ua", "total_mw", "supply_v", "window_cycles"]
    printed = datasheet.log_figures(corner_folder / "run.log", names)
    ones = datasheet.log_figures(corner_folder / "post.log", ["ones_fraction"])["ones_fraction"]
    total = sum(printed[name] for name, _ in BLOCKS)
    if abs(total - printed["total_ua"]) > 1e-3 * abs(printed["total_ua"]):
        raise DatasheetError(f"{corner_folder}/run.log: the blocks add up to {total:g} uA, and total_ua is {printed['total_ua']:g}")
    supply = printed["supply_v"]
    lines = ["| Block | Current (uA) | Power (uW) | Share |", "|---|---|---|---|"]
    for name, label in BLOCKS:
        share = 100 * printed[name] / total
        lines.append(f"| {label} | {printed[name]:.4g} | {printed[name] * supply:.4g} | "
                     + (f"{share:.1f}% |" if share >= 0.1 else "below 0.1% |"))
    lines.append(f"| Total | {total:.4g} | {total * supply:.4g} | 100% |")
    cycles = round(printed["window_cycles"])
    text = [
        f"The supply current of each block was averaged over {cycles} whole clock periods after ready, with the macro "
        f"converting a DC input of +0.25 of full scale at {POWER_CORNER} ({supply:g} V). Each block has its own supply "
        "in this testbench and keeps the macro's own wiring, and the sequencer runs through d_cosim, so its logic draws "
        "nothing here. Only the buffers that it drives are counted.",
        "",
        "\n".join(lines),
        "",
        f"The bitstream's ones-fraction after ready was {ones:.4g} against the ideal 0.625, so the loop was converting. "
        f"Figures from {run.cite()} (the drawn blocks extracted among schematic ones).",
    ]
    mod_dc = datasheet.corner_figures(values, limits.rows["power"], limits.corners).get(POWER_CORNER)
    if mod_dc:
        text += ["", f"The power row's own figure at {POWER_CORNER}, from the whole macro on one supply over 128 cycles, "
                     f"is {_number(mod_dc.value)} mW, and the sum above is {printed['total_mw']:.4g} mW."]
    return "\n".join(text)


def wake_section(values, limits, run):
    ready = datasheet.corner_figures(values, limits.rows["ready_time"], limits.corners)
    bias = datasheet.corner_figures(values, limits.rows["ready_bias"], limits.corners)
    lines = ["| Corner | pd release to ready (us) | Bias error when ready rises (%) |", "|---|---|---|"]
    for corner in limits.corners:
        cells = [_number(table[corner].value) if corner in table else "not measured" for table in (ready, bias)]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    period_us = 1e6 / CLOCK_HZ
    return "\n".join([
        f"After pd falls, the sequencer synchronises the release in two flip-flops and then counts {WAKE_CYCLES - 2} "
        "cycles, so ready "
        f"rises on the {WAKE_CYCLES}th rising clock edge. That is {WAKE_CYCLES - 1} to {WAKE_CYCLES} clock periods "
        f"({(WAKE_CYCLES - 1) * period_us:.3f} to {WAKE_CYCLES * period_us:.3f} us at 16 MHz) after the release, "
        "depending on where in the period pd falls. The integrators and the comparator's latch are held in reset "
        f"until then, and the bias must be within {limits.rows['ready_bias'].maximum:g}% of its final value when "
        "ready rises.",
        "",
        "\n".join(lines),
        "",
        f"Figures from the wake testbench (transistors with the sequencer through d_cosim) in {run.cite()}.",
    ])


DESCRIPTION = """\
maasigmadelta is a second-order, single-bit, discrete-time delta-sigma modulator for the receive baseband of a
low-IF radio, built as a hard macro on IHP SG13G2 with the 1.2 V sg13_lv devices. It samples the differential
input at 16 MHz and converts a 250 kHz band (oversampling ratio 32) into a bitstream on the bit pin. Two
switched-capacitor integrators in the Boser-Wooley arrangement, with a small resonator feedback that moves the
noise-transfer zeros into the band, drive a StrongARM comparator with an SR latch. Both integrators use the same
fully differential recycling folded-cascode OTA with a switched-capacitor common-mode feedback, and the second
runs at half the bias current. The feedback's reference comes from a replica of the output branch whose current
copies the recycled current less a share of the tail, as the output branch's does, so the output common mode
follows vcm at every corner. A beta-multiplier bias, a two-phase non-overlapping clock generator and a wake-up
sequencer complete the macro. The clock, the references and the common-mode levels come from outside, and pd
stops every block.

In units of the 0.5 V differential reference, with u the input and v = ±1 the bit, the loop computes

    x1[n+1] = x1[n] + 0.25 (u[n] - v[n]) - 0.006 x2[n]
    x2[n+1] = x2[n] + 0.5 x1[n] - 0.25 v[n]
    v[n]    = sign(x2[n])

so the bit's mean is the input in units of full scale (a DC input of +0.25 of full scale gives 62.5% ones).
Every switch is an sg13_lv transmission gate, every capacitor a cap_cmim and every resistor an rppd."""

PINS = """\
| Pin | Direction | Level |
|---|---|---|
| inp, inn | analog in | vcm ± 0.25 V each at full scale |
| vrefp, vrefn | analog in | vcm ± 0.25 V (0.5 V differential) |
| vcm | analog in | 0.55 V, the signal, reference and OTA output common mode |
| vcmi | analog in | 0.5 V, the OTA input and virtual-ground common mode |
| clk | digital in | 16 MHz, 50% duty |
| pd | digital in | power-down, active high |
| bit | digital out | 1 when the loop's decision is positive |
| ready | digital out | high once the wake-up count has ended |
| vdd, vss | supply | 1.08 V to 1.32 V |"""

CONDITIONS = """\
| Parameter | Value |
|---|---|
| Supply (vdd) | 1.08 V to 1.32 V, 1.2 V typical |
| Temperature | -40 C to 85 C |
| Clock (clk) | 16 MHz, 50% duty |
| Signal band | 250 kHz |
| Full scale | ±0.5 V differential (inp - inn) |
| vcm | 0.55 V |
| vcmi | 0.5 V |
| vrefp, vrefn | vcm + 0.25 V and vcm - 0.25 V |"""


def write(arguments):
    runs = {
        "modulator": Run(arguments.run, arguments.run_command, arguments.run_commit or arguments.commit),
        "core": Run(arguments.core_run, arguments.core_command, arguments.core_commit or arguments.commit),
        "spectrum": Run(arguments.spectrum, arguments.spectrum_command, arguments.spectrum_commit or arguments.commit,
                        arguments.spectrum_model, arguments.spectrum_model_command),
        "power": Run(arguments.power_run, arguments.power_command, arguments.power_commit or arguments.commit),
        "gmid": Run(arguments.gmid, "make gmid", arguments.gmid_commit or arguments.commit),
    }
    if not arguments.commit:
        raise DatasheetError("no commit given, and git gave none")
    if not arguments.spectrum:
        del runs["spectrum"]
    for run in runs.values():
        _require(run.folder, "run folder")
    block_runs = {"ota_core": runs["core"]}
    for entry in arguments.block_run:
        name, _, folder = entry.partition("=")
        if name not in {block for block, _, _ in DRAWN} or not folder:
            raise DatasheetError(f"--block-run {entry!r}: not NAME=FOLDER of a drawn block")
        block_runs[name] = Run(_require(folder, "run folder"), arguments.block_command.format(name=name),
                               arguments.block_commit or arguments.commit)
    missing = [name for name, _, _ in DRAWN if name not in block_runs]
    if missing:
        raise DatasheetError(f"no run of {', '.join(missing)}; give --block-run NAME=FOLDER")
    pictures = {name: _require(Path(arguments.layout_pictures) / f"{name}_layout.png", "layout picture; run make gds")
                for name, _, _ in DRAWN}
    output = Path(arguments.output)
    figures = Path(arguments.figures)
    figures.mkdir(parents=True, exist_ok=True)
    relative = figures.relative_to(output.parent) if figures.is_relative_to(output.parent) else figures.resolve()

    def picture_link(picture):
        return picture.relative_to(output.parent) if picture.is_relative_to(output.parent) else picture.resolve()

    limits = datasheet.load_limits(CONFIG)
    values = datasheet.read_values(Path(runs["modulator"].folder) / "spec/values.csv", limits)
    status = datasheet.read_table(Path(runs["modulator"].folder) / "spec/table.md", limits)
    datasheet.check_run(values, status)
    core_limits = datasheet.load_limits(CORE_CONFIG)
    core_values = datasheet.read_values(Path(runs["core"].folder) / "spec/values.csv", core_limits)
    core_status = datasheet.read_table(Path(runs["core"].folder) / "spec/table.md", core_limits)
    datasheet.check_run(core_values, core_status)
    areas = drawn_areas(block_runs)

    gmid_path, gain_path = gmid_figures(runs["gmid"].folder, figures)
    open_loop_path, open_loop = open_loop_figure(runs["modulator"], limits.corners, figures)
    settle_path, settle_ns = settling_figure(runs["modulator"], figures)
    spectrum_path, spectrum = transistor_spectrum_figure(runs["spectrum"], figures) if "spectrum" in runs else (None, None)
    model_folders = arguments.model_runs.split() or [runs["modulator"].folder]
    model = model_figures(model_folders, figures)
    if arguments.model_runs:
        model_commit = arguments.model_commit or arguments.commit
        model_cites = {corner: f"`{arguments.model_command.format(corner=corner, folder=run.folder)}` on commit {model_commit}"
                       for corner, run in model["runs"].items()}
    else:
        model_cites = {corner: runs["modulator"].cite() for corner in model["runs"]}
    model_sources = "; ".join(f"{corner} from {cite}" for corner, cite in model_cites.items()) \
        if len(set(model_cites.values())) > 1 else next(iter(model_cites.values()))

    def image(path, text):
        return f"![{text}]({relative / Path(path).name})"

    if spectrum:
        spectrum_text = f"""{image(spectrum_path, "Spectrum of the transistor bitstream")}

The bitstream of the whole macro on transistors at {SPECTRUM_CORNER}, converting a {spectrum["level_dbfs"]:.0f} dBFS
tone at {spectrum["tone_hz"] / 1e3:.1f} kHz (bin {spectrum["tone_bin"]} of {spectrum["length"]}) after ready. The
record is short, so its SNDR of {spectrum["sndr_db"]:.1f} dB is a check of the circuit and not the row's figure.
From {runs["spectrum"].cite()} (the drawn blocks extracted among schematic ones).

The model, given the same tone, record length and Hann window at {SPECTRUM_CORNER} with its noise off and the
parameters of its own bench at that corner, gives {spectrum["model_sndr_db"]:.1f} dB
(`{runs["spectrum"].model_command}`; `make spectrum` ends with this command on its own model run). The two differ by
{abs(spectrum["model_sndr_db"] - spectrum["sndr_db"]):.1f} dB, where a 2048-point SNDR scatters by 1 to 2 dB."""
    else:
        spectrum_text = ("The whole macro's transistor spectrum at slow (`make spectrum CORNER=slow`, about three hours) "
                         "was not run on the circuits of the runs above, so it is left out here and stands in "
                         "signoff/pending as transistor-spectrum.")
    folders = ", ".join(str(run.folder) for run in [*runs.values(), *(block_runs[name] for name, _, _ in DRAWN[1:])])
    modulator = runs["modulator"]
    text = f"""\
{DESCRIPTION}

## Pins

{PINS}

## Operating conditions

{CONDITIONS}

The results below are given at {NUMBERS.get(len(limits.corners), len(limits.corners))} corners.

{corners_table(limits)}

## Results

Every row of the sign-off at every corner comes from {modulator.cite()}. Each figure is the row's worst at that
corner, and the From column says what made it. That is the behavioural model, the schematic (at least one block in
the testbench is a schematic with estimated wire loads), the extracted netlist (every block in the testbench is
either drawn and extracted or is the kit's own), the sequencer's logic benches and flow, or the drawn layout. An empty cell is a corner that the row does not
run at, and "not measured" is a figure that the run does not hold.

{results_table(limits, values, status)}

The drawn blocks on their own are in the section "Drawn blocks" below.

## Power

{power_section(runs["power"], values, limits)}

## Wake-up

{wake_section(values, limits, modulator)}

## Curves

### Devices

{image(gmid_path, "gm/ID of sg13_lv_nmos and sg13_lv_pmos")}

{image(gain_path, "Intrinsic gain of sg13_lv_nmos and sg13_lv_pmos")}

gm/ID against ID/(W/L) and the intrinsic gain gm/gds against gm/ID of sg13_lv_nmos and sg13_lv_pmos, 5 um
wide, at half the supply across the device, for every length that the sizing uses. The kit's models were swept
in ngspice by {runs["gmid"].cite()}.

### OTA open-loop response

{image(open_loop_path, "OTA open-loop gain and phase")}

The OTA core's differential open-loop response in the first integrator's phase-2 load, with its clocked
common-mode feedback settled first, from the ota_ac testbench in {modulator.cite()} (extracted OTA core).
At {open_loop[limits.corners[0]]["low_hz"] / 1e3:g} kHz the gain is {", ".join(f"{open_loop[corner]['low_gain_db']:.1f} dB at {corner}" for corner in limits.corners)}.

### First integrator settling

{image(settle_path, "First integrator settling at slow")}

The first integrator's 0.4 V differential output step at {SETTLE_CORNER}, and its error against the value at the
end of the stretched phase, with the ±0.4 mV band (0.1%). It settles in {settle_ns:.1f} ns against the {limits.rows["settling"].maximum:g} ns row.
From the int1_settle testbench in {modulator.cite()} (the drawn blocks extracted among schematic ones).

### Output spectrum

{spectrum_text}

{image(model["spectrum"], "Spectrum of the model at its worst corner")}

The behavioural model at {model["worst"]}, the corner with the lowest sndr figure, converting a -6 dBFS
tone for {MODEL_LENGTH} cycles with noise, giving {model["sndr_db"]:.1f} dB. Its block parameters come from
{model_cites[model["worst"]]}.

### SNDR against input level

{image(model["levels"], "SNDR against input level, model")}

SNDR in 250 kHz against the tone's level, from the behavioural model at each of the
{NUMBERS.get(len(limits.corners), len(limits.corners))} corners with the parameters that its bench wrote there
(params.json) and its noise, {MODEL_LENGTH} cycles a point. The parameters come from {model_sources}. The dashed line is the {limits.rows["sndr"].minimum:g} dB row, which holds at -6 dBFS (dotted).

## Drawn blocks

Four blocks are drawn, each judged on its own extracted layout by its own configuration. The bias, the clock
generator, the power-on pulse and the sequencer are still schematics. The areas are the bounding boxes in the
layout, from each block's own run.

{drawn_section(block_runs, areas, pictures, picture_link)}
"""
    heading = f"# maasigmadelta datasheet\n\nGenerated by `make datasheet` from {folders}.\n\n"
    output.write_text(heading + _wrap(text))
    for path in figures.glob("*.png"):
        if path.stat().st_size > 100_000:
            raise DatasheetError(f"{path}: {path.stat().st_size // 1000} kB, over the 100 kB that a plot may take")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="generate.py")
    parser.add_argument("--run", required=True, help="the modulator's sign-off run folder")
    parser.add_argument("--run-command", default="signoff run signoff/modulator.toml")
    parser.add_argument("--core-run", required=True, help="the OTA core's sign-off run folder")
    parser.add_argument("--core-command", default="signoff run signoff/ota_core.toml")
    parser.add_argument("--spectrum", required=True, help="the folder of make spectrum CORNER=slow")
    parser.add_argument("--spectrum-command", default="make spectrum CORNER=slow")
    parser.add_argument("--spectrum-model", required=True,
                        help="the model's SNDR for the spectrum's tone with noise off, written by make spectrum")
    parser.add_argument("--spectrum-model-command", required=True, help="the command that wrote it")
    parser.add_argument("--power-run", required=True, help="the folder of the power_split run")
    parser.add_argument("--power-command",
                        default="signoff sim signoff/modulator.toml power_split --corner typical --out build/power_split")
    parser.add_argument("--gmid", required=True, help="the folder of the gm/ID tables")
    parser.add_argument("--model-runs", default="",
                        help="run folders of the model bench, spaces between them, that hold every corner's "
                             "parameters; the modulator's run when empty")
    parser.add_argument("--model-command", default="signoff sim signoff/modulator.toml model --corner {corner} --out {folder}",
                        help="the command of each model run, with {corner} and {folder}")
    parser.add_argument("--block-run", action="append", default=[],
                        help="NAME=FOLDER: the sign-off run folder of another drawn block, once for each")
    parser.add_argument("--block-command", default="signoff run signoff/{name}.toml",
                        help="the command of each block's run, with {name}")
    parser.add_argument("--layout-pictures", default="doc", help="the folder of BLOCK_layout.png")
    parser.add_argument("--commit", default="", help="commit of every run, unless one of its own is given")
    for name in ("run", "core", "block", "spectrum", "power", "gmid", "model"):
        parser.add_argument(f"--{name}-commit", default="")
    parser.add_argument("--output", required=True, help="the Markdown file")
    parser.add_argument("--figures", required=True, help="the folder of the plots")
    arguments = parser.parse_args(argv)
    try:
        print(f"wrote {write(arguments)}")
    except (DatasheetError, MeasurementError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
