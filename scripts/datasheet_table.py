"""Write the datasheet's table of limits: every row of the locked limits at every corner it names,
its figure and margin at 1x wire loads and at 2x (-D wire_scale=2), where the figure comes from
(transistors, model, an estimate) and the sign-off's status of the row, each column naming its run.

Reads:
- the limits (signoff/avrin.limits.toml: rows, figures, bounds, corners, stretch);
- each run's spec/values.csv (columns row, where, value, unit: what `signoff run` leaves in its
  folder, build/signoff/avrin for 1x, build/signoff/avrin-wire2x for 2x);
- each run's report.json: its verdict and the sign-off's status of every row, read by
  scripts/results_table.py's readers (one parser of the report for both tables): a binding row's item
  in the spec check (pass, fail or error, and "pending" where the run's pending list covered it), a
  stretch row's note ("stretch row NAME, STATUS: ..."). A 2x folder that `signoff sim` left has no
  report.json: its statuses are the sign-off's Status column of its spec/table.md (the row named by
  its `about`, or its name), which `signoff sim` writes;
- signoff/pending: listed under the table as it stood (a row NAME:spec:ROW, a part not yet built).
This script judges no figure against its bound: met, missed and the rest are the sign-off's words, read
from the run. The status is the sign-off's of the row over every corner that run measured, so it is the
same on each of the row's corner lines; the margins, the figure's distance to its bound at each corner,
are computed here and judge nothing. The run's name is --label, or else the first line of
RUN/datasheet_run.txt (which `make wire2x` writes); a run with neither is an error, so that no column
goes out unnamed. Without --run2 the 2x column says "not yet run" and names `make wire2x`.

The 2x column from several folders: --run2 may be given more than once (each --label2 names the
--run2 just before it), for a 2x run that came in parts (`signoff run` and later `signoff sim BENCH`
or `signoff sim BENCH --corner CORNER` into other folders). Each bench's rows at each corner come from
exactly one folder: the first folder in the order given whose values.csv holds a figure of a row of that
bench at that corner (the limits name each row's bench). So one bench may come from two folders, at
different corners (its tt and ss_hot from one, its ff_cold from a later one). The order decides, so a
bench with figures at one corner in two folders is no error: the later folder's figures of it there are
set aside, and the table lists each such bench, folder and corner under it. A bench at a corner that no
folder holds a figure of gives "not measured" on its rows there. Each folder is named (its label, as
above: an unnamed folder is an error) and lettered A, B, C in the order given; the table's last column,
"2x run", gives the letter of the folder each row's 2x figure at that corner is from ("-": none), and
its status there is that folder's status of the row (over the corners that folder measured). With one
2x folder the table is as before, without the "2x run" column.

Margin: the signed distance from the figure to its bound in the row's unit, positive inside
(limit - figure for a max, figure - limit for a min, the smaller of the two for a range), and that
distance as a share of the bound where the bound is above zero. With two runs, how the margin moved:
the 2x margin less the 1x margin, in the row's unit ("-" where either run has no figure).

Fails (exit 1, nothing written) on a missing or unreadable file, a values.csv without its columns, a
value that is not a number, a row twice at one corner, a row or unit that the limits do not hold, a
figure of a bench this script cannot name the source of, a missing or garbled report.json of the 1x
run (no verdict, no spec check, no item for a binding row, no one note for a stretch row, a status
other than pass, fail or error, a row passed with no figure in values.csv), a 2x folder with neither
report.json nor spec/table.md, a table.md row garbled, unknown or twice, a row with no status in the
folder its 2x figure comes from, and a --write file without exactly one pair of markers. A row at a
corner that a run did not give is "not measured", never a pass.

Usage:
  python3 scripts/datasheet_table.py --run DIR [--label TEXT] [--run2 DIR [--label2 TEXT]]...
      [--limits signoff/avrin.limits.toml] [--pending signoff/pending] [--name avrin]
      [--write docs/datasheet.md]
Without --write the block is printed; with it, the text between the markers
"<!-- datasheet_table.py: begin -->" and "<!-- datasheet_table.py: end -->" is replaced.
"""
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
BEGIN = "<!-- datasheet_table.py: begin -->"
END = "<!-- datasheet_table.py: end -->"
STAMP = "datasheet_run.txt"

# Where each bench's figures come from. A figure of a bench not listed here is an error: the datasheet
# must say of every figure whether it is of the transistors, the model or an estimate.
SOURCE_OF_FIGURE = {
    "loop.model_error_pct": "model against transistors (loop bench)",
    "model.rj_ps": "model, an estimate (.noise and the ring's ISF)",
    "model.coldstart_us": "model, the logic in d_cosim",
}
SOURCE_OF_BENCH = {
    "vco": "transistors (oscillator bench)",
    "loop": "transistors (loop bench)",
    "loop_mc": "transistors, 5 mismatch seeds (loop_mc bench)",
    "mismatch": "transistors, 20 mismatch seeds at tt (mismatch bench)",
    "model": "model (block runs on the transistors)",
    "logic": "RTL (logic bench, Icarus)",
    "flow": "routed layout (OpenROAD flow, OpenSTA)",
}


class DatasheetError(Exception):
    pass


def source_of(figure):
    if figure in SOURCE_OF_FIGURE:
        return SOURCE_OF_FIGURE[figure]
    bench = figure.split(".", 1)[0]
    if bench not in SOURCE_OF_BENCH:
        raise DatasheetError(f"figure {figure}: no source known for bench {bench}")
    return SOURCE_OF_BENCH[bench]


def read_limits(path):
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise DatasheetError(f"{path}: {e}")
    rows = limits.get("spec")
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    for row in rows:
        for key in ("name", "figure"):
            if key not in row:
                raise DatasheetError(f"{path}: a row without {key}")
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row['name']} has no bound")
        for corner in row.get("corners", CORNERS):
            if corner not in CORNERS:
                raise DatasheetError(f"{path}: row {row['name']}: unknown corner {corner}")
        source_of(row["figure"])
    return rows


def read_values(run, rows):
    """(row, corner) -> value, from RUN/spec/values.csv; checks the file against the limits."""
    path = Path(run) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as e:
        raise DatasheetError(f"{path}: {e}")
    reader = csv.DictReader(text.splitlines())
    need = ("row", "where", "value", "unit")
    if reader.fieldnames is None or any(k not in reader.fieldnames for k in need):
        raise DatasheetError(f"{path}: columns {reader.fieldnames}, need {', '.join(need)}")
    units = {r["name"]: r.get("unit", "") for r in rows}
    values = {}
    for n, rec in enumerate(reader, start=2):
        name, where, value, unit = (rec[k] for k in need)
        if name not in units:
            raise DatasheetError(f"{path}:{n}: row {name} is not in the limits")
        if where not in CORNERS:
            raise DatasheetError(f"{path}:{n}: unknown corner {where!r}")
        if unit != units[name]:
            raise DatasheetError(f"{path}:{n}: row {name} in {unit!r}, the limits say {units[name]!r}")
        if (name, where) in values:
            raise DatasheetError(f"{path}:{n}: row {name} at {where} twice")
        if value is None or value.strip() == "":
            continue  # the run gave no figure there: not measured
        try:
            x = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{n}: value {value!r} is not a number")
        if math.isnan(x):
            raise DatasheetError(f"{path}:{n}: value is nan")
        values[(name, where)] = x
    return values


def read_verdict(run, required=True):
    """"SIGNOFF VERDICT" from RUN/report.json; None where the file is not there and not required."""
    path = Path(run) / "report.json"
    if not required and not path.exists():
        return None
    try:
        verdict = json.loads(path.read_text())["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise DatasheetError(f"{path}: no verdict ({e})")
    return f"SIGNOFF {verdict}"


# signoff sim's spec/table.md: "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
STATUS_WORDS = ("met", "missed", "measured", "not measured")
TABLE_MD_HEAD = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NO_REPORT = "no report.json: each row's status from its spec/table.md (what `signoff sim` leaves)"


def read_table_md(run, rows):
    """name -> (status, text): the Status column of RUN/spec/table.md, each row found by its about (or its
    name) as the sign-off writes it ("|" as "\\|"). A stretch row's status is "stretch, WORD", a binding
    row's the sign-off's word (met, missed, measured, not measured, each perhaps "on the schematic")."""
    path = Path(run) / "spec" / "table.md"
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise DatasheetError(f"{path}: {e}")
    by_title = {(r.get("about") or r["name"]).replace("|", "\\|"): r for r in rows}
    found = {}
    cells_of = lambda line: [c.strip() for c in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
    if not lines or cells_of(lines[0]) != TABLE_MD_HEAD:
        raise DatasheetError(f"{path}: not the sign-off's table (its head is not {' | '.join(TABLE_MD_HEAD)})")
    for n, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        c = cells_of(line) if line.strip().startswith("|") and line.strip().endswith("|") else []
        if len(c) != len(TABLE_MD_HEAD):
            raise DatasheetError(f"{path}:{n}: not a row of {len(TABLE_MD_HEAD)} cells")
        row = by_title.get(c[0])
        if row is None:
            raise DatasheetError(f"{path}:{n}: row {c[0][:60]!r} is not in the limits")
        if row["name"] in found:
            raise DatasheetError(f"{path}:{n}: row {row['name']} twice")
        stretch = c[7].endswith(" (stretch)")
        word = c[7].removesuffix(" (stretch)")
        if word.removesuffix(" on the schematic") not in STATUS_WORDS or stretch != bool(row.get("stretch")):
            raise DatasheetError(f"{path}:{n}: row {row['name']}: status {c[7]!r}")
        found[row["name"]] = (("stretch, " if stretch else "") + word, f"{c[2]} {c[3]} ({c[1]}) at {c[4]}")
    return found


def read_statuses(run, rows, values, required=True):
    """(where the statuses are from, name -> (status, text)): the sign-off's status of each row in the
    run: from RUN/report.json (scripts/results_table.py's read_report and status_of: a binding row's item,
    a stretch row's note), or, where the folder holds no report.json and one is not required (a 2x folder
    that `signoff sim` left), from its spec/table.md. VALUES (row, corner) -> figure says which rows have
    a figure: a row with none is "not measured", and one that the report passed with none is an error."""
    # results_table.py imports this module: its readers are taken here, when called; what they raise is
    # the imported module's DatasheetError, which is this one's only where this file is not run as a script
    import results_table
    path = Path(run) / "report.json"
    if not required and not path.exists():
        return "spec/table.md", read_table_md(run, rows)
    found = {}
    try:
        items, notes = results_table.read_report(run)
        if not all(isinstance(n, str) for n in notes):
            raise DatasheetError(f"{path}: a note of the spec check that is not text")
        for row in rows:
            name = row["name"]
            measured = any((name, c) in values for c in CORNERS)
            word = results_table.status_of(row, items, notes, measured, path)
            if row.get("stretch"):
                head = f"stretch row {name}, "
                text = next(n for n in notes if n.startswith(head)).split(":", 1)[-1].strip()
            else:
                text = str(items[name].get("text", ""))
            found[name] = (word, text)
    except results_table.DatasheetError as e:
        raise DatasheetError(str(e)) from None
    return "report.json", found


def status_met(word):
    """Whether the sign-off's word on a row, as read_statuses gives it, is met (a stretch row's too)."""
    return word.removeprefix("stretch, ").split(",")[0].removesuffix(" on the schematic") in ("met", "measured")


def run_label(run, label):
    if label:
        return label
    stamp = Path(run) / STAMP
    if stamp.is_file():
        first = stamp.read_text().strip().splitlines()
        if first and first[0].strip():
            return first[0].strip()
    raise DatasheetError(f"{run}: name the run (--label, or {STAMP} in the folder)")


def bench_of(row):
    return row["figure"].split(".", 1)[0]


LETTERS = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"


def choose(values_of, rows):
    """The 2x run from its folders, each bench at each corner from one: values_of is [(row, corner) ->
    value] of each folder in the order given. Returns ((bench, corner) -> index of the folder its rows
    there come from, the merged (row, corner) -> value, [(index, bench, corner, index taken)] of each bench
    at a corner with figures in a later folder too, set aside). The first folder holding a figure of a row
    of a bench at a corner gives all of that bench's rows at that corner."""
    if len(values_of) > len(LETTERS):
        raise DatasheetError(f"{len(values_of)} 2x folders: at most {len(LETTERS)}")
    benches = {r["name"]: bench_of(r) for r in rows}
    taken, aside = {}, []
    for i, values in enumerate(values_of):
        for key in sorted({(benches[name], corner) for (name, corner) in values},
                          key=lambda t: (t[0], CORNERS.index(t[1]))):
            if key not in taken:
                taken[key] = i
            else:
                aside.append((i, *key, taken[key]))
    merged = {(name, corner): x for i, values in enumerate(values_of) for (name, corner), x in values.items()
              if taken[(benches[name], corner)] == i}
    return taken, merged, aside


def corners_text(corners):
    return ", ".join(c for c in CORNERS if c in corners)


def parts_text(labels, verdicts, taken, aside, all_benches):
    """Lines naming each 2x folder (letter, label, verdict), the benches taken from it (with the corners
    where a bench's other corners come from another folder), the benches set aside and the benches no
    folder measured. taken: (bench, corner) -> folder index, as choose() gives it."""
    out = []
    held = {}  # bench -> {corner: folder index}
    for (bench, corner), k in taken.items():
        held.setdefault(bench, {})[corner] = k
    for i, (label, verdict) in enumerate(zip(labels, verdicts)):
        whole = sorted(b for b, at in held.items() if set(at.values()) == {i})
        some = sorted(b for b, at in held.items() if i in at.values() and len(set(at.values())) > 1)
        said = verdict or NO_REPORT
        what = []
        if whole:
            what.append(f"the rows of the {', '.join(whole)} bench{'es' if len(whole) > 1 else ''}")
        what += [f"the {b} bench's rows at {corners_text([c for c, k in held[b].items() if k == i])}" for b in some]
        out.append(f"  - {LETTERS[i]}: {label}, {said}; " + ("; ".join(what) if what else "no bench's rows taken from it"))
    by = {}
    for i, bench, corner, k in aside:
        by.setdefault((i, bench, k), []).append(corner)
    for (i, bench, k), corners in by.items():
        out.append(f"  - set aside: the {bench} bench's figures in {LETTERS[i]} at {corners_text(corners)} (its rows "
                   f"there are taken from {LETTERS[k]}, the first folder given that holds them)")
    none = sorted(set(all_benches) - set(held))
    if none:
        out.append(f"  - no folder holds a figure of the {', '.join(none)} bench{'es' if len(none) > 1 else ''}: "
                   "not measured")
    return out


def read_runs2(pairs, rows):
    """The 2x run from [(folder, label)]: a dict of labels, verdicts, taken, values, aside, and the
    sign-off's statuses of each folder (name -> (status, text), as read_statuses gives them)."""
    values_of = [read_values(d, rows) for d, _ in pairs]
    labels = [run_label(d, lab) for d, lab in pairs]
    verdicts = [read_verdict(d, required=False) for d, _ in pairs]
    statuses = [read_statuses(d, rows, v, required=False)[1] for (d, _), v in zip(pairs, values_of)]
    taken, values, aside = choose(values_of, rows)
    return {"labels": labels, "verdicts": verdicts, "taken": taken, "values": values, "aside": aside,
            "statuses": statuses}


def read_pending(path, name):
    """(rows pending -> reason, parts not built -> reason) from the pending file."""
    rows, parts = {}, {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise DatasheetError(f"{path}: {e}")
    for line in lines:
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        reason = reason.strip()
        if ":" in key:
            parts_of_key = key.split(":")
            if len(parts_of_key) == 3 and parts_of_key[0] == name and parts_of_key[1] == "spec":
                rows[parts_of_key[2]] = reason
        else:
            parts[key] = reason
    return rows, parts


def margin(row, x):
    """Signed distance to the bound (positive inside) and its share of the bound's magnitude."""
    found = []
    if "max" in row:
        found.append((row["max"] - x, row["max"]))
    if "min" in row:
        found.append((x - row["min"], row["min"]))
    dist, bound = min(found, key=lambda t: t[0])
    # a share of a bound at or below zero (0 failures, -35 dBc) would say nothing: the unit's distance alone
    share = None if bound <= 0 else 100.0 * dist / bound
    return dist, share


def bound_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "max" in row:
        return f"<= {row['max']:g} {unit}".strip()
    return f">= {row['min']:g} {unit}".strip()


def num(x):
    return f"{x:.4g}"


def cells(row, corner, values, status):
    """figure, margin, status of one row at one corner of one run: STATUS is the sign-off's word on the
    row in that run (read_statuses), shown as it is; the margin judges nothing."""
    x = values.get((row["name"], corner))
    if x is None:
        return "-", "-", status
    dist, share = margin(row, x)
    m = num(dist) + ("" if share is None else f" ({share:+.1f} %)")
    return num(x), m, status


def moved(row, corner, values1, values2):
    """How the margin moved from 1x to 2x, in the row's unit (negative: less margin at 2x)."""
    x1, x2 = values1.get((row["name"], corner)), values2.get((row["name"], corner))
    if x1 is None or x2 is None:
        return "-"
    return f"{margin(row, x2)[0] - margin(row, x1)[0]:+.4g}"


def status2(row, corner, run2):
    """(status, folder index or None) of ROW at CORNER in the 2x run: the status that the folder its
    bench's figures there come from gives the row; "not measured" where no folder holds the bench there."""
    k = run2["taken"].get((bench_of(row), corner))
    if k is None:
        return "not measured", None
    said = run2["statuses"][k].get(row["name"])
    if said is None:
        raise DatasheetError(f"2x folder {LETTERS[k]} ({run2['labels'][k]}): no status of row {row['name']}, "
                             f"whose figures at {corner} are taken from it")
    return said[0], k


def table(rows, run1, run2, pending_rows, pending_parts):
    (label1, verdict1, values1, statuses1) = run1
    out = [BEGIN,
           "<!-- Generated by scripts/datasheet_table.py from each run's spec/values.csv and report.json, the",
           "     limits (signoff/avrin.limits.toml) and signoff/pending; do not edit by hand: `make datasheet`",
           "     renews it (RUN1=\"name of the run\"), `make wire2x` fills the 2x column. -->",
           ""]
    out.append(f"- **1x wire loads**: {label1}, {verdict1}.")
    several = run2 is not None and len(run2["labels"]) > 1
    if run2 is None:
        out.append("- **2x wire loads** (`-D wire_scale=2`): **not yet run**; `make wire2x` runs it and "
                   "fills the 2x columns.")
    elif not several:
        said = run2["verdicts"][0] or NO_REPORT
        out.append(f"- **2x wire loads** (`-D wire_scale=2`): {run2['labels'][0]}, {said}.")
    else:
        out.append(f"- **2x wire loads** (`-D wire_scale=2`), from {len(run2['labels'])} folders, each bench's "
                   "rows at each corner from one (the first given that holds its figures there; column \"2x run\"):")
        out.extend(parts_text(run2["labels"], run2["verdicts"], run2["taken"], run2["aside"],
                              {bench_of(r) for r in rows}))
    out.append("- Status: the sign-off's own word on the row in that run (its report.json: a binding row's "
               "item, met or missed, \"pending\" where the run's pending list covered it; a stretch row's note), "
               "over every corner the run measured, so the same on each of the row's corner lines; this table "
               "judges no figure. \"not measured\": the run gave no figure of the row at all.")
    out.append("- Margin: the distance from the figure to its bound in the row's unit, positive inside, "
               "and as a share of the bound; moved: the 2x margin less the 1x margin, in the row's unit "
               "(negative: less margin at 2x).")
    out.append("")
    out.append("| row | corner | limit | figure, 1x | margin, 1x | status, 1x | figure, 2x | margin, 2x "
               "| status, 2x | margin moved | from |" + (" 2x run |" if several else ""))
    out.append("|---|---|---|---|---|---|---|---|---|---|---|" + ("---|" if several else ""))
    unmet = {"1x": [], "2x": []}
    for row in rows:
        binding = not row.get("stretch")
        said1 = statuses1[row["name"]]
        if binding and not status_met(said1[0]):
            unmet["1x"].append(f"{row['name']}: {said1[0]}: {said1[1]}")
        held2 = {}  # 2x folder index -> the row's status there, for the rows not met at 2x
        for corner in CORNERS:
            if corner not in row.get("corners", CORNERS):
                continue
            f1, m1, s1 = cells(row, corner, values1, said1[0])
            k = None
            if run2 is None:
                f2, m2, s2, mv = "not yet run", "", "", ""
            else:
                word2, k = status2(row, corner, run2)
                f2, m2, s2 = cells(row, corner, run2["values"], word2)
                mv = moved(row, corner, values1, run2["values"])
                if binding and not status_met(word2):
                    held2.setdefault(k, []).append(corner)
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            out.append(f"| {name} | {corner} | {bound_text(row)} | {f1} | {m1} | {s1} | {f2} | {m2} | {s2} "
                       f"| {mv} | {source_of(row['figure'])} |" + (f" {'-' if k is None else LETTERS[k]} |" if several else ""))
        for k, corners in held2.items():
            if k is None:
                where = f"at {corners_text(corners)}, no 2x folder holds its bench there" if several else "no figure"
                unmet["2x"].append(f"{row['name']}: not measured ({where})")
            else:
                word, text = run2["statuses"][k][row["name"]]
                tag = f" (run {LETTERS[k]}, taken at {corners_text(corners)})" if several else ""
                unmet["2x"].append(f"{row['name']}: {word}: {text}{tag}")
    out.append("")
    counts = {}
    for row in rows:
        if not row.get("stretch"):
            word = statuses1[row["name"]][0]
            counts[word] = counts.get(word, 0) + 1
    out.append(f"Binding rows by the sign-off's status, 1x ({len([r for r in rows if not r.get('stretch')])} rows): "
               + ", ".join(f"{n} {w}" for w, n in sorted(counts.items())) + ".")
    for wires in ("1x", "2x"):
        if wires == "2x" and run2 is None:
            continue
        if unmet[wires]:
            out.append(f"Binding rows the sign-off did not pass at {wires} wire loads (its status and its text):")
            out.extend(f"- {m}" for m in unmet[wires])
        else:
            out.append(f"At {wires} wire loads the sign-off's status of every binding row is met.")
    out.append("")
    out.append("signoff/pending when this table was made:")
    if not pending_rows and not pending_parts:
        out.append("- nothing")
    for key, reason in pending_rows.items():
        out.append(f"- row {key}: {reason}")
    for key, reason in pending_parts.items():
        out.append(f"- part {key}: {reason}")
    out.append(END)
    return "\n".join(out) + "\n"


def write_into(path, block, begin=BEGIN, end=END):
    """Replace the text from BEGIN to END (both included) in the file at PATH with BLOCK."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise DatasheetError(f"{path}: {e}")
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"{path}: needs one '{begin}' and one '{end}' after it")
    head = text[:text.index(begin)]
    tail = text[text.index(end) + len(end):]
    if tail.startswith("\n"):
        tail = tail[1:]
    Path(path).write_text(head + block + tail)


class Run2(argparse.Action):
    """--run2 DIR, once for each 2x folder: a list of [DIR, label or None] in the order given."""
    def __call__(self, parser, ns, value, option=None):
        setattr(ns, self.dest, list(getattr(ns, self.dest) or []) + [[value, None]])


class Label2(argparse.Action):
    """--label2 TEXT names the --run2 folder given just before it (once)."""
    def __call__(self, parser, ns, value, option=None):
        pairs = getattr(ns, self.dest) or []
        if not pairs or pairs[-1][1] is not None:
            parser.error("--label2 names the --run2 folder just before it: give --run2 DIR first, one label each")
        pairs[-1][1] = value


def main(argv):
    p = argparse.ArgumentParser(description="the datasheet's table of limits, from sign-off runs")
    p.add_argument("--run", required=True, help="1x run folder (build/signoff/avrin)")
    p.add_argument("--label", help="the 1x run's name")
    p.add_argument("--run2", action=Run2, default=[], metavar="DIR",
                   help="a 2x run folder (build/signoff/avrin-wire2x); again for each further folder")
    p.add_argument("--label2", action=Label2, dest="run2", metavar="TEXT",
                   help="the name of the --run2 folder just before it")
    p.add_argument("--limits", default="signoff/avrin.limits.toml")
    p.add_argument("--pending", default="signoff/pending")
    p.add_argument("--name", default="avrin", help="the configuration's name in pending keys")
    p.add_argument("--write", help="the file whose marked block is replaced")
    a = p.parse_args(argv)
    try:
        rows = read_limits(a.limits)
        pending_rows, pending_parts = read_pending(a.pending, a.name)
        values1 = read_values(a.run, rows)
        run1 = (run_label(a.run, a.label), read_verdict(a.run), values1, read_statuses(a.run, rows, values1)[1])
        run2 = read_runs2(a.run2, rows) if a.run2 else None
        block = table(rows, run1, run2, pending_rows, pending_parts)
        if a.write:
            write_into(a.write, block)
            print(f"wrote the table into {a.write}")
        else:
            sys.stdout.write(block)
    except DatasheetError as e:
        print(f"datasheet_table.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
