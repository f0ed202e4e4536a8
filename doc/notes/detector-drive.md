# Detector bench drive

The detector bench, which carries the mismatch row, used to drive I and Q with equal sines of
0.30 V peak differential. A limiter's delay depends on the slope of its input, so a bench
that drives the limiters harder or softer than the macro does, or drives I and Q unequally
where the macro does not, moves the lock point it reports. Before the LO duty-cycle fix the
trim itself split the I and Q amplitudes by up to 1.2 dB.

The drive bench (`benches/drive.py`) now runs the loop bench's block runs and then the LO
path at the trim that corrects +8 degrees of LO error and at the one that corrects -8
degrees, and prints the baseband amplitudes there. The detector bench takes half of the
+8 degree differential peaks as its per-side amplitudes, chosen by the corner's supply.

| Corner | I, Q at the +8 degree trim (V, differential peak) | At the -8 degree trim | Imbalance (dB) |
|---|---|---|---|
| tt | 0.3193, 0.3195 | 0.3196, 0.3192 | -0.004, +0.013 |
| slow_cold | 0.3655, 0.3662 | 0.3665, 0.3652 | -0.017, +0.031 |
| fast_hot | 0.3137, 0.3138 | 0.3140, 0.3136 | -0.003, +0.010 |

All from the schematic, `signoff sim signoff/pigment_lock.toml drive --corner CORNER --samples 0`,
2026-12-22. The two trims give the same amplitudes within 0.4 %, so one case covers both,
and with the duty-cycle fix no trim leaves an I/Q imbalance worth a case of its own.

The nominal lock point of the detector bench moved little with the new drive:

| Corner | 0.15 V per side (deg) | Macro's amplitudes (deg) |
|---|---|---|
| tt | -0.0215 | -0.0272 |
| slow_cold | -0.0151 | -0.0293 |
| fast_hot | -0.0113 | -0.0155 |

Both columns come from `signoff sim signoff/pigment_lock.toml detector --corner CORNER
--samples 0` with the buffered Ip copy in place; the first column is from the note on the Ip
load.
