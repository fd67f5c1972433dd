#!/usr/bin/env python3
"""Delay of a differential signal's crossings after a clock's crossings, from a raw file.

Usage:
  clock_delay.py RAW REF_P REF_N {rise|fall} SIG_P SIG_N FROM_NS TO_NS
  clock_delay.py --selftest

RAW is an ngspice binary raw file (a transient with the nodes named). The reference is
REF_P - REF_N, its zero crossings in the direction given (rise: going up); the signal is
SIG_P - SIG_N, its zero crossings in both directions. For every signal crossing in
[FROM_NS, TO_NS] the delay is its time less that of the last reference crossing before it;
printed are the count, mean, least and largest delay in ps, for the signal's rising and
falling crossings apart. Used on cml_demux4's decks for the 4 GHz clock c4 of stage 1 (the
instants at which stage 1 captures) against the 8 GHz clock ck. Exit status 0 only if
both directions have at least 4 crossings with a reference crossing before them; a missing
node or a garbled file is an error (status 2).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from check_limits import read_raw  # noqa: E402


def crossings(t, y, rising):
    s = y > 0
    idx = np.nonzero((~s[:-1] & s[1:]) if rising else (s[:-1] & ~s[1:]))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-y[idx]) / (y[idx + 1] - y[idx])


def delays(t, ref, sig, ref_rising, t0, t1):
    rc = crossings(t, ref, ref_rising)
    out = {}
    for name, rising in (("rise", True), ("fall", False)):
        sc = crossings(t, sig, rising)
        sc = sc[(sc >= t0) & (sc <= t1)]
        j = np.searchsorted(rc, sc) - 1
        ok = j >= 0
        out[name] = (sc[ok] - rc[j[ok]]) * 1e12
    return out


def measure(vecs, refp, refn, edge, sigp, sign, t0, t1):
    for n in (refp, refn, sigp, sign, "time"):
        if n not in vecs:
            raise KeyError(n)
    t = vecs["time"]
    return delays(t, vecs[refp] - vecs[refn], vecs[sigp] - vecs[sign], edge == "rise", t0, t1)


def write_raw(path, names, data):
    """A binary raw file as ngspice writes one (for the self-test)."""
    head = ["Title: selftest", "Date: -", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    for k, n in enumerate(names):
        head.append(f"\t{k}\t{n}\t{'time' if n == 'time' else 'voltage'}")
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\nBinary:\n").encode())
        f.write(np.ascontiguousarray(data, dtype="<f8").tobytes())


def selftest():
    import tempfile
    fails = 0
    per = 125e-12
    t = np.arange(0, 4e-9, 0.25e-12)
    ck = np.sin(2 * np.pi * t / per)              # rising zero crossings at k*per
    c4 = np.sin(2 * np.pi * (t - 100e-12) / (2 * per) + 1e-9)  # crossings at 100 ps + k*per
    with tempfile.TemporaryDirectory() as d:
        p = os.path.join(d, "s.raw")
        write_raw(p, ["time", "v(ckp)", "v(ckn)", "v(c4p)", "v(c4n)"],
                  np.column_stack([t, ck / 2, -ck / 2, c4 / 2, -c4 / 2]))
        v = read_raw(p)
        r = measure(v, "ckp", "ckn", "rise", "c4p", "c4n", 0.5e-9, 3.5e-9)
        # 100 ps after a rising ck crossing; after a falling one (62.5 ps later) 37.5 ps
        if not all(len(r[k]) >= 4 and abs(np.mean(r[k]) - 100.0) < 0.05 for k in r):
            print("selftest: known answer (100 ps) not found", {k: np.mean(x) for k, x in r.items()}); fails += 1
        r = measure(v, "ckp", "ckn", "fall", "c4p", "c4n", 0.5e-9, 3.5e-9)
        if not all(abs(np.mean(r[k]) - 37.5) < 0.05 for k in r):
            print("selftest: the falling reference edge gave", {k: np.mean(x) for k, x in r.items()}); fails += 1
        # the signal's sides swapped: its rising crossings become falling ones, the same delays
        r = measure(v, "ckp", "ckn", "rise", "c4n", "c4p", 0.5e-9, 3.5e-9)
        if not all(abs(np.mean(r[k]) - 100.0) < 0.05 for k in r):
            print("selftest: swapped signal sides gave", {k: np.mean(x) for k, x in r.items()}); fails += 1
        try:
            measure(v, "ckp", "ckn", "rise", "c4p", "nothere", 0.5e-9, 3.5e-9)
            print("selftest: a missing node accepted"); fails += 1
        except KeyError:
            pass
        g = os.path.join(d, "g.raw")
        open(g, "wb").write(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nBinary:\n" + b"\0" * 8)
        try:
            read_raw(g)
            print("selftest: garbled raw accepted"); fails += 1
        except ValueError:
            pass
    print("selftest", "PASS" if fails == 0 else f"FAIL ({fails})")
    return 1 if fails else 0


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--selftest":
        return selftest()
    if len(sys.argv) != 9 or sys.argv[4] not in ("rise", "fall"):
        print(__doc__)
        return 2
    raw, refp, refn, edge, sigp, sign = (a.lower() for a in sys.argv[1:7])
    raw = sys.argv[1]
    t0, t1 = float(sys.argv[7]) * 1e-9, float(sys.argv[8]) * 1e-9
    try:
        r = measure(read_raw(raw), refp, refn, edge, sigp, sign, t0, t1)
    except (OSError, ValueError, KeyError) as e:
        print(f"clock_delay: FAIL: {type(e).__name__}: {e}")
        return 2
    ok = True
    for k, x in r.items():
        if len(x) < 4:
            print(f"clock_delay: FAIL: {len(x)} {k} crossings of {sigp} - {sign} in the window")
            ok = False
            continue
        print(f"{sigp}-{sign} {k}: n={len(x)} delay after {edge} of {refp}-{refn}: "
              f"mean {np.mean(x):.2f} min {np.min(x):.2f} max {np.max(x):.2f} ps")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
