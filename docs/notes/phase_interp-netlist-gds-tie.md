# phase_interp: the simulated netlist not tied to the GDS that made it

**What failed.** The benches simulate build/extracted/phase_interp.merged.spice, made by
`make layout` from build/gds/phase_interp.gds; signoff's drc and lvs read that GDS. Nothing
tied the two: `make layout-gds` redraws the GDS alone (the layout fault pi_layout_iq_swapped
of signoff/phase_interp.toml builds with it), and a netlist extracted from an earlier drawing
would have been simulated beside a GDS that it no longer describes, with no message. A
header line in the merged file would not have helped: signoff passes a bench the cells of its
configuration as one file ($SIGNOFF_NETLIST, the run folder's cells.spice) in which it writes
each extracted cell again from what it read, with its own first lines ("* phase_interp,
extracted by the project", "* phase_interp") and none of the file's comments; the cards inside
a subcircuit (`.param` lines) stay. (Read in the lane bench's cells.spice of a signoff run on
efa90c4 at typ: the merged file's two header lines are gone, its subcircuit's lines are the
same.)

A second, smaller fault: `make layout-gds` and `make layout-png` depended on `make setup`,
which installs build-essential and python3-numpy and checks ngspice, g++, signoff, Verilator,
Icarus, Yosys, OpenROAD and the ORFS flow, none of which drawing needs.

**Fix.**
1. layout/merge_parallel.py takes the GDS (`--gds`, required; the Makefile passes
   build/gds/phase_interp.gds) and writes its sha256 twice: in the file's header, and as the
   subcircuit's first card, `.param gds_sha256_<64 hex digits>=1` (a parameter that nothing
   uses; ngspice and signoff's reading of the extraction take it as one).
2. benches/common/netlist_gds.py NETLIST GDS reads the first definition of .subckt
   phase_interp in the netlist that the bench receives and refuses it (exit 1, message on
   stderr) when that flat subcircuit holds no card, two cards or a garbled one, when the GDS
   is missing or no GDSII stream, or when its sha256 differs; the schematic (a phase_interp
   that places its own subcircuits, as `signoff sim ... --schematic` passes) has no drawing
   and passes with a message saying so. Bench pi (benches/phase_interp/pi_bench.sh) and bench
   blocks (benches/blocks/run.sh) call it before their first ngspice run. The lane bench
   (benches/lane/run.sh) does not call it yet; the one line it needs, after its check of the
   SIGNOFF_ variables in main():

       python3 "$root/benches/common/netlist_gds.py" "$SIGNOFF_NETLIST" "$root/build/gds/phase_interp.gds" || exit 1

3. Tests: benches/common/test_netlist_gds.py (suite "netlist tied to its GDS" of
   tests/run.sh): a matching pair, the same in signoff's form (comments gone, the card kept,
   other cells after it), a changed GDS, a flat netlist with no card, a hash in a comment
   only, a missing GDS, a file that is no GDSII stream, four garbled cards, a first
   definition without the card before one with it, a card in another subcircuit, the
   schematic, a missing netlist, and the build's own pair; tests/layout/test_merge_parallel.py
   checks the header, the card's place (after a continued .subckt line too) and that a changed
   GDS is then refused.
4. The Makefile: `layout-gds` and `layout-png` depend on `layout-check` (klayout on the PATH,
   the kit's PCell library and device-cell GDS under PDK_ROOT); `layout` adds its own needs
   (signoff and magic on the PATH, and KLayout's Python module in the Python that runs
   merge_parallel.py). With PATH=/usr/bin:/bin on this machine (no ngspice, Yosys, OpenROAD,
   signoff or Magic there) `make layout-gds` drew the same GDS (sha256 3a020e6e...a98a56e),
   `make layout` stopped at "signoff is not on PATH", and the Makefile as it was stopped in
   `setup` (2026-12-21).

**Runs that showed it.** The reading of a signoff run's cells.spice above; bench pi at typ
by `signoff sim signoff/phase_interp.toml pi --corner typ` on this change (extracted,
2026-12-21): its cells.spice holds the card as the subcircuit's first line, and the bench's
check printed "phase_interp was extracted from .../build/gds/phase_interp.gds (sha256
3a020e6e...)" before its first ngspice run.
