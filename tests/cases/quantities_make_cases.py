"""Write the run folders of known content that tests/test_datasheet_quantities.tcl reads
(tests/cases/quantities/run_1x and run_2x), in the formats the benches write (benches/vco.tcl,
loop.tcl, model.tcl, mismatch.tcl and benches/lib/model_blocks.tcl's parameter folder). Generated
test input: the folders are committed beside this script; run it again after a change:
  python3 tests/cases/quantities_make_cases.py tests/cases/quantities

The answers the test holds them to:
- bands: at a corner of scale s (tt 1, ss_hot 0.8, ff_cold 1.25), band b's f_lo is s (1 + 0.25 b) GHz and
  f_hi is f_lo + s GHz, f(u) = f_lo + W (u + 0.2 u (1 - u)) with u the control's share of v_lo..v_hi, so
  every neighbouring pair overlaps by 75 %; at 1x band 9's f_lo at tt is 0.1 GHz higher (bands 8 and 9
  overlap 0.65 of 0.9: 72.22 %), at 2x band 3's at tt is (bands 2 and 3: 72.22 % again, bands 3 and 4
  83.33 %). At 2x every frequency is 0.99 of 1x's, but band 5's f_hi at tt, which is 1.01 of it.
- lock points: N's band is N - 5 at u = 0.25 (Kvco there 1.1 W / (v_hi - v_lo): 2.75 GHz/V at tt); the
  pushing 0.05 + 0.005 (N - 10) at 1x, 0.06 + 0.005 (N - 10) at 2x.
- model: the reset pulse t_pfd_rst 44 / 50 / 40 ps (tt / ss_hot / ff_cold) at 1x, 48 / 47 / 44 at 2x (ss_hot's
  falls: against the load); the held-step Kvco in the lock point's band (N - 5, at 0.300 V) 2.5 GHz/V at
  1x, 2.4 at 2x, in the bands either side 1.9 and 3.1; the worst cases named.
- loop: the 2x run has no loop bench at ss_hot (not measured); at ff_cold it lost lock (run_end 2).
- rows missed: bandwidth_least at ss_hot in both runs (3.5 and 3.3 MHz against 4), mismatch_pump_current
  at 2x (27 % against 25), as each run's report.json and spec/table.md say (the sign-off's words, written
  here for every row of signoff/avrin.limits.toml: those two missed, lock_corners failed at 2x, a row with
  no figure not measured, every other met).
- mismatch: static phase 3 (s - 8) ps at 1x (worst 36, seed 20), -3.5 (s - 8) at 2x (worst 42, seed 20,
  one seed beyond 40); the pump's deviation (7 s mod 23) % at 1x (worst 22, seed 13), that plus 5 at 2x
  (worst 27, seeds 13 and 10 beyond 25 ... see the test).
"""
import json
import os
import sys
import tomllib

# the project's limits: each run's report.json and table.md hold every row of them
LIMITS = tomllib.loads(open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "signoff",
                                         "avrin.limits.toml")).read())

CORNERS = {"tt": (1.0, 0.70), "ss_hot": (0.8, 0.665), "ff_cold": (1.25, 0.735)}
RATIOS = (10, 12, 14, 16, 18)
V_END = 0.15


def band_curve(scale, b, corner, wire2):
    f_lo = scale * (1 + 0.25 * b) * 1e9
    w = scale * 1e9
    if corner == "tt" and b == (3 if wire2 else 9):
        f_lo += 0.1e9
        w -= 0.1e9
    k = 0.99 if wire2 else 1.0

    def f(u):
        x = (f_lo + w * (u + 0.2 * u * (1 - u))) * k
        if wire2 and corner == "tt" and b == 5 and u == 1.0:
            x = (f_lo + w) * 1.01
        return x
    return f, w * k


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        fh.write(text)


def vco(top, corner, wire2):
    scale, vdd = CORNERS[corner]
    v_lo, v_hi = V_END, vdd - V_END
    v_mid = (v_lo + v_hi) / 2
    rows, log, curves = ["band,vctrl,vdd,f_hz"], ["[vco] band 0 ...", "note: a note line"], {}
    for b in range(16):
        f, w = band_curve(scale, b, corner, wire2)
        curves[b] = f
        fm = f(0.5)
        for v, vd, x in ((v_lo, vdd, f(0.0)), (v_hi, vdd, f(1.0)), (v_mid, vdd, fm),
                         (v_mid - 0.01 * vdd, 0.99 * vdd, fm * 0.999), (v_mid + 0.01 * vdd, 1.01 * vdd, fm * 1.001)):
            rows.append(f"{b},{v:.4f},{vd:.4f},{x:.6e}")
    # the bench's own figures, as benches/vco.tcl prints them
    lo = {b: min(curves[b](0.0), curves[b](1.0)) for b in range(16)}
    hi = {b: max(curves[b](0.0), curves[b](1.0)) for b in range(16)}
    over = min(100 * (min(hi[b - 1], hi[b]) - max(lo[b - 1], lo[b])) / min(hi[b - 1] - lo[b - 1], hi[b] - lo[b])
               for b in range(1, 16))
    log += [f"fmin_ghz = {min(lo.values()) / 1e9:.4f}", f"fmax_ghz = {max(hi.values()) / 1e9:.4f}",
            f"overlap_pct = {over:.4f}", "pushing = 0.1000"]
    log += [f"kvco_b{b} = {(curves[b](1.0) - curves[b](0.0)) / (v_hi - v_lo) / 1e9:.4f}" for b in range(16)]
    log.append("ring_ma = 2.1000")
    lock = ["n,f_target_hz,band,count,window,vmid_v,vctrl_v,f_vlo_hz,f_vhi_hz,f_hz,f_err,pushing_pct_per_pct,op"]
    worst = 0
    for n in RATIOS:
        push = (0.06 if wire2 else 0.05) + 0.005 * (n - 10)
        worst = max(worst, push)
        vc = v_lo + 0.25 * (v_hi - v_lo)
        f = n * 250e6
        lock.append(f"{n},{f:.6e},{n - 5},40,64,{vdd - 0.35:.6f},{vc:.6f},{f * (1 - push / 100):.6e},"
                    f"{f * (1 + push / 100):.6e},{f:.6e},0.00e+00,{push:.4f},free")
        log.append(f"note: lock point N {n}: band {n - 5} ...")
    log += [f"pushing_lock = {worst:.4f}", "cpu_s = 1000.0"]
    d = os.path.join(top, "spec", "vco", corner)
    write(os.path.join(d, "vco_bands.csv"), "\n".join(rows) + "\n")
    write(os.path.join(d, "vco_lock_push.csv"), "\n".join(lock) + "\n")
    write(os.path.join(d, "command.log"), "\n".join(log) + "\n")


RST = {False: {"tt": 44, "ss_hot": 50, "ff_cold": 40}, True: {"tt": 48, "ss_hot": 47, "ff_cold": 44}}


def model(top, corner, wire2):
    d = os.path.join(top, "spec", "model", corner)
    scale, vdd = CORNERS[corner]
    bw = {"tt": 7.6, "ss_hot": 6.0, "ff_cold": 8.0}[corner] - (0.2 if wire2 else 0)
    cases = {"bw_mhz": "the searched band at N 16: N 16, band 11, vctrl 0.3000",
             "bw_min_mhz": "N 10, band 3, vctrl 0.2100" if not wire2 else "N 12, band 5, vctrl 0.2200",
             "bw_max_mhz": "N 18, band 12, vctrl 0.4000", "peaking_db": "N 16, band 14, vctrl 0.1700"}
    figs = {"bw_mhz": bw, "bw_min_mhz": bw - 2.5, "bw_max_mhz": bw + 0.7, "peaking_db": 1.2 + (0.1 if wire2 else 0)}
    log = ["note: model parameters measured ..."]
    log += [f"{k} = {v:.4f} (model)" for k, v in figs.items()]
    log += [f"model {k} at {corner}: {c} V, kvco 2.400 GHz/V, icp 52.00 uA, cvar 500.0 fF" for k, c in cases.items()]
    log.append("model case: N 10, band 3, vctrl 0.2100 V, kvco 2.400 GHz/V, icp 52.00 uA, cvar 500.0 fF, bw 5.1 MHz")
    log.append("coldstart_us = 3.3000")
    if corner == "tt":
        log += ["share_ring_pct = 70.00", "share_pump_pct = 5.00", "share_filter_pct = 2.50", "share_bias_pct = 22.50",
                "share_reference_pct = 0.00", "share_divider_pct = 0.00", f"rj_ps = {3.45 + (0.1 if wire2 else 0):.4f}"]
    log += [f"dj_ps = {2.0 + (0.5 if wire2 else 0):.4f}", "cpu_s = 1200.0"]
    write(os.path.join(d, "command.log"), "\n".join(log) + "\n")
    rst = RST[wire2][corner] * 1e-12
    blocks = ["# Model parameters measured at ... (test case)", f"corner = {corner}", f"vdd = {vdd}",
              f"vmid = {vdd - 0.35:.4f}", f"t_pfd_dly = {2.0e-11 * (1.05 if wire2 else 1):.10g}",
              f"t_pfd_rst = {rst:.10g}", f"t_wide = 1.5e-10", f"t_div = {5.7e-11 * (1.05 if wire2 else 1):.10g}",
              f"t_pfd_rst_dn = {rst + 1e-12:.10g}"]
    write(os.path.join(d, "params", "blocks.txt"), "\n".join(blocks) + "\n")
    # a row for each ratio in three bands, as the model bench finds them: the oscillator bench's band
    # (N - 5) in the middle, the others with other gains
    steps = ["n,band,vctrl,v_a,v_b,f_a,f_b,kvco"]
    for n in RATIOS:
        f = n * 250e6
        for band, vc, kv in ((n - 6, 0.45, 1.9e9), (n - 5, 0.30, 2.4e9 if wire2 else 2.5e9), (n - 4, 0.20, 3.1e9)):
            steps.append(f"{n},{band},{vc:.5f},{vc - 0.01:.5f},{vc + 0.01:.5f},{f - kv * 0.01:.7e},{f + kv * 0.01:.7e},{kv:.6e}")
    write(os.path.join(d, "params", "kvco_steps.csv"), "\n".join(steps) + "\n")


def loop(top, corner, wire2):
    d = os.path.join(top, "spec", "loop", corner)
    lost = wire2 and corner == "ff_cold"
    log = ["[loop] band search ...", "band = 11", "vpre = 0.3", "kvco_ghz_per_v = 2.4", "icp_ua = 52.0",
           f"run_end = {2 if lost else 1}", "lost_ns = 80.0" if lost else f"settle_ns = {160 + (10 if wire2 else 0)}",
           "wander_ps = 3.9", f"static_phase_ps = {5.5 + (1 if wire2 else 0)}", "c1_drift_mv_per_us = 0.1",
           f"static_phase_balance_ps = {5.0 + (1 if wire2 else 0)}", "tail_ps = 0.5", "fout_ppm = 30",
           f"spur_dbc = {-80 + (3 if wire2 else 0)}", f"power_mw = {1.875 + (0.02 if wire2 else 0)}", "bench_cpu_s = 3000"]
    write(os.path.join(d, "command.log"), "\n".join(log) + "\n")


def mismatch(top, wire2):
    d = os.path.join(top, "spec", "mismatch", "tt")
    log = ["note: seed 1: ..."]
    static, dev, stops = {}, {}, {}
    for s in range(0, 21):
        static[s] = (-3.5 if wire2 else 3.0) * (s - 8)
        dev[s] = 0.0 if s == 0 else (7 * s) % 23 + (5 if wire2 else 0)
        stops[s] = 1 if (wire2 and s == 4) else 0
        for name, v in (("static_phase_ps", static[s]), ("icp_up_ua", 52 + 0.1 * s), ("icp_dn_ua", 52 - 0.1 * s),
                        ("ring_stops", stops[s]), ("cpu_s", 200)):
            log.append(f"seed_{s}_{name} = {v}")
        log.append(f"seed_{s}_icp_dev_pct = {dev[s]}")
    seeds = range(1, 21)
    log += ["seeds = 20", "sigma_mv = 15.0", "jobs = 4", "cpu_s = 5000",
            f"static_phase_nominal_ps = {static[0]}", "icp_up_nominal_ua = 52", "icp_dn_nominal_ua = 52",
            f"static_phase_ps = {max(abs(static[s]) for s in seeds)}",
            f"ring_stops = {sum(stops[s] for s in seeds)}", f"icp_dev_pct = {max(dev[s] for s in seeds)}"]
    write(os.path.join(d, "command.log"), "\n".join(log) + "\n")


def run(top, wire2):
    values = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        scale = CORNERS[corner][0]
        vco(top, corner, wire2)
        model(top, corner, wire2)
        # the rows' figures as the benches printed them (bandwidth_least below 4 MHz at ss_hot in both runs)
        bw = {"tt": 7.6, "ss_hot": 6.0, "ff_cold": 8.0}[corner] - (0.2 if wire2 else 0)
        values += [f"band_low,{corner},{scale * (0.99 if wire2 else 1):.4f},GHz,schematic",
                   f"supply_pushing_lock,{corner},{0.10 if wire2 else 0.09:.4f},%/%,schematic",
                   f"bandwidth_least,{corner},{bw - 2.5:.4f},MHz,schematic"]
        if not (wire2 and corner == "ss_hot"):
            loop(top, corner, wire2)
            values += [f"lock_corners,{corner},3.9,ps,schematic",
                       f"static_phase_error,{corner},{5.5 + (1 if wire2 else 0)},ps,schematic"]
    mismatch(top, wire2)
    values.append(f"mismatch_pump_current,tt,{27 if wire2 else 22},%,schematic")
    write(os.path.join(top, "spec", "values.csv"), "\n".join(values) + "\n")
    # the sign-off's words on every row, as `signoff run` leaves them: report.json (a binding row's item, a
    # stretch row's note) and spec/table.md (its Status column, each row by its about): bandwidth_least
    # missed in both runs, mismatch_pump_current missed at 2x, lock_corners failed at 2x (the loop bench at
    # ss_hot left no figure), every other row with a figure met, every row without one not measured
    measured = {line.split(",")[0] for line in values[1:]}
    missed = {"bandwidth_least"} | ({"mismatch_pump_current", "lock_corners"} if wire2 else set())
    items, notes, table = [], [], ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
                                   "|---|---|---|---|---|---|---|---|"]
    for row in LIMITS["spec"]:
        name = row["name"]
        word = "not measured" if name not in measured else "missed on the schematic" if name in missed else \
            "met on the schematic"
        text = ("loop at ss_hot: timed out after 90 minutes (test case)" if name == "lock_corners" and wire2
                else "no figure (test case)" if name not in measured else "test case")
        if row.get("stretch"):
            notes.append(f"stretch row {name}, {word}: {text}")
        else:
            items.append({"name": name, "status": "fail" if name in missed or name not in measured else "pass",
                          "text": text})
        title = (row.get("about") or name).replace("|", "\\|")
        table.append(f"| {title} | test case | {'-' if name not in measured else 'test case'} | {row.get('unit', '')} "
                     f"| tt | - | - | {word}{' (stretch)' if row.get('stretch') else ''} |")
    report = {"verdict": "FAIL" if wire2 else "OPEN", "name": "avrin",
              "checks": {"spec": {"status": "fail", "items": items, "notes": notes}}}
    write(os.path.join(top, "report.json"), json.dumps(report) + "\n")
    write(os.path.join(top, "spec", "table.md"), "\n".join(table) + "\n")
    if wire2:
        write(os.path.join(top, "datasheet_run.txt"), "make wire2x on commit 0000000 (test case)\n")


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "quantities")
    run(os.path.join(out, "run_1x"), False)
    run(os.path.join(out, "run_2x"), True)
    print(f"wrote {out}/run_1x and run_2x")
