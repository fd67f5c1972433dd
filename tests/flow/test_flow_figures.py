#!/usr/bin/env python3
"""Tests of flow/flow_figures.py (the parser of the ORFS flow's reports) on the inputs in
tests/cases/flow/: two known-answer cases whose worst corner is the slow one for one check
and the fast one for the other (and the reverse in the second case), one with a negative
setup slack; and missing, garbled, inconsistent or unreadable inputs, each of which must
fail (exit 1) with its reason and print no figure. Last line: 'N passed, N failed'."""
import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
PARSER = os.path.join(ROOT, "flow", "flow_figures.py")
CASES = os.path.join(ROOT, "tests", "cases", "flow")

# case: expected stdout lines
GOOD = {
    # setup worst at slow (-0.25 against 1.1), hold worst at fast (0.062 against 0.31)
    "slow_worse": ["setup_slack_ns = -0.2500", "hold_slack_ns = 0.0620",
                   "route_violations = 3", "core_area_um2 = 40000.5000"],
    # setup worst at fast (0.35 against 1.4), hold worst at slow (0.045 against 0.2)
    "fast_worse": ["setup_slack_ns = 0.3500", "hold_slack_ns = 0.0450",
                   "route_violations = 0", "core_area_um2 = 2500"],
}
# case: a piece of the reason on stderr
BAD = {
    "disagree": "differs from the final report's finish__timing__setup__ws",
    "infinite": "is no path's slack",
    "garbled": "6_corner_slack.txt:4: not",
    "no_fast": "no setup at fast, hold at fast",
    "no_route": "5_2_route.json",
    "bad_json": "finish__design__core__area is 'N/A'",
    "truncated": "not JSON",
    "absent": "6_corner_slack.txt",   # a folder that does not exist
}


def run(case):
    d = os.path.join(CASES, case)
    return subprocess.run([sys.executable, PARSER, d, d], capture_output=True, text=True)


def main():
    passed = failed = 0

    def check(ok, what):
        nonlocal passed, failed
        print(("ok   " if ok else "FAIL ") + what)
        if ok:
            passed += 1
        else:
            failed += 1

    for case, want in GOOD.items():
        r = run(case)
        got = r.stdout.splitlines()
        check(r.returncode == 0 and got == want,
              f"{case}: exit {r.returncode}, {got} (want {want}) {r.stderr.strip()}")
    for case, reason in BAD.items():
        r = run(case)
        check(r.returncode == 1 and r.stdout == "" and reason in r.stderr,
              f"{case}: exit {r.returncode}, stdout {r.stdout!r}, stderr {r.stderr.strip()!r}")
    r = subprocess.run([sys.executable, PARSER], capture_output=True, text=True)
    check(r.returncode == 2 and r.stdout == "", f"no arguments: exit {r.returncode}")
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
