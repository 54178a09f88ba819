# ==============================================================================
# spec_table.py       Render sign-off figures as a corner table
# ==============================================================================

import argparse
import csv
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "fs_cold"]
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing file {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise TableError(f"{path}: header {reader.fieldnames}, expected {COLUMNS}")
        rows = list(reader)
    if not rows:
        raise TableError(f"{path}: no figures")
    table = {}
    for number, row in enumerate(rows, start=2):
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}:{number}: value {row['value']!r} is not a number") from None
        entry = table.setdefault(row["row"], {"unit": row["unit"], "where": {}})
        entry["where"].setdefault(row["where"], []).append(value)
    return table


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def figures(values):
    return ", ".join(f"{value:.4g}" for value in values)


def corner_table(table, names, before=None):
    """Rows by corner; with an earlier table each cell reads earlier / now,
    and a row the earlier run lacks reads new / now. A row with several
    figures at one corner (both well biases) lists them in the run's order."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Unit"] + [f"     - {corner}" for corner in CORNERS]
    for name in names:
        if name not in table:
            raise TableError(f"row {name} has no figures")
        entry = table[name]
        missing = [corner for corner in CORNERS if corner not in entry["where"]]
        if missing:
            raise TableError(f"row {name} has no figure at {', '.join(missing)}")
        lines += [f"   * - {name}", f"     - {entry['unit']}"]
        for corner in CORNERS:
            cell = figures(entry["where"][corner])
            if before is not None:
                earlier = before.get(name, {}).get("where", {}).get(corner)
                cell = ("new" if earlier is None else figures(earlier)) + f" / {cell}"
            lines.append(f"     - {cell}")
    return "\n".join(lines) + "\n"


def sample_table(table, names, before=None):
    """Rows over mismatch samples by corner: the count of figures, the least
    and the greatest, each earlier / now beside an earlier table. A
    statistic row (mean and three sigma) gives its two bounds as figures."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Corner", "     - Unit", "     - Figures", "     - Least",
             "     - Greatest"]

    def by_corner(entry):
        found = {}
        for where, values in entry["where"].items():
            found.setdefault(where.split()[0].rstrip(","), []).extend(values)
        return found

    for name in names:
        if name not in table:
            raise TableError(f"row {name} has no figures")
        now = by_corner(table[name])
        earlier = by_corner(before[name]) if before is not None and name in before else {}
        for corner in [c for c in CORNERS if c in now]:
            cells = []
            for pick in (len, min, max):
                cell = figures([pick(now[corner])])
                if before is not None:
                    old = earlier.get(corner)
                    cell = ("new" if old is None else figures([pick(old)])) + f" / {cell}"
                cells.append(cell)
            lines += [f"   * - {name}", f"     - {corner}", f"     - {table[name]['unit']}"]
            lines += [f"     - {cell}" for cell in cells]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render signoff values.csv as an RST table")
    parser.add_argument("values")
    parser.add_argument("--rows", required=True, help="comma-separated row names")
    parser.add_argument("--samples", help="comma-separated rows over mismatch samples, "
                        "tabled apart by corner")
    parser.add_argument("--run", required=True, help="the run that made the figures")
    parser.add_argument("--before", help="values.csv of an earlier run, shown beside")
    parser.add_argument("--before-run", help="the run that made the earlier figures")
    arguments = parser.parse_args(argv)
    if bool(arguments.before) != bool(arguments.before_run):
        print("spec_table: --before and --before-run go together", file=sys.stderr)
        return 1
    try:
        table = read_values(arguments.values)
        before = read_values(arguments.before) if arguments.before else None
        body = corner_table(table, arguments.rows.split(","), before)
        if arguments.samples:
            body += "\n" + sample_table(table, arguments.samples.split(","), before)
    except TableError as error:
        print(f"spec_table: {error}", file=sys.stderr)
        return 1
    source = arguments.run
    if before is not None:
        source = f"{arguments.before_run} (before the slash) and {arguments.run} (after it)"
    print(f".. Generated by tools/spec_table.py from {source}; do not edit.\n")
    print(body, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
