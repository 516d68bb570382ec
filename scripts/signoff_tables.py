"""Signoff configurations and the spec tables that its runs leave, read for our own reports."""

import csv
import io
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path


class ReportError(ValueError):
    pass


# CONFIGURATIONS

def merge(into, other, source):
    """Add other's keys to into as signoff adds up included files: tables merge, lists extend."""
    for key, value in other.items():
        if key not in into:
            into[key] = value
        elif isinstance(into[key], dict) and isinstance(value, dict):
            merge(into[key], value, source)
        elif isinstance(into[key], list) and isinstance(value, list):
            into[key] = into[key] + value
        else:
            raise ReportError(f"{source}: {key} is set again")


def load_config(path, root=Path(".")):
    """A configuration with the files that it includes, paths taken from the project's root."""
    path = Path(path)
    try:
        document = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    included = document.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        merge(document, load_config(name, root), name)
    return document


def row_label(row):
    """The words that signoff's table.md gives a row."""
    return row.get("about") or row["name"]


def bench_of(row):
    return row.get("figure", "").rpartition(".")[0]


def limit_text(row):
    words = [f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(words) or "no limit"


def margin(value, row):
    """Distance inside the row's limits, negative outside; it only ranks values."""
    bars = [value - row["min"]] if "min" in row else []
    if "max" in row:
        bars.append(row["max"] - value)
    return min(bars, default=0.0)


# TOML OUTPUT

def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else toml_value(key)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if math.isnan(value):
            return "nan"
        return repr(value) if math.isfinite(value) else ("inf" if value > 0 else "-inf")
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False).replace("\x7f", "\\u007f")
    if isinstance(value, list):
        return "[" + ", ".join(map(toml_value, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise ReportError(f"no TOML form for {type(value).__name__} {value!r}")


def is_table_array(value):
    return isinstance(value, list) and bool(value) and all(isinstance(item, dict) for item in value)


def toml_text(document):
    """TOML for a configuration; tables below the first level are written inline."""
    lines = [f"{toml_key(key)} = {toml_value(value)}" for key, value in document.items()
             if not isinstance(value, dict) and not is_table_array(value)]
    for key, value in document.items():
        if isinstance(value, dict):
            lines += ["", f"[{toml_key(key)}]"] + [f"{toml_key(name)} = {toml_value(item)}" for name, item in value.items()]
    for key, value in document.items():
        if is_table_array(value):
            for entry in value:
                lines += ["", f"[[{toml_key(key)}]]"] + [f"{toml_key(name)} = {toml_value(item)}" for name, item in entry.items()]
    return "\n".join(lines) + "\n"


# VALUES.CSV

VALUE_COLUMNS = ("row", "where", "value", "unit")


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str


def read_values(path):
    """Every value of values.csv; a file with only its header holds none."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    text = path.read_text()
    if not text.strip():
        raise ReportError(f"{path}: empty")
    reader = csv.DictReader(io.StringIO(text))
    missing = [name for name in VALUE_COLUMNS if name not in reader.fieldnames]
    if missing:
        raise ReportError(f"{path}: no column {', '.join(missing)}")
    values = []
    for line in reader:
        place = f"{path}:{reader.line_num}"
        if None in line or None in line.values():
            raise ReportError(f"{place}: expected {len(reader.fieldnames)} fields")
        try:
            value = float(line["value"])
        except ValueError:
            raise ReportError(f"{place}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{place}: value {line['value']} is not finite")
        if not line["row"]:
            raise ReportError(f"{place}: no row name")
        values.append(Value(line["row"], line["where"], value, line["unit"]))
    return values


# TABLE.MD

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")


@dataclass(frozen=True)
class Line:
    label: str
    limit: str
    worst: str
    unit: str
    where: str
    status: str

    @property
    def word(self):
        return STATUS.fullmatch(self.status)[1]


def table_cells(text):
    """Cells of a Markdown table line; a bar inside a cell is written \\|."""
    text = text.strip()
    if len(text) < 2 or not (text.startswith("|") and text.endswith("|")):
        raise ReportError(f"not a table line: {text!r}")
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", text[1:-1])]


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ReportError(f"{path}: empty")
    try:
        header = table_cells(lines[0])
        rule = table_cells(lines[1]) if len(lines) > 1 else []
        if header != TABLE_HEADER or len(rule) != len(header) or not all(re.fullmatch("-{3,}", cell) for cell in rule):
            raise ReportError(f"header is not {' | '.join(TABLE_HEADER)} with its rule")
        found = []
        for number, text in enumerate(lines[2:], start=3):
            cells = table_cells(text)
            if len(cells) != len(TABLE_HEADER):
                raise ReportError(f"line {number} has {len(cells)} cells")
            label, limit, worst, unit, where, _, _, status = cells
            if not STATUS.fullmatch(status):
                raise ReportError(f"line {number} has an unknown status {status!r}")
            found.append(Line(label, limit, worst, unit, where, status))
    except ReportError as error:
        raise ReportError(f"{path}: {error}") from None
    return found


# SIGNOFF SIM OUTPUT

def printed_faults(text):
    """{row: fault} of the rows that signoff sim printed as not measured."""
    faults = {}
    for line in text.splitlines():
        if line.startswith("row ") and ", not measured: " in line:
            name, _, fault = line[4:].partition(", not measured: ")
            faults[name] = fault.strip()
    return faults


# RESULTS

@dataclass
class Result:
    row: str
    status: str
    limit: str
    unit: str
    value: float = None
    where: str = ""
    count: int = 0
    reason: str = ""


def worst(values, row):
    if not values:
        raise ReportError(f"row {row['name']}: no value")
    return min(values, key=lambda value: margin(value.value, row))


def results(values, lines, rows):
    """Join table.md's lines to the configuration's rows by their labels, and values.csv's values
    to each by name. A row that signoff did not measure is returned with no value."""
    by_name = {}
    for value in values:
        by_name.setdefault(value.row, []).append(value)
    unused = list(rows)
    joined = []
    for line in lines:
        row = next((row for row in unused if row_label(row) == line.label), None)
        if row is None:
            raise ReportError(f"table line {line.label!r} matches no row of the configuration")
        unused.remove(row)
        found = by_name.pop(row["name"], [])
        result = Result(row["name"], line.status, line.limit, line.unit, count=len(found))
        if line.word == "not measured":
            if found:
                raise ReportError(f"row {row['name']}: not measured in table.md, yet values.csv has {len(found)} values")
        else:
            if not found:
                raise ReportError(f"row {row['name']}: {line.status} in table.md, yet values.csv has no value")
            chosen = worst(found, row)
            if f"{chosen.value:.5g}" != line.worst:
                raise ReportError(f"row {row['name']}: worst {chosen.value:.5g} of values.csv is not "
                                  f"the {line.worst} of table.md")
            result.value, result.where = chosen.value, chosen.where
        joined.append(result)
    if by_name:
        raise ReportError(f"values.csv has rows that table.md lacks: {', '.join(by_name)}")
    return joined
