"""Tabulate the crossings runs as reStructuredText.

Reads the spec/table.md that `signoff sim` leaves for each crossing and writes
one column per crossing, with the worst value of each row and signoff's own
status word. A case without its table, or a garbled line in one, stops the
table with an error: no cell is left blank.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, case_folders  # noqa: E402

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_table(path):
    """Return {(row, limit, unit): (worst, status word)} from a signoff table.md."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing table {path}")
    with open(path) as table:
        lines = [line.strip() for line in table if line.strip()]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != COLUMNS:
        raise MeasureError(f"table {path} does not start with the columns {COLUMNS}")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(COLUMNS) or not line.startswith("|"):
            raise MeasureError(f"unparsed line in {path}: {line}")
        row, limit, worst, unit, _, _, _, status = cells
        if not status:
            raise MeasureError(f"no status in {path}: {line}")
        rows[(row, limit, unit)] = (worst, status.split()[0])
    if not rows:
        raise MeasureError(f"table {path} has no rows")
    return rows


def table(cases):
    """cases: list of (heading, rows). Returns the list-table as text."""
    keys = []
    for _, rows in cases:
        keys += [key for key in rows if key not in keys]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {heading}" for heading, _ in cases]
    for row, limit, unit in keys:
        lines.append(f"   * - {row}")
        lines.append(f"     - {limit} {unit}".rstrip())
        for _, rows in cases:
            worst, status = rows.get((row, limit, unit), ("not run", ""))
            lines.append(f"     - {worst} {status}".rstrip())
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="+", help="HEADING=FOLDER, one per crossing")
    args = parser.parse_args(argv)
    try:
        cases = []
        for heading, folder in case_folders(args.cases):
            print(f"crossings_table: reading {heading} from {folder}", file=sys.stderr)
            cases.append((heading, read_table(os.path.join(folder, "spec", "table.md"))))
        sys.stdout.write(table(cases))
    except MeasureError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
