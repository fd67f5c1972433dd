"""ngspice runs and pulse-response measurement for the channel model (benches/parts/channel.spice).

Used by tests/channel/test_channel.py and benches/parts/plot_channel.py. Needs numpy and
ngspice on PATH (or in $NGSPICE). Every reader here raises ChannelSimError on a missing,
empty, garbled or short result, so that a check built on it fails instead of passing.

Conventions: both sides of the channel are driven through 50 ohm from sources of +A/2 and
-A/2 (a 100 ohm differential source of open-circuit amplitude A) and loaded by 50 ohm to
ground each. S21dd = 2 (v(out_p) - v(out_n)) / A, the 100 ohm differential S21.
"""
import os
import subprocess

import numpy as np

NGSPICE = os.environ.get("NGSPICE", "ngspice")
UI = 62.5e-12        # s, one bit at 16 Gb/s
T_EDGE = 20e-12      # s, 0-100 % edge of the test pulse
T_START = 100e-12    # s, start of the pulse's rising edge
RUN_TIMEOUT = 120    # s, a hung ngspice is a failure, not a wait


class ChannelSimError(Exception):
    """An ngspice run or its output that cannot be used."""


def _harness(channel_path):
    return "\n".join([
        ".include %s" % os.path.abspath(channel_path),
        "Rsp sp ip 50",
        "Rsn sn in 50",
        "X1 ip in op on channel",
        "Rlp op 0 50",
        "Rln on 0 50",
    ])


def run_ngspice(deck, rundir, name):
    """Write deck as RUNDIR/NAME.cir (with a one-thread .spiceinit) and run ngspice -b."""
    os.makedirs(rundir, exist_ok=True)
    with open(os.path.join(rundir, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\n")
    path = os.path.join(rundir, name + ".cir")
    with open(path, "w") as fh:
        fh.write(deck)
    try:
        res = subprocess.run([NGSPICE, "-b", name + ".cir"], cwd=rundir, capture_output=True,
                             text=True, timeout=RUN_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise ChannelSimError("ngspice did not run: %s" % exc)
    log = res.stdout + res.stderr
    with open(os.path.join(rundir, name + ".log"), "w") as fh:
        fh.write(log)
    if res.returncode != 0:
        raise ChannelSimError("ngspice exit %d for %s" % (res.returncode, path))
    for bad in ("Error", "error:", "singular", "Timestep too small"):
        if bad in log:
            raise ChannelSimError("ngspice reported '%s' in %s.log" % (bad, name))
    return log


def read_table(path, ncols, nrows=None, min_rows=2, strict=True):
    """Numbers of a wrdata file (one header line of names, then ncols columns a row).
    The first column must increase (strict) or not decrease (a transient may repeat a
    time point at a breakpoint: repeats are dropped, keeping the last)."""
    if not os.path.isfile(path):
        raise ChannelSimError("missing output %s" % path)
    with open(path) as fh:
        lines = [ln.split() for ln in fh.read().splitlines() if ln.strip()]
    if not lines:
        raise ChannelSimError("empty output %s" % path)
    head, rows = lines[0], lines[1:]
    if len(head) != ncols:
        raise ChannelSimError("%s: header has %d names, expected %d" % (path, len(head), ncols))
    try:
        data = np.array([[float(x) for x in r] for r in rows if len(r) == ncols])
    except ValueError:
        raise ChannelSimError("%s: a value is not a number" % path)
    if any(len(r) != ncols for r in rows):
        raise ChannelSimError("%s: a row does not have %d columns" % (path, ncols))
    if (len(data) != nrows) if nrows is not None else (len(data) < min_rows):
        raise ChannelSimError("%s: %d rows, expected %s" % (path, len(data), nrows or ">= %d" % min_rows))
    if not np.all(np.isfinite(data)):
        raise ChannelSimError("%s: non-finite value" % path)
    step = np.diff(data[:, 0])
    if np.any(step < 0) or (strict and np.any(step == 0)):
        raise ChannelSimError("%s: first column is not increasing" % path)
    if not strict:
        data = data[np.append(step > 0, True)]
    return data


def ac_sweeps(channel_path, rundir, sweeps):
    """Run ngspice .ac sweeps on the channel; sweeps are (name, 'ac ...' spec, n_points).
    Returns {name: (f, S21dd complex)}."""
    ctl = ["set wr_singlescale", "set wr_vecnames"]
    for name, spec, _ in sweeps:
        ctl += [spec, "let s21dd = 2*(v(op)-v(on))", "wrdata %s.txt real(s21dd) imag(s21dd)" % name]
    deck = "\n".join(["* channel S21dd, 50 ohm per side", "Vp sp 0 dc 0 ac 0.5",
                      "Vn sn 0 dc 0 ac 0.5 180", _harness(channel_path), ".control"] + ctl
                     + [".endc", ".end", ""])
    for name, _, _ in sweeps:
        old = os.path.join(rundir, name + ".txt")
        if os.path.exists(old):
            os.remove(old)
    run_ngspice(deck, rundir, "channel_ac")
    out = {}
    for name, _, n in sweeps:
        d = read_table(os.path.join(rundir, name + ".txt"), 3, nrows=n)
        out[name] = (d[:, 0], d[:, 1] + 1j * d[:, 2])
    return out


def pulse_pwl(amp):
    t0, tr = T_START, T_EDGE
    pts = [(0, 0), (t0, 0), (t0 + tr, amp), (t0 + UI, amp), (t0 + UI + tr, 0)]
    return " ".join("%.6g %.6g" % p for p in pts)


def pulse_tran(channel_path, rundir, t_stop=3.2e-9, t_max=0.25e-12, amp=1.0):
    """Transient of one bit (width UI at 50 %, T_EDGE edges) of open-circuit differential
    amplitude amp. Returns (t, v(out_p) - v(out_n)) and the ngspice log."""
    deck = "\n".join([
        "* channel single-bit pulse response",
        "Vp sp 0 pwl(%s)" % pulse_pwl(amp / 2),
        "Vn sn 0 pwl(%s)" % pulse_pwl(-amp / 2),
        _harness(channel_path),
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "tran %.4g %.4g 0 %.4g" % (t_max, t_stop, t_max),
        "let vd = v(op)-v(on)",
        "wrdata pulse.txt vd",
        "rusage totiter tranpoints",
        ".endc", ".end", ""])
    old = os.path.join(rundir, "pulse.txt")
    if os.path.exists(old):
        os.remove(old)
    log = run_ngspice(deck, rundir, "channel_tran")
    d = read_table(os.path.join(rundir, "pulse.txt"), 2, min_rows=100, strict=False)
    if d[-1, 0] < 0.99 * t_stop:
        raise ChannelSimError("transient stopped at %.4g s of %.4g s" % (d[-1, 0], t_stop))
    return d[:, 0], d[:, 1], log


def pulse_spectrum(f, amp=1.0):
    """Spectrum (V s) of the trapezoid pulse_pwl(amp) makes: a UI-wide rectangle convolved
    with a T_EDGE-wide unit-area rectangle, centred at T_START + (UI + T_EDGE)/2."""
    tc = T_START + (UI + T_EDGE) / 2
    return amp * UI * np.sinc(f * UI) * np.sinc(f * T_EDGE) * np.exp(-2j * np.pi * f * tc)


def fft_pulse_response(df, s21, s21_dc, amp=1.0, nfft=65536):
    """Pulse response from S21dd on the grid k df (k = 1..K) by an inverse FFT:
    v(t) = IFFT(S21dd * (amp/2) * P(f)). s21_dc is the value used for the k = 0 bin (the
    channel's near-DC gain above its AC-coupling corner, so that the 1/df window does not
    see the 16 kHz high-pass). Returns (t, v) over one period 1/df."""
    s21 = np.asarray(s21)
    k = len(s21)
    if 2 * k + 2 > nfft:
        raise ValueError("nfft too small for the spectrum")
    f = np.arange(k + 1) * df
    x = np.zeros(k + 1, dtype=complex)
    x[0] = s21_dc
    x[1:] = s21
    x = x * (amp / 2) * pulse_spectrum(f, amp=1.0)
    v = np.fft.irfft(x, n=nfft) * nfft * df
    t = np.arange(nfft) / (nfft * df)
    return t, v


def peak(t, v):
    """Time and value of the largest sample, refined by a parabola through its neighbours."""
    i = int(np.argmax(v))
    if i == 0 or i == len(v) - 1:
        raise ChannelSimError("pulse peak at the edge of the record")
    y0, y1, y2 = v[i - 1], v[i], v[i + 1]
    den = y0 - 2 * y1 + y2
    d = 0.5 * (y0 - y2) / den if den != 0 else 0.0
    d = max(-1.0, min(1.0, d))
    h = 0.5 * (t[i + 1] - t[i - 1])
    return t[i] + d * h, y1 - 0.25 * (y0 - y2) * d


def cursors(t, v, pre=1, post=3):
    """Cursors k = -pre..post: the waveform at (peak time + k UI), by linear interpolation."""
    tp, vp = peak(t, v)
    ks = np.arange(-pre, post + 1)
    tk = tp + ks * UI
    if tk[0] < t[0] or tk[-1] > t[-1]:
        raise ChannelSimError("cursor times outside the record")
    vals = np.interp(tk, t, v)
    vals[pre] = vp
    return tp, dict(zip(ks.tolist(), vals.tolist()))


def compare_pulse(t_sim, v_sim, t_ref, v_ref, peak_tol=0.05, cursor_tol=0.02,
                  wave_tol=0.03, shift_tol=2e-12):
    """Compare a simulated pulse response with a reference one (both absolute time).
    Returns (figures, failures): failures is empty when they agree within
      peak value: peak_tol of the reference peak;
      peak time: shift_tol;
      cursors -1..3 (each at its own peak + k UI): cursor_tol of the reference peak;
      waveform from 4 UI before to 8 UI after the peak, time-aligned by the peaks:
      wave_tol of the reference peak."""
    fails = []
    try:
        ts, cs = cursors(t_sim, v_sim)
        tr, cr = cursors(t_ref, v_ref)
    except ChannelSimError as exc:
        return {}, [str(exc)]
    pk = cr[0]
    fig = dict(t_peak_sim=ts, t_peak_ref=tr, peak_sim=cs[0], peak_ref=pk,
               cursors_sim=cs, cursors_ref=cr)
    if not pk > 0:
        return fig, ["reference peak is not positive"]
    if abs(cs[0] - pk) > peak_tol * pk:
        fails.append("peak %.4g vs %.4g (tolerance %.0f%%)" % (cs[0], pk, 100 * peak_tol))
    if abs(ts - tr) > shift_tol:
        fails.append("peak time %.5g s vs %.5g s (tolerance %.3g s)" % (ts, tr, shift_tol))
    for k in cr:
        if abs(cs[k] - cr[k]) > cursor_tol * pk:
            fails.append("cursor %+d: %.4g vs %.4g (tolerance %.0f%% of peak)"
                         % (k, cs[k], cr[k], 100 * cursor_tol))
    tw = np.arange(-4 * UI, 8 * UI, 0.5e-12)
    if tr + tw[0] < t_ref[0] or ts + tw[-1] > t_sim[-1] or ts + tw[0] < t_sim[0]:
        fails.append("waveform window outside the record")
    else:
        dv = np.interp(ts + tw, t_sim, v_sim) - np.interp(tr + tw, t_ref, v_ref)
        fig["wave_err"] = float(np.max(np.abs(dv)) / pk)
        if fig["wave_err"] > wave_tol:
            fails.append("waveform differs by %.1f%% of peak (tolerance %.0f%%)"
                         % (100 * fig["wave_err"], 100 * wave_tol))
    return fig, fails
