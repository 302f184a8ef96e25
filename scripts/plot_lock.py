"""Plot the loop bench's lock transient: vctrl and the phase error per reference cycle, the transistor
loop's and, where the bench ran it, the behavioural model's on the same step from the same start.

Reads loop_phase.csv and loop_vctrl.csv (transistors) and, if present, loop_phase_model.csv and
loop_vctrl_model.csv (the model) that benches/loop.tcl writes in its run folder, and writes a small PNG.
Usage: python3 scripts/plot_lock.py RUN_FOLDER OUT.png [TITLE]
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
model = (folder / "loop_phase_model.csv").exists()
figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
top.plot([t * 1e9 for t in t_v], vctrl, lw=0.8, label="transistors")
bottom.plot([t * 1e9 for t in t_ref], [e * 1e12 for e in error], ".-", ms=2, lw=0.6, label="transistors")
if model:
    mt_ref, merror = columns(folder / "loop_phase_model.csv")
    bottom.plot([t * 1e9 for t in mt_ref], [e * 1e12 for e in merror], "--", lw=0.9, label="model")
    if (folder / "loop_vctrl_model.csv").exists():
        mt_v, mvctrl = columns(folder / "loop_vctrl_model.csv")
        top.plot([t * 1e9 for t in mt_v], mvctrl, "--", lw=0.8, label="model")
    bottom.legend(fontsize=8)
    top.legend(fontsize=8)
top.set_ylabel("vctrl (V)")
top.grid(alpha=0.3)
bottom.set_ylabel("phase error (ps)\nfb - ref at the PFD")
bottom.set_xlabel("time (ns)")
bottom.grid(alpha=0.3)
default = "Lock transient at typical: transistor loop" + (" and model" if model else "")
figure.suptitle(sys.argv[3] if len(sys.argv) > 3 else default, fontsize=10)
figure.tight_layout()
out.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(out)
print(f"wrote {out}")
