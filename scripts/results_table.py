"""Print the README's results table from a sign-off run: every row of the locked limits, its bound, its
figure at tt / ss_hot / ff_cold, where the figure comes from (transistors, model, model against
transistors, an estimate) and the row's status as the run gave it.

Reads, with the readers of scripts/datasheet_table.py (one parser of these files for both tables):
- the limits (signoff/avrin.limits.toml: rows, figures, bounds, corners, stretch);
- the run's spec/values.csv (columns row, where, value, unit), the figures that signoff judged;
- the run's report.json: its verdict, the spec check's item for each binding row (pass, fail or error,
  and "pending" where the pending list covers it) and its note for each stretch row ("stretch row NAME,
  STATUS: ..."), which gates nothing and so has no item.
The status column says met, missed or not measured (no figure in values.csv), with ", pending" where
the run's pending list covered the row's item; a stretch row says "stretch, " and the run's word. The
status is the sign-off's, read from the report; this script judges no figure itself.

A corner that a row does not name is left blank; a corner it names that values.csv does not give is
"-". Fails (exit 1, the reason on stderr) on a missing or unreadable limits file, values.csv or
report.json, a values.csv that datasheet_table.py refuses (no columns, a value that is not a number, a
row twice at a corner, a row or unit the limits do not hold), a report without the spec check, a
binding row the report holds no item for, a stretch row it holds no note for, and a row that the
report passed while values.csv holds no figure for it.

Usage: python3 scripts/results_table.py [RUN] [--limits signoff/avrin.limits.toml]
RUN defaults to build/signoff/avrin, the folder `signoff run signoff/avrin.toml` leaves.
"""
import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datasheet_table import (CORNERS, DatasheetError, bound_text, num, read_limits,  # noqa: E402
                             read_values, read_verdict, source_of)

WORDS = {"pass": "met", "fail": "missed", "error": "error"}


def read_report(run):
    """(items by name, notes) of the spec check in RUN/report.json."""
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec.get("notes", []))
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise DatasheetError(f"{path}: no spec check with its items ({e!r})")
    return items, notes


def status_of(row, items, notes, measured, where):
    """The row's status as the run gave it; MEASURED says whether values.csv holds any figure of it."""
    name = row["name"]
    if row.get("stretch"):
        head = f"stretch row {name}, "
        said = [note[len(head):].split(":", 1)[0] for note in notes if note.startswith(head)]
        if len(said) != 1:
            raise DatasheetError(f"{where}: {len(said)} notes for the stretch row {name}, need one")
        return f"stretch, {said[0]}"
    item = items.get(name)
    if item is None:
        raise DatasheetError(f"{where}: no item for row {name}")
    if item.get("status") not in WORDS:
        raise DatasheetError(f"{where}: row {name} has status {item.get('status')!r}")
    if not measured and item["status"] == "pass":
        raise DatasheetError(f"{where}: row {name} passed, but values.csv holds no figure of it")
    word = WORDS[item["status"]] if measured else "not measured"
    return word + (", pending" if "pending" in item else "")


def table(rows, values, items, notes, verdict, run):
    where = Path(run) / "report.json"
    out = ["| row | limit | " + " | ".join(CORNERS) + " | from | status |",
           "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        corners = row.get("corners", CORNERS)
        cells = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
            else:
                x = values.get((row["name"], corner))
                cells.append("-" if x is None else num(x))
        measured = any((row["name"], corner) in values for corner in CORNERS)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        out.append(f"| {name} | {bound_text(row)} | " + " | ".join(cells)
                   + f" | {source_of(row['figure'])} | {status_of(row, items, notes, measured, where)} |")
    out.append("")
    out.append(f"From {Path(run) / 'spec' / 'values.csv'} and its report.json: {verdict}.")
    return "\n".join(out) + "\n"


def main(argv):
    p = argparse.ArgumentParser(description="the README's results table, from a sign-off run")
    p.add_argument("run", nargs="?", default="build/signoff/avrin", help="the run's folder")
    p.add_argument("--limits", default="signoff/avrin.limits.toml")
    a = p.parse_args(argv)
    try:
        rows = read_limits(a.limits)
        values = read_values(a.run, rows)
        items, notes = read_report(a.run)
        sys.stdout.write(table(rows, values, items, notes, read_verdict(a.run), a.run))
    except DatasheetError as e:
        print(f"results_table.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
