#!/usr/bin/python3
"""fe_delay.py: the front end's large-signal delay for the model's parameter file (fe_delay_s).

Bench blocks measures the front end's pulse response at an eighth of the transmitter's swing
(pulse.fig: pulse_b7, pulse_dt_s, pulse_t0_s, on the transmitter's time axis) and its static
curve (sat.fig: sat_lin_v, sat_out_v). The model's CTLE output for a sent sequence s_k is then

    m(t) = f( sum_k s_k p(t - k UI - t0 - d) ),   f = the curve, p = the pulse

(docs/model.md), with d = 0 before this measurement. This script takes the CTLE's output for
the transmitter's full-swing PRBS7 (the deck fe_prbs of bench blocks, boost 7) and finds the d
that gives the least rms difference between m(t) and that output over a window: the shift of
the large-signal output that the small-signal pulse leaves out.

    fe_delay.py --pulse pulse.fig --sat sat.fig --sent sent.txt --wave fe_prbs.txt
                --ui UI --t0 T0 --from A --to B

--sent is obrix-meas pwl's --bitsout (one character 0 or 1 a bit, bit 0 starting at T0 on the
deck's axis); --wave is ngspice wrdata output with a header line: time and the differential
output. Prints fe_delay_s (s), fe_fit_rms_mv (at d), fe_fit_rms0_mv (at d = 0), fe_fit_points.
The search: every 0.25 ps over -20 to +20 ps, then every 0.01 ps within 0.5 ps of the best.
Exits 1, printing no figure, on a missing or garbled input, a window with fewer than 64 points
or outside the wave, or a best shift at either end of the range (no minimum inside it).
"""
import argparse
import sys

import numpy as np

RANGE_S = 20e-12


def die(msg):
    print("fe_delay.py: " + msg, file=sys.stderr)
    sys.exit(1)


def fields(path):
    out = {}
    try:
        with open(path) as f:
            for n, line in enumerate(f, 1):
                s = line.split("#", 1)[0].strip()
                if not s:
                    continue
                parts = s.split()
                if len(parts) < 3 or parts[1] != "=":
                    die("%s line %d: not 'name = values'" % (path, n))
                try:
                    out[parts[0]] = np.array([float(x) for x in parts[2:]])
                except ValueError:
                    die("%s line %d: a value is not a number" % (path, n))
    except OSError as e:
        die("cannot read %s: %s" % (path, e.strerror))
    return out


def need(d, name, path, n=None):
    if name not in d:
        die("%s has no %s" % (path, name))
    v = d[name]
    if n is not None and len(v) != n:
        die("%s: %s has %d values, not %d" % (path, name, len(v), n))
    if not np.all(np.isfinite(v)):
        die("%s: %s is not finite" % (path, name))
    return v


def main():
    ap = argparse.ArgumentParser()
    for a in ("pulse", "sat", "sent", "wave"):
        ap.add_argument("--" + a, required=True)
    for a in ("ui", "t0", "from", "to"):
        ap.add_argument("--" + a, required=True, type=float)
    a = ap.parse_args()
    pf = fields(a.pulse)
    q = need(pf, "pulse_b7", a.pulse)
    dt = need(pf, "pulse_dt_s", a.pulse, 1)[0]
    t0p = need(pf, "pulse_t0_s", a.pulse, 1)[0]
    if len(q) < 16 or not dt > 0:
        die("%s: pulse_b7 too short or pulse_dt_s not positive" % a.pulse)
    sf = fields(a.sat)
    sl = need(sf, "sat_lin_v", a.sat)
    so = need(sf, "sat_out_v", a.sat)
    if len(sl) != len(so) or len(sl) < 3 or np.any(np.diff(sl) <= 0):
        die("%s: sat_lin_v and sat_out_v must be equally long (3 or more) and sat_lin_v increasing" % a.sat)
    try:
        text = open(a.sent).read().strip()
    except OSError as e:
        die("cannot read %s: %s" % (a.sent, e.strerror))
    if not text or set(text) - {"0", "1"}:
        die("%s: not a string of 0 and 1" % a.sent)
    s = np.array([1.0 if c == "1" else -1.0 for c in text])
    try:
        w = np.loadtxt(a.wave, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        die("cannot read %s: %s" % (a.wave, e))
    if w.shape[1] < 2 or w.shape[0] < 2 or not np.all(np.isfinite(w[:, :2])):
        die("%s: no time and value columns" % a.wave)
    t, v = w[:, 0], w[:, 1]
    if np.any(np.diff(t) <= 0):
        die("%s: time does not increase" % a.wave)
    if not (t[0] <= a.__dict__["from"] < a.to <= t[-1]):
        die("the window %g to %g s is not inside the wave (%g to %g s)" % (a.__dict__["from"], a.to, t[0], t[-1]))
    m = (t >= a.__dict__["from"]) & (t <= a.to)
    tw, vw = t[m], v[m]
    if len(tw) < 64:
        die("the window holds %d points, fewer than 64" % len(tw))
    span = (len(q) - 1) * dt
    # every bit whose pulse reaches the window, at any shift in the range, must have been sent
    k_first = int(np.floor((tw[0] - a.t0 - t0p - span - RANGE_S) / a.ui))
    k_last = int(np.ceil((tw[-1] - a.t0 - t0p + RANGE_S) / a.ui))
    if k_last >= len(s):
        die("%s holds %d bits; the window needs bit %d" % (a.sent, len(s), k_last))
    k_first = max(k_first, 0)
    ks = np.arange(k_first, k_last + 1)

    def model(d):
        acc = np.zeros_like(tw)
        for k in ks:
            y = (tw - a.t0 - t0p - k * a.ui - d) / dt
            ok = (y >= 0) & (y <= len(q) - 1)
            i = np.minimum(y[ok].astype(int), len(q) - 2)
            fr = y[ok] - i
            acc[ok] += s[k] * (q[i] + fr * (q[i + 1] - q[i]))
        # f, extended with its end slopes
        out = np.interp(acc, sl, so)
        lo, hi = acc < sl[0], acc > sl[-1]
        out[lo] = so[0] + (acc[lo] - sl[0]) * (so[1] - so[0]) / (sl[1] - sl[0])
        out[hi] = so[-1] + (acc[hi] - sl[-1]) * (so[-1] - so[-2]) / (sl[-1] - sl[-2])
        return out

    def rms(d):
        return float(np.sqrt(np.mean((model(d) - vw) ** 2)))

    coarse = np.arange(-RANGE_S, RANGE_S + 1e-15, 0.25e-12)
    e = [rms(d) for d in coarse]
    j = int(np.argmin(e))
    if j == 0 or j == len(coarse) - 1:
        die("the least rms difference is at the end of the range (%g s): no minimum inside +-%g s" % (coarse[j], RANGE_S))
    fine = np.arange(coarse[j] - 0.5e-12, coarse[j] + 0.5e-12 + 1e-16, 0.01e-12)
    ef = [rms(d) for d in fine]
    jf = int(np.argmin(ef))
    print("fe_delay_s = %.4e" % fine[jf])
    print("fe_fit_rms_mv = %.3f" % (ef[jf] * 1e3))
    print("fe_fit_rms0_mv = %.3f" % (rms(0.0) * 1e3))
    print("fe_fit_points = %d" % len(tw))


if __name__ == "__main__":
    main()
