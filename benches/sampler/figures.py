#!/usr/bin/env python3
"""Figures of the sampler bench from its ngspice logs.

    figures.py [--found-only] [--ndec N] SEARCH_LOG STATE_LOG [STATE_LOG ...]

Reads the "SAMPLER ..." lines that benches/sampler/run.sh's decks echo: SEARCH_LOG is the
search session's (the trim search's six steps, the found code, its count of failed measures
and weak decisions, and the states of the offset steps that it solved, "SAMPLER state N
which W code C pre P"), and each STATE_LOG the session of one state's bisection, in the
order of those state lines ("SAMPLER threshold which W code C pre P th_mv T edge E", its own
counts). Prints, as "name = number": offset_after_trim_mv, trim_up_mv, trim_down_mv,
raw_offset_mv, trim_code, cal_fail, offset_at_0_mv, offset_at_63_mv,
hysteresis_after_trim_mv and weak_decisions (decisions read under 50 mV, every session).

vos is the input-referred offset: the sampler decides 1 when (d_p - d_n) + vos > 0. At each
code the threshold after a run of zeros (pre -0.15) and the one after a run of ones (pre
+0.15) give vos = -(th_zeros + th_ones) / 2 and the hysteresis (th_zeros - th_ones) / 2.
trim_up_mv = vos(63) - vos(32); trim_down_mv = |vos(0) - vos(32)|.

--ndec N: the decisions that each search step counts (the bench's NDEC; 8 when not given).
A step's count of ones outside 0..N is an error.

With --found-only (a mismatch sample's run, whose decks measure the offset at the found code
alone) only offset_after_trim_mv, trim_code, cal_fail, hysteresis_after_trim_mv,
and weak_decisions are printed, and a state at another code is an error.

Fails (exit 1, a message on stderr) when a log lacks its closing line, when the search log
lacks any of the six search steps or when a step's trial code or kept code does not follow
the binary search of docs/logic.md, when the states solved are not both presets at each
code that the run measures, when the state logs are not one a state in the same order with
one threshold each at that state, when a measure failed, or when a bisection ended at the
edge of its range (the threshold lies outside it).
"""
import re
import sys

STEP = re.compile(r"^SAMPLER search weight (\d+) trial (\S+) ones (\S+) (kept|cleared)\s*$")
CODE = re.compile(r"^SAMPLER code (\S+)\s*$")
STATE = re.compile(r"^SAMPLER state (\S+) which (\S+) code (\S+) pre (\S+)\s*$")
THRESH = re.compile(r"^SAMPLER threshold which (\S+) code (\S+) pre (\S+) th_mv (\S+) edge (\S+)\s*$")
FAIL = re.compile(r"^SAMPLER failed_measures (\S+) weak_decisions (\S+)\s*$")
WEIGHTS = [32, 16, 8, 4, 2, 1]
PRESETS = (-0.15, 0.15)


class BenchError(Exception):
    pass


def as_int(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: '{text}' is not a number")
    if value != int(value):
        raise BenchError(f"{what}: {text} is not a whole number")
    return int(value)


def as_float(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: '{text}' is not a number")
    if value != value or value in (float("inf"), float("-inf")):
        raise BenchError(f"{what}: {text} is not finite")
    return value


def as_pre(text, what):
    value = as_float(text, what)
    for p in PRESETS:
        if abs(value - p) < 1e-9:
            return p
    raise BenchError(f"{what}: {text} is not a preset of the bench ({PRESETS})")


def counts(fails, where):
    if len(fails) != 1:
        raise BenchError(f"{where}: {len(fails)} counts of failed measures, not one")
    if fails[0][0] != 0:
        raise BenchError(f"{where}: {fails[0][0]:g} measures failed")
    return fails[0][1]


def parse_search(lines, ndec):
    steps, codes, states, fails, done = [], [], [], [], False
    for raw in lines:
        line = raw.strip()
        if not line.startswith("SAMPLER"):
            continue
        if line == "SAMPLER done":
            done = True
        elif m := STEP.match(line):
            steps.append((int(m[1]), as_int(m[2], "trial code"), as_int(m[3], "ones"), m[4]))
        elif m := CODE.match(line):
            codes.append(as_int(m[1], "code"))
        elif m := STATE.match(line):
            states.append((as_int(m[1], "state number"), as_int(m[2], "state's code label"),
                           as_int(m[3], "state's code"), as_pre(m[4], "state's preset")))
        elif m := FAIL.match(line):
            fails.append((as_float(m[1], "failed measures"), as_float(m[2], "weak decisions")))
        else:
            raise BenchError(f"search log: unreadable line: {line}")
    if not done:
        raise BenchError("the search deck did not reach its end (no 'SAMPLER done')")
    weak = counts(fails, "search log")
    if [s[0] for s in steps] != WEIGHTS:
        raise BenchError(f"the search steps are {[s[0] for s in steps]}, not {WEIGHTS}")
    kept = 0
    for weight, trial, ones, verdict in steps:
        if trial != kept + weight:
            raise BenchError(f"step {weight}: trial {trial}, expected {kept + weight}")
        if not 0 <= ones <= ndec:
            raise BenchError(f"step {weight}: {ones} ones of {ndec} decisions")
        expect = "cleared" if ones > ndec - ones else "kept"
        if verdict != expect:
            raise BenchError(f"step {weight}: {ones} of {ndec} ones, {verdict}, expected {expect}")
        if verdict == "kept":
            kept = trial
    if codes != [kept]:
        raise BenchError(f"the deck's code {codes} is not the search's {kept}")
    return steps, kept, states, weak


def parse_state(lines, where):
    thresholds, fails, done = [], [], False
    for raw in lines:
        line = raw.strip()
        if not line.startswith("SAMPLER"):
            continue
        if line == "SAMPLER done":
            done = True
        elif m := THRESH.match(line):
            thresholds.append((as_int(m[1], "threshold's code label"), as_int(m[2], "threshold's code"),
                               as_pre(m[3], "threshold's preset"), as_float(m[4], "th_mv"),
                               as_float(m[5], "edge")))
        elif m := FAIL.match(line):
            fails.append((as_float(m[1], "failed measures"), as_float(m[2], "weak decisions")))
        else:
            raise BenchError(f"{where}: unreadable line: {line}")
    if not done:
        raise BenchError(f"{where}: the deck did not reach its end (no 'SAMPLER done')")
    weak = counts(fails, where)
    if len(thresholds) != 1:
        raise BenchError(f"{where}: {len(thresholds)} thresholds, not one")
    return thresholds[0], weak


def parse(logs, ndec=8, found_only=False):
    """Figures from the logs: logs[0] the search session's lines, logs[1:] each state
    session's, in the order of the search log's state lines."""
    if not logs:
        raise BenchError("no logs")
    steps, kept, states, weak = parse_search(logs[0], ndec)
    wanted = ((-1, kept),) if found_only else ((-1, kept), (32, 32), (63, 63), (0, 0))
    expect = [(which, code, pre) for which, code in wanted for pre in PRESETS]
    if [s[0] for s in states] != list(range(1, len(states) + 1)):
        raise BenchError(f"the states are numbered {[s[0] for s in states]}, not 1 to {len(states)}")
    if sorted(s[1:] for s in states) != sorted(expect):
        extra = sorted(set(s[1:] for s in states) - set(expect))
        raise BenchError(f"the search session solved the states {[s[1:] for s in states]}, not "
                         f"{expect}" + (f" (not measured in this run: {extra})" if extra else ""))
    if len(logs) - 1 != len(states):
        raise BenchError(f"{len(logs) - 1} state logs for {len(states)} states")
    th = {}
    for (n, which, code, pre), lines in zip(states, logs[1:]):
        (twhich, tcode, tpre, thmv, edge), w = parse_state(lines, f"state {n} log")
        if (twhich, tcode, tpre) != (which, code, pre):
            raise BenchError(f"state {n} log: threshold at which {twhich} code {tcode} pre {tpre}, "
                             f"not the state's which {which} code {code} pre {pre}")
        if edge != 0:
            raise BenchError(f"offset at code {code} (pre {pre}): the bisection ended at its range's edge")
        th[(which, pre)] = thmv
        weak += w
    vos = {w: -(th[(w, PRESETS[0])] + th[(w, PRESETS[1])]) / 2 for w, _ in wanted}
    hys = {w: (th[(w, PRESETS[0])] - th[(w, PRESETS[1])]) / 2 for w, _ in wanted}
    last = steps[-1]
    cal_fail = int((kept == 63 and last[2] <= ndec - last[2]) or
                   (kept == 0 and last[2] > ndec - last[2]))
    if found_only:
        return {
            "offset_after_trim_mv": abs(vos[-1]),
            "trim_code": kept,
            "cal_fail": cal_fail,
            "hysteresis_after_trim_mv": hys[-1],
            "weak_decisions": weak,
        }
    return {
        "offset_after_trim_mv": abs(vos[-1]),
        "trim_up_mv": vos[63] - vos[32],
        "trim_down_mv": abs(vos[0] - vos[32]),
        "raw_offset_mv": vos[32],
        "trim_code": kept,
        "cal_fail": cal_fail,
        "offset_at_0_mv": vos[0],
        "offset_at_63_mv": vos[63],
        "hysteresis_after_trim_mv": hys[-1],
        "weak_decisions": weak,
    }


def main(argv):
    args = argv[1:]
    found_only = bool(args) and args[0] == "--found-only"
    if found_only:
        args = args[1:]
    ndec = 8
    if args and args[0] == "--ndec":
        if len(args) < 2 or not args[1].isdigit() or int(args[1]) < 1:
            print("figures.py: --ndec needs a count of 1 or more", file=sys.stderr)
            return 2
        ndec = int(args[1])
        args = args[2:]
    if len(args) < 2 or any(a.startswith("--") for a in args):
        print("usage: figures.py [--found-only] [--ndec N] SEARCH_LOG STATE_LOG [STATE_LOG ...]", file=sys.stderr)
        return 2
    try:
        logs = []
        for path in args:
            with open(path, errors="replace") as f:
                logs.append(f.read().splitlines())
        figures = parse(logs, ndec=ndec, found_only=found_only)
    except OSError as e:
        print(f"sampler figures: {e}", file=sys.stderr)
        return 1
    except BenchError as e:
        print(f"sampler figures: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float):
            value += 0.0  # no negative zero
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
