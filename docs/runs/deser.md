# Deserialiser bench at the four corners

The bench `deser` (benches/deser/run.sh: the sixteen deser8 of levels/deser.spice after
their cml2cmos converters, 16 words of 128 bits at 250 MHz) on the schematic of the deser8
whose reset holds its TSPC flip-flops' dynamic nodes (docs/notes/deser8-slow-cold-op.md),
run on 2026-12-19 with `signoff sim signoff/obrix.toml deser --corner CORNER --samples 0`
(typ, slow, fast; run folders build/me/deser_CORNER, scratch) and by hand at slow_cold
(build/h6/so4_slow_cold, scratch). Schematic figures; none from the model.

| corner | bits wrong | bits compared |
|---|---|---|
| typ | 0 | 2048 |
| slow | 21 (1 to 5 a stream) | 2048 |
| slow_cold | 52 (1 to 7 a stream) | 2048 |
| fast | 0 | 2048 |

The deser8 before this one gave 0 of 2048 at typ, slow and fast and found no operating
point at slow_cold. The errors at the two slow corners came with the reset change; their
cause was not found (docs/notes/deser8-slow-errors.md).
