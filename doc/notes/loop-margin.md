# Loop phase margin

The calibration loop is sampled once per baseband cycle (T = 100 ns). In cycle n the detector's UP and DN pulses both fall inside the same Ip-high half cycle, so the net charge -q θn that the phase error of cycle n sets on C_F lands within cycle n, and the step it makes on vcp reaches the delay lines through the loop buffer or inverting amplifier, the lowpass ladder and the track switch before the edges of cycle n+1. There is no further cycle of delay. With K the baseband phase per volt of vcp (both lines moving) and H(f) the control path from vcp to the hold nodes, normalised to its DC gain, the open loop is

L(z) = g H / (z - 1), with g = K q / C_F.

The accumulator 1/(z - 1) has -90 degrees minus half a cycle (180 f T degrees) of phase, so the phase margin is 90 - 180 fc T + arg H(fc). The half cycle treats the vcp staircase as if it were held at the gates. A path as slow as ours smooths the staircase and gives part of that half cycle back, so the margins below are conservative by at most 180 fc T (3 to 4 degrees).

## How it is measured

benches/core_ac.sp runs two copies of the core_dc bench (same bias, detector, loop core, level detector, four delay-line gates with the LO stopped low, and the core's wire loads) side by side. Track closes at 0.3 us, after the boost capacitors have charged, and at 3 us one copy gets a 5 mV step on vcp. The difference of the two copies is the small-signal step response, free of the slow settling of the hold capacitors. An .ac run cannot be used because the operating point cannot hold the bootstrapped switch gates. The deck prints H of vcq and vci at 10 kHz to 10 MHz and the slowest pole from the tail. The 10 MHz point is disturbed by the detector's own 10 MHz activity, so the filter's rejection there is read from the ripple run. From 8 us the stepped copy also carries the pump's ripple at lock (a 41.7 mV triangle, UP then DN for 25 ns each, mean removed), and the deck prints its peak-to-peak at vci and vcq and for the mean of the two lines over the last cycle.

measure/loop_margin.py takes g, T and H (the mean of the two lines, which move the phase by about equal amounts) and gives the crossover, the phase margin and the number of cycles after which a step stays within 1/7 of its size (0.35 to 0.05 degree), from an inverse DFT of z / (z - 1 + g H).

g comes from the block runs that the loop bench uses at the same corner (benches/margin.py runs them, then core_ac.sp, and prints the crossover, phase margin and settling cycles; `signoff sim signoff/pigment_lock.toml margin --corner CORNER --samples 0`): q from the detector bench, K from core_dc.sp and lo_phase.sp at vref and vref - 0.08 V with 8 degrees of LO error. The phase ripple is K times the ripple of the mean of the two lines.

| Corner | q (fC/deg) | K (deg/V) | g per cycle |
|---|---|---|---|
| tt | 5.72 | 134.3 | 0.128 |
| slow_cold | 5.09 | 183.5 | 0.156 |
| fast_hot | 6.58 | 93.3 | 0.102 |

## Results

All figures come from schematic block runs. Before the change the lowpass was two equal sections of 32 kOhm and 5 pF. The ripple before the change was obtained by superposition of the same measured step response, because the ripple stimulus of that first deck was wrong. After the change it is the direct figure from the deck, with the superposition figure in parentheses.

| Corner | Lowpass | Crossover (kHz) | Phase margin (deg) | Settling (cycles) | Overshoot | Ripple at the gates (deg p-p) |
|---|---|---|---|---|---|---|
| tt | two sections | 181 | 54.9 | 14 | 12.6 % | 0.031 |
| slow_cold | two sections | 203 | 44.9 | 29 | 23.5 % | 0.027 |
| fast_hot | two sections | 154 | 65.0 | 16 | 3.5 % | 0.034 |
| tt | three sections | 196 | 64.2 | 12 | 3.5 % | 0.035 (0.032) |
| slow_cold | three sections | 229 | 54.5 | 11 | 13.0 % | 0.030 (0.025) |
| fast_hot | three sections | 160 | 72.4 | 16 | 0 | 0.043 (0.042) |

Settling at slow_cold was slow because its 23 % overshoot rang outside the 1/7 band. At fast_hot the loop is limited by its gain and not by the filter: an ideal accumulator with g = 0.102 needs 19 cycles, and the lag of either lowpass only brings this to 16. Only more gain at the weakest corner can shorten it, which would raise slow_cold's gain and ripple by the same factor (g spans 1.5 to 1 across corners, mostly through K).

## Where the lag comes from

At tt, at the old crossover of 181 kHz, the path's lag split as follows: the two 32 kOhm sections into the 5 pF hold capacitor 29.5 degrees, the delay-line gates (about 0.37 pF on each hold node) 1.3, the track switch (about 1 kOhm) 0.3, the buffer 0.2 and the inverting amplifier 1.1 on the I line only (a pole near 10 MHz). Sampling added 3.3. The ladder is therefore the only large term. Its two equal sections put the first pole near 0.38 MHz, because the second section loads the first. At slow_cold the res_high_po and MIM corners slow it further (41 degrees at 203 kHz).

## The change

The lowpass is now three sections of rising impedance: 4.05 kOhm into 15 pF, 9 kOhm into 5 pF, then 18 kOhm into the hold capacitor. The low impedance of the first section keeps the later ones from loading it, so the poles sit closer together and higher up for about the same rejection at 10 MHz. The ripple at fast_hot grows from 0.034 to 0.043 degree, still under the 0.05 degree of the residual budget. The hold capacitor, the track switch and C_F are unchanged, so the hold drift and the loop gain are not affected. The extra 10 pF per ladder is MIM area. With the new load the loop buffer keeps 69.7 degrees of phase margin or more and the inverting amplifier 88.3 or more (stability bench at tt, slow_cold and fast_hot).

Note that the measured overshoot of the old loop (24 % at most) cannot explain a closed-loop swing from +0.34 to -0.43 degree over 2.3 us. That swing needs another cause, such as the pump start-up or a lock point that moves during CAL.
