#!/usr/bin/env python3
"""Tests of the sampler bench's measurement code: benches/sampler/figures.py (the figures
from the deck's log) and benches/cml_sampler/devchecks.py (the device-limit lines).
Prints 'N passed, N failed' and exits non-zero on a failure."""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "sampler"))
sys.path.insert(0, os.path.join(ROOT, "benches", "cml_sampler"))
import figures  # noqa: E402
import devchecks  # noqa: E402

RESULTS = []


def check(name, cond, detail=""):
    RESULTS.append(bool(cond))
    print(("ok   " if cond else "FAIL ") + name + (f": {detail}" if detail and not cond else ""))


def log_for(vos, ndec=8, steps=None, done=True, fails=0, edges=None, found_only=False):
    """A log as the deck writes it, for a sampler whose offset at code c is vos(c) (mV),
    with the search decided by the sign of vos at each trial code (input at zero)."""
    lines, kept = ["Circuit: sampler bench", "SAMPLER junk-free noise is not read"][:1], 0
    for w in [32, 16, 8, 4, 2, 1] if steps is None else steps:
        trial = kept + w
        ones = ndec if vos(trial) > 0 else 0
        verdict = "cleared" if ones > ndec - ones else "kept"
        lines.append(f"SAMPLER search weight {w} trial {trial} ones {ones} {verdict}")
        if verdict == "kept":
            kept = trial
    lines.append(f"SAMPLER code {kept}")
    edges = edges or {}
    for which, code in ((-1, kept),) if found_only else ((-1, kept), (32, 32), (63, 63), (0, 0)):
        lines.append(f"SAMPLER offset {which} code {code} vos_mv {vos(code):.4f} "
                     f"hysteresis_mv 1.5 edge {edges.get(which, 0)}")
    lines.append(f"SAMPLER failed_measures {fails} weak_decisions 0")
    if done:
        lines.append("SAMPLER done")
    return lines, kept


def linear(raw, lsb):
    # the offset the trim leaves: raw offset plus lsb per code above 32
    return lambda c: raw + lsb * (c - 32)


def test_known_answers():
    lines, kept = log_for(linear(-7.3, 2.0))
    f = figures.parse(lines)
    # vos(c) = -7.3 + 2 (c - 32): zero at c = 35.65, the search keeps the largest code
    # with vos <= 0, 35, whose offset is -1.3 mV
    check("search code from a known offset", f["trim_code"] == 35, f)
    check("offset after trim magnitude", abs(f["offset_after_trim_mv"] - 1.3) < 1e-9, f)
    check("trim up = vos(63) - vos(32)", abs(f["trim_up_mv"] - 62.0) < 1e-9, f)
    check("trim down = |vos(0) - vos(32)|", abs(f["trim_down_mv"] - 64.0) < 1e-9, f)
    check("raw offset signed", abs(f["raw_offset_mv"] + 7.3) < 1e-9, f)
    check("no calibration failure", f["cal_fail"] == 0, f)
    check("no retried step", f["retried_steps"] == 0, f)
    retried = lines[:-3] + ["SAMPLER retry code 35 pre -0.15 vid 0.004"] + lines[-3:]
    check("a retried step is counted", figures.parse(retried)["retried_steps"] == 1)
    restarted = lines[:1] + ["SAMPLER search start retried"] + lines[1:]
    check("a restarted search is counted", figures.parse(restarted)["retried_steps"] == 1)
    # an asymmetric DAC: up and down must not be swapped
    lines, _ = log_for(lambda c: 3.0 + (1.5 if c > 32 else 2.5) * (c - 32))
    f = figures.parse(lines)
    check("asymmetric DAC: up from the top code", abs(f["trim_up_mv"] - 46.5) < 1e-9, f)
    check("asymmetric DAC: down from the bottom code", abs(f["trim_down_mv"] - 80.0) < 1e-9, f)


def test_calibration_failure():
    lines, kept = log_for(lambda c: -100.0 + 1.0 * c)   # below the range: every trial zeros
    f = figures.parse(lines)
    check("offset beyond the range ends at 63", kept == 63 and f["cal_fail"] == 1, f)
    lines, kept = log_for(lambda c: 100.0 + 1.0 * c)    # above the range: every trial ones
    f = figures.parse(lines)
    check("offset beyond the range ends at 0", kept == 0 and f["cal_fail"] == 1, f)


def expect_error(name, lines):
    try:
        figures.parse(lines)
    except figures.BenchError:
        check(name, True)
        return
    check(name, False, "no error raised")


def test_bad_logs():
    good, _ = log_for(linear(4.0, 2.0))
    expect_error("no closing line fails", log_for(linear(4.0, 2.0), done=False)[0])
    expect_error("a failed measure fails", log_for(linear(4.0, 2.0), fails=1)[0])
    expect_error("a bisection at its edge fails", log_for(linear(4.0, 2.0), edges={63: 1})[0])
    expect_error("a missing step fails", [l for l in good if "weight 4 " not in l])
    expect_error("a missing offset fails", [l for l in good if "offset 0 " not in l])
    garbled = [l.replace("vos_mv", "vos_mv nan") if "offset 32" in l else l for l in good]
    expect_error("a garbled offset fails", garbled)
    wrong = [l.replace("cleared", "kept") if "weight 32 " in l else l for l in good]
    expect_error("a verdict against the count fails", wrong)
    swapped = [l.replace("code 63 vos", "code 0 vos") if "offset 63" in l else l for l in good]
    expect_error("an offset at the wrong code fails", swapped)
    expect_error("an empty log fails", [])


def test_found_only():
    # a mismatch sample's log: the offset at the found code alone
    lines, kept = log_for(linear(-7.3, 2.0), found_only=True)
    try:
        f = figures.parse(lines, found_only=True)
    except figures.BenchError as e:
        check("found-only: a log of the found code parses", False, e)
        return
    check("found-only: code and offset after trim", f["trim_code"] == 35 and
          abs(f["offset_after_trim_mv"] - 1.3) < 1e-9, f)
    check("found-only: no trim range printed", "trim_up_mv" not in f and "raw_offset_mv" not in f, f)
    # the same log is not a whole run's: the nominal run must have all four offsets
    expect_error("a found-only log read as a whole run fails", lines)
    # a whole run's log read as a sample's: offsets it does not measure are an error
    full, _ = log_for(linear(-7.3, 2.0))
    try:
        figures.parse(full, found_only=True)
        check("found-only: offsets at other codes fail", False, "no error raised")
    except figures.BenchError:
        check("found-only: offsets at other codes fail", True)
    missing = [l for l in lines if "SAMPLER offset" not in l]
    try:
        figures.parse(missing, found_only=True)
        check("found-only: no offset fails", False, "no error raised")
    except figures.BenchError:
        check("found-only: no offset fails", True)


def test_cli():
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "sampler.log")
        with open(path, "w") as f:
            f.write("\n".join(log_for(linear(-2.2, 1.8))[0]) + "\n")
        run = subprocess.run([sys.executable, os.path.join(ROOT, "benches/sampler/figures.py"), path],
                             capture_output=True, text=True)
        check("cli prints the row figures", run.returncode == 0 and
              "offset_after_trim_mv = " in run.stdout and "trim_up_mv = " in run.stdout, run.stdout)
        run = subprocess.run([sys.executable, os.path.join(ROOT, "benches/sampler/figures.py"),
                              os.path.join(d, "missing.log")], capture_output=True, text=True)
        check("cli fails on a missing log", run.returncode != 0 and run.stdout == "", run.stderr)


CELL = """* a small cell with the sampler's name
.subckt cml_sampler a b vcc vss
XQ1 c a e vss npn13G2 Nx=1
XR1 vcc c vss rppd w=1u l=1u b=0
XB1 a e vss unit k=2
.ends cml_sampler
.subckt unit g d vss k=1
XM1 d g vss vss sg13_lv_nmos w=1u l=1u m={k}
.ends unit
"""


def test_devchecks():
    subckts = devchecks.read_subckts(CELL)
    devices = []
    devchecks.flatten(subckts, "cml_sampler", "xs", ["in", "0", "vcc", "0"], devices)
    kinds = sorted((k, p) for k, p, _ in devices)
    check("devchecks finds the npn and the nested MOS",
          kinds == [("mos", "xs.xb1.xm1"), ("npn", "xs.xq1")], kinds)
    nodes = dict((p, n) for _, p, n in devices)
    check("devchecks maps ports and inner nodes", nodes["xs.xq1"][:3] == ["xs.c", "in", "xs.e"] and
          nodes["xs.xb1.xm1"] == ["xs.e", "in", "0", "0"], nodes)
    text = "\n".join(devchecks.emit(devices))
    # VBC is base minus collector (not the other way), VCE collector minus emitter
    check("VBC sign: base minus collector", "vecmax((v(in) - v(xs.c)))" in text)
    check("VCE sign: collector minus emitter", "vecmax((v(xs.c) - v(xs.e)))" in text)
    check("MOS drain to bulk at ground", "vecmax(abs(v(xs.e)))" in text)
    check("a worst is kept with its device", "set wbcdev = xs.xq1" in text and "if x > wbc" in text)
    for name, bad in (("a missing subcircuit fails", CELL.replace("unit k=2", "nothere k=2")),
                      ("a short MOS fails", CELL.replace("d g vss vss sg13", "d g sg13")),
                      ("a wrong port count fails", CELL.replace("a b vcc vss\n", "a b vcc\n"))):
        try:
            devs = []
            devchecks.flatten(devchecks.read_subckts(bad), "cml_sampler", "xs",
                              ["in", "0", "vcc", "0"], devs)
            check(name, False, "no error raised")
        except devchecks.NetlistError:
            check(name, True)
    with tempfile.TemporaryDirectory() as d:
        run = subprocess.run([sys.executable, os.path.join(ROOT, "benches/cml_sampler/devchecks.py"),
                              os.path.join(d, "none.spice"), "xs", "a"], capture_output=True, text=True)
        check("devchecks cli fails on a missing file", run.returncode != 0 and run.stdout == "")


def run_checks(devices, sources):
    """Runs the generated lines in ngspice on a DC circuit of plain sources."""
    deck = ["worst device test"] + [f"V{i} {n} 0 DC {v}" for i, (n, v) in enumerate(sources)]
    deck += [f"R{i} {n} 0 1k" for i, (n, _) in enumerate(sources)]
    deck += [".control", "set case = t", "op"] + devchecks.emit(devices) + [".endc", ".end"]
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "w.cir")
        with open(path, "w") as f:
            f.write("\n".join(deck) + "\n")
        run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=d)
    line = [l for l in run.stdout.splitlines() if l.startswith("STRESS ")]
    return line[0].split() if line else None


def test_worst_in_both_orders():
    # two npn with VBC 0.10 and 0.25 V and VCE 1.3 and 0.9 V, two MOS with |Vds| 0.7 and
    # 1.4 V and |Vdb| 1.55 and 0.2 V: the worst of each, in both orders of the devices
    sources = [("b1", 2.0), ("c1", 1.9), ("e1", 0.6), ("b2", 2.25), ("c2", 2.0), ("e2", 1.1),
               ("d3", 0.7), ("g3", 0.3), ("d4", 1.4), ("g4", 0.5), ("s4", 0.0), ("w4", 0.2),
               ("d5", 1.55)]
    devs = [("npn", "qa", ["c1", "b1", "e1"]), ("npn", "qb", ["c2", "b2", "e2"]),
            ("mos", "ma", ["d3", "g3", "0", "0"]), ("mos", "mb", ["d4", "g4", "s4", "d5"])]
    for order in (devs, devs[::-1]):
        out = run_checks(order, sources)
        if out is None:
            check("worst: ngspice ran the lines", False)
            continue
        vals = dict(zip(out[2::3], zip(out[3::3], out[4::3])))
        ok = (abs(float(vals["vbc"][0]) - 0.25) < 1e-6 and vals["vbc"][1] == "qb" and
              abs(float(vals["vce"][0]) - 1.3) < 1e-6 and vals["vce"][1] == "qa" and
              abs(float(vals["mos"][0]) - 1.4) < 1e-6 and vals["mos"][1] == "mb" and
              abs(float(vals["bulk"][0]) - 1.55) < 1e-6 and vals["bulk"][1] == "mb")
        check(f"worst of each class, order {[d[1] for d in order]}", ok, out)


if __name__ == "__main__":
    for t in (test_known_answers, test_calibration_failure, test_bad_logs, test_found_only, test_cli,
              test_devchecks, test_worst_in_both_orders):
        try:
            t()
        except Exception as e:  # a test that crashes is a failure
            check(t.__name__ + " ran", False, repr(e))
    passed = sum(RESULTS)
    failed = len(RESULTS) - passed
    print(f"{passed} passed, {failed} failed")
    sys.exit(0 if failed == 0 else 1)
