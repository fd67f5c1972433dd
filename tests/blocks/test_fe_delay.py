#!/usr/bin/python3
"""Tests of benches/blocks/fe_delay.py: a made-up front end (a raised-cosine pulse and a tanh
curve) and a "measured" wave that is the model's own output delayed by a known shift, so the
answer is known: +3 ps and -5 ps must come back to 0.02 ps (a factor of 2 or a swapped sign is
far outside that); a wave that is the model's undelayed output gives 0; a missing file, a
garbled line, too short a window and a shift outside the range must fail with no figure."""
import os
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(HERE, "..", "..", "benches", "blocks", "fe_delay.py")
UI, DT, T0, T0P = 62.5e-12, 62.5e-12 / 16, 0.2e-9, 0.5e-9
passed = failed = 0


def check(ok, what):
    global passed, failed
    if ok:
        passed += 1
    else:
        failed += 1
        print("FAIL: " + what)


def pulse():
    t = np.arange(256) * DT
    p = np.where(t < 3 * UI, 0.25 * np.sin(np.pi * t / (3 * UI)) ** 2, 0.0)
    return p


def write_case(d, shift, bits, lines_pulse=None, span_to=None):
    p = pulse()
    with open(os.path.join(d, "pulse.fig"), "w") as f:
        if lines_pulse is not None:
            f.write(lines_pulse)
        else:
            f.write("pulse_dt_s = %.10e\npulse_t0_s = %.10e\n" % (DT, T0P))
            f.write("pulse_b7 = " + " ".join("%.10g" % x for x in p) + "\n")
    sl = np.linspace(-1, 1, 41)
    so = 0.4 * np.tanh(sl / 0.4)
    with open(os.path.join(d, "sat.fig"), "w") as f:
        f.write("sat_lin_v = " + " ".join("%.10g" % x for x in sl) + "\n")
        f.write("sat_out_v = " + " ".join("%.10g" % x for x in so) + "\n")
    with open(os.path.join(d, "sent.txt"), "w") as f:
        f.write("".join("1" if b > 0 else "0" for b in bits) + "\n")
    t = np.arange(0, span_to or 14e-9, UI / 16)
    acc = np.zeros_like(t)
    for k, s in enumerate(bits):
        y = (t - T0 - T0P - k * UI - shift) / DT
        ok = (y >= 0) & (y <= len(p) - 1)
        i = np.minimum(y[ok].astype(int), len(p) - 2)
        fr = y[ok] - i
        acc[ok] += s * (p[i] + fr * (p[i + 1] - p[i]))
    v = np.interp(acc, sl, so)
    with open(os.path.join(d, "wave.txt"), "w") as f:
        f.write(" time vo\n")
        for a, b in zip(t, v):
            f.write("%.12e %.12e\n" % (a, b))


def run(d, lo=4e-9, hi=12e-9, files=None):
    f = files or {}
    args = ["/usr/bin/python3", TOOL, "--pulse", f.get("pulse", d + "/pulse.fig"), "--sat", d + "/sat.fig",
            "--sent", d + "/sent.txt", "--wave", f.get("wave", d + "/wave.txt"), "--ui", str(UI),
            "--t0", str(T0), "--from", str(lo), "--to", str(hi)]
    r = subprocess.run(args, capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        p = line.split()
        if len(p) == 3 and p[1] == "=":
            figs[p[0]] = float(p[2])
    return r.returncode, figs, r.stderr


def main():
    rng = np.random.default_rng(7)
    bits = np.where(rng.random(260) < 0.5, -1.0, 1.0)
    with tempfile.TemporaryDirectory() as d:
        for shift in (3e-12, -5e-12, 0.0):
            write_case(d, shift, bits)
            rc, figs, err = run(d)
            got = figs.get("fe_delay_s")
            check(rc == 0 and got is not None and abs(got - shift) < 0.02e-12,
                  "shift %.1f ps: got %s (rc %d, %s)" % (shift * 1e12, got, rc, err.strip()))
            if shift != 0.0:
                check(figs.get("fe_fit_rms_mv", 1) < 0.05 and figs.get("fe_fit_rms0_mv", 0) > 1.0,
                      "shift %.1f ps: the fit's rms small at the shift and not at 0 (%s)" % (shift * 1e12, figs))
        write_case(d, 3e-12, bits)
        rc, figs, _ = run(d, files={"wave": d + "/nothing.txt"})
        check(rc != 0 and not figs, "a missing wave fails with no figure")
        write_case(d, 3e-12, bits, lines_pulse="pulse_dt_s = 3.9e-12\npulse_t0_s = x\npulse_b7 = 0 1 0\n")
        rc, figs, _ = run(d)
        check(rc != 0 and not figs, "a garbled pulse file fails with no figure")
        write_case(d, 3e-12, bits, lines_pulse="pulse_dt_s = 3.9e-12\npulse_b7 = 0 1 0\n")
        rc, figs, _ = run(d)
        check(rc != 0 and not figs, "a pulse file without pulse_t0_s fails")
        write_case(d, 3e-12, bits)
        rc, figs, _ = run(d, lo=4e-9, hi=4.1e-9)
        check(rc != 0 and not figs, "a window of fewer than 64 points fails")
        rc, figs, _ = run(d, lo=4e-9, hi=30e-9)
        check(rc != 0 and not figs, "a window past the wave's end fails")
        write_case(d, 30e-12, bits)
        rc, figs, _ = run(d)
        check(rc != 0 and not figs, "a shift outside +-20 ps fails (no minimum inside the range)")
    print("%d passed, %d failed" % (passed, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
