#!/usr/bin/env python3
"""Device limits of cml_demux4 from an ngspice binary raw file (tran or op).

Usage:
  check_limits.py RAW CELLFILE TOPINST [TOPNODES...]
  check_limits.py --selftest

RAW is written by `write FILE.raw` with every node saved; CELLFILE is
cells/cml_demux4.spice; TOPINST is the instance name of the block in the deck (xdut)
and TOPNODES are the deck's nets on its ports, in port order. The subcircuits of
CELLFILE are flattened to the kit devices, and for every device the worst value over
all time points is printed against these limits (docs/blocks.md and the kit's cards):
  npn13G2 (c b e bn): |VCE| <= 1.5 V (docs/blocks.md), VBC < 0.3 V (docs/blocks.md: out of
    saturation), |VBE| <= 1.6 V (vbe_max of the kit's card npn13g2_nx_vbic)
  sg13_lv_nmos / sg13_lv_pmos (d g s b): |Vgs|, |Vgd|, |Vds| <= 1.5 V; |Vgb|, |Vdb|, |Vsb|
    <= 1.6 V (VGB_MAX, VDB_MAX, VSB_MAX of the kit's lv model card sg13g2_lv_nmos_psp)
  sg13_hv_nmos (d g s b): |Vgs|, |Vgd|, |Vds|, |Vgb| <= 3.0 V and |Vdb|, |Vsb| <= 1.6 V (the
    kit's hv model card sg13g2_hv_nmos_psp: VGS_MAX = VGD_MAX = VDS_MAX = VGB_MAX = 3.0,
    VDB_MAX = VSB_MAX = 1.6; the "maximum drain-source voltage 3.3" of the card's comment
    header is not what the card's limits say)
Exit status 0 only if every device is inside; a device whose nets are not in the raw
file is an error.
"""
import re
import sys

import numpy as np

KIT = {"npn13g2": "npn", "sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos",
       "sg13_hv_nmos": "hvmos", "rppd": None, "cap_cmim": None}
LIMITS = {"mos": {"Vgs": 1.5, "Vgd": 1.5, "Vds": 1.5, "Vgb": 1.6, "Vdb": 1.6, "Vsb": 1.6},
          "hvmos": {"Vgs": 3.0, "Vgd": 3.0, "Vds": 3.0, "Vgb": 3.0, "Vdb": 1.6, "Vsb": 1.6}}


def read_raw(path):
    with open(path, "rb") as f:
        blob = f.read()
    k = blob.find(b"Binary:\n")
    if k < 0:
        raise ValueError(f"{path}: not a binary ngspice raw file")
    head = blob[:k].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    for i, line in enumerate(head):
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for v in head[i + 1:i + 1 + nvar]:
                names.append(v.split()[1].lower())
    if not nvar or not npts or len(names) != nvar:
        raise ValueError(f"{path}: garbled raw header")
    data = np.frombuffer(blob[k + 8:k + 8 + 8 * nvar * npts], dtype="<f8")
    if data.size != nvar * npts:
        raise ValueError(f"{path}: raw data shorter than its header says")
    data = data.reshape(npts, nvar)
    out = {}
    for j, n in enumerate(names):
        n = n[2:-1] if n.startswith("v(") and n.endswith(")") else n
        out[n] = data[:, j]
    return out


def parse_subckts(path):
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subs, cur = {}, None
    for line in lines:
        s = "" if line.lstrip().startswith("*") else line.split(";")[0].strip()
        if not s:
            continue
        w = s.lower().split()
        if w[0] == ".subckt":
            ports = [x for x in w[2:] if "=" not in x]
            cur = subs[w[1]] = {"ports": ports, "inst": []}
        elif w[0] == ".ends":
            cur = None
        elif cur is not None and w[0].startswith("x"):
            toks = [x for x in w[1:] if "=" not in x]
            cur["inst"].append((w[0], toks[-1], toks[:-1]))
    return subs


def flatten(subs, name, prefix, netmap, out):
    for inst, model, nets in subs[name]["inst"]:
        mapped = [netmap.get(n, n if n in ("0",) else f"{prefix}.{n}") for n in nets]
        path = f"{prefix}.{inst}"
        if model in KIT:
            if KIT[model]:
                out.append((path, KIT[model], mapped))
        elif model in subs:
            flatten(subs, model, path, dict(zip(subs[model]["ports"], mapped)), out)
        else:
            raise ValueError(f"unknown model {model} in {name}")


def check(vecs, devices):
    bad, worst = [], {}
    def v(n):
        if n == "0":
            return 0.0
        if n not in vecs:
            raise KeyError(n)
        return vecs[n]
    for path, kind, nets in devices:
        if kind == "npn":
            c, b, e = (v(n) for n in nets[:3])
            figs = {"VCE": np.max(np.abs(c - e)), "VBC": np.max(b - c),
                    "VBE": np.max(np.abs(b - e))}
            lim = {"VCE": 1.5, "VBC": 0.3, "VBE": 1.6}
        else:
            d, g, s, bk = (v(n) for n in nets[:4])
            figs = {"Vgs": np.max(np.abs(g - s)), "Vgd": np.max(np.abs(g - d)),
                    "Vds": np.max(np.abs(d - s)), "Vgb": np.max(np.abs(g - bk)),
                    "Vdb": np.max(np.abs(d - bk)),
                    "Vsb": np.max(np.abs(s - bk))}
            lim = LIMITS[kind]
        for k, x in figs.items():
            x = float(x)
            key = k if kind != "hvmos" else "hv " + k
            if key not in worst or x > worst[key][0]:
                worst[key] = (x, path)
            if (k == "VBC" and x >= lim[k]) or (k != "VBC" and x > lim[k]):
                bad.append((path, k, x))
    return worst, bad


def selftest():
    import os, tempfile
    fails = 0
    cell = """.subckt top a b g vcc vss
xq a b e vss npn13G2 Nx=1
xm e g vss vss sg13_lv_nmos w=1u l=1u
xh a g vss vss sg13_hv_nmos w=1u l=0.45u
.ends top
"""
    with tempfile.TemporaryDirectory() as d:
        p = os.path.join(d, "c.spice")
        open(p, "w").write(cell)
        subs = parse_subckts(p)
        dev = []
        flatten(subs, "top", "xdut", dict(zip(subs["top"]["ports"], ["na", "nb", "ng", "vcc", "0"])), dev)
        base = {"na": np.array([1.5, 1.5]), "nb": np.array([1.3, 1.3]), "xdut.e": np.array([1.0, 1.0]),
                "ng": np.array([0.6, 0.6])}
        w, b = check(base, dev)
        if b or abs(w["VCE"][0] - 0.5) > 1e-9 or abs(w["VBC"][0] + 0.2) > 1e-9:
            print("selftest: clean case wrong", w, b); fails += 1
        sat = dict(base, nb=np.array([1.3, 1.85]))
        w, b = check(sat, dev)
        if not any(k == "VBC" for _, k, _ in b):
            print("selftest: saturation at the last point missed", w); fails += 1
        hv = dict(base, **{"xdut.e": np.array([-0.05, 1.0])})
        w, b = check(hv, dev)
        if not any(k == "VCE" for _, k, _ in b):
            print("selftest: VCE 1.55 V at the first point missed", w); fails += 1
        # npn: a reverse VCE of 1.55 V and a reverse VBE of 1.65 V (the emitter over the
        # collector and the base) must fail; a reverse VBE of 1.55 V passes
        got = {k for p, k, _ in check(dict(base, **{"xdut.e": np.array([1.0, 3.05])}), dev)[1]
               if p.endswith("xq")}
        if got != {"VCE", "VBE"}:
            print(f"selftest: emitter at 3.05 V (VCE -1.55, VBE -1.75) gave {got}"); fails += 1
        got = {k for p, k, _ in check(dict(base, na=np.array([2.9, 2.9]), nb=np.array([1.3, 1.3]),
                                           **{"xdut.e": np.array([2.95, 2.85])}), dev)[1]
               if p.endswith("xq")}
        if got != {"VBE"}:
            print(f"selftest: emitter 1.65 V over the base gave {got}, want VBE"); fails += 1
        got = {k for p, k, _ in check(dict(base, na=np.array([2.9, 2.9]), nb=np.array([1.3, 1.3]),
                                           **{"xdut.e": np.array([2.85, 2.85])}), dev)[1]
               if p.endswith("xq")}
        if got:
            print(f"selftest: emitter 1.55 V over the base gave {got}"); fails += 1
        # the hv device (bulk at vss) with its drain at 2.0 V: Vds inside 3.0 V, Vdb over
        # 1.6 V; with the drain at 1.55 V it passes
        got = {k for p, k, _ in check(dict(base, na=np.array([2.0, 2.0]), nb=np.array([1.8, 1.8])),
                                      dev)[1] if p.endswith("xh")}
        if got != {"Vdb"}:
            print(f"selftest: hv drain 2.0 V over a bulk at vss gave {got}, want Vdb"); fails += 1
        got = {k for p, k, _ in check(dict(base, na=np.array([1.55, 1.55]), nb=np.array([1.3, 1.3]),
                                            **{"xdut.e": np.array([0.5, 0.5])}), dev)[1]}
        if got:
            print(f"selftest: drain 1.55 V gave {got}"); fails += 1
        # each hv limit alone, just over (3.0 V between terminals, 1.6 V to the bulk), then all
        # inside; the earlier check (3.3 V on every pair, no Vgb) passed all six
        hvd = [("xdut.xh2", "hvmos", ["hd", "hg", "hs", "hb"])]
        for vd, vg, vs, vb, want in ((3.05, 1.5, 0.0, 1.55, {"Vds"}),
                                     (1.5, 3.05, 0.0, 0.5, {"Vgs"}),
                                     (0.6, 2.1, 0.6, -0.95, {"Vgb"}),
                                     (0.0, 3.05, 1.55, 1.55, {"Vgd"}),
                                     (2.9, 2.0, 1.2, 1.25, {"Vdb"}),
                                     (0.0, 0.5, -0.4, 1.25, {"Vsb"}),
                                     (2.95, 2.0, 1.4, 1.4, set())):
            vec = {"hd": np.array([vd]), "hg": np.array([vg]), "hs": np.array([vs]),
                   "hb": np.array([vb])}
            got = {k for _, k, _ in check(vec, hvd)[1]}
            if got != want:
                print(f"selftest: hv d g s b = {vd} {vg} {vs} {vb} gave {got}, want {want}")
                fails += 1
        # lv gate to bulk: 1.65 V fails (1.6 V), with Vgs and Vgd inside 1.5 V
        lvg = [("xdut.xg", "mos", ["gd", "gg", "gs", "0"])]
        for vg, want in ((1.65, {"Vgb"}), (1.55, set())):
            got = {k for _, k, _ in check({"gd": np.array([0.3]), "gg": np.array([vg]),
                                          "gs": np.array([0.3])}, lvg)[1]}
            if got != want:
                print(f"selftest: lv gate {vg} V to the bulk gave {got}, want {want}"); fails += 1
        # lv drain at 1.55 V: Vds 1.55 (over 1.5) and Vdb 1.55 (under 1.6); at 1.45 V both pass
        for e, want in ((1.55, {"Vds"}), (1.45, set())):
            w, b = check(dict(base, **{"xdut.e": np.array([e, e])}, nb=np.array([2.9, 2.9]),
                              na=np.array([3.0, 3.0])), dev)
            got = {k for p, k, _ in b if p.endswith("xm")}
            if got != want:
                print(f"selftest: lv drain {e} V gave {got}, want {want}"); fails += 1
        # a device with its source lifted: Vsb 1.7 V (over 1.6) with Vds, Vgs and Vdb inside
        lifted = [("xdut.xs", "mos", ["nd", "ng2", "ns", "0"])]
        w, b = check({"nd": np.array([1.55]), "ng2": np.array([1.55]), "ns": np.array([1.7])}, lifted)
        if {k for _, k, _ in b} != {"Vsb"}:
            print("selftest: lifted source gave", b); fails += 1
        w, b = check({"nd": np.array([1.55]), "ng2": np.array([1.55]), "ns": np.array([1.5])}, lifted)
        if b:
            print("selftest: source at 1.5 V flagged", b); fails += 1
        try:
            check({"na": base["na"]}, dev)
            print("selftest: missing net accepted"); fails += 1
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
    if len(sys.argv) < 4:
        print(__doc__)
        return 2
    raw, cellfile, top = sys.argv[1], sys.argv[2], sys.argv[3].lower()
    topnodes = [n.lower() for n in sys.argv[4:]]
    subs = parse_subckts(cellfile)
    name = "cml_demux4"
    ports = subs[name]["ports"]
    if len(topnodes) != len(ports):
        print(f"check_limits: FAIL: {len(ports)} port nets needed, {len(topnodes)} given")
        return 2
    devices = []
    flatten(subs, name, top, dict(zip(ports, topnodes)), devices)
    try:
        vecs = read_raw(raw)
        worst, bad = check(vecs, devices)
    except (OSError, ValueError, KeyError) as e:
        print(f"check_limits: FAIL: {type(e).__name__}: {e}")
        return 2
    print(f"devices checked: {len(devices)}")
    for k, (x, p) in sorted(worst.items()):
        print(f"  worst {k} = {x:.3f} V at {p}")
    for p, k, x in bad:
        print(f"  OUT OF LIMIT {p} {k} = {x:.3f} V")
    print("PASS" if not bad else f"FAIL ({len(bad)})")
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())
