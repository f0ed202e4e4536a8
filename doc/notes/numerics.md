# Numerics of the LO-path decks

The baseband phase of the LO path depends on the transient's maximum time step far more
than on reltol or trtol. We checked it with benches/lo_phase.sp (LO path alone, 8 degrees of
LO error, 2 pF loads, phase from the one-LO-period moving average) at each corner, on the
schematic of the single-tap LO driver, on 2026-12-22. The reference is reltol 1e-4, trtol 1 and a 2.5 ps maximum step;
reltol 1e-5, trtol 1 and 5 ps read 0.015 degree from it at tt.

| reltol, trtol, maximum step | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1e-4, 1, 2.5 ps (reference) | 11.584 | 11.331 | 11.473 |
| 2e-3, 3, 2.5 ps (chosen) | 11.602 | 11.321 | 11.459 |
| 2e-3, 3, 5 ps | 11.550 | 11.324 | 11.547 |
| 2e-3, 3, 10 ps | 11.286 | 11.375 | 11.872 |
| 2e-3, 3, 50 ps | 11.226 | 12.129 | 11.894 |
| 1e-4, 1, 10.4 ps | 11.563 | 11.328 | 11.330 |
| 1e-3, 1, 20 ps | 11.470 | | 11.645 |
| 2e-3, 1, 10 ps | 11.450 | | 11.824 |
| 1e-3, 7, no maximum (ngspice defaults) | 11.453 | | |
| 2e-3, 3, 10.4 ps, gear | 10.889 | | |

Tightening reltol or trtol at a step of 10 ps or more does not converge, so the error is not
one that the local truncation estimate sees. A 1 ns measurement filter placed on the baseband
in the deck moved with the step exactly as the raw nodes did (fast_hot: 12.23, 11.86 and 11.46
degrees at 50, 10 and 2.5 ps), so the error is in the simulated circuit and not in the phase
measurement. We read it as the mixers sampling the 2.41 GHz tone at too few points, which
no charge-based error estimate controls.

Every LO-path deck therefore includes benches/numerics.sp (reltol 2e-3, trtol 3, and xtrtol
3, because any XSPICE element otherwise resets trtol to 1), and the LO-path block runs take a
2.5 ps maximum step. They cost about 45 CPU seconds a run against about 100 for the
reference. The numerics bench (`signoff sim signoff/pigment_lock.toml numerics --corner
CORNER --samples 0`) repeats the check and fails beyond 0.05 degree. No row of the
specification reads it, so `signoff run` lists it as not run and CI does not repeat it. No
deck sets device bypass.

The LO now comes from benches/lo_source.sp, with tanh-shaped edges instead of pulse corners
(note on the simulation rate). With it the numerics bench at tt read 10.975 degree with the
project's numerics against 10.972 with the tight ones (0.0035 degree apart), and the 50 ps
whole-macro step read -0.14 degree from the tight run.

## The whole-macro decks

The acquire deck and, until the runs of the next section, the loop bench's closed-loop deck
use the same options with a 50 ps maximum step. A 0.4 us probe of the whole macro with its sequencer at tt (LO running from
0.2 us) took 253 CPU seconds at 50 ps, 471 at 5 ps and 794 at 2.5 ps, so the converged step
would make each whole-macro run three times longer than CI allows. At 50 ps the LO path
alone read 0.36 to 0.80 degree from the reference at a fixed trim with the single-tap LO
driver of the table above, and 0.09, 0.18 and 0.18 degree at tt, slow_cold and fast_hot with
the present driver (numerics bench, `signoff sim signoff/pigment_lock.toml numerics --corner
CORNER --samples 0`, which prints it as macro_step_error_deg; the same runs put the chosen
numerics at -0.012, +0.004 and +0.005 degree from the reference). In the closed loop this error acts like one more
I/Q phase error of the LO path, which the loop trims out: the residual is set by where the
detector sees zero net charge, and the detector and the phase measurement read the same
simulated baseband. It does move the baseband phase at a given trim away from the block runs,
which is why the loop bench prints preset_phase_error_deg, the macro's phase in the last
WARMUP cycles minus the block runs' phase at the same preset voltages. For the acquire deck
the 50 ps step stays open on the pending list.

## Cycle-to-cycle scatter at the whole-macro step

A closed loop at tt at the 50 ps step (make typ, 29 CAL cycles) showed about 0.1 degree rms of
scatter from one baseband cycle to the next, which hid the loop's decay from the tail fit. The
LO path alone shows the same scatter. We ran copies of the preset block run of the loop bench
at tt (lo_phase.sp at vcq 0.9483 V, 8 degrees of LO error, the schematic) with the transient
lengthened to 3.05 us and the baseband written out, and took the phase of every baseband cycle
after 0.3 us with measure/bbphase.py (28 cycles), on 2026-12-22:

| Maximum step | Mean (deg) | rms over cycles (deg) | Spread (deg) | CPU (s) |
|---|---|---|---|---|
| 50 ps | 0.426 | 0.103 | 0.170 to 0.563 | 200 |
| 10 ps | 0.340 | 0.074 | 0.166 to 0.417 | 199 |
| 5 ps | 0.212 | 0.0028 | 0.207 to 0.217 | 213 |
| 2.5 ps | 0.208 | 0.0018 | 0.206 to 0.213 | 380 |

In a real circuit every cycle is the same, because the tone is exactly 241 LO periods per
baseband cycle. The scatter is the timestep pattern sampling the 2.41 GHz tone differently in
each cycle. At 5 ps it is gone and the mean is within 0.004 degree of the 2.5 ps run.

The whole macro costs little more at 5 ps now that the LO has no breakpoints. Copies of the
loop bench's closed-loop deck at tt run to 1.2 us took 561 CPU seconds at 50 ps and 691 at
5 ps (23 % more); at 10 ps the same deck stopped at 52 ns with "timestep too small" at the LO
input node loin, so 10 ps is not used. The 5 ps run's last WARMUP cycles read 0.206 to 0.221
degree, against 0.217 from the block runs at the same preset; the 50 ps run read 0.217 to
0.503.

The loop bench's closed loop therefore runs at a 5 ps maximum step, and its per-cycle phases
now scatter by about 0.001 degree about its fit (note on the step at the start of CAL). The
acquire deck stays at 50 ps: its figure is the time at which the error enters a 1 degree
band. Where it enters that band the error falls by about 0.3 degree a cycle, so the 50 ps
step's few tenths of a degree of offset and scatter move the lock time by about one cycle,
0.1 us against a limit of 5 us, and 5 ps would add about a fifth to the longest run in CI.
