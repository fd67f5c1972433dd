#!/usr/bin/env python3
"""merge_parallel.py IN OUT: the extracted netlist of a drawn block with its parallel devices
merged, for simulation.

Magic writes one line for every drawn device: a 10-finger cascode is ten lines, a DAC's
dummies are lines whose every terminal is on one net. ngspice then evaluates each line's
model on its own. This writes the same subcircuit with
  - every device whose terminals all lie on one net dropped (a shorted dummy: no current and
    no charge flows in it, whatever the net's voltage), and
  - devices of the same model on the same nets with the same parameters written once, with
    m = their count (ngspice's m multiplies a device's currents and charges, so the
    parallel copies are exactly replaced). A MOS's drain and source are interchangeable: a
    copy drawn the other way round (its ad/as and pd/ps swapped with them) is the same device.
Every other line (the subcircuit's header, the capacitors, comments) is kept as it is, in its
place; merged devices are written where the first of them stood.

A device line is "Xname n1 n2 ... model key=value ...": its terminals are the fields before
the first one that names a model of the kit (sg13_*, npn13g2*, rppd, rhigh, rsil, cap_*). A line
that starts with X but has no such field, a device line outside a subcircuit, a second
subcircuit, a key=value field that is not one, or an m= already on a line is an error (exit 1):
nothing here guesses.
"""
import re
import sys

MODEL = re.compile(r"^(sg13_\w+|npn13g2\w*|rppd|rhigh|rsil|cap_\w+)$", re.IGNORECASE)
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)


def fail(msg):
    raise SystemExit("merge_parallel: " + msg)


def parse_device(line, lineno):
    fields = line.split()
    idx = next((i for i, f in enumerate(fields) if MODEL.match(f)), None)
    if idx is None or idx < 2:
        fail("line %d: a device with no kit model after its terminals: %s" % (lineno, line))
    nets, model = fields[1:idx], fields[idx]
    params = []
    for f in fields[idx + 1:]:
        if f.count("=") != 1 or f.startswith("=") or f.endswith("="):
            fail("line %d: '%s' is not key=value" % (lineno, f))
        k, v = f.split("=")
        if k.lower() == "m":
            fail("line %d: the device already has m=%s" % (lineno, v))
        params.append((k, v))
    return fields[0], nets, model, params


def key_of(nets, model, params):
    """The identity of a device for merging: model, nets and parameters, with a MOS's drain
    and source put in one order (and its ad/as, pd/ps with them)."""
    p = dict(params)
    if MOS.match(model) and len(nets) == 4 and nets[0] > nets[2]:
        nets = [nets[2], nets[1], nets[0], nets[3]]
        for a, b in (("ad", "as"), ("pd", "ps")):
            if a in p or b in p:
                p[a], p[b] = p.get(b), p.get(a)
    return (model.lower(), tuple(nets), tuple(sorted((k, v) for k, v in p.items() if v is not None)))


def merge(lines):
    out, groups, order = [], {}, []
    in_sub, subs = False, 0
    dropped = merged = 0
    for n, line in enumerate(lines, 1):
        s = line.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            subs += 1
            if subs > 1:
                fail("line %d: a second subcircuit" % n)
            in_sub = True
            out.append(line)
            continue
        if low.startswith(".ends"):
            in_sub = False
            out.append(line)
            continue
        if s[:1].upper() == "X":
            if not in_sub:
                fail("line %d: a device outside the subcircuit" % n)
            name, nets, model, params = parse_device(s, n)
            if len(set(nets)) == 1:
                dropped += 1
                continue
            k = key_of(nets, model, params)
            if k in groups:
                groups[k][1] += 1
                merged += 1
                continue
            groups[k] = [len(out), 1, name, nets, model, params]
            order.append(k)
            out.append(None)
            continue
        out.append(line)
    if subs != 1 or in_sub:
        fail("the netlist holds %d subcircuits%s" % (subs, ", the last not ended" if in_sub else ""))
    for k in order:
        pos, count, name, nets, model, params = groups[k]
        text = " ".join([name] + nets + [model] + ["%s=%s" % kv for kv in params])
        out[pos] = text + (" m=%d" % count if count > 1 else "")
    return out, dropped, merged


def main(argv):
    if len(argv) != 3:
        fail("usage: merge_parallel.py IN OUT")
    try:
        with open(argv[1]) as f:
            lines = f.read().split("\n")
    except OSError as e:
        fail("cannot read %s: %s" % (argv[1], e))
    out, dropped, merged = merge(lines)
    header = "* %s with parallel devices merged and shorted dummies dropped (layout/merge_parallel.py): %d dropped, %d merged into others" % (argv[1], dropped, merged)
    with open(argv[2], "w") as f:
        f.write(header + "\n" + "\n".join(out))
    print("merge_parallel: %s: %d devices dropped, %d merged" % (argv[2], dropped, merged))


if __name__ == "__main__":
    main(sys.argv)
