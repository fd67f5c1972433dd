# phase_interp benches: ngspice `source` replaces the circuit

**What failed.** The device-limit block was first kept in one control file and read with
`source benches/phase_interp/pi_limits.ctl` after each analysis of the code loop. In a
three-code run of benches/phase_interp/phase_interp_tb.spice at slow (2026-12-19) every
`source` printed "bad syntax of line" and every limit stayed at its starting sentinel. With
the file wrapped in `.control` / `.endc`, a small scratch test deck (typ, 2026-12-19, not kept)
showed the cause.

**Cause.** ngspice reads a sourced file as a new input deck: its first line is the title of
a new circuit, which then replaces the circuit being simulated ("Circuit: * sourced control
script"), so the next analysis of the loop runs on an empty circuit.

**Fix.** The decks carry the block inline between the lines `* ---- begin pi_limits` and
`* ---- end pi_limits`; benches/phase_interp/inline_limits.py copies pi_limits.ctl there and
`inline_limits.py --check` fails when a copy differs. Two more traps met on the way:
`{$u}` is expanded in a `let` line but not in a `foreach` word list (there it became the
variable `u.u`), so the sixteen units are checked with one `let` line each; and a `let`
whose vector is missing keeps the old value, so every check first sets its sentinel (-99)
and counts a check left at it (`fig lim_unchecked`, which the summary fails when above 0).
