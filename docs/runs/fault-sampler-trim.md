# The fault sampler_trim_legs_swapped: its check, clean and patched

The fault (signoff/obrix.toml, tests/faults/sampler_trim_legs_swapped.patch): cml_sampler's
trim DAC cascodes with their collectors swapped (XQCP, fed by dacp, into mp; XQCN into mn).
Its command, `bash tests/sampler/trim_steps.sh`, checks that the input-referred offset rises
with every step of the trim code, 0 to 63, at typ (schematic; the sampler bench's circuit
with the master's and the slave's outputs joined, a DC sweep of the input at each code).

## The faults check

On commit 345071f (its tree; made on a clone as 528640f), from the clone's root, 2026-12-20 (8 cores, load average 3 to 8 from
other work), with a scratch copy of signoff/obrix.toml that keeps this [[fault]] alone
(build/cfg/obrix-sampler-fault.toml, not committed: the configuration's other fault
logic_swapped_vote has `fails = "spec:logic_failures"`, for which signoff runs the whole
spec check on the clean tree when the run holds no spec check, and its CTLE fault runs two
ngspice processes at once):

    signoff run build/cfg/obrix-sampler-fault.toml --only faults -j 2 -v

printed

    PASS  faults       1 of 1 items passed, 78 s
            pass sampler_trim_legs_swapped: the command exited with 1 and printed 'offset does not rise from code'
    SIGNOFF PARTIAL obrix (not signed off): 1 passed; not run: lock, logic, liberty, arcs, reference, spec, rebuilt, goals

78 s of wall time and 78 CPU s (74.8 user, 3.1 system) for the whole check. The command's
two runs, as signoff logged them (build/signoff/obrix/faults/):

| copy | trim_offset_mv at codes 0, 31, 32, 33, 63 | least step (code) | steps that do not rise | exit | trim_steps_cpu_s |
|---|---|---|---|---|---|
| clean | -65.2631 -1.9359 -0.0199 1.8943 62.8631 | 1.9142 (32 to 33) | 0 | 0 | 37.2 |
| patched | 65.2617 1.9341 0.0199 -1.8961 -62.8646 | -2.3450 (62 to 63) | 63 | 1 | 38.6 |

By hand before the commit, the same script on the clean tree and on a copy with the patch
applied: 33.6 and 33.9 CPU s, 34 s of wall time each, the same figures.

The script's step check has its own tests, `bash tests/sampler/test_trim_steps.sh`
(25 passed, 0 failed; a suite of tests/run.sh).

## What the row's bench does with the patch

`bash benches/sampler/run.sh typ DIR` (the nominal run, no mismatch) on a copy of 1a8ee5c
with the patch applied, 2026-12-20: the trim search kept every bit (0 ones of 8 at each trial
code 32, 48, 56, 60, 62, 63) and found code 63; the bisection of the offset at code 63 after
a run of zeros ended at the edge of its +-32 mV range (th_mv 31.875), and the bench exited 1
with "sampler figures: offset at code 63 (pre -0.15): the bisection ended at its range's
edge", printing no figure. 58.6 CPU s user, 1.7 system, 60 s of wall time. So
`fails = "spec:offset_after_trim"` would meet an error of the bench, which signoff does not
count as a catch, after rerunning its 36 runs.

## The cell with the preamplifier (2026-12-22)

The DAC's cascodes now take their current from the preamplifier's outputs xn and xp
(cells/cml_sampler.spice, Offset DAC), and the patch swaps those two collectors. The
command by hand, `bash tests/sampler/trim_steps.sh`, on the working tree of the commit that
brings the preamplifier (clean) and on a copy of it with the patch applied (`patch -p1`),
one after the other, 2026-12-22, schematic, typ:

| copy | trim_offset_mv at codes 0, 31, 32, 33, 63 | least step (code) | steps that do not rise | exit | trim_steps_cpu_s |
|---|---|---|---|---|---|
| clean | -59.9123 -1.6778 -0.0166 1.6426 57.4604 | 1.6163 (35 to 36) | 0 | 0 | 46.7 |
| patched | 59.9122 1.6751 0.0166 -1.6453 -57.4644 | -2.3994 (0 to 1) | 63 | 1 | 47.0 |

The steps are no longer equal: about 1.6 mV near code 32 and 2.4 mV at the ends, since the
preamplifier's pair takes up the DAC's current compressed. signoff's faults check of this
entry was not run by itself on this cell; the whole run of CI runs it.
