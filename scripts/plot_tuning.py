"""Plot the oscillator's tuning curves: frequency against vctrl for the 16 bands, from vco_bands.csv.

Reads the vco_bands.csv that benches/vco.tcl writes into its run folder (columns band, vctrl, vdd, f_hz;
transistor runs of the oscillator: vco, bias_cgm, out_buffer, the divider's input stage) and writes
docs/plots/tuning_tt.png, a small PNG. Only the points at the nominal supply of the file are drawn (the
vdd -1 % and +1 % holds are the pushing's), as markers. When the same folder holds vco_ramp.csv (the
bench's tuning curve a band: the held ends and the averaged control ramp, same columns), each band's
curve is drawn from it as a line. The file's corner is the caller's to name (typical for tuning_tt.png).
Usage: python3 scripts/plot_tuning.py PATH/vco_bands.csv [OUT.png]
"""
import csv
import os
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_bands(path):
    rows = list(csv.DictReader(open(path, newline="")))
    if not rows:
        sys.exit(f"{path}: no rows")
    for key in ("band", "vctrl", "vdd", "f_hz"):
        if key not in rows[0]:
            sys.exit(f"{path}: no column {key}")
    # The nominal supply is the most common one (three of every band's five runs).
    counts = defaultdict(int)
    for r in rows:
        counts[round(float(r["vdd"]), 4)] += 1
    vnom = max(counts, key=counts.get)
    bands = defaultdict(list)
    for r in rows:
        if round(float(r["vdd"]), 4) == vnom:
            bands[int(r["band"])].append((float(r["vctrl"]), float(r["f_hz"])))
    if sorted(bands) != list(range(16)):
        sys.exit(f"{path}: bands {sorted(bands)} are not 0..15")
    return vnom, {b: sorted(points) for b, points in bands.items()}


def draw_bands(ax, bands, curves, markersize):
    """Each band's held points (and its ramp curve where CURVES has it), coloured by band, and the
    specification's range 2.5 to 4.5 GHz as dashed lines."""
    cmap = plt.get_cmap("viridis")
    for b, points in sorted(bands.items()):
        v, f = zip(*points)
        if curves is None:
            ax.plot(v, [x / 1e9 for x in f], marker="o", markersize=markersize, linewidth=1, color=cmap(b / 15), label=str(b))
        else:
            cv, cf = zip(*curves[b])
            ax.plot(cv, [x / 1e9 for x in cf], linewidth=1, color=cmap(b / 15), label=str(b))
            ax.plot(v, [x / 1e9 for x in f], marker="o", markersize=markersize, linestyle="none", color=cmap(b / 15))
    for f_edge in (2.5, 4.5):
        ax.axhline(f_edge, color="grey", linestyle="--", linewidth=0.7)


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    src = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(os.path.dirname(__file__), "..", "docs", "plots", "tuning_tt.png")
    vnom, bands = read_bands(src)
    ramp_file = os.path.join(os.path.dirname(os.path.abspath(src)), "vco_ramp.csv")
    curves = read_bands(ramp_file)[1] if os.path.exists(ramp_file) else None
    fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    draw_bands(ax, bands, curves, 2.5)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"Oscillator bands 0-15, vdd {vnom:g} V (transistors)", fontsize=9)
    ax.grid(True, linewidth=0.3)
    ax.legend(title="band", fontsize=5, title_fontsize=6, ncol=2, loc="upper left")
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out} from {src}")


if __name__ == "__main__":
    main()
