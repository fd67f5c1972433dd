#!/usr/bin/env python3
"""Print one period (127 bits) of PRBS7 as a normalised PWL (+1/-1) for an ngspice source.

Usage: prbs7_pwl.py [UI_PS] [EDGE_PS] [even|odd]    (defaults 125 ps, 20 ps, all bits)

PRBS7 is x^7 + x^6 + 1 (Fibonacci form) from the all-ones state; bit i occupies
[i*UI, (i+1)*UI) and each change takes EDGE_PS, starting at the bit boundary. The
first point holds the last bit, so the waveform repeats cleanly with `r=0`.
The decks of this folder carry its output inline; check_words.py regenerates the
same sequence with prbs7().
With `even` (`odd`) it prints the bits 2m (2m+1), m = 0..126, of the PRBS7 taken as a
16 Gb/s stream: what the even (odd) sampler of a pair passes on at 8 Gb/s. Each is again
one period of the same PRBS7, shifted (a binary m-sequence decimated by 2 is itself shifted),
so check_words.py reads either; check_pair.py checks how the two interleave.
"""
import sys


def prbs7(n=127):
    state = 0x7F
    out = []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        out.append(bit)
        state = ((state << 1) | bit) & 0x7F
    return out


def sub(bits, which):
    """The even or odd bits of one period of `bits` taken twice (a period of odd length)."""
    n = len(bits)
    if which not in ("even", "odd"):
        raise ValueError(f"unknown sub-stream {which!r} (even or odd)")
    return [bits[(2 * m + (which == "odd")) % n] for m in range(n)]


def main():
    ui = float(sys.argv[1]) if len(sys.argv) > 1 else 125.0
    edge = float(sys.argv[2]) if len(sys.argv) > 2 else 20.0
    bits = prbs7()
    if len(sys.argv) > 3:
        bits = sub(bits, sys.argv[3])
    v = [1 if b else -1 for b in bits]
    pts = [(0.0, v[-1]), (edge, v[0])]
    for i in range(1, len(v)):
        if v[i] != v[i - 1]:
            pts.append((i * ui, v[i - 1]))
            pts.append((i * ui + edge, v[i]))
    pts.append((len(v) * ui, v[-1]))
    body = " ".join(f"{t:g}p {x:d}" for t, x in pts)
    words = body.split(" ")
    lines = []
    for k in range(0, len(words), 16):
        lines.append("+ " + " ".join(words[k:k + 16]))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
