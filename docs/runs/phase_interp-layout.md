# phase_interp layout: one drawing helper, the code logic drawn by hand, supplies, rings and shields (2026-12-21)

What changed in the drawn interpolator (layout/phase_interp.py, pi_core.py, pi_dac.py,
pi_common.py), and the checks run on each step, on 2026-12-21 from a clone of aa07174 with
these scripts' edits. The figures are of the drawn layout or of Magic's extraction of it,
but one: the gm/Id of a source finger (a schematic device's operating point, under
"Resistance extraction"). No bench deck was run by hand; signoff's whole run (the last
section) ran the bench pi on the extracted netlist.

## The steps

1. **One drawing helper.** The three near-copies (class Top in phase_interp.py, a class
   Drawer in pi_core.py and in pi_dac.py) are one class, pi_common.Drawer. Its cut arrays
   take the kit's rules (the kit's DRC rule tables): Cont Cnt.a 0.16 / Cnt.b 0.18, and
   Cnt.b1 0.20 in an array of more than 4 x 4; Via1..Via4 V1.a 0.19 / V1.b 0.22, and
   V1.b1..V4.b1 0.29 in an array of more than 3 x 3 (what pi_core.py drew; the top cell
   had drawn every via array at a 0.29 space, the DAC at 0.22 in rows); TopVia1 TV1.a /
   TV1.b 0.42. The core's geometry came out equal (an XOR of the core cell against the
   previous build: only its labels differ); the top cell's and the DAC's contact and via
   arrays changed (the DAC's rail ties now carry two rows of contacts, the vss vertical
   one array of Via2).
2. **The DAC's code logic drawn by hand.** The transistor lists, slot placement and
   left-edge track packing (gate_devices, logic_slots, draw_logic_row) are gone. The logic
   is one row at the array's lower edge like a standard-cell row: vss rail over a p+ tie,
   NMOS, a gap with the input pads, PMOS in one n-well, vdd rail over an n+ tie. Four cell
   drawings (inv_cell, nor2_cell, nand2_cell, aoi21_cell) with their devices and Metal1 at
   fixed offsets, placed at the fixed x offsets of THERM_CELLS and UNIT_X0/UNIT_PITCH; the
   inputs on the named Metal3 tracks of M3_TRACK, the 32 unit outputs on the named Metal4
   tracks of OUT_UP (13) and OUT_DOWN (19) into the channel. Series and internal nodes
   (the gates' m and n, the thermometer's g1n .. l3n, each unit's tn into its inverter)
   are wired inside the cells on Metal1 and Metal2. The logic went from five rows and
   57.65 um of the DAC's height (its base to the array's bottom dummy row) to 15.75 um.
3. **Supplies, rings and shields.**
   - vss port: the Metal2 box where the DAC's vss stub (its array's return) enters the
     core's vss rail (4.0 x 1.6 um), in place of a 2.0 x 1.6 um box at the rail's far
     left end.
   - The outer substrate ring is tied to vss at nine places (it had one): both ends of
     the core's vss rail, the core's left vss strap at two heights and its right strap at
     two, both ends of the DAC's logic vss rail, and the DAC's logic vss vertical at the
     bias capacitor's vss tab.
   - The clock shields reach vss at both ends: a right vss strap in the core, the mirror
     image of the left one (x 65.5..67.5, from the npn row's lower tie strip up), with the
     shields' via stacks on it.
   - busb and ibias ran side by side along the top cell's channel: a vss shield track
     between them, grounded at both ends (a Metal2 riser into the core's vss rail, a via
     stack on the DAC's vss stub).
   - The npn row has an n-well guard at vcc: an n+ tie strip in n-well over the row's
     upper tie strip and n-well sides at both ends of the row down to y 37.5, tied to vcc
     at both ends onto the core's Metal5 vcc straps; below the row the cascode boxes' own
     n-well rings (vcc) stand between it and the switches. Not a closed ring: see below.
   - vcc-to-vss decoupling in the core's empty corner: xcd, cap_cmim 20 x 15 um (about
     450 fF), drawn by pi_core.decap and in the schematic's phase_interp_core (below, "The
     decoupling capacitor").

## Checks, each step

DRC: the kit's decks by `run_drc.py` (main rules, the extra rules (sg13g2_maximal) and the
antenna deck; density off, as for a block):

    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=GDS \
      --topcell=phase_interp --run_mode=deep --mp=1 --no_density --antenna \
      --density_thr=1 --run_dir=DIR

and the markers counted in DIR/*_full.lyrdb. LVS and pex: `signoff run
signoff/phase_interp.toml --only =lvs,=pex` (Magic and netgen against
cells/phase_interp.spice). Build: `make layout-gds`, `make layout` (both passed at every
step).

| step | cell size (um) | area um2 (signoff's figure) | DRC markers | LVS | pex |
|---|---|---|---|---|---|
| before (aa07174) | 118.66 x 218.75 | 25957 | 0 | (not run) | (not run) |
| 1 helper | 118.66 x 218.75 | 25957 | 0 | pass | pass |
| 2 code logic | 118.85 x 176.72 | 21003 | 0 (the DAC alone first had 1: the note "phase_interp_dac layout: a unit output's Metal2 stub under the minimum area (M2.d)") | pass | (not run) |
| 3 supplies, rings, shields | 118.61 x 177.92 | 21103 | 0 | pass | pass |

The DAC cell: 112.86 x 139.05 before, 113.05 x 97.02 at step 2, 112.81 x 97.02 after (its
n-well and rail ties end at the logic's last cell); the core 102.00 x 64.50 before and
after. CPU: `make layout` 7.4 s user; the DRC run 44 s user before, 41 s after; LVS 4 to
7 s as signoff prints it. The DAC alone at step 2 and the core alone at step 3 were
checked as well (DRC 0 markers; LVS pass, scratch configurations with cells =
["phase_interp_dac"] or ["phase_interp_core"] and schematic cells/phase_interp.spice).
The planted fault tests/faults/pi_layout_iq_swapped.patch still applies to
layout/pi_core.py (`patch -p1 --dry-run`: hunk 1 at an offset of -8 lines).

## Capacitance of the clock and bus nets, before and after

Magic's extraction through `make layout` (build/extracted/phase_interp.spice, capacitance
only), each net's total: the sum of every C line on the net, to vss, the supplies and the
other nets. The largest couplings named.

| net | before fF | after fF | couplings after (before) fF |
|---|---|---|---|
| i_p | 17.37 | 17.39 | i_n 6.14 (6.14), vss 8.16 (8.22), vcc 0.23 (0.14) |
| i_n | 17.30 | 17.32 | vss 8.08 (8.14), vcc 0.24 (0.16) |
| q_p | 17.11 | 17.13 | q_n 5.86 (5.86), vss 8.10 (8.15), vcc 0.30 (0.23) |
| q_n | 17.11 | 17.12 | vss 7.95 (8.01), vcc 0.37 (0.30) |
| out_p | 21.20 | 21.28 | out_n 5.21 (5.21), vss 9.81 (10.07), vcc 0.84 (0.49) |
| out_n | 21.56 | 21.65 | vss 9.84 (10.37), vcc 1.15 (0.53) |
| busa | 455.35 | 455.66 | busb 158.96 (158.95), vss 169.17 (168.95), ibias 4.91 (4.93) |
| busb | 457.75 | 458.60 | vss 172.83 (168.11), ibias 3.31 (6.99) |
| ibias | 249.86 | 250.85 | vss 211.24 (207.35), vdd 7.38 (7.36) |

The clock nets moved by 0.02 fF, the outputs by 0.08 and 0.09 fF (out_n - out_p 0.36 fF
before, 0.37 after); about 0.3 (out_p) and 0.6 fF (out_n, the lower line) of their vss coupling
became vcc coupling, where the n-well guard and its n+ tie (both at vcc) lie under the
output lines in place of the p-substrate (vss). busb's coupling to ibias fell from 6.99 to
3.31 fF with the channel's shield; busa's is 4.91 fF. Of these, the parts extracted alone
(the same GDS drawn by pi_core.py and pi_dac.py as scripts, `signoff extract` on a
scratch configuration, on the final state): the core's busa-nb 1.50 and busb-nb 1.33 fF,
the DAC's busa-ibias 2.98 and busb-ibias 1.66 fF, which leaves 0.43 (busa) and 0.32 fF
(busb) to the channel: the 1.6 fF between the two buses is the DAC's and the core's, not
the channel's. The whole extraction's capacitance (signoff's phase_interp.wiring_fF, the
sum of every C line): 4052.74 fF before, 3264.37 fF after (the code logic's shorter
tracks).

## Resistance extraction of the DAC (once, scratch)

The DAC holds no npn13G2, so Magic's resistance extraction runs on it: a scratch
configuration outside the project (cells = ["phase_interp_dac"], the layout a copy of
the GDS that `klayout -zz -t -r layout/pi_dac.py` writes, schematic
cells/phase_interp.spice, `parasitics = "rc"`), at 12:23 UTC:

    signoff extract SCRATCH.toml phase_interp_dac --out SCRATCH/out --to SCRATCH/ext -j 1

(Magic `extresist all`, `ext2spice extresist on`; 7625 resistors; 9.9 s CPU). The drops
are a nodal solution of that netlist's resistors alone (numpy, a script outside the
project with a known-answer test): 12.5 uA into vss at every source finger (the 128 unit
fingers and the 8 diode fingers, 1.7 mA, the vss port at 0 V); 12.5 uA out of bus A at
every bus A switch (all 128 slices on bus A), the same for bus B; 12.5 uA out of ibias
into each diode finger's drain. The unit of each finger is read from the gate nets of the
switches on its drain.

| path | drop |
|---|---|
| vss: farthest source finger to the vss pin | 1.17 mV |
| vss: the diode fingers' mean | 1.17 mV |
| vss: each unit's mean source less the diode's mean | -0.007 .. +0.0001 mV |
| bus A: farthest switch below the busa pin (1.6 mA) | 4.00 mV |
| bus B: the same (1.6 mA, code 0) | 4.00 mV |
| ibias: the pin to the diode's drains (100 uA) | 1.83 mV |
| ibias: each unit's mean gate less the diode's mean gate | 1.06 .. 1.30 mV |

The hand estimates that these replace in pi_dac.py's comments: 5 mV on a bus vertical,
0.7 mV on the vss vertical (0.2 mV of it even about the centre row) and 0.9 mV along a
row's rail (0.2 mV even); the extraction gives the whole vss drop as nearly common to
every unit and the diode (within 0.007 mV). The ibias figure is new: the diode's 100 uA
flows from the ibias pin down the nb vertical and along the centre row's nb line to the
diode, and the source fingers' gates tap that path, so every unit's gate sits 1.06 to
1.30 mV above the diode's. At gm/Id 5.1 /V (typ; 4.1 at slow, 5.9 at fast: one
diode-connected sg13_lv_nmos w=0.5u l=1u at 12.5 and 12.625 uA, one operating point,
`benches/common/kit.sh run DECK CORNER DIR`, schematic device) that is about 0.6 % more
current in every unit than the diode's (a gain error), and 0.12 % between units (0.24
mV of spread). Not changed here (below).

## What is left

- The n-well guard is open at the bottom: between the emitter resistors and the cascode
  boxes there are 1.44 um, and an n-well there would stand within 2.2 um of the boxes'
  buried layer (NBL.d). The boxes' n-well rings are the guard on that side.
- busa's coupling to ibias (4.91 fF) is 1.6 fF above busb's (3.31 fF): in the DAC (2.98
  against 1.66 fF, the row lines' order nb, shield, bus A, bus B) and in the core (1.50
  against 1.33 fF).
- The ibias distribution carries the diode's current past the fingers' gate taps (1.06
  to 1.30 mV, above); feeding the diode on a path of its own would take that out.

## signoff's whole run of the interpolator

`signoff run signoff/phase_interp.toml -j 2` on this state (the GDS of `make layout`,
sha256 2fa75df7..., and its merged extraction), 12:26 to 12:50 UTC: SIGNOFF PASS (lock,
drc 444 s, lvs, pex, spec, faults pass; lef, rebuilt, goals not applicable). signoff's drc
runs the kit's decks without the antenna rules; the antenna deck ran by hand above.
The planted fault pi_layout_iq_swapped failed LVS as it must (faults passed). Bench pi on
the extracted netlist, the figures as it prints them (monotonic 1 at every corner):

| corner | inl_deg | minstep_deg | maxstep_deg | dnl_deg | pi_cpu_s | inl_deg before (see below) |
|---|---|---|---|---|---|---|
| typ | 7.3625 | 2.5570 | 10.0160 | 4.3910 | 420.9 | 7.3536 |
| slow | 10.5295 | 1.9730 | 11.7410 | 6.1160 | 580.3 | 10.5246 |
| slow_cold | 8.0831 | 2.4236 | 10.4310 | 4.8060 | 461.1 | 8.0757 |
| fast | 4.3015 | 3.5179 | 8.2500 | 2.6250 | 470.4 | 4.2941 |

"Before" is the bench's row "now" in the record "phase_interp: the bench pi of
signoff/phase_interp.toml, on the schematic", section "Cheaper loads, each transient ended
after its crossing, crossings read from before t0 (2026-12-21)", table "Figures and CPU
seconds": the same bench on main at a792cfa, extracted, whose scripts drew the layout these
edits start from (the two commits since, to aa07174, changed comments and shared code only;
d3c4406's message states the same GDS byte for byte). The row pi_inl_extracted (16 deg at most) is met, its figure 10.5295 deg
(slow); the INL moved by +0.005 to +0.009 deg at each corner.
Area (the stretch row pi_area): 21103 um2.

## The decoupling capacitor

`xcd vcc vss cap_cmim w=20u l=15u` in cells/phase_interp.spice's phase_interp_core (after
xcg) and pi_core.decap, called after replica: the kit's cmim PCell (w 20u, l 15u) at
(77.0, 47.3), the MIM y 47.3..62.3, its TopMetal1 (the PCell's, 0.06 um beyond the MIM at
that length) into the vcc rail and 1.79 um above the replica capacitor's (TM1.b 1.64; a
first try at y 47.1 gave 2 TM1.b markers, 1.59 um), its Metal5 plate joined to the
replica capacitor's (vss) by a Metal5 bridge (76.4, 46.0)..(97.6, 47.5); about 450 fF at
1.5 fF/um2. On the build with it and with the isolation-well junctions of
layout/merge_parallel.py (GDS sha256 a00d4d85...1bfa5994, 2026-12-21): the kit's decks by
the `run_drc.py` command above, 0 markers; `signoff run signoff/phase_interp.toml --only
=lvs,=pex`, both passed. Without the schematic's line LVS fails ("cap_cmim: 3 in the layout,
2 in the schematic", a scratch copy). Bench pi was not run on this build by hand; the whole
signoff run of its commit runs it.

