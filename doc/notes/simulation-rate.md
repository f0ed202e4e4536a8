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

These runs set the CI time. On 8 cores the acquire run and the three loop runs go in
parallel and take about an hour each with their block runs. On 2 cores they cannot finish
within CI's 120 minutes, which stays an open risk for a smaller machine.
