#!/usr/bin/env python3
"""merge_parallel.py IN OUT --gds GDS: the extracted netlist of a drawn block with its parallel devices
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

The file is tied to the GDS that made it (GDS, the drawing that Magic extracted): its header
names that GDS and its sha256, and the subcircuit carries the same hash as a card of its own,
  .param gds_sha256_<64 hex digits>=1
the first line after the .subckt line. signoff passes a bench the cell's lines but none of the
file's comments (its $SIGNOFF_NETLIST), so the card is what benches/common/netlist_gds.py
compares with the GDS beside the netlist when a bench starts.

The isolation boxes' junctions. Magic's extraction holds no isolation-box device, so no
junction of a box is in IN. This adds, from the GDS (layout/iso_wells.py measures each box),
one capacitor a box from its isolated p-well's net to the supply (the p-well to n-well
junction, at PWELL_BIAS of reverse bias) and one a well piece from the supply to the
substrate (the n-well and buried layer to the substrate, at NWELL_BIAS), each the depletion
capacitance of the kit's isolation-box card at that bias and 27 C (layout/iso_wells.py names
the card and its figures): estimates at one bias each, not a model of the junction's voltage
dependence. A box's net is found as the bulk net of the NMOS devices in it: the devices of IN
whose bulk is not the substrate, grouped by bulk net, are matched to the boxes by their gate
area (the GDS's GatPoly over n+ Activ in the p-well against w * l * m of IN, within 1%). Boxes
whose gate areas match the same nets are interchangeable only when their junction figures are
equal (the four cascodes' boxes), and then take those nets in name order; otherwise, and when
a buried layer is not tied to the supply alone, a box has no net, a net no box, or the supply
or substrate is no port of the subcircuit, this exits 1.

Usage: merge_parallel.py IN OUT --gds GDS [--supply vcc] [--substrate vss]
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import iso_wells  # noqa: E402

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


# The reverse biases of the two junctions (V). PWELL_BIAS: an isolated p-well sits at its
# device's source, vcc minus 1.55 V (the cascodes that carry only their bleed) to vcc minus
# 1.91 V (a cascode at the whole DAC current) and the replica's vr at vcc minus 1.85 V, at
# typ in the running state; 1.27 V (slow, power-down) to 2.02 V (fast, running) over the four
# corners and both states (scratch operating points of the schematic, 2026-12-21: the note
# "phase_interp: isolation-well junctions missing from the simulated netlist" has the deck
# and the table). 1.5 V is the low end of the running state at typ; over 1.27 to 2.02 V the
# junction's capacitance is 3.7% above to 6.9% below the figure at 1.5 V. NWELL_BIAS: the
# n-well is at vcc, 2.5 V at typ (2.375 to 2.625 V over the corners).
PWELL_BIAS = 1.5
NWELL_BIAS = 2.5

SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NMOS = re.compile(r"^sg13_(lv|hv)_nmos$", re.IGNORECASE)


def value(text, what):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not m:
        fail("%s: '%s' is not a number" % (what, text))
    return float(m.group(1)) * (SI[m.group(2)] if m.group(2) else 1.0)


def isolated_nets(lines, substrate):
    """{bulk net: NMOS gate area in um2} of the devices in lines whose bulk is not substrate."""
    found = {}
    for n, line in enumerate(lines, 1):
        s = line.strip() if line else ""
        if s[:1].upper() != "X":
            continue
        mm = re.search(r" m=(\d+)$", s)
        name, nets, model, params = parse_device(s[:mm.start()] if mm else s, n)
        if not NMOS.match(model):
            continue
        if len(nets) != 4:
            fail("%s: a MOS with %d terminals" % (name, len(nets)))
        if nets[3] == substrate:
            continue
        p = {k.lower(): v for k, v in params}
        if "w" not in p or "l" not in p:
            fail("%s: a MOS with no w or l" % name)
        area = value(p["w"], name + " w") * value(p["l"], name + " l") * (int(mm.group(1)) if mm else 1) * 1e12
        found[nets[3]] = found.get(nets[3], 0.0) + area
    return found


def match_boxes(boxes, nets):
    """[(boxes, nets)]: groups of boxes with the bulk nets of their NMOS devices, matched by gate
    area; the boxes of a group have equal junction figures, so any box of it serves any net."""
    if len(boxes) != len(nets):
        fail("%d isolated p-wells in the GDS, %d bulk nets of isolated NMOS in the netlist (%s)" % (
            len(boxes), len(nets), " ".join("%s %.3f um2" % kv for kv in sorted(nets.items()))))
    groups = {}
    for b in boxes:
        cand = tuple(sorted(n for n, a in nets.items() if abs(a - b["gate_um2"]) <= 0.01 * max(a, b["gate_um2"])))
        if not cand:
            fail("the isolated p-well at %s holds %.3f um2 of NMOS gate, which no bulk net of the netlist has (%s)" % (
                b["bbox"], b["gate_um2"], " ".join("%s %.3f um2" % kv for kv in sorted(nets.items()))))
        groups.setdefault(cand, []).append(b)
    pairs = []
    for cand, bs in groups.items():
        if len(cand) != len(bs):
            fail("%d isolated p-wells match the gate area of %d nets (%s)" % (len(bs), len(cand), " ".join(cand)))
        figs = {tuple(round(b[k], 3) for k in ("area_um2", "perim_um", "outer_area_um2", "outer_perim_um")) for b in bs}
        if len(figs) > 1:
            fail("the isolated p-wells at %s hold equal gate areas but differ in their junctions: the netlist can't "
                 "tell which of %s each is" % (", ".join(str(b["bbox"]) for b in bs), " ".join(cand)))
        pairs.append((bs, list(cand)))
    return pairs


def wells(out, ports, gds, top, supply, substrate):
    """The comment and capacitor lines of the boxes' junctions, for the end of the subcircuit."""
    try:
        ly, cell = iso_wells.read(gds, top)
        buried, boxes = iso_wells.boxes(ly, cell, supply)
    except iso_wells.Error as e:
        fail(str(e))
    for b in buried:
        if not b["tied"]:
            fail("the buried layer at %s reaches %s, not %s alone: its junctions have no net" % (
                b["bbox"], ",".join(b["labels"]) or "no label", supply))
    groups = match_boxes(boxes, isolated_nets(out, substrate))
    if not groups:
        return ["* ---- no isolation box in %s (layout/merge_parallel.py)" % gds], "no isolation box"
    for net in (supply, substrate):
        if net not in ports:
            fail("%s is no port of the subcircuit %s" % (net, top))
    names = {l.split()[0].lower() for l in out if l and l.strip() and l.strip()[0].isalpha()}
    lines = ["* ---- isolation-well junctions from %s (layout/merge_parallel.py, layout/iso_wells.py): "
             "estimates at one reverse bias each, 27 C, the kit's isolation-box card" % gds]
    pieces = {}
    total_p = total_n = 0.0
    k = 0
    for bs, group in sorted(groups, key=lambda g: g[1]):
        b = bs[0]
        c = iso_wells.inner_c(b["area_um2"], b["perim_um"], PWELL_BIAS)
        lines.append("* %s: %d isolated p-well%s of %.3f um2 and %.3f um with %.3f um2 of NMOS gate each, at %s; "
                     "the p-well to n-well (%s) junction at %.2f V reverse" % (
                         " ".join(group), len(bs), "s" if len(bs) > 1 else "", b["area_um2"], b["perim_um"],
                         b["gate_um2"], " ".join(str(x["bbox"]) for x in bs), supply, PWELL_BIAS))
        if len(bs) > 1:
            lines.append("* (equal boxes, matched to these nets by gate area alone: which box is which net is not read)")
        for net in group:
            lines.append("Cwell_pw%d %s %s %.6g" % (k, net, supply, c))
            total_p += c
            k += 1
        for x in bs:
            pieces.setdefault(str(x["piece"]), x)
    n_pw = k
    for k, b in enumerate(pieces.values()):
        c = iso_wells.outer_c(b["outer_area_um2"], b["outer_perim_um"], NWELL_BIAS, b["boxes_in_piece"])
        total_n += c
        lines.append("* n-well and buried layer at %s (%.3f um2, %.3f um, %d box) to the substrate, %.2f V reverse" % (
            b["piece"], b["outer_area_um2"], b["outer_perim_um"], b["boxes_in_piece"], NWELL_BIAS))
        lines.append("Cwell_nw%d %s %s %.6g" % (k, supply, substrate, c))
    for l in lines:
        if not l.startswith("*") and l.split()[0].lower() in names:
            fail("the netlist already has an element %s" % l.split()[0])
    summary = "%d p-well junctions (%.1f fF in all) at %.2f V, %d n-well junctions (%.1f fF) at %.2f V" % (
        n_pw, total_p * 1e15, PWELL_BIAS, len(pieces), total_n * 1e15, NWELL_BIAS)
    return lines, summary


def main(argv):
    args, opts = [], {"--gds": None, "--supply": "vcc", "--substrate": "vss"}
    it = iter(argv[1:])
    for a in it:
        if a in opts:
            opts[a] = next(it, None)
            if opts[a] is None:
                fail("%s needs a value" % a)
        elif a.startswith("-"):
            fail("unknown option %s" % a)
        else:
            args.append(a)
    if len(args) != 2 or not opts["--gds"]:
        fail("usage: merge_parallel.py IN OUT --gds GDS [--supply vcc] [--substrate vss]")
    src, dst, gds = args[0], args[1], opts["--gds"]
    try:
        with open(src) as f:
            lines = f.read().split("\n")
    except OSError as e:
        fail("cannot read %s: %s" % (src, e))
    out, dropped, merged = merge(lines)
    try:
        digest = iso_wells.sha256(gds)
    except iso_wells.Error as e:
        fail(str(e))
    head = next(i for i, l in enumerate(out) if l.strip().lower().startswith(".subckt"))
    words = out[head].split()
    top = words[1]
    end = head + 1
    while end < len(out) and out[end].strip().startswith("+"):
        words += out[end].strip()[1:].split()
        end += 1
    ports = [w for w in words[2:] if "=" not in w]
    ends = max(i for i, l in enumerate(out) if l.strip().lower().startswith(".ends"))
    well_lines, summary = wells(out, ports, gds, top, opts["--supply"], opts["--substrate"])
    out = out[:end] + [".param gds_sha256_%s=1" % digest] + out[end:ends] + well_lines + out[ends:]
    header = ["* %s with parallel devices merged and shorted dummies dropped (layout/merge_parallel.py): %d dropped, %d merged into others" % (src, dropped, merged),
              "* made from %s, sha256 %s (the card gds_sha256_ in the subcircuit: benches/common/netlist_gds.py)" % (gds, digest),
              "* isolation-well junctions added (layout/merge_parallel.py): " + summary]
    with open(dst, "w") as f:
        f.write("\n".join(header + out))
    print("merge_parallel: %s: %d devices dropped, %d merged; %s; GDS sha256 %s" % (dst, dropped, merged, summary, digest))


if __name__ == "__main__":
    main(sys.argv)
