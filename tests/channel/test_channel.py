#!/usr/bin/env python3
"""Test of the channel model benches/parts/channel.spice and its generator.

    python3 tests/channel/test_channel.py [--rundir DIR]

Checks:
  1. the committed channel.spice says it is generated, and equals what channel_gen.py
     writes now (regenerated into a temporary folder);
  2. ngspice .ac between 50 ohm terminations per side (100 ohm differential source),
     10 MHz to 32 GHz: S21dd agrees with the generator's own ABCD cascade of the netlist
     (within 0.001 dB to 32 GHz and 0.01 degree to 20 GHz),
     |S21dd| at 8 GHz is 15 dB +- 0.5 dB, and the loss grows with frequency;
  3. an ngspice transient of a single bit (62.5 ps wide at 50 %, 20 ps edges) agrees with
     the pulse response from an inverse FFT of the ngspice S21dd times the pulse's
     spectrum: peak within 5 %, peak time within 2 ps, cursors -1..+3 (each at its own
     peak + k UI) within 2 % of the peak, waveform within 2 % of the peak;
  4. that comparison tells apart wrong references (the S21 of a ladder with twice the
     loss, a sign error, a factor of 2 either way, a delay one UI off), and the readers
     reject a missing, garbled or short ngspice output and a failed ngspice run.
Runs go to a temporary folder unless --rundir is given. Exit status 1 on any failure;
the last line is 'N passed, N failed'.
"""
import argparse
import filecmp
import importlib.util
import os
import subprocess
import sys
import tempfile

import numpy as np

sys.dont_write_bytecode = True

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
GEN = os.path.join(ROOT, "benches", "parts", "channel_gen.py")
CHANNEL = os.path.join(ROOT, "benches", "parts", "channel.spice")
sys.path.insert(0, HERE)
import chansim  # noqa: E402

DF = 62.5e6                     # Hz, FFT grid: a 16 ns period
N_LIN = 512                     # 62.5 MHz .. 32 GHz
N_DEC = 71                      # ac dec 20 10meg 32g
SWEEPS = [("dec", "ac dec 20 10meg 32g", N_DEC),
          ("lin", "ac lin %d %.6g %.6g" % (N_LIN, DF, N_LIN * DF), N_LIN)]

results = []


def check(name, ok, detail=""):
    results.append(bool(ok))
    print("%s %s%s" % ("PASS" if ok else "FAIL", name, ": " + detail if detail else ""))
    return ok


def load_gen():
    spec = importlib.util.spec_from_file_location("channel_gen", GEN)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def must_raise(fn):
    try:
        fn()
    except chansim.ChannelSimError as exc:
        return True, str(exc)
    return False, "no error raised"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--rundir", help="keep the ngspice runs in this folder")
    args = ap.parse_args()
    tmp = tempfile.TemporaryDirectory(prefix="channel_test_")
    rundir = os.path.abspath(args.rundir) if args.rundir else tmp.name
    os.makedirs(rundir, exist_ok=True)

    # 1. generated file --------------------------------------------------------------
    first = ""
    if os.path.isfile(CHANNEL):
        with open(CHANNEL) as fh:
            first = fh.readline()
    check("header says generated", first.startswith("* GENERATED FILE")
          and "benches/parts/channel_gen.py" in first, first.strip())
    regen = os.path.join(tmp.name, "channel_regen.spice")
    res = subprocess.run([sys.executable, GEN, "--out", regen], capture_output=True, text=True)
    check("generator runs", res.returncode == 0, res.stderr.strip()[-300:])
    same = os.path.isfile(regen) and os.path.isfile(CHANNEL) and filecmp.cmp(regen, CHANNEL, shallow=False)
    check("committed channel.spice equals the generator's output", same)
    gen = load_gen()
    _, ev = gen.netlist()

    # 2. ac ----------------------------------------------------------------------------
    try:
        ac = chansim.ac_sweeps(CHANNEL, rundir, SWEEPS)
        check("ngspice .ac ran and its output parsed", True, rundir)
    except chansim.ChannelSimError as exc:
        check("ngspice .ac ran and its output parsed", False, str(exc))
        ac = None
    if ac:
        fd, sd = ac["dec"]
        fl, sl = ac["lin"]
        grid_ok = (abs(fd[0] - 10e6) < 1 and abs(fd[-1] - 32e9) < 1e3
                   and np.allclose(fl, DF * np.arange(1, N_LIN + 1), rtol=0, atol=1.0))
        check("ac frequency grids as asked", grid_ok,
              "%.4g..%.4g Hz, %d and %d points" % (fd[0], fd[-1], len(fd), len(fl)))
        f_all = np.concatenate([fd, fl])
        s_all = np.concatenate([sd, sl])
        s_mod = gen.s21_netlist(ev, f_all)
        ddb = np.max(np.abs(20 * np.log10(np.abs(s_all / s_mod))))
        band = f_all <= 20e9
        dph = np.max(np.abs(np.angle(s_all[band] / s_mod[band], deg=True)))
        check("ngspice S21dd equals the generator's ABCD cascade", ddb < 1e-3 and dph < 0.01,
              "max %.2g dB to 32 GHz, %.2g deg to 20 GHz" % (ddb, dph))
        db = 20 * np.log10(np.abs(sl))
        tab = {}
        for fq in (1e9, 4e9, 8e9, 16e9):
            i = int(round(fq / DF)) - 1
            tab[fq] = -db[i] if abs(fl[i] - fq) < 1.0 else float("nan")
        print("     insertion loss (ngspice .ac, channel_ac): "
              + ", ".join("%.0f GHz %.2f dB" % (k / 1e9, v) for k, v in tab.items()))
        check("|S21dd| at 8 GHz is 15 dB +- 0.5 dB", abs(tab[8e9] - 15.0) <= 0.5,
              "%.3f dB" % tab[8e9])
        loss_dec = -20 * np.log10(np.abs(sd))
        steps = np.diff(loss_dec)
        check("loss grows with frequency, 10 MHz to 32 GHz", np.all(steps > 0),
              "%.3f dB at 10 MHz to %.2f dB at 32 GHz, smallest step %.2g dB"
              % (loss_dec[0], loss_dec[-1], steps.min()))

    # 3. transient against the FFT of S21 -----------------------------------------------
    tran = None
    try:
        t, v, log = chansim.pulse_tran(CHANNEL, rundir, t_max=0.5e-12)
        tran = (t, v)
        check("ngspice transient ran and its output parsed", True, "%d points" % len(t))
    except chansim.ChannelSimError as exc:
        check("ngspice transient ran and its output parsed", False, str(exc))
    tol = dict(peak_tol=0.05, cursor_tol=0.02, wave_tol=0.02, shift_tol=2e-12)
    if tran and ac:
        s_dc = abs(sd[0])                        # 10 MHz: above the 16 kHz AC corner
        tf, vf = chansim.fft_pulse_response(DF, sl, s_dc)
        fig, fails = chansim.compare_pulse(t, v, tf, vf, **tol)
        ok = not fails
        if fig:
            cs, cr = fig["cursors_sim"], fig["cursors_ref"]
            print("     pulse response (ngspice tran, channel_tran): peak %.4f V at %.2f ps;"
                  " FFT of S21dd: %.4f V at %.2f ps"
                  % (cs[0], 1e12 * fig["t_peak_sim"], cr[0], 1e12 * fig["t_peak_ref"]))
            print("     cursors / main (tran): " + ", ".join("%+d: %.4f" % (k, cs[k] / cs[0]) for k in cs))
            print("     cursors / main (FFT):  " + ", ".join("%+d: %.4f" % (k, cr[k] / cr[0]) for k in cr))
            print("     largest difference / peak: cursors %.2g, waveform %.2g"
                  % (max(abs(cs[k] - cr[k]) for k in cr) / cr[0], fig.get("wave_err", float("nan"))))
        check("transient pulse response matches the FFT of S21dd", ok, "; ".join(fails))

        # 4. negative cases: wrong references must be told apart ------------------------
        ev2 = gen.element_values(gen.PARAMS, 2 * ev["length"])
        s2 = gen.s21_netlist(ev2, fl)
        wrong = [
            ("ladder with twice the loss", s2, abs(gen.s21_netlist(ev2, [10e6])[0])),
            ("sign error", -sl, -s_dc),
            ("factor 2 low (single-ended S21)", sl / 2, s_dc / 2),
            ("factor 2 high", 2 * sl, 2 * s_dc),
            ("delay one UI late", sl * np.exp(-2j * np.pi * fl * chansim.UI), s_dc),
        ]
        for name, s_w, dc_w in wrong:
            tw, vw = chansim.fft_pulse_response(DF, s_w, dc_w)
            _, fails_w = chansim.compare_pulse(t, v, tw, vw, **tol)
            check("comparison rejects a reference with a %s" % name, bool(fails_w),
                  fails_w[0] if fails_w else "accepted")
        # a transient record that stops before the pulse arrives
        cut = t < 1.0e-9
        _, fails_c = chansim.compare_pulse(t[cut], v[cut], tf, vf, **tol)
        check("comparison rejects a transient cut short", bool(fails_c),
              fails_c[0] if fails_c else "accepted")
    else:
        check("transient pulse response matches the FFT of S21dd", False, "could not run")

    # 4b. missing, garbled, short outputs and a failed run ------------------------------
    bad = os.path.join(tmp.name, "bad")
    os.makedirs(bad, exist_ok=True)
    ok, msg = must_raise(lambda: chansim.read_table(os.path.join(bad, "none.txt"), 2))
    check("reader rejects a missing output", ok, msg)
    src = os.path.join(rundir, "pulse.txt")
    lines = [" time vd"] + [" %.3e 0" % (k * 1e-12) for k in range(200)]
    if os.path.isfile(src):
        with open(src) as fh:
            lines = fh.read().splitlines()
    cases = {
        "empty": "",
        "garbled": "\n".join(lines[:50] + [lines[50].replace("e", "x")] + lines[51:]) + "\n",
        "too short": "\n".join(lines[:1]) + "\n",
        "cut in a row": "\n".join(lines[:60] + [lines[60].split()[0]] + lines[61:]) + "\n",
        "not finite": "\n".join(lines[:40] + [" 1e-11 nan"] + lines[41:]) + "\n",
    }
    for name, text in cases.items():
        p = os.path.join(bad, name.replace(" ", "_") + ".txt")
        with open(p, "w") as fh:
            fh.write(text)
        ok, msg = must_raise(lambda: chansim.read_table(p, 2, min_rows=100, strict=False))
        check("reader rejects an output that is %s" % name, ok, msg)
    ok, msg = must_raise(lambda: chansim.ac_sweeps(os.path.join(bad, "no_such_channel.spice"),
                                                    bad, SWEEPS[:1]))
    check("a failed ngspice run is an error", ok, msg)

    npass = sum(results)
    nfail = len(results) - npass
    print("%d passed, %d failed" % (npass, nfail))
    tmp.cleanup()
    return 1 if nfail else 0


if __name__ == "__main__":
    sys.exit(main())
