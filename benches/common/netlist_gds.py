#!/usr/bin/env python3
"""netlist_gds.py NETLIST GDS [--cell NAME]: refuses a bench's netlist whose drawn cell was not
made from GDS.

layout/merge_parallel.py writes into the extracted cell's subcircuit the sha256 of the GDS that
Magic extracted, as the card `.param gds_sha256_<64 hex digits>=1`. signoff passes a bench the
cells' subcircuits in one file, $SIGNOFF_NETLIST, whose comments it leaves out but whose cards
inside a subcircuit it keeps; so this reads the card, not the merged file's header. A bench
calls it with that file and the GDS that signoff's checks read (build/gds/NAME.gds) before its
first simulation:
    python3 benches/common/netlist_gds.py "$SIGNOFF_NETLIST" build/gds/phase_interp.gds
It reads the first definition of .subckt NAME (default phase_interp; ngspice keeps the first),
and exits
  0 when that subcircuit holds one such card and the GDS's sha256 is the card's;
  0 when the subcircuit is the schematic, i.e. it places a subcircuit that the file defines
    (an extraction is flat: signoff's and Magic's both), so no drawing is simulated; it says so
    on stderr;
  1 when the subcircuit is flat and holds no card, holds more than one, or a garbled one, when
    the GDS is missing or unreadable or its hash differs, or when NETLIST is missing or has no
    such subcircuit.
Messages go to stderr only: a bench's stdout carries its figures.
"""
import hashlib
import re
import sys

CARD = re.compile(r"^\.param\s+gds_sha256_(\S*?)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class Refused(Exception):
    pass


def logical(text):
    """The lines of a SPICE text, continuation lines joined, comments and blank lines out."""
    out = []
    for raw in text.split("\n"):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def definitions(lines):
    """{name: [lines of its body]} of every subcircuit, the first definition of each."""
    subs, cur, body = {}, None, []
    for s in lines:
        w = s.split()
        key = w[0].lower()
        if key == ".subckt" and len(w) > 1:
            if cur is not None:
                raise Refused("a .subckt %s inside .subckt %s" % (w[1], cur))
            cur, body = w[1].lower(), []
        elif key == ".ends":
            if cur is None:
                raise Refused("an .ends outside a subcircuit")
            subs.setdefault(cur, body)
            cur = None
        elif cur is not None:
            body.append(s)
    if cur is not None:
        raise Refused(".subckt %s has no .ends" % cur)
    return subs


def model_of(line):
    """The subcircuit or model an X line places: its last field that is no key=value."""
    fields = [w for w in line.split()[1:] if "=" not in w]
    return fields[-1].lower() if fields else ""


def card_hash(body, cell):
    """The hash of the cell's one gds_sha256_ card, None when it has none."""
    found = []
    for s in body:
        if s.lower().startswith(".param") and "gds_sha256_" in s.lower():
            m = CARD.match(s)
            if not m or not re.fullmatch(r"[0-9a-f]{64}", m.group(1).lower()) or m.group(2) != "1":
                raise Refused("garbled hash card in %s: %s" % (cell, s))
            found.append(m.group(1).lower())
    if len(found) > 1:
        raise Refused("%d hash cards in %s, not one" % (len(found), cell))
    return found[0] if found else None


def gds_hash(path):
    h = hashlib.sha256()
    try:
        with open(path, "rb") as f:
            head = f.read(4)
            # a GDSII stream starts with its HEADER record: length 6, record type 0x00, data type 0x02
            if head != b"\x00\x06\x00\x02":
                raise Refused("%s is no GDSII stream (its first record is not a HEADER)" % path)
            h.update(head)
            for block in iter(lambda: f.read(1 << 20), b""):
                h.update(block)
    except OSError as e:
        raise Refused("cannot read the GDS %s: %s" % (path, e.strerror or e))
    return h.hexdigest()


def check(netlist, gds, cell="phase_interp"):
    """A message for stderr when NETLIST's cell may run against GDS; raises Refused otherwise."""
    try:
        text = open(netlist).read()
    except OSError as e:
        raise Refused("cannot read the netlist %s: %s" % (netlist, e.strerror or e))
    subs = definitions(logical(text))
    key = cell.lower()
    if key not in subs:
        raise Refused("%s has no .subckt %s" % (netlist, cell))
    body = subs[key]
    digest = card_hash(body, cell)
    if digest is None:
        placed = [s.split()[0] for s in body if s[:1].lower() == "x" and model_of(s) in subs]
        if placed:
            return "%s: %s is the schematic (it places %s of its own subcircuits, e.g. %s): no drawing to tie to %s" % (
                netlist, cell, len(placed), placed[0], gds)
        raise Refused("%s: the flat (extracted) %s holds no gds_sha256_ card: nothing ties it to %s "
                      "(make layout writes it)" % (netlist, cell, gds))
    now = gds_hash(gds)
    if now != digest:
        raise Refused("%s: %s was extracted from a GDS of sha256 %s, but %s is %s now: extract it again (make layout)" % (
            netlist, cell, digest, gds, now))
    return "%s: %s was extracted from %s (sha256 %s)" % (netlist, cell, gds, digest)


def main(argv):
    args = argv[1:]
    cell = "phase_interp"
    if len(args) == 4 and args[2] == "--cell":
        cell = args[3]
        args = args[:2]
    if len(args) != 2:
        print("usage: netlist_gds.py NETLIST GDS [--cell NAME]", file=sys.stderr)
        return 2
    try:
        print("netlist_gds: " + check(args[0], args[1], cell), file=sys.stderr)
    except Refused as e:
        print("netlist_gds: refused: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
