#!/usr/bin/env python3
"""The lane's power broken down by block: the two parts of benches/lane/power_blocks.sh.

  power_blocks.py rewrite LANE CELLS OUT_LEVEL OUT_SOURCES
      Reads the lane level LANE (levels/lane.spice: subcircuit `lane`) and the cells'
      netlist CELLS (every leaf block's .subckt), and writes OUT_LEVEL, a copy of the lane
      level in which each block instance's vcc and vdd pins are fed through a 0 V source of
      their own (a bench instrument: `vpw_<instance>_<pin> <pin> <pin>_<instance> 0`), and
      OUT_SOURCES, one line a source: "vector instance cell pin group" (the vector is the
      source's current as the bench deck, which instantiates the lane as xlane, names it).
      Fails when a block's cell is not in CELLS, when an instance's pin count differs from its
      cell's, when a supply pin is not on the lane's net of the same name, when the net vcc or
      vdd reaches anything but a block's supply pin (its current would be in no group) or a
      static CMOS input tied to vdd (TIE_PINS below: a gate input, no DC current), or when
      the groups' instance counts are not the lane's (GROUPS below).

  power_blocks.py summarise WAVE SOURCES --vcc V --vdd V --from T --to T --rate R
                  [--deser-pj E] [--tolerance-pct 0.5]
      Reads WAVE (ngspice wrdata with wr_singlescale and wr_vecnames: a header row of vector
      names, the first the time) and SOURCES (above), and prints per group the mean vcc and
      vdd currents over [from, to] (trapezoidal, ends interpolated), the power and the energy
      per bit at R bits a second, the groups' sum, the supplies' total (i(vcc), i(vdd): ngspice's
      current through the bench's supply sources, negative when they deliver power), and the
      difference. Exits non-zero when a vector is missing, a number is garbled, the window is
      not inside the waveform, or the groups' sum differs from the supplies' total by more
      than the tolerance (0.5 %). Prints a Markdown table, then the figures as "name = number".

A block's current is ngspice's current through its 0 V source, positive when it flows from
the lane's supply net into the block's pin: the block's power is V * mean(I). Exit codes: 0,
1 (a check failed or an input is garbled), 2 (usage).
"""
import argparse
import math
import re
import sys

# The lane's block groups: (group, cell, instance count, instance filter). cml2cmos is split
# by its output net: the four word clocks (wde wdo wee weo) and the sixteen data streams.
WORD_CLOCKS = {"wde", "wdo", "wee", "weo"}
GROUPS = [
    ("rx_term", "rx_term", 1),
    ("ctle", "ctle", 1),
    ("cml_sampler", "cml_sampler", 4),
    ("phase_interp", "phase_interp", 2),
    ("clk_buf", "clk_buf", 4),
    ("cml_demux4", "cml_demux4", 4),
    ("cml2cmos_data", "cml2cmos", 16),
    ("cml2cmos_word", "cml2cmos", 4),
    ("bias", "bias", 1),
]
GROUP_LABEL = {
    "rx_term": "rx_term",
    "ctle": "ctle",
    "cml_sampler": "cml_sampler x4",
    "phase_interp": "phase_interp x2",
    "clk_buf": "clk_buf x4",
    "cml_demux4": "cml_demux4 x4",
    "cml2cmos_data": "cml2cmos x16 (data)",
    "cml2cmos_word": "cml2cmos x4 (word clocks)",
    "bias": "bias",
}
SUPPLIES = ("vcc", "vdd")
# Block pins that the lane may tie to vdd as a static CMOS level: each drives only MOS gates
# in its cell, so it takes no DC current from vdd and leaves no current outside the groups.
# cml_demux4 shr: high in the odd demultiplexers, which take the even one's 4 GHz clock.
TIE_PINS = {("cml_demux4", "shr"): ("vdd",)}


class Failure(Exception):
    pass


def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise Failure("a continuation line with nothing before it")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_ports(cells_text):
    """{cell: [port, ...]} for every .subckt in the cells' netlist."""
    ports = {}
    for line in logical_lines(cells_text):
        tok = line.split()
        if tok[0].lower() == ".subckt":
            if len(tok) < 2:
                raise Failure("a .subckt line without a name")
            names = [t.lower() for t in tok[2:] if "=" not in t and t.lower() != "params:"]
            ports[tok[1].lower()] = names
    return ports


def wrap(tokens, width=95):
    lines, cur = [], ""
    for t in tokens:
        if cur and len(cur) + 1 + len(t) > width:
            lines.append(cur)
            cur = "+ " + t
        else:
            cur = t if not cur else cur + " " + t
    lines.append(cur)
    return "\n".join(lines)


def rewrite(lane_text, cells_text):
    """(level text, [(vector, instance, cell, pin, group)])"""
    ports = subckt_ports(cells_text)
    lines = logical_lines(lane_text)
    starts = [i for i, l in enumerate(lines) if l.split()[0].lower() == ".subckt"
              and len(l.split()) > 1 and l.split()[1].lower() == "lane"]
    if len(starts) != 1:
        raise Failure("no single .subckt lane in the lane level")
    s = starts[0]
    ends = [i for i in range(s + 1, len(lines)) if lines[i].split()[0].lower() == ".ends"]
    if not ends:
        raise Failure("no .ends of the subcircuit lane")
    e = ends[0]
    header = lines[s].split()
    lane_ports = [t.lower() for t in header[2:]]
    for p in SUPPLIES:
        if p not in lane_ports:
            raise Failure(f"the subcircuit lane has no port {p}")
    body_out, sources = [], []
    for line in lines[s + 1:e]:
        tok = line.split()
        name = tok[0].lower()
        if name.startswith("x"):
            args = [t for t in tok[1:] if "=" not in t]
            params = [t for t in tok[1:] if "=" in t]
            cell = args[-1].lower()
            nets = [n.lower() for n in args[:-1]]
            if cell not in ports:
                raise Failure(f"instance {name}: no .subckt {cell} in the cells' netlist")
            cports = ports[cell]
            if len(cports) != len(nets):
                raise Failure(f"instance {name}: {len(nets)} nets for the {len(cports)} ports of {cell}")
            new_nets = list(nets)
            for k, (port, net) in enumerate(zip(cports, nets)):
                if port in SUPPLIES:
                    if net != port:
                        raise Failure(f"instance {name}: its pin {port} is on net {net}, not {port}")
                    local = f"{port}_{name}"
                    src = f"vpw_{name}_{port}"
                    new_nets[k] = local
                    body_out.append(f"{src} {port} {local} 0")
                    sources.append((f"i(v.xlane.{src})", name, cell, port, None, dict(zip(cports, nets))))
                elif net in TIE_PINS.get((cell, port), ()):
                    pass
                elif net in SUPPLIES:
                    raise Failure(f"instance {name}: the net {net} is on its pin {port}, not a supply pin")
            body_out.append(wrap([tok[0]] + new_nets + [args[-1]] + params))
        else:
            nets = [t.lower() for t in tok[1:3]]
            if any(n in SUPPLIES for n in nets):
                raise Failure(f"element {tok[0]} is on the net {'/'.join(n for n in nets if n in SUPPLIES)}: "
                              "its current would be in no block's group")
            body_out.append(line)
    # groups
    out_sources = []
    counts = {}
    for vec, inst, cell, pin, _, pinmap in sources:
        group = None
        for g, c, _n in GROUPS:
            if c != cell:
                continue
            if cell == "cml2cmos":
                word = pinmap.get("out") in WORD_CLOCKS
                if (g == "cml2cmos_word") != word:
                    continue
            group = g
            break
        if group is None:
            raise Failure(f"instance {inst}: its cell {cell} is in no group")
        counts.setdefault(group, set()).add(inst)
        out_sources.append((vec, inst, cell, pin, group))
    for g, _c, n in GROUPS:
        got = len(counts.get(g, ()))
        if got != n:
            raise Failure(f"group {g}: {got} instances, the lane has {n}")
    text = ["* Copy of the lane level with a 0 V source in series with each block instance's vcc",
            "* and vdd pins (a bench instrument of benches/lane/power_blocks.sh; not the product).",
            wrap(header)]
    text += body_out
    text.append(lines[e])
    return "\n".join(text) + "\n", out_sources


def read_sources(path):
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            tok = line.split()
            if not tok or tok[0].startswith("#"):
                continue
            if len(tok) != 5 or tok[3] not in SUPPLIES or tok[4] not in GROUP_LABEL:
                raise Failure(f"{path}:{n}: not 'vector instance cell pin group': {line.strip()}")
            rows.append(tuple(tok))
    if not rows:
        raise Failure(f"{path}: no source")
    groups = {r[4] for r in rows}
    for g in GROUP_LABEL:
        if g not in groups:
            raise Failure(f"{path}: no source of the group {g}")
    return rows


def read_wave(path, wanted):
    """{name: [values]} of the columns wanted (and the time) from a wrdata file."""
    with open(path) as f:
        head = f.readline().split()
        if not head:
            raise Failure(f"{path}: empty")
        names = [h.lower() for h in head]
        idx = {}
        for w in wanted:
            if names.count(w) != 1:
                raise Failure(f"{path}: no single column {w}")
            idx[w] = names.index(w)
        cols = {w: [] for w in wanted}
        t = []
        for n, line in enumerate(f, 2):
            tok = line.split()
            if not tok:
                continue
            if len(tok) != len(names):
                raise Failure(f"{path}:{n}: {len(tok)} values for {len(names)} columns")
            try:
                t.append(float(tok[0]))
                for w, i in idx.items():
                    cols[w].append(float(tok[i]))
            except ValueError:
                raise Failure(f"{path}:{n}: a value that is not a number")
    if len(t) < 2:
        raise Failure(f"{path}: fewer than two rows")
    for a, b in zip(t, t[1:]):
        if not b > a:
            raise Failure(f"{path}: the time does not rise ({a} then {b})")
    for w, y in cols.items():
        if not all(math.isfinite(v) for v in y):
            raise Failure(f"{path}: a value of {w} is not finite")
    return t, cols


def interp(t, y, x, i):
    """y at x, with t[i] <= x <= t[i + 1]"""
    if t[i + 1] == t[i]:
        return y[i]
    return y[i] + (y[i + 1] - y[i]) * (x - t[i]) / (t[i + 1] - t[i])


def mean_over(t, y, a, b):
    """Mean of y over [a, b] (trapezoidal, the ends interpolated linearly)."""
    if not (b > a):
        raise Failure("the window's end is not after its start")
    if a < t[0] or b > t[-1]:
        raise Failure(f"the window {a:g} to {b:g} s is not inside the waveform ({t[0]:g} to {t[-1]:g} s)")
    pts = []
    for i in range(len(t) - 1):
        lo, hi = t[i], t[i + 1]
        if hi < a or lo > b:
            continue
        x0, x1 = max(lo, a), min(hi, b)
        if x1 <= x0:
            continue
        y0, y1 = interp(t, y, x0, i), interp(t, y, x1, i)
        pts.append((x1 - x0) * (y0 + y1) / 2)
    return sum(pts) / (b - a)


def summarise(wave, sources, vcc, vdd, a, b, rate, deser_pj=None, tol_pct=0.5):
    volts = {"vcc": vcc, "vdd": vdd}
    for k, v in volts.items():
        if not (v > 0):
            raise Failure(f"--{k} must be positive")
    if not (rate > 0):
        raise Failure("--rate must be positive")
    vecs = [r[0].lower() for r in sources]
    if len(set(vecs)) != len(vecs):
        raise Failure("a source is listed twice")
    t, cols = read_wave(wave, vecs + ["i(vcc)", "i(vdd)"])
    cur = {g: {"vcc": 0.0, "vdd": 0.0} for g in GROUP_LABEL}
    for vec, _inst, _cell, pin, group in sources:
        cur[group][pin] += mean_over(t, cols[vec.lower()], a, b)
    rows = []
    for g in GROUP_LABEL:
        p = cur[g]["vcc"] * vcc + cur[g]["vdd"] * vdd
        rows.append((g, cur[g]["vcc"], cur[g]["vdd"], p, p / rate))
    s_vcc = sum(r[1] for r in rows)
    s_vdd = sum(r[2] for r in rows)
    s_p = sum(r[3] for r in rows)
    # the supplies deliver power: their currents through the sources are negative
    t_vcc = -mean_over(t, cols["i(vcc)"], a, b)
    t_vdd = -mean_over(t, cols["i(vdd)"], a, b)
    t_p = t_vcc * vcc + t_vdd * vdd
    if not (t_p > 0):
        raise Failure(f"the supplies' total power is {t_p * 1e3:.4g} mW, not positive (a swapped sign?)")
    diff_pct = 100 * (s_p - t_p) / t_p
    return rows, (s_vcc, s_vdd, s_p), (t_vcc, t_vdd, t_p), diff_pct, abs(diff_pct) <= tol_pct


def report(rows, sums, total, diff_pct, ok, rate, deser_pj, tol_pct, out):
    ma, mw, pj = 1e3, 1e3, 1e12
    w = out.write
    w("| block | vcc mA | vdd mA | mW | pJ/bit at %g Gb/s |\n" % (rate / 1e9))
    w("|---|---|---|---|---|\n")
    for g, ivcc, ivdd, p, e in sorted(rows, key=lambda r: -r[3]):
        w(f"| {GROUP_LABEL[g]} | {ivcc * ma:.3f} | {ivdd * ma:.3f} | {p * mw:.2f} | {e * pj:.3f} |\n")
    w(f"| sum of the blocks | {sums[0] * ma:.3f} | {sums[1] * ma:.3f} | {sums[2] * mw:.2f} | {sums[2] / rate * pj:.3f} |\n")
    w(f"| lane supplies (vcc, vdd sources) | {total[0] * ma:.3f} | {total[1] * ma:.3f} | {total[2] * mw:.2f} | {total[2] / rate * pj:.3f} |\n")
    if deser_pj is not None:
        w(f"| deserialiser (its own bench) | | | | {deser_pj:.3f} |\n")
        w(f"| lane and deserialiser | | | | {total[2] / rate * pj + deser_pj:.3f} |\n")
    w("\n")
    for g, ivcc, ivdd, p, e in rows:
        w(f"{g}_vcc_ma = {ivcc * ma:.5f}\n{g}_vdd_ma = {ivdd * ma:.5f}\n")
        w(f"{g}_power_mw = {p * mw:.4f}\n{g}_energy_pj_per_bit = {e * pj:.5f}\n")
    w(f"blocks_power_mw = {sums[2] * mw:.4f}\n")
    w(f"blocks_energy_pj_per_bit = {sums[2] / rate * pj:.5f}\n")
    w(f"supplies_vcc_ma = {total[0] * ma:.5f}\nsupplies_vdd_ma = {total[1] * ma:.5f}\n")
    w(f"supplies_power_mw = {total[2] * mw:.4f}\n")
    w(f"supplies_energy_pj_per_bit = {total[2] / rate * pj:.5f}\n")
    if deser_pj is not None:
        w(f"deser_energy_pj_per_bit = {deser_pj:.5f}\n")
        w(f"energy_pj_per_bit = {total[2] / rate * pj + deser_pj:.5f}\n")
    w(f"blocks_minus_supplies_pct = {diff_pct:.4f}\n")
    if not ok:
        sys.stderr.write(f"power_blocks: the blocks' sum {sums[2] * mw:.4f} mW differs from the supplies' "
                         f"total {total[2] * mw:.4f} mW by {diff_pct:.3f} %, more than {tol_pct} %\n")


def main(argv):
    ap = argparse.ArgumentParser(prog="power_blocks.py", description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("rewrite")
    r.add_argument("lane"); r.add_argument("cells"); r.add_argument("out_level"); r.add_argument("out_sources")
    s = sub.add_parser("summarise")
    s.add_argument("wave"); s.add_argument("sources")
    for k in ("--vcc", "--vdd", "--from", "--to", "--rate"):
        s.add_argument(k, type=float, required=True)
    s.add_argument("--deser-pj", type=float)
    s.add_argument("--tolerance-pct", type=float, default=0.5)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "rewrite":
            with open(a.lane) as f:
                lane = f.read()
            with open(a.cells) as f:
                cells = f.read()
            level, sources = rewrite(lane, cells)
            with open(a.out_level, "w") as f:
                f.write(level)
            with open(a.out_sources, "w") as f:
                f.write("# vector instance cell pin group\n")
                for row in sources:
                    f.write(" ".join(row) + "\n")
            return 0
        if a.deser_pj is not None and not (a.deser_pj > 0 and math.isfinite(a.deser_pj)):
            raise Failure(f"--deser-pj {a.deser_pj} is not a positive energy")
        sources = read_sources(a.sources)
        rows, sums, total, diff, ok = summarise(a.wave, sources, a.vcc, a.vdd, getattr(a, "from"), a.to,
                                                a.rate, a.deser_pj, a.tolerance_pct)
        report(rows, sums, total, diff, ok, a.rate, a.deser_pj, a.tolerance_pct, sys.stdout)
        return 0 if ok else 1
    except (Failure, OSError) as e:
        sys.stderr.write(f"power_blocks: {e}\n")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
