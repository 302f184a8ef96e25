"""Plot the oscillator's tuning curves: frequency against vctrl for the 16 bands, from vco_bands.csv.

Reads the vco_bands.csv that benches/vco.tcl writes into its run folder (columns band, vctrl, vdd, f_hz;
transistor runs of the oscillator: vco, bias_cgm, out_buffer, the divider's input stage) and writes
docs/plots/tuning_tt.png, a small PNG. What the bench measures is drawn: each band's three points at the
file's nominal supply, f_lo, f_mid and f_hi (held at the control range's low end, mid control and its
top; f_mid the mean of the vdd -1 % and +1 % runs, whose own rows are the pushing's and are not drawn),
as markers joined by straight lines; the caption says so. The bench has no ramp, and no curve between
the points is drawn. The file's corner is the caller's to name (typical for tuning_tt.png).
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


CAPTION = ("points: each band's f_lo, f_mid, f_hi as the bench measures them (transistors);\n"
           "straight lines join them")


def draw_bands(ax, bands, markersize):
    """Each band's held points (f_lo, f_mid, f_hi) as markers joined by straight lines, coloured by
    band, and the specification's range 2.5 to 4.5 GHz as dashed lines."""
    cmap = plt.get_cmap("viridis")
    for b, points in sorted(bands.items()):
        v, f = zip(*points)
        ax.plot(v, [x / 1e9 for x in f], marker="o", markersize=markersize, linewidth=1, color=cmap(b / 15), label=str(b))
    for f_edge in (2.5, 4.5):
        ax.axhline(f_edge, color="grey", linestyle="--", linewidth=0.7)


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    src = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(os.path.dirname(__file__), "..", "docs", "plots", "tuning_tt.png")
    vnom, bands = read_bands(src)
    fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    draw_bands(ax, bands, 2.5)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"Oscillator bands 0-15, vdd {vnom:g} V\n{CAPTION}", fontsize=8)
    ax.grid(True, linewidth=0.3)
    ax.legend(title="band", fontsize=5, title_fontsize=6, ncol=2, loc="upper left")
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out} from {src}")


if __name__ == "__main__":
    main()
