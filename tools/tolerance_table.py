#!/usr/bin/env python3
"""Tolerance check table: each log bench's figures at its own and at tenfold tighter tolerances

Reads spec/values.csv of each run folder that make tolerance-check leaves
(one signoff sim run per bench, with tight = 0 and tight = 1) and writes a
Markdown table of the two values and their difference. A case with only one
of the two values is listed with the missing one as "no value", and the
script then exits with 1 after writing the table.
"""

import argparse
import csv
import sys
from pathlib import Path


def read_values(path):
    """Rows of values.csv as (row, where, value, unit)."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        return [(item["row"], item["where"], item["value"], item["unit"]) for item in reader]


def split_tight(where):
    """Case without its tight= word, and the tight value (0 or 1)."""
    words = where.split()
    tight = [word for word in words if word.startswith("tight=")]
    if len(tight) != 1 or tight[0] not in ("tight=0", "tight=1", "tight=0.0", "tight=1.0"):
        raise ValueError(f"case {where!r} has no tight=0 or tight=1")
    case = " ".join(word for word in words if not word.startswith("tight="))
    return case, int(float(tight[0].split("=")[1]))


def bench_label(folder):
    """Bench name of a run folder: its name, less a .tight0 or .tight1 suffix."""
    name = Path(folder).name
    for suffix in (".tight0", ".tight1"):
        if name.endswith(suffix):
            return name[: -len(suffix)]
    return name


def table(folders):
    """Markdown lines and whether every case has both values.

    A folder may hold both tight values of its cases, or one of them when
    its name ends in .tight0 or .tight1: signoff writes no values for a row
    with a run that gave none, so a bench whose tight run fails is run into
    two folders.
    """
    values = {}
    units = {}
    for folder in folders:
        label = bench_label(folder)
        for row, where, value, unit in read_values(Path(folder) / "spec" / "values.csv"):
            case, tight = split_tight(where)
            values.setdefault((label, row, case), {})[tight] = float(value)
            units[(label, row, case)] = unit
    if not values:
        raise ValueError("no values in any folder")
    lines = [
        "| Bench | Row | Case | Own tolerances | Tenfold tighter | Difference | Unit |",
        "|---|---|---|---|---|---|---|",
    ]
    complete = True
    order = {bench_label(folder): index for index, folder in reversed(list(enumerate(folders)))}
    for key in sorted(values, key=lambda item: (order[item[0]], item[1], item[2])):
        label, row, case = key
        pair = values[key]
        cells = [f"{pair[tight]:.6g}" if tight in pair else "no value" for tight in (0, 1)]
        if len(pair) == 2:
            difference = f"{pair[1] - pair[0]:.3g}"
        else:
            difference = "none"
            complete = False
        lines.append(f"| {label} | {row} | {case} | {cells[0]} | {cells[1]} | {difference} | {units[key]} |")
    return lines, complete


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="signoff sim output folders, one per bench")
    parser.add_argument("--out", required=True, help="Markdown file to write")
    args = parser.parse_args()
    try:
        lines, complete = table(args.folders)
    except (OSError, ValueError) as error:
        print(f"tolerance_table: {error}", file=sys.stderr)
        return 1
    header = [
        "<!-- written by make tolerance-check (tools/tolerance_table.py) -->",
        "",
        "Log benches at the typical corner, each run at its own abstol and reltol",
        "and again with both tenfold tighter (tight = 1).",
        "",
    ]
    Path(args.out).write_text("\n".join(header + lines) + "\n")
    if not complete:
        print("tolerance_table: some cases have only one of the two values", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
