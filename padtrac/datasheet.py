"""Electrical characteristics table of the datasheet, from the values that signoff leaves."""

import argparse
import csv
import itertools
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from padtrac import revision

CONFIG = "signoff/padtrac.toml"
COLUMNS = ("row", "where", "value", "unit", "netlist")
MODEL_ROWS = {"model"}

STATISTICS = {"3sigma": "mean ± 3 sigma", "sigma/mean": "sigma over mean"}
POINTS = {
    "vout": lambda value: f"OUT at {value:g} V",
    "temp": lambda value: f"{value:g} C",
    "start": lambda value: f"power-up state {value:g}",
    "read": lambda value: {1: "after read UP", 2: "after read DN"}.get(value, f"after read mode {value:g}"),
}
WHERE = re.compile(r"^(?P<corner>[\w.-]+)(?P<points>(?: \w+=[^\s,]+)*)(?:, (?P<note>.+))?$")

HEADINGS = ("Row", "Condition", "Least", "Greatest", "Worst at", "Min", "Max", "Unit", "View", "Status")


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    unit: str
    low: float | None
    high: float | None
    points: tuple
    corners: tuple
    samples: int
    statistic: str
    stretch: bool
    source: str


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    point: tuple
    value: float
    unit: str
    line: int


@dataclass(frozen=True)
class Line:
    row: Row
    point: tuple
    least: float | None
    greatest: float | None
    worst_corner: str | None
    corners: tuple
    missed: bool


# configuration

def point_key(value):
    try:
        return float(value)
    except (TypeError, ValueError):
        return str(value)


def at_points(at):
    names = list(at)
    choices = [value if isinstance(value, list) else [value] for value in at.values()]
    return tuple(tuple(zip(names, map(point_key, combination)))
                 for combination in itertools.product(*choices))


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None


def load_config(path):
    """Rows, corners and cells of a configuration and of the files that it includes.

    Rows of the files it includes are the specification's, its own rows the project's.
    """
    rows, corners, cells = [], [], {}

    def visit(file, source, seen):
        if file in seen:
            raise DatasheetError(f"{file}: included twice")
        seen.add(file)
        data = read_toml(file)
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            visit(include, "specification", seen)
        corners.extend(corner["name"] for corner in data.get("corner", []))
        cells.update((cell["name"], cell) for cell in data.get("cell", []))
        for spec in data.get("spec", []):
            rows.append((spec, source, file))

    visit(str(path), "project", set())
    if not corners:
        raise DatasheetError(f"{path}: no corners")

    result = []
    for spec, source, file in rows:
        if "name" not in spec:
            raise DatasheetError(f"{file}: a row without a name")
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"{file}: row {spec['name']} has no limit")
        unknown = set(spec.get("corners", [])) - set(corners)
        if unknown:
            raise DatasheetError(f"{file}: row {spec['name']} names unknown corners {sorted(unknown)}")
        result.append(Row(name=spec["name"], about=spec.get("about", ""), unit=spec.get("unit", ""),
                          low=spec.get("min"), high=spec.get("max"),
                          points=at_points(spec.get("at", {})),
                          corners=tuple(spec.get("corners", corners)),
                          samples=spec.get("samples", 0), statistic=spec.get("statistic", ""),
                          stretch=spec.get("stretch", False), source=source))
    return result, corners, cells


def transistor_view(cells):
    drawn = [name for name, cell in cells.items() if "layout" in cell]
    if not drawn:
        return "schematic"
    return f"{', '.join(drawn)} extracted, other blocks schematic"


def view(row, cells):
    if row.name in MODEL_ROWS:
        return "model against transistors"
    return transistor_view(cells)


# values

def parse_where(where):
    match = WHERE.match(where)
    if not match:
        return None
    pairs = [word.split("=", 1) for word in match.group("points").split()]
    return match.group("corner"), tuple(sorted((name, point_key(value)) for name, value in pairs))


def read_values(path):
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None

    if not records:
        raise DatasheetError(f"{path}: empty")
    header = records[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)} in the header")
    column = {name: header.index(name) for name in COLUMNS}

    values = []
    for number, record in enumerate(records[1:], 2):
        if not record:
            continue
        if len(record) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(record)} fields under {len(header)} names")
        field = {name: record[index] for name, index in column.items()}
        try:
            value = float(field["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {field['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {field['value']!r} is not finite")
        where = parse_where(field["where"])
        if where is None:
            raise DatasheetError(f"{path}:{number}: cannot read the place {field['where']!r}")
        values.append(Value(row=field["row"], corner=where[0], point=where[1], value=value,
                            unit=field["unit"], line=number))
    return values


def check_values(values, rows, path):
    """Every value must belong to a row, corner and point of the configuration."""
    known = {row.name: row for row in rows}
    for value in values:
        place = f"{path}:{value.line}"
        row = known.get(value.row)
        if row is None:
            raise DatasheetError(f"{place}: row {value.row!r} is not in the configuration")
        if value.corner not in row.corners:
            raise DatasheetError(f"{place}: corner {value.corner!r} is not one of row {row.name}")
        if value.point not in {tuple(sorted(point)) for point in row.points}:
            raise DatasheetError(f"{place}: row {row.name} has no point {dict(value.point)}")
        if value.unit != row.unit:
            raise DatasheetError(f"{place}: unit {value.unit!r}, row {row.name} is in {row.unit!r}")


# lines

def worst(values, low, high):
    """The value nearest to or furthest past its limit."""
    if high is not None and low is None:
        return max(values, key=lambda value: value.value)
    if low is not None and high is None:
        return min(values, key=lambda value: value.value)
    return min(values, key=lambda value: min(value.value - low, high - value.value))


def summarize(row, point, values):
    if not values:
        return Line(row=row, point=point, least=None, greatest=None, worst_corner=None,
                    corners=(), missed=False)
    numbers = [value.value for value in values]
    missed = any((row.low is not None and number < row.low) or
                 (row.high is not None and number > row.high) for number in numbers)
    measured = tuple(corner for corner in row.corners if corner in {value.corner for value in values})
    return Line(row=row, point=point, least=min(numbers), greatest=max(numbers),
                worst_corner=worst(values, row.low, row.high).corner, corners=measured, missed=missed)


def table_lines(rows, values):
    """One line for each row and point, specification rows first."""
    lines = []
    for source in ("specification", "project"):
        for row in (row for row in rows if row.source == source):
            for point in row.points:
                key = tuple(sorted(point))
                chosen = [value for value in values if value.row == row.name and value.point == key]
                lines.append(summarize(row, point, chosen))
    return lines


# text

def number(value):
    return "" if value is None else f"{value:.4g}"


def condition(line):
    words = [POINTS.get(name, lambda value: f"{name} = {value}")(value) for name, value in line.point]
    if line.row.samples:
        statistic = STATISTICS.get(line.row.statistic, line.row.statistic or "each")
        words.append(f"{statistic} of {line.row.samples} samples")
    if len(line.row.corners) == 1:
        words.append(f"{line.row.corners[0]} only")
    return ", ".join(words)


def status(line):
    if not line.corners:
        words = ["not measured"]
    else:
        words = ["missed" if line.missed else "met"]
        if len(line.corners) < len(line.row.corners):
            words.append(f"{len(line.corners)} of {len(line.row.corners)} corners")
    if line.row.stretch:
        words.append("stretch row")
    if line.row.source == "project":
        words.append("project row")
    return ", ".join(words)


def escaped(entry):
    # a cell of punctuation alone (%) reads to docutils as a transition
    return "\\" + entry if entry and all(not character.isalnum() for character in entry) else entry


def cells_of(line, first, cells):
    name = f"``{line.row.name}``" + (f"\n\n{line.row.about}" if line.row.about else "")
    return [name if first else "", condition(line), number(line.least), number(line.greatest),
            line.worst_corner or "", number(line.row.low), number(line.row.high),
            escaped(line.row.unit), view(line.row, cells), status(line)]


def render(lines, cells, note):
    text = [f".. {note}", "", ".. list-table:: Electrical characteristics", "   :header-rows: 1", ""]
    table = [list(HEADINGS)]
    last = None
    for line in lines:
        table.append(cells_of(line, line.row.name != last, cells))
        last = line.row.name

    for entries in table:
        for index, entry in enumerate(entries):
            lead = "   * - " if index == 0 else "     - "
            paragraphs = entry.split("\n")
            text.append((lead + paragraphs[0]).rstrip())
            text.extend(("       " + paragraph).rstrip() for paragraph in paragraphs[1:])
    return "\n".join(text) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m padtrac.datasheet")
    parser.add_argument("values", help="values.csv of a whole signoff run")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--revision", help="revision that the run was made from, default the tree's")
    parser.add_argument("-o", "--output")
    arguments = parser.parse_args(argv)

    try:
        rows, _, cells = load_config(arguments.config)
        values = read_values(arguments.values)
        check_values(values, rows, arguments.values)
        lines = table_lines(rows, values)
        made_from = arguments.revision or revision.describe()
    except (DatasheetError, revision.RevisionError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    command = shlex.join(["python3", "-m", "padtrac.datasheet", *argv])
    note = (f"Generated by {command} from {arguments.values} of revision {made_from}. "
            "Do not edit by hand, run the command again.")
    text = render(lines, cells, note)
    if arguments.output:
        try:
            Path(arguments.output).write_text(text)
        except OSError as error:
            print(f"datasheet: {arguments.output}: cannot write ({error})", file=sys.stderr)
            return 1
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
