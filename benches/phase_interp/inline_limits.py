#!/usr/bin/env python3
"""Copy the device-limit block pi_limits.ctl into the decks that use it.

  inline_limits.py          rewrite the block in phase_interp_tb.spice and pi_power.spice
  inline_limits.py --check  exit 1 when a deck's block differs from pi_limits.ctl

ngspice's `source` command reads a file as a new circuit, so a control script cannot be
sourced in the middle of a deck's loop; the decks carry the block between the lines
"* ---- begin pi_limits" and "* ---- end pi_limits" instead.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
DECKS = ["phase_interp_tb.spice", "pi_power.spice"]
BEGIN = "* ---- begin pi_limits (copied from pi_limits.ctl by inline_limits.py)"
END = "* ---- end pi_limits"


def block():
    with open(os.path.join(HERE, "pi_limits.ctl")) as f:
        return f.read().rstrip("\n").split("\n")


def blocks(lines, deck):
    """(begin, end) line indices of every block of the deck."""
    out, i = [], 0
    while BEGIN in lines[i:]:
        b = lines.index(BEGIN, i)
        try:
            e = lines.index(END, b)
        except ValueError:
            sys.exit(f"inline_limits: {deck}: a '{BEGIN}' line has no '{END}' line")
        out.append((b, e))
        i = e + 1
    if not out:
        sys.exit(f"inline_limits: {deck}: no '{BEGIN}' ... '{END}' block")
    return out


def main(argv):
    check = len(argv) > 1 and argv[1] == "--check"
    b = block()
    bad = 0
    for d in DECKS:
        p = os.path.join(HERE, d)
        with open(p) as f:
            lines = f.read().split("\n")
        found = blocks(lines, d)
        if check:
            for i, j in found:
                if lines[i + 1:j] != b:
                    print(f"inline_limits: {d}: the block at line {i + 1} differs from "
                          "pi_limits.ctl", file=sys.stderr)
                    bad = 1
            continue
        for i, j in reversed(found):
            lines = lines[:i + 1] + b + lines[j:]
        with open(p, "w") as f:
            f.write("\n".join(lines))
    return bad


if __name__ == "__main__":
    sys.exit(main(sys.argv))
