"""Reading the runs behind the datasheet"""

import csv
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ["schematic", "extracted", "model", "configured"]
# columns of build/model/linearity.csv (scripts/model_records.py) and the names they are read as
LINEARITY_COLUMNS = {"temp_c": ("temperature_c", 1.0), "mean": ("mean", 1.0), "read_deg": ("phase_read_mdeg", 1e3),
                     "law_deg": ("phase_law_mdeg", 1e3), "error_mdeg": ("phase_error_mdeg", 1.0)}
WHERE = re.compile(r"^(?P<corner>\w+)(?: sample (?P<sample>[1-9]\d*)| (?P<setting>\w+=\S+))?$")
FIGURE = re.compile(r"^(\w+) = (.*)$")


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    setting: str
    sample: int
    value: float
    unit: str
    netlist: str


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite")
    return value


def read_values(path):
    """Every record of a values.csv that signoff left, as a list of Value."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing: run `make test` first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_COLUMNS:
            raise ValueError(f"{path} has the columns {reader.fieldnames}, not {VALUE_COLUMNS}")
        records = []
        for line, record in enumerate(reader, start=2):
            if None in record or None in record.values():
                raise ValueError(f"{path}, line {line}: not {len(VALUE_COLUMNS)} fields")
            where = WHERE.match(record["where"])
            if not where:
                raise ValueError(f"{path}, line {line}: unreadable place {record['where']!r}")
            if record["netlist"] not in NETLISTS:
                raise ValueError(f"{path}, line {line}: unknown netlist {record['netlist']!r}")
            records.append(Value(record["row"], where["corner"], where["setting"] or "",
                                 int(where["sample"] or 0), number(record["value"], f"{path}, line {line}"),
                                 record["unit"], record["netlist"]))
    if not records:
        raise ValueError(f"{path} holds no values")
    return records


def read_figures(path, names):
    """{name: value} of the named figures that a bench printed as `name = number` in its post.log."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing: run `make test` first")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match or match[1] not in names:
            continue
        value = number(match[2].strip(), f"{path}: {match[1]}")
        if match[1] in found and found[match[1]] != value:
            raise ValueError(f"{path} prints {match[1]} twice with different values")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path} prints no {', '.join(missing)}")
    return found


def read_linearity(path):
    """{column: array} of the model's linearity table, temperatures rising."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing: run `make model-records` first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in LINEARITY_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path} lacks the columns {', '.join(missing)}")
        rows = list(reader)
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} rows, not at least 2")
    table = {}
    for column, (name, scale) in LINEARITY_COLUMNS.items():
        table[name] = scale * np.array([number(row[column] or "", f"{path}: {column}") for row in rows])
    if np.any(np.diff(table["temperature_c"]) <= 0):
        raise ValueError(f"{path}: the temperatures do not rise")
    return table


def read_corners(path):
    """{corner: temperature in C} of the [[corner]] entries of a limits file, in their order."""
    corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not corners:
        raise ValueError(f"{path} defines no corner")
    return {corner["name"]: float(corner["temp"]) for corner in corners}


def read_specs(paths):
    """The [[spec]] entries of the configuration files, in their order."""
    specs = []
    for path in paths:
        specs += tomllib.loads(Path(path).read_text()).get("spec", [])
    names = [spec["name"] for spec in specs]
    if len(set(names)) != len(names):
        raise ValueError("two rows share a name")
    return specs


def read_pending(path, config="tdsense"):
    """{row: reason} of the rows of a configuration that the pending list holds."""
    pending = {}
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == config and parts[1] == "spec":
            pending[parts[2]] = reason.strip()
    return pending


def read_markdown_table(path):
    """(header, rows) of the first Markdown table in a file, cells stripped, bold marks kept."""
    lines = [line.strip() for line in Path(path).read_text().splitlines()]
    start = next((i for i, line in enumerate(lines) if line.startswith("|")), None)
    if start is None or start + 1 >= len(lines) or not set(lines[start + 1]) <= set("|-: "):
        raise ValueError(f"{path} holds no Markdown table")
    header = split_row(lines[start])
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = split_row(line)
        if len(cells) != len(header):
            raise ValueError(f"{path}: a row has {len(cells)} cells, not {len(header)}")
        rows.append(cells)
    if not rows:
        raise ValueError(f"{path}: the table has no rows")
    return header, rows


def split_row(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def cell_number(cell, what):
    """The number in a table cell, bold or not."""
    return number(cell.replace("**", "").strip(), what)
