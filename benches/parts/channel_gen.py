#!/usr/bin/env python3
"""Generator of benches/parts/channel.spice, the project's model of a host board channel.

The channel is a differential stripline followed by a lumped edge connector and the
AC-coupling capacitors of the receiving board. Each side is modelled as an uncoupled
50 ohm line (odd mode; coupling between the two sides is left out in this first cut):

    in --[lossless T line, most of the delay]--[RLGC ladder, all of the loss]--
       --[connector: series L, shunt C]--[100 nF]-- out

The ladder's sections carry the whole line's conductor and dielectric loss but only a
short share of its delay; the rest of the delay is a lossless T element (rel=10). The
conductor loss is a series R_dc plus parallel R-L sections whose resistance grows as
sqrt(f); the dielectric loss is a set of series R-C branches in shunt whose conductance
grows as f (constant loss tangent). Both sets are causal by construction, so the line's
inductance and capacitance fall slightly with frequency as they should.

Because the ladder is short, each section is balanced (balanced=True): half of each loss
sits in its own arm and half as its dual (scaled by Z0^2) in the other arm, so that
Z_series/(jw L) = Y_shunt/(jw C). The sections are then 50 ohm at every frequency and
the ladder's S21 is the line's loss to first order; an unbalanced short ladder is not
(see the netlist's header, which states by how much).

Usage:
    python3 benches/parts/channel_gen.py [--out PATH] [--report]

The generator needs numpy only. It solves the line length so that the netlist's own
S21dd (computed here with an ABCD cascade of exactly the written, rounded element values)
is 15.0 dB at 8 GHz, then writes the netlist. Functions s21_netlist() and s21_distributed()
are used by the channel test and the plot script.
"""
import argparse
import os
import sys

import numpy as np

C_LIGHT = 299792458.0

# ---------------------------------------------------------------------------------------
# Line, connector and board parameters (per side, odd mode, uncoupled first cut)
# ---------------------------------------------------------------------------------------
PARAMS = dict(
    z0=50.0,            # ohm, impedance of the line's lossless (high-frequency) part
    er_8g=3.8,          # relative permittivity seen by the wave at 8 GHz (FR4-class laminate)
    tan_d=0.02,         # loss tangent, held constant over the fit band
    r_dc=7.74,          # ohm/m: 0.127 mm x 17.5 um copper trace, 1.72e-8 ohm m
    r_ac_1g=72.0,       # ohm/m at 1 GHz, growing as sqrt(f): skin loss of the trace's two
                        # faces and the return planes with an allowance for roughness,
                        # i.e. about 0.16 dB/inch of conductor loss at 1 GHz
    fit_lo=100e6,       # Hz, band over which R ~ sqrt(f) and G ~ f are fitted
    fit_hi=32e9,
    skin_corners=(60e6, 22e9),   # Hz, first and last corner of the 4 R-L sections
    diel_corners=(100e6, 33e9),  # Hz, first and last corner of the 4 R-C branches
    n_skin=4,
    n_diel=4,
    n_sect=10,          # ladder sections per side
    tau=1e-12,          # s, delay of one ladder section (well under the 20 ps edges)
    l_conn=0.4e-9,      # H, edge connector: contact finger and pin, series
    c_conn=0.25e-12,    # F, edge connector: module-side pad and landing, shunt
    c_ac=100e-9,        # F, AC-coupling capacitor of each side, ideal
    loss_db=15.0,       # dB, S21dd aimed at f_loss (length is solved for it)
    f_loss=8e9,
    t_rel=10,           # T element breakpoint control (rel)
    balanced=True,      # split each loss half in series, half as its dual in shunt
)

SIG = 6  # significant digits written into the netlist


def rnd(x):
    """Round to SIG significant digits, as written into the netlist."""
    return float("%.*g" % (SIG, x))


def fmt(x):
    return "%.*g" % (SIG, x)


def _fit_weights(corners, target, lo, hi, npts=400):
    """Least-squares weights w_i so that sum_i w_i x_i^2/(1+x_i^2), x_i = f/f_i, matches
    target(f) in relative error on a log grid over [lo, hi]; every w_i must come out > 0."""
    f = np.logspace(np.log10(lo), np.log10(hi), npts)
    a = np.array([(f / fc) ** 2 / (1 + (f / fc) ** 2) for fc in corners]).T
    t = target(f)
    w, *_ = np.linalg.lstsq(a / t[:, None], np.ones_like(t), rcond=None)
    if np.any(w <= 0):
        raise ValueError("branch fit gave a non-positive weight: %s" % w)
    err = np.max(np.abs(a @ w / t - 1))
    return w, err


def branch_fits(p):
    """Per-metre skin R-L sections and dielectric R-C branches, and the line's L', C'."""
    fs = np.logspace(np.log10(p["skin_corners"][0]), np.log10(p["skin_corners"][1]), p["n_skin"])
    fd = np.logspace(np.log10(p["diel_corners"][0]), np.log10(p["diel_corners"][1]), p["n_diel"])
    rdc, rac = p["r_dc"], p["r_ac_1g"]
    # Skin: Re{Z'} = r_dc + sum(R_i x^2/(1+x^2)) ~ sqrt(r_dc^2 + r_ac_1g^2 f/1GHz)
    r_i, skin_err = _fit_weights(
        fs, lambda f: np.sqrt(rdc ** 2 + rac ** 2 * f / 1e9) - rdc, p["fit_lo"], p["fit_hi"])
    # Dielectric: Re{Y'} = sum(G_i x^2/(1+x^2)) ~ 2 pi f C'(8 GHz) tan_d; weights first in
    # units of C'(8 GHz) tan_d, scaled once C'(8 GHz) is known.
    g_n, diel_err = _fit_weights(fd, lambda f: 2 * np.pi * f, p["fit_lo"], p["fit_hi"])
    x8s = p["f_loss"] / fs
    l_int8 = np.sum(r_i / (2 * np.pi * fs) / (1 + x8s ** 2))  # H/m, R||L at 8 GHz
    x8d = p["f_loss"] / fd
    dc_n8 = np.sum(g_n / (2 * np.pi * fd) / (1 + x8d ** 2))  # F/m per unit C' tan_d
    v8 = C_LIGHT / np.sqrt(p["er_8g"])
    # Solve v_inf (velocity of the lossless part) so that 1/sqrt(L'(8G) C'(8G)) = v8 with
    # L'(8G) = z0 u + l_int8 and C'(8G) = u / (z0 (1 - tan_d dc_n8)), u = 1/v_inf.
    k = 1 - p["tan_d"] * dc_n8
    z0 = p["z0"]
    u = (-l_int8 + np.sqrt(l_int8 ** 2 + 4 * z0 ** 2 * k / v8 ** 2)) / (2 * z0)
    v_inf = 1 / u
    l_ext = z0 / v_inf
    c_inf = 1 / (z0 * v_inf)
    c8 = c_inf / k
    g_i = g_n * c8 * p["tan_d"]
    return dict(fs=fs, r_i=r_i, fd=fd, g_i=g_i, l_ext=l_ext, c_inf=c_inf, c8=c8,
                v_inf=v_inf, l_int8=l_int8, skin_err=skin_err, diel_err=diel_err)


def element_values(p, length):
    """Rounded element values of one side for a line of the given length (m)."""
    b = branch_fits(p)
    n, tau = p["n_sect"], p["tau"]
    td_line = length / b["v_inf"]
    z0 = p["z0"]
    h = 0.5 if p["balanced"] else 1.0
    skin = [(r * length / n, r * length / n / (2 * np.pi * fc)) for r, fc in zip(b["r_i"], b["fs"])]
    diel = [(n / (g * length), g * length / n / (2 * np.pi * fc)) for g, fc in zip(b["g_i"], b["fd"])]
    sect = dict(
        l=rnd(z0 * tau),
        c=rnd(tau / z0),
        r0=rnd(h * p["r_dc"] * length / n),
        # series R||L sections: R = h R_i, L = h L_i
        skin=[(rnd(h * r), rnd(h * l)) for r, l in skin],
        # shunt series R-C branches: admittance h Y_i -> R = R_i / h, C = h C_i
        diel=[(rnd(r / h), rnd(h * c)) for r, c in diel],
        g0=None, skin_dual=[], diel_dual=[],
    )
    if p["balanced"]:
        # The other half of each loss as its dual in the other arm, so that every section
        # has Z_loss / (jw L) = Y_loss / (jw C) (Heaviside's distortionless condition):
        # shunt conductance of R_dc/2 / z0^2; the skin half h Z_i as an admittance
        # h Z_i / z0^2 (series R-C: R = z0^2 / (h R_i), C = h L_i / z0^2); the dielectric
        # half h Y_i as an impedance z0^2 h Y_i (parallel R-L: R = z0^2 h / R_i, L = z0^2 h C_i).
        sect["g0"] = rnd(z0 ** 2 / (h * p["r_dc"] * length / n))
        sect["skin_dual"] = [(rnd(z0 ** 2 / (h * r)), rnd(h * l / z0 ** 2)) for r, l in skin]
        sect["diel_dual"] = [(rnd(z0 ** 2 * h / r), rnd(z0 ** 2 * h * c)) for r, c in diel]
    td_t = rnd(td_line - n * tau)
    if td_t <= 0:
        raise ValueError("ladder delay exceeds the line delay")
    return dict(length=length, td_line=td_line, r_dc=p["r_dc"], td_t=td_t, z0=p["z0"], sect=sect,
                n=n, l_conn=p["l_conn"], c_conn=p["c_conn"], c_ac=p["c_ac"], fits=b)


def _abcd_series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * z, one]])


def _abcd_shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * y], [y, one]])


def _abcd_line(gl, zc):
    return np.array([[np.cosh(gl), zc * np.sinh(gl)], [np.sinh(gl) / zc, np.cosh(gl)]])


def _cascade(mats):
    out = mats[0]
    for m in mats[1:]:
        out = np.einsum("ijf,jkf->ikf", out, m)
    return out


def _s21(abcd, zr=50.0):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2 / (a + b / zr + c * zr + d)


def _section_zy(s, w):
    jw = 1j * w
    z = jw * s["l"] + s["r0"]
    for r, l in s["skin"] + s["diel_dual"]:
        z = z + r * jw * l / (r + jw * l)
    y = jw * s["c"]
    for r, c in s["diel"] + s["skin_dual"]:
        y = y + jw * c / (1 + jw * r * c)
    if s["g0"]:
        y = y + 1 / s["g0"]
    return z, y


def _far_end(ev, w):
    jw = 1j * w
    return [_abcd_series(jw * ev["l_conn"]), _abcd_shunt(jw * ev["c_conn"]),
            _abcd_series(1 / (jw * ev["c_ac"]))]


def s21_netlist(ev, f, zr=50.0):
    """S21dd (= S21 of one side, sides uncoupled) of the written netlist, zr per side."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    mats = [_abcd_line(1j * w * ev["td_t"], ev["z0"] + 0 * w)]
    z, y = _section_zy(ev["sect"], w)
    sec = np.einsum("ijf,jkf->ikf", _abcd_series(z), _abcd_shunt(y))
    for _ in range(ev["n"]):
        mats.append(sec)
    return _s21(_cascade(mats + _far_end(ev, w)), zr)


def s21_distributed(ev, f, zr=50.0):
    """S21dd of the same line as a truly distributed RLGC line (same per-metre branch
    models, no ladder, no T split), with the same connector and capacitors."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    b = ev["fits"]
    p_r_dc = ev["r_dc"]
    jw = 1j * w
    z = jw * b["l_ext"] + p_r_dc
    for r, fc in zip(b["r_i"], b["fs"]):
        l = r / (2 * np.pi * fc)
        z = z + r * jw * l / (r + jw * l)
    y = jw * b["c_inf"]
    for g, fc in zip(b["g_i"], b["fd"]):
        c = g / (2 * np.pi * fc)
        y = y + jw * c / (1 + jw * c / g)
    gl = np.sqrt(z * y) * ev["length"]
    zc = np.sqrt(z / y)
    return _s21(_cascade([_abcd_line(gl, zc)] + _far_end(ev, w)), zr)


def solve_length(p):
    """Length (m, rounded to 0.1 mm) giving |S21dd| = -loss_db at f_loss."""
    target = -p["loss_db"]
    lo, hi = 0.05, 2.0
    db = lambda length: 20 * np.log10(abs(s21_netlist(element_values(p, length), [p["f_loss"]])[0]))
    if not db(lo) > target > db(hi):
        raise ValueError("loss target outside the length search range")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if db(mid) > target:
            lo = mid
        else:
            hi = mid
    return round(0.5 * (lo + hi), 4)


def _header(p, ev):
    b, s = ev["fits"], ev["sect"]
    f_tab = [1e9, 4e9, 8e9, 16e9]
    loss = [-20 * np.log10(abs(x)) for x in s21_netlist(ev, f_tab)]
    dist = [-20 * np.log10(abs(x)) for x in s21_distributed(ev, f_tab)]
    zc8 = np.sqrt((b["l_ext"] + b["l_int8"]) / b["c8"])
    t_conn = np.sqrt(ev["l_conn"] * ev["c_conn"])
    f16 = np.linspace(0.1e9, 16e9, 160)
    ev_u = element_values(dict(p, balanced=False), ev["length"])
    unbal_err = np.max(np.abs(20 * np.log10(np.abs(s21_netlist(ev_u, f16) / s21_distributed(ev_u, f16)))))
    H = []
    a = H.append
    a("* GENERATED FILE, do not edit: written by benches/parts/channel_gen.py (python3, numpy).")
    a("* Regenerate with: python3 benches/parts/channel_gen.py")
    a("*")
    a("* channel: the project's own model of a host board lane, a differential stripline and a")
    a("* lumped edge connector, then the receiving board's AC-coupling capacitors. No standard's")
    a("* channel or channel file is used or claimed.")
    a("*")
    a("* Ports: in_p in_n   near end, where the host's driver sits;")
    a("*        out_p out_n far end, after the AC-coupling capacitors. The channel gives the out")
    a("*        nodes no DC path: the receiver sets its own common mode. Node 0 is the plane.")
    a("*")
    a("* Each side is a 50 ohm line in odd mode, the two sides UNCOUPLED (first cut: coupling")
    a("* between the lines is left out, so S21dd equals one side's S21 with 50 ohm per side,")
    a("* and the common mode is only as good as that):")
    a("*   in -> T line, lossless, Z0 %s ohm, TD %s s (the line's less the ladder's), rel=%d"
      % (fmt(ev["z0"]), fmt(ev["td_t"]), p["t_rel"]))
    a("*      -> RLGC ladder, %d sections of %s s each, carrying ALL of the line's loss"
      % (ev["n"], fmt(p["tau"])))
    a("*      -> edge connector: series %s H, then shunt %s F" % (fmt(ev["l_conn"]), fmt(ev["c_conn"])))
    a("*      -> AC-coupling capacitor %s F, ideal -> out" % fmt(ev["c_ac"]))
    a("*")
    a("* Line (per side): length %.1f mm (%.2f in), solved by the generator so that this netlist's"
      % (ev["length"] * 1e3, ev["length"] / 0.0254))
    a("*   S21dd is %.1f dB at %.0f GHz. Delay %.4g ns: er %.2f at 8 GHz (%.3g ps/mm), an FR4-class"
      % (p["loss_db"], p["f_loss"] / 1e9, ev["td_line"] * 1e9, p["er_8g"],
         1e9 * np.sqrt(p["er_8g"]) / C_LIGHT))
    a("*   laminate with loss tangent %.3g. Per metre: L' %.4g nH and C' %.4g pF at high frequency,"
      % (p["tan_d"], b["l_ext"] * 1e9, b["c_inf"] * 1e12))
    a("*   C' %.4g pF at 8 GHz; |Zc| %.2f ohm at 8 GHz (50 ohm is the lossless high-frequency part)."
      % (b["c8"] * 1e12, zc8))
    a("*   Conductor: R_dc %.3g ohm/m (0.127 mm x 17.5 um copper trace) and skin resistance"
      % p["r_dc"])
    a("*   %.3g ohm/m at 1 GHz: R(f) = sqrt(R_dc^2 + (R_1G sqrt(f/1 GHz))^2), i.e. R ~ sqrt(f) above"
      % p["r_ac_1g"])
    a("*   100 MHz (the trace's two faces and the return planes with an allowance for roughness,")
    a("*   about 0.16 dB/in of conductor loss at 1 GHz). Fitted by R_dc in series with %d parallel"
      % p["n_skin"])
    a("*   R-L sections, corners %s to %s Hz, max error %.1f%% of R over %s to %s Hz."
      % (fmt(b["fs"][0]), fmt(b["fs"][-1]), 100 * b["skin_err"], fmt(p["fit_lo"]), fmt(p["fit_hi"])))
    a("*   Dielectric: G(f) = 2 pi f C'(8 GHz) tan_d, fitted by %d series R-C branches in shunt,"
      % p["n_diel"])
    a("*   corners %s to %s Hz, max error %.1f%% of G over the same band. Both fits are"
      % (fmt(b["fd"][0]), fmt(b["fd"][-1]), 100 * b["diel_err"]))
    a("*   causal: the R-L sections add internal inductance and the R-C branches add")
    a("*   capacitance, both falling with frequency as they should.")
    a("*")
    a("* Ladder: the delay is taken out and put into the T line; the ladder carries the loss.")
    a("*   A short ladder holding R in series and G in shunt alone would carry %.0f times the"
      % (ev["td_line"] / (ev["n"] * p["tau"])))
    a("*   loss per unit of its own delay, be far from 50 ohm, and miss the distributed line's")
    a("*   S21dd by up to %.1f dB below 16 GHz (the generator's balanced=False). So each section"
      % unbal_err)
    a("*   is balanced to Heaviside's distortionless condition, Z_series/(jw L) = Y_shunt/(jw C):")
    a("*   half of each loss sits in its own arm and half as its dual in the other arm, scaled")
    a("*   by Z0^2. A section is then 50 ohm at every frequency, and its propagation is")
    a("*   jw tau + (Z' + Z0^2 Y')/(2 Z0) times its share of the line: the line's own attenuation")
    a("*   and dispersion to first order in the loss. Per section (1/%d of the line):" % ev["n"])
    a("*     series arm: L = Z0 tau = %s H; R_dc/2 = %s ohm; the skin R-L sections at half"
      % (fmt(s["l"]), fmt(s["r0"])))
    a("*       value (R_s/2, L_s/2); the dielectric branches' other half as parallel R-L duals")
    a("*       (R = Z0^2/(2 R_d), L = Z0^2 C_d/2)")
    a("*     shunt arm: C = tau/Z0 = %s F; %s ohm (the dual of R_dc/2); the dielectric"
      % (fmt(s["c"]), fmt(s["g0"] or 0)))
    a("*       R-C branches at half value (2 R_d, C_d/2); the skin sections' other half as")
    a("*       series R-C duals (R = Z0^2/(R_s/2), C = (L_s/2)/Z0^2)")
    a("*   Against the truly distributed line with the same per-metre branches (s21_distributed")
    a("*   in the generator): " + ", ".join("%.0f GHz %.2f dB" % (f / 1e9, l) for f, l in zip(f_tab, dist))
      + ".")
    a("* Connector: series %s H (contact finger and pin), then shunt %s F (pad and landing):"
      % (fmt(ev["l_conn"]), fmt(ev["c_conn"])))
    a("*   a mildly capacitive discontinuity, sqrt(L/C) = %.0f ohm and %.0f ps long, as a finger over"
      % (np.sqrt(ev["l_conn"] / ev["c_conn"]), 1e12 * t_conn))
    a("*   a wide landing pad tends to be; its cut-off 1/(pi sqrt(LC)) = %.0f GHz is above the band."
      % (1e-9 / (np.pi * t_conn)))
    a("* AC coupling: %s F each side, corner 1/(2 pi 100 ohm C) = %.0f kHz; the capacitors start"
      % (fmt(ev["c_ac"]), 1e-3 / (2 * np.pi * 100 * ev["c_ac"])))
    a("*   charged to their DC operating point.")
    a("*")
    a("* S21dd of this netlist, 100 ohm differential reference (generator's ABCD cascade; the")
    a("* test checks it against ngspice .ac):")
    a("*   " + ", ".join("%.0f GHz %.2f dB" % (f / 1e9, l) for f, l in zip(f_tab, loss)) + ".")
    return H


def netlist(p=PARAMS):
    """The netlist text and the element values it was written from."""
    length = solve_length(p)
    ev = element_values(p, length)
    s = ev["sect"]
    L = _header(p, ev)
    body = []
    a = body.append
    a(".subckt channel in_p in_n out_p out_n")
    for side in ("p", "n"):
        a("* ---- side %s ----" % side)
        a("T%s in_%s 0 %s_t 0 z0=%s td=%s rel=%d"
          % (side, side, side, fmt(ev["z0"]), fmt(ev["td_t"]), p["t_rel"]))
        prev = "%s_t" % side
        for k in range(1, ev["n"] + 1):
            nx = "%s_%d" % (side, k)
            pre = "%s%d" % (side, k)
            a("* section %d: series arm" % k)
            a("L%s %s %s_a %s" % (pre, prev, pre, fmt(s["l"])))
            pairs = [("s%d" % i, rl) for i, rl in enumerate(s["skin"])]
            pairs += [("e%d" % i, rl) for i, rl in enumerate(s["diel_dual"])]
            a("R%s_dc %s_a %s_%s %s" % (pre, pre, pre, pairs[0][0] if pairs else nx, fmt(s["r0"])))
            for i, (tag, (r, l)) in enumerate(pairs):
                n1 = "%s_%s" % (pre, tag)
                n2 = nx if i == len(pairs) - 1 else "%s_%s" % (pre, pairs[i + 1][0])
                a("R%s_%s %s %s %s" % (pre, tag, n1, n2, fmt(r)))
                a("L%s_%s %s %s %s" % (pre, tag, n1, n2, fmt(l)))
            a("* section %d: shunt arm" % k)
            a("C%s %s 0 %s" % (pre, nx, fmt(s["c"])))
            if s["g0"]:
                a("R%s_g %s 0 %s" % (pre, nx, fmt(s["g0"])))
            branches = [("d%d" % i, rc) for i, rc in enumerate(s["diel"])]
            branches += [("k%d" % i, rc) for i, rc in enumerate(s["skin_dual"])]
            for tag, (r, c) in branches:
                a("R%s_%s %s %s_%s %s" % (pre, tag, nx, pre, tag, fmt(r)))
                a("C%s_%s %s_%s 0 %s" % (pre, tag, pre, tag, fmt(c)))
            prev = nx
        a("* edge connector and AC-coupling capacitor")
        a("Lconn_%s %s %s_c %s" % (side, prev, side, fmt(ev["l_conn"])))
        a("Cconn_%s %s_c 0 %s" % (side, side, fmt(ev["c_conn"])))
        a("Cac_%s %s_c out_%s %s" % (side, side, side, fmt(ev["c_ac"])))
    a(".ends channel")
    n_el = sum(1 for x in body if x[:1] in "RLCT" and not x.startswith("*"))
    L.append("* Elements: %d in all, both sides (T lines, R, L, C). Values in SI units." % n_el)
    L.append("")
    return "\n".join(L + body) + "\n", ev


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    here = os.path.dirname(os.path.abspath(__file__))
    ap.add_argument("--out", default=os.path.join(here, "channel.spice"))
    ap.add_argument("--report", action="store_true", help="print figures, write nothing")
    a = ap.parse_args(argv)
    text, ev = netlist()
    if a.report:
        f = np.array([1e9, 4e9, 8e9, 16e9, 20e9, 32e9])
        sn, sd = s21_netlist(ev, f), s21_distributed(ev, f)
        print("length %.4f m, T td %.4g s" % (ev["length"], ev["td_t"]))
        for fi, x, y in zip(f, sn, sd):
            print("%5.1f GHz netlist %7.3f dB distributed %7.3f dB" %
                  (fi / 1e9, 20 * np.log10(abs(x)), 20 * np.log10(abs(y))))
        return 0
    with open(a.out, "w") as fh:
        fh.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
