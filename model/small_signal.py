"""Avrin small-signal loop figures from a model parameter folder (model, from block runs on transistors).

The folder (blocks.txt, osc_curves.csv, pump_dc.csv; pump_dc_m.csv where a pump follows the ratio) is what the model bench's block
runs write (benches/lib/model_blocks.tcl, whose write_params gives the format). The loop is model/loop_design.py's: G = icp kvco Z / (N s) with kvco in
Hz/V (G = icp Kv Z / (2 pi N s) with Kv in rad/s/V), Z the filter as built (r1, c1, c2, r3, c3 of
blocks.txt) with the capacitance that the vco presents on vctrl (cvar_f at the lock point) beside C3;
bandwidth = the -3 dB frequency of the closed-loop phase transfer, peaking = its largest gain in dB
(loop_design.figures).

A case is a ratio N (10, 12, 14, 16, 18: N = 2M) and a band whose curve holds N x 250 MHz inside
v_lo..v_hi. Its lock point is the lowest control voltage where the curve rises through the target
(linear between rows); there kvco is the curve's local slope (a least-squares parabola through the rows
within KV_HALF of it, KV_MIN rows at least), icp the mean of the pump's up and dn currents at the ratio
M = N / 2 (pump_dc_m.csv where the folder has it; otherwise pump_dc.csv's at every M: the pump has no
ratio input) and cvar the capacitance
on vctrl (both linear between rows).
  bw_mhz      N = 16 in the band that the logic's search picks (blocks.txt's search_band: the model bench
              runs benches/lib/fixture.tcl's band_choice, the logic's rule and numbers of
              rtl/avrin_params.svh, on these curves at vmid; this script does not repeat the search)
  bw_min_mhz  least over every case;  bw_max_mhz  greatest;  peaking_db  greatest
Every printed line says "model"; the figures' worst cases give N, band, vctrl, kvco, icp; a table of
every case follows.

Usage: python3 model/small_signal.py FOLDER
       python3 model/small_signal.py --design FOLDER FOLDER FOLDER [--r3c3 fixed|scaled]
           (the three corners' folders; searches R1, C1, C2 for the largest margin, below)
       python3 model/small_signal.py --selftest
Only numpy.
"""
import argparse
import math
import os
import shutil
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_design as ld  # noqa: E402

FREF = 250e6
RATIOS = (10, 12, 14, 16, 18)
N_SEARCH = 16          # bw_mhz: the specification's typical ratio (4 GHz)
KV_HALF = 0.03         # V: the rows within 30 mV of the lock point give its slope (the curves' rows are
                       # 10 to 35 mV apart, the two passes' interleaved; the varactor's tanh about 0.12 V wide)
KV_MIN = 4             # rows at least in that fit (the nearest, where fewer lie within KV_HALF)
BLOCK_KEYS = ("vdd", "v_lo", "v_hi", "r1", "c1", "c2", "r3", "c3", "search_band")
# (and the pump's table: pump_dc_m.csv's at the case's M = N / 2 where the folder has that file)
# Limits the design search aims at (the specification's, signoff/avrin.limits.toml)
BW_TYP = (7.2e6, 8.8e6)        # bandwidth_typical, tt, N = 16 in the searched band
BW_LEAST, BW_MOST, PEAK_MAX = 4e6, 20e6, 1.5
TYP_HOLD = 0.2e6               # --design: the typical bandwidth held within this of 8 MHz


class ParamError(ValueError):
    """A parameter folder that is missing, garbled or incomplete."""


# ---- reading the folder ---------------------------------------------------------------------------

def read_blocks(path):
    """blocks.txt: `key = value` lines ('#' comments); every value a finite number but corner's."""
    if not os.path.isfile(path):
        raise ParamError(f"{path}: missing")
    out = {}
    with open(path) as fh:
        for k, line in enumerate(fh, 1):
            s = line.strip()
            if not s or s.startswith("#"):
                continue
            parts = [p.strip() for p in s.split("=")]
            if len(parts) != 2 or not parts[0] or not parts[1]:
                raise ParamError(f"{path}:{k}: not `key = value`: {s}")
            key, val = parts
            if key in out:
                raise ParamError(f"{path}:{k}: {key} given twice")
            if key == "corner":
                out[key] = val
                continue
            try:
                x = float(val)
            except ValueError:
                raise ParamError(f"{path}:{k}: {key} = {val} is not a number") from None
            if not math.isfinite(x):
                raise ParamError(f"{path}:{k}: {key} = {val} is not finite")
            out[key] = x
    return out


def read_csv(path, header):
    """Rows of finite numbers under the exact header; an error on anything else."""
    if not os.path.isfile(path):
        raise ParamError(f"{path}: missing")
    with open(path) as fh:
        lines = [ln.strip() for ln in fh if ln.strip() and not ln.startswith("#")]
    if not lines or lines[0] != ",".join(header):
        raise ParamError(f"{path}: header is not {','.join(header)}")
    rows = []
    for k, ln in enumerate(lines[1:], 2):
        parts = ln.split(",")
        if len(parts) != len(header):
            raise ParamError(f"{path}: row {k} has {len(parts)} fields, not {len(header)}")
        try:
            r = [float(p) for p in parts]
        except ValueError:
            raise ParamError(f"{path}: row {k} is not numbers: {ln}") from None
        if not all(math.isfinite(x) for x in r):
            raise ParamError(f"{path}: row {k} is not finite: {ln}")
        rows.append(r)
    if not rows:
        raise ParamError(f"{path}: no rows")
    return np.array(rows)


def read_folder(folder):
    """The parameter folder as a dict: blocks (dict), curves {band: (v, f, cvar) arrays}, pump (v, iup, idn)."""
    blocks = read_blocks(os.path.join(folder, "blocks.txt"))
    for k in BLOCK_KEYS:
        if k not in blocks:
            raise ParamError(f"{folder}/blocks.txt: no {k}")
    for k in ("r1", "c1", "c2", "r3", "c3", "vdd"):
        if not blocks[k] > 0:
            raise ParamError(f"{folder}/blocks.txt: {k} = {blocks[k]} is not positive")
    if not blocks["v_lo"] < blocks["v_hi"]:
        raise ParamError(f"{folder}/blocks.txt: v_lo is not below v_hi")
    osc = read_csv(os.path.join(folder, "osc_curves.csv"), ("band", "vctrl", "f_hz", "cvar_f"))
    curves = {}
    for band in np.unique(osc[:, 0]):
        if band != int(band) or not 0 <= band <= 15:
            raise ParamError(f"{folder}/osc_curves.csv: band {band} is not a code 0..15")
        r = osc[osc[:, 0] == band]
        v, f, c = r[:, 1], r[:, 2], r[:, 3]
        if len(v) < KV_MIN or np.any(np.diff(v) <= 0):
            raise ParamError(f"{folder}/osc_curves.csv: band {int(band)}: fewer than {KV_MIN} rows or vctrl not ascending")
        if np.any(f <= 0) or np.any(c < 0):
            raise ParamError(f"{folder}/osc_curves.csv: band {int(band)}: a frequency not positive or a capacitance negative")
        curves[int(band)] = (v, f, c)
    pump8 = check_pump(read_csv(os.path.join(folder, "pump_dc.csv"), ("vout", "i_up", "i_dn")), blocks, f"{folder}/pump_dc.csv")
    lag = read_lag(folder)
    steps = read_steps(folder)
    pump = {}
    mfile = os.path.join(folder, "pump_dc_m.csv")
    if not os.path.exists(mfile):
        # the pump has no ratio input: the same table at every ratio
        return {"folder": folder, "blocks": blocks, "curves": curves, "pump": {m: pump8 for m in range(5, 10)},
                "pump8": pump8, "lag": lag, "steps": steps}
    pm = read_csv(mfile, ("m", "vout", "i_up", "i_dn"))
    for m in np.unique(pm[:, 0]):
        if m != int(m) or not 5 <= m <= 9:
            raise ParamError(f"{folder}/pump_dc_m.csv: ratio {m} is not one of 5..9")
        pump[int(m)] = check_pump(pm[pm[:, 0] == m][:, 1:], blocks, f"{folder}/pump_dc_m.csv, M = {int(m)}")
    return {"folder": folder, "blocks": blocks, "curves": curves, "pump": pump, "pump8": pump8, "lag": lag, "steps": steps}


STEP_VTOL = 2e-3       # V: a held pair's control within this of the case's own lock point


def read_steps(folder):
    """kvco_steps.csv (n, band, vctrl, v_a, v_b, f_a, f_b, kvco: the gain at each lock point by held steps,
    benches/lib/model_blocks.tcl's job_kvsteps) as {(n, band): row dict}; None where the folder has none
    (the curve's local slope is then the gain, and the report says so). The gain is checked against its
    pair: kvco = (f_b - f_a) / (v_b - v_a) within 1e-4."""
    path = os.path.join(folder, "kvco_steps.csv")
    if not os.path.exists(path):
        return None
    rows = read_csv(path, ("n", "band", "vctrl", "v_a", "v_b", "f_a", "f_b", "kvco"))
    out = {}
    for r in rows:
        n, band, vc, va, vb, fa, fb, kv = r
        key = (int(n), int(band))
        if key in out or n != int(n) or band != int(band):
            raise ParamError(f"{path}: N {n}, band {band}: not a case once")
        if not (vb > va and fb > fa and kv > 0 and va - 1e-9 <= vc <= vb + 1e-9):
            raise ParamError(f"{path}: N {int(n)}, band {int(band)}: not a rising pair around its control")
        if abs((fb - fa) / (vb - va) / kv - 1) > 1e-4:
            raise ParamError(f"{path}: N {int(n)}, band {int(band)}: kvco {kv:.6g} is not its pair's chord")
        out[key] = {"vctrl": vc, "v_a": va, "v_b": vb, "f_a": fa, "f_b": fb, "kvco": kv}
    return out


def read_lag(folder):
    """kvco_ac.csv (band, vctrl, w_cm, f_hz, d_re, d_im: the control path's transfer D(f) = Kvco(f) / Kvco(0)
    on a vctrl grid, benches/lib/model_blocks.tcl's job_kac) as {band: (v, w_cm, f, D[v, f])}; None where
    the folder has no such file (the lag is then left out, and the report says so). Every band's grid the
    same frequencies, vctrl ascending, D near 1 at the lowest frequency."""
    path = os.path.join(folder, "kvco_ac.csv")
    if not os.path.exists(path):
        return None
    rows = read_csv(path, ("band", "vctrl", "w_cm", "f_hz", "d_re", "d_im"))
    out = {}
    for band in np.unique(rows[:, 0]):
        if band != int(band) or not 0 <= band <= 15:
            raise ParamError(f"{path}: band {band} is not a code 0..15")
        r = rows[rows[:, 0] == band]
        vs = np.unique(r[:, 1])
        fs = None
        d = []
        w = []
        for v in vs:
            q = r[r[:, 1] == v]
            if fs is None:
                fs = q[:, 3]
            if len(q) != len(fs) or np.any(q[:, 3] != fs) or np.any(np.diff(fs) <= 0) or np.any(fs <= 0):
                raise ParamError(f"{path}: band {int(band)}, {v} V: the frequencies are not the grid's, ascending")
            if np.any(q[:, 2] != q[0, 2]) or not 0 <= q[0, 2] <= 1:
                raise ParamError(f"{path}: band {int(band)}, {v} V: w_cm not one value within 0..1")
            dd = q[:, 4] + 1j * q[:, 5]
            if abs(dd[0] - 1) > 0.01:
                raise ParamError(f"{path}: band {int(band)}, {v} V: D at {fs[0]:.3g} Hz is {dd[0]:.4f}, not near 1")
            d.append(dd)
            w.append(q[0, 2])
        if len(vs) < 2:
            raise ParamError(f"{path}: band {int(band)}: fewer than 2 vctrl points")
        out[int(band)] = (vs, np.array(w), fs, np.array(d))
    return out


def lag_at(lag, band, vc):
    """(w_cm, f, D) of band BAND at vctrl VC: linear between the grid's points (flat beyond them)."""
    if band not in lag:
        raise ParamError(f"kvco_ac.csv has no band {band}")
    vs, w, fs, d = lag[band]
    x = min(max(vc, vs[0]), vs[-1])
    j = int(np.clip(np.searchsorted(vs, x) - 1, 0, len(vs) - 2))
    t = (x - vs[j]) / (vs[j + 1] - vs[j])
    return float(w[j] + t * (w[j + 1] - w[j])), fs, d[j] + t * (d[j + 1] - d[j])


def lag_on(lag_f, lag_d, f):
    """D on the frequencies F: linear in log f between the measured points, 1 below them (DC), the last
    point's beyond them."""
    x = np.log(f)
    xf = np.log(lag_f)
    re = np.interp(x, xf, lag_d.real, left=1.0, right=lag_d.real[-1])
    im = np.interp(x, xf, lag_d.imag, left=0.0, right=lag_d.imag[-1])
    return re + 1j * im


def loop_figures(icp, kv, n, r1, c1, c2, r3, c3, lag=None):
    """loop_design.figures (bw, peaking, phase margin, crossover) with the open loop times D(f) (LAG: (f, D)
    arrays, or None for none): Kvco(s) = kvco D(s)."""
    if lag is None:
        return ld.figures(icp, kv, n, r1, c1, c2, r3, c3)
    num, den = ld.polys(icp, kv, n, r1, c1, c2, r3, c3)
    f = np.logspace(4, 10, 6001)
    s = 2j * np.pi * f
    g = num(s) / den(s) * lag_on(lag[0], lag[1], f)
    bw, peak, fc = ld.sweep_figures(f, g)
    pm = 180 + math.degrees(np.angle(np.interp(math.log(fc), np.log(f), g.real) + 1j * np.interp(math.log(fc), np.log(f), g.imag)))
    return bw, peak, pm, fc


def check_pump(rows, blocks, what):
    """(vout, i_up, i_dn) arrays of a pump table, ascending over v_lo..v_hi at least, currents positive."""
    pv = rows[:, 0]
    if len(pv) < 2 or np.any(np.diff(pv) <= 0):
        raise ParamError(f"{what}: vout not ascending")
    if pv[0] > blocks["v_lo"] + 1e-9 or pv[-1] < blocks["v_hi"] - 1e-9:
        raise ParamError(f"{what}: vout {pv[0]} .. {pv[-1]} V does not cover v_lo..v_hi")
    if np.any(rows[:, 1:] <= 0):
        raise ParamError(f"{what}: a current is not positive")
    return (pv, rows[:, 1], rows[:, 2])


# ---- one case ------------------------------------------------------------------------------------

def local_slope(v, f, x, half=KV_HALF, nmin=KV_MIN):
    """df/dv at x: a least-squares parabola through the rows within `half` of x (the nmin nearest if
    fewer), its derivative at x. Exact for a straight line and for a parabola."""
    d = np.abs(v - x)
    idx = np.nonzero(d <= half)[0]
    if len(idx) < nmin:
        idx = np.argsort(d)[:nmin]
    if len(idx) < 3:
        raise ParamError("fewer than 3 rows for a slope")
    a = np.polyfit(v[idx] - x, f[idx], 2)
    return float(a[1])


def lock_vctrl(v, f, ft):
    """The lowest vctrl where f rises through ft (linear between rows), or None if the band does not hold it."""
    for i in range(len(v) - 1):
        if f[i] <= ft <= f[i + 1] and f[i + 1] > f[i]:
            return float(v[i] + (ft - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i]))
    return None


def case(p, n, band, values=None):
    """The case (N, band) of folder p at its lock point, with the filter VALUES (r1 c1 c2 r3 c3; the
    folder's own by default): a dict, or None where the band's curve does not hold N x FREF."""
    b = p["blocks"]
    v, f, c = p["curves"][band]
    ft = n * FREF
    vc = lock_vctrl(v, f, ft)
    if vc is None:
        return None
    kv_curve = local_slope(v, f, vc)
    kv = kv_curve
    if p.get("steps") is not None:
        st = p["steps"].get((n, band))
        if st is None:
            raise ParamError(f"kvco_steps.csv has no held pair for N {n}, band {band}")
        if abs(st["vctrl"] - vc) > STEP_VTOL:
            raise ParamError(f"kvco_steps.csv: N {n}, band {band}: the pair's control {st['vctrl']:.4f} V is not the "
                             f"lock point {vc:.4f} V")
        kv = st["kvco"]
    if not kv > 0:
        raise ParamError(f"band {band}, N {n}: the gain at {vc:.4f} V is {kv:.3g} Hz/V, not positive")
    if n % 2 or n // 2 not in p["pump"]:
        raise ParamError(f"N {n}: the pump has no table at M = {n / 2:g} (pump_dc_m.csv)")
    pv, iu, idn = p["pump"][n // 2]
    icp = 0.5 * (float(np.interp(vc, pv, iu)) + float(np.interp(vc, pv, idn)))
    cvar = float(np.interp(vc, v, c))
    lag, w_cm = None, None
    if p.get("lag") is not None:
        w_cm, lf, ldd = lag_at(p["lag"], band, vc)
        lag = (lf, ldd)
    vals = values if values is not None else {k: b[k] for k in ("r1", "c1", "c2", "r3", "c3")}
    bw, pk, pm, fc = loop_figures(icp, kv, n, vals["r1"], vals["c1"], vals["c2"], vals["r3"], vals["c3"] + cvar, lag)
    return {"n": n, "band": band, "vctrl": vc, "kvco": kv, "icp": icp, "cvar": cvar,
            "bw": bw, "peak": pk, "pm": pm, "fc": fc, "gain": icp * kv / n, "lag": lag, "w_cm": w_cm,
            "kvco_curve": kv_curve}


def all_cases(p, values=None):
    """Every (N, band) whose band holds N x FREF, in order of N, then band."""
    out = []
    for n in RATIOS:
        for band in sorted(p["curves"]):
            cs = case(p, n, band, values)
            if cs is not None:
                out.append(cs)
    return out


def pick(cases, key, most):
    """The case with the greatest (most) or least KEY; the first of equals. An error on no case."""
    if not cases:
        raise ParamError("no band holds any N x 250 MHz: no case")
    best = cases[0]
    for cs in cases[1:]:
        if (cs[key] > best[key]) if most else (cs[key] < best[key]):
            best = cs
    return best


def figures(p, values=None):
    """dict of the figures and their cases: typ (N = 16 in the searched band), least, most, peaking, cases."""
    cases = all_cases(p, values)
    band = p["blocks"]["search_band"]
    if band != int(band) or int(band) not in p["curves"]:
        raise ParamError(f"search_band {band} has no curve in osc_curves.csv")
    typ = case(p, N_SEARCH, int(band), values)
    if typ is None:
        raise ParamError(f"the searched band {int(band)} does not hold {N_SEARCH} x 250 MHz inside v_lo..v_hi")
    return {"typ": typ, "least": pick(cases, "bw", False), "most": pick(cases, "bw", True),
            "peaking": pick(cases, "peak", True), "cases": cases}


def describe(cs):
    out = (f"N {cs['n']}, band {cs['band']}, vctrl {cs['vctrl']:.4f} V, kvco {cs['kvco'] / 1e9:.3f} GHz/V, "
           f"icp {cs['icp'] * 1e6:.2f} uA, cvar {cs['cvar'] * 1e15:.1f} fF")
    if abs(cs.get("kvco_curve", cs["kvco"]) / cs["kvco"] - 1) > 1e-9:
        out += f" (held steps; the curve's local slope {cs['kvco_curve'] / 1e9:.3f})"
    if cs.get("lag") is not None:
        d = lag_on(cs["lag"][0], cs["lag"][1], np.array([10e6]))[0]
        out += f", gates' lag w_cm {cs['w_cm']:.3f}, D(10 MHz) {abs(d):.4f} at {math.degrees(np.angle(d)):+.2f} deg"
    return out


def report(p):
    b = p["blocks"]
    fig = figures(p)
    corner = b.get("corner", "?")
    print(f"bw_mhz = {fig['typ']['bw'] / 1e6:.4f} (model)")
    print(f"bw_min_mhz = {fig['least']['bw'] / 1e6:.4f} (model)")
    print(f"bw_max_mhz = {fig['most']['bw'] / 1e6:.4f} (model)")
    print(f"peaking_db = {fig['peaking']['peak']:.4f} (model)")
    print(f"model bw_mhz at {corner}: the searched band at N {N_SEARCH}: {describe(fig['typ'])}")
    print(f"model bw_min_mhz at {corner}: {describe(fig['least'])}")
    print(f"model bw_max_mhz at {corner}: {describe(fig['most'])}")
    print(f"model peaking_db at {corner}: {describe(fig['peaking'])}")
    if p.get("steps") is None:
        print(f"model at {corner}: the folder has no kvco_steps.csv: each case's gain is its curve's local slope")
    else:
        print(f"model at {corner}: each case's gain from held steps at its lock point (kvco_steps.csv: the oscillator held "
              f"at two controls either side, transistors)")
    if p.get("lag") is None:
        print(f"model at {corner}: the folder has no kvco_ac.csv: the gates' lag (Kvco(s)) is left out of these figures")
    else:
        print(f"model at {corner}: Kvco(s) = kvco D(s), D the control path's transfer at each lock point (kvco_ac.csv: .ac of "
              f"the varactor and cap_bank cells, transistors), in the open loop of every case")
    gains = [cs["gain"] for cs in fig["cases"]]
    print(f"model loop gain icp kvco / N over the {len(gains)} cases: {min(gains):.4g} to {max(gains):.4g} A Hz/V, "
          f"a ratio of {max(gains) / min(gains):.2f}")
    print(f"model parameters ({corner}, block runs on transistors): filter r1 {b['r1']:.5g} Ohm, c1 {b['c1'] * 1e12:.4g} pF, "
          f"c2 {b['c2'] * 1e12:.4g} pF, r3 {b['r3']:.5g} Ohm, c3 {b['c3'] * 1e15:.4g} fF; vmid "
          f"{b.get('vmid', float('nan')):.4f} V, control range {b['v_lo']:.3f} to {b['v_hi']:.3f} V; "
          f"bands measured {', '.join(str(k) for k in sorted(p['curves']))}")
    pv, iu, idn = p["pump8"]
    mid = 0.5 * (b["v_lo"] + b["v_hi"])
    icp8 = 0.5 * (float(np.interp(mid, pv, iu)) + float(np.interp(mid, pv, idn)))

    def ps(key, scale):
        return f"{b[key] * scale:.4g}" if key in b else "(none)"
    print(f"model parameters ({corner}, block runs on transistors): icp {icp8 * 1e6:.2f} uA at M 8 and mid control; "
          f"PFD delay {ps('t_pfd_dly', 1e12)} ps, reset pulse {ps('t_pfd_rst', 1e12)} ps, wide threshold "
          f"{ps('t_wide', 1e12)} ps, reset charge {ps('q_rst', 1e15)} fC; divider delay {ps('t_div', 1e12)} ps; "
          f"hold switch {ps('r_hold', 1)} Ohm; pushing {ps('pushing_pct', 1)} %/% in band {ps('push_band', 1)}")
    print("model cases (N, band, lock vctrl, kvco, icp, cvar, bandwidth, peaking, phase margin):")
    for cs in fig["cases"]:
        print(f"model case: {describe(cs)}, bw {cs['bw'] / 1e6:.3f} MHz, peaking {cs['peak']:.3f} dB, "
              f"pm {cs['pm']:.1f} deg")
    return fig


# ---- the filter design search (--design) -----------------------------------------------------------

def bw_peak_fast(icp, kv, n, r1, c1, c2, r3, c3, lag=None, f=np.logspace(4.5, 9.5, 1001)):
    """Bandwidth and peaking as loop_figures defines them, on a coarser grid (the search only)."""
    num, den = ld.polys(icp, kv, n, r1, c1, c2, r3, c3)
    s = 2j * np.pi * f
    g = num(s) / den(s)
    if lag is not None:
        g = g * lag_on(lag[0], lag[1], f)
    hdb = 20 * np.log10(np.abs(g / (1 + g)))
    ipk = int(hdb.argmax())
    below = np.nonzero(hdb[ipk:] < -3.0103)[0]
    if len(below) == 0:
        return float("inf"), float(hdb.max())
    i = ipk + int(below[0])
    x0, x1, y0, y1 = math.log(f[i - 1]), math.log(f[i]), hdb[i - 1], hdb[i]
    return math.exp(x0 + (-3.0103 - y0) * (x1 - x0) / (y1 - y0)), float(hdb.max())


def design_cases(folders):
    """Per corner: its scales, its nominal filter, and its cases' (N, band, icp, kvco, cvar), plus the
    typical case (tt: N = 16 in the searched band)."""
    out = []
    for p in folders:
        b = p["blocks"]
        for k in ("rscale", "cscale"):
            if k not in b:
                raise ParamError(f"{p['folder']}/blocks.txt: no {k} (needed by --design)")
        fig = figures(p)
        nominal = {k: b[k] / (b["rscale"] if k[0] == "r" else b["cscale"]) for k in ("r1", "c1", "c2", "r3", "c3")}
        out.append({"corner": b.get("corner"), "rs": b["rscale"], "cs": b["cscale"], "nominal": nominal,
                    "cases": fig["cases"], "typ": fig["typ"]})
    if sum(1 for d in out if d["corner"] == "tt") != 1:
        raise ParamError("--design needs exactly one folder of corner tt")
    return out


def margins(dcs, r1, c1, c2, r3, c3):
    """Figures and margins of a nominal filter over the corners: each margin a share, 1 the best
    (typical: 1 - |bw - 8 MHz| / 0.8 MHz; least: 1 - 4 MHz / bw_min; most: 1 - bw_max / 20 MHz;
    peaking: 1 - peak / 1.5 dB); the least of them, and the figures."""
    bws, pks, typ = [], [], None
    for d in dcs:
        vals = (r1 * d["rs"], c1 * d["cs"], c2 * d["cs"], r3 * d["rs"], c3 * d["cs"])
        for cs in d["cases"]:
            bw, pk = bw_peak_fast(cs["icp"], cs["kvco"], cs["n"], *vals[:4], vals[4] + cs["cvar"], cs.get("lag"))
            bws.append(bw)
            pks.append(pk)
        if d["corner"] == "tt":
            t = d["typ"]
            typ = bw_peak_fast(t["icp"], t["kvco"], t["n"], *vals[:4], vals[4] + t["cvar"], t.get("lag"))[0]
    mid, half = 0.5 * (BW_TYP[0] + BW_TYP[1]), 0.5 * (BW_TYP[1] - BW_TYP[0])
    m = {"typical": 1 - abs(typ - mid) / half, "least": 1 - BW_LEAST / min(bws),
         "most": 1 - max(bws) / BW_MOST, "peaking": 1 - max(pks) / PEAK_MAX}
    return min(m.values()), m, {"bw_typ": typ, "bw_min": min(bws), "bw_max": max(bws), "peak": max(pks)}


def design(dcs, r3c3="fixed"):
    """Search nominal R1, C1, C2 (R3, C3 fixed at the folders' nominal, or scaled: R3 with R1 and C3 with
    C2): the typical bandwidth held within TYP_HOLD of 8 MHz (a quarter of its window; beyond it the
    score falls by what its margin lacks), then the largest least margin of the other three rows (least,
    most, peaking). A least of all four shares put the typical bandwidth at the edge of its window
    wherever the least bandwidth bound (8.6 MHz on the folders of 5a5886f), where the ring's gain moving
    by a few % would take it out. A log grid, then a coordinate search from its five best."""
    nom = dcs[0]["nominal"]
    for d in dcs[1:]:
        for k, v in d["nominal"].items():
            if abs(v / nom[k] - 1) > 1e-6:
                raise ParamError(f"--design: the corners' folders hold different nominal filters ({k})")

    def score(x):
        r1, c1, c2 = np.exp(x)
        r3 = nom["r3"] * (r1 / nom["r1"] if r3c3 == "scaled" else 1)
        c3 = nom["c3"] * (c2 / nom["c2"] if r3c3 == "scaled" else 1)
        m = margins(dcs, r1, c1, c2, r3, c3)[1]
        hold = 1 - TYP_HOLD / (0.5 * (BW_TYP[1] - BW_TYP[0]))
        return min(m["least"], m["most"], m["peaking"]) - max(0.0, hold - m["typical"]), (r1, c1, c2, r3, c3)

    # a log grid (the score, a least of four margins, has ridges: a search from one start can stop on one)
    grid = []
    for r1 in np.geomspace(1.5e3, 12e3, 13):
        for c1 in np.geomspace(20e-12, 200e-12, 13):
            for ratio in (20.0, 35.0, 50.0, 80.0, 120.0, 180.0):
                x = np.log([r1, c1, c1 / ratio])
                s, v = score(x)
                grid.append((s, x, v))
    grid.sort(key=lambda g: -g[0])
    # then a coordinate search from each of the five best grid points; the best end
    best = (-np.inf, None, None)
    for start in grid[:5]:
        cur = start
        x = start[1]
        step = 0.2
        while step > 0.005:
            moved = False
            for i in range(3):
                for sgn in (1, -1):
                    y = x.copy()
                    y[i] += sgn * step
                    s, v = score(y)
                    if s > cur[0]:
                        cur, x, moved = (s, y, v), y, True
            if not moved:
                step /= 2
        if cur[0] > best[0]:
            best = cur
    return best[2]


def design_report(folders, r3c3):
    dcs = design_cases(folders)
    nom = dcs[0]["nominal"]
    cur = margins(dcs, nom["r1"], nom["c1"], nom["c2"], nom["r3"], nom["c3"])
    vals = design(dcs, r3c3)
    new = margins(dcs, *vals)
    for title, (least, m, figs), v in (("the filter as built", cur, [nom[k] for k in ("r1", "c1", "c2", "r3", "c3")]),
                                       (f"the search's best (R3, C3 {r3c3})", new, vals)):
        print(f"model design, {title}: R1 {v[0] / 1e3:.3f} k, C1 {v[1] * 1e12:.2f} p, C2 {v[2] * 1e12:.3f} p, "
              f"R3 {v[3] / 1e3:.3f} k, C3 {v[4] * 1e15:.1f} f (nominal, times each corner's rscale, cscale)")
        print(f"model design, {title}: bandwidth at tt {figs['bw_typ'] / 1e6:.3f} MHz, least {figs['bw_min'] / 1e6:.3f} "
              f"MHz, most {figs['bw_max'] / 1e6:.3f} MHz, peaking {figs['peak']:.3f} dB over "
              f"{', '.join(d['corner'] for d in dcs)}; margins typical {m['typical']:.3f}, least {m['least']:.3f}, "
              f"most {m['most']:.3f}, peaking {m['peaking']:.3f} (least {least:.3f}; below 0 a limit is missed)")
    # the new filter's figures by loop_design.figures, corner by corner
    for d in dcs:
        s = (d["rs"], d["cs"], d["cs"], d["rs"], d["cs"])
        v = [a * b for a, b in zip(vals, s)]
        cases = []
        for cs in d["cases"]:
            bw, pk, pm, fc = loop_figures(cs["icp"], cs["kvco"], cs["n"], *v[:4], v[4] + cs["cvar"], cs.get("lag"))
            cases.append((bw, pk, cs))
        lo = min(cases, key=lambda t: t[0])
        hi = max(cases, key=lambda t: t[0])
        pk = max(cases, key=lambda t: t[1])
        print(f"model design at {d['corner']}: bandwidth {lo[0] / 1e6:.3f} MHz ({describe(lo[2])}) to "
              f"{hi[0] / 1e6:.3f} MHz ({describe(hi[2])}); peaking {pk[1]:.3f} dB ({describe(pk[2])})")


# ---- selftest --------------------------------------------------------------------------------------

def synthetic(bands, r1, c1, c2=1e-18, r3=1e-3, c3=1e-18, cvar=1e-21, icp=100e-6, search_band=None, v=None,
              per_m=True):
    """A folder in memory: BANDS {band: (f at 0.35 V, slope Hz/V, curvature Hz/V^2)}, a flat pump of ICP
    at M = 8 and ICP x 8 / M at the other ratios (the pump's law; ICP at every ratio if not PER_M)."""
    v = np.linspace(0.15, 0.55, 21) if v is None else v
    curves = {}
    for band, (f0, k, q) in bands.items():
        curves[band] = (v.copy(), f0 + k * (v - 0.35) + q * (v - 0.35) ** 2, np.full_like(v, cvar))
    pv = np.linspace(0.1, 0.6, 11)
    blocks = {"corner": "tt", "vdd": 0.7, "v_lo": 0.15, "v_hi": 0.55, "r1": r1, "c1": c1, "c2": c2, "r3": r3,
              "c3": c3, "search_band": min(bands) if search_band is None else search_band, "rscale": 1.0, "cscale": 1.0}
    law = {m: (8 / m if per_m else 1.0) for m in (5, 6, 7, 8, 9)}
    pump = {m: (pv, np.full_like(pv, icp * law[m]), np.full_like(pv, icp * law[m])) for m in law}
    return {"folder": "(synthetic)", "blocks": blocks, "curves": curves, "pump": pump, "pump8": pump[8]}


def selftest(root):
    fails = 0

    def check(name, cond):
        nonlocal fails
        print(f"model selftest {'ok  ' if cond else 'FAIL'} {name}")
        fails += 0 if cond else 1

    # a second-order loop (C2, C3, cvar -> 0, R3 -> 0) on a straight curve of 3 GHz/V through 4 GHz at
    # 0.35 V: zeta = 1/sqrt(2) at fn = 2 MHz for N = 16 gives bw 2.058 fn and 2.10 dB (loop_design's known answers)
    icp, kv, n = 100e-6, 3e9, 16
    wn = 2 * math.pi * 2e6
    c1 = icp * kv / n / wn ** 2
    r1 = 2 * (1 / math.sqrt(2)) / (wn * c1)
    p = synthetic({11: (4e9, kv, 0.0)}, r1, c1)
    fig = figures(p)
    t = fig["typ"]
    check(f"straight curve: kvco {t['kvco'] / 1e9:.6f} GHz/V is its slope, 3", abs(t["kvco"] / kv - 1) < 1e-9)
    check(f"straight curve: lock at {t['vctrl']:.6f} V, 0.35", abs(t["vctrl"] - 0.35) < 1e-9)
    check(f"second order: bw {t['bw'] / 1e6:.4f} MHz = 2.058 x 2 MHz", abs(t["bw"] / 2e6 - 2.0582) < 0.005)
    check(f"second order: peaking {t['peak']:.3f} dB = 2.10", abs(t["peak"] - 2.10) < 0.02)
    check(f"icp {t['icp'] * 1e6:.3f} uA, the flat pump's 100", abs(t["icp"] - icp) < 1e-12)
    # cases: N = 14, 16, 18 hold (3.5 / 4.0 / 4.5 GHz at 0.183 / 0.35 / 0.517 V); 10 and 12 do not
    check(f"cases of a 3.4..4.6 GHz band: N {[c['n'] for c in fig['cases']]} = 14, 16, 18",
          [c["n"] for c in fig["cases"]] == [14, 16, 18])
    check("least bandwidth at N 18, greatest at N 14 (the gain goes as 1/N^2 with the pump's 8/M)",
          fig["least"]["n"] == 18 and fig["most"]["n"] == 14)
    want14 = ld.figures(icp * 8 / 7, kv, 14, r1, c1, 1e-18, 1e-3, 1e-18 + 1e-21)[0]
    check(f"N 14 at the pump's M = 7 current, 114.3 uA: bw {fig['most']['bw'] / 1e6:.4f} MHz",
          abs(fig["most"]["icp"] / (icp * 8 / 7) - 1) < 1e-12 and abs(fig["most"]["bw"] / want14 - 1) < 1e-9)
    # a parabola's slope is found exactly by the local parabola: f = 4 GHz + 2e9 (v - .35) - 4e9 (v - .35)^2
    p2 = synthetic({5: (4e9, 2e9, -4e9)}, r1, c1)
    t2 = figures(p2)["typ"]
    want = 2e9 - 8e9 * (t2["vctrl"] - 0.35)
    check(f"curved band: kvco {t2['kvco'] / 1e9:.5f} GHz/V = the derivative {want / 1e9:.5f}", abs(t2["kvco"] / want - 1) < 1e-6)
    # twice the slope gives a wider loop (catches a sign or a factor)
    p3 = synthetic({11: (4e9, 2 * kv, 0.0)}, r1, c1)
    check("twice the kvco widens the loop", figures(p3)["typ"]["bw"] > 1.3 * t["bw"])
    # the capacitance beside C3: a third pole from R3 (C3 + cvar); more cvar lowers it, peaking rises
    pa = synthetic({11: (4e9, kv, 0.0)}, 4e3, 62e-12, 1.2e-12, 4.8e3, 0.2e-12, cvar=30e-15)
    pb = synthetic({11: (4e9, kv, 0.0)}, 4e3, 62e-12, 1.2e-12, 4.8e3, 0.2e-12, cvar=250e-15)
    fa, fb = figures(pa)["typ"], figures(pb)["typ"]
    want_a = ld.figures(icp, kv, 16, 4e3, 62e-12, 1.2e-12, 4.8e3, 0.23e-12)
    check(f"cvar 30 fF beside C3: bw {fa['bw'] / 1e6:.4f} MHz as loop_design with C3 230 fF", abs(fa["bw"] / want_a[0] - 1) < 1e-9)
    check(f"cvar 250 fF peaks more than 30 fF ({fb['peak']:.3f} > {fa['peak']:.3f} dB)", fb["peak"] > fa["peak"])
    # the worst first and last: two bands holding 4 GHz, kvco 2 and 4 GHz/V, in both orders
    for lo_band, hi_band in ((3, 4), (4, 3)):
        pw = synthetic({lo_band: (4e9, 2e9, 0.0), hi_band: (4e9, 4e9, 0.0)}, r1, c1)
        fw = figures(pw)
        check(f"least bandwidth in band {lo_band} (kvco 2 GHz/V), greatest in {hi_band} (4 GHz/V)",
              fw["least"]["band"] == lo_band and fw["most"]["band"] == hi_band)
        check(f"peaking worst in band {lo_band}, the lower gain (less damped)", fw["peaking"]["band"] == lo_band)
    # the searched band: bw_mhz is that band's, not the least or the greatest
    ps = synthetic({3: (4e9, 2e9, 0.0), 4: (4e9, 4e9, 0.0), 5: (4e9, 3e9, 0.0)}, r1, c1, search_band=5)
    fs = figures(ps)
    check("bw_mhz is the searched band's (5)", fs["typ"]["band"] == 5 and fs["least"]["band"] == 3 and fs["most"]["band"] == 4)
    # a searched band that does not hold 4 GHz fails
    pn = synthetic({3: (3.0e9, 2e9, 0.0), 4: (4e9, 3e9, 0.0)}, r1, c1, search_band=3)
    try:
        figures(pn)
        check("a searched band without 4 GHz fails", False)
    except ParamError:
        check("a searched band without 4 GHz fails", True)
    # Kvco(s): a flat D of 0.5 is half the gain (the loop of kvco / 2); D = 1 changes nothing; a lag
    # (D = 1 / (1 + s / 2 pi 20 MHz) . (1 + s / 2 pi 25 MHz): a doublet below 1 at 25 MHz) lowers the phase
    # margin and raises the peaking
    fl = np.logspace(5, 9, 41)
    vg = np.array([0.15, 0.35, 0.55])

    def with_lag(d, w=0.5):
        q = synthetic({11: (4e9, kv, 0.0)}, 4e3, 62e-12, 1.2e-12, 1e3, 0.2e-12, cvar=300e-15)
        q["lag"] = {11: (vg, np.full(3, w), fl, np.tile(d, (3, 1)))}
        return q
    base = figures(synthetic({11: (4e9, kv, 0.0)}, 4e3, 62e-12, 1.2e-12, 1e3, 0.2e-12, cvar=300e-15))["typ"]
    half = figures(synthetic({11: (4e9, kv / 2, 0.0)}, 4e3, 62e-12, 1.2e-12, 1e3, 0.2e-12, cvar=300e-15))["typ"]
    one = figures(with_lag(np.ones(len(fl), complex)))["typ"]
    flat = figures(with_lag(np.full(len(fl), 0.5 + 0j)))["typ"]
    sl = 2j * np.pi * fl
    dbl = figures(with_lag((1 + sl / (2 * np.pi * 25e6)) / (1 + sl / (2 * np.pi * 20e6))))["typ"]
    check(f"lag D = 1: bw {one['bw'] / 1e6:.4f} MHz and peaking as without it ({base['bw'] / 1e6:.4f})",
          abs(one["bw"] / base["bw"] - 1) < 1e-3 and abs(one["peak"] - base["peak"]) < 1e-3)
    check(f"lag D = 0.5 flat: bw {flat['bw'] / 1e6:.4f} MHz as half the kvco's {half['bw'] / 1e6:.4f}",
          abs(flat["bw"] / half["bw"] - 1) < 2e-3)
    check(f"a doublet lowers the phase margin ({dbl['pm']:.2f} < {base['pm']:.2f} deg) and raises the peaking "
          f"({dbl['peak']:.3f} > {base['peak']:.3f} dB)", dbl["pm"] < base["pm"] - 0.5 and dbl["peak"] > base["peak"])
    check("lag: w_cm read at the lock point (0.5)", abs(dbl["w_cm"] - 0.5) < 1e-12)
    try:
        qm = with_lag(np.ones(len(fl), complex))
        qm["lag"] = {12: qm["lag"][11]}
        figures(qm)
        check("lag: a band missing from kvco_ac.csv fails", False)
    except ParamError:
        check("lag: a band missing from kvco_ac.csv fails", True)
    # held steps: the pair's gain, not the curve's slope, is the case's; a pair elsewhere or none fails
    qs = synthetic({11: (4e9, kv, 0.0)}, r1, c1)
    qs["steps"] = {}
    for nn in (14, 16, 18):
        vl = 0.35 + (nn * FREF - 4e9) / kv
        qs["steps"][(nn, 11)] = {"vctrl": vl, "v_a": vl - 0.01, "v_b": vl + 0.01, "f_a": nn * FREF - 2 * kv * 0.01,
                                 "f_b": nn * FREF + 2 * kv * 0.01, "kvco": 2 * kv}
    ts = figures(qs)["typ"]
    check(f"held steps: kvco {ts['kvco'] / 1e9:.3f} GHz/V is the pair's 6 (the curve's slope 3 kept as kvco_curve)",
          abs(ts["kvco"] / (2 * kv) - 1) < 1e-12 and abs(ts["kvco_curve"] / kv - 1) < 1e-9)
    check("held steps: twice the gain widens the loop as twice the slope does",
          abs(ts["bw"] / figures(p3)["typ"]["bw"] - 1) < 1e-9)
    for what, st in (("a pair 5 mV from the lock point", {**qs["steps"], (16, 11): dict(qs["steps"][(16, 11)], vctrl=0.355)}),
                     ("no pair for a case", {k: v for k, v in qs["steps"].items() if k != (14, 11)})):
        qb = dict(qs, steps=st)
        try:
            figures(qb)
            check(f"held steps: {what} fails", False)
        except ParamError:
            check(f"held steps: {what} fails", True)
    with tempfile.TemporaryDirectory() as tmp:
        for what, row in (("a garbled kvco (not the pair's chord)", "16,6,0.35,0.34,0.36,3.95e9,4.05e9,6e9"),
                          ("a falling pair", "16,6,0.35,0.34,0.36,4.05e9,3.95e9,5e9")):
            with open(os.path.join(tmp, "kvco_steps.csv"), "w") as fh:
                fh.write("n,band,vctrl,v_a,v_b,f_a,f_b,kvco\n" + row + "\n")
            try:
                read_steps(tmp)
                check(f"kvco_steps.csv: {what} fails", False)
            except ParamError:
                check(f"kvco_steps.csv: {what} fails", True)
        with open(os.path.join(tmp, "kvco_ac.csv"), "w") as fh:
            fh.write("band,vctrl,w_cm,f_hz,d_re,d_im\n6,0.3,0.5,1e5,0.7,0\n6,0.3,0.5,1e6,0.7,0\n"
                     "6,0.4,0.5,1e5,1,0\n6,0.4,0.5,1e6,1,0\n")
        try:
            read_lag(tmp)
            check("kvco_ac.csv: D far from 1 at its lowest frequency fails", False)
        except ParamError:
            check("kvco_ac.csv: D far from 1 at its lowest frequency fails", True)
    # the folders in tests/cases: a good one gives known figures; missing and garbled ones fail
    cases = os.path.join(root, "tests", "cases")
    good = os.path.join(cases, "model_params_good")
    try:
        pg = read_folder(good)
        fg = figures(pg)
        # band 6: 4 GHz at 0.35 V with 2.5 GHz/V; pump at M = 8 100 uA at 0.35 V (linear 110 .. 90 uA over
        # 0.1 .. 0.6 V up, 108 .. 92 dn: 100 and 100 at 0.35 V); cvar 100 fF
        t = fg["typ"]
        want = ld.figures(100e-6, 2.5e9, 16, 4e3, 62e-12, 1.2e-12, 4.8e3, 0.2e-12 + 100e-15)
        check(f"good folder: band {t['band']} at {t['vctrl']:.5f} V, kvco {t['kvco'] / 1e9:.4f} GHz/V, icp "
              f"{t['icp'] * 1e6:.3f} uA, bw {t['bw'] / 1e6:.4f} MHz as loop_design's {want[0] / 1e6:.4f}",
              t["band"] == 6 and abs(t["vctrl"] - 0.35) < 1e-6 and abs(t["kvco"] / 2.5e9 - 1) < 1e-6
              and abs(t["icp"] / 100e-6 - 1) < 1e-6 and abs(t["bw"] / want[0] - 1) < 1e-6)
    except (ParamError, OSError) as e:
        check(f"good folder reads: {e}", False)
    # without pump_dc_m.csv (a pump with no ratio input): pump_dc.csv's table at every M, and where the
    # good folder's pump_dc_m.csv differs from it at some M, the figures there differ
    with tempfile.TemporaryDirectory() as tmp:
        folder = os.path.join(tmp, "no_m")
        shutil.copytree(good, folder)
        os.remove(os.path.join(folder, "pump_dc_m.csv"))
        try:
            pn = read_folder(folder)
            same = all(np.array_equal(pn["pump"][m][1], pn["pump8"][1]) for m in range(5, 10))
            check("no pump_dc_m.csv: pump_dc.csv's up current at every M = 5..9", same and sorted(pn["pump"]) == [5, 6, 7, 8, 9])
        except (ParamError, OSError) as e:
            check(f"no pump_dc_m.csv reads: {e}", False)
    # each bad case: the good folder with the case's files in place of its own, and the files that
    # missing.txt lists left out
    with tempfile.TemporaryDirectory() as tmp:
        for name in sorted(os.listdir(cases)):
            if not name.startswith("model_params_bad_"):
                continue
            folder = os.path.join(tmp, name)
            shutil.copytree(good, folder)
            src = os.path.join(cases, name)
            for fn in os.listdir(src):
                if fn == "missing.txt":
                    with open(os.path.join(src, fn)) as fh:
                        for ln in fh:
                            if ln.strip() and not ln.startswith("#"):
                                os.remove(os.path.join(folder, ln.strip()))
                else:
                    shutil.copy(os.path.join(src, fn), os.path.join(folder, fn))
            try:
                figures(read_folder(folder))
                check(f"{name} fails", False)
            except ParamError as e:
                check(f"{name} fails ({str(e).replace(tmp, '')})", True)
    # the design search on three corners whose one band holds every target, the pump's current the same
    # at every ratio (the gain spread 1.8, the ratios'):
    # its best filter meets every limit, with the typical bandwidth near 8 MHz
    folders = []
    for corner, scale in (("tt", 1.0), ("ss_hot", 1.15), ("ff_cold", 0.85)):
        pc = synthetic({7: (3.5e9, 5.5e9, 0.0)}, 4e3 * scale, 62e-12 * scale, 1.2e-12 * scale, 4.8e3 * scale,
                       0.2e-12 * scale, cvar=100e-15, search_band=7, per_m=False)
        pc["blocks"].update({"corner": corner, "rscale": scale, "cscale": scale})
        folders.append(pc)
    dcs = design_cases(folders)
    best = design(dcs)
    least, m, figs = margins(dcs, *best)
    check(f"design: every margin met (least {least:.3f}), bw at tt {figs['bw_typ'] / 1e6:.3f} MHz within 0.2 of 8",
          least > 0 and abs(figs["bw_typ"] - 8e6) < 0.2e6 * 1.01)
    try:
        design_cases(folders[1:] + [folders[1]])
        check("design: three folders without tt fail", False)
    except ParamError:
        check("design: three folders without tt fail", True)
    try:
        read_folder(os.path.join(cases, "model_params_none_such"))
        check("a missing folder fails", False)
    except ParamError:
        check("a missing folder fails", True)
    print(f"model selftest_failures = {fails}")
    return fails


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("folders", nargs="*")
    ap.add_argument("--design", action="store_true")
    ap.add_argument("--r3c3", choices=("fixed", "scaled"), default="fixed")
    ap.add_argument("--selftest", action="store_true")
    a = ap.parse_args()
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        if a.selftest:
            sys.exit(1 if selftest(root) else 0)
        if a.design:
            if len(a.folders) != 3:
                sys.exit("small_signal: --design takes the three corners' folders")
            design_report([read_folder(f) for f in a.folders], a.r3c3)
            return
        if len(a.folders) != 1:
            sys.exit("small_signal: give one parameter folder (or --design with three, or --selftest)")
        report(read_folder(a.folders[0]))
    except (ParamError, ValueError) as e:
        sys.exit(f"small_signal (model): {e}")


if __name__ == "__main__":
    main()
