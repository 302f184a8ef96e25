"""Avrin noise budget: random jitter (an ESTIMATE) and supply-ripple jitter at 4 GHz, N = 16 (model).

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter
here is an estimate from simulated sensitivities (the ring's impulse sensitivity function, ISF) and
device noise (.noise at the cycle's bias points), never the jitter of a noiseless run.

Phase domain, one-sided spectra, L(f) = S_phi(f) / 2 (model/loop_design.py's loop):
  G(s) = icp kvco Z(s) / (N s),  H = G / (1 + G),  N = 16, Z the filter (C3 with the varactors beside it)
  ring (free running)  L_ring(f) = <S_w(x)> / (8 pi^2 f^2) + (<sqrt(S_fl(x, f))>)^2 / (8 pi^2 f^2)
                       S(x, f): the .noise of the ISF-weighted sum of the ring's node currents at the
                       bias point of phase x (rad^2/s^2/Hz); <> the mean over the cycle; the flicker term is
                       an upper bound (each device's sign over the cycle is not resolved: Minkowski's
                       inequality puts the bound on the total's mean root)
                       -> times |1 - H|^2 in the loop
  pump                 S_i d (white) + S_i d^2 (flicker, slow against the cycle), d = t_pfd_rst fref:
                       S_phi = S_i,eff (2 pi N / icp)^2 |H|^2
  filter               4kT R1, 4kT R3 as series voltages; their transfers to vctrl (the pump open):
                       S_phi = S_v (2 pi kvco / (2 pi f))^2 |1 - H|^2
  bias                 vbn's noise (bias_cgm's .noise) through the ring's sensitivity kvbn (Hz/V), as above
  reference, divider   white edge jitter sigma per reference cycle: S_phi = (2 pi f_out)^2 2 sigma^2 / fref |H|^2
Integrated from 10 kHz to 125 MHz: rj = sqrt(int S_phi df) / (2 pi f_out).
Held against the ring bound of 7.33 kT / P (f0/f)^2 (P the ring's own power; "Phase Noise and Jitter in
CMOS Ring Oscillators", A. A. Abidi, the minimum phase noise of a ring): the ring's white part below it
means the estimate is wrong, and the budget fails.
Deterministic jitter: A = 10 mV of 100 MHz on vdd moves f by pushing f0 A / vdd (pushing_pct, %/%);
phase amplitude dF / fm |1 - H(fm)|; peak to peak 2 x that / (2 pi f_out).

Usage: python3 model/noise_budget.py PDIR NDIR [--plot PNG [--note TEXT]]   (the budget: rj_ps, dj_ps, shares)
       python3 model/noise_budget.py --dj PDIR   (dj_ps alone, from the parameter folder)
       python3 model/noise_budget.py --lockpoint PDIR            (band and vctrl that give 4 GHz)
       python3 model/noise_budget.py --isf WAVE KICKS NDIR ...    (reads the ISF transient; see isf())
       python3 model/noise_budget.py --selftest
Only numpy (and matplotlib for the plot).
"""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_design  # noqa: E402  (its G(s): polys())
import small_signal  # noqa: E402  (its CSV reader)

K_B = 1.380649e-23
FREF = 250e6
N_DIV = 16
F_OUT = N_DIV * FREF           # 4 GHz
F_LO, F_HI = 10e3, 125e6       # the integration band of the specification
RING_BOUND = 7.33              # L >= 7.33 kT / P (f0 / f)^2
RIPPLE_V, RIPPLE_F = 10e-3, 100e6
NODES = ["outn", "r1p", "r2p", "r3p", "outp", "r1n", "r2n", "r3n"]   # in the order of their delay
KICKED = "r2p"
N_HARM = 6                     # Fourier terms of the ISF fit (20 kicks hold up to 9)
BLOCK_KEYS = ["corner", "vdd", "vmid", "v_lo", "v_hi", "t_pfd_rst", "r1", "c1", "c2", "r3", "c3", "pushing_pct", "push_band"]


class BudgetError(Exception):
    pass


# ---------------------------------------------------------------- reading
def read_keyvals(path, need):
    if not os.path.isfile(path):
        raise BudgetError(f"{path} is missing")
    d = {}
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            s = line.strip()
            if not s or s.startswith("#"):
                continue
            if "=" not in s:
                raise BudgetError(f"{path}:{n}: not 'key = value': {s}")
            k, v = (x.strip() for x in s.split("=", 1))
            if k in d:
                raise BudgetError(f"{path}:{n}: {k} given twice")
            d[k] = v
    out = {}
    for k in need:
        if k not in d:
            raise BudgetError(f"{path}: no {k}")
        if k == "corner":
            out[k] = d[k]
            continue
        try:
            out[k] = float(d[k])
        except ValueError:
            raise BudgetError(f"{path}: {k} = {d[k]} is not a number") from None
        if not math.isfinite(out[k]):
            raise BudgetError(f"{path}: {k} is not finite")
    return out


def read_csv(path, header):
    """small_signal.py's reader (rows of finite numbers under the exact header), two rows at least;
    its errors raised as BudgetError."""
    try:
        rows = small_signal.read_csv(path, header)
    except small_signal.ParamError as e:
        raise BudgetError(str(e)) from None
    if len(rows) < 2:
        raise BudgetError(f"{path}: fewer than 2 rows")
    return rows


def read_params(pdir):
    blocks = read_keyvals(os.path.join(pdir, "blocks.txt"), BLOCK_KEYS)
    osc = read_csv(os.path.join(pdir, "osc_curves.csv"), ["band", "vctrl", "f_hz", "cvar_f"])
    pump = read_csv(os.path.join(pdir, "pump_dc.csv"), ["vout", "i_up", "i_dn"])
    if np.any(np.diff(pump[:, 0]) <= 0):
        raise BudgetError("pump_dc.csv: vout does not rise")
    return blocks, osc, pump


def read_spectrum(path):
    """A wrdata file of one noise vector: frequency, V/sqrt(Hz). Returns f, PSD (V^2/Hz)."""
    if not os.path.isfile(path):
        raise BudgetError(f"{path} is missing")
    try:
        a = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise BudgetError(f"{path}: not a table of numbers ({e})") from None
    if a.shape[0] < 10 or a.shape[1] != 2 or not np.all(np.isfinite(a)) or np.any(np.diff(a[:, 0]) <= 0):
        raise BudgetError(f"{path}: not a rising frequency sweep of two columns")
    return a[:, 0], a[:, 1] ** 2


def loglog_at(f, s, x):
    """The spectrum s(f) at x, interpolated in log-log (x within f)."""
    x = np.asarray(x, dtype=float)
    if np.any(x < f[0] * 0.999) or np.any(x > f[-1] * 1.001):
        raise BudgetError(f"a frequency outside the sweep {f[0]:.3g} .. {f[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(x), np.log(f), np.log(np.maximum(s, 1e-300))))


# ---------------------------------------------------------------- the lock point
def lock_point(blocks, osc, ftarget=F_OUT):
    """The band whose curve holds ftarget nearest vmid, the vctrl there, and kvco, cvar, icp there."""
    best = None
    for band in sorted(set(osc[:, 0].astype(int))):
        c = osc[osc[:, 0] == band]
        v, f = c[:, 1], c[:, 2]
        if np.any(np.diff(v) <= 0):
            raise BudgetError(f"osc_curves.csv: band {band}'s vctrl does not rise")
        for i in range(len(v) - 1):
            if (f[i] - ftarget) * (f[i + 1] - ftarget) <= 0 and f[i] != f[i + 1]:
                x = v[i] + (ftarget - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i])
                d = abs(x - blocks["vmid"])
                if best is None or d < best[0]:
                    best = (d, band, x, i)
    if best is None:
        raise BudgetError(f"no band holds {ftarget/1e9:.3f} GHz")
    _, band, x, i = best
    c = osc[osc[:, 0] == band]
    v, f, cv = c[:, 1], c[:, 2], c[:, 3]
    # the gain: the chord over the points either side (at least 20 mV wide)
    lo, hi = i, i + 1
    while v[hi] - v[lo] < 0.02 and (lo > 0 or hi < len(v) - 1):
        lo, hi = max(lo - 1, 0), min(hi + 1, len(v) - 1)
    kvco = (f[hi] - f[lo]) / (v[hi] - v[lo])
    return dict(band=band, vctrl=x, kvco=kvco, cvar=float(np.interp(x, v, cv)))


def icp_at(pump, v):
    return float(np.interp(v, pump[:, 0], (pump[:, 1] + pump[:, 2]) / 2))


# ---------------------------------------------------------------- the ISF transient
def crossings(t, y, level=0.0):
    """Times of rising and falling crossings of level (linear between samples): (rise, fall)."""
    s = y - level
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    j = np.nonzero((s[:-1] >= 0) & (s[1:] < 0))[0]
    tr = t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])
    tf = t[j] - s[j] * (t[j + 1] - t[j]) / (s[j + 1] - s[j])
    return tr, tf


def phase_step(rise, fall, tk, t0, settle, seg_end_before, fit=2):
    """Phase shift (cycles, positive = advance) of a kick at tk: the rising and falling crossings in the
    FIT cycles before tk (after seg_end_before) fitted with one period and two intercepts, extrapolated to
    the crossings from SETTLE cycles after tk for FIT cycles, against those."""
    def pick(a, b):
        r = rise[(rise >= a) & (rise < b)]
        f = fall[(fall >= a) & (fall < b)]
        return r, f
    a0 = max(tk - fit * t0 - 0.02 * t0, seg_end_before)
    rb, fb = pick(a0, tk - 0.01 * t0)
    ra, fa = pick(tk + settle * t0, tk + (settle + fit) * t0 + 0.02 * t0)
    if len(rb) < 2 or len(fb) < 1 or len(ra) < 1 or len(fa) < 1:
        raise BudgetError(f"kick at {tk*1e9:.4f} ns: too few crossings around it")
    ref = rb[0]
    # the cycle index of each crossing from the first one before the kick
    def idx(x):
        return np.round((x - ref) / t0 - 0.0)
    kr, kf = idx(rb), idx(fb - t0 / 2)
    # least squares: t = ref + c_r (rising) or c_f (falling) + k T
    nb = len(rb) + len(fb)
    A = np.zeros((nb, 3))
    A[:len(rb), 0] = 1
    A[len(rb):, 1] = 1
    A[:, 2] = np.r_[kr, kf]
    y = np.r_[rb, fb] - ref
    sol, *_ = np.linalg.lstsq(A, y, rcond=None)
    cr, cf, tp = sol
    kra, kfa = np.round((ra - ref - cr) / tp), np.round((fa - ref - cf) / tp)
    pred = np.r_[ref + cr + kra * tp, ref + cf + kfa * tp]
    dt = pred - np.r_[ra, fa]           # positive: the crossings came early, phase advanced
    return float(np.mean(dt)) / tp, tp, float(np.std(dt)) / tp


def fourier_fit(x, y, nh):
    cols = [np.ones_like(x)]
    for k in range(1, nh + 1):
        cols += [np.cos(2 * np.pi * k * x), np.sin(2 * np.pi * k * x)]
    A = np.array(cols).T
    c, *_ = np.linalg.lstsq(A, y, rcond=None)
    return c


def fourier_eval(c, x):
    x = np.asarray(x, dtype=float)
    y = np.full_like(x, c[0])
    nh = (len(c) - 1) // 2
    for k in range(1, nh + 1):
        y = y + c[2 * k - 1] * np.cos(2 * np.pi * k * x) + c[2 * k] * np.sin(2 * np.pi * k * x)
    return y


def read_kicks(path):
    if not os.path.isfile(path):
        raise BudgetError(f"{path} is missing")
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise BudgetError(f"{path}: not numbers ({e})") from None
    if a.shape[1] != 3 or a.shape[0] < 4 or not np.all(np.isfinite(a)):
        raise BudgetError(f"{path}: not rows of t_s dq_c phase")
    return a


def isf(wave, kicks_file, ndir, seg, settle, npoints, tv, dvbn, vbn_cycles, vdd):
    """Reads the ISF transient's waveforms (time, v(node) for NODES, i(vring)) and the kicks, writes
    NDIR/isf.csv (phase, dphi_cycles, dq, gamma_over_qmax in rad/C) and NDIR/points.csv (the bias points:
    the node voltages and the weights, each node's ISF at that phase in rad/C), prints the figures."""
    if not os.path.isfile(wave):
        raise BudgetError(f"{wave} is missing")
    with open(wave) as fh:
        names = fh.readline().split()
    want = ["time"] + [f"v({n})" for n in NODES] + ["i(vring)"]
    if names != want:
        raise BudgetError(f"{wave}: columns {names}, not {want}")
    try:
        d = np.loadtxt(wave, skiprows=1)
    except ValueError as e:
        raise BudgetError(f"{wave}: not numbers ({e})") from None
    if d.ndim != 2 or d.shape[1] != len(want) or not np.all(np.isfinite(d)):
        raise BudgetError(f"{wave}: garbled")
    t = d[:, 0]
    v = {n: d[:, 1 + i] for i, n in enumerate(NODES)}
    iring = d[:, -1]
    kicks = read_kicks(kicks_file)
    diff = v["outp"] - v["outn"]
    rise, fall = crossings(t, diff)
    t0p = np.median(np.diff(rise[rise > kicks[0, 0] - 8 * np.median(np.diff(rise))]))
    res = []
    prev_end = 0.0
    tp_last = None
    for tk, dq, _ in kicks:
        dphi, tp, sd = phase_step(rise, fall, tk, t0p, settle, prev_end)
        tp_last = tp
        last = rise[rise < tk].max()
        x = ((tk - last) / tp) % 1.0
        res.append((x, dphi, dq, sd))
        prev_end = tk + settle * t0p
    res = np.array(res)
    q1 = res[:, 2] == res[:, 2].min()
    x1, h1 = res[q1, 0], 2 * np.pi * res[q1, 1] / res[q1, 2]       # rad / C
    c = fourier_fit(x1, h1, min(N_HARM, (len(x1) - 1) // 2))
    resid = h1 - fourier_eval(c, x1)
    # linearity: the 2 dq kicks against the fit at their phases (1 for a linear response)
    lin = []
    for x, dphi, dq, _ in res[~q1]:
        lin.append((2 * np.pi * dphi / dq) / float(fourier_eval(c, x)))
    # the settled cycle before the first kick: node voltages, delays, swing
    r0 = rise[rise < kicks[0, 0] - 0.05 * t0p]
    if len(r0) < 3:
        raise BudgetError("fewer than 3 cycles before the first kick")
    ca, cb = r0[-2], r0[-1]
    tp0 = cb - ca
    sel = (t >= ca) & (t <= cb)
    offs = {}
    vsw = {}
    for n in NODES:
        mid = 0.5 * (v[n][sel].max() + v[n][sel].min())
        vsw[n] = v[n][sel].max() - v[n][sel].min()
        nr, _ = crossings(t, v[n], mid)
        nr = nr[(nr >= ca) & (nr < cb)]
        if len(nr) != 1:
            raise BudgetError(f"node {n}: {len(nr)} rising crossings in the reference cycle")
        offs[n] = ((nr[0] - ca) / tp0) % 1.0
    # each node's ISF: the kicked node's, shifted by the node's delay against the kicked one's
    xs = (np.arange(npoints) + 0.5) / npoints
    rows = []
    for m, x in enumerate(xs):
        tt = ca + x * tp0
        vals = {n: float(np.interp(tt, t, v[n])) for n in NODES}
        w = {n: float(fourier_eval(c, (x - (offs[n] - offs[KICKED])) % 1.0)) for n in NODES}
        rows.append((m, x, vals, w))
    with open(os.path.join(ndir, "points.csv"), "w") as fh:
        fh.write("point,x," + ",".join(f"v_{n}" for n in NODES) + "," + ",".join(f"w_{n}" for n in NODES) + "\n")
        for m, x, vals, w in rows:
            fh.write(f"{m},{x:.5f}," + ",".join(f"{vals[n]:.6f}" for n in NODES) + ","
                     + ",".join(f"{w[n]:.6e}" for n in NODES) + "\n")
    with open(os.path.join(ndir, "isf.csv"), "w") as fh:
        fh.write("# the ISF of node r2p from the kicks (model/noise_budget.py --isf): phase of the kick after the\n"
                 "# rising crossing of outp - outn, phase shift (cycles, + = advance), kick charge (C), 2 pi dphi / dq (rad/C)\n")
        fh.write("x,dphi_cycles,dq_c,h_rad_per_c\n")
        for x, dphi, dq, _ in res:
            fh.write(f"{x:.5f},{dphi:.6e},{dq:.4e},{2*np.pi*dphi/dq:.6e}\n")
        fh.write("# fit coefficients (rad/C): " + " ".join(f"{a:.4e}" for a in c) + "\n")
        fh.write("# node delays (cycles): " + " ".join(f"{n}={offs[n]:.4f}" for n in NODES) + "\n")
    # f0, power, vbn sensitivity
    f0 = 1 / tp0
    kw = (t >= kicks[0, 0] - 2 * t0p) & (t <= tv)
    p_ring = vdd * float(np.trapezoid(iring[kw], t[kw]) / (t[kw][-1] - t[kw][0]))
    cs, ca_n = vbn_cycles
    ra = rise[(rise > tv + cs * t0p)]
    if len(ra) < ca_n + 1:
        raise BudgetError("too few cycles after the vbn step")
    f_after = ca_n / (ra[ca_n] - ra[0])
    # before the step: the period of the last kick's fit (the cycles before it, settled)
    f_before = 1 / tp_last
    kvbn = (f_after - f_before) / dvbn
    print(f"f0_hz = {f0:.6e}")
    print(f"p_ring_w = {abs(p_ring):.5e}")
    print(f"kvbn_hz_per_v = {kvbn:.5e}")
    print(f"v_swing = {vsw[KICKED]:.5f}")
    print(f"isf_kicks = {int(q1.sum())}")
    print(f"isf_resid_rms = {float(np.sqrt(np.mean(resid**2)) / np.sqrt(np.mean(h1**2))):.4f}")
    print(f"isf_fit_sd = {float(np.max(res[:, 3])):.3e}")
    for i, r in enumerate(lin):
        print(f"isf_linearity_{i} = {r:.4f}")
    print(f"isf_dt_min_fs = {float(np.min(np.abs(res[q1, 1]))) * tp * 1e15:.2f}")
    print("note: node delays (cycles): " + " ".join(f"{n} {offs[n]:.4f}" for n in NODES))
    return res


# ---------------------------------------------------------------- the budget
def closed_loop(blocks, lp, icp, f):
    """H = G / (1 + G), G with the gain's transfer D(f) where LP carries one (measured_gain)."""
    num, den = loop_design.polys(icp, lp["kvco"], N_DIV, blocks["r1"], blocks["c1"], blocks["c2"],
                                 blocks["r3"], blocks["c3"] + lp["cvar"])
    s = 2j * np.pi * f
    g = num(s) / den(s)
    if lp.get("lag") is not None:
        g = g * small_signal.lag_on(lp["lag"][0], lp["lag"][1], np.asarray(f, dtype=float))
    return g / (1 + g)


def measured_gain(pdir, lp):
    """LP with the folder's held-step gain at its lock point (kvco_steps.csv's pair for N = 16 in LP's band)
    and the control path's transfer D there (kvco_ac.csv), where the folder has them (model/small_signal.py's
    readers; the model bench writes both); LP's own chord of the curve otherwise. A pair that is not at the
    lock point is an error."""
    try:
        steps = small_signal.read_steps(pdir)
        lag = small_signal.read_lag(pdir)
        out = dict(lp, lag=None, gain_from="the curve's chord")
        if steps is not None:
            st = steps.get((N_DIV, int(lp["band"])))
            if st is None or abs(st["vctrl"] - lp["vctrl"]) > small_signal.STEP_VTOL:
                raise BudgetError(f"kvco_steps.csv has no held pair for N {N_DIV}, band {lp['band']} at {lp['vctrl']:.4f} V")
            out["kvco"] = st["kvco"]
            out["gain_from"] = "held steps"
        if lag is not None:
            out["lag"] = small_signal.lag_at(lag, int(lp["band"]), lp["vctrl"])[1:]
            out["gain_from"] += " and the gates' lag"
        return out
    except small_signal.ParamError as e:
        raise BudgetError(str(e)) from None


def filter_transfers(blocks, lp, f):
    """vctrl per volt of R1's and R3's series noise, the pump's output open."""
    s = 2j * np.pi * f
    r1, c1, c2, r3 = blocks["r1"], blocks["c1"], blocks["c2"], blocks["r3"]
    c3 = blocks["c3"] + lp["cvar"]
    z1 = r1 + 1 / (s * c1)
    y2, y3 = s * c2, s * c3
    # nodes in (a) and vctrl (b); R1's noise e1 in series with z1, R3's e3 in series with r3 (in -> b)
    # a: a y2 + (a - e1)/z1 + (a - b + e3)/r3 = 0 ;  b: b y3 = (a - b + e3)/r3
    out = []
    for e1, e3 in ((1.0, 0.0), (0.0, 1.0)):
        a11, a12, b1 = y2 + 1 / z1 + 1 / r3, -1 / r3, e1 / z1 - e3 / r3
        a21, a22, b2 = -1 / r3, y3 + 1 / r3, e3 / r3
        det = a11 * a22 - a12 * a21
        out.append((a11 * b2 - a21 * b1) / det)
    return out


def integrate(f, s, f1=F_LO, f2=F_HI):
    """int s df from f1 to f2, trapezoid in log f on the grid f (which must span f1 .. f2)."""
    if f[0] > f1 * 1.0001 or f[-1] < f2 * 0.9999:
        raise BudgetError("the grid does not span the integration band")
    m = (f > f1) & (f < f2)
    ends = loglog_at(f, s, [f1, f2])
    x = np.r_[f1, f[m], f2]
    y = np.r_[ends[0], s[m], ends[1]]
    return float(np.trapezoid(y * x, np.log(x)))


def jitter_s(sphi_total, f, fout=F_OUT):
    return math.sqrt(integrate(f, sphi_total)) / (2 * np.pi * fout)


def dj_s(blocks, lp, icp, f0):
    """Deterministic jitter, peak to peak (s): RIPPLE_V of RIPPLE_F on vdd through the measured pushing
    (df/f over dvdd/vdd) is a frequency modulation of amplitude dfm; the loop passes 1 - H of the phase it
    makes (dfm / RIPPLE_F rad), read at F_OUT."""
    hr = closed_loop(blocks, lp, icp, np.array([RIPPLE_F]))[0]
    # peak to peak: the pushing's sign (at tt on the ring of cb525b7, -0.011 %/% at the lock point) only
    # turns the modulation's phase
    dfm = abs(blocks["pushing_pct"]) * f0 * RIPPLE_V / blocks["vdd"]
    theta = dfm / RIPPLE_F * abs(1 - hr)
    return 2 * theta / (2 * np.pi * F_OUT)


def dj_only(pdir):
    """dj_ps from a parameter folder alone (every corner; the random-jitter runs are tt's only)."""
    blocks, osc, pump = read_params(pdir)
    lp = measured_gain(pdir, lock_point(blocks, osc))
    icp = icp_at(pump, lp["vctrl"])
    dj = dj_s(blocks, lp, icp, F_OUT)
    print(f"note: deterministic jitter (model): {RIPPLE_V*1e3:g} mV of {RIPPLE_F/1e6:g} MHz on vdd through the "
          f"pushing {blocks['pushing_pct']} %/% (band {int(blocks['push_band'])}) and 1 - H of the loop at band "
          f"{lp['band']}, vctrl {lp['vctrl']:.4f} V, kvco {lp['kvco']/1e9:.3f} GHz/V ({lp['gain_from']}), icp {icp*1e6:.2f} uA")
    print(f"dj_ps = {dj*1e12:.4f}")
    return dj


def budget(pdir, ndir, plot=None, note=""):
    blocks, osc, pump = read_params(pdir)
    meta = read_keyvals(os.path.join(ndir, "meta.txt"),
                        ["temp_c", "f0_hz", "band", "vctrl", "p_ring_w", "kvbn_hz_per_v", "ref_edge_s", "div_edge_s",
                         "c_node_f", "v_swing"])
    lp = measured_gain(pdir, lock_point(blocks, osc))
    icp = icp_at(pump, lp["vctrl"])
    kT = K_B * (meta["temp_c"] + 273.15)
    f0 = meta["f0_hz"]
    f = np.logspace(math.log10(F_LO), math.log10(1e9), 801)
    # ring: the frozen points
    pts = sorted(p for p in os.listdir(ndir) if p.startswith("ring_pt") and p.endswith(".txt"))
    if len(pts) < 8:
        raise BudgetError(f"{ndir}: {len(pts)} ring bias points, 8 at least needed")
    sw, sfl = [], []
    for p in pts:
        fr, s = read_spectrum(os.path.join(ndir, p))
        w = float(loglog_at(fr, s, min(f0, fr[-1])))
        sw.append(w)
        sfl.append(np.maximum(loglog_at(fr, s, f) - w, 0.0))
    sw = float(np.mean(sw))
    sfl_root = np.mean(np.sqrt(np.array(sfl)), axis=0)
    L_ring_w = sw / (8 * np.pi ** 2 * f ** 2)
    L_ring = L_ring_w + sfl_root ** 2 / (8 * np.pi ** 2 * f ** 2)
    bound = RING_BOUND * kT / meta["p_ring_w"] * (f0 / f) ** 2
    ratio_db = 10 * math.log10(L_ring_w[0] / bound[0])
    h = closed_loop(blocks, lp, icp, f)
    one_minus_h = 1 - h
    S = {}
    S["ring"] = 2 * L_ring * np.abs(one_minus_h) ** 2
    # pump
    fp, sp = read_spectrum(os.path.join(ndir, "pump.txt"))
    d = blocks["t_pfd_rst"] * FREF
    sp_w = float(loglog_at(fp, sp, 1e8))     # its white part, read where it is flat (10 to 100 MHz)
    sp_f = np.maximum(loglog_at(fp, sp, f) - sp_w, 0)
    S["pump"] = (sp_w * d + sp_f * d ** 2) * (2 * np.pi * N_DIV / icp) ** 2 * np.abs(h) ** 2
    # filter resistors
    t1, t3 = filter_transfers(blocks, lp, f)
    sv = 4 * kT * (blocks["r1"] * np.abs(t1) ** 2 + blocks["r3"] * np.abs(t3) ** 2)
    S["filter"] = sv * (lp["kvco"] / f) ** 2 * np.abs(one_minus_h) ** 2
    # bias
    fb, sb = read_spectrum(os.path.join(ndir, "bias_vbn.txt"))
    S["bias"] = loglog_at(fb, sb, f) * (meta["kvbn_hz_per_v"] / f) ** 2 * np.abs(one_minus_h) ** 2
    # reference and divider edges
    for k, key in (("reference", "ref_edge_s"), ("divider", "div_edge_s")):
        S[k] = (2 * np.pi * F_OUT) ** 2 * 2 * meta[key] ** 2 / FREF * np.abs(h) ** 2
    total = sum(S.values())
    var = {k: integrate(f, v) for k, v in S.items()}
    vt = sum(var.values())
    rj = math.sqrt(vt) / (2 * np.pi * F_OUT)
    dj = dj_s(blocks, lp, icp, f0)
    bw = small_signal.loop_figures(icp, lp["kvco"], N_DIV, blocks["r1"], blocks["c1"], blocks["c2"], blocks["r3"],
                                   blocks["c3"] + lp["cvar"], lp.get("lag"))[0]
    qmax = meta["c_node_f"] * meta["v_swing"]
    print("note: random jitter is an ESTIMATE (model): the ring's ISF from charge kicks and .noise at its bias "
          "points, the other blocks' .noise at their operating points, through the closed loop")
    print(f"note: model parameters: corner {blocks['corner']}, band {lp['band']}, vctrl {lp['vctrl']:.4f} V, "
          f"kvco {lp['kvco']/1e9:.3f} GHz/V ({lp['gain_from']}), icp {icp*1e6:.2f} uA, N {N_DIV}, R1 {blocks['r1']:.4g}, "
          f"C1 {blocks['c1']:.4g}, C2 {blocks['c2']:.4g}, R3 {blocks['r3']:.4g}, C3 {blocks['c3']:.4g} + "
          f"cvar {lp['cvar']:.4g} F, bandwidth {bw/1e6:.2f} MHz; ring f0 {f0/1e9:.4f} GHz, P {meta['p_ring_w']*1e3:.3f} mW, "
          f"q_max {qmax*1e15:.2f} fC, kvbn {meta['kvbn_hz_per_v']/1e9:.3f} GHz/V, pushing {blocks['pushing_pct']} %/%")
    # the kicked node's ISF, normalised: Gamma = h q_max (its fit in isf.csv, where the run wrote one)
    isf_path = os.path.join(ndir, "isf.csv")
    if os.path.isfile(isf_path):
        coef = None
        with open(isf_path) as fh:
            for line in fh:
                if line.startswith("# fit coefficients (rad/C):"):
                    coef = np.array([float(x) for x in line.split(":", 1)[1].split()])
        if coef is None or len(coef) % 2 != 1:
            raise BudgetError(f"{isf_path}: no fit coefficients")
        print(f"isf_gamma_rms = {qmax * math.sqrt(coef[0] ** 2 + np.sum(coef[1:] ** 2) / 2):.4f}")
        print(f"isf_gamma_dc = {qmax * coef[0]:.4f}")
    i1 = int(np.argmin(np.abs(f - 1e6)))
    print(f"ring_l1mhz_dbc = {10*math.log10(L_ring[i1]):.2f}")
    print(f"ring_bound_l1mhz_dbc = {10*math.log10(bound[i1]):.2f}")
    print(f"ring_over_bound_db = {ratio_db:.2f}")
    for k in S:
        print(f"share_{k}_pct = {100 * var[k] / vt:.2f}")
    print(f"rj_ps = {rj*1e12:.4f}")
    print(f"dj_ps = {dj*1e12:.4f}")
    if plot:
        draw(plot, f, S, total, L_ring, bound, rj, blocks["corner"], note)
    if ratio_db < 0:
        raise BudgetError(f"the ring's white phase noise is {-ratio_db:.2f} dB below the ring bound 7.33 kT/P: "
                          "the estimate is wrong")
    return rj, dj, var


def draw(path, f, S, total, L_ring, bound, rj, corner, note=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import textwrap
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=80)
    # the total first, wide and pale, so that a source that makes it up stays visible on it
    ax.semilogx(f, 10 * np.log10(total / 2), color="0.6", lw=4, label=f"total (rj {rj*1e12:.2f} ps, estimate)")
    for k, s in S.items():
        ax.semilogx(f, 10 * np.log10(np.maximum(s / 2, 1e-30)), label=k, lw=1)
    ax.semilogx(f, 10 * np.log10(L_ring), "k:", lw=1, label="ring, free running")
    ax.semilogx(f, 10 * np.log10(bound), "r--", lw=1, label="ring bound 7.33 kT/P")
    ax.axvspan(F_LO, F_HI, color="0.93", zorder=0)
    ax.set_ylim(-170, -50)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.set_title(f"Avrin phase noise by source at 4 GHz, N = 16, {corner} (model, estimate)"
                 + ("\n" + "\n".join(textwrap.wrap(note, 95)) if note else ""), fontsize=7)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ---------------------------------------------------------------- selftest
def selftest():
    fails = 0

    def check(name, cond):
        nonlocal fails
        print(f"{'ok  ' if cond else 'FAIL'} {name}")
        fails += 0 if cond else 1

    # integration: a white S0 through a first-order |H|^2 = 1/(1+(f/fc)^2): S0 fc (atan(f2/fc) - atan(f1/fc))
    f = np.logspace(4, 9, 2001)
    s0, fc = 1e-12, 5e6
    got = integrate(f, s0 / (1 + (f / fc) ** 2))
    want = s0 * fc * (math.atan(F_HI / fc) - math.atan(F_LO / fc))
    check(f"white through a first-order low pass integrates to {want:.4e} ({got:.4e})", abs(got / want - 1) < 1e-3)
    # jitter: S_phi flat at (2 pi f_out sigma)^2 / B over the band B gives sigma
    sig = 1e-12
    sflat = np.full_like(f, (2 * np.pi * F_OUT * sig) ** 2 / (F_HI - F_LO))
    check("flat phase noise of known rms gives 1.000 ps", abs(jitter_s(sflat, f) / sig - 1) < 1e-3)
    check("twice the phase noise gives sqrt(2) times the jitter",
          abs(jitter_s(2 * sflat, f) / jitter_s(sflat, f) - math.sqrt(2)) < 1e-6)
    # deterministic jitter: a loop far narrower than the ripple (1 - H = 1 at 100 MHz): pushing 0.11 %/%,
    # 10 mV on 0.7 V at 4 GHz: dfm = 0.11 x 4 GHz x 0.01 / 0.7 = 6.286 MHz, theta = dfm / 100 MHz, peak to
    # peak 2 theta / (2 pi 4 GHz) = 5.002 ps; twice the pushing twice the jitter
    blk = {"pushing_pct": 0.11, "vdd": 0.7, "r1": 4e3, "c1": 1e-9, "c2": 1e-11, "r3": 1e3, "c3": 1e-13}
    lpx = {"kvco": 1e6, "cvar": 0.0}
    d1 = dj_s(blk, lpx, 1e-6, F_OUT)
    check(f"dj of a known ripple through a narrow loop is 5.002 ps ({d1*1e12:.4f})", abs(d1 * 1e12 - 5.002) < 0.005)
    blk2 = dict(blk, pushing_pct=0.22)
    check("twice the pushing gives twice the dj", abs(dj_s(blk2, lpx, 1e-6, F_OUT) / d1 - 2) < 1e-9)
    # the gain's transfer in the closed loop: D = 0.5 flat is the loop of half the gain
    fx = np.logspace(5, 9, 41)
    lph = {"kvco": 2e9, "cvar": 1e-13, "lag": (fx, np.full(len(fx), 0.5 + 0j))}
    h_lag = closed_loop(blk, lph, 50e-6, np.array([3e6, 30e6]))
    h_half = closed_loop(blk, {"kvco": 1e9, "cvar": 1e-13}, 50e-6, np.array([3e6, 30e6]))
    check("closed loop: a flat D of 0.5 is the loop of half the gain", np.max(np.abs(h_lag - h_half)) < 1e-12)
    blk3 = dict(blk, pushing_pct=-0.11)
    check("a negative pushing gives the same dj, positive", abs(dj_s(blk3, lpx, 1e-6, F_OUT) / d1 - 1) < 1e-12)
    # the ISF reader on a synthetic ring: a sine at f0 whose phase steps by g(x) dq / (2 pi) at each kick
    t0 = 250e-12
    gfun = lambda x: 1e13 * np.sin(2 * np.pi * x) + 2e12         # rad/C
    kt, kq = [], []
    cyc, xprev = 0, 0.0
    for k, (x, q) in enumerate([(k / 20, 0.5e-15) for k in range(20)] + [(0.25, 1e-15), (0.75, 1e-15)]):
        cyc += 0 if k == 0 else (5 if x >= xprev else 6)
        kt.append(2e-9 + (cyc + x) * t0 + 1.5e-12)
        kq.append(q)
        xprev = x
    tv = 2e-9 + (cyc + 5) * t0
    tt = np.arange(0, tv + 2e-9, t0 / 200)
    fv = 1 / t0 + np.where(tt > tv, 1e6, 0.0)                  # a 1 MHz step: kvbn = 1e6 / 2e-3
    base = np.cumsum(fv) * (t0 / 200)                          # cycles
    ph = np.zeros_like(tt)
    xtrue = []
    for a, q in zip(kt, kq):
        i = int(np.searchsorted(tt, a))
        x = (base[i] + ph[i] / (2 * np.pi)) % 1.0            # the ring's phase at the kick, in cycles
        xtrue.append(x)
        ph += np.where(tt > a, gfun(x) * q, 0.0)
    phase = 2 * np.pi * np.cumsum(fv) * (t0 / 200) + ph
    import tempfile
    with tempfile.TemporaryDirectory() as td:
        cols = [tt]
        for i, n in enumerate(NODES):
            cols.append(0.5 - 0.14 * np.sin(phase - 2 * np.pi * i / 8))
        cols.append(np.full_like(tt, -2e-3))
        wave = os.path.join(td, "w.txt")
        np.savetxt(wave, np.array(cols).T, header=" ".join(["time"] + [f"v({n})" for n in NODES] + ["i(vring)"]),
                   comments="")
        kf = os.path.join(td, "k.txt")
        np.savetxt(kf, np.array([kt, kq, np.zeros(len(kt))]).T)
        import contextlib
        import io
        buf = io.StringIO()
        with contextlib.redirect_stdout(buf):
            res = isf(wave, kf, td, 5, 3, 16, tv, 2e-3, (3, 4), 0.7)
        figs = dict(l.split(" = ") for l in buf.getvalue().splitlines() if " = " in l and not l.startswith("note"))
        want_h = gfun(np.array(xtrue))
        check("the kicks' phases read as they were (0.005 cycles)",
              float(np.max(np.abs((res[:, 0] - np.array(xtrue) + 0.5) % 1.0 - 0.5))) < 0.005)
        got_h = 2 * np.pi * res[:, 1] / res[:, 2]
        err = float(np.max(np.abs(got_h - want_h)) / 1e13)
        check(f"ISF of a synthetic ring recovered within 2 % of its peak ({err*100:.2f} %)", err < 0.02)
        check("its 2 dq kicks read as linear (1.00)", all(abs(float(figs[f"isf_linearity_{i}"]) - 1) < 0.03 for i in (0, 1)))
        check(f"its vbn sensitivity 5e8 Hz/V ({figs['kvbn_hz_per_v']})", abs(float(figs["kvbn_hz_per_v"]) / 5e8 - 1) < 0.02)
        check(f"its f0 4 GHz ({figs['f0_hz']})", abs(float(figs["f0_hz"]) / 4e9 - 1) < 1e-4)
        # a sign swapped: the phase retarded instead of advanced must read negative
        check("a phase retard reads negative", np.sign(res[5, 1]) == np.sign(gfun(res[5, 0])))
        # garbled and missing inputs fail
        with open(wave) as fh:
            text = fh.read()
        bad = os.path.join(td, "bad.txt")
        with open(bad, "w") as fh:
            fh.write(text.replace("e-", "x-", 1).replace("\n", "\n1 nan\n", 1))
        for name, args in (("garbled waveforms", (bad, kf)), ("missing waveforms", (os.path.join(td, "no.txt"), kf)),
                           ("missing kicks", (wave, os.path.join(td, "no.txt")))):
            try:
                with contextlib.redirect_stdout(io.StringIO()):
                    isf(args[0], args[1], td, 5, 3, 16, tv, 2e-3, (3, 4), 0.7)
                check(f"{name} fail", False)
            except (BudgetError, ValueError):
                check(f"{name} fail", True)
        # lock point: two bands hold the target; the nearer to vmid is taken, in either order of the file
        blocks = dict(vmid=0.37)
        rows = []
        for band, f_at_lo in ((3, 3.9e9), (4, 3.7e9)):
            for vv in np.linspace(0.15, 0.55, 9):
                rows.append((band, vv, f_at_lo + (vv - 0.15) * 1e9, 1e-13))
        osc = np.array(rows)
        a = lock_point(blocks, osc)
        b = lock_point(blocks, osc[::-1][np.argsort(osc[::-1][:, 0] * 10 + osc[::-1][:, 1] * 0, kind="stable")][::-1]
                       if False else np.r_[osc[9:], osc[:9]])
        check(f"lock point: band 4 at 0.45 V nearer vmid than band 3 at 0.25 V ({a['band']}, {a['vctrl']:.3f})",
              a["band"] == 4 and abs(a["vctrl"] - 0.45) < 1e-9)
        check("lock point the same with the bands in the other order", b["band"] == 4)
        check("kvco of a 1 GHz/V curve is 1 GHz/V", abs(a["kvco"] / 1e9 - 1) < 1e-9)
        # a parameter folder with a missing key or a garbled number fails
        p = os.path.join(td, "blocks.txt")
        with open(p, "w") as fh:
            fh.write("corner = tt\nvdd = 0.7\n")
        try:
            read_keyvals(p, BLOCK_KEYS)
            check("a blocks.txt without its keys fails", False)
        except BudgetError:
            check("a blocks.txt without its keys fails", True)
        with open(p, "w") as fh:
            fh.write("".join(f"{k} = 1\n" for k in BLOCK_KEYS).replace("vdd = 1", "vdd = 0.7.1"))
        try:
            read_keyvals(p, BLOCK_KEYS)
            check("a garbled number in blocks.txt fails", False)
        except BudgetError:
            check("a garbled number in blocks.txt fails", True)
    # the filter: at low frequency R3's noise reaches vctrl whole, R1's not at all (C1 open... shorted);
    # at high frequency both are divided by the capacitors
    blocks = dict(r1=4e3, c1=62e-12, c2=1.2e-12, r3=4.8e3, c3=0.2e-12)
    t1, t3 = filter_transfers(blocks, dict(cvar=0.0), np.array([1.0, 1e12]))
    ct = 62e-12 + 1.2e-12 + 0.2e-12
    check("R3's noise reaches vctrl by (C1 + C2) / (C1 + C2 + C3) at 1 Hz", abs(abs(t3[0]) - 63.2 / 63.4) < 1e-6)
    check("R1's noise reaches vctrl by C1 / (C1 + C2 + C3) at 1 Hz", abs(abs(t1[0]) - 62e-12 / ct) < 1e-6)
    check("both are shunted far above the poles", abs(t1[1]) < 1e-3 and abs(t3[1]) < 1e-2)
    print(f"selftest_failures = {fails}")
    return fails


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("dirs", nargs="*")
    ap.add_argument("--plot")
    ap.add_argument("--note", default="", help="a line under the plot's title: the runs it comes from")
    ap.add_argument("--lockpoint")
    ap.add_argument("--dj", metavar="PDIR", help="dj_ps alone from a parameter folder")
    ap.add_argument("--isf", nargs=3, metavar=("WAVE", "KICKS", "NDIR"))
    ap.add_argument("--seg", type=int, default=5)
    ap.add_argument("--settle", type=int, default=3)
    ap.add_argument("--points", type=int, default=16)
    ap.add_argument("--tv", type=float)
    ap.add_argument("--dvbn", type=float)
    ap.add_argument("--vbn-cycles", type=int, nargs=2, default=(3, 4))
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--selftest", action="store_true")
    a = ap.parse_args()
    try:
        if a.selftest:
            sys.exit(1 if selftest() else 0)
        if a.lockpoint:
            blocks, osc, pump = read_params(a.lockpoint)
            lp = lock_point(blocks, osc)
            print(f"band = {lp['band']}")
            print(f"vctrl = {lp['vctrl']:.5f}")
            print(f"f_hz = {F_OUT:.6e}")
            print(f"vmid = {blocks['vmid']}")
            print(f"kvco_hz_per_v = {lp['kvco']:.5e}")
            return
        if a.dj:
            dj_only(a.dj)
            return
        if a.isf:
            if a.tv is None or a.dvbn is None or a.vdd is None:
                raise BudgetError("--isf needs --tv, --dvbn and --vdd")
            isf(*a.isf, a.seg, a.settle, a.points, a.tv, a.dvbn, a.vbn_cycles, a.vdd)
            return
        if len(a.dirs) != 2:
            ap.error("give PDIR and NDIR")
        budget(a.dirs[0], a.dirs[1], a.plot, a.note)
    except BudgetError as e:
        print(f"noise_budget: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
