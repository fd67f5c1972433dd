#!/usr/bin/env python3
"""Figures of the sampler bench from its ngspice log.

Reads the "SAMPLER ..." lines that benches/sampler/run.sh's deck echoes and prints, as
"name = number": offset_after_trim_mv, trim_up_mv, trim_down_mv, raw_offset_mv,
trim_code, cal_fail, offset_at_0_mv, offset_at_63_mv, hysteresis_after_trim_mv,
weak_decisions (decisions read under 50 mV) and retried_steps (bisection transients that
stopped short and were run again with a 1 ps step, and a search whose first operating
point was not found and was started again from 1 mV of input).

vos is the input-referred offset: the sampler decides 1 when (d_p - d_n) + vos > 0.
trim_up_mv = vos(63) - vos(32); trim_down_mv = |vos(0) - vos(32)|.

With --found-only (a mismatch sample's run, whose deck measures the offset at the found code
alone) only offset_after_trim_mv, trim_code, cal_fail, hysteresis_after_trim_mv,
weak_decisions and retried_steps are printed, and an offset at another code is an error.

Fails (exit 1, a message on stderr) when the log lacks the closing line, any of the six
search steps or the four offsets, when a step's trial code or kept code does not follow
the binary search of docs/logic.md, when a measure failed, or when a bisection ended at
the edge of its range (the threshold lies outside it).
"""
import re
import sys

STEP = re.compile(r"^SAMPLER search weight (\d+) trial (\S+) ones (\S+) (kept|cleared)\s*$")
CODE = re.compile(r"^SAMPLER code (\S+)\s*$")
OFFS = re.compile(r"^SAMPLER offset (\S+) code (\S+) vos_mv (\S+) hysteresis_mv (\S+) edge (\S+)\s*$")
RETRY = re.compile(r"^SAMPLER retry code (\S+) pre (\S+) vid (\S+)\s*$")
FAIL = re.compile(r"^SAMPLER failed_measures (\S+) weak_decisions (\S+)\s*$")
WEIGHTS = [32, 16, 8, 4, 2, 1]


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


def parse(lines, ndec=8, found_only=False):
    steps, codes, offsets, fails, done, retries = [], [], {}, [], False, 0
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
        elif m := OFFS.match(line):
            which = as_int(m[1], "offset code label")
            if which in offsets:
                raise BenchError(f"offset at {which} printed twice")
            offsets[which] = (as_int(m[2], "offset code"), as_float(m[3], "vos_mv"),
                              as_float(m[5], "edge"), as_float(m[4], "hysteresis_mv"))
        elif RETRY.match(line) or line == "SAMPLER search start retried":
            retries += 1
        elif m := FAIL.match(line):
            fails.append((as_float(m[1], "failed measures"), as_float(m[2], "weak decisions")))
        else:
            raise BenchError(f"unreadable line: {line}")
    if not done:
        raise BenchError("the deck did not reach its end (no 'SAMPLER done')")
    if len(fails) != 1:
        raise BenchError("no count of failed measures")
    if fails[0][0] != 0:
        raise BenchError(f"{fails[0][0]:g} measures failed")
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
    wanted = ((-1, kept),) if found_only else ((-1, kept), (32, 32), (63, 63), (0, 0))
    extra = sorted(set(offsets) - {w for w, _ in wanted})
    if extra:
        raise BenchError(f"offsets measured at {extra}, which this run does not measure")
    for which, code in wanted:
        if which not in offsets:
            raise BenchError(f"no offset measured at {'the found code' if which < 0 else which}")
        if offsets[which][0] != code:
            raise BenchError(f"offset {which}: measured at code {offsets[which][0]}, not {code}")
        if offsets[which][2] != 0:
            raise BenchError(f"offset at code {code}: the bisection ended at its range's edge")
    last = steps[-1]
    cal_fail = int((kept == 63 and last[2] <= ndec - last[2]) or
                   (kept == 0 and last[2] > ndec - last[2]))
    vos = {w: offsets[w][1] for w in offsets}
    if found_only:
        return {
            "offset_after_trim_mv": abs(vos[-1]),
            "trim_code": kept,
            "cal_fail": cal_fail,
            "hysteresis_after_trim_mv": offsets[-1][3],
            "weak_decisions": fails[0][1],
            "retried_steps": retries,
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
        "hysteresis_after_trim_mv": offsets[-1][3],
        "weak_decisions": fails[0][1],
        "retried_steps": retries,
    }


def main(argv):
    found_only = len(argv) == 3 and argv[1] == "--found-only"
    if found_only:
        argv = [argv[0], argv[2]]
    if len(argv) != 2:
        print("usage: figures.py [--found-only] SAMPLER_LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[1], errors="replace") as f:
            figures = parse(f, found_only=found_only)
    except OSError as e:
        print(f"sampler figures: {e}", file=sys.stderr)
        return 1
    except BenchError as e:
        print(f"sampler figures: {argv[1]}: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float):
            value += 0.0  # no negative zero
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
