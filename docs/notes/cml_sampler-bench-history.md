# sampler bench: operating points and the sampler's memory in a trim search

**What failed.** Three drafts of the sampler bench (benches/sampler/run.sh, typ,
schematic, no mismatch, 2026-12-19):
1. Every step (search and bisection) a fresh transient from its own operating point with
   the input at zero or at the bisected input: the operating
   point needed gmin stepping at every step and failed at one ("Transient op failed,
   timestep too small", then 8 failed measures), and the search ended at code 29 for a
   sampler with no mismatch, whose offset at code 32 is zero by symmetry.
2. One continuous transient for everything, the code and input changed at pauses
   (`stop when`, `alter`, `resume`): the bisection found the threshold at
   code 31 and at code 32 both within 0.125 mV of zero input, where one code is about
   2 mV.
3. Bisection steps from operating points preset at +-50 mV (as benches/cml_sampler/
   offset.spice does): at slow, code 63, nine operating points failed.

**Cause.** (1) With the bias on, the operating point of a clocked CML latch is that of a
half-clocked latch: its capacitor-coupled clock leaves both clock pairs balanced, the
slave's loop gain is about 3 and the master's above 1 at typ, so the DC solution is not
unique; at zero input Newton's iteration lands on a latched or a metastable state, and a
latched operating point heats one side of the master (docs/notes/cml_sampler-thermal-
memory.md) for the whole transient. (2) In a continuous transient with no noise, a run of
identical decisions heats the transistors that make them; a bisection's first steps are
all on one side, so by its last steps the threshold has moved toward the input (the
self-heating hysteresis, several mV). (3) In DC the clock gating passes about half the
DAC current to the master outputs, so at code 63 the DC offset nearly cancels a -50 mV
preset: the latch's operating point is metastable again.

**Fix.** The bench now
- runs the trim search as the lane's calibration does it: one continuous transient from
  the operating point at code 32 with the input at zero, then 16 clock periods, then each
  of the six steps (code applied, two decisions flushed, eight counted), as the
  sequencer's steps follow one another on the chip;
- measures every offset as offset.spice does, but from presets of +-150 mV, which
  dominate the DAC's DC effect at every code: each bisection step is a fresh transient
  from its own operating point at the preset (a latched, unique DC state, as after a long
  run of that bit), the input steps to the bisected value 60 ps before the sampling edge,
  and q is read 110 ps after it; the offset is the mean of the thresholds after a run of
  zeros and a run of ones, the hysteresis half their difference.
The same run at slow then had no failed measure (by hand, the bench as it then stood): trim up 55.0 mV,
down 57.5 mV, hysteresis 6.9 mV at code 32.

**Later.** In a signoff run at typ (2026-12-19, recorded in "Sampler bench at the four corners") sample 8's first
operating point, at code 32 with the input at zero, was not found ("Transient op failed,
timestep too small"); the search then ran on an empty plot and 48 measures failed, which
failed the run, as it must. The same sample by hand (`benches/sampler/run.sh typ RUNDIR 8`) reproduced it. The
bench now starts that transient again with 1 mV of input for its first 20 ps when the
first one gives no plot, which picks one of the half-clocked latches' states; sample 8
then found code 31 with 0.5 mV left (the same command). Such a restart, like a bisection step
run again with a 1 ps time step after "timestep too small" (fast, nominal, in the
signoff run of fast recorded there), is counted in the figure retried_steps.
