# Lane bench at the typical corner

The lane bench (`benches/lane/run.sh`) at typ, schematic, with the kit header of
`benches/common/kit.sh header typ` and every cell of `cells/`, run by hand on 2026-12-19.

The figures are written here once the run has finished; until then this file holds
none.
