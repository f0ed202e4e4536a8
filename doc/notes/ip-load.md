# Load on ip

The I limiter's output ip feeds the detector gates and also runs to the sequencer, whose tone check samples it with the first flop of a two-flop synchronizer. In the benches the sequencer is a d_cosim bridge that draws no current, so the route and the flop's D pin were missing, and qp and qn carry nothing like them in silicon either. Any load that Ip alone carries slows the I limiter's edges, and the I limiter's delay enters UP and DN with opposite signs.

## Cause

We put 25 fF on ip in a scratch copy of the detector bench at slow_cold, with the gates as they were. The lock point moved from -0.011 to -0.279 degree, which is 0.011 degree per fF. That is about 2.4 times the earlier estimate of 0.0044 degree per fF, and either way 25 fF takes most of the margin of the residual_mismatch row.

## Fix

detector_gates now makes a buffered copy of Ip on a new output pin, tone, and the phase_detector port ip carries that copy, so that pigment_lock, the sequencer and the benches keep their port lists. The I limiter's output is the net ip_limited inside phase_detector. qp and qn each drive a dummy copy of the buffer, so that the three limiter outputs see the same added gate.

| Device | W/L (um) | Role |
|---|---|---|
| MNIT1, MPIT1 | 0.42/0.15, 0.84/0.15 | first stage on ip, the smallest inverter, since its gate is added to all three limiter outputs |
| MNIT2, MPIT2 | 0.42/0.15, 1/0.3 | second stage, drives the route and flop D pin |
| MNQT1 to MPQT2 | as above | dummy buffer on qp |
| MNNT1 to MPNT2 | as above | dummy buffer on qn |

The buffer has no enable. With en low the limiter holds its output low, so each buffer sits with its first-stage NMOS and its second-stage PMOS off. A minimum-length PMOS leaks about 27 nA per um at fast_hot and 70 C, and a first cut with a 2/0.15 second-stage PMOS raised the standby current by 161 nA. At L = 0.3 um the same device leaks a few pA, and the standby current is back at its old value. The second stage still drives 25 fF with a 1.0 ns rise and 0.37 ns fall at slow_cold, well inside the sequencer's 32 MHz sampling.

The dummies' second stages drive nothing but their own drains. Behind the buffer the load on ip no longer shows in the lock point, as the sweep below at slow_cold shows. The figures scatter by about 0.003 degree with no trend up to 100 fF, and 25 fF on the dummies' outputs as well moved the lock point by less than 0.001 degree, so no load capacitors are drawn for the dummies.

| Load on ip (fF) | Lock point at slow_cold (deg) |
|---|---|
| 0 | -0.0188 |
| 14 | -0.0143 |
| 25 | -0.0151 |
| 52 | -0.0205 |
| 102 | -0.0153 |
| 25, and 25 on each dummy | -0.0151 |

The sweep ran in scratch copies of the detector bench as the signoff command writes it. Such copies must run with the signoff command's start-up file (SPICE_USERINIT_DIR set to the spice folder of its run), because without `ngbehavior=hsa` the same deck differs in the third decimal.

## Loads in the benches

The net ip now carries an estimated 23 fF of route between the blocks and the flop's D pin, 1.98 fF for sky130_fd_sc_hd__dfrtp_1 in the tt liberty. The route is a wire load in pigment_lock and the D pin a capacitor in sequencer_io, so the acquire deck and the loop bench get both. The detector, core_dc, core_ac, startup and standby benches instantiate phase_detector alone and carry the same two capacitors. The stability bench draws the limiters without the gates and is unchanged.

## Results

All figures are on the schematic. Before the change the benches had no load on ip, and after it they carry the 25 fF.

| Run | Before | After |
|---|---|---|
| lock point at tt, `signoff sim signoff/pigment_lock.toml detector --corner tt --samples 0` | -0.0253 deg | -0.0215 deg |
| lock point at slow_cold, the same with `--corner slow_cold` | -0.0111 deg | -0.0151 deg |
| lock point at fast_hot, the same with `--corner fast_hot` | -0.0100 deg | -0.0113 deg |
| lock point at slow_cold, scratch copy of the detector bench, 25 fF on ip | -0.279 deg | -0.0151 deg |
| residual_mismatch, mean -3 sigma to +3 sigma, `signoff sim signoff/pigment_lock.toml detector --corner slow_cold` | -1.143 to +1.320 deg | -1.115 to +1.370 deg |
| standby current, `signoff sim signoff/pigment_lock.toml standby --corner fast_hot --samples 0` | 1049.1 nA | 1049.1 nA |
| smallest phase margin, `signoff sim signoff/pigment_lock.toml stability --corner tt --samples 0` | | 59.8 deg |
| startup settling at tt, `signoff sim signoff/pigment_lock.toml startup --corner tt --samples 0` | 0.555 us | 0.554 us |
| sequencer testbench, `bash tb/run_sequencer.sh` | | 0 failures |

The twelve new devices change every later mismatch draw, so the 30-sample runs compare by mean and sigma. The mean went from +0.088 to +0.127 degree and the sigma from 0.411 to 0.414 degree. The shift of the mean is about half the standard error of a 30-sample mean (0.075 degree).
