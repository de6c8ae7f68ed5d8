import csv
import math
import re
from pathlib import Path
from typing import NamedTuple

COLUMNS = ("row", "where", "value", "unit", "netlist")
PRINTED = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*")


class CompareError(Exception):
    pass


class Figure(NamedTuple):
    value: float
    unit: str
    netlist: str


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CompareError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CompareError(f"{what}: {text!r} is not a finite number")
    return value


def signoff_figure(path, row, where):
    """The one value of row at where in a signoff values.csv."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such file")

    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise CompareError(f"{path}: no column {', '.join(missing)}")
        found = [entry for entry in reader if entry["row"] == row and entry["where"] == where]

    if not found:
        raise CompareError(f"{path}: no row {row} at {where}")
    if len(found) > 1:
        raise CompareError(f"{path}: row {row} at {where} appears {len(found)} times")
    entry = found[0]
    return Figure(number(entry["value"], f"{path}: {row} at {where}"), entry["unit"], entry["netlist"])


def printed_figures(text, names):
    """The values of the `name = value` lines for names in a simulator log; other lines are left alone."""
    figures = {}
    for line in text.splitlines():
        match = PRINTED.fullmatch(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise CompareError(f"{name} is printed twice")
        figures[name] = number(value, name)

    missing = [name for name in names if name not in figures]
    if missing:
        raise CompareError(f"not printed: {', '.join(missing)}")
    return figures


def largest_magnitude(values):
    values = list(values)
    if not values:
        raise CompareError("no values to pick the largest from")
    return max(abs(value) for value in values)
