#!/usr/bin/env python3
"""Check the cml_demux4 PRBS7 bench: are the words at the ckw rising edges right?

Usage:
  check_words.py WORDS_TXT [--skip NS] [--tck0 PS] [--tl PS] [--min-words N]
  check_words.py --selftest

WORDS_TXT is the wrdata file of tran_prbs.spice: columns time, ckw, q0, q1, q2, q3
(differential volts, in pairs of time and value with wr_singlescale off, or one time
column with wr_singlescale on; both are read). Each rising zero crossing of ckw after
--skip gives one word (q0..q3 sampled there, sign = bit). The words must be four
consecutive bits of the PRBS7 that the deck sends, q0 the earliest, at one alignment
for the whole run. It also reports:
  - the smallest |q| at the sampling instants (eye left at the word clock),
  - where the q changes fall relative to the nearest ckw falling crossing,
  - the latency from the launch of a word's last bit to the ckw edge that samples it.
Exit status 0 only if at least --min-words words were found and all were right.
"""
import argparse
import sys

import numpy as np

UI = 125e-12


def prbs7(n=127):
    state = 0x7F
    out = []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        out.append(bit)
        state = ((state << 1) | bit) & 0x7F
    return out


def load(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] >= 12 and np.allclose(data[:, 0], data[:, 2]):
        # wrdata without wr_singlescale: time/value pairs
        data = np.column_stack([data[:, 0]] + [data[:, 2 * k + 1] for k in range(data.shape[1] // 2)])
    if data.shape[1] < 6:
        raise ValueError(f"{path}: need columns time ckw q0 q1 q2 q3, found {data.shape[1]}")
    t = data[:, 0]
    if len(t) < 10 or np.any(np.diff(t) < 0):
        raise ValueError(f"{path}: time column missing, too short or not increasing")
    return t, data[:, 1], data[:, 2:6]


def crossings(t, y, rising=True):
    s = y > 0
    idx = np.nonzero((~s[:-1] & s[1:]) if rising else (s[:-1] & ~s[1:]))[0]
    t0, t1, y0, y1 = t[idx], t[idx + 1], y[idx], y[idx + 1]
    return t0 + (t1 - t0) * (-y0) / (y1 - y0)


def check(t, ckw, q, skip, tck0, tl, min_words):
    edges = crossings(t, ckw, True)
    edges = edges[edges > skip]
    # q must be sampled inside the record: drop an edge too close to its end
    edges = edges[edges < t[-1] - 5e-12]
    words = np.array([[np.interp(e, t, q[:, k]) for k in range(4)] for e in edges])
    res = {"words": len(edges), "ok": False}
    if len(edges) < min_words:
        res["why"] = f"only {len(edges)} ckw rising edges after {skip*1e9:g} ns"
        return res
    bits = (words > 0).astype(int)
    pat = prbs7()
    # the index of the first bit of word j is n0 + 4j; find n0 modulo 127
    good = []
    for n0 in range(127):
        exp = np.array([[pat[(n0 + 4 * j + k) % 127] for k in range(4)] for j in range(len(bits))])
        errs = int(np.sum(exp != bits))
        good.append(errs)
    best = int(np.argmin(good))
    res["bit_errors"] = good[best]
    res["alignment"] = best
    res["min_abs_q_mV"] = float(np.min(np.abs(words)) * 1e3)
    res["ok"] = good[best] == 0
    # q changes relative to the nearest ckw falling crossing
    fall = crossings(t, ckw, False)
    offs = []
    for k in range(4):
        for tc in np.concatenate([crossings(t, q[:, k], True), crossings(t, q[:, k], False)]):
            if tc <= skip or len(fall) == 0:
                continue
            j = np.argmin(np.abs(fall - tc))
            offs.append(tc - fall[j])
    if offs:
        res["q_change_minus_ckw_fall_ps"] = (float(min(offs) * 1e12), float(max(offs) * 1e12))
    # latency: the last bit of word j is bit index n0 + 4j + 3 modulo 127; find the
    # launch time of the most recent bit with that index before the sampling edge
    lat = []
    for j, e in enumerate(edges):
        n = (best + 4 * j + 3) % 127
        # launches of bit index n: tck0 + tl + (n + 127 m) UI
        m = np.floor((e - tck0 - tl - n * UI) / (127 * UI))
        tlaunch = tck0 + tl + (n + 127 * m) * UI
        lat.append(e - tlaunch)
    res["latency_ps"] = (float(min(lat) * 1e12), float(max(lat) * 1e12))
    return res


def synth(order=(0, 1, 2, 3), n0=5, nwords=70, shift=0.0):
    """Ideal demux waveforms from the PRBS7 with a known alignment, for the self-test."""
    pat = prbs7()
    tw = 4 * UI
    t = np.arange(0, (nwords + 2) * tw, 1e-12)
    # ckw rises in the middle of each word; word j is valid on [j*tw, (j+1)*tw)
    ckw = -np.sin(2 * np.pi * t / tw) * 0.25
    q = np.zeros((len(t), 4))
    j = np.floor((t + shift) / tw).astype(int)
    for k in range(4):
        q[:, k] = np.array([0.25 if pat[(n0 + 4 * jj + order[k]) % 127] else -0.25 for jj in j])
    return t, ckw, q


def selftest():
    fails = 0
    t, ckw, q = synth()
    r = check(t, ckw, q, 0.6e-9, 0.0, 0.0, 64)
    if not (r["ok"] and r["alignment"] == (5 + 4) % 127):  # first edge kept is word 1
        print("selftest: known answer not found", r); fails += 1
    t, ckw, q = synth(order=(1, 0, 2, 3))
    r = check(t, ckw, q, 0.6e-9, 0.0, 0.0, 64)
    if r["ok"]:
        print("selftest: swapped q0/q1 passed", r); fails += 1
    t, ckw, q = synth(nwords=140)
    ckw = -np.sin(np.pi * t / (4 * UI)) * 0.25
    r = check(t, ckw, q, 0.6e-9, 0.0, 0.0, 64)
    if r["ok"]:
        print("selftest: a word clock at half the rate passed", r); fails += 1
    t, ckw, q = synth(order=(3, 2, 1, 0))
    r = check(t, ckw, q, 0.6e-9, 0.0, 0.0, 64)
    if r["ok"]:
        print("selftest: reversed word passed", r); fails += 1
    t, ckw, q = synth(nwords=40)
    r = check(t, ckw, q, 0.6e-9, 0.0, 0.0, 64)
    if r["ok"]:
        print("selftest: too few words passed", r); fails += 1
    import tempfile, os
    with tempfile.TemporaryDirectory() as d:
        p = os.path.join(d, "w.txt")
        with open(p, "w") as f:
            f.write("0 1 2\n1 2 3\n")
        try:
            load(p)
            print("selftest: garbled file loaded"); fails += 1
        except ValueError:
            pass
    print("selftest", "PASS" if fails == 0 else f"FAIL ({fails})")
    return 1 if fails else 0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("words", nargs="?")
    ap.add_argument("--skip", type=float, default=2.0, help="ns to skip at the start")
    ap.add_argument("--tck0", type=float, default=100.0, help="first rising ck crossing, ps")
    ap.add_argument("--tl", type=float, default=30.0, help="data launch after ck, ps")
    ap.add_argument("--min-words", type=int, default=64)
    ap.add_argument("--selftest", action="store_true")
    a = ap.parse_args()
    if a.selftest:
        return selftest()
    if not a.words:
        ap.error("WORDS_TXT is required")
    try:
        t, ckw, q = load(a.words)
    except (OSError, ValueError) as e:
        print(f"check_words: FAIL: {e}")
        return 2
    r = check(t, ckw, q, a.skip * 1e-9, a.tck0 * 1e-12, a.tl * 1e-12, a.min_words)
    print(("PASS " if r["ok"] else "FAIL ") + " ".join(f"{k}={v}" for k, v in r.items() if k != "ok"))
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
