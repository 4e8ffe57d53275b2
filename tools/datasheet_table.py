#!/usr/bin/env python3
# ======================================================================
# datasheet_table.py  Electrical tables of the datasheet from signoff
# ======================================================================
"""Usage: datasheet_table.py VALUES.CSV OUT.rst

VALUES.CSV is spec/values.csv of `signoff run signoff/navela.toml`. The
limits come from signoff/navela.limits.toml (the specification's rows)
and signoff/navela.toml (the design's own rows).
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------
# Netlist each bench simulates
# ----------------------------------------------------------------------
EXTRACTED_CORE = "extracted core"
VIEWS = {
    "stb": EXTRACTED_CORE, "iq": EXTRACTED_CORE, "dropout": EXTRACTED_CORE, "loadstep": EXTRACTED_CORE,
    "accuracy": EXTRACTED_CORE, "wake": EXTRACTED_CORE, "psrr": EXTRACTED_CORE, "pd": EXTRACTED_CORE,
    "cycle": EXTRACTED_CORE, "supplies": EXTRACTED_CORE, "loopgain": EXTRACTED_CORE, "ea": "extracted nv_ea",
    "aux": "extracted nv_gmz, schematic bias and divider", "gmz": "extracted nv_gmz, schematic nv_div",
    "bias": "schematic", "bias_line": "schematic", "ss": "schematic", "pg": "schematic", "ls": "schematic",
    "seq": "schematic and kit cells", "model": "model and extracted core", "logic": "RTL and gate netlist",
    "flow": "routed layout", "noise": EXTRACTED_CORE, "pg_margin": EXTRACTED_CORE,
}

# Benches that run once, with their own conditions in place of a corner
NO_CORNER = {"logic": "Icarus, no corner", "flow": "slow and fast Liberty"}


class TableError(Exception):
    """A row has no figure, or the inputs are unreadable."""


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------
def read_rows(*paths):
    """Rows in file order: name, figure, min, max, unit, stretch."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for row in data.get("spec", []):
            rows.append({"name": row["name"], "figure": row["figure"], "min": row.get("min"),
                         "max": row.get("max"), "unit": row.get("unit", ""),
                         "stretch": row.get("stretch", False), "source": Path(path).name})
    return rows


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: no row, where and value columns")
            for record in reader:
                if record["value"] == "":
                    continue
                try:
                    value = float(record["value"])
                except ValueError as error:
                    raise TableError(f"{path}: unreadable value {record['value']!r}") from error
                values.setdefault(record["row"], []).append((record["where"], value))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    return values


# ----------------------------------------------------------------------
# Worst figure
# ----------------------------------------------------------------------
def margin(row, value):
    """Distance to the nearer limit, negative when the row is missed."""
    margins = []
    if row["min"] is not None:
        margins.append(value - row["min"])
    if row["max"] is not None:
        margins.append(row["max"] - value)
    if not margins:
        raise TableError(f"row {row['name']} has no limit")
    return min(margins)


def worst(row, values):
    """The (where, value) pair nearest to or furthest past a limit."""
    if not values:
        raise TableError(f"row {row['name']} has no figure")
    return min(values, key=lambda pair: margin(row, pair[1]))


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        if row["min"] == row["max"]:
            return f"= {row['min']:g}{unit}"
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if row["min"] is not None:
        return f">= {row['min']:g}{unit}"
    return f"<= {row['max']:g}{unit}"


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------
def table(rows, values):
    lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in VIEWS:
            raise TableError(f"row {row['name']}: no view known for bench {bench}")
        where, value = worst(row, values.get(row["name"], []))
        where = NO_CORNER.get(bench, where)
        state = "met" if margin(row, value) >= 0 else "missed"
        if row["stretch"]:
            state += ", stretch"
        unit = f" {row['unit']}" if row["unit"] else ""
        lines.append((row["name"], limit_text(row), f"{value:.4g}{unit}", where, VIEWS[bench], state))
    header = ("Row", "Limit", "Worst", "Where", "Netlist", "State")
    widths = [max(len(line[k]) for line in lines + [header]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(f"{cell:{width}s}" for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        text.append("  ".join(f"{cell:{width}s}" for cell, width in zip(line, widths)).rstrip())
    text.append(rule)
    return "\n".join(text)


def write(values_path, target):
    values = read_values(values_path)
    locked = read_rows(ROOT / "signoff" / "navela.limits.toml")
    own = read_rows(ROOT / "signoff" / "navela.toml")
    text = [".. Generated by tools/datasheet_table.py from spec/values.csv of",
            "   `signoff run signoff/navela.toml`; edit the generator, not this file.",
            "",
            "The specification's rows are listed first.",
            "",
            table(locked, values),
            "",
            "The design's own rows follow.",
            "",
            table(own, values),
            ""]
    Path(target).write_text("\n".join(text))


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        write(argv[1], argv[2])
    except (TableError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
