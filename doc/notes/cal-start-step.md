# The step at the start of CAL

## What the loop bench showed

The loop bench at tt, preset 0.25 degree from the predicted lock point with every loop node at
the values its block runs give, moved away from lock once CAL began: from +0.50 degree in
WARMUP to +1.11 degree five cycles into CAL, and back to +0.15 degree by the end of the
2.16 us run (schematic, `signoff sim signoff/pigment_lock.toml loop --corner tt --samples 0`,
with the pump of the third start-up attempt). The tail fit found no single decay and the
bench withheld the residual. A copy of the same closed-loop deck, run to 1.5 us with the loop
nodes saved, showed where it comes from.

| Time (us) | Phase (deg) | C_F, cycle mean (V) | vcq (V) | Event |
|---|---|---|---|---|
| 0.635 | +0.50 | 0.94641 | 0.94381 | end of WARMUP, track open |
| 0.735 | +0.22 | 0.94641 | 0.94284 | CAL, track closed |
| 0.835 | +0.42 | 0.95618 | 0.94444 | first whole pump cycle |
| 1.035 | +1.00 | 0.95453 | 0.95056 | |
| 1.235 | +1.11 | 0.95251 | 0.95273 | |
| 1.435 | +0.90 | 0.95047 | 0.95246 | |

Between pulse pairs C_F stays where it was (0.94641 V before the first pair, 0.94560 V
after it), so the pump itself adds almost nothing. What changes is the mean of C_F over a
cycle. At lock the UP pulse fills the first quarter of the cycle and the DN pulse the
second, so C_F rises by I T / 4 C_F (42 mV) and falls back, and its mean sits I T / 16 C_F
(10.4 mV at tt) above the level between pulses. The loop buffer and the lowpass pass that
mean on to the hold nodes. In WARMUP the pump is idle and there is no ripple, so every CAL
starts with a step of that size at the delay lines.

## Size of the step

In degrees the step is the ripple mean times the control slope, which works out to
360/32 = 11.25 degrees per unit of loop gain per cycle, whatever the pump current or C_F:
1.3 degrees at tt (gain 0.117). The lowpass passes it on in a few cycles, and the loop then
takes it out at its own rate, so a run started at lock needs about
ln(1.56 / 0.05) / 0.124 = 28 cycles of CAL at tt before less than 0.05 degree of transient is
left, and 25 to 32 at the other corners. The acquire run sees the same step, which only
adds to its lock time.

## What the bench does about it

The loop bench now presets C_F at the level between pulses, the ripple mean below the
average that its block runs predict, and the lowpass and hold nodes at the average, as in a
settled CAL. What is left is the lowpass recharging by the ripple mean after WARMUP, in
which the amplifiers see C_F without ripple. The bench sizes its run for the step plus its
preset offset. CI cannot afford 28 cycles at three corners (about 9 CPU minutes per simulated
microsecond), so in CI the bench runs two CAL cycles, which still give the supply current
and the first cycles, and withholds the residual. `make typ` runs the typical corner for up to
32 cycles.

## The long run at tt with the new preset

`make typ`'s loop run (`PIGMENT_LOOP_MAX_CYCLES=32 signoff sim signoff/pigment_lock.toml loop
--corner tt --samples 0`, schematic, 2026-12-22, 29 CAL cycles to 3.76 us) shows that the
preset removes the step. The phase stayed between -0.18 and +0.18 degree through all of CAL,
with no swing after track closed, and its mean over the last ten cycles was -0.09 degree.
The per-cycle values scatter by about 0.1 degree rms and wander slowly (+0.16 at 1.84 us,
-0.18 at 3.74 us). With no decay left in it, the tail fit found a gain of 0.005 per cycle
against 0.117 from the block runs, extrapolated to -0.76 degree, and the bench withheld the
residual, as it must when it cannot show the loop pulling towards lock.

The scatter is larger than the pump ripple can explain, because the ripple repeats
exactly in every cycle. Our working explanation, not yet tested, is the one the hold bench
met on its floating nodes: at reltol 2e-3 and the default vntol and abstol, each LO edge
leaves a small charge error on C_F between pump pulses, and a drift of 1 to 2 mV/us there
needs about 0.1 to 0.2 degree of lock error for the pump to cancel it. A whole-macro run at
the hold bench's tight tolerances would test it, at several times the CPU.

## What would remove it

The step is a property of the design, not of the bench. A loop buffer that samples C_F in
the quiet half of the cycle (Ip low) would pass on the level between pulses, with neither
the step nor most of the ripple, at the cost of a switch on C_F whose charge injection must
be checked against the lock point. A higher loop gain shortens the decay but makes the step
larger in proportion. Neither is built yet.
