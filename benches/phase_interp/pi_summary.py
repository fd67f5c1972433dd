#!/usr/bin/env python3
"""Check and summarise the phase interpolator's bench logs.

  pi_summary.py TB_LOG [POWER_LOG]
  pi_summary.py --codes LOG [LOG ...]

TB_LOG is the output of benches/phase_interp/phase_interp_tb.spice: 64 "row" lines
(code phase_o step_o err_o phase_p swing_p_se swing_pd cm_p_below_vcc icc_pi idd_pi ok),
"fig NAME VALUE" lines and "lim NAME WORST LIMIT WHERE" lines. POWER_LOG, if given, is the
output of benches/phase_interp/pi_power.spice ("fig" and "lim" lines).

From the rows alone it computes again the code-phase figures (every step wrapped into
-180 .. 180 deg, 63 -> 0 included; INL the largest deviation from steps of 360/64 deg after
the mean is removed; DNL the largest |step - 360/64|; monotonic when every step is
positive and every code's measures succeeded) and fails when they differ from the deck's
own "fig" lines by more than 0.01 deg. It prints one summary line a figure and, for every
limit, the margin (limit - worst), then the least margin over all limits.

Exit status 0 when everything was found and agrees; 1 with a message on stderr when a log
is missing, a row or figure is absent or garbled, a limit line is missing or names no
device ("none": its check never ran), a device-limit check could not be evaluated
(lim_unchecked above 0), or the two computations differ. It judges no
specification: a figure over its limit is printed, not failed.

With --codes (the signoff bench `pi`, benches/phase_interp/pi_bench.sh) the logs are one or
more runs of the same deck that together hold each of the 64 codes' "row" line exactly once
(one session a code, or all codes in one); "fig" and "lim" lines are not read. It prints the
code-phase figures as "name = value" lines (inl_deg, monotonic, minstep_deg, maxstep_deg,
dnl_deg) and fails (exit 1, a message on stderr) when a log is missing, a row is garbled,
missing or repeated, a code's measures failed (its ok column is 0: the figure can't be
measured), or the 64 steps do not add to one period.
"""
import math
import sys

LSB = 360.0 / 64
ROW_FIELDS = 11
# the device checks of benches/phase_interp/pi_limits.ctl, each a "lim" line of a log
LIMS = ["lv_vgs_vgd_vds", "lv_vdb_vsb", "hv_vgs_vgd_vds", "hv_vdb_vsb", "iso_well_forward",
        "npn_vce", "npn_vbc", "logic_outside_rails"]
TB_LIMS = LIMS + ["unit_source_drain_min"]
PW_LIMS = ["pd_" + n for n in LIMS] + ["en_" + n for n in LIMS]
TB_FIGS = ["ncode", "allok", "monotonic", "inl_deg", "dnl_deg", "minstep_deg", "maxstep_deg",
           "swing_se_min_v", "swing_se_max_v", "icc_min_a", "icc_max_a", "idd_max_a",
           "cm_below_vcc_min_v", "cm_below_vcc_max_v", "lim_unchecked"]
PW_FIGS = ["pd_codes", "pd_converged", "en_swing_end_v", "en_icc_end_a", "pd_icc_a",
           "lim_unchecked"]


class BadLog(Exception):
    pass


def num(s, what):
    try:
        v = float(s)
    except ValueError:
        raise BadLog(f"{what}: '{s}' is not a number")
    if not math.isfinite(v):
        raise BadLog(f"{what}: '{s}' is not finite")
    return v


def read(path):
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise BadLog(f"cannot read {path}: {e.strerror}")
    rows, figs, lims = {}, {}, {}
    for line in lines:
        w = line.split()
        if not w:
            continue
        if w[0] == "row":
            if len(w) != ROW_FIELDS + 1:
                raise BadLog(f"{path}: garbled row: {line}")
            code = num(w[1], f"{path}: row code")
            c = int(code)
            if c != code:
                raise BadLog(f"{path}: garbled row (code {w[1]}): {line}")
            if c in rows:
                raise BadLog(f"{path}: row {c} again")
            rows[c] = [num(v, f"{path}: row {c}") for v in w[2:]]
        elif w[0] == "fig":
            if len(w) != 3:
                raise BadLog(f"{path}: garbled figure: {line}")
            figs[w[1]] = num(w[2], f"{path}: figure {w[1]}")
        elif w[0] == "lim":
            if len(w) != 5:
                raise BadLog(f"{path}: garbled limit line: {line}")
            worst = num(w[2], f"{path}: limit {w[1]}")
            limit = None if w[3] == "-" else num(w[3], f"{path}: limit {w[1]}")
            if w[4] == "none":
                raise BadLog(f"{path}: limit {w[1]} names no device: its check never ran")
            lims[w[1]] = (worst, limit, w[4])
    return rows, figs, lims


def code_figures(rows):
    """INL, DNL, least and largest step, monotonic, from the 64 rows."""
    for c in range(64):
        if c not in rows:
            raise BadLog(f"row {c} is missing")
    ph = [rows[c][0] for c in range(64)]
    ok = all(rows[c][9] == 1 for c in range(64))

    def wrap(d):
        return d - 360.0 * math.floor((d + 180.0) / 360.0)

    steps = [wrap(ph[c] - ph[c - 1]) for c in range(1, 64)] + [wrap(ph[0] - ph[63])]
    u = [0.0]
    for s in steps[:63]:
        u.append(u[-1] + s)
    err = [u[c] - LSB * c for c in range(64)]
    mean = sum(err) / 64
    inl = max(abs(e - mean) for e in err)
    dnl = max(abs(s - LSB) for s in steps)
    mono = 1 if ok and min(steps) > 0 else 0
    return {"inl_deg": inl, "dnl_deg": dnl, "minstep_deg": min(steps),
            "maxstep_deg": max(steps), "monotonic": mono, "total_deg": sum(steps)}


def need(figs, names, path):
    for n in names:
        if n not in figs:
            raise BadLog(f"{path}: figure {n} is missing")


def summarise(tb, power=None):
    out = []
    rows, figs, lims = read(tb)
    need(figs, TB_FIGS, tb)
    for n in TB_LIMS:
        if n not in lims:
            raise BadLog(f"{tb}: limit line {n} is missing")
    if figs["lim_unchecked"] != 0:
        raise BadLog(f"{tb}: {figs['lim_unchecked']:g} device-limit checks could not be evaluated")
    mine = code_figures(rows)
    if figs["ncode"] != 64:
        raise BadLog(f"{tb}: the deck ran {figs['ncode']:g} codes, not 64")
    for k in ("inl_deg", "dnl_deg", "minstep_deg", "maxstep_deg"):
        if abs(mine[k] - figs[k]) > 0.01:
            raise BadLog(f"{tb}: {k} {mine[k]:.4f} from the rows, {figs[k]:.4f} from the deck")
    if mine["monotonic"] != figs["monotonic"]:
        raise BadLog(f"{tb}: monotonic {mine['monotonic']} from the rows, "
                     f"{figs['monotonic']:g} from the deck")
    if abs(mine["total_deg"] - 360.0) > 0.01:
        raise BadLog(f"{tb}: the 64 steps add to {mine['total_deg']:.3f} deg, not 360")
    out.append(f"monotonic {mine['monotonic']} (all 64 codes measured: {int(figs['allok'])})")
    out.append(f"inl_deg {mine['inl_deg']:.2f}")
    out.append(f"dnl_deg {mine['dnl_deg']:.2f}")
    out.append(f"step_deg {mine['minstep_deg']:.2f} .. {mine['maxstep_deg']:.2f}")
    out.append(f"swing_se_v {figs['swing_se_min_v']:.3f} .. {figs['swing_se_max_v']:.3f}")
    out.append(f"cm_below_vcc_v {figs['cm_below_vcc_min_v']:.3f} .. "
               f"{figs['cm_below_vcc_max_v']:.3f}")
    out.append(f"icc_ma {1e3 * figs['icc_min_a']:.3f} .. {1e3 * figs['icc_max_a']:.3f}")
    idd = max(abs(rows[c][8]) for c in range(64))
    out.append(f"idd_abs_max_ua {1e6 * idd:.2f}")
    allims = dict(lims)
    if power is not None:
        _, pf, pl = read(power)
        need(pf, PW_FIGS, power)
        for n in PW_LIMS:
            if n not in pl:
                raise BadLog(f"{power}: limit line {n} is missing")
        if pf["lim_unchecked"] != 0:
            raise BadLog(f"{power}: {pf['lim_unchecked']:g} device-limit checks could not be "
                         "evaluated")
        if pf["pd_converged"] != pf["pd_codes"] or pf["pd_codes"] != 64:
            raise BadLog(f"{power}: {pf['pd_converged']:g} of {pf['pd_codes']:g} power-down "
                         "operating points converged (64 wanted)")
        out.append(f"power_down_op_converged {int(pf['pd_converged'])} of 64")
        out.append(f"power_down_icc_ua {1e6 * pf['pd_icc_a']:.2f}")
        out.append(f"enable_swing_end_v {pf['en_swing_end_v']:.3f}")
        out.append(f"enable_icc_end_ma {1e3 * pf['en_icc_end_a']:.3f}")
        allims.update(pl)
    least = None
    for n in sorted(allims):
        worst, limit, where = allims[n]
        if limit is None:
            out.append(f"lim {n} {worst:.3f} at {where}")
            continue
        margin = limit - worst
        out.append(f"lim {n} worst {worst:.3f} limit {limit:g} margin {margin:.3f} at {where}")
        if least is None or margin < least[0]:
            least = (margin, n, where)
    out.append(f"least_margin {least[0]:.3f} ({least[1]} at {least[2]})")
    return out


def codes_summary(paths):
    """The code-phase figures from the rows of one or more logs, each code exactly once."""
    rows = {}
    for path in paths:
        mine, _, _ = read(path)
        for c, row in mine.items():
            if c in rows:
                raise BadLog(f"{path}: row {c} again (each code must be run once)")
            if not 0 <= c < 64:
                raise BadLog(f"{path}: row {c} is no code of 0 .. 63")
            rows[c] = row
    m = code_figures(rows)
    bad = [c for c in range(64) if rows[c][9] != 1]
    if bad:
        raise BadLog(f"the measures of code(s) {' '.join(map(str, bad))} failed")
    if abs(m["total_deg"] - 360.0) > 0.01:
        raise BadLog(f"the 64 steps add to {m['total_deg']:.3f} deg, not 360")
    return [f"inl_deg = {m['inl_deg']:.4f}", f"monotonic = {m['monotonic']}",
            f"minstep_deg = {m['minstep_deg']:.4f}", f"maxstep_deg = {m['maxstep_deg']:.4f}",
            f"dnl_deg = {m['dnl_deg']:.4f}"]


def main(argv):
    if len(argv) >= 2 and argv[1] == "--codes":
        if len(argv) < 3:
            print(__doc__, file=sys.stderr)
            return 2
        try:
            for line in codes_summary(argv[2:]):
                print(line)
        except BadLog as e:
            print(f"pi_summary: {e}", file=sys.stderr)
            return 1
        return 0
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        for line in summarise(argv[1], argv[2] if len(argv) == 3 else None):
            print(line)
    except BadLog as e:
        print(f"pi_summary: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
