#!/usr/bin/env python3
"""Tests of pi_summary.py: python3 benches/phase_interp/test_pi_summary.py"""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import pi_summary as ps  # noqa: E402

LSB = 360.0 / 64


def tb_log(phases, ok=None, figs=None, lims=None, drop_row=None, idd=None):
    ok = ok or [1] * 64
    idd = idd or [1e-7] * 64
    lines = []
    for c in range(64):
        if c == drop_row:
            continue
        lines.append(f"row {c} {phases[c] % 360:.6f} 0 0 0 0.25 0.5 0.15 0.00165 {idd[c]} {ok[c]}")
    m = ps.code_figures({c: [phases[c] % 360] + [0] * 8 + [ok[c]] for c in range(64)})
    f = {"ncode": 64, "allok": min(ok), "monotonic": m["monotonic"], "inl_deg": m["inl_deg"],
         "dnl_deg": m["dnl_deg"], "minstep_deg": m["minstep_deg"],
         "maxstep_deg": m["maxstep_deg"], "swing_se_min_v": 0.2, "swing_se_max_v": 0.28,
         "icc_min_a": 1.6e-3, "icc_max_a": 1.7e-3, "idd_max_a": 1e-7,
         "cm_below_vcc_min_v": 0.14, "cm_below_vcc_max_v": 0.15, "lim_unchecked": 0}
    f.update(figs or {})
    lines += [f"fig {k} {v}" for k, v in f.items()]
    lm = {"lv_vgs_vgd_vds": (1.0, "1.5"), "lv_vdb_vsb": (1.2, "1.6"),
          "hv_vgs_vgd_vds": (1.4, "3.0"), "hv_vdb_vsb": (1.3, "1.6"),
          "iso_well_forward": (-1.2, "0"), "npn_vce": (1.1, "1.5"), "npn_vbc": (0.25, "0.3"),
          "logic_outside_rails": (0.01, "0.1"), "unit_source_drain_min": (0.3, "-")}
    lm.update(lims or {})
    lines += [f"lim {k} {v[0]} {v[1]} v(node_{k})" for k, v in lm.items()]
    return "\n".join(lines) + "\n"


def power_log(lims=None, conv=64, unchecked=0):
    lim = {"lv_vgs_vgd_vds": 1.5, "lv_vdb_vsb": 1.6, "hv_vgs_vgd_vds": 3.0, "hv_vdb_vsb": 1.6,
           "iso_well_forward": 0.0, "npn_vce": 1.5, "npn_vbc": 0.3, "logic_outside_rails": 0.1}
    names = [p + n for p in ("pd_", "en_") for n in lim]
    lines = ["fig pd_codes 64", f"fig pd_converged {conv}", "fig en_swing_end_v 0.25",
             "fig en_icc_end_a 1.7e-3", "fig pd_icc_a 1e-4", f"fig lim_unchecked {unchecked}"]
    for n in names:
        worst = (lims or {}).get(n, 0.5 * lim[n.split("_", 1)[1]] - 0.5)
        lines.append(f"lim {n} {worst} {lim[n.split('_', 1)[1]]} v(x_{n})")
    return "\n".join(lines) + "\n"


class Summary(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.dir.cleanup()

    def write(self, name, text):
        p = os.path.join(self.dir.name, name)
        with open(p, "w") as f:
            f.write(text)
        return p

    def run_cli(self, *args):
        return subprocess.run([sys.executable, os.path.join(HERE, "pi_summary.py"), *args],
                              capture_output=True, text=True)

    def test_ideal_steps(self):
        ph = [37.0 + LSB * c for c in range(64)]
        m = ps.code_figures({c: [ph[c] % 360] + [0] * 8 + [1] for c in range(64)})
        self.assertAlmostEqual(m["inl_deg"], 0.0, places=9)
        self.assertAlmostEqual(m["dnl_deg"], 0.0, places=9)
        self.assertEqual(m["monotonic"], 1)
        self.assertAlmostEqual(m["total_deg"], 360.0, places=9)

    def test_known_bump(self):
        # one code 3 deg late: error +3 there, mean 3/64 removed -> INL 3 - 3/64;
        # its steps are LSB+3 and LSB-3 -> DNL 3
        ph = [LSB * c for c in range(64)]
        ph[20] += 3.0
        m = ps.code_figures({c: [ph[c] % 360] + [0] * 8 + [1] for c in range(64)})
        self.assertAlmostEqual(m["inl_deg"], 3.0 - 3.0 / 64, places=6)
        self.assertAlmostEqual(m["dnl_deg"], 3.0, places=6)
        self.assertAlmostEqual(m["minstep_deg"], LSB - 3.0, places=6)
        self.assertEqual(m["monotonic"], 1)

    def test_backward_step_and_sign(self):
        # code 40 a whole step early: step 39->40 is 0 and 40->41 twice an LSB
        ph = [LSB * c for c in range(64)]
        ph[40] -= LSB
        m = ps.code_figures({c: [ph[c] % 360] + [0] * 8 + [1] for c in range(64)})
        self.assertEqual(m["monotonic"], 0)
        self.assertAlmostEqual(m["maxstep_deg"], 2 * LSB, places=6)
        # phases running backwards (a swapped sign) are not monotonic
        back = [-LSB * c for c in range(64)]
        m = ps.code_figures({c: [back[c] % 360] + [0] * 8 + [1] for c in range(64)})
        self.assertEqual(m["monotonic"], 0)

    def test_failed_measure_not_monotonic(self):
        ph = [LSB * c for c in range(64)]
        ok = [1] * 64
        ok[5] = 0
        m = ps.code_figures({c: [ph[c] % 360] + [0] * 8 + [ok[c]] for c in range(64)})
        self.assertEqual(m["monotonic"], 0)

    def test_cli_good_and_least_margin_both_orders(self):
        ph = [10.0 + LSB * c + 0.5 * ((c % 16) / 16.0) for c in range(64)]
        # the least margin must be found wherever it sits in the file
        for lims in ({"npn_vbc": (0.29, "0.3"), "npn_vce": (1.45, "1.5")},
                     {"npn_vce": (1.49, "1.5"), "npn_vbc": (0.25, "0.3")}):
            tb = self.write("tb.log", tb_log(ph, lims=lims))
            r = self.run_cli(tb)
            self.assertEqual(r.returncode, 0, r.stderr)
            want = "npn_vbc" if lims["npn_vbc"][0] == 0.29 else "npn_vce"
            last = r.stdout.strip().splitlines()[-1]
            self.assertIn(want, last)
            self.assertIn("0.010", last)

    def test_power_least_margin(self):
        ph = [LSB * c for c in range(64)]
        tb = self.write("tb.log", tb_log(ph))
        pw = self.write("pw.log", power_log({"pd_lv_vdb_vsb": 1.58}))
        r = self.run_cli(tb, pw)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("pd_lv_vdb_vsb", r.stdout.strip().splitlines()[-1])
        self.assertIn("0.020", r.stdout.strip().splitlines()[-1])

    def test_vdd_current_magnitude(self):
        # the largest magnitude, whichever its sign and wherever it sits
        ph = [LSB * c for c in range(64)]
        for i, j in ((3, 40), (40, 3)):
            idd = [1e-7] * 64
            idd[i] = -5e-7
            idd[j] = 2e-7
            r = self.run_cli(self.write("tb.log", tb_log(ph, idd=idd)))
            self.assertEqual(r.returncode, 0, r.stderr)
            self.assertIn("idd_abs_max_ua 0.50", r.stdout)

    def test_hv_bulk_limit_margin(self):
        # an hv drain 1.58 V over its bulk is the least margin (0.020 V against 1.6 V), in
        # either log and wherever it sits; the between-terminals line has the 3.0 V limit
        ph = [LSB * c for c in range(64)]
        tb = self.write("tb.log", tb_log(ph, lims={"hv_vdb_vsb": (1.58, "1.6")}))
        r = self.run_cli(tb)
        self.assertEqual(r.returncode, 0, r.stderr)
        last = r.stdout.strip().splitlines()[-1]
        self.assertIn("hv_vdb_vsb", last)
        self.assertIn("0.020", last)
        self.assertIn("lim hv_vgs_vgd_vds worst 1.400 limit 3 margin 1.600", r.stdout)
        tb = self.write("tb.log", tb_log(ph))
        pw = self.write("pw.log", power_log({"en_hv_vdb_vsb": 1.59, "pd_hv_vdb_vsb": 1.5}))
        r = self.run_cli(tb, pw)
        self.assertEqual(r.returncode, 0, r.stderr)
        last = r.stdout.strip().splitlines()[-1]
        self.assertIn("en_hv_vdb_vsb", last)
        self.assertIn("0.010", last)

    def test_iso_well_margin_sign(self):
        # the isolation well's junction: worst -1.2 V (reverse) against 0 is a margin of
        # +1.2 V; a forward 0.05 V is a margin of -0.05 V and the least margin
        ph = [LSB * c for c in range(64)]
        r = self.run_cli(self.write("tb.log", tb_log(ph)))
        self.assertIn("lim iso_well_forward worst -1.200 limit 0 margin 1.200", r.stdout)
        r = self.run_cli(self.write("tb.log", tb_log(ph, lims={"iso_well_forward": (0.05, "0")})))
        self.assertEqual(r.returncode, 0, r.stderr)
        last = r.stdout.strip().splitlines()[-1]
        self.assertIn("-0.050", last)
        self.assertIn("iso_well_forward", last)

    def test_each_hv_and_iso_line_required(self):
        ph = [LSB * c for c in range(64)]
        for n in ("hv_vgs_vgd_vds", "hv_vdb_vsb", "iso_well_forward"):
            text = "\n".join(l for l in tb_log(ph).splitlines() if f"lim {n} " not in l)
            r = self.run_cli(self.write("tb.log", text))
            self.assertEqual(r.returncode, 1, n)
            self.assertIn(n, r.stderr)
            tb = self.write("tb.log", tb_log(ph))
            text = "\n".join(l for l in power_log().splitlines() if f"lim pd_{n} " not in l)
            r = self.run_cli(tb, self.write("pw.log", text))
            self.assertEqual(r.returncode, 1, n)
            self.assertIn("pd_" + n, r.stderr)

    def test_missing_row_fails(self):
        ph = [LSB * c for c in range(64)]
        tb = self.write("tb.log", tb_log(ph, drop_row=17))
        r = self.run_cli(tb)
        self.assertEqual(r.returncode, 1)
        self.assertIn("row 17", r.stderr)

    def test_garbled_number_fails(self):
        ph = [LSB * c for c in range(64)]
        text = tb_log(ph).replace("fig inl_deg", "fig inl_deg x", 1)
        text = text.replace("fig inl_deg x ", "fig inl_deg nan", 1)
        tb = self.write("tb.log", text)
        r = self.run_cli(tb)
        self.assertEqual(r.returncode, 1)

    def test_disagreeing_deck_figure_fails(self):
        ph = [LSB * c for c in range(64)]
        tb = self.write("tb.log", tb_log(ph, figs={"inl_deg": 2.0}))
        r = self.run_cli(tb)
        self.assertEqual(r.returncode, 1)
        self.assertIn("inl_deg", r.stderr)

    def test_check_never_ran_fails(self):
        ph = [LSB * c for c in range(64)]
        text = tb_log(ph).replace("v(node_hv_vdb_vsb)", "none")
        r = self.run_cli(self.write("tb.log", text))
        self.assertEqual(r.returncode, 1)
        self.assertIn("never ran", r.stderr)

    def test_missing_limit_and_files_fail(self):
        ph = [LSB * c for c in range(64)]
        text = "\n".join(l for l in tb_log(ph).splitlines() if "npn_vce" not in l)
        r = self.run_cli(self.write("tb.log", text))
        self.assertEqual(r.returncode, 1)
        r = self.run_cli(os.path.join(self.dir.name, "absent.log"))
        self.assertEqual(r.returncode, 1)
        r = self.run_cli(self.write("empty.log", ""))
        self.assertEqual(r.returncode, 1)

    def test_unchecked_limits_fail(self):
        ph = [LSB * c for c in range(64)]
        r = self.run_cli(self.write("tb.log", tb_log(ph, figs={"lim_unchecked": 2})))
        self.assertEqual(r.returncode, 1)
        self.assertIn("could not be evaluated", r.stderr)
        tb = self.write("tb.log", tb_log(ph))
        r = self.run_cli(tb, self.write("pw.log", power_log(unchecked=1)))
        self.assertEqual(r.returncode, 1)

    def test_power_down_not_converged_fails(self):
        ph = [LSB * c for c in range(64)]
        tb = self.write("tb.log", tb_log(ph))
        pw = self.write("pw.log", power_log(conv=63))
        r = self.run_cli(tb, pw)
        self.assertEqual(r.returncode, 1)
        self.assertIn("63 of 64", r.stderr)


def code_rows(phases, codes, ok=None):
    """The row lines of the listed codes, as a deck of one or more codes prints them."""
    ok = ok or {}
    return "".join(f"row {c} {phases[c] % 360:.6f} 0 0 0 0.25 0.5 0.15 0.00165 1e-07 "
                   f"{ok.get(c, 1)}\n" for c in codes)


class Codes(unittest.TestCase):
    """pi_summary.py --codes: the bench pi's figures from one log a code (or one for all)."""

    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.dir.cleanup()

    def logs(self, phases, groups, ok=None):
        paths = []
        for i, codes in enumerate(groups):
            p = os.path.join(self.dir.name, f"pi_{i}.log")
            with open(p, "w") as f:
                f.write("ngspice chatter\n" + code_rows(phases, codes, ok))
            paths.append(p)
        return paths

    def run_cli(self, *paths):
        return subprocess.run([sys.executable, os.path.join(HERE, "pi_summary.py"), "--codes",
                               *paths], capture_output=True, text=True)

    def figures(self, r):
        out = {}
        for line in r.stdout.splitlines():
            name, eq, value = line.split()
            self.assertEqual(eq, "=")
            out[name] = float(value)
        return out

    def test_known_bump_one_log_a_code(self):
        # code 20 3 deg late: INL 3 - 3/64, steps LSB-3 .. LSB+3, DNL 3, monotonic; the same
        # figures from 64 one-code logs (in any order) as from one log of all codes
        ph = [11.0 + LSB * c for c in range(64)]
        ph[20] += 3.0
        one = self.run_cli(*self.logs(ph, [[c] for c in reversed(range(64))]))
        self.assertEqual(one.returncode, 0, one.stderr)
        f = self.figures(one)
        self.assertAlmostEqual(f["inl_deg"], 3.0 - 3.0 / 64, places=3)
        self.assertAlmostEqual(f["dnl_deg"], 3.0, places=3)
        self.assertAlmostEqual(f["minstep_deg"], LSB - 3.0, places=3)
        self.assertAlmostEqual(f["maxstep_deg"], LSB + 3.0, places=3)
        self.assertEqual(f["monotonic"], 1)
        for k in ("inl_deg", "monotonic", "minstep_deg", "maxstep_deg", "dnl_deg"):
            self.assertIn(k, f)
        all_ = self.run_cli(*self.logs(ph, [range(64)]))
        self.assertEqual(all_.stdout, one.stdout)

    def test_backward_step_not_monotonic(self):
        ph = [LSB * c for c in range(64)]
        ph[40] -= 1.2 * LSB
        r = self.run_cli(*self.logs(ph, [range(32), range(32, 64)]))
        self.assertEqual(r.returncode, 0, r.stderr)
        f = self.figures(r)
        self.assertEqual(f["monotonic"], 0)
        self.assertLess(f["minstep_deg"], 0)

    def test_missing_code_fails(self):
        ph = [LSB * c for c in range(64)]
        r = self.run_cli(*self.logs(ph, [[c] for c in range(64) if c != 33]))
        self.assertEqual(r.returncode, 1)
        self.assertIn("row 33", r.stderr)
        self.assertEqual(r.stdout, "")

    def test_repeated_code_fails(self):
        ph = [LSB * c for c in range(64)]
        r = self.run_cli(*self.logs(ph, [range(64), [7]]))
        self.assertEqual(r.returncode, 1)
        self.assertIn("row 7 again", r.stderr)
        r = self.run_cli(*self.logs(ph, [list(range(64)) + [9]]))
        self.assertEqual(r.returncode, 1)
        self.assertIn("row 9 again", r.stderr)

    def test_failed_measure_fails(self):
        # a code whose crossing was not found (ok 0) fails the bench: no figure from it
        ph = [LSB * c for c in range(64)]
        r = self.run_cli(*self.logs(ph, [range(64)], ok={12: 0}))
        self.assertEqual(r.returncode, 1)
        self.assertIn("12", r.stderr)
        self.assertEqual(r.stdout, "")

    def test_garbled_missing_and_empty_fail(self):
        ph = [LSB * c for c in range(64)]
        paths = self.logs(ph, [range(64)])
        with open(paths[0]) as f:
            text = f.read()
        for bad in (text.replace("row 5 ", "row 5.5 ", 1), text.replace("row 6 ", "row 6 nan ", 1),
                    text.replace(" 0.00165 1e-07 1\n", " 0.00165 1\n", 1)):
            with open(paths[0], "w") as f:
                f.write(bad)
            r = self.run_cli(paths[0])
            self.assertEqual(r.returncode, 1, bad[:200])
        r = self.run_cli(os.path.join(self.dir.name, "absent.log"))
        self.assertEqual(r.returncode, 1)
        empty = os.path.join(self.dir.name, "empty.log")
        open(empty, "w").close()
        self.assertEqual(self.run_cli(empty).returncode, 1)
        r = subprocess.run([sys.executable, os.path.join(HERE, "pi_summary.py"), "--codes"],
                           capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)


if __name__ == "__main__":
    unittest.main()
