# Whole-macro simulation rate

The plan budgeted 9 to 10 CPU minutes per simulated microsecond for about 220 MOSFETs. The
macro has about 400 kit MOSFETs and 28 more in the sequencer's output buffers. A 40 ns probe of
the control path without the sequencer ran at 14.6 CPU minutes per microsecond, with an average
step of 6.5 ps and about 5 us of model evaluation per device per iteration. Any XSPICE element
in the deck (the bridges and d_cosim of the sequencer, or even plain XSPICE buffers) doubled the
number of accepted time points, and the whole macro then needed more than 37 CPU minutes per
microsecond in the acquire run of 2026-12-21 (2.5 us took about 100 CPU minutes).

We dropped the sequencer's input buffers, shrank its output buffers, added the KLU solver,
device bypass, reltol of 2e-3 and trtol of 10 to the two whole-macro decks (together about a
third faster on the probe), start the LO 0.2 us into the run, shortened acquire to 2.3 us, and run the closed loop for at most 14 CAL cycles from
0.35 degree off lock. The block runs of the loop and range benches use a short run of the loop
core with vcp forced and a run of the LO path alone instead of a whole control-path transient.

With those settings a 1.06 us run of the whole macro with its sequencer, in CAL from 0.66 us
on, took 19.6 CPU minutes at tt (18.5 CPU minutes per microsecond).
