#!/usr/bin/env python3
"""Tests of model/modes.py (make modes) and benches/lane/hmargin_join.py (make hmargin-lane):
known answers, picks in both orders, and missing or garbled inputs that must fail.
Last line 'N passed, N failed'."""
import contextlib
import io
import os
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lane"))
import hmargin_join  # noqa: E402
import modes  # noqa: E402

RESULTS = []


def check(name, cond):
    RESULTS.append((name, bool(cond)))
    if not cond:
        print("FAIL %s" % name)


def raises(fn, exc=Exception):
    try:
        fn()
    except exc:
        return True
    return False


LOCKED = """cal_fail = 0
locked = 1
trim_de = 31
trim_do = 31
trim_ee = 31
trim_eo = 31
boost = 7
lock_time_us = 46.9016
code_data = 13
code_edge = 29
code_data_at_lock = 13
code_data_pp = 2
note: code_data is the mean
model_margin_mv = 190.5
model_margin_de_mv = 190.5
model_margin_do_mv = 191
hmargin_ui = 0.5
hmargin_codes = 16
hmargin_bits = 262144
jtol_plus200_uipp = 0.78125
jtol_minus200_uipp = 0.75
jtol_1mhz_uipp = 0.75
jtol_bits = 1.28064e+06
code_data_pp_plus200 = 1.1152
code_data_pp_minus200 = 1.2128
jtol_steps = 8
model_rj_ui_rms = 0.0107857
model_noise_mv_rms = 1.98517
model_bits = 1.77878e+07
bits_per_cpu_s = 796251
"""

UNLOCKED = """cal_fail = 0
locked = 0
trim_de = 31
trim_do = 31
trim_ee = 31
trim_eo = 31
boost = 0
code_data = 5
code_edge = 21
model_rj_ui_rms = 0.0107857
model_noise_mv_rms = 1.98517
model_bits = 1e+06
bits_per_cpu_s = 796251
"""


def scan_text(passing):
    """A --scan CSV over -32..31: -300 inside the set `passing`, -1 elsewhere."""
    return "code_offset,log10_ber\n" + "".join(
        "%d,%s\n" % (o, "-300" if o in passing else "-0.9") for o in range(-32, 32))


def write(d, name, text):
    p = os.path.join(d, name)
    with open(p, "w") as f:
        f.write(text)
    return p


def test_modes(d):
    r = modes.result(0, LOCKED, "t")
    check("locked run: margin 190.5", r["model_margin_mv"] == 190.5)
    check("locked run: jtol is the printed worse figure 0.75", r["jtol_1mhz_uipp"] == 0.75)
    check("locked run: hmargin 0.5 UI", r["hmargin_ui"] == 0.5)
    check("unlocked run (exit 1, locked 0) is no lock, not a figure", modes.result(1, UNLOCKED, "t") is None)
    check("exit 1 with locked 1 fails", raises(lambda: modes.result(1, LOCKED, "t"), modes.Bad))
    check("exit 2 fails", raises(lambda: modes.result(2, "", "t"), modes.Bad))
    check("locked run missing a figure fails",
          raises(lambda: modes.result(0, LOCKED.replace("hmargin_ui = 0.5\n", ""), "t"), modes.Bad))
    check("garbled number fails",
          raises(lambda: modes.result(0, LOCKED.replace("= 190.5\n", "= 19O.5\n", 1), "t"), modes.Bad))
    check("a figure twice fails",
          raises(lambda: modes.result(0, LOCKED + "model_margin_mv = 1\n", "t"), modes.Bad))
    check("a stray line fails", raises(lambda: modes.result(0, LOCKED + "garbage\n", "t"), modes.Bad))
    check("empty output fails", raises(lambda: modes.result(0, "", "t"), modes.Bad))

    def rr(m):
        return {"model_margin_mv": m}
    check("best boost: the largest margin, rising order", modes.best_boost({0: rr(10), 1: rr(30), 2: rr(20)}) == 1)
    check("best boost: the largest margin, falling order", modes.best_boost({0: rr(30), 1: rr(10), 2: rr(20)}) == 0)
    check("best boost: negative margins, the least negative",
          modes.best_boost({0: rr(-30), 1: rr(-10), 2: rr(-20)}) == 1)
    check("best boost: an unlocked code is skipped", modes.best_boost({0: None, 1: rr(5), 2: None}) == 1)
    check("best boost: a tie goes to the higher code", modes.best_boost({3: rr(5), 6: rr(5)}) == 6)
    check("best boost: none locked", modes.best_boost({0: None, 1: None}) is None)

    s = modes.read_scan(write(d, "s.csv", scan_text(set(range(-10, 7)))))
    check("clean span -10..+6", modes.clean_span(s) == (-10, 6))
    s2 = modes.read_scan(write(d, "s2.csv", scan_text(set(range(-3, 12)) | {-32, -31})))
    check("clean span -3..+11, the far pass at -32 not joined", modes.clean_span(s2) == (-3, 11))
    s3 = modes.read_scan(write(d, "s3.csv", scan_text(set(range(2, 9)))))
    check("clean span: 0 failing gives none", modes.clean_span(s3) is None)
    check("scan missing an offset fails",
          raises(lambda: modes.read_scan(write(d, "b1.csv", scan_text(set()).replace("5,-0.9\n", ""))), modes.Bad))
    check("scan garbled fails",
          raises(lambda: modes.read_scan(write(d, "b2.csv", scan_text(set()).replace("5,-0.9", "5,x"))), modes.Bad))
    check("scan without its header fails",
          raises(lambda: modes.read_scan(write(d, "b3.csv", "a,b\n1,2\n")), modes.Bad))
    check("scan file missing fails", raises(lambda: modes.read_scan(os.path.join(d, "none.csv")), modes.Bad))
    ln = modes.read_lane(write(d, "l0.csv", "# generated\noffset,code,model_log10_ber,model_pass,lane_errors,lane_bits,lane_note\n"
                                            "-2,11,-300,1,0,176,\n4,17,-1,0,failed,,why\n"))
    check("lane csv: comment skipped, rows read", ln == {-2: (11, "0", "176", ""), 4: (17, "failed", "", "why")})
    check("lane csv missing a column fails",
          raises(lambda: modes.read_lane(write(d, "l.csv", "offset,code\n0,13\n")), modes.Bad))


def join_run(d, model_txt, scan, lane, offsets):
    m = write(d, "m.txt", model_txt)
    s = write(d, "ms.csv", scan)
    l = write(d, "ls.csv", lane)
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            rc = hmargin_join.main(["--model", m, "--model-scan", s, "--lane-scan", l] + [str(o) for o in offsets])
        except SystemExit as e:
            rc = e.code
    figs = {}
    for line in out.getvalue().splitlines():
        p = line.split()
        if len(p) == 3 and p[1] == "=":
            figs[p[0]] = int(p[2])
    return rc, figs, out.getvalue()


LANE_HEAD = "code,prbs_errors,prbs_bits,eye_height_mv,eye_width_ui,cpu_s_per_bit,note\n"


def lane_rows(errs):
    return LANE_HEAD + "".join("%d,%s,176,500,0.6,4,\n" % (c, e) if e != "failed" else "%d,failed,,,,,why\n" % c
                               for c, e in errs.items())


def test_join(d):
    sc = scan_text(set(range(-10, 7)))
    # trained code 3: offsets -6 .. +6 map to codes 61, 63, 1, 3, 5, 7, 9 (the wrap below 0)
    lane = lane_rows({61: 2, 63: 0, 1: 0, 3: 0, 5: 0, 7: 0, 9: 1})
    rc, f, out = join_run(d, LOCKED.replace("code_data = 13", "code_data = 3"), sc, lane, [-6, -4, -2, 0, 2, 4, 6])
    check("join: exit 0", rc == 0)
    check("join: code mod 64 (offset -6 of code 3 is code 61)", "-6 61 " in out)
    check("join: clean lo -4, hi 4", f.get("lane_clean_lo_offset") == -4 and f.get("lane_clean_hi_offset") == 4)
    check("join: span 8 codes", f.get("lane_clean_span_codes") == 8)
    check("join: first errors at -6 and +6", f.get("lane_err_lo_offset") == -6 and f.get("lane_err_hi_offset") == 6)
    check("join: model span -10..+6", f.get("model_clean_lo_offset") == -10 and f.get("model_clean_hi_offset") == 6)
    # the other side failing first, and a failed run counting as errors
    lane2 = lane_rows({11: 0, 13: 0, 15: "failed", 9: 0, 7: 0})
    rc, f, out = join_run(d, LOCKED, sc, lane2, [2, 0, -2, -4, -6])
    check("join: a failed run ends the span (hi 0, err +2)",
          f.get("lane_clean_hi_offset") == 0 and f.get("lane_err_hi_offset") == 2)
    check("join: unbounded low side: lo -6, no lane_err_lo_offset",
          f.get("lane_clean_lo_offset") == -6 and "lane_err_lo_offset" not in f)
    rc, f, out = join_run(d, LOCKED, sc, lane_rows({13: 1, 15: 0}), [0, 2])
    check("join: errors at 0: no lane span printed", rc == 0 and "lane_clean_lo_offset" not in f and "no lane span" in out)
    rc, f, out = join_run(d, LOCKED, sc, lane_rows({15: 0}), [2])
    check("join: 0 not scanned: no lane span printed", rc == 0 and "lane_clean_span_codes" not in f)
    rc, f, out = join_run(d, LOCKED, sc, lane_rows({13: 0}), [0, 2])
    check("join: an offset without a lane row fails", rc == 2 and not f)
    rc, f, out = join_run(d, LOCKED, sc, lane_rows({13: 0}), [0, 0])
    check("join: an offset twice fails", rc == 2)
    rc, f, out = join_run(d, LOCKED.replace("code_data = 13\n", ""), sc, lane_rows({13: 0}), [0])
    check("join: no code_data fails", rc == 2)
    rc, f, out = join_run(d, LOCKED, sc, LANE_HEAD + "13,x,176,,,,\n", [0])
    check("join: a garbled lane row fails", rc == 2)
    rc, f, out = join_run(d, LOCKED, "code_offset,log10_ber\n0,-300\n", lane_rows({13: 0}), [0])
    check("join: a short model scan fails", rc == 2)
    m = write(d, "m3.txt", LOCKED)
    csvp = os.path.join(d, "out.csv")
    with contextlib.redirect_stdout(io.StringIO()):
        rc = hmargin_join.main(["--model", m, "--model-scan", write(d, "ms3.csv", sc), "--lane-scan",
                                write(d, "ls3.csv", lane_rows({13: 0, 9: 3})), "--csv", csvp, "0", "-4"])
    back = modes.read_lane(csvp)
    check("join: its CSV (a comment first) reads back in modes.py",
          rc == 0 and open(csvp).readline().startswith("# generated by") and
          back == {0: (13, "0", "176", ""), -4: (9, "3", "176", "")})
    m = write(d, "m2.txt", LOCKED)
    err = io.StringIO()
    with contextlib.redirect_stderr(err), contextlib.redirect_stdout(io.StringIO()):
        rc = hmargin_join.main(["--model", m, "--model-scan", os.path.join(d, "nofile.csv"),
                                "--lane-scan", os.path.join(d, "nofile2.csv"), "0"])
    check("join: a missing file fails", rc == 2)


def main():
    with tempfile.TemporaryDirectory() as d:
        test_modes(d)
        test_join(d)
    p = sum(1 for _, ok in RESULTS if ok)
    f = len(RESULTS) - p
    print("%d passed, %d failed" % (p, f))
    return 0 if f == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
