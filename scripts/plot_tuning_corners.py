"""Plot the oscillator's tuning curves at the three corners side by side, from one sign-off run.

Reads RUN/spec/vco/CORNER/vco_bands.csv at tt, ss_hot and ff_cold: the oscillator bench's transistor
runs (vco, bias_cgm, out_buffer, the divider's input stage), as scripts/plot_tuning.py reads them (the
same reader: points at the file's nominal supply, bands 0..15). Draws one panel a corner, frequency
against vctrl: what the bench measures, each band's f_lo, f_mid and f_hi as markers joined by straight
lines (the caption says so), with the 2.5 and 4.5 GHz edges of the specification's range, and names
the run in the title. A corner's file missing or
garbled fails (exit 1), and no PNG is written.
Usage: python3 scripts/plot_tuning_corners.py RUN OUT.png [LABEL]
  LABEL names the run; without it, the first line of RUN/datasheet_run.txt, or else an error.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plot_tuning import CAPTION, draw_bands, read_bands  # noqa: E402
from datasheet_table import DatasheetError, run_label  # noqa: E402

CORNERS = (("tt", "typical, 25 C"), ("ss_hot", "slow, 125 C"), ("ff_cold", "fast, -40 C"))


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    run, out = argv[0], argv[1]
    try:
        label = run_label(run, argv[2] if len(argv) > 2 and argv[2] else None)
    except DatasheetError as e:
        sys.exit(f"plot_tuning_corners.py: {e}")
    data = []
    for corner, words in CORNERS:
        src = os.path.join(run, "spec", "vco", corner, "vco_bands.csv")
        if not os.path.isfile(src):
            sys.exit(f"plot_tuning_corners.py: {src}: no such file")
        vnom, bands = read_bands(src)  # exits on a garbled file
        data.append((corner, words, vnom, bands))
    fig, axes = plt.subplots(1, 3, figsize=(10.5, 3.6), dpi=100, sharey=True)
    for ax, (corner, words, vnom, bands) in zip(axes, data):
        draw_bands(ax, bands, 2)
        ax.set_title(f"{corner} ({words}, vdd {vnom:g} V)", fontsize=8)
        ax.set_xlabel("vctrl (V)")
        ax.grid(True, linewidth=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].legend(title="band", fontsize=5, title_fontsize=6, ncol=2, loc="upper left")
    fig.suptitle(f"Oscillator bands 0-15 at three corners (oscillator bench; {label})\n{CAPTION}", fontsize=9)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out} from {run}/spec/vco/*/vco_bands.csv")


if __name__ == "__main__":
    main(sys.argv[1:])
