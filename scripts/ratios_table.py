#!/usr/bin/env python3
"""The loop at every ratio: collects `make ratios`' runs into one CSV and a markdown table.

    python3 scripts/ratios_table.py --dir build/ratios [--dir DIR ...] --runs "10:tt 12:tt ... 10:ff_cold"
        [--csv FILE] [--md FILE] [--write docs/datasheet.md]

A DIR holds what one `make ratios` leaves (a sweep in parts: several DIRs, each run taken from the first
that holds its status file; each row names its sweep's commit): sweep.txt (lines "commit = ...", "started = ...",
"runs = ..."), and for each run N:CORNER of --runs, tagged nN_CORNER: nN_CORNER.status (signoff sim's exit
code), nN_CORNER.time (/usr/bin/time's "wall user sys", optional), nN_CORNER.log (signoff sim's output)
and the run folder nN_CORNER/ with the bench's own log, nN_CORNER/spec/loop_nN/CORNER/command.log (every
"name = value" line the loop bench printed, its notes, its progress and, where it failed, its error).

Each run is one row, in the order of --runs, whatever became of it:
- the bench exited 0: its figures (lock reached, settle time, wander, static phase, spur, output
  frequency, power, band, preset, model gap, CPU); "lock" says yes only where the run settled (run_end
  1) and the strict pairing held over the judged cycles (in_lock 1), else what the run did (lost lock at
  its lost_ns, or not settled by its longest run);
- the bench exited non-zero: "failed", with signoff's reason (its log's first line) and the error the
  bench's log ends with, and whatever figures it had printed before it (a run may print all its figures
  and still fail, where an ngspice error printed on the way voided it).
Refused (exit 1, nothing written): a DIR's sweep.txt missing or without its commit; a run without its
status file in any DIR, or with a status that is not an integer; a run that exited 0 with no bench log, with a figure
line whose value is not a number, with a figure missing, or whose ratio_n is not its N; a failed run
that left no log at all; a --write sheet without exactly one pair of the block's markers. So a table
is only written whole, and a run is never left out of it.
"""
import argparse
import csv
import io
import math
import os
import re
import sys

BEGIN = "<!-- ratios_table.py: begin -->"
END = "<!-- ratios_table.py: end -->"
FREF_GHZ = 0.25
RATIOS = (10, 12, 14, 16, 18)
CORNERS = ("tt", "ss_hot", "ff_cold")
# every figure a run that exited 0 must have printed (the loop bench's names)
NEEDED = ("ratio_n", "band", "vpre", "run_end", "in_lock", "judged_cycles", "wander_ps",
          "static_phase_ps", "static_phase_balance_ps", "fout_ppm", "spur_dbc", "power_mw", "bench_cpu_s")
OPTIONAL = ("settle_ns", "lost_ns", "model_error_pct", "kvco_ghz_per_v", "icp_ua", "first_error_ps")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (.*)$")
CSV_COLUMNS = ("commit", "n", "corner", "target_ghz", "status", "lock", "message") + NEEDED[1:] + OPTIONAL + \
    ("fout_ghz", "wall_s", "cpu_s_make", "folder")


class Refused(Exception):
    pass


def number(text, what):
    try:
        x = float(text)
    except ValueError:
        raise Refused(f"{what}: '{text}' is not a number")
    if not math.isfinite(x):
        raise Refused(f"{what}: '{text}' is not a finite number")
    return x


def parse_runs(text):
    runs = []
    for word in text.split():
        m = re.fullmatch(r"(\d+):([a-z_]+)", word)
        if not m:
            raise Refused(f"--runs: '{word}' is not N:CORNER")
        n, corner = int(m[1]), m[2]
        if n not in RATIOS:
            raise Refused(f"--runs: N = {n} is not one of {', '.join(map(str, RATIOS))}")
        if corner not in CORNERS:
            raise Refused(f"--runs: '{corner}' is not one of {', '.join(CORNERS)}")
        if (n, corner) in runs:
            raise Refused(f"--runs: {word} twice")
        runs.append((n, corner))
    if not runs:
        raise Refused("--runs names no run")
    return runs


def read_sweep(folder):
    path = os.path.join(folder, "sweep.txt")
    if not os.path.isfile(path):
        raise Refused(f"{path}: no such file (make ratios writes it at the sweep's start)")
    out = {}
    with open(path) as f:
        for line in f:
            if line.strip():
                m = re.fullmatch(r"([a-z]+) = (.*)", line.strip())
                if not m:
                    raise Refused(f"{path}: an unparsed line '{line.strip()}'")
                out[m[1]] = m[2]
    for key in ("commit", "started"):
        if not out.get(key):
            raise Refused(f"{path}: no {key}")
    return out


def figures_of(path):
    """The bench log's figures (name -> float, the last of a name) and its lines; refused on a figure
    line whose value is not a number."""
    figs = {}
    with open(path, errors="replace") as f:
        lines = f.read().splitlines()
    for line in lines:
        m = FIGURE.match(line)
        if m:
            figs[m[1]] = number(m[2].strip(), f"{path}: {m[1]}")
    return figs, lines


def signoff_reason(lines):
    """signoff sim's own word on a failed bench: its log's first line but the closing 'Not a sign-off'."""
    for line in lines:
        if line.strip() and not line.startswith("Not a sign-off"):
            return line.strip()
    return ""


def error_seen(lines):
    """What a failed bench log ends with: the message above a Tcl traceback, else the last line (not a
    figure, note or progress line) that names an error or a failure, else its last such line; "" where
    there is none."""
    for i, line in enumerate(lines):
        if line.startswith("    while executing") and i > 0:
            # the message may run over lines: from the first line after the last figure or progress line
            j = i - 1
            while j > 0 and not (FIGURE.match(lines[j - 1]) or lines[j - 1].startswith(("[loop]", "note:"))):
                j -= 1
            return " ".join(x.strip() for x in lines[j:i])
    for line in reversed(lines):
        if FIGURE.match(line) or line.startswith(("note:", "[loop]")):
            continue
        if re.search(r"error|fail|time-?out|timed out", line, re.I):
            return line.strip()
    for line in reversed(lines):
        if line.strip() and not (FIGURE.match(line) or line.startswith(("note:", "[loop]"))):
            return line.strip()
    return ""


def collect(folders, sweeps, runs):
    rows = []
    for n, corner in runs:
        tag = f"n{n}_{corner}"
        held = [d for d in folders if os.path.isfile(os.path.join(d, tag + ".status"))]
        if not held:
            where = ", ".join(os.path.join(d, tag + ".status") for d in folders)
            raise Refused(f"{where}: no such file: run {n}:{corner} did not end (or never started)")
        folder = held[0]
        status_file = os.path.join(folder, tag + ".status")
        with open(status_file) as f:
            status_text = f.read().strip()
        if not re.fullmatch(r"-?\d+", status_text):
            raise Refused(f"{status_file}: '{status_text}' is not an exit code")
        status = int(status_text)
        bench_log = os.path.join(folder, tag, "spec", f"loop_n{n}", corner, "command.log")
        sim_log = os.path.join(folder, tag + ".log")
        row = {"n": n, "corner": corner, "target_ghz": n * FREF_GHZ, "folder": os.path.join(shown(folder), tag),
               "commit": sweeps[folder]["commit"]}
        time_file = os.path.join(folder, tag + ".time")
        if os.path.isfile(time_file):
            with open(time_file) as f:
                last = [x for x in f.read().splitlines() if x.strip()]
            parts = last[-1].split() if last else []
            if len(parts) == 3:
                wall, user, sys_ = (number(p, f"{time_file}") for p in parts)
                row["wall_s"] = wall
                row["cpu_s_make"] = user + sys_
        figs, lines = {}, []
        if os.path.isfile(bench_log):
            figs, lines = figures_of(bench_log)
        if status == 0:
            if not os.path.isfile(bench_log):
                raise Refused(f"{bench_log}: no such file, though run {n}:{corner} exited 0")
            missing = [k for k in NEEDED if k not in figs]
            if missing:
                raise Refused(f"{bench_log}: run {n}:{corner} exited 0 but printed no {', '.join(missing)}")
            if figs["run_end"] == 1 and "settle_ns" not in figs:
                raise Refused(f"{bench_log}: run {n}:{corner} settled (run_end 1) but printed no settle_ns")
        if "ratio_n" in figs and figs["ratio_n"] != n:
            raise Refused(f"{bench_log}: ratio_n = {figs['ratio_n']:g}, not {n}: the folder holds another ratio's run")
        for k in NEEDED[1:] + OPTIONAL:
            if k in figs:
                row[k] = figs[k]
        if "fout_ppm" in figs:
            row["fout_ghz"] = n * FREF_GHZ * (1 + figs["fout_ppm"] * 1e-6)
        if status == 0:
            row["status"] = "ok"
            row["message"] = ""
        else:
            row["status"] = "failed"
            # signoff's reason first (the bench may have printed every figure and still failed: an
            # ngspice error printed on the way voids its run), then the bench's own error
            said = ""
            if os.path.isfile(sim_log):
                with open(sim_log, errors="replace") as f:
                    said = signoff_reason(f.read().splitlines())
            own = error_seen(lines) if lines else ""
            if not said and not own:
                if not lines:
                    raise Refused(f"run {n}:{corner} failed (exit {status}) and left no log ({bench_log}, {sim_log})")
                own = f"no error printed; its log ends: {lines[-1].strip()}"
            seen = said if said else own
            if said and own and own not in said:
                seen += f" (the bench's log ends: {own})"
            row["message"] = f"exit {status}: {seen}"
        row["lock"] = lock_word(row)
        rows.append(row)
    return rows


def lock_word(row):
    if "run_end" not in row:
        return "not reached (no loop run)"
    end = int(row["run_end"])
    if end == 1 and int(row.get("in_lock", 0)) == 1:
        return "yes"
    if end == 2:
        return f"no: lost lock at {row['lost_ns']:.0f} ns" if "lost_ns" in row else "no: lost lock"
    if end == 1:
        return "no: settled, but the strict pairing failed over the judged cycles"
    return "no: not settled by the longest run"


def fmt(row, key, spec):
    return format(row[key], spec) if key in row else "–"


def shown(folder):
    """A folder as the table names it: relative to the working folder, never a machine path."""
    rel = os.path.relpath(folder)
    return rel if not rel.startswith("..") else os.path.basename(os.path.normpath(folder))


def markdown(rows, sweeps, folders):
    out = io.StringIO()
    w = out.write
    used = [d for d in folders if any(r["folder"].startswith(shown(d) + os.sep) for r in rows)]
    w(f"<!-- Generated by scripts/ratios_table.py (make ratios) from {', '.join(shown(d) for d in used)}: "
      f"do not edit by hand. -->\n")
    runs_of = "; ".join(f"{shown(d)}: commit {sweeps[d]['commit']}, started {sweeps[d]['started']}" for d in used)
    w(f"The loop bench (benches/loop.tcl N) at each ratio, transistors (the schematics with their wire loads), "
      f"`signoff sim` of each run ({runs_of}); "
      f"each from its own band search, preset and start, the reference stepped by 100 ps. "
      f"Lock: settled and held over the 32 judged cycles; wander, static phase, spur, output frequency and "
      f"power over those cycles (after a slip: the cycles up to it).\n\n")
    w("| N | corner | target (GHz) | band | preset (V) | lock | settle (ns) | wander (ps) | static phase (ps) | "
      "spur (dBc) | fout (GHz) | fout (ppm) | power (mW) | model gap (%) | CPU (s) | commit | run |\n")
    w("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n")
    for r in rows:
        run = "ok" if r["status"] == "ok" else "**failed**: " + r["message"].replace("|", "/")
        lock = r["lock"] if r["lock"] == "yes" else f"**{r['lock']}**"
        w(f"| {r['n']} | {r['corner']} | {r['target_ghz']:.2f} | {fmt(r, 'band', '.0f')} | {fmt(r, 'vpre', '.4f')} | "
          f"{lock} | {fmt(r, 'settle_ns', '.1f')} | {fmt(r, 'wander_ps', '.3f')} | {fmt(r, 'static_phase_ps', '.3f')} | "
          f"{fmt(r, 'spur_dbc', '.1f')} | {fmt(r, 'fout_ghz', '.6f')} | {fmt(r, 'fout_ppm', '+.1f')} | "
          f"{fmt(r, 'power_mw', '.3f')} | {fmt(r, 'model_error_pct', '.2f')} | {fmt(r, 'bench_cpu_s', '.0f')} | {r['commit']} | {run} |\n")
    walls = [r["wall_s"] for r in rows if "wall_s" in r]
    cpus = [r["cpu_s_make"] for r in rows if "cpu_s_make" in r]
    failed = [r for r in rows if r["status"] != "ok"]
    unlocked = [r for r in rows if r["status"] == "ok" and r["lock"] != "yes"]
    plural = "s" if len(rows) != 1 else ""
    w(f"\n{len(rows)} run{plural}: {len(rows) - len(failed)} ran to their figures, {len(failed)} failed; "
      f"{sum(1 for r in rows if r['lock'] == 'yes')} locked")
    if unlocked:
        names = ", ".join("N = %d at %s" % (r["n"], r["corner"]) for r in unlocked)
        w(f", {len(unlocked)} ran but did not lock ({names})")
    w(".")
    if walls:
        w(f" Cost: the longest run {max(walls) / 60:.0f} minutes of wall; {sum(cpus):,.0f} CPU-s in all "
          f"(/usr/bin/time of each signoff sim).")
    w("\n")
    return out.getvalue()


def write_csv(rows, path):
    with open(path, "w", newline="") as f:
        f.write("# Generated by scripts/ratios_table.py (make ratios): one row a run, its sweep's commit first\n")
        wr = csv.writer(f)
        wr.writerow(CSV_COLUMNS)
        for r in rows:
            wr.writerow([("%.10g" % r[k]) if isinstance(r.get(k), float) else r.get(k, "") for k in CSV_COLUMNS])


def write_block(sheet, block):
    with open(sheet) as f:
        text = f.read()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise Refused(f"{sheet}: not exactly one '{BEGIN}' ... '{END}' block")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    with open(sheet, "w") as f:
        f.write(head + BEGIN + "\n" + block + END + tail)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", required=True, action="append")
    ap.add_argument("--runs", required=True)
    ap.add_argument("--csv")
    ap.add_argument("--md")
    ap.add_argument("--write")
    a = ap.parse_args(argv)
    try:
        runs = parse_runs(a.runs)
        sweeps = {d: read_sweep(d) for d in a.dir}
        rows = collect(a.dir, sweeps, runs)
        block = markdown(rows, sweeps, a.dir)
        if a.write:
            write_block(a.write, block)
    except (Refused, OSError) as e:
        print(f"ratios_table: {e}", file=sys.stderr)
        return 1
    if a.csv:
        write_csv(rows, a.csv)
    if a.md:
        with open(a.md, "w") as f:
            f.write(block)
    sys.stdout.write(block)
    for r in rows:
        print(f"ratios_table: N = {r['n']} at {r['corner']}: {r['status']}, lock {r['lock']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
