#!/usr/bin/env python3
"""Tests of pi_bench.sh's deck builder (pi_deck) and of its checks that need no simulator:
python3 benches/phase_interp/test_pi_bench.py"""
import os
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCH = os.path.join(HERE, "pi_bench.sh")
TB = os.path.join(HERE, "phase_interp_tb.spice")


def deck(tb, out):
    """pi_deck run from a shell that sources pi_bench.sh (which then runs nothing)."""
    e = dict(os.environ, PI_TB=tb, SIGNOFF_HEADER="/x/header.spice", SIGNOFF_NETLIST="/x/net.spice")
    cmd = f'source "{BENCH}" && pi_deck "{out}"'
    return subprocess.run(["bash", "-c", cmd], capture_output=True, text=True, env=e)


class Deck(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.out = os.path.join(self.dir.name, "pi.cir")

    def tearDown(self):
        self.dir.cleanup()

    def test_settings_and_includes_replaced(self):
        r = deck(TB, self.out)
        self.assertEqual(r.returncode, 0, r.stderr)
        with open(self.out) as f:
            lines = f.read().splitlines()
        for want in (".include /x/header.spice", ".include /x/net.spice", "let code_first = 0",
                     "let ncode = 64", "let lim_on = 0"):
            self.assertIn(want, lines)
        for gone in (".include header.spice", ".include cells/phase_interp.spice",
                     "let lim_on = 1"):
            self.assertNotIn(gone, lines)
        # the other cells stay the project's schematics
        self.assertIn(".include cells/clk_buf.spice", lines)
        self.assertIn(".include cells/cml_sampler.spice", lines)

    def test_changed_deck_fails(self):
        # a deck whose settings or includes moved is refused, not run with stale settings
        with open(TB) as f:
            text = f.read()
        for old, new in (("let lim_on = 1\n", "let lim_on=1\n"),
                         (".include header.spice\n", ""),
                         (".include cells/phase_interp.spice\n",
                          ".include cells/phase_interp.spice\n.include cells/phase_interp.spice\n")):
            self.assertIn(old, text)
            bad = os.path.join(self.dir.name, "tb.spice")
            with open(bad, "w") as f:
                f.write(text.replace(old, new, 1))
            r = deck(bad, self.out)
            self.assertNotEqual(r.returncode, 0, old)
            self.assertIn("not one", r.stderr)

    def test_missing_environment_fails(self):
        e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        r = subprocess.run(["bash", BENCH], capture_output=True, text=True, env=e)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", r.stderr)

    def test_failed_run_fails(self):
        # a header that ngspice can't read: the run fails, the bench exits 1 and prints no
        # figure (here on a stand-in for ngspice that fails as ngspice does)
        fake = os.path.join(self.dir.name, "bin")
        os.makedirs(fake)
        with open(os.path.join(fake, "ngspice"), "w") as f:
            f.write("#!/bin/sh\necho 'Error: Could not find include file header.spice'\nexit 1\n")
        os.chmod(os.path.join(fake, "ngspice"), 0o755)
        work = os.path.join(self.dir.name, "work")
        e = dict(os.environ, SIGNOFF_HEADER=TB, SIGNOFF_NETLIST=TB, SIGNOFF_DIR=work,
                 PATH=fake + os.pathsep + os.environ["PATH"], PDK_ROOT=self.dir.name)
        r = subprocess.run(["bash", BENCH], capture_output=True, text=True, env=e)
        self.assertEqual(r.returncode, 1)
        self.assertIn("ngspice failed", r.stderr)
        self.assertNotIn("inl_deg", r.stdout)

    def test_unmeasured_code_fails(self):
        # ngspice exits 0 but a code's crossing was not found (ok 0): no figure, exit 1
        fake = os.path.join(self.dir.name, "bin")
        os.makedirs(fake)
        rows = "".join(f"row {c} {5.625 * c} 0 0 0 0.25 0.5 0.15 0.00165 1e-07 {0 if c == 9 else 1}\\n"
                       for c in range(64))
        with open(os.path.join(fake, "ngspice"), "w") as f:
            f.write(f"#!/bin/sh\nprintf '{rows}'\nexit 0\n")
        os.chmod(os.path.join(fake, "ngspice"), 0o755)
        work = os.path.join(self.dir.name, "work")
        e = dict(os.environ, SIGNOFF_HEADER=TB, SIGNOFF_NETLIST=TB, SIGNOFF_DIR=work,
                 PATH=fake + os.pathsep + os.environ["PATH"], PDK_ROOT=self.dir.name)
        r = subprocess.run(["bash", BENCH], capture_output=True, text=True, env=e)
        self.assertEqual(r.returncode, 1, r.stdout + r.stderr)
        self.assertIn("code(s) 9", r.stderr)
        self.assertNotIn("inl_deg", r.stdout)
        # the same rows all measured give the figures (ideal steps: INL 0, monotonic)
        with open(os.path.join(fake, "ngspice"), "w") as f:
            f.write("#!/bin/sh\nprintf '" + rows.replace(" 0\\n", " 1\\n") + "'\nexit 0\n")
        r = subprocess.run(["bash", BENCH], capture_output=True, text=True, env=e)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("inl_deg = 0.0000", r.stdout)
        self.assertIn("monotonic = 1", r.stdout)
        self.assertIn("pi_cpu_s = ", r.stdout)


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_num(s):
    """A SPICE number as the deck writes it (125p, 4p, 1.5)."""
    if s and s[-1] in SI:
        return float(s[:-1]) * SI[s[-1]]
    return float(s)


def clock_fields(line):
    """The clock instance line: its nets and subcircuit, and its parameters as numbers
    (an expression in braces kept as text)."""
    words = line.split()
    params = {}
    for w in words[6:]:
        k, v = w.split("=", 1)
        params[k] = v if v.startswith("{") else spice_num(v)
    return words[:6], params


class ClockAndSteps(unittest.TestCase):
    """The deck drives the interpolator from the lane's own clock source and times each code
    as bench blocks does, at half its largest step (the deck's run settings say why)."""

    def setUp(self):
        with open(TB) as f:
            self.lines = f.read().splitlines()

    def test_clock_is_the_lanes_source(self):
        ROOT = os.path.dirname(os.path.dirname(HERE))
        tb = os.path.join(ROOT, "benches", "parts", "timebase.sh")
        r = subprocess.run(["bash", "-c", f'source "{tb}" && tb_clocks 0'],
                           capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stderr)
        nets, want = clock_fields(r.stdout.strip())
        self.assertEqual(nets[1:5], ["cki_p", "cki_n", "ckq_p", "ckq_n"])
        mine = [l for l in self.lines if l.startswith("xclk ")]
        self.assertEqual(len(mine), 1, mine)
        got_nets, got = clock_fields(mine[0])
        self.assertEqual(got_nets, ["xclk", "i_p", "i_n", "q_p", "q_n", nets[5]])
        self.assertEqual(got, want)
        self.assertIn(".include benches/parts/clocks.spice", self.lines)

    def test_run_settings_as_bench_blocks(self):
        ROOT = os.path.dirname(os.path.dirname(HERE))
        with open(os.path.join(ROOT, "benches", "blocks", "run.sh")) as f:
            blk = {}
            for l in f:
                if l.startswith("BLOCKS_PI_") and "=" in l:
                    k, v = l.split("#")[0].strip().split("=", 1)
                    blk[k] = v
        let = {}
        for l in self.lines:
            w = l.split()
            if len(w) == 4 and w[0] == "let" and w[2] == "=":
                let[w[1]] = w[3]
        self.assertEqual(let["t0"], blk["BLOCKS_PI_T0"] + "*per")
        self.assertEqual(let["tstop"], blk["BLOCKS_PI_STOP"] + "*per")
        self.assertEqual(let["nx"], blk["BLOCKS_PI_NX"])
        # half bench blocks' largest step (the deck's run settings say why)
        self.assertAlmostEqual(spice_num(let["tmx"]), float(blk["BLOCKS_PI_TMAX"]) / 2, delta=1e-18)
        self.assertIn("  tran 1p $&tstop 0 $&tmx", self.lines)
        # each code's operating point straight to gmin stepping, before the control block
        self.assertLess(self.lines.index(".option noopiter"), self.lines.index(".control"))
        # the averages over one whole period, the last one simulated
        self.assertIn("let tw = tstop - per", self.lines)
        for l in self.lines:
            if l.strip().startswith("meas tran") and (" avg " in l or " max " in l or " min " in l):
                self.assertIn("from=tw to=tstop", l)


if __name__ == "__main__":
    unittest.main()
