"""Avrin loop design: the third-order type-2 charge-pump loop, its figures, and a first-cut filter.

Phase domain (continuous time; the loop is 30 times slower than the 250 MHz reference):
    PFD and pump    icp / 2 pi                       (A/rad)
    filter          Z(s) = (1 + s R1 C1) / (s Q(s)),  from pump current to vctrl, with
                    Q(s) = C2 (1 + s R1 C1)(1 + s R3 C3) + C1 (1 + s R3 C3) + C3 (1 + s R1 C1)
                    (R1 + C1 in parallel with C2, then R3 to vctrl and C3 to the return rail)
    oscillator      2 pi kvco / s                    (kvco in Hz/V)
    divider         1 / N
    open loop       G(s) = icp kvco Z(s) / (N s) = K (1 + s R1 C1) / (s^2 Q(s)),  K = icp kvco / N
    closed loop     H(s) = G / (1 + G)  (output phase over N times the reference phase)
    phase error     E(s) = 1 / (1 + G)  (of a reference phase step)
Figures: bandwidth = the -3 dB frequency of |H| (not the crossover), peaking = max |H| in dB,
phase margin = 180 + arg G at |G| = 1, settling = time from a 300 ps reference step until the phase
error, sampled once a reference cycle, stays within 10 ps peak to peak (the behavioural loop's
measure). Second-order guides: wn = sqrt(K / C1), zeta = R1 C1 wn / 2.
Reference spur: a charge error q each reference cycle (leakage or pump mismatch during the reset
pulse) is a current of fundamental 2 q fref; through Z it gives vctrl ripple v1 = 2 q fref |Z(j wref)|,
phase modulation beta = kvco v1 / fref, and a spur of 20 log10(beta / 2) dBc at each side.

Usage: python3 model/loop_design.py [--icp A] [--kvco HZ_PER_V] [--n N] [--r1 OHM --c1 F --c2 F
        --r3 OHM --c3 F] [--design]   (prints the figures of the given filter; --design proposes one)
       python3 model/loop_design.py --edges FILE   (settling and phase error of a simulated edges.txt)
       python3 model/loop_design.py --selftest
Only numpy; no scipy.
"""
import argparse
import math
import sys

import numpy as np

FREF = 250e6
TREF = 1 / FREF
STEP = 300e-12          # the phase step of the loop run
WINDOW = 10e-12         # settled: within 10 ps peak to peak
BW_TARGET = 8e6         # specification: 8 MHz at typical, N = 16, mid-band
BW_MIN, BW_MAX, PEAK_MAX = 4e6, 20e6, 1.5   # specification: every corner, ratio and band
RC_CORNERS = {"ff_cold": 0.85, "tt": 1.0, "ss_hot": 1.15}   # R and C spread of the corners


def polys(icp, kvco, n, r1, c1, c2, r3, c3):
    """Numerator and denominator of G(s) as numpy poly1d."""
    k = float(icp * kvco / n)          # a numpy scalar times poly1d would give an array
    a = np.poly1d([float(r1 * c1), 1.0])
    b = np.poly1d([float(r3 * c3), 1.0])
    q = a * b * float(c2) + b * float(c1) + a * float(c3)
    return a * k, np.poly1d([1.0, 0.0, 0.0]) * q


def sweep_figures(f, g):
    """bw_hz, peaking_db, crossover_hz from the open loop G sampled at F (Hz, rising, log-spaced): the
    -3 dB frequency of G / (1 + G) above its peak and |G| = 1, each interpolated in log f."""
    hdb = 20 * np.log10(np.abs(g / (1 + g)))
    peak = float(hdb.max())
    ipk = int(hdb.argmax())
    below = np.nonzero(hdb[ipk:] < -3.0103)[0]
    if len(below) == 0:
        raise ValueError("no -3 dB point below 10 GHz")
    i = ipk + int(below[0])
    # interpolate in log f
    x0, x1, y0, y1 = math.log(f[i - 1]), math.log(f[i]), hdb[i - 1], hdb[i]
    bw = math.exp(x0 + (-3.0103 - y0) * (x1 - x0) / (y1 - y0))
    mag = np.abs(g)
    j = int(np.nonzero(mag < 1)[0][0])
    x0, x1, y0, y1 = math.log(f[j - 1]), math.log(f[j]), math.log(mag[j - 1]), math.log(mag[j])
    fc = math.exp(x0 - y0 * (x1 - x0) / (y1 - y0))
    return bw, peak, fc


def figures(icp, kvco, n, r1, c1, c2, r3, c3):
    """bw_hz, peaking_db, pm_deg, crossover_hz of the loop."""
    num, den = polys(icp, kvco, n, r1, c1, c2, r3, c3)
    f = np.logspace(4, 10, 6001)
    s = 2j * np.pi * f
    bw, peak, fc = sweep_figures(f, num(s) / den(s))
    gc = num(2j * np.pi * fc) / den(2j * np.pi * fc)
    pm = 180 + math.degrees(np.angle(gc))
    return bw, peak, pm, fc


def error_response(icp, kvco, n, r1, c1, c2, r3, c3, t):
    """Phase error e(t) (s) after a STEP reference step: inverse Laplace of STEP D / (s (D + Nm))."""
    num, den = polys(icp, kvco, n, r1, c1, c2, r3, c3)
    # D = s^2 Q: e(s) = STEP * s Q / (D + Nm); all poles simple and in the left half plane
    enum = STEP * np.poly1d([1.0, 0.0]) * np.polydiv(den, np.poly1d([1.0, 0.0, 0.0]))[0]
    eden = den + num
    poles = eden.roots
    if np.any(poles.real >= 0):
        raise ValueError("unstable loop")
    deriv = eden.deriv()
    e = np.zeros_like(t, dtype=complex)
    for p in poles:
        e += enum(p) / deriv(p) * np.exp(p * t)
    return e.real


def settle_time(e, period=TREF, window=WINDOW, tail=32):
    """Time from sample 0 to the first sample from which e stays within window peak to peak.

    e: the phase error once a reference cycle, the stepped edge first. Needs `tail` samples after
    the settling sample; raises ValueError otherwise, or on a garbled input."""
    e = np.asarray(e, dtype=float)
    if e.ndim != 1 or len(e) < tail + 1 or not np.all(np.isfinite(e)):
        raise ValueError("phase error record missing, too short or not finite")
    hi = np.maximum.accumulate(e[::-1])[::-1]
    lo = np.minimum.accumulate(e[::-1])[::-1]
    inside = (hi - lo) <= window
    # the first index from which every later one is inside
    if not inside[-1]:
        raise ValueError("not settled at the end")
    k = len(e) - 1
    while k > 0 and inside[k - 1]:
        k -= 1
    if len(e) - k < tail:
        raise ValueError(f"only {len(e) - k} cycles after settling, {tail} needed")
    return k * period


def loop_settle(icp, kvco, n, r1, c1, c2, r3, c3, ncyc=400):
    t = np.arange(ncyc) * TREF
    return settle_time(error_response(icp, kvco, n, r1, c1, c2, r3, c3, t))


def spur_dbc(q, icp, kvco, n, r1, c1, c2, r3, c3):
    """Reference spur (dBc) from a charge error q (C) each reference cycle."""
    num, den = polys(icp, kvco, n, r1, c1, c2, r3, c3)
    s = 2j * np.pi * FREF
    z = abs(num(s) / den(s)) * n * s / (icp * kvco)   # Z = G N s / (icp kvco)
    v1 = 2 * q * FREF * abs(z)
    beta = kvco * v1 / FREF
    return 20 * math.log10(beta / 2), v1


# The proposal, rounded: icp = 70 uA (so that C1 + C2 + C3 stays under 100 pF at zeta = 1.5), and the
# filter that design() gives for it at kvco = 3 GHz/V, N = 16. model/bhv_loop_filter.sp and
# model/bhv_charge_pump.sp carry these as their defaults.
PROPOSED = dict(icp=70e-6, r1=2.8e3, c1=90e-12, c2=1.8e-12, r3=3.3e3, c3=0.3e-12)


def design(icp, kvco, n, bw=BW_TARGET, zeta=1.5, c1_over_c2=50.0, c2_over_c3=6.0, f3_over_bw=20.0):
    """First-cut filter: zeta and the capacitor ratios fixed, C1 scaled until the bandwidth is bw;
    the third pole R3 C3 at f3_over_bw times the bandwidth."""
    k = icp * kvco / n

    def build(c1):
        wn = math.sqrt(k / c1)
        r1 = 2 * zeta / (wn * c1)
        c2 = c1 / c1_over_c2
        c3 = c2 / c2_over_c3
        r3 = 1 / (2 * math.pi * f3_over_bw * bw * c3)
        return r1, c1, c2, r3, c3

    lo, hi = 1e-12, 1e-9          # bandwidth falls as C1 grows
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        if figures(icp, kvco, n, *build(mid))[0] > bw:
            lo = mid
        else:
            hi = mid
    return build(math.sqrt(lo * hi))


def corner_values(rc, r1, c1, c2, r3, c3):
    return r1 * rc, c1 * rc, c2 * rc, r3 * rc, c3 * rc


def report(icp, kvco, n, r1, c1, c2, r3, c3, title):
    print(f"\n== {title}")
    print(f"icp = {icp*1e6:.1f} uA, kvco = {kvco/1e9:.3f} GHz/V, N = {n}: R1 = {r1/1e3:.3f} k, "
          f"C1 = {c1*1e12:.2f} p, C2 = {c2*1e12:.3f} p, R3 = {r3/1e3:.3f} k, C3 = {c3*1e12:.3f} p "
          f"(total C {(c1+c2+c3)*1e12:.1f} p)")
    k = icp * kvco / n
    wn = math.sqrt(k / c1)
    print(f"second-order guides: fn = {wn/2/math.pi/1e6:.2f} MHz, zeta = {r1*c1*wn/2:.2f}, "
          f"zero {1/(2*math.pi*r1*c1)/1e6:.2f} MHz, C2 pole {1/(2*math.pi*r1*c1*c2/(c1+c2))/1e6:.1f} MHz, "
          f"third pole {1/(2*math.pi*r3*c3)/1e6:.1f} MHz")
    print(f"{'corner':8s} {'bw_mhz':>7s} {'peak_db':>7s} {'pm_deg':>6s} {'fc_mhz':>6s} {'settle_ns':>9s}")
    for name, rc in RC_CORNERS.items():
        vals = corner_values(rc, r1, c1, c2, r3, c3)
        bw, pk, pm, fc = figures(icp, kvco, n, *vals)
        st = loop_settle(icp, kvco, n, *vals)
        print(f"{name:8s} {bw/1e6:7.2f} {pk:7.2f} {pm:6.1f} {fc/1e6:6.2f} {st*1e9:9.0f}")
    q = 0.01 * icp * 40e-12
    sp, v1 = spur_dbc(q, icp, kvco, n, r1, c1, c2, r3, c3)
    att = 1 / abs(1 + 2j * math.pi * FREF * r3 * c3)
    print(f"spur: 1 % of icp for 40 ps each cycle (q = {q*1e18:.0f} aC): vctrl ripple {v1*1e6:.2f} uV at "
          f"250 MHz, third pole passes {20*math.log10(att):.1f} dB, spur {sp:.1f} dBc at 4 GHz "
          f"(limit -35 dBc)")
    # the charge error that would reach the limit
    qlim = q * 10 ** ((-35 - sp) / 20)
    print(f"spur reaches -35 dBc at q = {qlim*1e15:.2f} fC a cycle ({qlim/(icp*40e-12)*100:.0f} % of icp "
          f"for 40 ps, or a steady leakage of {qlim*FREF*1e6:.2f} uA)")


def gain_sweep(icp, kvco, n, r1, c1, c2, r3, c3):
    print("\n== loop-gain spread (icp kvco / N against its nominal), tt R and C")
    print(f"{'gain':>5s} {'bw_mhz':>7s} {'peak_db':>7s} {'pm_deg':>6s} {'settle_ns':>9s}")
    for g in (0.5, 0.55, 0.7, 0.85, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0):
        bw, pk, pm, fc = figures(icp * g, kvco, n, r1, c1, c2, r3, c3)
        st = loop_settle(icp * g, kvco, n, r1, c1, c2, r3, c3)
        print(f"{g:5.2f} {bw/1e6:7.2f} {pk:7.2f} {pm:6.1f} {st*1e9:9.0f}")


def kvco_table(icp, r1, c1, c2, r3, c3):
    print("\n== bandwidth (MHz) and peaking (dB) over kvco and N, worst of the three R-C corners;")
    print("   '*' marks a cell outside 4..20 MHz or above 1.5 dB")
    ns = (10, 12, 14, 16, 18)
    print("kvco GHz/V " + " ".join(f"{'N=' + str(n):>22s}" for n in ns))
    for kv in (1e9, 1.5e9, 2e9, 3e9, 4e9, 5e9, 6e9, 8e9):
        cells = []
        for n in ns:
            bws, pks = [], []
            for rc in RC_CORNERS.values():
                bw, pk, _, _ = figures(icp, kv, n, *corner_values(rc, r1, c1, c2, r3, c3))
                bws.append(bw)
                pks.append(pk)
            ok = min(bws) >= BW_MIN and max(bws) <= BW_MAX and max(pks) <= PEAK_MAX
            cells.append(f"{min(bws)/1e6:5.1f}-{max(bws)/1e6:4.1f} {max(pks):4.2f}dB{' ' if ok else '*'}")
        print(f"{kv/1e9:10.1f} " + " ".join(f"{c:>22s}" for c in cells))


def zeta_sweep(icp, kvco, n):
    print(f"\n== settling of a 300 ps step against damping and bandwidth (icp = {icp*1e6:.0f} uA; designs "
          "with C1/C2 = 50, C2/C3 = 6, third pole 20x bw; tt)")
    print(f"{'zeta':>5s} " + " ".join(f"{'bw ' + str(int(b/1e6)) + ' MHz: pk dB, ns':>22s}"
                                      for b in (5e6, 8e6, 12e6)))
    for z in (0.8, 1.0, 1.2, 1.4, 1.6, 2.0):
        cells = []
        for b in (5e6, 8e6, 12e6):
            vals = design(icp, kvco, n, bw=b, zeta=z)
            _, pk, _, _ = figures(icp, kvco, n, *vals)
            st = loop_settle(icp, kvco, n, *vals, ncyc=800)
            cells.append(f"{pk:6.2f} {st*1e9:6.0f}")
        print(f"{z:5.1f} " + " ".join(f"{c:>22s}" for c in cells))


def edges_file(path):
    """Settling and settled phase error from the behavioural loop's edges.txt."""
    rows = []
    with open(path) as fh:
        for line in fh:
            if line.startswith("#") or not line.strip():
                continue
            parts = line.split()
            if len(parts) != 4:
                raise ValueError(f"{path}: unparsed line: {line.rstrip()}")
            rows.append([float(x) for x in parts])
    if not rows:
        raise ValueError(f"{path}: no edges")
    a = np.array(rows)
    e = a[:, 3]           # the deck's own difference, at full precision before printing
    jumps = np.nonzero(np.abs(np.diff(e)) > STEP / 2)[0]
    if len(jumps) != 1:
        raise ValueError(f"{path}: {len(jumps)} steps of the phase error found, one expected")
    ks = int(jumps[0]) + 1
    st = settle_time(e[ks:])
    print(f"step_ps = {(e[ks]) * 1e12:.1f}")
    print(f"settle_ns = {st * 1e9:.0f}")
    print(f"static_phase_ps = {e[-32:].mean() * 1e12:.2f}")
    print(f"wander_ps = {(e[-32:].max() - e[-32:].min()) * 1e12:.2f}")


def selftest():
    """Known answers for the measure and the loop figures; fails loudly."""
    fails = 0

    def check(name, cond):
        nonlocal fails
        print(f"{'ok  ' if cond else 'FAIL'} {name}")
        fails += 0 if cond else 1

    # settle_time: a decaying record of known answer, and the same in reverse sign
    k = np.arange(100)
    e = -300e-12 * 0.8 ** k            # |e| <= 10 ps from 0.8^k <= 1/30: k = 16
    check("settle of 300 ps * 0.8^k is 16 cycles", abs(settle_time(e) - 16 * TREF) < 1e-15)
    check("settle of the opposite sign is the same", abs(settle_time(-e) - 16 * TREF) < 1e-15)
    ring = 300e-12 * (-0.5) ** k       # peak to peak 1.5 |e_k|: inside from k = 6 (1.5*300/64 = 7 ps)
    check("settle of an alternating record is 6 cycles", abs(settle_time(ring) - 6 * TREF) < 1e-15)
    for name, bad in (("empty", []), ("too short", e[:20]), ("not finite", np.r_[e[:60], np.nan, e[61:]]),
                      ("never settles", 300e-12 * np.sin(k))):
        try:
            settle_time(bad)
            check(f"{name} record fails", False)
        except ValueError:
            check(f"{name} record fails", True)
    # a second-order loop (C2, C3 -> 0, R3 -> 0): zeta = 1/sqrt(2) peaks 20 log10 of a known value
    icp, kv, n = 100e-6, 3e9, 16
    wn = 2 * math.pi * 2e6
    c1 = icp * kv / n / wn ** 2
    r1 = 2 * (1 / math.sqrt(2)) / (wn * c1)
    bw, pk, pm, fc = figures(icp, kv, n, r1, c1, 1e-18, 1e-3, 1e-18)
    # H = (2 z wn s + wn^2)/(s^2 + 2 z wn s + wn^2), z = 0.7071: |H| = 1/sqrt2 at w = 2.0582 wn,
    # peak 2.1 dB; phase margin 65.5 deg at crossover 1.554 wn
    check(f"2nd-order bw {bw/1e6:.3f} MHz = 2.058 fn", abs(bw / 2e6 - 2.0582) < 0.005)
    check(f"2nd-order peaking {pk:.3f} dB = 2.10 dB", abs(pk - 2.10) < 0.02)
    check(f"2nd-order phase margin {pm:.2f} deg = 65.5", abs(pm - 65.53) < 0.1)
    # double the loop gain: the bandwidth must grow, not shrink (catches a swapped sign or factor)
    bw2 = figures(2 * icp, kv, n, r1, c1, 1e-18, 1e-3, 1e-18)[0]
    check(f"twice the gain widens the loop ({bw2/bw:.2f} x)", 1.3 < bw2 / bw < 2.0)
    # the error response starts at the step and ends at zero
    t = np.arange(400) * TREF
    er = error_response(icp, kv, n, r1, c1, 1e-18, 1e-3, 1e-18, t)
    check("error starts at the step", abs(er[0] - STEP) < 1e-15)
    check("error ends at zero", abs(er[-1]) < 1e-15)
    # spur: twice the charge is 6.02 dB more
    s1 = spur_dbc(1e-16, icp, kv, n, 2.4e3, 72e-12, 2.4e-12, 4e3, 0.4e-12)[0]
    s2 = spur_dbc(2e-16, icp, kv, n, 2.4e3, 72e-12, 2.4e-12, 4e3, 0.4e-12)[0]
    check(f"spur grows 6.02 dB with twice the charge ({s2 - s1:.2f})", abs(s2 - s1 - 6.0206) < 1e-3)
    print(f"selftest_failures = {fails}")
    return fails


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--icp", type=float, default=100e-6)
    ap.add_argument("--kvco", type=float, default=3e9, help="Hz/V at the band and point of lock")
    ap.add_argument("--n", type=int, default=16)
    ap.add_argument("--r1", type=float)
    ap.add_argument("--c1", type=float)
    ap.add_argument("--c2", type=float)
    ap.add_argument("--r3", type=float)
    ap.add_argument("--c3", type=float)
    ap.add_argument("--design", action="store_true", help="propose a filter and print its tables")
    ap.add_argument("--edges", help="edges.txt of the behavioural loop")
    ap.add_argument("--selftest", action="store_true")
    a = ap.parse_args()
    if a.selftest:
        sys.exit(1 if selftest() else 0)
    if a.edges:
        edges_file(a.edges)
        return
    given = [a.r1, a.c1, a.c2, a.r3, a.c3]
    if all(v is not None for v in given):
        report(a.icp, a.kvco, a.n, *given, "the given filter")
        gain_sweep(a.icp, a.kvco, a.n, *given)
        kvco_table(a.icp, *given)
    elif any(v is not None for v in given):
        sys.exit("give all of --r1 --c1 --c2 --r3 --c3, or none")
    if a.design or not any(v is not None for v in given):
        report(a.icp, a.kvco, a.n, 2.7e3, 60e-12, 2e-12, 2e3, 0.25e-12, "first cut of the transistor loop filter")
        vals = design(a.icp, a.kvco, a.n)
        report(a.icp, a.kvco, a.n, *vals, "design at this icp: bandwidth 8 MHz, zeta 1.5, C2 = C1/50, "
               "C3 = C2/6, third pole 20x bw")
        p = PROPOSED
        pv = (p["r1"], p["c1"], p["c2"], p["r3"], p["c3"])
        vals = design(p["icp"], a.kvco, a.n)
        report(p["icp"], a.kvco, a.n, *vals, "the same design at icp = 70 uA (unrounded)")
        report(p["icp"], a.kvco, a.n, *pv, "PROPOSED, rounded")
        gain_sweep(p["icp"], a.kvco, a.n, *pv)
        kvco_table(p["icp"], *pv)
        zeta_sweep(p["icp"], a.kvco, a.n)


if __name__ == "__main__":
    main()
