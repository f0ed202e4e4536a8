# The drawn limiter widens the lock point's spread under mismatch

With the four drawn cells extracted, the detector bench's 30 mismatch samples at slow_cold
(residual_mismatch, mean and 3 sigma within +-1.5 degree) miss the row. Runs of the same bench
with one cell drawn at a time find the limiter.

| Cells simulated extracted | Sigma (deg) | Mean - 3 sigma / mean + 3 sigma (deg) | Run |
|---|---|---|---|
| none (schematic) | about 0.38 | -1.04 / +1.26 | clean-clone CI run of commit 5927626 |
| charge_pump only | 0.42 | -1.07 / +1.44 | `signoff sim` of the detector bench at slow_cold, 2026-12-23 |
| limiter only | 0.56 | -1.58 / +1.79 | the same |
| all four | 0.57 | -1.66 / +1.78 | clean-clone CI run of commit 8fa6fe9 |

The limiter's own row, its input-referred offset sigma, moved only from 1.43 to 1.48 mV when
drawn (note on the limiter layout), so offset alone does not explain a 50 % wider spread. The
drawn limiter is also about 1.2 ns slower, because its inner nodes o1 and d1 carry about 20 fF
more, and at 10 MHz one degree is 278 ps, so a mismatch in the three limiters' delays now
counts for more. Its input pair and loads are also split into many small fingers, whose
mismatch in the kit's models may not scale like one device of the schematic's size. Neither
has been separated yet. The fix belongs in the limiter: less capacitance on o1 and d1 in the
layout, devices drawn in the schematic's own unit sizes, and a cell row that reads delay
mismatch as well as offset. The row stays on the pending list with its figures.
