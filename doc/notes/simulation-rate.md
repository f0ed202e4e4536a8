# Whole-macro simulation rate

The plan budgeted 9 to 10 CPU minutes per simulated microsecond for about 220 MOSFETs. The
macro now has about 480 kit MOSFETs plus 28 in the sequencer's output buffers, and the LO
path dominates the cost: every LO edge forces short steps on all of them.

The first landing ran its two whole-macro decks with device bypass, reltol 2e-3 and trtol 10,
which any XSPICE element quietly reduces to trtol 1. Bypass corrupted the charge on the hold
nodes (design review, item 33) and is gone. The decks now include benches/numerics.sp
(reltol 2e-3, trtol 3, xtrtol 3) and keep a 50 ps maximum step.

A 0.4 us probe of the acquire deck at tt, with the LO running from 0.2 us, took 253 CPU
seconds at a 50 ps maximum step, 471 at 5 ps and 794 at 2.5 ps, on a loaded machine. The
LO-running part therefore costs about 19 CPU minutes per simulated microsecond at 50 ps, and
the converged 2.5 ps step (see the note on numerics) would cost about 64. A 2.36 us closed
loop at tt took about 50 CPU minutes, and the 2.9 us acquire run about 60.

## Breakpoints of the LO source

A profile of the same 0.4 us piece of the acquire deck (`rusage all` at the end of the run,
tt, on an otherwise idle core) showed where the time goes: 73 % in device evaluation, 17 % in
the KLU factor and solve, for 40,649 accepted and 6,931 rejected time points, about 85 a
period of the LO. Each corner of the four pulse sources is a breakpoint, 16 of them a period,
and ngspice restarts its step after every one. The LO now comes from benches/lo_source.sp,
four behavioural sources with tanh-shaped edges of the same 30 ps (10 to 90 %) through the
same 50 ohm, which have no breakpoints. The piece then took 27,857 accepted time points and
115.5 CPU seconds instead of 137.6, 16 % less. The LO path's numerics check at tt with this
source reads 0.0035 degree between the project's numerics and the tight run (numerics bench,
`signoff sim signoff/pigment_lock.toml numerics --corner tt --samples 0`), and the 50 ps step
of the whole-macro decks reads -0.14 degree from the tight run. Gear integration (221,165
iterations against 153,511) and the default sparse solver (150 s against 119 s) were both
slower, and a 25 ps or 12 ps maximum step took more time, not less.

Device evaluation covers every MOSFET at every time point, and only 54 of the macro's
roughly 430 kit MOSFETs are in the LO path. The baseband blocks are evaluated at the LO's
time step too, and without device bypass nothing skips them, so the remaining rate is about
9 CPU minutes per simulated microsecond on an idle core.

These runs set the CI time. On 8 cores the acquire run and the three loop runs go in
parallel and take about an hour each with their block runs. On 2 cores they cannot finish
within CI's 120 minutes, which stays an open risk for a smaller machine.
