# deser8: bits wrong at slow and slow_cold after the reset change

**What failed.** The deserialiser bench (benches/deser/run.sh, 2048 bits) gives 21 wrong
bits at slow and 52 at slow_cold, 1 to 7 a stream, with the deser8 whose reset holds every
clock and floating node (docs/notes/deser8-slow-cold-op.md); typ and fast give none
(docs/runs/deser.md). The cell before that change gave none at typ, slow and fast (it had no
operating point at slow_cold).

**Cause.** Not found. At slow_cold every word is read at the right instant and only one level
fell in the bench's guard band, so the bits themselves are wrong inside the deser8, not in
the bench's reading. The change put a NAND (with the reset) in front of both d and ck and
gave the divider's flip-flops set and reset devices; a timing margin of the first capture
stage at the slow corners is the first suspect, not checked.

**State.** Not fixed; the row deser_errors stands in signoff/pending with these figures.
