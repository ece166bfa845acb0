"""Reading sign-off runs, gm/ID tables and bitstream records for the datasheet."""

import csv
import dataclasses
import math
import re
import statistics
import tomllib
from pathlib import Path

import numpy as np


class DatasheetError(ValueError):
    """An input of the datasheet is missing or can't be read."""


SIZES = ("area_um2", "width_um", "height_um")
NETLISTS = {"schematic": "schematic", "configured": "extracted", "layout": "extracted"}
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Command benches that simulate no transistor, and what their figures come from
COMMAND_SOURCES = {"rules": "layout", "seq_bench": "logic", "seq_reset": "logic", "seq_flow": "logic"}


# Rows and their limits

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    minimum: float = None
    maximum: float = None
    corners: tuple = ()
    samples: int = 0
    statistic: str = "worst"
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    @property
    def is_size(self):
        return self.quantity in SIZES

    @property
    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}"
        if self.maximum is not None:
            return f"at most {self.maximum:g}"
        return "no limit"

    def margin(self, value):
        """Distance inside the limits, negative outside; zero for a row with no limit."""
        sides = [value - self.minimum] if self.minimum is not None else []
        sides += [self.maximum - value] if self.maximum is not None else []
        return min(sides, default=0.0)


@dataclasses.dataclass
class Limits:
    corners: list
    rows: dict
    benches: dict
    corner_entries: dict
    config: Path = None


def _read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML: {error}") from None


def _documents(path, root, seen):
    """The configuration at `path` with everything it includes, included files first as signoff reads them."""
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    document = _read_toml(path)
    included = document.get("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += _documents(root / name, root, seen)
    return found + [(path, document)]


def load_limits(config, root=None):
    """Corners, rows and benches of a sign-off configuration and the files that it includes."""
    config = Path(config)
    root = Path(root) if root else config.parent.parent
    corners, rows, benches = {}, {}, {}
    for path, document in _documents(config, root, set()):
        for corner in document.get("corner", []):
            if missing := [key for key in ("name", "process", "vdd", "temp") if key not in corner]:
                raise DatasheetError(f"{path}: a [[corner]] lacks {', '.join(missing)}")
            corners[corner["name"]] = corner
        for entry in document.get("bench", []):
            benches[entry["name"]] = entry
        for entry in document.get("spec", []):
            name, figure = entry.get("name"), entry.get("figure")
            if not name or not figure or "." not in figure:
                raise DatasheetError(f"{path}: a [[spec]] row lacks its name or a figure of the form BENCH.NAME")
            if name in rows:
                raise DatasheetError(f"{path}: the row {name} is given twice")
            rows[name] = Row(name, figure, entry.get("about", name), entry.get("unit", ""), entry.get("min"),
                             entry.get("max"), tuple(entry.get("corners", ())), entry.get("samples", 0),
                             entry.get("statistic", "worst"), entry.get("stretch", False))
    if not corners:
        raise DatasheetError(f"{config}: no [[corner]] in the configuration or its includes")
    if not rows:
        raise DatasheetError(f"{config}: no [[spec]] row in the configuration or its includes")
    return Limits(list(corners), rows, benches, corners, config)


# values.csv

@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    corner: str
    condition: str
    value: float
    unit: str
    netlist: str

    @property
    def is_sample(self):
        return bool(re.search(r"(^| )sample \d+$", self.condition))

    @property
    def is_statistic(self):
        return bool(re.search(r"(^|, )\S+ of \d+ samples$", self.condition))


def split_where(where, corners):
    """The corner and the rest of a values.csv place: 'typical vin_fs=-0.5' gives ('typical', 'vin_fs=-0.5')."""
    words = where.replace(",", " , ").split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"the place {where!r} does not start with a corner ({', '.join(corners)})")
    rest = " ".join(words[1:])
    return words[0], rest.lstrip(", ").replace(" , ", ", ")


def read_values(path, limits):
    """Every figure of a run's spec/values.csv, checked against the rows and corners of `limits`."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; is the run finished?")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} columns where {len(VALUES_HEADER)} were expected")
        name, where, text, unit, netlist = fields
        row = limits.rows.get(name)
        if row is None:
            raise DatasheetError(f"{path}:{number}: the row {name!r} is in no [[spec]] of {limits.config or 'the configuration'}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {text!r} is not finite")
        if unit != row.unit:
            raise DatasheetError(f"{path}:{number}: unit {unit!r} where the row {name} gives {row.unit!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{number}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        try:
            corner, condition = (None, where) if row.is_size else split_where(where, limits.corners)
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{number}: {error}") from None
        values.append(Value(name, corner, condition, value, unit, netlist))
    return values


# table.md

def _cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path, limits):
    """The status of each row in a run's spec/table.md, by row name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; is the run finished?")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER or not re.fullmatch(r"\|(---\|){8}", lines[1].strip()):
        raise DatasheetError(f"{path}: not a sign-off table (its header is not {' | '.join(TABLE_HEADER)})")
    by_about = {}
    for row in limits.rows.values():
        by_about.setdefault(row.about, []).append(row.name)
    status = {}
    for number, line in enumerate(lines[2:], 3):
        cells = _cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: not a row of {len(TABLE_HEADER)} cells")
        names = by_about.get(cells[0], [])
        if len(names) != 1:
            raise DatasheetError(f"{path}:{number}: {cells[0]!r} names " + ("no row" if not names else "several rows"))
        if names[0] in status:
            raise DatasheetError(f"{path}:{number}: the row {names[0]} stands twice")
        if cells[3] != limits.rows[names[0]].unit:
            raise DatasheetError(f"{path}:{number}: unit {cells[3]!r} where the row {names[0]} gives {limits.rows[names[0]].unit!r}")
        status[names[0]] = cells[7]
    return status


def check_run(values, status):
    """Every row with figures in values.csv must stand in table.md, and not as 'not measured'."""
    for name in dict.fromkeys(value.row for value in values):
        if name not in status:
            raise DatasheetError(f"the row {name} has figures in values.csv and is missing from table.md")
        if status[name].startswith("not measured"):
            raise DatasheetError(f"the row {name} has figures in values.csv and reads 'not measured' in table.md")


# Worst figures

def worst(values, row):
    """The value furthest outside (or least inside) the row's limits; the first one for a row with no limit."""
    chosen = [value for value in values if value.row == row.name]
    if not chosen:
        raise DatasheetError(f"no figure of the row {row.name}")
    return min(chosen, key=lambda value: row.margin(value.value))


def worst_corner(values, row):
    """The corner of the row's worst figure."""
    if row.minimum is None and row.maximum is None:
        raise DatasheetError(f"the row {row.name} has no limit, so no corner is its worst")
    return worst(values, row).corner


def corner_figures(values, row, corners):
    """The worst figure of the row at each corner where it has one, leaving mismatch samples out."""
    found = {}
    for corner in corners:
        here = [value for value in values if value.row == row.name and value.corner == corner
                and not value.is_sample and not value.is_statistic]
        if here:
            found[corner] = worst(here, row)
    return found


@dataclasses.dataclass(frozen=True)
class Spread:
    count: int
    least: float
    greatest: float
    mean: float
    sigma: float


def sample_spread(values, row):
    """Spread of the row's mismatch samples, or None where it has none."""
    numbers = [value.value for value in values if value.row == row.name and value.is_sample]
    if not numbers:
        return None
    sigma = statistics.stdev(numbers) if len(numbers) > 1 else 0.0
    return Spread(len(numbers), min(numbers), max(numbers), statistics.fmean(numbers), sigma)


def source(row, netlist, benches):
    """What a row's figure comes from: model, schematic, extracted, logic or layout."""
    if row.bench == "model":
        return "model"
    if row.is_size:
        return "layout"
    bench = benches.get(row.bench)
    if bench is None:
        raise DatasheetError(f"the row {row.name} names the bench {row.bench}, which the configuration lacks")
    if bench.get("command") and bench.get("no_corners"):
        if row.bench not in COMMAND_SOURCES:
            raise DatasheetError(f"the command bench {row.bench} simulates no corner, and is neither logic nor layout here")
        return COMMAND_SOURCES[row.bench]
    if netlist not in NETLISTS:
        raise DatasheetError(f"netlist {netlist!r} is none of {', '.join(NETLISTS)}")
    return NETLISTS[netlist]


# Model runs

@dataclasses.dataclass(frozen=True)
class ModelRun:
    corner: str
    folder: Path
    parameters: Path
    sndr: tuple


def model_runs(folders, limits):
    """For each corner of `limits`, the run folder that holds its model figures and parameters.

    A run folder of the model bench (or of the whole sign-off) keeps the sndr figures in spec/values.csv and
    the parameters in spec/model/CORNER/params.json. Every corner must come from exactly one folder.
    """
    if "sndr" not in limits.rows:
        raise DatasheetError("the configuration has no sndr row")
    found = {}
    for folder in folders:
        folder = Path(folder)
        sndr = [value for value in read_values(folder / "spec/values.csv", limits) if value.row == "sndr"]
        if not sndr:
            raise DatasheetError(f"{folder}/spec/values.csv: no sndr figure; is it a run of the model bench?")
        for corner in dict.fromkeys(value.corner for value in sndr):
            if corner in found:
                raise DatasheetError(f"the model's figures at {corner} come from both {found[corner].folder} and {folder}")
            parameters = folder / "spec/model" / corner / "params.json"
            if not parameters.is_file():
                raise DatasheetError(f"{parameters}: no model parameter file for the sndr figures at {corner}")
            numbers = tuple(value.value for value in sndr if value.corner == corner)
            found[corner] = ModelRun(corner, folder, parameters, numbers)
    if missing := [corner for corner in limits.corners if corner not in found]:
        raise DatasheetError(f"no model run for {', '.join(missing)}")
    return {corner: found[corner] for corner in limits.corners}


# Run logs

def log_figures(path, names):
    """The value of each of `names` from the `name = number` lines of a run's log, each printed once."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such log; is the run finished?")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0] in names:
            if words[0] in found:
                raise DatasheetError(f"{path}: {words[0]} is printed more than once")
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise DatasheetError(f"{path}: {words[0]} is not a number: {line.strip()!r}") from None
    if missing := [name for name in names if name not in found]:
        raise DatasheetError(f"{path}: no {', '.join(missing)} printed; is the run finished?")
    if bad := [name for name, value in found.items() if not math.isfinite(value)]:
        raise DatasheetError(f"{path}: {', '.join(bad)} is not finite")
    return found


# Bitstream records

def read_record(path, length):
    """A record of `length` bits written as +1 and -1, one a line."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such record; is the run finished?")
    bits = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.strip() not in ("+1", "-1", "1"):
            raise DatasheetError(f"{path}:{number}: {line.strip()!r} is not +1 or -1")
        bits.append(1.0 if line.strip() != "-1" else -1.0)
    if len(bits) != length:
        raise DatasheetError(f"{path}: {len(bits)} bits where the run printed {length}")
    return np.array(bits)


def spectrum_dbfs(samples):
    """Hann-windowed power spectrum, in dB against a full-scale sine, from DC to half the sample rate."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) < 64 or not np.all(np.isfinite(samples)):
        raise DatasheetError("a spectrum needs a finite one-dimensional record of at least 64 samples")
    window = np.hanning(len(samples))
    spectrum = np.abs(np.fft.rfft(samples * window)) / (window.sum() / 2)
    return 20 * np.log10(np.maximum(spectrum, 1e-12))


# gm/ID tables

GMID_COLUMNS = ("l_um", "vds", "vgs", "id", "gm_id", "id_wl", "gm_gds")


def read_gmid(path):
    """The columns of one gm/ID table that the datasheet plots, as arrays."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such table; run make gmid")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if missing := [name for name in GMID_COLUMNS if name not in (reader.fieldnames or [])]:
            raise DatasheetError(f"{path}: no column {', '.join(missing)}")
        try:
            rows = [[float(line[name]) for name in GMID_COLUMNS] for line in reader]
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: a value is missing or is not a number") from None
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(GMID_COLUMNS)}
