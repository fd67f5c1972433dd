#!/usr/bin/env python3
"""Check an even and an odd cml_demux4 of a pair (tran_pair.spice): words and their order.

Usage:
  check_pair.py WORDS_EVEN WORDS_ODD [--skip NS] [--min-words N] [--offset BITS]
  check_pair.py --selftest

Each WORDS file is a wrdata file as check_words.py reads it (time, ckw, q0..q3
differential). The deck sends one 16 Gb/s PRBS7 S (prbs7_pwl.py's sequence, period 127):
the even demultiplexer gets its even bits E(m) = S(2m), the odd one its odd bits
O(m) = S(2m+1), as the even and odd samplers of the lane pass them on.
For each demultiplexer the words at its rising ckw crossings after --skip must be four
consecutive bits of its stream at one alignment, q0 the earliest (as check_words.py).
Then each even word is paired with the odd word whose ckw edge is nearest in time, if that
edge lies within half a word (250 ps; an even word at an end of the record may have none),
and the offset of the pair is the index in S of the odd word's q0 less that of the even word's
q0 (modulo 127, printed in -63..63). The logic takes the bits in received order (the even
demultiplexer's q(j) bit 2j of a group, the odd one's q(j) bit 2j+1: docs/logic.md, words
from the deserialiser): that is an offset of +1 for every pair, the default of --offset.
It also prints the odd ckw edge less the even one (ps) over the pairs.
Exit status 0 only if both have at least --min-words words, all right, at least
--min-words pairs, and every pair has the offset asked for.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from check_words import crossings, load, prbs7  # noqa: E402

UI = 125e-12
N = 127


def streams():
    s = prbs7()
    return [s[(2 * m) % N] for m in range(N)], [s[(2 * m + 1) % N] for m in range(N)]


def words_at_edges(t, ckw, q, skip):
    edges = crossings(t, ckw, True)
    edges = edges[(edges > skip) & (edges < t[-1] - 5e-12)]
    w = np.array([[np.interp(e, t, q[:, k]) for k in range(4)] for e in edges]).reshape(-1, 4)
    return edges, w


def align(bits, pat):
    """Best alignment a (word j holds pat[a + 4j + k]) and its bit errors."""
    best, errs = 0, None
    for a in range(N):
        exp = np.array([[pat[(a + 4 * j + k) % N] for k in range(4)] for j in range(len(bits))])
        e = int(np.sum(exp != bits))
        if errs is None or e < errs:
            best, errs = a, e
    return best, errs


def check(even, odd, skip, min_words, want):
    E, O = streams()
    res = {"ok": False}
    got = []
    for name, (t, ckw, q), pat in (("even", even, E), ("odd", odd, O)):
        edges, w = words_at_edges(t, ckw, q, skip)
        res[f"{name}_words"] = len(edges)
        if len(edges) < min_words:
            res["why"] = f"{name}: only {len(edges)} ckw rising edges after {skip*1e9:g} ns"
            return res
        a, errs = align((w > 0).astype(int), pat)
        res[f"{name}_bit_errors"] = errs
        res[f"{name}_min_abs_q_mV"] = float(np.min(np.abs(w)) * 1e3)
        got.append((edges, a))
    if res["even_bit_errors"] or res["odd_bit_errors"]:
        res["why"] = "wrong words"
        return res
    (te, ae), (to, ao) = got
    offs, dts = set(), []
    for j, e in enumerate(te):
        jj = int(np.argmin(np.abs(to - e)))
        if abs(to[jj] - e) > 2 * UI:
            continue
        ne = (2 * (ae + 4 * j)) % N
        no = (2 * (ao + 4 * jj) + 1) % N
        d = (no - ne) % N
        offs.add(d - N if d > N // 2 else d)
        dts.append(to[jj] - e)
    res["pairs"] = len(dts)
    if len(dts) < min_words:
        res["why"] = f"only {len(dts)} pairs of words within half a word of each other"
        return res
    res["offsets"] = sorted(offs)
    res["odd_minus_even_ckw_ps"] = (float(min(dts) * 1e12), float(max(dts) * 1e12))
    res["ok"] = offs == {want}
    if not res["ok"]:
        res["why"] = f"pair offsets {sorted(offs)}, want {want}"
    return res


def synth(stream, a, lag=0.0, nwords=40, order=(0, 1, 2, 3)):
    """Ideal demultiplexer waveforms: word j holds stream[a + 4j + order[k]], ckw rising in
    the middle of each word, everything `lag` later."""
    tw = 4 * UI
    t = np.arange(0, (nwords + 2) * tw, 1e-12)
    ckw = -np.sin(2 * np.pi * (t - lag) / tw) * 0.25
    j = np.floor((t - lag) / tw).astype(int)
    q = np.zeros((len(t), 4))
    for k in range(4):
        q[:, k] = np.array([0.25 if stream[(a + 4 * jj + order[k]) % N] else -0.25 for jj in j])
    return t, ckw, q


def selftest():
    fails = 0
    E, O = streams()
    S = prbs7()
    # both streams are the PRBS7 itself, shifted (decimation by 2)
    if not any(all(E[i] == S[(i + k) % N] for i in range(N)) for k in range(N)):
        print("selftest: even stream not a shift of the PRBS7"); fails += 1
    # received order: odd word j holds O[a + 4j + k] = S(2(a + 4j + k) + 1), the bit right
    # after the even word's, its ckw one 16 Gb/s UI later
    ev = synth(E, 10)
    od = synth(O, 10, lag=62.5e-12)
    r = check(ev, od, 0.6e-9, 30, 1)
    if not (r["ok"] and r["offsets"] == [1]
            and abs(r["odd_minus_even_ckw_ps"][0] - 62.5) < 1.0
            and abs(r["odd_minus_even_ckw_ps"][1] - 62.5) < 1.0):
        print("selftest: known answer (offset +1, 62.5 ps) not found", r); fails += 1
    # the odd record ending before the last even word's partner: that even word has no
    # partner within half a word and is left out; the rest pass
    t, ckw, q = od
    cut = t < t[-1] - 300e-12
    r = check(ev, (t[cut], ckw[cut], q[cut]), 0.6e-9, 30, 1)
    if not (r["ok"] and r["pairs"] == r["even_words"] - 1):
        print("selftest: an odd record one word short gave", r); fails += 1
    # odd words half a word away from the even ones (250 ps, not 62.5): no pair at all
    r = check(ev, synth(O, 10, lag=250e-12 + 1e-12), 0.6e-9, 30, 1)
    if r["ok"]:
        print("selftest: odd words half a word away passed", r); fails += 1
    # the odd word one odd bit late (its q0 three bits after the even's): offset +3, fails
    r = check(ev, synth(O, 11, lag=62.5e-12), 0.6e-9, 30, 1)
    if r["ok"] or r.get("offsets") != [3]:
        print("selftest: odd word one odd bit late gave", r); fails += 1
    # one odd bit early (its q0 the bit before the even's): offset -1, fails
    r = check(ev, synth(O, 9, lag=62.5e-12), 0.6e-9, 30, 1)
    if r["ok"] or r.get("offsets") != [-1]:
        print("selftest: odd word one odd bit early gave", r); fails += 1
    # the streams swapped between the two (even data into the odd one): wrong words
    r = check(synth(O, 10), synth(E, 10, lag=62.5e-12), 0.6e-9, 30, 1)
    if r["ok"]:
        print("selftest: swapped streams passed", r); fails += 1
    # q0 and q1 swapped in the odd one: wrong words
    r = check(ev, synth(O, 10, lag=62.5e-12, order=(1, 0, 2, 3)), 0.6e-9, 30, 1)
    if r["ok"] or not r.get("odd_bit_errors"):
        print("selftest: swapped odd q0/q1 passed", r); fails += 1
    # too few words
    r = check(synth(E, 10, nwords=20), synth(O, 10, lag=62.5e-12, nwords=20), 0.6e-9, 30, 1)
    if r["ok"]:
        print("selftest: too few words passed", r); fails += 1
    import tempfile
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
    ap.add_argument("even", nargs="?")
    ap.add_argument("odd", nargs="?")
    ap.add_argument("--skip", type=float, default=17.0, help="ns to skip at the start")
    ap.add_argument("--min-words", type=int, default=20)
    ap.add_argument("--offset", type=int, default=1, help="wanted pair offset in 16 Gb/s bits")
    ap.add_argument("--selftest", action="store_true")
    a = ap.parse_args()
    if a.selftest:
        return selftest()
    if not a.even or not a.odd:
        ap.error("WORDS_EVEN and WORDS_ODD are required")
    try:
        ev, od = load(a.even), load(a.odd)
    except (OSError, ValueError) as e:
        print(f"check_pair: FAIL: {e}")
        return 2
    r = check(ev, od, a.skip * 1e-9, a.min_words, a.offset)
    print(("PASS " if r["ok"] else "FAIL ") + " ".join(f"{k}={v}" for k, v in r.items() if k != "ok"))
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
