"""Plot the loop bench's lock transient: vctrl and the phase error per reference cycle.

Reads loop_phase.csv and loop_vctrl.csv that benches/loop.tcl writes in its run folder, and writes a
small PNG. Usage: python3 scripts/plot_lock.py RUN_FOLDER OUT.png
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def columns(path):
    with open(path) as stream:
        rows = list(csv.reader(stream))[1:]
    if not rows:
        sys.exit(f"{path} holds no rows")
    return [[float(value) for value in row] for row in zip(*rows)]


folder, out = Path(sys.argv[1]), Path(sys.argv[2])
t_ref, error = columns(folder / "loop_phase.csv")
t_v, vctrl = columns(folder / "loop_vctrl.csv")
figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
top.plot([t * 1e9 for t in t_v], vctrl, lw=0.8)
top.set_ylabel("vctrl (V)")
top.grid(alpha=0.3)
bottom.plot([t * 1e9 for t in t_ref], [e * 1e12 for e in error], ".-", ms=2, lw=0.6)
bottom.set_ylabel("phase error (ps)\nfb - ref at the PFD")
bottom.set_xlabel("time (ns)")
bottom.grid(alpha=0.3)
figure.suptitle(sys.argv[3] if len(sys.argv) > 3 else "Lock transient, transistor loop at typical", fontsize=10)
figure.tight_layout()
out.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(out)
print(f"wrote {out}")
