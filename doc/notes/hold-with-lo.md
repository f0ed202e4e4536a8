# Hold with the LO running

At the end of calibration the track switches open, the sequencer keeps en high for the four clocks of HOLD (125 ns at 32 MHz), and the loop powers down. The LO keeps running through the delay lines, whose nfet gates are the hold nodes vci and vcq. The hold bench follows that sequence and reads how far the held I/Q trim has moved 100 us after power-down.

## Bench

The hold bench (`python3 benches/hold.py`) makes these runs at one corner.

| Run | Deck | What it gives |
|---|---|---|
| Two LO-path runs at vcp = vref ± 0.05 V | benches/lo_phase.sp | the slope of the phase against vcp, and from it the trim voltage for ±8 degrees |
| LO-stopped hold, 104 us | benches/hold.sp | the tracked voltages, the hold step, HOLD and the leakage over 100 us after power-down |
| LO-running hold, 170 ns | benches/hold_lo.sp | the drift rate of each hold node with the LO running |
| Four LO-path runs | benches/lo_phase.sp | the phase at the tracked voltages and at the voltages 100 us after power-down, for each sign |

In the LO-stopped run the loop core is started with track low, so that the boost capacitors of the track switches charge, and track closes at 300 ns as at the start of CAL. Track opens at 4 us, en falls 125 ns later, and the nodes are read 100 us after that. C_F is driven to vref minus the trim, so the loop core tracks the +8 and -8 degree trims, and a third copy reads ATEST.

The LO-running run holds the real hold pair in hold, with its inputs at the held voltages of the +8 degree case, on the gates of the real LO path. The LO comes from the shared LO source through 50 ohm, and the tone and the next-stage loads are those of the LO phase bench. The hold nodes ripple at the LO frequency, so single instants are not read. The deck takes a one-LO-period moving average of each node and fits a straight line to it from 20 ns to the end of the run. The switches see no voltage across them in this run, so its rate is the LO's part alone and the leakage stays with the LO-stopped run. The node above vref in the -8 degree case is given the rate of the node above vref in the +8 degree case, and likewise below, since the I and Q delay lines are the same circuit.

The voltages at the end are the LO-stopped end voltages plus the LO-running rate times 100.125 us (from track opening to the end). Each sign is converted through the LO path at its tracked and its end voltages, so drift_deg covers the hold step, HOLD, power-down, leakage and the LO, each node with its own delay line's slope. drift_deg is the larger change of the two trims.

## Numerics of the LO-running run

The hold nodes float, and each LO edge leaves a small Newton error in the charge on them. These errors add up over the thousands of LO edges in each microsecond, so the drift rate depends on the solver's tolerances far more than the baseband phase does. The table gives the rates at tt (85 C) with the nodes at 1.115 and 0.985 V, near the +8 degree trims, fitted from 20 to 520 ns. Each was run by hand with ngspice on the deck and sign-off netlist of a `signoff sim signoff/pigment_lock.toml hold --corner tt --samples 0` run folder, changing only the option line and the maximum step. CPU times were taken on a shared machine and are a guide only.

| reltol | vntol, abstol | Maximum step | vci (uV/us) | vcq (uV/us) | CPU (s) |
|---|---|---|---|---|---|
| 2e-3 | 1 uV, 1 pA (defaults) | 2.5 ps | 1427 | 2387 | 88 |
| 1e-4 | defaults | 2.5 ps | 680 | 362 | 124 |
| 1e-5 | defaults | 2.5 ps | 351 | 157 | 344 |
| 1e-6 | defaults | 2.5 ps | 191 | 96 | 785 |
| 2e-3 | 1 nV, 1 fA | 2.5 ps | 265 | 244 | 114 |
| 1e-4 | 1 nV, 1 fA | 2.5 ps | 3.94 | 2.79 | 141 |
| 1e-4 | 1 nV, 1 fA | 1.25 ps | 14.4 | 8.72 | 237 |
| 1e-5 | 1 nV, 1 fA | 2.5 ps | 2.04 | 2.11 | 420 |
| 1e-5 | 1 nV, 1 fA | 1.25 ps | 1.98 | 1.20 | 437 |
| 1e-4, LO stopped | 1 nV, 1 fA | 2.5 ps | -0.56 | -0.54 | 88 |

Tightening reltol alone does not converge, and neither does the default reltol with tight vntol and abstol. At reltol 1e-4 with vntol 1 nV and abstol 1 fA the rate still moves by 10 uV/us when the step is halved, and a run of the bench at the tt held voltages read 19 uV/us on vci with the two halves of the window at 11 and 23. At reltol 1e-5 the two steps agree to 0.06 uV/us on vci and 0.9 uV/us on vcq, which is at most 0.09 mV over 100 us on one node, about 0.005 degree. The first and second halves of the window agree to within 0.8 uV/us. The LO-running deck therefore includes the shared numerics and then sets reltol 1e-5, vntol 1 nV and abstol 1 fA, with the 2.5 ps step of the LO-path decks. It runs 270 ns to keep the bench within its CI time, since the rate is steady from 20 ns on. In the 270 ns sign-off runs the halves of the vcq window differ by up to 1.7 uV/us, which is 0.17 mV over 100 us on one node and under 0.01 degree. No deck sets bypass.

The sign-off deck itself (reltol 1e-5, 270 ns) at the tt held voltages of 1.1055 and 0.9742 V read 1.39 and 1.24 uV/us at 2.5 ps and 1.83 and 0.93 uV/us at 1.25 ps, the second run by hand on the deck of the tt sign-off run with only the step changed. The difference is 0.04 mV over 100 us. At fast_hot (1.1750 and 0.9851 V) the same pair read 6.78 and 6.99 uV/us at 2.5 ps and 8.13 and 11.08 uV/us at 1.25 ps. The step is less well converged there, by 0.14 and 0.41 mV over 100 us, which moves the trim by about 0.01 degree. The fast_hot figure below should be read with that margin.

The same rates with the LO stopped (-0.5 uV/us) are the settling of the hold pair from its operating point and show the floor of the fit. When the LO starts on the floating nodes of this deck, their average falls by about 5.5 mV within the first cycles, before the fit begins. In use the LO is already running when track opens, so the charge is held with the LO running and this shift does not occur.

## Results

Schematic figures, each from `signoff sim signoff/pigment_lock.toml hold --corner CORNER --samples 0` at 85 C with the 270 ns LO-running run (the 170 ns run now in the bench is compared at fast_hot under CPU time below). The hold step and leakage are those of the +8 degree case. The LO's part is the rate times 100.125 us.

| Corner | Hold step vci / vcq (mV) | Leakage over HOLD and 100 us, vci / vcq (mV) | LO rate vci / vcq (uV/us) | LO's part vci / vcq (mV) | drift_plus_deg | drift_minus_deg | drift_deg | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | -1.46 / -1.35 | -0.020 / -0.033 | 1.39 / 1.24 | 0.139 / 0.124 | 0.0065 | -0.0044 | 0.0065 | 7.7 |
| slow_cold | -0.99 / -0.90 | -0.020 / -0.024 | 1.33 / 0.14 | 0.133 / 0.014 | 0.0031 | -0.0012 | 0.0031 | 8.2 |
| fast_hot | -2.26 / -1.96 | -0.040 / -0.045 | 6.78 / 6.99 | 0.679 / 0.700 | 0.0159 | -0.0178 | -0.0178 | 8.0 |

The hold step is -0.9 to -2.3 mV on each node, alike on the two, so nearly all of it is common mode. Its difference of about 0.1 mV is worth about 0.007 degree at tt, which is most of the tt figure. The leakage over HOLD and 100 us is under 0.05 mV, and the LO adds at most 0.7 mV, again alike on the two nodes. Every corner stays below 0.02 degree against the limit of 0.3 degree.

## CPU time

With a 270 ns LO-running run the bench cost 7.7 to 8.2 CPU minutes a corner (user time of `/usr/bin/time` on the sign-off command above, one corner at a time, on a shared 8-core machine with other jobs running). At slow_cold the six LO-path runs took about 220 s, the LO-running run about 270 s and the 104 us LO-stopped run 7 s. To keep CI within its time on a 2-core machine the LO-running run was then cut to 170 ns, fitted from 20 ns on as before. At fast_hot that run read 6.76 and 6.43 uV/us (against 6.78 and 6.99 at 270 ns), drift_deg -0.0157 (against -0.0178), and the bench took 6.6 CPU minutes. The clean-clone CI run of 2026-12-22 with the 170 ns run read drift_deg 0.0029, 0.0041 and -0.0157 at tt, slow_cold and fast_hot.
