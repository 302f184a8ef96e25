"""Draw docs/plots/phase_noise_tt.png, the phase noise by source at tt (model, an estimate), from a
sign-off run's model bench: model/noise_budget.py on the run's parameter folder and noise folder
(RUN/spec/model/tt/params and RUN/spec/model/tt/noise/noise, what benches/lib/noise.tcl leaves), the
run named under the plot's title.

The budget is computed again from the run's files, so the random jitter it gives must be the one the
run printed (rj_ps in RUN/spec/model/tt/command.log): a difference of more than RJ_TOL means the files
or the budget's code are not the run's, and the script fails with no PNG written. A missing folder,
file or figure fails too.
Usage: python3 scripts/plot_phase_noise.py RUN OUT.png LABEL
"""
import os
import re
import subprocess
import sys
from pathlib import Path

RJ_TOL = 1e-3          # of rj_ps: the run prints it to 4 decimals, a few ps
ROOT = Path(__file__).resolve().parent.parent


def rj_of(text, where):
    found = re.findall(r"^rj_ps = (\S+)", text, re.M)
    if len(set(found)) != 1:
        sys.exit(f"plot_phase_noise.py: {where}: rj_ps printed {len(found)} times ({found})")
    try:
        return float(found[0])
    except ValueError:
        sys.exit(f"plot_phase_noise.py: {where}: rj_ps = {found[0]!r} is not a number")


def main(argv):
    if len(argv) != 3 or not argv[2].strip():
        sys.exit(__doc__)
    run, out, label = Path(argv[0]), Path(argv[1]), argv[2]
    tt = run / "spec" / "model" / "tt"
    pdir, ndir, log = tt / "params", tt / "noise" / "noise", tt / "command.log"
    for p in (pdir, ndir):
        if not p.is_dir():
            sys.exit(f"plot_phase_noise.py: {p}: no such folder")
    if not log.is_file():
        sys.exit(f"plot_phase_noise.py: {log}: no such file")
    printed = rj_of(log.read_text(errors="replace"), log)
    tmp = out.with_name(out.stem + ".new.png")
    note = f"{label}; the model bench's noise runs at tt (transistors) through the model's closed loop"
    r = subprocess.run([sys.executable, str(ROOT / "model" / "noise_budget.py"), str(pdir), str(ndir),
                        "--plot", str(tmp), "--note", note], capture_output=True, text=True)
    if r.returncode != 0 or not tmp.is_file():
        tmp.unlink(missing_ok=True)
        sys.exit(f"plot_phase_noise.py: model/noise_budget.py failed: {r.stdout}{r.stderr}")
    again = rj_of(r.stdout, "model/noise_budget.py")
    if abs(again - printed) > RJ_TOL * abs(printed):
        tmp.unlink()
        sys.exit(f"plot_phase_noise.py: the budget gives rj_ps = {again} from the run's files, the run printed "
                 f"{printed}: the files or model/noise_budget.py are not the run's")
    os.replace(tmp, out)
    print(f"wrote {out} from {pdir} and {ndir} (rj {again:.4f} ps, as the run printed)")


if __name__ == "__main__":
    main(sys.argv[1:])
