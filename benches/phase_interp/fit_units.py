#!/usr/bin/env python3
"""Choose the phase interpolator's DAC finger counts from measured phase curves.

Design aid (it judges nothing). Input: the logs of benches/phase_interp/pi_curve.spice at
one or more corners (lines "curve x phase_o phase_p swing"). Each log gives the phase after
the clk_buf against the share x of the DAC current on bus A over one quadrant. The script
looks for 16 whole finger counts n(1..16), 128 in all (the cell's DAC), so that code k of a
quadrant (bus A holding units 1..k, x_k = (n1 + .. + nk)/128) gives the phase 5.625*k degrees
after the quadrant's start, and makes the worst error over all given corners least: at
each corner the error of codes 0..16 is taken after its mean over codes 0..15 is removed
(the INL of a period whose four quadrants repeat this one).

  fit_units.py LOG [LOG ...]            prints the counts and each corner's error
  fit_units.py --counts n1,..,n16 LOG.. prints the error of the given counts only
  fit_units.py --tables n1,..,n16 TB_LOG [TB_LOG ...]
      takes each corner's curve from a code-phase table of phase_interp_tb.spice run with
      the counts n1..n16 instead (the phase at the cumulative counts of each quadrant,
      averaged over the four quadrants), then fits as above

The phase between measured points is a monotone cubic (Fritsch-Carlson) in x.
"""
import math
import sys

NF = 128
NU = 16
LSB = 360.0 / 64


def read_curve(path):
    pts = []
    with open(path) as f:
        for line in f:
            w = line.split()
            if w and w[0] == "curve_failed":
                sys.exit(f"fit_units: {path}: a curve point failed: {line.strip()}")
            if len(w) == 5 and w[0] == "curve":
                pts.append((float(w[1]), float(w[2])))
    if len(pts) < 5:
        sys.exit(f"fit_units: {path}: fewer than 5 curve points")
    pts.sort()
    xs = [p[0] for p in pts]
    ph = [p[1] for p in pts]
    if xs[0] != 0.0 or xs[-1] != 1.0:
        sys.exit(f"fit_units: {path}: the curve must run from x = 0 to x = 1")
    # unwrap against the first point (the quadrant spans about 90 degrees)
    out = [0.0]
    for i in range(1, len(ph)):
        d = ph[i] - ph[i - 1]
        d -= 360.0 * round(d / 360.0)
        if d <= 0:
            sys.exit(f"fit_units: {path}: the phase does not rise with x at x = {xs[i]}")
        out.append(out[-1] + d)
    return xs, out


def read_table(path, counts):
    """Curve (x, phase) of one corner from a code-phase table run with the given counts."""
    ph = {}
    with open(path) as f:
        for line in f:
            w = line.split()
            if w and w[0] == "row":
                if len(w) != 12 or w[11] != "1":
                    sys.exit(f"fit_units: {path}: bad or failed row: {line.strip()}")
                ph[int(w[1])] = float(w[2])
    if sorted(ph) != list(range(64)):
        sys.exit(f"fit_units: {path}: the table does not hold codes 0..63")
    cum = [0]
    for n in counts:
        cum.append(cum[-1] + n)
    xs = [c / NF for c in cum]
    acc = [0.0] * (NU + 1)
    for q in range(4):
        base = ph[16 * q]
        for k in range(NU + 1):
            d = ph[(16 * q + k) % 64] - base
            d -= 360.0 * math.floor(d / 360.0)
            if k == NU and d < 1.0:
                d += 360.0
            acc[k] += d / 4
    for k in range(1, NU + 1):
        if acc[k] <= acc[k - 1]:
            sys.exit(f"fit_units: {path}: the table's phase does not rise at code {k}")
    return xs, acc


def pchip(xs, ys):
    n = len(xs)
    h = [xs[i + 1] - xs[i] for i in range(n - 1)]
    s = [(ys[i + 1] - ys[i]) / h[i] for i in range(n - 1)]
    m = [0.0] * n
    m[0], m[-1] = s[0], s[-1]
    for i in range(1, n - 1):
        if s[i - 1] * s[i] <= 0:
            m[i] = 0.0
        else:
            w1 = 2 * h[i] + h[i - 1]
            w2 = h[i] + 2 * h[i - 1]
            m[i] = (w1 + w2) / (w1 / s[i - 1] + w2 / s[i])

    def f(x):
        i = 0
        while i < n - 2 and x > xs[i + 1]:
            i += 1
        t = (x - xs[i]) / h[i]
        h00 = 2 * t**3 - 3 * t**2 + 1
        h10 = t**3 - 2 * t**2 + t
        h01 = -2 * t**3 + 3 * t**2
        h11 = t**3 - t**2
        return h00 * ys[i] + h10 * h[i] * m[i] + h01 * ys[i + 1] + h11 * h[i] * m[i + 1]

    return f


def errors(cum, f):
    e = [f(cum[k] / NF) - LSB * k for k in range(NU + 1)]
    mean = sum(e[:NU]) / NU
    return [v - mean for v in e]


def cost(cum, fs, p=None):
    """Worst |error| over the corners, or with p its p-norm (smooth, for the search)."""
    if p is None:
        return max(max(abs(v) for v in errors(cum, f)) for f in fs)
    return sum(sum(abs(v) ** p for v in errors(cum, f)) for f in fs) ** (1.0 / p)


def descend(cum, fs, p):
    cur = cost(cum, fs, p)
    improved = True
    while improved:
        improved = False
        for k in range(1, NU):
            for d in (-3, -2, -1, 1, 2, 3):
                c = cum[k] + d
                if c <= cum[k - 1] or c >= cum[k + 1]:
                    continue
                trial = cum[:k] + [c] + cum[k + 1:]
                v = cost(trial, fs, p)
                if v < cur - 1e-12:
                    cum, cur, improved = trial, v, True
    return cum


def fit(fs, restarts=40, seed=1):
    """Least worst error: from the counts whose phase, averaged over the corners, is ideal,
    and from a fixed number of random perturbations of it (fixed seed), descend on p-norms
    of rising p (2, 8, 32) and last on the worst error itself; keep the best."""
    import random
    rng = random.Random(seed)
    cum0 = [0]
    for k in range(1, NU):
        best = min(range(1, NF), key=lambda c: abs(sum(f(c / NF) for f in fs) / len(fs) - LSB * k))
        cum0.append(best)
    cum0.append(NF)
    best, bestv = None, None
    for r in range(restarts + 1):
        cum = list(cum0)
        if r:
            for k in range(1, NU):
                cum[k] = min(max(cum[k] + rng.randint(-4, 4), cum[k - 1] + 1), NF - (NU - k))
        for p in (2, 8, 32, None):
            cum = descend(cum, fs, p)
        v = cost(cum, fs)
        if bestv is None or v < bestv - 1e-12:
            best, bestv = cum, v
    return best


def main(argv):
    counts = None
    if len(argv) > 1 and argv[1] == "--tables":
        if len(argv) < 4:
            sys.exit("fit_units: --tables needs n1,..,n16 and at least one table")
        used = [int(v) for v in argv[2].split(",")]
        if len(used) != NU or sum(used) != NF:
            sys.exit(f"fit_units: --tables needs {NU} counts summing to {NF}")
        logs = argv[3:]
        fs = [pchip(*read_table(p, used)) for p in logs]
        return report(None, logs, fs)
    if len(argv) > 1 and argv[1] == "--counts":
        if len(argv) < 3:
            sys.exit("fit_units: --counts needs n1,..,n16")
        counts = [int(v) for v in argv[2].split(",")]
        if len(counts) != NU or sum(counts) != NF or min(counts) < 1:
            sys.exit(f"fit_units: --counts needs {NU} positive counts summing to {NF}")
        argv = argv[2:]
    logs = argv[1:]
    if not logs:
        sys.exit(__doc__)
    fs = [pchip(*read_curve(p)) for p in logs]
    return report(counts, logs, fs)


def report(counts, logs, fs):
    if counts is None:
        cum = fit(fs)
        counts = [cum[k] - cum[k - 1] for k in range(1, NU + 1)]
    cum = [0]
    for n in counts:
        cum.append(cum[-1] + n)
    print("counts " + ",".join(str(n) for n in counts))
    for p, f in zip(logs, fs):
        e = errors(cum, f)
        steps = [e[k] - e[k - 1] + LSB for k in range(1, NU + 1)]
        print(f"{p}: quadrant INL {max(abs(v) for v in e):.2f} deg, steps "
              f"{min(steps):.2f} .. {max(steps):.2f} deg, span {f(1.0):.2f} deg")
    print(f"worst {cost(cum, fs):.2f} deg")


if __name__ == "__main__":
    main(sys.argv)
