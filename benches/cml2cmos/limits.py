#!/usr/bin/env python3
"""Worst margin of every device limit of one block instance, per time window (state).

Usage:
  limits.py --devices LISTING --raw RAW --prefix P [--window NAME:FROM:TO ...]
  limits.py --selftest

LISTING is ngspice's `listing e` of the deck (devices.txt), RAW a binary raw file written
by `write` after a transient (stress.raw), P the instance path of the block (x1.). Every
kit device under P is judged against the limits of docs/blocks.md, "Supplies and device
limits", and of the kit's model cards, the same as obrix-meas stress judges them:
  sg13_lv nmos/pmos (d g s b): |Vgs| |Vgd| |Vds| <= 1.5 V; |Vgb| |Vdb| |Vsb| <= 1.6 V
  npn13G2 (c b e): VCE <= 1.5 V (and >= -1.5 V), VBC < +0.3 V, |VBE| <= 1.6 V
FROM and TO are times in seconds (SPICE suffixes allowed: 5n, 40n); each window prints,
for every limit, the device nearest to it (value, bound, margin in mV, time), then the
number of devices over any limit in that window. Without --window the whole run is one
window "all". A device whose nodes are not in RAW, a garbled file, a window with no
point, or a device of a kind this script does not know is an error (exit 2); a device
over a limit gives exit 1; exit 0 only when every device is inside every limit in every
window.
"""
import os
import re
import struct
import sys
import tempfile

import numpy as np

LV = [("vgs", 1, 2, 1.5), ("vgd", 1, 0, 1.5), ("vds", 0, 2, 1.5),
      ("vgb", 1, 3, 1.6), ("vdb", 0, 3, 1.6), ("vsb", 2, 3, 1.6)]
# npn: (name, a, b, low, high) on v(a) - v(b), terminals c=0 b=1 e=2
NPN = [("vce", 0, 2, -1.5, 1.5), ("vbc", 1, 0, float("-inf"), 0.3), ("vbe", 1, 2, -1.6, 1.6)]
ORDER = [q[0] for q in LV] + [q[0] for q in NPN]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class Error(Exception):
    pass


def number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk]?)s?", text.strip().lower())
    if not m:
        raise Error(f"not a number: '{text}'")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def read_listing(path, prefix):
    """Kit MOS and HBT devices under prefix: list of (name, kind, nodes)."""
    try:
        text = open(path, encoding="latin-1").read()
    except OSError as e:
        raise Error(f"cannot read {path}: {e}")
    devs, cards = [], 0
    for line in text.splitlines():
        m = re.match(r"\s*\d+ : (.*)$", line)
        if not m:
            continue
        cards += 1
        w = m.group(1).split()
        if not w or w[0][0] in ".*":
            continue
        name, letter = w[0].lower(), w[0][0].lower()
        if letter not in "nq":
            continue
        k = next((i for i in range(1, len(w)) if "=" in w[i]), len(w))
        if k < 3:
            raise Error(f"{path}: garbled device card '{m.group(1)}'")
        model = w[k - 1].lower().split(":")[-1]
        nodes = [x.lower() for x in w[1:k - 1]]
        if letter == "n":
            if model.startswith("res_") or model in ("rmod_rsil", "rmod_rhigh"):
                continue
            if not (model.startswith("sg13g2_lv_nmos_psp") or model.startswith("sg13g2_lv_pmos_psp")):
                raise Error(f"{path}: device {name} has model {model}, which this script does not judge")
            if len(nodes) != 4:
                raise Error(f"{path}: MOS {name} has {len(nodes)} nodes, not 4")
            kind = "lv"
        else:
            if model != "npn13g2_nx_vbic":
                raise Error(f"{path}: bipolar device {name} has model {model}, which this script does not judge")
            if len(nodes) < 3:
                raise Error(f"{path}: HBT {name} has fewer than 3 nodes")
            nodes, kind = nodes[:3], "npn"
        bare = name[2:]
        if bare.startswith(prefix.lower()):
            devs.append((name, kind, nodes))
    if cards == 0:
        raise Error(f"{path}: no card lines (not the output of ngspice's 'listing e')")
    if not devs:
        raise Error(f"{path}: no kit MOS or HBT under prefix '{prefix}'")
    return devs


def read_raw(path):
    """The first plot of a binary raw file with a time axis: (time, {node: values})."""
    try:
        blob = open(path, "rb").read()
    except OSError as e:
        raise Error(f"cannot read {path}: {e}")
    k = blob.find(b"Binary:\n")
    if k < 0:
        raise Error(f"{path}: not a binary ngspice raw file")
    head = blob[:k].decode("latin-1").splitlines()
    nvar = npts = None
    names, types = [], []
    for i, line in enumerate(head):
        if line.startswith("Flags:") and "complex" in line:
            raise Error(f"{path}: complex data")
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for v in head[i + 1:i + 1 + (nvar or 0)]:
                f = v.split()
                if len(f) < 3:
                    raise Error(f"{path}: garbled variable line '{v}'")
                names.append(f[1].lower())
                types.append(f[2].lower())
    if not nvar or not npts or len(names) != nvar:
        raise Error(f"{path}: garbled raw header")
    if names[0] != "time":
        raise Error(f"{path}: the first plot has no time axis")
    body = blob[k + 8:k + 8 + 8 * nvar * npts]
    if len(body) != 8 * nvar * npts:
        raise Error(f"{path}: raw data shorter than its header says")
    data = np.frombuffer(body, dtype="<f8")
    data = data.reshape(npts, nvar)
    if not np.all(np.isfinite(data)):
        raise Error(f"{path}: non-finite value in the data")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise Error(f"{path}: time does not increase")
    v = {}
    for j, (n, ty) in enumerate(zip(names, types)):
        if ty != "voltage":
            continue
        if n.startswith("v(") and n.endswith(")"):
            n = n[2:-1]
        v[n] = data[:, j]
    return t, v


def judge(devs, t, v, windows):
    """For every window: {quantity: (margin, value, bound, device, time)} and the devices over."""
    zero = np.zeros_like(t)

    def node(n, dev):
        if n in ("0", "gnd"):
            return zero
        if n not in v:
            raise Error(f"raw file holds no voltage of node {n} ({dev})")
        return v[n]

    out = []
    for wname, t0, t1 in windows:
        sel = (t >= t0) & (t <= t1)
        if not np.any(sel):
            raise Error(f"window {wname}: no point from {t0:g} to {t1:g} s")
        worst, over = {}, set()
        for name, kind, nodes in devs:
            vn = [node(n, name)[sel] for n in nodes]
            ts = t[sel]
            rows = []
            if kind == "lv":
                for q, a, b, lim in LV:
                    x = vn[a] - vn[b]
                    rows.append((q, x, -lim, lim))
            else:
                for q, a, b, lo, hi in NPN:
                    rows.append((q, vn[a] - vn[b], lo, hi))
            for q, x, lo, hi in rows:
                mhi, mlo = hi - x, x - lo
                m = np.minimum(mhi, mlo)
                i = int(np.argmin(m))
                bound = hi if mhi[i] <= mlo[i] else lo
                if m[i] < 0:
                    over.add(name)
                if q not in worst or m[i] < worst[q][0]:
                    worst[q] = (float(m[i]), float(x[i]), bound, name, float(ts[i]))
        out.append((wname, worst, sorted(over)))
    return out


def report(results, stream):
    for wname, worst, over in results:
        for q in ORDER:
            if q not in worst:
                continue
            m, x, b, d, tt = worst[q]
            stream.write(f"{wname} {q} margin_mv={m * 1e3:.1f} value={x:.4f} bound={b:g} "
                         f"device={d} t={tt:.4g}\n")
        stream.write(f"{wname} devices_over={len(over)}" + (" " + " ".join(over) if over else "") + "\n")


def parse_args(argv):
    o = {"windows": []}
    i = 0
    while i < len(argv):
        a = argv[i]
        if a not in ("--devices", "--raw", "--prefix", "--window"):
            raise Error(f"unknown argument '{a}'")
        if i + 1 >= len(argv):
            raise Error(f"{a} needs a value")
        val = argv[i + 1]
        if a == "--window":
            f = val.split(":")
            if len(f) != 3 or not f[0]:
                raise Error(f"--window takes NAME:FROM:TO, not '{val}'")
            t0, t1 = number(f[1]), number(f[2])
            if t0 > t1:
                raise Error(f"window {f[0]}: its start is after its end")
            o["windows"].append((f[0], t0, t1))
        else:
            if a[2:] in o:
                raise Error(f"{a} given twice")
            o[a[2:]] = val
        i += 2
    for k in ("devices", "raw", "prefix"):
        if k not in o:
            raise Error(f"missing --{k}")
    if not o["windows"]:
        o["windows"] = [("all", float("-inf"), float("inf"))]
    return o


def run(argv, stream):
    o = parse_args(argv)
    devs = read_listing(o["devices"], o["prefix"])
    t, v = read_raw(o["raw"])
    results = judge(devs, t, v, o["windows"])
    stream.write(f"devices_checked={len(devs)} points={len(t)}\n")
    report(results, stream)
    return 1 if any(r[2] for r in results) else 0


# ---- self-test ---------------------------------------------------------------------

def write_raw(path, t, nodes):
    names = ["time"] + list(nodes)
    with open(path, "wb") as f:
        hdr = ["Title: selftest", "Date: none", "Plotname: Transient Analysis", "Flags: real",
               f"No. Variables: {len(names)}", f"No. Points: {len(t)}", "Variables:"]
        for i, n in enumerate(names):
            hdr.append(f"\t{i}\t{'time' if i == 0 else 'v(' + n + ')'}\t{'time' if i == 0 else 'voltage'}")
        f.write(("\n".join(hdr) + "\nBinary:\n").encode())
        for k in range(len(t)):
            f.write(struct.pack(f"<{len(names)}d", t[k], *[nodes[n][k] for n in nodes]))


LISTING = (" Circuit: selftest\n"
           "     1 : n.x1.xmn.nsg13_lv_nmos nd ng ns 0 x1.xmn:sg13g2_lv_nmos_psp w= 1e-06 l= 1.3e-07\n"
           "     2 : n.x1.xmp.nsg13_lv_pmos pd pg ps pb x1.xmp:sg13g2_lv_pmos_psp w= 1e-06 l= 1.3e-07\n"
           "     3 : q.x1.xq.qnpn13g2 qc qb qe x1.xq.s1 x1.xq.t x1.xq:npn13g2_nx_vbic dtemp= 0\n"
           "     4 : n.x1.xr.nrppd nd ng 0 x1.xr:res_rppd w=2e-06 l=4e-06\n"
           "     5 : c.x1.cw nd 0 2e-15\n"
           "     6 : q.x2.xq.qnpn13g2 qc qb 0 x2.xq.s1 x2.xq.t x2.xq:npn13g2_nx_vbic dtemp= 0\n"
           "     7 : .model cmim_core c (tc1=3.6e-6)\n")


def selftest():
    failures = []

    def check(cond, what):
        if not cond:
            failures.append(what)

    d = tempfile.mkdtemp(prefix="limits_selftest_")
    lst = os.path.join(d, "devices.txt")
    open(lst, "w").write(LISTING)
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    # nmos: vgs 1.2 then 1.55 V at 2 ns (over by 50 mV); pmos: vgs -1.45 V at 1 ns (50 mV in)
    # npn: vbc 0.31 V at 3 ns (over by 10 mV), -0.5 V otherwise; vce 1.2 V
    nodes = {"nd": np.array([0.1, 0.1, 0.1, 0.1]), "ng": np.array([1.2, 1.2, 1.55, 1.2]),
             "ns": np.zeros(4), "pd": np.full(4, 0.5), "pg": np.array([0.0, -0.25, 0.0, 0.0]),
             "ps": np.full(4, 1.2), "pb": np.full(4, 1.2),
             "qc": np.array([1.5, 1.5, 1.5, 0.69]), "qb": np.array([1.0, 1.0, 1.0, 1.0]),
             "qe": np.array([0.3, 0.3, 0.3, 0.3])}
    raw = os.path.join(d, "stress.raw")
    write_raw(raw, t, nodes)

    def go(args):
        import io
        s = io.StringIO()
        try:
            rc = run(args, s)
        except Error as e:
            return 2, str(e)
        return rc, s.getvalue()

    rc, txt = go(["--devices", lst, "--raw", raw, "--prefix", "x1.",
                  "--window", "a:0:1.5n", "--window", "b:1.5n:3n"])
    check(rc == 1, f"over a limit must give exit 1, got {rc}: {txt}")
    # window a: nmos vgs 1.2 (margin 300 mV), pmos vgs -1.45 (50 mV), npn vbc -0.5 (800 mV)
    check("a vgs margin_mv=50.0 value=-1.4500 bound=-1.5 device=n.x1.xmp.nsg13_lv_pmos" in txt,
          "window a: pmos Vgs -1.45 V is the nearest (50 mV, the negative bound)\n" + txt)
    check("a vbc margin_mv=800.0" in txt, "window a: VBC -0.5 V has 800 mV to +0.3 V\n" + txt)
    check("a devices_over=0" in txt, "window a has nothing over\n" + txt)
    # window b: nmos vgs 1.55 at 2 ns (-50 mV), npn vbc 0.31 at 3 ns (-10 mV), vce 0.39 at 3 ns
    check("b vgs margin_mv=-50.0 value=1.5500 bound=1.5 device=n.x1.xmn.nsg13_lv_nmos t=2e-09" in txt,
          "window b: nmos Vgs 1.55 V at 2 ns\n" + txt)
    check("b vbc margin_mv=-10.0 value=0.3100" in txt, "window b: VBC 0.31 V over by 10 mV\n" + txt)
    check("b vce margin_mv=300.0 value=1.2000" in txt, "window b: VCE 1.2 V, 300 mV in\n" + txt)
    check("b vgb margin_mv=50.0 value=1.5500" in txt, "window b: nmos Vgb 1.55 V (bulk at 0)\n" + txt)
    check("b devices_over=2 n.x1.xmn.nsg13_lv_nmos q.x1.xq.qnpn13g2" in txt, "window b: two over\n" + txt)
    check("x2." not in txt, "prefix x1. must leave out x2.\n" + txt)
    # whole run, the same file: the worst of both windows
    rc, txt = go(["--devices", lst, "--raw", raw, "--prefix", "x1."])
    check(rc == 1 and "all vbc margin_mv=-10.0" in txt, "whole run\n" + txt)
    # a run inside every limit gives 0
    n2 = dict(nodes, ng=np.full(4, 1.2), qc=np.full(4, 1.5))
    raw2 = os.path.join(d, "ok.raw")
    write_raw(raw2, t, n2)
    rc, txt = go(["--devices", lst, "--raw", raw2, "--prefix", "x1."])
    check(rc == 0, f"inside every limit must give exit 0, got {rc}\n{txt}")
    # errors: a missing node, a garbled raw, a window with no point, a missing listing,
    # an unknown device model, a prefix with no device
    n3 = {k: x for k, x in nodes.items() if k != "qe"}
    raw3 = os.path.join(d, "miss.raw")
    write_raw(raw3, t, n3)
    rc, txt = go(["--devices", lst, "--raw", raw3, "--prefix", "x1."])
    check(rc == 2 and "qe" in txt, "a missing node must fail\n" + txt)
    bad = os.path.join(d, "bad.raw")
    open(bad, "wb").write(open(raw, "rb").read()[:-20])
    rc, txt = go(["--devices", lst, "--raw", bad, "--prefix", "x1."])
    check(rc == 2, "a raw file cut short must fail\n" + txt)
    open(bad, "wb").write(b"Title: x\nthis is no raw file\n")
    rc, txt = go(["--devices", lst, "--raw", bad, "--prefix", "x1."])
    check(rc == 2, "a garbled raw file must fail\n" + txt)
    rc, txt = go(["--devices", lst, "--raw", raw, "--prefix", "x1.", "--window", "w:5n:6n"])
    check(rc == 2, "a window with no point must fail\n" + txt)
    rc, txt = go(["--devices", os.path.join(d, "none.txt"), "--raw", raw, "--prefix", "x1."])
    check(rc == 2, "a missing listing must fail\n" + txt)
    lst2 = os.path.join(d, "hv.txt")
    open(lst2, "w").write(LISTING + "     8 : n.x1.xh.nsg13_hv_nmos a b c d x1.xh:sg13g2_hv_nmos_psp w= 1e-06\n")
    rc, txt = go(["--devices", lst2, "--raw", raw, "--prefix", "x1."])
    check(rc == 2 and "does not judge" in txt, "an unknown device kind must fail\n" + txt)
    rc, txt = go(["--devices", lst, "--raw", raw, "--prefix", "x9."])
    check(rc == 2, "a prefix with no device must fail\n" + txt)
    rc, txt = go(["--devices", lst, "--raw", raw])
    check(rc == 2, "a missing --prefix must fail\n" + txt)
    if failures:
        for f in failures:
            sys.stderr.write("limits.py selftest FAILED: " + f + "\n")
        return 1
    sys.stdout.write("limits.py selftest: all checks passed\n")
    return 0


def main():
    if sys.argv[1:] == ["--selftest"]:
        return selftest()
    try:
        return run(sys.argv[1:], sys.stdout)
    except Error as e:
        sys.stderr.write(f"limits.py: {e}\n")
        return 2


if __name__ == "__main__":
    sys.exit(main())
