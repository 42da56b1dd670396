"""Writes the results table of the README, or of the datasheet with --rst, from a sign-off run's spec/values.csv."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def rows_of(configurations):
    rows = []
    for path in configurations:
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    return rows


def figures_of(values):
    figures = {}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            if corner.endswith("_sample") or "_sample_" in corner:
                corner = corner.split("_sample")[0]
            key = (record["row"], corner)
            value = float(record["value"])
            figures.setdefault(key, []).append(value)
    return figures


def netlist_of(row, runs):
    """What the row's runs simulated: the extracted gain core, schematics only, or no analog netlist."""
    bench = row["figure"].split(".")[0]
    cells = [path.read_text() for path in sorted((runs / bench).glob("*/cells.spice"))]
    if not cells:
        return ""
    if any("extracted by Magic" in text for text in cells):
        return "extracted gain core"
    if any(".subckt" in text.lower() for text in cells):
        return "schematic"
    return "no analog netlist"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def worst(row, values):
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    return max(values, key=abs)


def meets(row, value):
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def cells_of(rows, figures, runs):
    lines = []
    for row in rows:
        cells = []
        for corner in CORNERS:
            values = figures.get((row["name"], corner))
            if not values:
                cells.append("")
                continue
            value = worst(row, values)
            mark = "" if meets(row, value) else " (missed)"
            count = f" worst of {len(values)}" if len(values) > 1 else ""
            cells.append(f"{value:.4g}{mark}{count}")
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append([name, limit_text(row), row.get("unit", ""), netlist_of(row, runs)] + cells)
    return lines


HEADINGS = ["Row", "Limit", "Unit", "Netlist"] + list(CORNERS)


def table(rows, figures, runs):
    lines = ["| " + " | ".join(HEADINGS) + " |", "|---|---|---|---|" + "---|" * len(CORNERS)]
    lines += ["| " + " | ".join(cells) + " |" for cells in cells_of(rows, figures, runs)]
    return "\n".join(lines)


def list_table(caption, rows):
    """A reStructuredText list-table whose first row is the heading."""
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for cells in rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines)


def rst_table(rows, figures, runs, caption):
    return list_table(caption, [HEADINGS] + cells_of(rows, figures, runs))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/results_table.py")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("runs", type=Path, help="the run folders of the same run (its spec/ tree)")
    parser.add_argument("configurations", nargs="+", help="limits and configuration files with [[spec]] rows")
    parser.add_argument("--rst", metavar="CAPTION", help="write a reStructuredText list-table with this caption")
    arguments = parser.parse_args(argv)
    rows = rows_of(arguments.configurations)
    figures = figures_of(arguments.values)
    if arguments.rst:
        print(rst_table(rows, figures, arguments.runs, arguments.rst))
    else:
        print(table(rows, figures, arguments.runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
