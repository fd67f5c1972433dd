#!/usr/bin/env python3
"""Whether two operating points of the sampler bench are the same circuit state.

    same_state.py [--reltol R --vntol V] STATE.raw CHECK.raw

Each file is an ngspice ascii raw file of one operating point (`write` after `op`, with
`save all`). STATE.raw is the state as the trim search's session solved it (from no
.nodeset); CHECK.raw the operating point that the bisection's own session found from that
state's .nodeset, before its steps. Both must hold the same vectors in the same order, and
every voltage vector must agree within twice ngspice's own convergence tolerance,
    |a - b| <= 2 (R max(|a|, |b|) + V)   (R = 1e-3 and V = 1e-6 V, ngspice's reltol and
                                          vntol, which the bench leaves at their defaults):
the two solutions start from different points, and each is only as close to the exact one
as Newton's iteration was asked to converge (one tolerance), so two may differ by two. The
bisection's steps then start from the state that the search session solved, not from
another (a latch on its other side moves q by some 0.3 V), and the two sessions simulate
the same circuit with the same mismatch draw (the bench compares their element listings
too). Measured on the bench, schematic, 2026-12-20 (`signoff sim signoff/obrix.toml sampler
--corner C --samples 2`, the nominal run and samples 1 and 2): the same deck gave 0.57 of one
tolerance at most at typ (a thermal node), 0.12 at slow, 0.68 at slow_cold, while sample 2's
seed in sample 1's deck (a scratch deck by hand at typ, not kept) put 231 of 794 voltages
beyond one tolerance, one 423 times over.

Prints "same_state: N voltages, largest difference D of the tolerance at NODE (|a - b| = X V)"
and exits 0 when D <= 2; exits 1 with a message on stderr when D > 2, or on a missing,
garbled or empty file, a point count other than one, a non-finite value, or vector lists
that differ.
"""
import math
import sys


# two solutions, each within one convergence tolerance of the exact one
LIMIT = 2.0


class RawError(Exception):
    pass


def read_raw(path):
    """[(name, kind, value)] of a one-point ascii raw file."""
    try:
        with open(path, errors="replace") as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise RawError(f"{path}: {e.strerror or e}")
    nvar = npts = None
    names = []
    values = []
    section = None
    for line in lines:
        if section is None or section == "head":
            if line.startswith("No. Variables:"):
                nvar = int(line.split(":", 1)[1])
            elif line.startswith("No. Points:"):
                npts = int(line.split(":", 1)[1])
            elif line.startswith("Variables:"):
                section = "vars"
            elif line.startswith("Values:"):
                section = "values"
            continue
        if section == "vars":
            if line.startswith("Values:"):
                section = "values"
                continue
            t = line.split()
            if len(t) < 3:
                raise RawError(f"{path}: garbled variable line '{line}'")
            names.append((t[1], t[2]))
        elif section == "values":
            t = line.split()
            if not t:
                continue
            values.append(t[-1])
            if len(t) == 2 and len(values) != 1:
                raise RawError(f"{path}: more than one point")
    if nvar is None or npts is None or not names:
        raise RawError(f"{path}: not an ascii raw file (no variables)")
    if npts != 1:
        raise RawError(f"{path}: {npts} points, not one operating point")
    if len(names) != nvar or len(values) != nvar:
        raise RawError(f"{path}: {nvar} variables declared, {len(names)} named, {len(values)} values")
    out = []
    for (name, kind), text in zip(names, values):
        try:
            v = float(text)
        except ValueError:
            raise RawError(f"{path}: value '{text}' of {name} is not a number")
        if not math.isfinite(v):
            raise RawError(f"{path}: value of {name} is {text}")
        out.append((name, kind, v))
    return out


def compare(a, b, reltol=1e-3, vntol=1e-6):
    """(count of voltages, largest |difference| as a share of the tolerance, its node, the
    difference in V) of two read files."""
    if [(n, k) for n, k, _ in a] != [(n, k) for n, k, _ in b]:
        raise RawError("the two files hold different vectors")
    worst, at, diff, count = -1.0, None, None, 0
    for (name, kind, va), (_, _, vb) in zip(a, b):
        if kind != "voltage":
            continue
        count += 1
        d = abs(va - vb)
        share = d / (reltol * max(abs(va), abs(vb)) + vntol)
        if share > worst:
            worst, at, diff = share, name, d
    if count == 0:
        raise RawError("no voltage vectors")
    return count, worst, at, diff


def main(argv):
    args = argv[1:]
    tol = {"--reltol": 1e-3, "--vntol": 1e-6}
    while len(args) > 2 and args[0] in tol:
        try:
            value = float(args[1])
        except ValueError:
            value = float("nan")
        if not (value > 0 and math.isfinite(value)):
            print(f"same_state: bad {args[0]} '{args[1]}'", file=sys.stderr)
            return 2
        tol[args[0]] = value
        args = args[2:]
    if len(args) != 2:
        print("usage: same_state.py [--reltol R --vntol V] STATE.raw CHECK.raw", file=sys.stderr)
        return 2
    try:
        count, worst, at, diff = compare(read_raw(args[0]), read_raw(args[1]),
                                         tol["--reltol"], tol["--vntol"])
    except RawError as e:
        print(f"same_state: {e}", file=sys.stderr)
        return 1
    print(f"same_state: {count} voltages, largest difference {worst:.3g} of the tolerance "
          f"at {at} (|a - b| = {diff:.3g} V)")
    if not worst <= LIMIT:
        print(f"same_state: {args[1]} is not the state of {args[0]}: {at} differs by {diff:.3g} V, "
              f"{worst:.3g} times the tolerance (at most {LIMIT:g})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
