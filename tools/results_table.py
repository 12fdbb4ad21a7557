#!/usr/bin/env python3
"""The datasheet's results table, in RST, from the spec/values.csv of a signoff run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout", "configured")
TYPICAL = ("tt", "typ", "typ", "typ")

# "tt", "tt sample 3", "tt, sigma of 30 samples"
PLAIN = re.compile(r"[\w.+-]+")
SAMPLE = re.compile(r"([\w.+-]+) sample (\d+)")
STATISTIC = re.compile(r"([\w.+-]+), (\S+) of (\d+) samples")


class TableError(RuntimeError):
    """An input is missing, garbled or belongs to another configuration."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    stretch: bool
    corners: tuple
    samples: int
    statistic: str

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def worst_of_samples(self):
        return self.samples > 0 and self.statistic == "worst"

    def margin(self, value):
        """Distance inside the limit, negative outside. A row with no limit has none."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins, default=0.0)

    def met(self, value):
        return self.margin(value) >= 0.0

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}{unit}"
        if self.maximum is not None:
            return f"at most {self.maximum:g}{unit}"
        return "no limit"


@dataclass(frozen=True)
class Value:
    number: float
    corner: str
    sample: int | None = None
    statistic: str = ""
    count: int = 0


@dataclass
class Configuration:
    corners: list
    rows: list


# configuration
def read_toml(path):
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def read_entries(path, root, seen):
    """Corner and spec entries of a file and of all it includes, and whether a limits file is among them.

    Like signoff, we read each file once and put the entries of included
    limits files ahead of the others, so the rows keep signoff's order.
    """
    data = read_toml(path)
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]

    limits, others = [], []
    holds_limits = path.name.endswith(".limits.toml")
    for name in included:
        part = Path(name) if Path(name).is_absolute() else root / name
        if part.resolve() in seen:
            continue
        seen.add(part.resolve())
        corners, specs, part_limits = read_entries(part, root, seen)
        (limits if part_limits else others).append((corners, specs))
        holds_limits = holds_limits or part_limits

    corners, specs = [], []
    for part_corners, part_specs in limits + others + [(data.get("corner", []), data.get("spec", []))]:
        corners += part_corners
        specs += part_specs
    return corners, specs, holds_limits


def typical_corner(corners):
    for corner in corners:
        if tuple(corner.get(part, "typ") for part in ("process", "res", "cap", "hbt")) == TYPICAL:
            return corner["name"]
    return corners[0]["name"]


def number_or_none(entry, key, path):
    value = entry.get(key)
    if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
        raise TableError(f"{path}: row {entry.get('name')} has {key} = {value!r}, not a number")
    return None if value is None else float(value)


def read_configuration(path, root=ROOT):
    path = Path(path)
    corner_entries, spec_entries, _ = read_entries(path, Path(root), {path.resolve()})

    corners = []
    for entry in corner_entries:
        if "name" not in entry:
            raise TableError(f"{path}: a [[corner]] has no name")
        if entry["name"] not in [corner["name"] for corner in corners]:
            corners.append(entry)
    if not corners:
        raise TableError(f"{path}: no [[corner]] in the configuration or its includes")
    names = [corner["name"] for corner in corners]

    rows = []
    for entry in spec_entries:
        name, figure = entry.get("name", ""), entry.get("figure", "")
        if not name or "." not in figure:
            raise TableError(f"{path}: a [[spec]] row needs a name and a figure of the form BENCH.NAME")
        if name in [row.name for row in rows]:
            raise TableError(f"{path}: row {name} is given twice")
        samples = int(entry.get("samples", 0))
        if unknown := [corner for corner in entry.get("corners", []) if corner not in names]:
            raise TableError(f"{path}: row {name} names corner {', '.join(unknown)}, which is not configured")
        if entry.get("corners"):
            held = tuple(dict.fromkeys(entry["corners"]))
        elif samples:
            held = (typical_corner(corners),)
        else:
            held = tuple(names)
        rows.append(Row(name, figure, number_or_none(entry, "min", path), number_or_none(entry, "max", path),
                        entry.get("unit", ""), entry.get("about", ""), bool(entry.get("stretch", False)), held,
                        samples, entry.get("statistic", "worst")))
    if not rows:
        raise TableError(f"{path}: no [[spec]] row in the configuration or its includes")
    return Configuration(names, rows)


# values
def parse_where(where, place):
    """Corner, sample and statistic of a `where` field."""
    if PLAIN.fullmatch(where):
        return where, None, "", 0
    if match := SAMPLE.fullmatch(where):
        return match[1], int(match[2]), "", 0
    if match := STATISTIC.fullmatch(where):
        return match[1], None, match[2], int(match[3])
    if "=" in where:
        raise TableError(f"{place}: '{where}' changes the conditions of a corner, which this table can't show")
    raise TableError(f"{place}: '{where}' is not a corner, a corner's sample or a statistic of samples")


def read_values(path, configuration):
    """The values of every row, by row name, each checked against the configuration."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream, strict=True))
    except (csv.Error, UnicodeDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: the first line is not {','.join(HEADER)}")

    rows = {row.name: row for row in configuration.rows}
    values = {name: [] for name in rows}
    for number, line in enumerate(lines[1:], start=2):
        place = f"{path}:{number}"
        if len(line) != len(HEADER):
            raise TableError(f"{place}: {len(line)} fields, not {len(HEADER)}")
        name, where, token, unit, netlist = line
        row = rows.get(name)
        if row is None:
            raise TableError(f"{place}: row {name} is not in the configuration")
        try:
            value = float(token)
        except ValueError:
            raise TableError(f"{place}: value '{token}' is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{place}: value '{token}' is not finite")
        if unit != row.unit:
            raise TableError(f"{place}: {name} is in '{unit}' here and in '{row.unit}' in the configuration")
        if netlist not in NETLISTS:
            raise TableError(f"{place}: netlist '{netlist}' is none of {', '.join(NETLISTS)}")

        found = Value(value, *parse_where(where, place))
        if found.corner not in configuration.corners:
            raise TableError(f"{place}: corner {found.corner} is not configured "
                             f"(there are {', '.join(configuration.corners)})")
        if found.corner not in row.corners:
            raise TableError(f"{place}: row {name} holds at {', '.join(row.corners)} alone, not at {found.corner}")
        if (found.sample is not None) != row.worst_of_samples:
            kind = f"{row.samples} mismatch samples" if row.worst_of_samples else "no mismatch samples"
            raise TableError(f"{place}: '{where}' does not fit row {name}, which has {kind}")
        if found.statistic != ("" if row.statistic == "worst" else row.statistic):
            raise TableError(f"{place}: '{where}' does not fit row {name}, whose statistic is {row.statistic}")
        values[name].append(found)
    return values


# cells
def fixed(number, digits, decimals=0):
    if number == 0.0:
        return f"{number:.{decimals}f}"
    if 1e-4 <= abs(number) < 1e7:
        decimals = max(decimals, digits - 1 - math.floor(math.log10(abs(number))))
        return f"{number:.{decimals}f}"
    return f"{number:.{digits - 1}e}"


def bound_decimals(row):
    """One decimal more than the finer bound, so a figure close to a narrow window still shows where it lies"""
    bounds = [f"{bound:g}" for bound in (row.minimum, row.maximum) if bound is not None]
    places = [len(text.partition(".")[2]) for text in bounds if "e" not in text]
    return max(places) + 1 if places else 0


def figure(number, row):
    """Four significant figures, or more where rounding would move the figure across its limit."""
    digits, decimals = 4, bound_decimals(row)
    while digits < 15 and row.met(float(fixed(number, digits, decimals))) != row.met(number):
        digits += 1
    text = fixed(number, digits, decimals)
    return f"{text} {row.unit}" if row.unit else text


def worst(row, numbers):
    return min(numbers, key=row.margin)


def cell(row, values, corner):
    """What the table shows for one row at one corner: blank where the row does not hold there."""
    if corner not in row.corners:
        return ""
    here = [value for value in values if value.corner == corner]
    if not here:
        return "not measured"

    numbers = [value.number for value in here]
    samples = len({value.sample for value in here})
    if row.minimum is None and row.maximum is None and min(numbers) != max(numbers):
        text = f"{figure(min(numbers), row)} to {figure(max(numbers), row)}"
        return f"{text} ({samples} samples)" if row.worst_of_samples else text
    text = figure(worst(row, numbers), row)
    if row.worst_of_samples:
        return f"{text} (worst of {samples} samples)"
    if here[0].statistic:
        return f"{text} ({here[0].statistic} of {here[0].count} samples)"
    return text


# RST
def escaped(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def row_text(row):
    text = row.about or row.name
    # a symbol such as f0 or tank_core keeps its case
    if re.match(r"[a-z][a-z-]*\b(?!_)", text):
        text = text[0].upper() + text[1:]
    return escaped(text) + " (stretch)" * row.stretch


def render(configuration, values, run):
    lines = [f".. Generated by tools/results_table.py from {run}. Do not edit this table by hand.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    table = [["Row", "Limit", *configuration.corners, "Bench"]]
    for row in configuration.rows:
        table.append([row_text(row), escaped(row.limit_text()),
                      *(escaped(cell(row, values[row.name], corner)) for corner in configuration.corners),
                      f"``{row.bench}``"])
    for entries in table:
        lines += [f"   * - {entries[0]}".rstrip(), *(f"     - {entry}".rstrip() for entry in entries[1:])]
    return "\n".join(lines) + "\n"


def outcome(configuration, values):
    """Rows that missed somewhere, and rows not measured at a corner where they hold."""
    missed, unmeasured = [], []
    for row in configuration.rows:
        found = values[row.name]
        held = {value.corner for value in found}
        if any(not row.met(value.number) for value in found):
            missed.append(row.name + " (stretch)" * row.stretch)
        if set(row.corners) - held:
            unmeasured.append(row.name)
    return missed, unmeasured


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config", help="the signoff configuration, such as signoff/resonator.toml")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--run", required=True, help="the run, in words, for the table's first line")
    parser.add_argument("--output", required=True)
    parser.add_argument("--root", default=str(ROOT), help="the project's root, from which includes are read")
    args = parser.parse_args()

    run = " ".join(args.run.split())
    try:
        if not run:
            raise TableError("--run must name the run")
        configuration = read_configuration(args.config, args.root)
        values = read_values(args.values, configuration)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 2

    Path(args.output).write_text(render(configuration, values, run))
    missed, unmeasured = outcome(configuration, values)
    print(f"results_table: wrote {args.output}, {len(configuration.rows)} rows")
    if unmeasured:
        print(f"results_table: not measured at every corner: {', '.join(unmeasured)}")
    if missed:
        print(f"results_table: outside the limit: {', '.join(missed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
