# The lock point with C_F free

The detector's lock point is the phase at which C_F stops moving from one baseband cycle to
the next. In the macro C_F is free: it rises by about 42 mV during the UP pulse and falls
back during the DN pulse, and the replica buffer follows it. With the first drawn pump that
lock point moved with C_F's level, and the two ends of the correctable range put C_F at
opposite ends of its window. At tt the loop locks with C_F at 0.936 V from +8 degrees of LO
error and at 1.113 V from -8 degrees.

## What the benches showed

The detector bench used to hold vcp at vref with an ideal source. That read the lock point
about 0.14 degree high at tt, because the replica buffer never had to follow C_F, and a
further 0.06 degree came from the level at which vcp was held. The detector bench now
precharges C_F through the macro's own follower and leaves it free, and the loop bench runs
it with C_F at its level between pulse pairs at lock and with the LO path's amplitudes.

With the first drawn pump the loop bench's closed loop at tt settled at -0.186 degree from
+8 degrees and at -0.462 from -8 degrees (signoff sim of the loop bench at commit e34beab,
drawn cells extracted). The -8 degree case stayed 0.04 degree inside the 0.5 degree limit on
this bench. A run started from the state of a finished cold-start calibration, with square
LO phases of 40 ps edges, read -0.61 at the same corner.

Detector runs with C_F free from a given level at tt, lock point in degrees (signoff sim of
the detector bench with precharge=0 and cf_start swept, commit 2147758, the first row with the
four drawn cells extracted and the second with --schematic):

| C_F (V) | 0.90 | 0.95 | 1.00 | 1.05 | 1.10 | 1.15 | 1.20 |
|---|---|---|---|---|---|---|---|
| first drawn pump | -0.045 | -0.222 | -0.348 | -0.418 | -0.466 | -0.496 | -0.525 |
| same pump, schematic | -0.052 | -0.119 | -0.171 | -0.195 | -0.216 | -0.233 | -0.255 |

The schematic moved too, by half as much.

## Cause

While a steering switch conducts in triode, its steering node (nu for UP, nd for DN) follows
C_F's ramp, so the node's capacitance takes a share of the pulse's charge. When the pulse
ends the node is switched to the replica node, and that charge goes to vrep instead of C_F.
How much of the ramp the node follows depends on C_F's level. The PMOS switches conduct
weakly at low levels and saturate there (nu then sits 75 mV above C_F at 0.95 V and stops
following it), and the NMOS switches saturate at high levels (nd sits 230 mV below C_F at
1.15 V). So the UP side loses more charge as C_F rises and the DN side less, and both move
the lock point the same way.

The capacitance seen at vcp at 1 MHz with one switch held on shows it (an AC run of the first
drawn pump with its bias and replica buffer, tt, vcp forced):

| vcp (V) | 0.85 | 0.95 | 1.05 | 1.15 | 1.25 |
|---|---|---|---|---|---|
| UP on (fF) | 87 | 118 | 143 | 157 | 171 |
| DN on (fF) | 134 | 102 | 79 | 76 | 76 |

Between C_F at 0.95 and 1.15 V, at the same phase (two transient runs of the detector deck
compared event by event), the step of C_F per cycle differed by
-0.244 mV. Of that, -0.189 mV was lost during the UP ramp, -0.093 mV during the DN ramp and
-0.074 mV at the start of UP, and +0.134 mV came back at the change from UP to DN. The first
drawn pump carried 43 fF of wiring on nu and 36 fF on nd, and its cascodes (80/1 and 40/1)
were drawn as four unshared fingers, which is why it moved twice as much as its schematic.

## Attempts

Each attempt was run on the schematic with the detector bench and C_F free, at the ends of
the window that +-8 degrees of LO error spans (C_F from 0.93 to 1.12 V at tt, 0.93 to 1.06 V
at slow_cold, 0.94 to 1.20 V at fast_hot).

| Attempt | tt (deg) | Outcome |
|---|---|---|
| The steering switches moved to the cascodes' sources, with one cascode a branch, so that the switched node sits at a fixed voltage | -0.13 at 0.90 V, +1.28 at 1.20 V | worse: the cascodes' gate charge is borrowed at each turn-on and returned after turn-off through the cascode, and how much depends on the level. With 10/0.5 cascodes it read +0.40 to +0.51. Not kept |
| Transmission gates for all four steering switches, so that nu and nd follow C_F alike on both sides | +0.02 at 0.85 V, -0.35 at 1.25 V | no flatter than the schematic itself; the switches' own charge at each transition grew. Not kept |
| Small cascodes (20/0.5 PMOS, 10/0.5 NMOS), small steering switches (2 and 1 um), 25 kOhm for the NMOS cascode gates so that the sinks keep 0.25 V of drain, and nu and nd drawn as short local tracks | -0.087 at 0.93 V, -0.124 at 1.12 V | kept |

## The pump now

The cascodes sit beside their steering switches in the layout, so nu and nd are each a
2.7 um track. Their wiring is 4.5 fF and 3.3 fF (43 and 36 fF before). The source side of
the cascodes (xpu, xnd) takes the long routes instead, where the voltage barely moves.

Lock point with C_F free at its level between pulse pairs at lock, all four drawn cells
extracted (the loop bench's detector runs), and the closed loop's residual:

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| C_F at lock, +8 / -8 degrees (V) | 0.936 / 1.113 | 0.930 / 1.051 | 0.943 / 1.198 |
| Detector, first drawn pump, +8 / -8 (deg) | -0.192 / -0.447 | -0.026 / -0.173 | -0.128 / -0.485 |
| Detector, pump now, +8 / -8 (deg) | -0.117 / -0.110 | -0.117 / -0.091 | -0.094 / -0.113 |
| Closed loop, pump now, +8 / -8 (deg) | -0.104 / -0.141 | -0.119 / -0.101 | -0.059 / -0.092 |

The first drawn pump's detector figures come from the loop bench's block runs at commit
e34beab, the pump now from signoff sim of the loop bench at commit bde8501 at every corner,
from +8 degrees. The -8 degree closed loops at slow_cold and fast_hot are make corners' runs
of commit 042b4b8 with 32 CAL cycles (runs/corners/summary.md), because at slow_cold 24 cycles
left 0.085 degree of transient (fitted -0.169); with 24 cycles fast_hot read -0.098.

The smaller cascodes cost some DC match. I_UP/I_DN at vref on the drawn cell is -0.073 % at
tt, -0.268 % at slow_cold and -0.053 % at fast_hot (-0.038, -0.144 and -0.026 before), because
the copy's cascode MNCB keeps only 80 mV of drain voltage at slow_cold. That moves the lock
point by about -0.05 degree there. Under mismatch at slow_cold the detector now reads mean
-0.189 and sigma 0.591 degree (-0.129 and 0.579 before, 30 samples), which is still a miss.

The two cascodes on the steering nodes keep metal1 on their source and drain only beside the
via stacks, to keep nu's wiring low. Their li straps add a few hundred ohms, a few mV at
10 uA, which the capacitance-only extraction does not simulate.
