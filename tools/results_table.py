#!/usr/bin/env python3
"""Results tables of the README and the datasheet from a CI run's spec/table.md

The README takes spec/table.md as it is; the datasheet takes its Row,
Limit, Worst, Unit, Where and Status columns as an RST list-table. Each
document holds its table right after a marker line, and only the table is
rewritten.
"""

import argparse
import sys
from pathlib import Path

README_MARKER = "<!-- results table: tools/results_table.py from the CI run's spec/table.md -->"
DATASHEET_MARKER = ".. results table: tools/results_table.py from the CI run's spec/table.md"
COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
DATASHEET_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Status")


def read_table(path):
    """Header check and the rows of a spec/table.md, as lists of cells."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no table rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if tuple(header) != COLUMNS:
        raise ValueError(f"{path}: header {header}, expected {list(COLUMNS)}")
    if set(lines[1].replace("|", "")) != {"-"}:
        raise ValueError(f"{path}: no separator line under the header")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        if not (line.startswith("|") and line.endswith("|")):
            raise ValueError(f"{path}:{number}: not a table row")
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(cells)} cells, {len(COLUMNS)} expected")
        rows.append(cells)
    return lines, rows


def datasheet_block(rows):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [list(COLUMNS)] + rows:
        picked = [cells[COLUMNS.index(name)] for name in DATASHEET_COLUMNS]
        out.append(f"   * - {picked[0]}".rstrip())
        out.extend(f"     - {cell}".rstrip() for cell in picked[1:])
    return out


def _paragraph_end(lines, index):
    """Index of the first blank line at or after index."""
    while index < len(lines) and lines[index].strip():
        index += 1
    return index


def replace_after_marker(path, marker, block, directive=False):
    """Replace the table that follows the marker line.

    A Markdown table runs to the first blank line; an RST list-table
    (directive) runs over its options, one blank line and its items.
    """
    lines = Path(path).read_text().splitlines()
    if lines.count(marker) != 1:
        raise ValueError(f"{path}: the marker line must appear once")
    start = lines.index(marker) + 1
    if start >= len(lines) or not lines[start].strip():
        raise ValueError(f"{path}: no table right after the marker line")
    end = _paragraph_end(lines, start)
    if directive:
        if not lines[start].startswith(".. list-table::"):
            raise ValueError(f"{path}: no list-table after the marker line")
        end = _paragraph_end(lines, end + 1)
    Path(path).write_text("\n".join(lines[:start] + block + lines[end:]) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", help="spec/table.md of the CI run")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    args = parser.parse_args()
    try:
        lines, rows = read_table(args.table)
        replace_after_marker(args.readme, README_MARKER, lines)
        replace_after_marker(args.datasheet, DATASHEET_MARKER, datasheet_block(rows), directive=True)
    except (OSError, ValueError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    print(f"results_table: {len(rows)} rows into {args.readme} and {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
