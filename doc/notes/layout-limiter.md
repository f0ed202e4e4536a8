# Limiter offset in the drawn cell

The limiter's input pair is two rows of sixteen 15/0.25 fingers, ABBA over BAAB with dummy
fingers at the row ends, in its own n-well tied to tail; the loads are a quad of 1.5/3 fingers
with dummies, and guard rings enclose each group. The cell's row is the architecture's block
budget, an input-referred offset sigma of at most 1.5 mV, judged on 30 fixed-seed samples at tt.

| Corner | Schematic sigma (mV) | Extracted sigma (mV) | Mean offset, schematic / extracted (mV) |
|---|---|---|---|
| tt | 1.429 | 1.480 | -4.30 / -4.34 |
| slow_cold | 1.440 | 1.507 | -3.15 / -3.17 |
| fast_hot | 1.422 | 1.449 | -6.66 / -6.77 |

From `signoff run signoff/limiter.toml` (tt) and `signoff sim signoff/limiter.toml limiter
--corner CORNER` with 30 samples, schematic and extracted. The row passes, with little margin:
100 samples at tt read 1.36 mV on the schematic and 1.56 mV on the extracted cell, so the
design sits near 1.45 mV and the 30-sample pass depends on the draw. The loads drawn as 1.5 um
fingers, where the schematic has one 6 um device, may fall in another mismatch bin of the
model; this has not been checked. A larger input pair or larger loads in the schematic would
give margin.

The mean offset of -3 to -7 mV is the schematic's own (d1 at about 0.87 V does not match the
gate voltage that the second stage needs), and the layout adds about 0.1 mV to it. The
extracted delay on a 0.32 V peak baseband is about 1.2 ns longer than the schematic's (o1 and
d1 gain about 20 fF each beside the tail stripes), common to all three limiters.
