#!/usr/bin/env python3
# =============================================================================
# results_table.py  results tables from signoff runs
# =============================================================================

import argparse
import csv
import sys
import tomllib
from pathlib import Path


class TableError(Exception):
    pass


def read_rows(config):
    """Rows of a configuration and of the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    rows = []
    included = data.get("include")
    if included:
        rows += read_rows(Path(included))
    return rows + data.get("spec", [])


def read_typical(path):
    """Each row's figure at tt, from the run's spec/values.csv."""
    typical = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table")
        for line in reader:
            where = line["where"].replace(",", " ").split()
            if not where or where[0] != "tt" or "sample" in where:
                continue
            try:
                typical[line["row"]] = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: row {line['row']} has value {line['value']!r}") from None
    return typical


def read_signoff_table(path):
    """signoff's own spec/table.md, keyed by each row's about text."""
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")][:6] != \
            ["Row", "Limit", "Worst", "Unit", "Where", "Least"]:
        raise TableError(f"{path}: not signoff's spec table")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{path}: a row has {len(cells)} columns, not 8")
        if cells[0] in table:
            raise TableError(f"{path}: two rows read '{cells[0]}'")
        table[cells[0]] = {"limit": cells[1], "worst": cells[2], "unit": cells[3],
                           "where": cells[4], "status": cells[7]}
    return table


def entries(rows, typical, judged, beside=None):
    """Each row's cells: name, limit, unit, tt, worst, where, status, and the
    worst figure and its corner from a second run when one is given."""
    result = []
    for row in rows:
        entry = judged.get(row["about"])
        if entry is None:
            raise TableError(f"row {row['name']} is missing from signoff's table")
        tt = f"{typical[row['name']]:.4g}" if row["name"] in typical else ""
        cells = [row["name"], entry["limit"], entry["unit"], tt, entry["worst"], entry["where"], entry["status"]]
        if beside is not None:
            other = beside.get(row["about"])
            if other is None:
                raise TableError(f"row {row['name']} is missing from the second run's table")
            cells += [other["worst"], other["where"]]
        result.append(cells)
    return result


def table(rows, typical, judged, run, beside=None):
    header = ["Row", "Limit", "Unit", "tt", "Worst", "Where", "Status"]
    if beside is not None:
        header += ["Schematic worst", "Where"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for cells in entries(rows, typical, judged, beside):
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")
    lines.append(f"Figures from {run}.")
    return "\n".join(lines)


def list_table(rows, typical, judged, beside):
    """The same rows as an rst list-table, for the datasheet."""
    header = ["Row", "Limit", "Unit", "tt", "Worst", "Where", "Status", "Schematic worst", "Where"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + entries(rows, typical, judged, beside):
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Print the results table of a signoff run.")
    parser.add_argument("config", type=Path)
    parser.add_argument("spec", type=Path, help="the run's spec folder, with table.md and values.csv")
    parser.add_argument("--run", help="words naming the run, for the table's last line")
    parser.add_argument("--schematic", type=Path, help="spec folder of a run on the schematic core, set beside")
    parser.add_argument("--rst", action="store_true", help="an rst list-table for the datasheet")
    args = parser.parse_args()
    if args.rst and args.schematic is None:
        parser.error("--rst needs --schematic")
    if not args.rst and not args.run:
        parser.error("--run is needed for the README table")
    try:
        rows = read_rows(args.config)
        typical = read_typical(args.spec / "values.csv")
        judged = read_signoff_table(args.spec / "table.md")
        beside = read_signoff_table(args.schematic / "table.md") if args.schematic else None
        if args.rst:
            print(list_table(rows, typical, judged, beside))
        else:
            print(table(rows, typical, judged, args.run, beside))
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"results_table: {error}")


if __name__ == "__main__":
    main()
