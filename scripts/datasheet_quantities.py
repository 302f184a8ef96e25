"""Write the datasheet's quantities behind its rows, from one sign-off run (1x wire loads) and optionally
a second (2x, -D wire_scale=2: one folder, or several where that run came in parts), side by side with
the change from 1x to 2x.

From each run folder (what `signoff run` leaves: spec/values.csv, report.json, spec/BENCH/CORNER/):
- bands (oscillator bench, transistors): each band's f_lo and f_hi at each corner (vco_bands.csv, the
  rows at the file's nominal supply), the least overlap of two neighbouring bands and where (as the
  bench computes overlap_pct: the shared span over the narrower band), checked against the overlap_pct
  and kvco_bN that the bench printed (command.log);
- lock points (oscillator bench): N, band, control, pushing at each (vco_lock_push.csv); Kvco there,
  the slope of the parabola through the band's f_lo, f_mid, f_hi at that control (the curve the bench
  finds the lock point on), beside the model bench's held steps in that band at the control it finds
  on its own curves (model/CORNER/params/kvco_steps.csv, a row for each ratio in each band that holds
  it; transistors, the model bench's block runs);
- bandwidth and peaking (model): bw_mhz, bw_min_mhz, bw_max_mhz, peaking_db and the case (N, band,
  control) where each falls, from the model bench's command.log;
- the PFD's reset pulse (up and dn), its delay and the divider's delay (model/CORNER/params/blocks.txt:
  the model bench's PFD and divider block runs, transistors);
- the divider's top frequency at ff_cold: no bench of the sign-off measures it, and the block says so;
- the loop bench (transistors, N = 16): band, preset control, Kvco at its lock point, the pump's
  current, the spur, the static phase and its charge-balance figure with the tail and C1's drift, the
  power, the settling time;
- jitter (model): the random jitter (tt; an estimate) with each source's share, the supply-ripple jitter;
- the mismatch rows at tt (mismatch bench, transistors): over the 20 seeds (seed_S_NAME lines; seed 0 is
  the nominal) the static phase, the pump's current deviation and the ring's stops: nominal, mean,
  sigma, least, most, the worst seed, and how many seeds miss the row's limit, checked against the
  worst figures the bench printed;
- the plots: each docs/plots/NAME.txt line (the run each PNG was drawn from), with --plots DIR.

A bench at a corner is "finished" when the run's values.csv holds a figure of a row of that bench
there (the limits name each row's bench). A finished bench's files must be there and read cleanly:
a missing file, a missing or garbled column, a value that is not a finite number, a band or ratio
missing or twice, a figure printed twice with two values, or a file that disagrees with the figure the
bench printed fails the script (exit 1, nothing written); so does a missing or garbled report.json of
the 1x run (datasheet_table.read_statuses: a row with no status there fails too), and a 2x folder with
no report.json whose spec/table.md (what `signoff sim` leaves) is missing or garbled. A bench not
finished at a corner gives "not measured" there, and the block lists why; a quantity is never left blank.
The binding rows listed as not passed are those whose status the sign-off gave as other than met (read
from the run, as the table reads it): this script judges no row against its limit.

The 2x run from several folders (a run that came in parts: `signoff run`, then `signoff sim BENCH`
or `signoff sim BENCH --corner CORNER` into other folders): --run2 once for each, each --label2 naming
the --run2 just before it. Each bench's files and figures at each corner (spec/BENCH/CORNER/) come from
one folder: the first in the order given whose values.csv holds a figure of that bench at that corner
(datasheet_table.choose: the table's own rule, so both blocks take each bench at each corner from the
same folder; a bench may come from one folder at tt and ss_hot and another at ff_cold). A later
folder's figures of a bench at a corner already taken are set aside and listed under the block's head;
a bench at a corner no folder holds is "not measured". The folders are lettered A, B, C in the order
given and named (label or datasheet_run.txt; an unnamed folder fails) with their verdict, or "no
report.json" where the folder has none (`signoff sim` leaves none); each table's 2x heads give the
letter of the folder of its bench (where the table's corners come from two folders, each folder's
letter with its corners: "run A: tt, ss_hot; B: ff_cold"), and each 2x miss and bench not measured
names its folder. With one 2x folder the block is as before.

Movement against the extra wire capacitance (a band edge or lock point's Kvco that rises at 2x, a PFD
or divider delay or reset pulse that falls) by more than AGAINST_TOL of its value is marked in the
change column and listed under the block.

Usage:
  python3 scripts/datasheet_quantities.py --run DIR [--label TEXT] [--run2 DIR [--label2 TEXT]]...
      [--limits signoff/avrin.limits.toml] [--plots docs/plots] [--write docs/datasheet.md]
Without --write the block is printed; with it, the text between "<!-- datasheet_quantities.py: begin -->"
and "<!-- datasheet_quantities.py: end -->" is replaced (exactly one pair must be there).
"""
import argparse
import csv
import json
import math
import re
import statistics
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet_table import (LETTERS, NO_REPORT, DatasheetError, Label2, Run2, bench_of, choose,  # noqa: E402
                             corners_text, parts_text, read_limits, read_statuses, read_values, read_verdict,
                             run_label, status_met, write_into)

CORNERS = ("tt", "ss_hot", "ff_cold")
RATIOS = (10, 12, 14, 16, 18)
SEEDS = range(1, 21)
BEGIN = "<!-- datasheet_quantities.py: begin -->"
END = "<!-- datasheet_quantities.py: end -->"
PLOTS = ("tuning_corners", "lock_tt", "phase_noise_tt", "logic_layout")
AGAINST_TOL = 1e-4          # a share of the 1x value: smaller moves are the measurement's own scatter
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)(?: \([^)]*\))?\s*$")
CASE = re.compile(r"^model (bw_mhz|bw_min_mhz|bw_max_mhz|peaking_db) at \S+: (?:the searched band at N \d+: )?"
                  r"N (\d+), band (\d+), vctrl ([-+0-9.eE]+) V")
VCO = "transistors (oscillator bench)"
LOOP = "transistors (loop bench)"
MODEL = "model (block runs on the transistors)"
BLOCKS = "transistors (model bench's block runs)"
MISMATCH = "transistors, 20 mismatch seeds at tt (mismatch bench)"


class QuantityError(Exception):
    pass


def number(text, where):
    try:
        x = float(text)
    except (TypeError, ValueError):
        raise QuantityError(f"{where}: {text!r} is not a number")
    if not math.isfinite(x):
        raise QuantityError(f"{where}: {text!r} is not finite")
    return x


def read_csv(path, need):
    try:
        rows = list(csv.DictReader(Path(path).read_text().splitlines()))
    except OSError as e:
        raise QuantityError(f"{path}: {e}")
    if not rows:
        raise QuantityError(f"{path}: no rows")
    missing = [k for k in need if k not in rows[0]]
    if missing:
        raise QuantityError(f"{path}: no column {', '.join(missing)}")
    return [{k: number(r[k], f"{path}:{n} {k}") for k in need} for n, r in enumerate(rows, start=2)]


class Run:
    """One sign-off run folder: its label, verdict, the benches finished at each corner, their files."""

    def __init__(self, path, label, rows, need_report=True):
        self.path = Path(path)
        self.values = read_values(path, rows)
        self.label = run_label(path, label)
        self.verdict = read_verdict(path, required=need_report)
        # the sign-off's status of each row (report.json, or a `signoff sim` folder's spec/table.md)
        self.statuses = read_statuses(path, rows, self.values, required=need_report)[1]
        # the report's word on each row (name -> status and text), where it gives one: what a bench that
        # left no figure died of
        try:
            items = json.loads((self.path / "report.json").read_text())["checks"]["spec"]["items"]
            self.items = {i["name"]: f"{i['status']}: {i.get('text', '')}".strip() for i in items}
        except (OSError, KeyError, TypeError, ValueError):
            self.items = {}  # no report (a 2x folder that `signoff sim` left: read_verdict allowed it), or none of rows
        bench_of = {r["name"]: r["figure"].split(".", 1)[0] for r in rows}
        self.finished = {(bench_of[name], corner) for (name, corner) in self.values}
        self.logs = {}

    def has(self, bench, corner):
        return (bench, corner) in self.finished

    def dir(self, bench, corner):
        return self.path

    def file(self, bench, corner, *parts):
        p = self.path.joinpath("spec", bench, corner, *parts)
        if not p.is_file():
            raise QuantityError(f"{p}: no such file (the {bench} bench gave figures at {corner})")
        return p

    def log(self, bench, corner):
        """name -> [values as printed] of the command.log's 'name = number' lines."""
        if (bench, corner) not in self.logs:
            found = {}
            for line in self.file(bench, corner, "command.log").read_text(errors="replace").splitlines():
                m = FIGURE.match(line.strip())
                if m:
                    found.setdefault(m.group(1), []).append(m.group(2))
            self.logs[(bench, corner)] = found
        return self.logs[(bench, corner)]

    def fig(self, bench, corner, name):
        where = f"{self.path}/spec/{bench}/{corner}/command.log: {name}"
        printed = self.log(bench, corner).get(name)
        if not printed:
            raise QuantityError(f"{where}: not printed")
        values = {number(v, where) for v in printed}
        if len(values) > 1:
            raise QuantityError(f"{where}: printed {len(printed)} times with values {sorted(values)}")
        return values.pop()


class Runs2:
    """The 2x run from one folder or several (a run that came in parts), each bench at each corner from one
    folder: the first in the order given whose values.csv holds a figure of that bench at that corner
    (datasheet_table.choose, the table's own rule). It answers as a Run does, each bench's files and
    figures at a corner from the folder chosen for it there."""

    def __init__(self, runs, rows):
        self.parts = runs
        self.taken, self.values, self.aside = choose([r.values for r in runs], rows)
        self.benches = {bench_of(r) for r in rows}
        # a bench finished at a corner in the folder chosen for it there (choose() takes only what a
        # folder holds, so this is every (bench, corner) taken)
        self.finished = {(b, c) for (b, c), k in self.taken.items() if runs[k].has(b, c)}
        self.label = runs[0].label if len(runs) == 1 else "; ".join(f"{LETTERS[i]}: {r.label}" for i, r in enumerate(runs))
        self.verdict = runs[0].verdict if len(runs) == 1 else None
        # the sign-off's statuses: one folder's as they are; with several, each corner's from its own folder
        self.statuses = runs[0].statuses if len(runs) == 1 else {}
        # the report's word on each row that did not pass, from each folder whose report gives one (with
        # several folders, each word after its folder's letter)
        self.items = dict(runs[0].items) if len(runs) == 1 else {}
        for r in rows if len(runs) > 1 else ():
            said = [f"{LETTERS[i]}: {run.items[r['name']]}" for i, run in enumerate(runs)
                    if r["name"] in run.items and not run.items[r["name"]].startswith("pass")]
            if said:
                self.items[r["name"]] = "; ".join(said)

    def several(self):
        return len(self.parts) > 1

    def letter(self, bench, corner):
        k = self.taken.get((bench, corner))
        return "-" if k is None else LETTERS[k]

    def letters(self, bench, corners=CORNERS):
        """The folders of BENCH over CORNERS: one letter where every corner some folder holds comes from
        one folder ("-" where none holds any), else each letter with its corners ("A: tt, ss_hot; B: ff_cold")."""
        by = {}
        for c in corners:
            k = self.taken.get((bench, c))
            if k is not None:
                by.setdefault(k, []).append(c)
        if not by:
            return "-"
        if len(by) == 1:
            return LETTERS[next(iter(by))]
        return "; ".join(f"{LETTERS[k]}: {corners_text(cs)}" for k, cs in sorted(by.items()))

    def holds(self, bench):
        """Whether some folder is chosen for BENCH at some corner."""
        return any(b == bench for b, _ in self.taken)

    def part(self, bench, corner):
        k = self.taken.get((bench, corner))
        if k is None:
            raise QuantityError(f"no 2x folder holds a figure of the {bench} bench at {corner}")
        return self.parts[k]

    def has(self, bench, corner):
        return (bench, corner) in self.finished

    def dir(self, bench, corner):
        return self.part(bench, corner).path

    def file(self, bench, corner, *parts):
        return self.part(bench, corner).file(bench, corner, *parts)

    def log(self, bench, corner):
        return self.part(bench, corner).log(bench, corner)

    def fig(self, bench, corner, name):
        return self.part(bench, corner).fig(bench, corner, name)

    def header(self):
        if not self.several():
            return [f"- **2x wire loads** (`-D wire_scale=2`): {self.label}, "
                    f"{self.verdict or NO_REPORT}."]
        return ([f"- **2x wire loads** (`-D wire_scale=2`), from {len(self.parts)} folders, each bench's figures "
                 "at each corner from one (the first given that holds them there; each table's 2x column names "
                 "its folder's letter):"]
                + parts_text([r.label for r in self.parts], [r.verdict for r in self.parts], self.taken, self.aside,
                             self.benches))


# ---- what each bench wrote ----------------------------------------------------------------------

def read_bands(path):
    """band -> (v_lo, f_lo, v_mid, f_mid, v_hi, f_hi) at the file's nominal supply (three of a band's five
    rows: the supply that most rows hold)."""
    rows = read_csv(path, ("band", "vctrl", "vdd", "f_hz"))
    vnom = Counter(round(r["vdd"], 4) for r in rows).most_common(1)[0][0]
    by = {}
    for r in rows:
        if r["band"] != int(r["band"]) or not 0 <= r["band"] <= 15:
            raise QuantityError(f"{path}: band {r['band']:g} is not a code 0..15")
        by.setdefault(int(r["band"]), []).append(r)
    if sorted(by) != list(range(16)):
        raise QuantityError(f"{path}: bands {sorted(by)}, not 0..15")
    out = {}
    for b, rs in by.items():
        nominal = sorted((r["vctrl"], r["f_hz"]) for r in rs if round(r["vdd"], 4) == vnom)
        if len(rs) != 5 or len(nominal) != 3 or len({v for v, _ in nominal}) != 3:
            raise QuantityError(f"{path}: band {b} has {len(rs)} rows, {len(nominal)} at {vnom} V: not 5 and 3")
        if any(f <= 0 for _, f in nominal):
            raise QuantityError(f"{path}: band {b}: a frequency not positive")
        out[b] = tuple(x for point in nominal for x in point)
    return out


def mid_pushing(path):
    """band -> the supply pushing at mid control (%/%): the two rows off the nominal supply, as the bench
    computes it (|f at +1 % - f at -1 %| / f_mid / 2 %)."""
    rows = read_csv(path, ("band", "vctrl", "vdd", "f_hz"))
    vnom = Counter(round(r["vdd"], 4) for r in rows).most_common(1)[0][0]
    bands = read_bands(path)
    out = {}
    for b in bands:
        off = sorted((r["vdd"], r["f_hz"]) for r in rows if int(r["band"]) == b and round(r["vdd"], 4) != vnom)
        out[b] = abs(off[1][1] - off[0][1]) / bands[b][3] / 0.02
    return out


def overlaps(bands):
    """[(pct, lower band, upper band)] of each neighbouring pair: shared span over the narrower band."""
    out = []
    for b in range(1, 16):
        (_, a0, _, _, _, a1), (_, b0, _, _, _, b1) = bands[b - 1], bands[b]
        lo_p, hi_p, lo_c, hi_c = min(a0, a1), max(a0, a1), min(b0, b1), max(b0, b1)
        shared = min(hi_p, hi_c) - max(lo_p, lo_c)
        out.append((100.0 * shared / min(hi_p - lo_p, hi_c - lo_c), b - 1, b))
    return out


def parabola_slope(band, x):
    """d f / d vctrl at x of the parabola through the band's three points (Hz/V)."""
    v0, f0, v1, f1, v2, f2 = band
    return (f0 * (2 * x - v1 - v2) / ((v0 - v1) * (v0 - v2)) + f1 * (2 * x - v0 - v2) / ((v1 - v0) * (v1 - v2))
            + f2 * (2 * x - v0 - v1) / ((v2 - v0) * (v2 - v1)))


def by_ratio(path, rows, key="n"):
    out = {}
    for r in rows:
        n = r[key]
        if n != int(n) or int(n) not in RATIOS or int(n) in out:
            raise QuantityError(f"{path}: ratio {n:g} is not one of {RATIOS} once")
        out[int(n)] = r
    if sorted(out) != list(RATIOS):
        raise QuantityError(f"{path}: ratios {sorted(out)}, not {list(RATIOS)}")
    return out


def vco_at(run, corner):
    """The oscillator bench's quantities at one corner: bands, least overlap, lock points with Kvco."""
    path = run.file("vco", corner, "vco_bands.csv")
    bands = read_bands(path)
    ov = overlaps(bands)
    least = min(ov)
    printed = run.fig("vco", corner, "overlap_pct")
    if abs(least[0] - printed) > 0.01 + 1e-4 * abs(printed):
        raise QuantityError(f"{path}: least overlap {least[0]:.4f} %, the bench printed overlap_pct = {printed}")
    for b, (v0, f0, _, _, v2, f2) in bands.items():
        chord = (f2 - f0) / (v2 - v0) / 1e9
        k = run.fig("vco", corner, f"kvco_b{b}")
        if abs(chord - k) > 2e-3 * abs(k) + 1e-3:
            raise QuantityError(f"{path}: band {b}'s chord {chord:.4f} GHz/V, the bench printed kvco_b{b} = {k}")
    lpath = run.file("vco", corner, "vco_lock_push.csv")
    locks = by_ratio(lpath, read_csv(lpath, ("n", "f_target_hz", "band", "vctrl_v", "f_hz", "pushing_pct_per_pct")))
    for n, r in locks.items():
        if r["band"] != int(r["band"]) or int(r["band"]) not in bands:
            raise QuantityError(f"{lpath}: N {n}: band {r['band']:g} is not a code 0..15")
        r["kvco"] = parabola_slope(bands[int(r["band"])], r["vctrl_v"])
    worst = max(r["pushing_pct_per_pct"] for r in locks.values())
    if abs(worst - run.fig("vco", corner, "pushing_lock")) > 1e-4 + 1e-3 * worst:
        raise QuantityError(f"{lpath}: worst pushing {worst}, the bench printed pushing_lock = "
                            f"{run.fig('vco', corner, 'pushing_lock')}")
    return {"bands": bands, "least": least, "locks": locks, "push": mid_pushing(path)}


def read_keys(path):
    out = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise QuantityError(f"{path}: {e}")
    for n, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, eq, value = line.partition("=")
        if not eq:
            raise QuantityError(f"{path}:{n}: not 'key = value': {line!r}")
        out[key.strip()] = value.strip()
    return out


def model_at(run, corner):
    """The model bench's quantities: figures with their cases, the PFD and divider block runs, kvco steps."""
    out = {}
    for name in ("bw_mhz", "bw_min_mhz", "bw_max_mhz", "peaking_db"):
        out[name] = run.fig("model", corner, name)
    cases = {}
    for line in run.file("model", corner, "command.log").read_text(errors="replace").splitlines():
        m = CASE.match(line.strip())
        if m:
            if m.group(1) in cases:
                raise QuantityError(f"{run.dir('model', corner)}/spec/model/{corner}/command.log: the case of {m.group(1)} twice")
            cases[m.group(1)] = f"N {m.group(2)}, band {m.group(3)}, vctrl {float(m.group(4)):.3f} V"
    for name in out:
        if name not in cases:
            raise QuantityError(f"{run.dir('model', corner)}/spec/model/{corner}/command.log: no case line for {name}")
    out["cases"] = cases
    bpath = run.file("model", corner, "params", "blocks.txt")
    keys = read_keys(bpath)
    for k in ("t_pfd_rst", "t_pfd_rst_dn", "t_pfd_dly", "t_div"):
        if k not in keys:
            raise QuantityError(f"{bpath}: no {k}")
        out[k] = number(keys[k], f"{bpath}: {k}")
        if out[k] <= 0:
            raise QuantityError(f"{bpath}: {k} = {out[k]} is not positive")
    # one row a lock point the model bench found: each ratio in every band that holds it
    spath = run.file("model", corner, "params", "kvco_steps.csv")
    steps = {}
    for r in read_csv(spath, ("n", "band", "vctrl", "v_a", "v_b", "f_a", "f_b", "kvco")):
        key = (int(r["n"]), int(r["band"]))
        if r["n"] != key[0] or r["band"] != key[1] or key[0] not in RATIOS or not 0 <= key[1] <= 15 or key in steps:
            raise QuantityError(f"{spath}: N {r['n']:g}, band {r['band']:g}: not a ratio and band once")
        chord = (r["f_b"] - r["f_a"]) / (r["v_b"] - r["v_a"])
        if not r["kvco"] > 0 or abs(chord / r["kvco"] - 1) > 5e-3:
            raise QuantityError(f"{spath}: N {key[0]}, band {key[1]}: kvco {r['kvco']:.4g} against its pair's {chord:.4g} Hz/V")
        steps[key] = r
    if sorted({n for n, _ in steps}) != list(RATIOS):
        raise QuantityError(f"{spath}: ratios {sorted({n for n, _ in steps})}, not {list(RATIOS)}")
    out["steps"] = steps
    out["dj_ps"] = run.fig("model", corner, "dj_ps")
    if corner == "tt":
        out["rj_ps"] = run.fig("model", corner, "rj_ps")
        out["shares"] = {m.group(1): number(v[0], f"share_{m.group(1)}_pct")
                         for k, v in run.log("model", corner).items() if (m := re.match(r"share_(\w+)_pct$", k))}
        if not out["shares"] or abs(sum(out["shares"].values()) - 100) > 0.1:
            raise QuantityError(f"{run.dir('model', 'tt')}/spec/model/tt/command.log: the sources' shares add up to "
                                f"{sum(out['shares'].values()):.2f} %, not 100")
    return out


LOOP_FIGS = ("band", "vpre", "kvco_ghz_per_v", "icp_ua", "spur_dbc", "static_phase_ps", "static_phase_balance_ps",
             "tail_ps", "c1_drift_mv_per_us", "power_mw", "run_end", "settle_ns")


def loop_at(run, corner):
    """The loop bench's figures; settle_ns only where the run settled (run_end 1), else None."""
    out = {k: run.fig("loop", corner, k) for k in LOOP_FIGS if k != "settle_ns"}
    out["settle_ns"] = run.fig("loop", corner, "settle_ns") if out["run_end"] == 1 else None
    return out


MISMATCH_FIGS = (("static_phase_ps", "static phase (ps)", "static_phase_error_mismatch", "abs"),
                 ("icp_dev_pct", "pump current deviation (%)", "mismatch_pump_current", "max"),
                 ("ring_stops", "ring stops (seeds)", "mismatch_ring_start", "sum"),
                 ("icp_up_ua", "pump up current (uA)", None, None),
                 ("icp_dn_ua", "pump down current (uA)", None, None))


def mismatch_at(run, limits):
    """figure -> dict nominal, mean, sigma, least, most, worst (seed, value), beyond (seeds past the limit)."""
    seeds = run.fig("mismatch", "tt", "seeds")
    if seeds != len(SEEDS):
        raise QuantityError(f"{run.dir('mismatch', 'tt')}/spec/mismatch/tt/command.log: seeds = {seeds:g}, not {len(SEEDS)}")
    out = {}
    for name, _, row, how in MISMATCH_FIGS:
        v = {s: run.fig("mismatch", "tt", f"seed_{s}_{name}") for s in SEEDS}
        q = {"nominal": run.fig("mismatch", "tt", f"seed_0_{name}"), "mean": statistics.mean(v.values()),
             "sigma": statistics.stdev(v.values()), "least": min(v.values()), "most": max(v.values())}
        if how is not None:
            s = max(v, key=lambda k: abs(v[k]) if how == "abs" else v[k])
            # the worst as the row judges it: |the seed's figure|, the largest, or the seeds' total
            mine = sum(v.values()) if how == "sum" else abs(v[s]) if how == "abs" else v[s]
            q["worst"] = ([k for k in SEEDS if v[k]] if how == "sum" else [s], mine, v[s])
            bench_worst = run.fig("mismatch", "tt", name)
            if abs(mine - bench_worst) > 1e-3 * abs(bench_worst) + 1e-6:
                raise QuantityError(f"{run.dir('mismatch', 'tt')}/spec/mismatch/tt/command.log: the seeds give {name} {mine:.6g}, "
                                    f"the bench printed {bench_worst}")
            lim = limits[row]["max"]
            q["beyond"] = sum(1 for x in v.values() if (abs(x) if how == "abs" else x) > lim)
            q["limit"] = lim
        out[name] = q
    return out


# ---- the block --------------------------------------------------------------------------------

def num(x, digits=4):
    return "not measured" if x is None else f"{x:.{digits}g}"


class Sheet:
    def __init__(self, runs, rows):
        self.runs = runs          # [Run] (one or two)
        self.limits = {r["name"]: r for r in rows}
        self.lines = []
        self.against = []
        self.unmeasured = set()

    def get(self, i, bench, corner, reader):
        """reader(run, corner) of run i, or None where that bench did not finish there (noted)."""
        run = self.runs[i]
        if not run.has(bench, corner):
            self.unmeasured.add((i, bench, corner))
            return None
        key = (bench, corner, reader.__name__)
        cache = run.__dict__.setdefault("cache", {})
        if key not in cache:
            cache[key] = reader(run, corner)
        return cache[key]

    def pair(self, bench, corner, reader, pick):
        """(value at 1x, value at 2x or None) of pick(reader's result)."""
        out = []
        for i in range(len(self.runs)):
            r = self.get(i, bench, corner, reader)
            out.append(None if r is None else pick(r))
        return out + [None] * (2 - len(out))

    def change(self, a, b, name, expect=None, digits=4):
        if len(self.runs) < 2:
            return "not yet run"
        if a is None or b is None:
            return "-"
        d = b - a
        text = f"{d:+.{digits}g}" + (f" ({100 * d / abs(a):+.2f} %)" if a else "")
        if expect and abs(d) > AGAINST_TOL * abs(a) and (d > 0) == (expect == "down"):
            text += " **against the load**"
            self.against.append(f"{name}: {num(a, 6)} at 1x, {num(b, 6)} at 2x "
                                f"({'rose' if d > 0 else 'fell'}; the extra capacitance should make it "
                                f"{'fall' if expect == 'down' else 'rise'})")
        return text

    def cell2(self, b):
        return "not yet run" if len(self.runs) < 2 else num(b)

    def table(self, head, rows, bench=None, held=None):
        """A table; with several 2x folders each 2x column's head names the folder of BENCH (HELD: the
        held-step column's bench) by its letter."""
        if len(self.runs) > 1 and self.runs[1].several() and bench:
            head = [h + f" (run {self.runs[1].letters(held if held and h.startswith('held') else bench)})"
                    if h.endswith("2x") else h for h in head]
        self.lines.append("| " + " | ".join(head) + " |")
        self.lines.append("|" + "---|" * len(head))
        self.lines.extend("| " + " | ".join(r) + " |" for r in rows)
        self.lines.append("")

    def quantity_rows(self, specs):
        """specs: (name, corner, bench, reader, pick, unit, source, expect) -> table rows."""
        rows = []
        for name, corner, bench, reader, pick, unit, source, expect in specs:
            a, b = self.pair(bench, corner, reader, pick)
            rows.append([name, corner, unit, num(a), self.cell2(b), self.change(a, b, f"{name} at {corner}", expect), source])
        return rows


def where(s, i, row, corner):
    """Where a row's figure falls in run i at corner, from the quantities above; "" where none is read here."""
    def vco(r):
        b = r["bands"]
        if row == "band_low":
            k = min(b, key=lambda k: min(b[k][1], b[k][3]))
            return f"band {k}'s low end, {min(b[k][1], b[k][3]) / 1e9:.4g} GHz"
        if row == "band_high":
            k = max(b, key=lambda k: max(b[k][5], b[k][3]))
            return f"band {k}'s high end, {max(b[k][5], b[k][3]) / 1e9:.4g} GHz"
        if row == "band_overlap":
            return f"bands {r['least'][1]} and {r['least'][2]}"
        if row == "supply_pushing":
            k = max(r["push"], key=r["push"].get)
            return f"band {k} at mid control, {r['push'][k]:.4g} %/%"
        if row == "supply_pushing_lock":
            n = max(r["locks"], key=lambda n: r["locks"][n]["pushing_pct_per_pct"])
            lk = r["locks"][n]
            return f"N {n}, band {int(lk['band'])} at {lk['vctrl_v']:.3f} V"
        return ""

    def model(r):
        key = {"bandwidth_typical": "bw_mhz", "bandwidth_least": "bw_min_mhz", "bandwidth_most": "bw_max_mhz",
               "jitter_peaking": "peaking_db"}.get(row)
        return f"the case {r['cases'][key]}" if key else ""

    def loop(r):
        if row == "static_phase_error":
            return (f"charge balance {r['static_phase_balance_ps']:.4g} ps, tail {r['tail_ps']:+.4g} ps, "
                    f"C1 drifting {r['c1_drift_mv_per_us']:+.3g} mV/us")
        if row in ("lock_tt", "lock_corners"):
            return {1: f"settled at {r['settle_ns']} ns", 2: "lost lock (a cycle slip)"}.get(r["run_end"], "not settled")
        return ""

    def mismatch(r):
        name = {"static_phase_error_mismatch": "static_phase_ps", "mismatch_pump_current": "icp_dev_pct",
                "mismatch_ring_start": "ring_stops"}.get(row)
        if not name:
            return ""
        q = r[name]
        return f"seeds {', '.join(map(str, q['worst'][0]))}; {q['beyond']} of 20 beyond the limit"

    bench = s.limits[row]["figure"].split(".", 1)[0]
    reader = {"vco": (vco_at, vco), "model": (model_at, model), "loop": (loop_at, loop)}.get(bench)
    if bench == "mismatch":
        r = s.get(i, "mismatch", "tt", lambda run, c: mismatch_at(run, s.limits))
        return "" if r is None else mismatch(r)
    if reader is None:
        return ""
    r = s.get(i, bench, corner, reader[0])
    return "" if r is None else reader[1](r)


def misses(s):
    """Lines: each binding row that the sign-off did not pass in each run (its status, read from the run:
    this script judges no figure), its figure at each corner with where it falls. In a 2x run of several
    folders, the status is that of the folder each corner's figure comes from."""
    out = []
    for i, run in enumerate(s.runs):
        for name, row in s.limits.items():
            if row.get("stretch"):
                continue
            corners = row.get("corners", CORNERS)
            if i == 0 or not run.several():
                # one folder: a row with no figure at any corner is one line
                word, text = run.statuses[name]
                if not status_met(word) and all((name, c) not in run.values for c in corners):
                    out.append(f"- {('1x', '2x')[i]}: **{name}: no figure**; the sign-off: {word}: {text}")
                    continue
            for corner in corners:
                part = run
                if i and run.several():
                    k = run.taken.get((bench_of(row), corner))
                    if k is None:
                        continue  # no folder holds the bench there: listed as not measured
                    part = run.parts[k]
                word, text = part.statuses[name]
                if status_met(word):
                    continue
                x = run.values.get((name, corner))
                at = where(s, i, name, corner) if x is not None else ""
                tag = f" (run {run.letter(bench_of(row), corner)})" if i and run.several() else ""
                figure = "no figure" if x is None else f"{x:.4g} {row.get('unit', '')}".strip()
                out.append(f"- {('1x', '2x')[i]}{tag}: **{name} at {corner}: {figure}**; the sign-off: {word}: "
                           f"{text}" + (f"; where it falls: {at}" if at else ""))
    return out


def block(sheet, plots):
    s = sheet
    out = s.lines
    out += [BEGIN,
            "<!-- Generated by scripts/datasheet_quantities.py from the run folders named below (each bench's",
            "     files in spec/BENCH/CORNER/); do not edit by hand: `make datasheet` renews it. -->", ""]
    out.append(f"- **1x wire loads**: {s.runs[0].label}, {s.runs[0].verdict}.")
    if len(s.runs) > 1:
        out.extend(s.runs[1].header())
    else:
        out.append("- **2x wire loads**: not yet run (`make wire2x`).")
    out.append("- Change: 2x less 1x, and as a share of the 1x figure; **against the load** marks a figure "
               "that moved the other way from what more capacitance on every net should do.")
    out.append("")

    out.append("**Bands** (oscillator bench, transistors): each band's frequency with vctrl held at the low "
               "and at the high end of the control range, nominal vdd (vco_bands.csv), GHz.")
    out.append("")
    rows = []
    for corner in CORNERS:
        for band in range(16):
            cells = [str(band), corner]
            for k, name in ((1, "f_lo"), (5, "f_hi")):
                a, b = s.pair("vco", corner, vco_at, lambda r: r["bands"][band][k] / 1e9)
                cells += [num(a), s.cell2(b), s.change(a, b, f"band {band} {name} at {corner}", "down")]
            rows.append(cells)
    s.table(["band", "corner", "f_lo 1x", "f_lo 2x", "change", "f_hi 1x", "f_hi 2x", "change"], rows, "vco")
    rows = []
    for corner in CORNERS:
        a, b = s.pair("vco", corner, vco_at, lambda r: r["least"])
        where = [("not measured" if x is None else f"{x[0]:.4g} % (bands {x[1]} and {x[2]})") for x in (a, b)]
        rows.append([corner, where[0], "not yet run" if len(s.runs) < 2 else where[1],
                     s.change(None if a is None else a[0], None if b is None else b[0], "least overlap")])
    out.append("**Least overlap of two neighbouring bands** (the shared span over the narrower band; oscillator "
               "bench, transistors):")
    out.append("")
    s.table(["corner", "1x", "2x", "change"], rows, "vco")

    out.append("**Lock points** (oscillator bench, transistors; vco_lock_push.csv): at each ratio the band "
               "that the logic's search picks on the curves, the control where it holds N x 250 MHz, the "
               "supply pushing there (vdd +-1 %, %/%, limit 0.25), and Kvco there: the slope of the "
               "parabola through the band's f_lo, f_mid, f_hi (GHz/V). Beside it the model bench's held "
               "steps in the same band at the control it finds on its own curves (kvco_steps.csv: two held "
               "runs 10 mV either side, transistors); not measured where the model bench has no pair in that band.")
    out.append("")
    rows = []
    for corner in CORNERS:
        for n in RATIOS:
            lk = s.pair("vco", corner, vco_at, lambda r: r["locks"][n])
            # the model bench's held pair in the band of the oscillator bench's lock point of the same run
            st = []
            for i, p in enumerate(lk + [None] * (len(s.runs) - len(lk))):
                m = s.get(i, "model", corner, model_at) if i < len(s.runs) else None
                st.append(None if m is None or p is None else m["steps"].get((n, int(p["band"]))))
            st += [None] * (2 - len(st))

            def col(pair, key, scale=1.0):
                return [None if p is None else p[key] * scale for p in pair]
            band = ["not measured" if p is None else f"{int(p['band'])}, {p['vctrl_v']:.3f} V" for p in lk]
            cells = [str(n), corner, band[0], band[1] if len(s.runs) > 1 else "not yet run"]
            for key, scale, name, expect in (("pushing_pct_per_pct", 1, "pushing", None), ("kvco", 1e-9, "Kvco", None)):
                a, b = col(lk, key, scale)
                cells += [num(a), s.cell2(b), s.change(a, b, f"{name} at N {n}, {corner}", expect)]
            a, b = col(st, "kvco", 1e-9)
            # the model bench finds its lock points on its own curves: its band and control beside the gain
            held = [num(x) if p is None else f"{num(x)} (at {p['vctrl']:.3f} V)" for x, p in zip((a, b), st)]
            cells += [held[0], held[1] if len(s.runs) > 1 else "not yet run", s.change(a, b, f"held-step Kvco at N {n}, {corner}")]
            rows.append(cells)
    s.table(["N", "corner", "band, vctrl 1x", "band, vctrl 2x", "pushing 1x", "pushing 2x", "change",
             "Kvco 1x", "Kvco 2x", "change", "held Kvco 1x", "held Kvco 2x", "change"], rows, "vco", held="model")

    out.append("**Bandwidth and peaking** (model, its parameters from block runs on the transistors at the "
               "same corner): bw at N = 16 in the searched band; the least and most bandwidth and the most "
               "peaking over N = 10..18 and every band that holds N x 250 MHz, with the case where each falls.")
    out.append("")
    rows = []
    for corner in CORNERS:
        for name, unit in (("bw_mhz", "MHz"), ("bw_min_mhz", "MHz"), ("bw_max_mhz", "MHz"), ("peaking_db", "dB")):
            a, b = s.pair("model", corner, model_at, lambda r: r[name])
            ca, cb = s.pair("model", corner, model_at, lambda r: r["cases"][name])
            rows.append([name, corner, unit, num(a), ca or "not measured", s.cell2(b),
                         (cb or "not measured") if len(s.runs) > 1 else "not yet run", s.change(a, b, f"{name} at {corner}")])
    s.table(["quantity", "corner", "unit", "1x", "case, 1x", "2x", "case, 2x", "change"], rows, "model")

    out.append("**PFD and divider** (the model bench's block runs, transistors: params/blocks.txt), ps:")
    out.append("")
    specs = []
    for corner in CORNERS:
        for key, name in (("t_pfd_rst", "PFD reset pulse, up"), ("t_pfd_rst_dn", "PFD reset pulse, dn"),
                          ("t_pfd_dly", "PFD delay, ref to up"), ("t_div", "divider delay")):
            specs.append((name, corner, "model", model_at, lambda r, k=key: r[k] * 1e12, "ps", BLOCKS, "up"))
    s.table(["quantity", "corner", "unit", "1x", "2x", "change", "from"], s.quantity_rows(specs), "model")
    out.append("**The divider's top frequency at ff_cold: not measured.** No bench of the sign-off measures "
               "it: the model bench's divider run is at a 4 GHz clock, and the oscillator bench loads the "
               "ring with the divider's first stage without judging its division.")
    out.append("")

    out.append("**The loop bench** (transistors, the whole PLL at N = 16 after a phase step, over its last 32 "
               "reference cycles): static phase measured and from the charge balance (what the mean would "
               "be with the loop at rest), the tail between them, C1's drift.")
    out.append("")
    units = {"band": "code", "vpre": "V", "kvco_ghz_per_v": "GHz/V", "icp_ua": "uA", "spur_dbc": "dBc",
             "static_phase_ps": "ps", "static_phase_balance_ps": "ps", "tail_ps": "ps",
             "c1_drift_mv_per_us": "mV/us", "power_mw": "mW", "settle_ns": "ns",
             "run_end": "1 settled, 2 lost, 0 neither"}
    specs = [(k, c, "loop", loop_at, lambda r, k=k: r[k], units[k], LOOP, None) for c in CORNERS for k in LOOP_FIGS]
    s.table(["quantity", "corner", "unit", "1x", "2x", "change", "from"], s.quantity_rows(specs), "loop")

    out.append("**Jitter** (model; random jitter is an estimate: the ring's ISF and .noise on the transistors "
               "through the model's closed loop, tt only), ps and each source's share of the variance, %:")
    out.append("")
    specs = [("rj_ps", "tt", "model", model_at, lambda r: r["rj_ps"], "ps", "model, an estimate", None)]
    names = sorted(set().union(*[set(r["shares"]) for i in range(len(s.runs))
                                 if (r := s.get(i, "model", "tt", model_at)) is not None]))
    specs += [(f"share_{k}", "tt", "model", model_at, lambda r, k=k: r["shares"].get(k), "%", "model, an estimate", None)
              for k in names]
    specs += [("dj_ps", c, "model", model_at, lambda r: r["dj_ps"], "ps", "model", None) for c in CORNERS]
    s.table(["quantity", "corner", "unit", "1x", "2x", "change", "from"], s.quantity_rows(specs), "model")

    out.append("**Mismatch rows at tt** (mismatch bench, transistors: 20 fixed seeds of 15 mV sigma on every "
               "transistor, seed 0 the nominal): the spread over seeds 1 to 20.")
    out.append("")
    rows = []

    def mismatch_spread(run, corner):
        return mismatch_at(run, s.limits)
    for name, words, row, how in MISMATCH_FIGS:
        q = s.pair("mismatch", "tt", mismatch_spread, lambda r: r[name])
        for stat in ("nominal", "mean", "sigma", "least", "most") + (("worst", "beyond") if how else ()):
            def show(x):
                if x is None:
                    return "not measured"
                v = x[stat]
                if stat == "worst" and how == "sum":
                    return f"{v[1]:g} in all (seeds {', '.join(map(str, v[0])) or 'none'})"
                if stat == "worst":
                    return f"{v[1]:.4g} (seed {v[0][0]}: {v[2]:.4g})"
                if stat == "beyond":
                    return f"{v} of 20 (limit {x['limit']:g})"
                return num(v)
            pick = (lambda x: None if x is None else (x[stat][1] if stat == "worst" else x[stat]))
            rows.append([words, stat, show(q[0]), "not yet run" if len(s.runs) < 2 else show(q[1]),
                         s.change(pick(q[0]), pick(q[1]), f"{name} {stat}")])
    s.table(["quantity", "over the seeds", "1x", "2x", "change"], rows, "mismatch")

    if plots is not None:
        out.append("**Plots** (each drawn by a committed script by `make datasheet`; the run each is from):")
        for name in PLOTS:
            p = Path(plots) / f"{name}.txt"
            try:
                line = p.read_text().strip().splitlines()[0].strip()
            except (OSError, IndexError):
                raise QuantityError(f"{p}: no line naming the run of {name}.png")
            out.append(f"- docs/plots/{name}.png: {line}")
        out.append("")

    missed = misses(s)
    out.append("Binding rows the sign-off did not pass (its status, read from each run), each corner's figure "
               "and where it falls (the cause is the prose's to give):"
               if missed else "The sign-off's status of every binding row is met in the runs named.")
    out.extend(missed)
    out.append("")
    if s.unmeasured:
        out.append("Not measured (the run's values.csv holds no figure of that bench at that corner):")
        for i, bench, corner in sorted(s.unmeasured):
            said = sorted({s.runs[i].items[r] for r, row in s.limits.items() if r in s.runs[i].items
                           and row["figure"].split(".", 1)[0] == bench and not s.runs[i].items[r].startswith("pass")})
            tag = ""
            if i and s.runs[i].several():
                tag = (f" (run {s.runs[i].letter(bench, corner)})" if (bench, corner) in s.runs[i].taken
                       else " (no 2x folder holds a figure of it there)" if s.runs[i].holds(bench)
                       else " (no 2x folder holds a figure of it)")
            out.append(f"- {('1x', '2x')[i]}{tag}: the {bench} bench at {corner}"
                       + (f" (the run's report on its rows: {'; '.join(said)})" if said else ""))
    else:
        out.append("Every quantity above was measured in each run named.")
    out.append("")
    if len(s.runs) > 1:
        if s.against:
            out.append("Moved against the extra capacitance at 2x:")
            out.extend(f"- {a}" for a in s.against)
        else:
            out.append("No band edge, PFD or divider delay or reset pulse moved against the extra capacitance at 2x.")
    out.append(END)
    return "\n".join(out) + "\n"


def main(argv):
    p = argparse.ArgumentParser(description="the datasheet's quantities behind its rows, from sign-off runs")
    p.add_argument("--run", required=True)
    p.add_argument("--label")
    p.add_argument("--run2", action=Run2, default=[], metavar="DIR", help="a 2x run folder; again for each further one")
    p.add_argument("--label2", action=Label2, dest="run2", metavar="TEXT", help="the name of the --run2 just before it")
    p.add_argument("--limits", default="signoff/avrin.limits.toml")
    p.add_argument("--plots", help="the folder of the plots' NAME.txt lines (docs/plots)")
    p.add_argument("--write")
    a = p.parse_args(argv)
    try:
        rows = read_limits(a.limits)
        runs = [Run(a.run, a.label, rows)]
        if a.run2:
            runs.append(Runs2([Run(d, lab, rows, need_report=False) for d, lab in a.run2], rows))
        text = block(Sheet(runs, rows), a.plots)
        if a.write:
            write_into(a.write, text, BEGIN, END)
            print(f"wrote the quantities into {a.write}")
        else:
            sys.stdout.write(text)
    except (QuantityError, DatasheetError) as e:
        print(f"datasheet_quantities.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
