#!/usr/bin/env python3
"""Tests of the sampler bench's measurement code: benches/sampler/figures.py (the figures
from the decks' logs), benches/sampler/same_state.py (whether two operating points are the
same state) and benches/cml_sampler/devchecks.py (the device-limit lines).
Prints 'N passed, N failed' and exits non-zero on a failure."""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "sampler"))
sys.path.insert(0, os.path.join(ROOT, "benches", "cml_sampler"))
import figures  # noqa: E402
import same_state  # noqa: E402
import devchecks  # noqa: E402

RESULTS = []


def check(name, cond, detail=""):
    RESULTS.append(bool(cond))
    print(("ok   " if cond else "FAIL ") + name + (f": {detail}" if detail and not cond else ""))


def log_for(vos, ndec=8, steps=None, done=True, fails=0, edges=None, found_only=False, hys=1.5):
    """The logs as the decks write them (the search session's, then one a state), for a
    sampler whose offset at code c is vos(c) (mV) and whose hysteresis is hys (mV): the
    threshold after zeros is -vos + hys, after ones -vos - hys; the search is decided by the
    sign of vos at each trial code (input at zero)."""
    lines, kept = ["Circuit: sampler bench"], 0
    for w in [32, 16, 8, 4, 2, 1] if steps is None else steps:
        trial = kept + w
        ones = ndec if vos(trial) > 0 else 0
        verdict = "cleared" if ones > ndec - ones else "kept"
        lines.append(f"SAMPLER search weight {w} trial {trial} ones {ones} {verdict}")
        if verdict == "kept":
            kept = trial
    lines.append(f"SAMPLER code {kept}")
    lines.append(f"SAMPLER failed_measures {fails} weak_decisions 0")
    edges = edges or {}
    states = []
    for which, code in ((-1, kept),) if found_only else ((-1, kept), (32, 32), (63, 63), (0, 0)):
        for pre in ("-0.15", "0.15"):
            states.append((which, code, pre))
            lines.append(f"SAMPLER state {len(states)} which {which} code {code} pre {pre}")
    if done:
        lines.append("SAMPLER done")
    logs = [lines]
    for which, code, pre in states:
        th = -vos(code) + (hys if pre.startswith("-") else -hys)
        logs.append(["Circuit: sampler bench",
                     f"SAMPLER threshold which {which} code {code} pre {pre} th_mv {th:.4f} "
                     f"edge {edges.get((which, pre), 0)}",
                     "SAMPLER failed_measures 0 weak_decisions 0", "SAMPLER done"])
    return logs, kept


def linear(raw, lsb):
    # the offset the trim leaves: raw offset plus lsb per code above 32
    return lambda c: raw + lsb * (c - 32)


def test_known_answers():
    logs, kept = log_for(linear(-7.3, 2.0))
    f = figures.parse(logs)
    # vos(c) = -7.3 + 2 (c - 32): zero at c = 35.65, the search keeps the largest code
    # with vos <= 0, 35, whose offset is -1.3 mV
    check("search code from a known offset", f["trim_code"] == 35, f)
    check("offset after trim magnitude", abs(f["offset_after_trim_mv"] - 1.3) < 1e-9, f)
    check("trim up = vos(63) - vos(32)", abs(f["trim_up_mv"] - 62.0) < 1e-9, f)
    check("trim down = |vos(0) - vos(32)|", abs(f["trim_down_mv"] - 64.0) < 1e-9, f)
    check("raw offset signed", abs(f["raw_offset_mv"] + 7.3) < 1e-9, f)
    check("offsets at the end codes signed", abs(f["offset_at_0_mv"] + 71.3) < 1e-9 and
          abs(f["offset_at_63_mv"] - 54.7) < 1e-9, f)
    check("hysteresis at the found code", abs(f["hysteresis_after_trim_mv"] - 1.5) < 1e-9, f)
    check("no calibration failure", f["cal_fail"] == 0, f)
    check("no retried_steps figure (the bench runs no deck again)", "retried_steps" not in f, f)
    for k, line in ((3, "SAMPLER retry code 32 pre 0.15 vid 0.004"), (0, "SAMPLER search start retried")):
        retried = [list(l) for l in logs]
        retried[k].insert(1, line)
        try:
            figures.parse(retried)
            check("a retry line is refused: " + line, False)
        except figures.BenchError:
            check("a retry line is refused: " + line, True)
    weak = [list(l) for l in logs]
    weak[0] = [l.replace("weak_decisions 0", "weak_decisions 2") for l in weak[0]]
    weak[5] = [l.replace("weak_decisions 0", "weak_decisions 3") for l in weak[5]]
    check("weak decisions of every session add up", figures.parse(weak)["weak_decisions"] == 5)
    # an asymmetric DAC: up and down must not be swapped
    logs, _ = log_for(lambda c: 3.0 + (1.5 if c > 32 else 2.5) * (c - 32))
    f = figures.parse(logs)
    check("asymmetric DAC: up from the top code", abs(f["trim_up_mv"] - 46.5) < 1e-9, f)
    check("asymmetric DAC: down from the bottom code", abs(f["trim_down_mv"] - 80.0) < 1e-9, f)
    # the hysteresis's sign: after zeros the threshold lies higher (positive hysteresis);
    # a sampler whose threshold after ones lies higher has a negative one, the offset alike
    f = figures.parse(log_for(linear(-7.3, 2.0), hys=-2.25)[0])
    check("hysteresis sign follows the thresholds", abs(f["hysteresis_after_trim_mv"] + 2.25) < 1e-9 and
          abs(f["offset_after_trim_mv"] - 1.3) < 1e-9, f)
    # the offset's sign: vos is minus the mean threshold
    f = figures.parse(log_for(linear(9.0, 2.0))[0])
    check("offset sign: minus the mean threshold", abs(f["raw_offset_mv"] - 9.0) < 1e-9 and
          f["trim_code"] == 27, f)


def test_calibration_failure():
    logs, kept = log_for(lambda c: -100.0 + 1.0 * c)   # below the range: every trial zeros
    f = figures.parse(logs)
    check("offset beyond the range ends at 63", kept == 63 and f["cal_fail"] == 1, f)
    logs, kept = log_for(lambda c: 100.0 + 1.0 * c)    # above the range: every trial ones
    f = figures.parse(logs)
    check("offset beyond the range ends at 0", kept == 0 and f["cal_fail"] == 1, f)


def expect_error(name, logs, found_only=False):
    try:
        figures.parse(logs, found_only=found_only)
    except figures.BenchError:
        check(name, True)
        return
    check(name, False, "no error raised")


def test_bad_logs():
    good, _ = log_for(linear(4.0, 2.0))
    expect_error("no closing line of the search fails", log_for(linear(4.0, 2.0), done=False)[0])
    expect_error("no closing line of a state fails", good[:4] + [good[4][:-1]] + good[5:])
    expect_error("a failed measure in the search fails", log_for(linear(4.0, 2.0), fails=1)[0])
    failed = [list(l) for l in good]
    failed[6] = [l.replace("failed_measures 0", "failed_measures 1") for l in failed[6]]
    expect_error("a failed measure in a state fails", failed)
    expect_error("a bisection at its edge fails", log_for(linear(4.0, 2.0), edges={(63, "0.15"): 1})[0])
    expect_error("a missing step fails", [[l for l in good[0] if "weight 4 " not in l]] + good[1:])
    expect_error("a missing state log fails", good[:-1])
    expect_error("a state log too many fails", good + [good[-1]])
    expect_error("a missing state fails", [[l for l in good[0] if "state 8 " not in l]] + good[1:-1])
    twice = [[l.replace("code 0 pre 0.15", "code 0 pre -0.15") for l in good[0]]] + good[1:]
    expect_error("a state solved twice fails", twice)
    garbled = [list(l) for l in good]
    garbled[3] = [l.replace("th_mv ", "th_mv nan") for l in garbled[3]]
    expect_error("a garbled threshold fails", garbled)
    expect_error("a state log without its threshold fails",
                 good[:2] + [[l for l in good[2] if "threshold" not in l]] + good[3:])
    expect_error("a state log with two thresholds fails", good[:2] + [good[2] + good[3][1:2]] + good[3:])
    wrong = [[l.replace("cleared", "kept") if "weight 32 " in l else l for l in good[0]]] + good[1:]
    expect_error("a verdict against the count fails", wrong)
    swapped = good[:3] + [good[5], good[6], good[3], good[4]] + good[7:]
    expect_error("state logs out of the states' order fail", swapped)
    atcode = [list(l) for l in good]
    atcode[5] = [l.replace("code 63 pre", "code 0 pre") for l in atcode[5]]
    expect_error("a threshold at another code than its state fails", atcode)
    prepre = [list(l) for l in good]
    prepre[1] = [l.replace("pre -0.15", "pre 0.15") for l in prepre[1]]
    expect_error("a threshold at the other preset fails", prepre)
    badpre = [[l.replace("pre -0.15", "pre -0.1") for l in good[0]]] + good[1:]
    expect_error("a preset the bench does not use fails", badpre)
    junk = [list(l) for l in good]
    junk[2].insert(1, "SAMPLER offset -1 code 34 vos_mv 1 hysteresis_mv 1 edge 0")
    expect_error("an unreadable line fails", junk)
    expect_error("no logs fail", [])
    expect_error("an empty search log fails", [[]] + good[1:])


def test_found_only():
    # a mismatch sample's logs: the offset at the found code alone
    logs, kept = log_for(linear(-7.3, 2.0), found_only=True)
    try:
        f = figures.parse(logs, found_only=True)
    except figures.BenchError as e:
        check("found-only: the logs of the found code parse", False, e)
        return
    check("found-only: code and offset after trim", f["trim_code"] == 35 and
          abs(f["offset_after_trim_mv"] - 1.3) < 1e-9, f)
    check("found-only: no trim range printed", "trim_up_mv" not in f and "raw_offset_mv" not in f, f)
    # the same logs are not a whole run's: the nominal run must have all four codes
    expect_error("found-only logs read as a whole run fail", logs)
    # a whole run's logs read as a sample's: states it does not measure are an error
    full, _ = log_for(linear(-7.3, 2.0))
    expect_error("found-only: states at other codes fail", full, found_only=True)
    expect_error("found-only: no state fails", [[l for l in logs[0] if "SAMPLER state" not in l]],
                 found_only=True)


def test_cli():
    with tempfile.TemporaryDirectory() as d:
        paths = []
        for i, lines in enumerate(log_for(linear(-2.2, 1.8))[0]):
            paths.append(os.path.join(d, f"log{i}.log"))
            with open(paths[-1], "w") as f:
                f.write("\n".join(lines) + "\n")
        tool = os.path.join(ROOT, "benches/sampler/figures.py")
        run = subprocess.run([sys.executable, tool] + paths, capture_output=True, text=True)
        check("cli prints the row figures", run.returncode == 0 and
              "offset_after_trim_mv = " in run.stdout and "trim_up_mv = " in run.stdout, run.stdout)
        run = subprocess.run([sys.executable, tool, paths[0], os.path.join(d, "missing.log")] + paths[2:],
                             capture_output=True, text=True)
        check("cli fails on a missing log", run.returncode != 0 and run.stdout == "", run.stderr)
        run = subprocess.run([sys.executable, tool, paths[0]], capture_output=True, text=True)
        check("cli fails without state logs", run.returncode != 0 and run.stdout == "", run.stderr)
        # --ndec: a search of 64 decisions a step is read with --ndec 64, refused without it
        # (64 ones of 8 decisions) and with --ndec 32 (64 ones of 32)
        paths64 = []
        for i, lines in enumerate(log_for(linear(-2.2, 1.8), ndec=64)[0]):
            paths64.append(os.path.join(d, f"log64_{i}.log"))
            with open(paths64[-1], "w") as f:
                f.write("\n".join(lines) + "\n")
        run = subprocess.run([sys.executable, tool, "--ndec", "64"] + paths64, capture_output=True, text=True)
        check("cli --ndec 64 reads a search of 64 decisions a step", run.returncode == 0 and
              "offset_after_trim_mv = " in run.stdout, run.stderr)
        run = subprocess.run([sys.executable, tool] + paths64, capture_output=True, text=True)
        check("cli without --ndec refuses 64 ones a step", run.returncode != 0 and run.stdout == "", run.stderr)
        run = subprocess.run([sys.executable, tool, "--ndec", "32"] + paths64, capture_output=True, text=True)
        check("cli --ndec 32 refuses 64 ones a step", run.returncode != 0 and run.stdout == "", run.stderr)
        run = subprocess.run([sys.executable, tool, "--ndec", "x"] + paths64, capture_output=True, text=True)
        check("cli --ndec with no count fails", run.returncode == 2 and run.stdout == "", run.stderr)


def raw_text(values, names=None, points=1):
    """An ascii raw file of one operating point (as ngspice writes it) with the given values."""
    names = names or [f"v(n{i})" for i in range(len(values))]
    lines = ["Title: test", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{n}\t{'current' if '#branch' in n else 'voltage'}" for i, n in enumerate(names)]
    lines.append("Values:")
    for p in range(points):
        lines.append(f" {p}\t{values[0]!r}")
        lines += [f"\t{v!r}" for v in values[1:]]
    return "\n".join(lines) + "\n\n"


def test_same_state():
    names = ["v(vcc)", "v(a)", "v(b)", "vcc#branch"]
    base = [2.5, 2.4, 0.01, -5e-3]
    tol = lambda v: 1e-3 * abs(v) + 1e-6  # noqa: E731
    with tempfile.TemporaryDirectory() as d:
        def put(name, text):
            path = os.path.join(d, name)
            with open(path, "w") as f:
                f.write(text)
            return path
        a = put("a.raw", raw_text(base, names))
        tool = os.path.join(ROOT, "benches/sampler/same_state.py")
        run = lambda *p: subprocess.run([sys.executable, tool] + list(p), capture_output=True, text=True)  # noqa: E731
        r = run(a, a)
        check("same_state: a file against itself passes", r.returncode == 0 and "largest difference 0 " in r.stdout,
              r.stdout + r.stderr)
        # v(a) off by 0.8 of its tolerance, v(b) by 0.9 of its own (0.899 of the tolerance on the
        # larger of the two values): the larger share is v(b)'s
        near = put("near.raw", raw_text([2.5, 2.4 + 0.8 * tol(2.4), 0.01 + 0.9 * tol(0.01), -5e-3], names))
        for order in ((a, near), (near, a)):
            r = run(*order)
            check(f"same_state: within the tolerance passes, worst node v(b) ({os.path.basename(order[0])} first)",
                  r.returncode == 0 and " at v(b) " in r.stdout and "difference 0.899 " in r.stdout,
                  r.stdout + r.stderr)
        # 1.9 tolerances on v(a) pass (the limit is two: two solutions, each within one of the
        # exact one); 2.2 fail, in both orders; a current is not compared
        mid = put("mid.raw", raw_text([2.5, 2.4 + 1.9 * tol(2.4), 0.01, -5e-3], names))
        r = run(a, mid)
        check("same_state: 1.9 tolerances pass", r.returncode == 0, r.stdout + r.stderr)
        far = put("far.raw", raw_text([2.5, 2.4 + 2.2 * tol(2.4), 0.01, -4e-3], names))
        for order in ((a, far), (far, a)):
            r = run(*order)
            check(f"same_state: 2.2 tolerances fail ({os.path.basename(order[0])} first)",
                  r.returncode == 1 and "v(a)" in r.stderr, r.stdout + r.stderr)
        cur = put("cur.raw", raw_text([2.5, 2.4, 0.01, -1.0], names))
        r = run(a, cur)
        check("same_state: a branch current is not compared", r.returncode == 0, r.stdout + r.stderr)
        # the known answer of the share: 2e-4 V between 0.01 and 0.0102 V is
        # 2e-4 / (1e-3 * 0.0102 + 1e-6) = 17.9 times the tolerance (the larger value's)
        b18 = put("b18.raw", raw_text([2.5, 2.4, 0.0102, -5e-3], names))
        r = run(a, b18)
        check("same_state: the share's known answer", r.returncode == 1 and "17.9 times" in r.stderr, r.stderr)
        for what, text in (("a garbled value", raw_text(base, names).replace("2.4", "2.4x")),
                           ("a NaN", raw_text([2.5, float("nan"), 0.01, -5e-3], names)),
                           ("two points", raw_text(base, names, points=2)),
                           ("other vectors", raw_text(base, ["v(vcc)", "v(a)", "v(c)", "vcc#branch"])),
                           ("fewer values", raw_text(base, names).replace("\t0.01\n", "")),
                           ("an empty file", "")):
            r = run(a, put("bad.raw", text))
            check(f"same_state: {what} fails", r.returncode == 1 and r.stdout == "", r.stdout + r.stderr)
        r = run(a, os.path.join(d, "missing.raw"))
        check("same_state: a missing file fails", r.returncode == 1 and r.stdout == "", r.stdout + r.stderr)
        r = run(a)
        check("same_state: one file is a usage error", r.returncode == 2, r.stderr)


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
              test_same_state, test_devchecks, test_worst_in_both_orders):
        try:
            t()
        except Exception as e:  # a test that crashes is a failure
            check(t.__name__ + " ran", False, repr(e))
    passed = sum(RESULTS)
    failed = len(RESULTS) - passed
    print(f"{passed} passed, {failed} failed")
    sys.exit(0 if failed == 0 else 1)
