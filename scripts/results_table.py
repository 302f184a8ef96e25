"""Write the README's results table from a sign-off run: each limit row, its bound, the figure at
each corner and the row's status.

Reads the locked limits (signoff/avrin.limits.toml: rows, figures, bounds, corners), each bench's
printed figures in the run's folders (build/signoff/NAME/spec/BENCH/CORNER/command.log, lines
"name = number"), and the verdict of each row in build/signoff/NAME/report.json. Prints a Markdown
table to standard output. A row whose bench left no figure prints "-"; a missing report or a row the
report does not hold is an error, but for a stretch row, which the report leaves out.
Usage: python3 scripts/results_table.py [build/signoff/avrin]
"""
import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def printed_figures(log):
    """name -> value of the numbers a bench printed, the last one of each name."""
    figures = {}
    if not log.is_file():
        return figures
    for line in log.read_text(errors="replace").splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                figures[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    return figures


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if "unit" in row else "")


def main(run):
    limits = tomllib.loads(Path("signoff/avrin.limits.toml").read_text())
    report_path = run / "report.json"
    if not report_path.is_file():
        sys.exit(f"{report_path}: no report")
    report = json.loads(report_path.read_text())
    status = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    print("| row | limit | " + " | ".join(CORNERS) + " | status |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in limits["spec"]:
        name = row["name"]
        if name not in status and not row.get("stretch"):
            sys.exit(f"{report_path}: no item for row {name}")
        bench, figure = row["figure"].split(".", 1)
        corners = row.get("corners", list(CORNERS))
        cells = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
                continue
            value = printed_figures(run / "spec" / bench / corner / "command.log").get(figure.lower())
            cells.append("-" if value is None else f"{value:.4g}")
        # the report holds no item for a stretch row (it gates nothing): its figures are printed alone
        item = status.get(name, {"status": "stretch, not judged"})
        verdict = item["status"] + (" (stretch)" if row.get("stretch") and name in status else "")
        if "pending" in item:
            verdict += ", pending"
        print(f"| {name} | {bound(row)} | " + " | ".join(cells) + f" | {verdict} |")
    print()
    print(f"Verdict of the run: {report['verdict']}.")


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/avrin"))
