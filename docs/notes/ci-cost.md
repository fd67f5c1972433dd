# CI: the whole signoff run takes longer than the 45 minutes it must stay within

**What failed.** `.ci/run` on a clean clone of 8f35f31 with an empty HOME (started 10:54 UTC on
2026-12-19, 8 cores) passed its build and tests (452 passed, 0 failed) in a few minutes, and
then `signoff run signoff/obrix.toml` ran every bench at once: the load stood at 30 to 35
for half an hour. A later whole run of `.ci/run` on 5f25a73 (that commit, a note, a pending
row and a refactor of obrix-meas bits) passed in 5980 s; the limit was then 3600 s, and is
now 45 minutes (2700 s).

**Cause.** CPU, not wall time, sets it. The project's benches ask for far more CPU seconds a
whole run than 8 cores give in an hour, and the slow corner costs most:
- bench `blocks` costs about 950 to 1030 CPU s a corner at typ and fast (machine idle) and
  4730 at slow (a scratch run of 2026-12-19, folder not kept, machine loaded by four other workers: fe 756,
  noise 782, pulse 552, interpolator 1920, offsets 701, saturation 20). At slow (100 C) every
  one of its operating points needs gmin or source stepping, 10 to 25 CPU s each, because
  ngspice's plain Newton iteration gives NaN in the npn13G2's thermal model above about
  73 C (docs/notes/blocks-power-down-op.md, "Why every op at slow needs stepping"). It runs
  at four corners as its own bench and again inside each of the six lane runs (the lane
  trains its codes from it);
- the fault ctle_top_bit_cap reran bench blocks whole at four corners;
- the lane's clocked run, about 1300 CPU s a run on an idle machine (cpu_s_per_bit_run
  2.62), six runs; the deserialiser bench, four corners; the sampler bench, 36 runs of about
  90 CPU s at typ.

**Attempts** (each with its run):
1. The fault ctle_top_bit_cap is checked by its row's own measurement at the top code alone
   at every corner (tests/blocks/boost_corners.sh: one settle deck and one AC deck a corner,
   54 s of wall time and 103 CPU s for the four corners on a loaded machine; it gives 18.02,
   15.63, 17.67 and 19.93 dB clean and 14.78, 13.55, 15.13 and 15.33 dB with the patch), in
   place of bench blocks whole at four corners (about 8000 to 10000 CPU s). Made, and
   replaced by attempt 4 (the script is gone).
2. The lane's training runs the front end's AC and noise decks at the lane's boost code 7
   alone (BLOCKS_TRAIN, benches/blocks/run.sh); at slow that leaves out 14 decks of about
   1250 CPU s of the 4730. At typ it gave the same codes and model figures as the full bench
   (a scratch run, folder not kept; its blocks/figures.txt: jtol 0.75 UIpp, model_margin 197.4 mV, trims 31).
   Made.
3. Faster operating points at slow, tried on the interpolator's deck at slow, op alone
   (scratch decks, not kept): `.option itl1=400`, `noopiter`, gminfactor = 100, gmin = 1e-9 with
   rshunt = 1e7, `.ic` in place of `.nodeset`: 5.8 to 38 CPU s, every one still stepping (16
   CPU s as the bench runs it); the offset bisection's nine transients from one operating
   point with `uic` and `.ic` of every node (a scratch deck, not kept): "Timestep too small" at the first
   time point (the devices' internal nodes start at 0). Not made.
4. The fault ctle_top_bit_cap by a property of the CTLE that no row states. Attempt 1's
   check read the row ctle_boost's min from the limits file and compared its own figure with
   it: a judge of a row, which is signoff's alone. Its check is now that the boost at 8 GHz
   rises with every step of the boost code, 0 to 7, at typ (tests/blocks/boost_steps.sh:
   bench blocks' front-end decks, one settle deck and one AC deck a code, two ngspice
   processes at once; the step check tests/blocks/boost_steps.awk, tested in
   tests/blocks/run.sh). Schematic, `bash tests/blocks/boost_steps.sh` on 2026-12-19, in
   the working tree (the CTLE as committed in 49ea9c7) and in copies of it with a patch
   applied (`patch -p1 < tests/faults/NAME.patch`):

   | tree | boost at codes 0 .. 7, dB | least step, dB | exit | CPU s | wall |
   |---|---|---|---|---|---|
   | clean (two runs) | 1.97 7.19 11.04 13.51 15.37 16.56 17.47 18.11 | 0.64 (6 to 7) | 0 | 139, 146 | 108 s, 77 s |
   | ctle_quarter_degen_cap (the fault) | 1.42 6.74 10.72 13.28 5.79 10.01 12.97 14.88 | -7.49 (3 to 4) | 1 | 148 | 118 s |
   | ctle_half_degen_cap (not a registered fault) | 1.75 7.02 10.92 13.42 10.60 13.28 15.19 16.45 | -2.82 (3 to 4) | 1 | 131 | 99 s |

   One corner, since the slip is structural: the three bits switch one, two and four units
   of degeneration capacitance, each with its switch scaled alike, and every corner scales
   all the units alike, so a top bit of fewer than three units gives code 4 less capacitance
   than code 3 at every corner (typ alone was run). Its cost is of the order of attempt 1's
   (103 CPU s for four corners of two decks), on a machine loaded by other simulations (load
   average about 10 on 8 cores). Made.
5. The deserialiser bench with KLU (`.option klu noopiter`): the same waveforms, errors and
   energy as the default solver, in about 0.6 of its CPU time at typ on 4 words (533 CPU s
   before, 304 to 358 after); the whole bench through `signoff sim` 1114 CPU s at typ and
   1111 at slow_cold (21 minutes each), against 1821 and 1947 (31 and 35 minutes) with the
   default solver, with the same errors (0 of 2048), energies and output levels
   (docs/runs/deser.md, "KLU"; slow and fast not run). The lane bench runs the same script
   on 4 words for its energy share, so each of its runs gains as much (not run). The time is
   then nine tenths the devices' evaluation; a 50 ps cap on the step in place of 20 ps saved
   a further sixth but moved the word clock's edges by 2 ps, and was not kept. Made.
6. Where the sampler bench's time goes (measured only; nothing changed). Its deck at typ,
   no mismatch, written by `OBRIX_SAMPLER_DECK_ONLY=1 bash benches/sampler/run.sh typ DIR`
   on 2026-12-20 (cells/cml_sampler.spice of the working tree, edits not yet committed) and
   run by hand with `rusage all` added after the trim search and at the end: 144 CPU s on a
   machine with a load average of 6 to 8. The trim search (one transient, 1952 time points;
   the "Too many iterations without convergence" printed at its first pause is left over from
   the operating point's first Newton try, which gmin stepping then solved: no step is
   retried, attempt 13) 17.5 s; the 70 bisection steps 129 s, each a fresh operating point and a
   0.62 ns transient. Of the whole run's 145 s of analysis, the 71 operating points take
   about 51 s (25060 Newton iterations, some 350 an op, each op ending in dynamic gmin
   stepping) and the transients 94 s (41858 iterations at 11612 time points); 123 s of the
   145 are the devices' load, 13 s factoring and solving (sparse solver). The bisection
   transients are set by the 5 ps step cap (0.62 ns / 5 ps = 124 of their about 138 time
   points each). So a cheaper run must do fewer or cheaper operating points and steps
   (fewer bisection steps, or an op that needs no gmin stepping); KLU can save at most the
   13 s, and an HBT operating point can fail under it.
7. The sampler bench's mismatch samples measure the offset at the found code alone
   (benches/sampler/run.sh: a run whose header loads the kit's _mismatch sections skips the
   bisections at codes 32, 63 and 0, 54 of the 70 bisection steps of attempt 6, and
   benches/sampler/figures.py --found-only prints the figures of that run). Only the
   offset at the found code is judged for a sample (row offset_after_trim); the trim range
   rows are the nominal run's, which still measures all four codes. `signoff sim
   signoff/obrix.toml sampler --corner typ --samples 2 -j 3` on 2026-12-20: 228 CPU s of user
   time for the nominal run and two samples, 144 s wall (so about 40 CPU s a sample against
   the nominal run's 144); signoff runs 32 samples in a whole run, so about 3300 CPU s less.
   Made.
8. The lane's clocked run compares its 272 bits from 4.5 ns after the dividers' reset falls
   instead of 10.5 ns (the energy still from 10.5 ns, when the demultiplexers' currents have
   settled), so the run is 24.2 ns long instead of 30.2 ns: a fifth of its CPU time, about
   250 CPU s of the 1226 that the clocked run took at typ (docs/runs/lane-window.md, with its
   check on the same waveforms: 0 wrong bits either way at typ). Made.
9. How signoff spends the cores (read from its run order, not timed): `signoff run` hands out
   the runs of every row's bench, corner and sample in the order of the rows in the locked
   limits, eight at a time (its -j, the machine's cores): the six lane runs and two of bench
   blocks first, then the other blocks, the sampler's 36 runs, the deserialiser bench's four
   corners and the logic. The deserialiser bench's corners therefore start last, and its
   about 1100 CPU s a corner (attempt 5) set the tail of the run, while each lane run's
   own bench blocks (up to four ngspice processes at once) loads the machine beyond its
   eight cores early on. The cuts of attempts 7 and 8 bring that tail forward.

10. A larger step cap for the lane's clocked run (measured; not made). The run of 81672c6 at
   typ has 5957 time points over its 24.2 ns, about 4 ps apart: the 5 ps cap, not the
   circuit's edges, sets most steps, so a larger cap would cut the run's 950 CPU s. Its deck
   (lane.cir of that run's folder, the stress .save left out) run again by hand on
   2026-12-20 with the cap at 10 ps (typ), 8 ps (typ, fast) and 7 ps (typ): every one stopped
   with "Timestep too small" at xlane.xcweo.xq6 (an npn13G2 of the edge-odd word clock's
   converter) after "The temperature limiting function received NaN", 2.48 ns (10 ps), 3.10
   ns (7 ps), 4.23 ns (8 ps, typ) and 3.03 ns (8 ps, fast) into the run, where 5 ps runs to
   the end. The cap stays 5 ps (benches/lane/run.sh, "Time step").
11. The lane's settle runs with a 400 ps step cap instead of 100 ps (tried; not made). The
   settle run (80 ns, clocks still) of 81672c6 run again by hand at typ and slow_cold on
   2026-12-20 with the cap at 400 ps: 54 and 63 CPU s instead of 118 and about 122; its last
   point, which becomes the .nodeset of the run that follows, moved no node by more than
   0.54 mV (typ, 0.50 at slow_cold) and the vcc current by 0.11 %. But in the whole signoff
   run on 2d7e371, which had the 400 ps cap, the settle runs of both typ mismatch samples
   stopped with "Timestep too small" at xlane.xsee.xqmd1 (an npn13G2 of an edge sampler):
   seed 2's cal settle run 27.9 ns in (its power-down operating point had needed source
   stepping) and seed 1's settle run for its clocked run 33.2 ns in, where the 100 ps cap
   had run to the end on 81672c6. The cap is 100 ps again (docs/runs/signoff-2d7e371.md).
12. The lane trains on committed parameter files (made). The lane's training ran bench blocks
   at its own corner or sample inside each of the six lane runs (1485 to 1639 CPU s each on
   81672c6, about 9300 CPU s a whole run, and the first 13 to 15 minutes of every lane
   run), although bench blocks runs at the same four corners as its own bench. Now bench
   blocks' parameter file of each corner is committed as model/params/CORNER.params (made by
   `make model-params`: benches/blocks/make_params.sh runs bench blocks through `signoff sim`
   at every corner and copies the file unchanged), the lane's model trains on it (about 40
   CPU s), and bench blocks in every whole run prints params_changed_lines, the lines in
   which its fresh file differs from the committed one (benches/blocks/params_current.awk,
   tested in tests/blocks/run.sh), which the project's row model_params_current holds to 0.
   So the lane's model has the parameters of the same run's block simulations at its corner,
   and a change of a block that leaves the committed file stale fails that row until the
   file is made again and committed. A mismatch sample now trains on the typical corner's
   nominal file with its own samplers' offsets from its calibration scan, as before; the
   block decks that its training ran with the kit's mismatch drew the mismatch of their own
   elements, not of the lane's (a sample's devices draw in the deck's element order), so
   neither those figures nor the nominal ones are the sample's own interpolator or front
   end; the sample's model now uses the nominal ones. BLOCKS_TRAIN (the training's subset of
   bench blocks) goes with it.

13. The sampler bench's bisections each start from one operating point a state (made;
   benches/sampler/run.sh, "Sessions"). The steps of one bisection share their state at
   t = 0, since their input differs only from 430 ps on. The search session now solves each
   state once after the trim search (an op written as an ascii raw file: two states in a
   sample, eight in the nominal run). Each state's bisection runs in its own ngspice session,
   the same deck with that state as its .nodeset and the npn13G2 of the off rule started off,
   so each step's op takes 8 Newton iterations instead of about 400 with dynamic gmin
   stepping; the steps' transients also save q alone (the old deck's `delete all` had
   dropped its .save, so every bisection transient kept all 807 vectors). Every run checks
   each state session's element listing (with its drawn mismatch values) against the search
   session's, and its op against the search session's within twice ngspice's convergence
   tolerance (benches/sampler/same_state.py, tested in tests/sampler/test_sampler.py).
   Schematic, 2026-12-20: `signoff sim signoff/obrix.toml sampler --corner typ --samples 2
   -j 2` took 201 CPU s before and 136 to 168 after (three runs on a shared machine), with
   every figure and all 102 bisection decisions the same; `--corner slow --samples 0 -j 1`
   135 before and 79 to 82 after, the same figures. Side by side by hand: nominal typ 103 to
   81 and 131 to 101, slow 171 to 96, typ samples 33 to 27.5 and 29 to 25, the same figures.
   slow_cold and slow with two samples passed every check (not compared with the old bench);
   fast was not run. About 300 CPU s less of a whole run's sampler runs (an estimate from
   these runs). KLU in a state session saved 3 % and was not kept.

14. Bench blocks' offset searches from one operating point each (made; benches/blocks/run.sh,
   blocks_offset): every search deck first solves its op once at its pre-level (deck
   off_K_op, from off.nodeset), and its nine steps start from that solution's .nodeset with
   the HBT off rule. The steps then converge by Newton (45 of 54 used gmin stepping before),
   with identical thresholds and offset.fig at typ and slow. Offsets at typ 315 to 245 CPU
   s, the two runs side by side (`signoff sim signoff/obrix.toml blocks --corner typ
   --samples 0 -j 1` before and after, 2026-12-20; docs/runs/blocks.md "Cheaper decks").
15. Bench blocks' pulse decks at a 3 ps largest step instead of 2 ps (tried; not made): the
   pulses within 0.23 % of the peak at typ and 0.19 % at slow, the same trained codes, 100
   CPU s less a corner; but jtol_1mhz_uipp moved from 0.75 to 0.71875 at typ and
   model_margin_mv by 1.0 mV at typ (0.6 at slow), which the lane's model_agreement (19.1 %
   at typ against its 20 %) compares; 4 ps moved the trained data code by 2. 2 ps stays
   (same record).
16. Bench blocks' front end from one settle deck at boost 7 instead of eight (made): with the
   HBT off rule, every code's AC, noise and pulse op converged by Newton at typ, slow,
   slow_cold and fast, with identical fe_ac.fig and noise and the pulse ops within 3.6 uV
   (same record). 108 to 15 CPU s at typ. With attempts 14 and 16 bench blocks costs about
   170 CPU s less a corner (12 %); the interpolator's 64 operating points and transients,
   about 600 CPU s, are now half of it.

17. The deserialiser bench's time step capped at 40 ps instead of 20 ps (made; `.tran 20p T 0
   40p`; the print step and the written 20 ps grid are unchanged). Where its time went (4
   words at typ, `rusage all`, 2026-12-20): 1563 time points and 6287 Newton iterations; 772
   steps at the 20 ps cap, and about 490 points added after the corners of the sources'
   linear edges, which ngspice takes as breakpoints; the truncation error never asked for
   less than 20 ps. The whole bench at 40 ps through `signoff sim signoff/obrix.toml deser
   --corner CORNER --samples 0 --out FOLDER -j 1`, beside the 20 ps deck run by hand on the
   same header, 2026-12-20: 0 of 2048 bits wrong and the same output levels at typ and
   slow_cold; energy +0.06 % and -0.16 %; the read instants (ckw's falling crossings) within
   0.6 ps; 1014 against 1252 CPU s at typ and 932 against 1204 at slow_cold, a fifth less
   (about 1000 CPU s over a whole run's four corners). Not kept: the same edges from B
   sources' `pwl(time)` (no breakpoints; read instants 1.3 ps later at slow_cold), a 30 ps
   cap (energy -0.48 % at slow_cold), tighter trtol or chgtol, looser vntol and abstol.
   docs/runs/deser.md, "Step cap". slow and fast not run with the cap before the whole run.

18. The mismatch samples' calibration scan shorter (written, not made): the transmitter idles
   in the run "cal", so its clocks could start at 0.2 ns instead of 2.2 ns, and the scan
   could cover codes 12 to 52 instead of 8 to 56 (the flips of both samples of 81672c6 lay
   between 25 and 45): a transient of 11.45 ns instead of 15.45, about 180 CPU s less a
   sample. Not made: the flips move with the conditions of the scan (seed 1's edge
   samplers' flips moved by one code, 38 45 to 39 46, when the scan's data and edge codes
   went from 11 and 27 to 13 and 29: docs/runs/signoff-f27e4e8.md), so a scan that starts
   earlier and with a shorter run of 0s before the flips may move them too, and no run
   checked it.

19. The interpolator's own bench `pi` (signoff/phase_interp.toml, benches/phase_interp/pi_bench.sh)
   from a session a code, each code's operating point from its predecessor's (tried; not
   made). Each session ran one code's transient from a .nodeset and then carried its
   operating point on to the next code (a DC sweep moving the code pins from this code's
   levels to the next one's, each point from the one before), so that the next session's
   .nodeset held the next code's own logic levels and analog state, with the npn13G2 of the
   off rule started off. On the bench's deck (the lane's data-clock load: the two
   samplers as instances), typ, schematic of 8ad9352, 2026-12-20 (scratch runs, folders not
   kept): code 6's operating point from code 5's state so carried still went into dynamic
   gmin stepping, as the measure above found with the samplers in; its session took 26.0
   CPU s against 23.0 for code 5 from nothing (each with its carrying sweep). In the first
   try the sweep ran the bench clocks at 0 V (their PWL sources have no DC value, so a DC
   analysis does not take their value at t = 0), and the carried state was wrong on the
   clock path; with a DC value given, the same. Reading the deck costs about 2 CPU s a
   session (1.9 to 2.5 s for a session that reads it and lists its devices, no analysis),
   against 2.6 s for the operating point from nothing in one session (dynamic gmin
   stepping, 475 iterations): a session a code cannot pay even where its operating point
   converges by Newton. KLU for the same deck (`.option klu`, tried; not made): the same
   figures at slow and slow_cold in 927 and 989 CPU s against 1116 and 1069, but an
   operating point failed at typ and at fast ("Transient op failed", singular matrix at a
   PSP noise node at fast). The bench runs the deck as the schematic bench does, every code
   in one session from its own operating point with the sparse solver, about 1030 to 1120
   CPU s a corner (docs/runs/phase_interp-pi-bench.md); it adds nothing to a whole run until
   the layout exists (its row then errors at once on the missing GDS), and about 4400 CPU s
   once it does.

20. The bench `pi` on the lane's sine I/Q clocks, 2.6 periods a code, one crossing after 1.5
   periods, at most 2 ps a step and `.option noopiter` (made; 1386952): on the extracted
   interpolator (Magic's netlist, 909 device lines) its earlier deck (trapezoid clocks, 4.75
   periods, two crossings, 1 ps) took 3405 and 3517 CPU s at typ and fast and did not end
   within 60 minutes at slow and slow_cold; the new deck 1383 CPU s at typ, INL 7.357 against
   7.107 deg (docs/runs/phase_interp-pi-bench.md, which also has why 2 ps and not bench
   blocks' 4 ps). In the whole run on 1386952 (merged netlist, attempt 21): 938 to 1242 CPU s
   a corner, the spec check of signoff/phase_interp.toml 1828 s.
21. The benches simulate the extracted interpolator with its parallel fingers merged and its
   shorted dummies dropped (made; layout/merge_parallel.py, `extracted` in both
   configurations): 909 device lines to 612, the same circuit; one transient at typ 15.5 to
   12.1 CPU s with the same crossing to the printed digit (docs/runs/phase_interp-merged-netlist.md),
   and bench pi at typ gave inl_deg 7.3569 on both netlists.
22. The configurations run side by side in `.ci/run` (made): the lane's leaves about an eighth
   of the cores idle over its run. On 1386952 the whole `.ci/run` took 2723 s with
   signoff/phase_interp.toml's 1828 s of spec check beside signoff/obrix.toml's 2604 s (that
   run failed rows of the lane with the extracted interpolator: docs/runs/signoff-1386952.md).

23. A larger step cap for the lane's clocked run, again (measured; not made), now that the
   converter xlane.xcweo was known to stop the 5 ps run too (note "lane: the clocked run stops
   in the eo word-clock converter, and the retry at 4 ps"). Scratch copies of the fast and typ
   clocked runs of the whole run on a73ee15, at 8 and 10 ps, with the trapezoid or gear method,
   the sparse solver or KLU, and the converter's HBTs with and without self-heating: every one
   stopped between 2.5 and 4.4 ns in that converter or its driver (the note's table). So 5 ps
   stays, and a stopped clocked run is run once more at 4 ps (made), which costs the stopped
   try's CPU seconds and about a quarter more for the run again, only where a stop happens.

24. A larger step cap once more, with the demultiplexers' tails switched in series and the
   converters' pds-gated tail sink (measured; not made): the lane bench at 10 ps on a scratch
   clone of 9983b55 with that working tree (2026-12-21, `signoff sim signoff/obrix.toml lane
   --corner C --samples 0`): the clocked run stopped at 2.602 ns at typ and at 2.969 ns at
   fast, each "Timestep too small ... trouble with xlane.xcweo.xq6" after the self-heating
   NaN, while the clocks had run 0.4 and 0.8 ns and the dividers were still held in reset; at
   5 ps the same lane ran to its end at both (note "lane: every deck runs once, and the fast
   clocked run's stop"). So 5 ps stays, now with no second run anywhere.

25. The project's tests beside the signoff runs (made; .ci/run): `make tools model layout`
   first, then both configurations' `signoff run` in the background and `make test` in the
   foreground, so that the whole takes the longer of the two, not their sum. The tests take
   about 5 minutes of one or two processes (logic 150 s with the equivalence proof,
   measurements 58 s; tests/run.sh now prints each suite's seconds); the set-up and build
   before them about 5 minutes more, which the signoff runs need too.
26. Bench pi at half its CPU (made; docs/runs/phase_interp-pi-bench.md, "Cheaper loads"): the
   second interpolator as its schematic with the extracted netlist's clock-pin capacitors,
   the two data samplers as a capacitor a clock node measured at the corner, each code's
   transient ended 30 degrees after its expected crossing: 484.5 / 621.2 / 526.4 / 495.6 CPU
   s at typ / slow / slow_cold / fast against 829.8 / 1161.9 / 1170.1 / 965.3 (side by side
   under one load: 53 % less at typ and slow), every code's phase within -0.74 to -1.27
   degrees of the old deck's, steps within 0.16 degrees.
27. The flow at half its time (made; docs/notes/flow-run-time.md, docs/runs/flow.md): Metal2
   held back 85 % from the global router at global routing (the detailed router's first
   passes had worked through thousands of Metal2 violations at the cells' via pads), and no
   last-gasp setup repair: `bash flow/run.sh` 1043 s of wall time and 2514 CPU s against
   2154 s and 5423 CPU s, setup slack -0.8674 ns (was -0.9669), hold +0.0790 ns, 0 route
   violations.
28. The deserialiser bench at reltol=3e-3, saving only what it reads (made;
   benches/deser/run.sh, "Tolerance" and "Saved vectors"; docs/runs/deser.md, "Where the CPU
   goes, and reltol 3e-3"). Where its time went (4 words at typ, `rusage all`, 2026-12-21):
   the devices' load, 42 ms a Newton iteration for the sixteen cells' 5600 PSP MOSFETs,
   about 280 iterations an ns of simulated time; the operating point 9.7 s and the netlist
   24 s a run; the waveform files and the print step nothing. With the default reltol the
   truncation error set the steps (150 of 1351 points rejected); at 3e-3 the breakpoints
   and the 40 ps cap set them and a fifth of the iterations go. The whole bench through
   `signoff sim signoff/obrix.toml deser --corner typ --out build/signoff/h-deser-typ-before`
   (main at bd8c5cf) and `.../h-deser-typ-after` (this change): 0 of 2048 bits wrong both,
   the same 16 words (every output at a read within 25 uV of the other run, at least 0.5994
   V from vdd/2), energy 0.9139 against 0.9091 pJ/bit (+0.53 %, the bench's tolerance 1 %),
   read instants 1.9 to 5.1 ps later, 826.5 against 1020.8 CPU s (19 % less). `.save`:
   no CPU that the runs could see, a third less memory. Tried, not made: a 100 ps cap (no
   fewer points at 1e-3, more rejected at 3e-3), reltol=1e-2 (3 % fewer iterations than
   3e-3), B sources without breakpoints (read instants 12 ps later, energy -1.3 %), and a
   release of rst one clock period after the start instead of two (2 % of the run; not
   run). The 2048 bits of the locked row are 66 ns of the sixteen cells; with a fifth off,
   the four corners of e0837a8 (3762 CPU s) come to about 3050, three times the about 1000
   that is this bench's share of a whole run of about 12,000 CPU s (what CI's 30 minutes on
   8 cores hold, 14,400, with some margin), and no setting measured here closes that: what would is fewer device
   evaluations an ns (a cheaper model or a smaller cell), which is not the bench's to
   change. At slow_cold with the change: 0 of 2048 wrong, 0.7872 pJ/bit (+0.19 % on the cell's
   record), 849.6 CPU s; slow and fast not run with it. A PRBS7 period at each input
   would be the better stimulus (every 7-bit pattern at every input; the PRBS15 segments
   hold 66 to 98 of 128): written in the record, not made.
29. The sampler bench's search after 4 clock periods instead of 16, and its bisection steps
   0.37 ns instead of 0.62 (made; benches/sampler/run.sh, "Cuts"; docs/runs/sampler.md, "A
   shorter search start and shorter bisection steps"). Where a sample's time went (the bench
   of bd8c5cf at typ): the search session about 9.5 s of 21 (1952 time points at the 5 ps
   step), each of the two state sessions about 5.5 (8 steps of 0.62 ns). `signoff sim
   signoff/obrix.toml sampler --corner typ -j 1` before (bd8c5cf) and after: every search
   step and code of the nine runs the same, 23 of 24 thresholds the same, every printed
   figure the same but the nominal run's trim_down_mv 63.75 against 64 (one 0.5 mV step);
   214.8 against 262.7 CPU s (18 % less), nominal 51.4 against 71.7, samples 17.0 to 24.3
   against 21.1 to 31.1. Tried, not made: a 10 ps step for the search (every run stopped
   with "Timestep too small" in the sampler's npn13G2 xqmd1 just after a pause) and for the
   bisections (one sample stopped so in the demultiplexer's input stage; four figures one
   step apart). The 36 runs of e0837a8 (812 CPU s) would come to about 665 at that share,
   against its share of about 400 in such a run: not met. slow, slow_cold and fast not run with the
   change.
30. Bench blocks at half its CPU (made; docs/runs/blocks.md, "The interpolator's crossings
   read as bench pi reads them"): the interpolator's 64 codes in one deck, each operating point
   from the deck's own start by dynamic gmin stepping (with the settled state's HBT off rule)
   instead of from the settled state's .nodeset, where about half the codes had ended by source
   stepping, each transient ended after its predicted crossing, the crossings read as bench pi
   reads them; every deck of the bench one at a time. At typ: 1004.9 CPU s against 1973.7 (the
   curve 479.5 against 1396.0), the curve the same but for the four codes that the old reading
   misread (code 15 by 1.28 degrees) and the I clock's reference (0.006 ps), the trained codes
   the same.

31. The mismatch samples' calibration scan shorter (made; attempt 18, with its check): the
   run "cal" starts its clocks at 0.2 ns in place of 2.2 ns (the reset 0.5 ns and the first
   code 1 ns after them, as before: 16 whole clock periods earlier, so every code changes at
   the same phase of the sine clocks) and scans codes 12 to 52 in place of 8 to 56 (about -43
   to +45 mV about the nominal zero at 2.19 mV a code; a flip outside fails the bench), 11.45
   ns in place of 15.45 (benches/lane/run.sh, "Training, part 2"). Schematic, typ sample 1,
   2026-12-21, under a load of 5 to 7 on 8 cores: `signoff sim signoff/obrix.toml lane
   --corner typ --samples 2 -j 2` on bd8c5cf with the bench of the commit that made this
   (sample 2's run stopped by hand for the cores; the nominal typ run does not run the scan):
   flips de do ee eo 35 39 34 36, trims 34 38 33 35, the run "cal" 563.5 CPU s (its settle
   run 364.8). The scan of before on the same sample (the bench of bd8c5cf, stopped by a
   scratch edit after the model's trims, on that run's own header and netlist): flips 35 39
   34 36 and trims 34 38 33 35, the same; its run "cal" 658.8 CPU s (settle 349.7). A second
   run of the new scan on the same sample (the bench of 44853e7 by hand on that header and
   netlist, 2026-12-21 from 22:32 UTC) gave the same flips and trims in 630.7 CPU s (settle
   409.2). So 28 to 95 CPU s less a sample under this shifting load (4 to 14 % of the run
   "cal"; the 180 estimated was not reached), for a span 26 % shorter; where the rest of its
   CPU goes was not measured. Every figure of that
   sample 1 run equals the whole run on e0837a8 (longer scan) to the printed digit: 0 of 272
   bits wrong, eye 521.477977 mV / 0.640625 UI, margin_error_pct 14.5795155, code_data 11,
   clock_phase_error_ui -0.0140534254, lane_power_mw 229.03123, device_overstress 0;
   bench_cpu_s 2580.6 under this load (2355.3 on e0837a8; its clocked run 1138.8, its settle
   run 380.0). Sample 2 was not run with the new scan.

32. The clocked run from 3.0 ns after the dividers' release in place of 4.5 ns, and the energy
   over the compared window (made; benches/lane/run.sh, "Start-up timing"). With the
   demultiplexers' tails switched in series the words at typ came right between 1.0 and 1.5 ns
   after the release and the lane's power was flat within 0.4 % from 0.5 ns after it, where
   the window of attempt 8 had waited 4.5 ns for the bits and 10.5 ns for the energy
   (docs/runs/lane-window.md, "After the series tail switch", on the typ run of attempt 31).
   The run is 22.7 ns in place of 24.2 (SETTLE 5.7 ns, the same 17 ns and 272 bits). Schematic,
   typ, 2026-12-21, under a load of 5 to 7: `signoff sim signoff/obrix.toml lane --corner typ
   --samples 0 -j 1` on f48c4c7 with this change, against the typ run of attempt 31 (f48c4c7's
   bench as it was): 0 of 272 data bits wrong (0 before), edge 0 of 136 (0 of 133), eye
   517.167387 mV / 0.640625 UI (516.24914 / 0.6484375; its window ends 1.5 ns earlier),
   margin_error_pct 11.7901443 (the same), lane margin 235.455549 mV (the same),
   clock_phase_error_ui -0.0149475533 (-0.0148795509), energy_pj_per_bit 15.3615 (15.3593,
   +0.014 %), device_overstress 0 in every state (0), settle_power_change_pct 0.175 (0.121);
   clocked run 1469.8 CPU s (1535.4), bench_cpu_s 1699.2 (1815.4): 116 CPU s less, 6.4 %.
   Typ sample 1 with both cuts (attempt 31 and this; the bench of 44853e7 run by hand on that
   sample's signoff header and netlist, one process, 2026-12-21 from 22:32 UTC): 0 of 272
   data bits and 0 of 136 edge bits wrong, eye 521.634155 mV / 0.640625 UI (521.477977 /
   0.640625 on e0837a8), margin_error_pct 14.5795155 (the same), lane margin 235.50323 mV (the
   same), device_overstress 0 in every state, flips and trims as in attempt 31; CPU s: cal
   settle 409.2, cal 630.7, settle 336.2, clocked run 1010.1 (1138.8 in attempt 31's run),
   bench_cpu_s 2514.6 (2580.6). The other corners were not run; a corner whose words come
   right later than 3.0 ns after the release shows them as wrong bits.

33. A larger step cap for the clocked run, after what sets the converter xlane.xcweo apart
   (measured; not made; note "lane: the clocked run's stop above 4 ps names the last
   self-heating HBT, not a converter at fault"). On copies of the typ clocked deck of attempt
   31 cut to 4 ns at 10 ps (157 to 215 CPU s each, against 171 for 3.4 ns at 4 ps): every
   circuit change tried in the converters (fp/fn 8 fF, c3/c4 15 fF, the second followers'
   sinks 112 uA), self-heating off in xcweo's Q5/Q6, a reordered netlist and the channel's
   T lines without break points left the stop at 3.22711 ns; the name followed the last
   self-heating npn13G2 in the netlist (xcweo.xq6, xcweo.xq4, xceo3.xq6, xseo.xqghn). With
   every HBT's self-heating off, or that of the samplers, demultiplexers and converters, the
   copy ran to 4 ns; with the samplers' alone off it stopped at 3.60338 ns; the 3.22711 ns
   point needed the edge sampler xseo's self-heating. The four word-clock
   converters have the same drive, swing and edges, one quarter of the 8 GHz period apart.
   So no circuit change of the converter, and 4 ps stays; the step was therefore not chosen
   by accuracy at a second value.

34. Never more tool processes than cores (made; .ci/run, tools/ci/proc_count.sh). The whole run
   on 0c62f9b failed by time-out at 7307 s: both configurations started at once, each on all
   8 cores, `make test` beside them, bench blocks with four decks at once inside one job, the
   lane's 4-word deserialiser run beside its own decks; the load stood at 11 to 17. Now the
   lane's configuration runs on 7 cores from the start, `make test` and then the
   interpolator's configuration on the eighth (`signoff run -j`), every bench runs its decks
   one at a time, and `make test` names the built interpolator files as prerequisites, so
   nothing a running signoff run reads is rebuilt under it. The whole run on 5ccf506
   (docs/runs/signoff-5ccf506.md): green in 4595 s, at most 8 tool processes at once (a sample
   every 10 s), the load at most 10.2 (bench flow's three OpenROAD threads); the seven slots
   full to 3480 s, then the deserialiser's four corners to the end. With the cores all busy
   the benches took more CPU seconds than on e0837a8 (bench pi, unchanged, 1.31 times), so
   the sum, 32090 CPU s, does not show the cuts of attempts 28 to 32 against that run.

**State.** Not met. With attempts 1 to 9 the whole `.ci/run` on a clean clone of 81672c6
took 4615 s (docs/runs/signoff-81672c6.md). With attempts 12, 13, 14, 16 and 17 made (10,
11, 15 and 18 tried and not made), the whole `.ci/run` on a clean clone of f27e4e8 with an
empty HOME took 3078 s, 51.3 minutes (2026-12-20 from 07:31 UTC, nothing else running; spec
check 2871 s, faults 100 s; SIGNOFF OPEN; docs/runs/signoff-f27e4e8.md), every figure of
the nominal corners as on 81672c6. Where the 47.9 minutes of the spec check went: the benches
ask about 20000 CPU s, 87 % of the 8 cores over that time, so the order of the runs no
longer decides much; the nominal lanes end at 19 to 25 minutes (their clocked runs, 935 to
1315 CPU s, are set by the 5 ps step cap, attempt 10), the mismatch samples at 37 and 40
(cal settle, calibration scan, settle, clocked run in a row), bench blocks at slow_cold and
fast start when the first lanes end and take 22 minutes on one process (half of it the
interpolator's 64 operating points, each still gmin stepping: in a scratch deck at typ on
2026-12-20, code 6's operating point from code 5's own solution took 635 Newton iterations
and dynamic gmin stepping, from its own 6), and the deserialiser's corners start at 29 and end at 43
to 47. Next, in that order: the interpolator's operating points, the word-clock converter
xlane.xcweo whose npn13G2 stops every clocked run above a 5 ps cap (attempt 10), and the
calibration scan of the mismatch samples (attempt 18, with its check).
Since then (attempts 19 to 22 and the drawn interpolator with its own configuration run beside the lane's): 2723 s on 1386952 and 2359 s on a73ee15, both whole runs that failed (the second's fast lane stopped early in its clocked run, so its time is short of a whole run: docs/runs/signoff-a73ee15.md). signoff/pending keeps the key ci_time with these figures.

**The interpolator's operating points, measured for the next cut** (scratch decks by hand on
2026-12-20: deck pi_0 of bench blocks at typ from the whole run on 81672c6, one code a deck;
with its two samplers in, code 6 from code 5's own solution failed Newton too, 635
iterations; the rest without the samplers; schematic): code 6's
operating point took 6 Newton iterations from its own solution as .nodeset, failed Newton
and needed dynamic gmin stepping (288 to 364 iterations) from code 5's own solution, from
code 5's with the code logic's nodes left out of the .nodeset, and from the settle deck's
state (codes 0 and 16) with code 6's logic nodes; it took 8 iterations from code 5's own
solution with the code logic's nodes (the code pins, the decoder and each DAC unit's gate and
switch nodes, 196 node voltages, rail to rail) taken from code 6's. So what stops Newton is
the code logic's CMOS nodes starting on the other rail, and the analog nodes must be a
neighbouring code's: a deck a code (each code's .nodeset its predecessor's solution with its
own logic levels) would make every op a few iterations, at the cost of reading and
expanding a deck a code (a one-code deck of this part took 5.17 s in all, 3.57 of them its
op by gmin stepping, so about 1.6 s; its op from its own solution 0.26 s): about 3.5 CPU s a
code in place of about 6.5, some 40 % of the interpolator decks' CPU, about 200 CPU s a
corner (an estimate from these decks; not run). Not made.

**Since then** (the whole run on d43ed06, docs/runs/signoff-d43ed06.md): 4656 s, green (SIGNOFF
OPEN and SIGNOFF PASS) but over the 45 minutes by half. New costs in it: bench flow (ORFS,
3 cores; 1687 s of its own in the run, started late), bench blocks on the extracted
interpolator (1203 to 1818 CPU s a corner, against 680 to 783 on its schematic), the fast
lane's clocked run again at 4 ps (1189 CPU s after a stopped try of 373) and the samples'
settle runs again by the sparse solver (about 300 CPU s each, four of them). The next cuts:
start the flow first (it is the longest single job of the run and now starts about 50 minutes
in), the interpolator's operating points in bench blocks (above), and a sparse first try for
the samples' settle runs (they fail KLU every time with the extracted interpolator).
