# Detector lock point offset

The detector bench without mismatch locked at -0.27 degree at tt, -0.22 at slow_cold and +0.06 at fast_hot. At 10 uA and 10 MHz a degree is about 5.1 to 6.6 fC of net pump charge per baseband cycle, so the -0.27 degree at tt was -1.57 fC a cycle. Two asymmetries in detector_gates made it, and they partly cancelled each other. The limiters and the pump itself were not the cause.

## Where the charge came from

We split the bench at tt with a scratch deck that runs the detector bench's stimulus at zero phase error and measures the edges of ip, qp, qn, the gate nodes, the four switch drives and the current in each vcp switch.

| Part | Finding at tt |
|---|---|
| limiters | rise delay 3.61 ns and fall delay 3.76 ns, UP minus DN width at ip, qp and qn -4 ps |
| pump alone | ideal, equal UP and DN drives give -0.09 fC a cycle |
| gates | UP is 0.117 ns wider than DN at VDDA/2 (+1.2 fC) |
| pump switches | the DN vcp switch passes 258.9 fC a cycle, the UP vcp switch 257.3 fC (-1.6 fC) |
| replica buffer | vrep is 0.17 mV below vcp, worth 0.006 degree a millivolt |

The limiters' own skew cancels in the lock point, because each of UP and DN takes one rising and one falling limiter edge. It still decides how UP ends and DN starts. Because a limiter rises 0.15 ns faster than it falls (0.46 ns at slow_cold), Qn rises before Qp falls, and u and d overlapped by 0.17 ns at the gates.

The old overlap gate (ov = NAND(u, d), ub = NAND(u, ov), db = NAND(d, ov)) then did two things. It put one more gate into both the end of UP and the start of DN, which widened UP by 0.12 ns. It also let d reach db before ov fell, so db dipped to 1.34 V and dnb to 1.44 V. The DN switches work as source followers near vcp and conduct only within about 0.25 V of VDDA, so the dip turned the DN steering switch partly off, nd sagged from 0.91 to 0.79 V, and the DN vcp switch refilled it from vcp with a 30 uA spike.

The pump drives were not mirror images either. Each pump's charge is bounded by the turn-off of its two switches, because in the gaps between them the source charges its steering node and dumps that charge into whichever switch turns on next. For UP these are the rising edges of up (the steering switch) and upb (the vcp switch), both near 0.45 V. For DN they are the falling edges of dnb and dn near 1.55 V. The vcp switch of UP was driven by the pass-gate copy and that of DN by the inverter, so the slower pass-gate edge shortened UP and lengthened DN, by about 0.1 ns in all.

## Fix

Both changes are in detector_gates and keep the UP and DN paths mirror images.

- The overlap kill now comes from pass-gate copies of the NAND3 outputs: ub = NAND(u, ndt) and db = NAND(d, nut), with ndt a pass-gate copy of nd and nut of nu. The pass gate has the delay of the inverter that makes u and d, so the kill path and the direct path sum alike, and the lock point is the same whether UP and DN overlap or leave a gap. Both inputs of each NAND only move one way at a time, so there is no runt on ub or db.
- DN is turned active high by one inverter (dh) ahead of its splitter. The pass gates now drive both vcp switches (upb and dn) and the inverters both steering switches (up and dnb), so a slope difference between them shortens UP and DN alike.

## Lock point without mismatch

From `signoff sim signoff/pigment_lock.toml detector --corner CORNER --samples 0`, on the schematic.

| Corner | Before (deg) | After the gate fix (deg) | With the limiter tail change (deg) |
|---|---|---|---|
| tt | -0.273 | -0.016 | -0.025 |
| slow_cold | -0.217 | -0.018 | -0.011 |
| fast_hot | +0.059 | -0.003 | -0.010 |

## Spread

We measured sensitivities at slow_cold with scratch decks at zero phase error.

| Perturbation | Lock point shift (deg) |
|---|---|
| 1 mV offset at the Q limiter input | +0.10 |
| Q limiter tail current +1 % | +0.04 |
| I limiter tail current +1 % | -0.10 |
| DN vcp switch threshold -10 mV | -0.05 |
| UP vcp switch threshold -10 mV | +0.05 |
| replica buffer offset 1 mV | +0.006 |

A 20-seed DC run of the limiter's tail mirror gave 1.9 % sigma of tail current. The tail current sets the limiter delay, and the I limiter's delay enters UP and DN with opposite signs, so its tail counts more than twice as much as a Q tail. At 1.9 % the three tails were worth about 0.21 degree of sigma. The reference diode is now 21/2.1 um (44 um2) and the tail a single five-finger device of the same length, which brings the mirror to 1.4 % sigma (0.16 degree of lock point) at the same W/L and headroom. The limiters' bias settles as before in the startup bench (0.179 us at tt). The dummy input stage follows the limiter. The input pairs are unchanged.

The mismatch bench at slow_cold with its 30 samples (`signoff sim signoff/pigment_lock.toml detector --corner slow_cold`) gives the lock point as mean and 3 sigma. Added devices change every later draw, so the rows compare by mean and sigma. The limiter change adds no device, and the lowest and highest samples moved by 0.01 degree at most. The mean of +0.09 degree against -0.01 without mismatch is about 1.3 standard errors of a 30-sample mean (0.075 degree).

| Design | Mean (deg) | Sigma (deg) | Mean -3 sigma to +3 sigma (deg) |
|---|---|---|---|
| before | -0.18 | 0.49 | -1.651 to +1.294 |
| gate fix | +0.088 | 0.436 | -1.220 to +1.396 |
| gate fix and limiter tail | +0.088 | 0.411 | -1.143 to +1.320 |

The rest of the spread is the pump's UP/DN current match (0.23 degree at 0.5 %), the Q and inverted-Q input pairs (about 1.2 mV each, 0.12 degree each) and the four steering switches (about 0.05 degree each).
