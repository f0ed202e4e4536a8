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

The loop bench presets C_F at the level between pulses, the ripple mean below the average
that its block runs predict, and the lowpass and hold nodes at the average, as in a settled
CAL. In WARMUP the pump is idle, so the lowpass relaxes to C_F's level while track is open;
when track closes the hold nodes share that lower level and the phase dips, and the lowpass
comes back up as the ripple returns. What the pump integrates during the dip the loop then
takes out at its own rate.

## The long run at tt at the 50 ps step

`make typ`'s loop run (schematic, 2026-12-22, 29 CAL cycles to 3.76 us, at the whole-macro
step of 50 ps) showed that the preset removes the step. The phase stayed between -0.18 and
+0.18 degree through all of CAL, and its mean over the last ten cycles was -0.09 degree.
The per-cycle values scattered by about 0.1 degree rms and wandered slowly (+0.16 at
1.84 us, -0.18 at 3.74 us). With no decay left in it, the single-exponential tail fit found
a gain of 0.005 per cycle against 0.117 from the block runs, and the bench withheld the
residual, as it must when it cannot show the loop pulling towards lock.

We first read the scatter as charge error on C_F at the whole-macro tolerances. The LO path
alone at a fixed trim shows the same 0.1 degree rms from cycle to cycle at 50 ps and 0.003 at
5 ps (note on numerics), so it was the time step, not C_F.

## The runs at the 5 ps step

At 5 ps the per-cycle phase is smooth. Runs of the loop bench with its closed loop at 5 ps
(`signoff sim signoff/pigment_lock.toml loop --corner CORNER --samples 0`, schematic,
2026-12-22, made with the bench's earlier run lengths of 29 CAL cycles at tt, 25 at slow_cold
and 35 at fast_hot):

| Time after CAL starts (us) | tt (deg) | slow_cold (deg) |
|---|---|---|
| last WARMUP cycle | +0.221 | +0.308 |
| 0.17 | -0.542 | -0.251 |
| 0.37 | -0.362 | -0.386 |
| 0.77 | -0.073 | -0.317 |
| 1.27 | -0.013 | -0.165 |
| 1.77 | -0.032 | -0.061 |
| 2.27 | -0.053 | -0.025 |
| 2.67 | -0.061 | -0.025 (end) |
| 3.07 | -0.067 (end) | |

The dip is about 0.75 degree at tt and 0.7 at slow_cold below the last WARMUP cycle, and the loop then settles with a
small overshoot, like the loop of the note on the loop phase margin with its 55 to 64 degrees.
That tail is no single exponential, so the single-exponential fit, from the second CAL cycle
on, read a gain of 0.058 per cycle at slow_cold against 0.143 and extrapolated to +0.15
degree while the run itself ended at -0.025.

The bench now fits the tail from the fourth CAL cycle with the loop's own second-order
recurrence: an accumulator of gain g per cycle behind the lowpass, taken as one pole b per
cycle (measure/tailfit.py). Over the same runs it gives:

| Corner | Cycles fitted | Settled (deg) | g fitted | g, block runs | b | rms (deg) | Transient left (deg) |
|---|---|---|---|---|---|---|---|
| tt, first 24 CAL cycles | 20 | -0.076 | 0.111 | 0.117 | 0.678 | 0.0012 | 0.019 |
| tt, all 29 CAL cycles | 24 | -0.069 | 0.126 | 0.117 | 0.673 | 0.0012 | 0.005 |
| slow_cold, 25 CAL cycles | 21 | -0.055 | 0.156 | 0.143 | 0.799 | 0.0007 | 0.030 |
| fast_hot, first 24 CAL cycles | 20 | -0.026 | 0.113 | 0.092 | 0.603 | 0.0001 | 0.018 |
| fast_hot, all 35 CAL cycles | 31 | -0.027 | 0.112 | 0.092 | 0.602 | 0.0001 | 0.003 |

Starting the fit one or two cycles later moves the settled value by up to 0.01 degree at tt,
0.007 at slow_cold and 0.0004 at fast_hot. The detector's own lock points are -0.027 (tt),
-0.029 (slow_cold) and -0.016 degree (fast_hot), so the loop settles within 0.05 degree of
where the block runs put it. At fast_hot the phase dips to -0.485 degree, overshoots to
+0.089 and creeps back to -0.025 by the end of the 4.36 us run. The bench
runs 24 CAL cycles, and CI runs its closed loop at tt alone: one at each of the other corners
would add about 35 CPU minutes each.

## What would remove it

The step is a property of the design, not of the bench, and it adds to the lock time of
every calibration. A loop buffer that samples C_F in
the quiet half of the cycle (Ip low) would pass on the level between pulses, with neither
the step nor most of the ripple, at the cost of a switch on C_F whose charge injection must
be checked against the lock point. A higher loop gain shortens the decay but makes the step
larger in proportion. Neither is built yet.
