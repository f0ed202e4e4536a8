# First calibration overshoots

The acquire run starts from a first power-up: C_F, the lowpass and the hold capacitors are all
at 0 V. The level detector flags C_F and WARMUP precharges it to vref, but the hold capacitors
stay empty until track closes at the start of CAL. For the next three to four baseband cycles
the delay lines still see gates near 0 V, so the baseband error stays at its full value
(+11.1 degrees in the run of 2026-12-21, 8 degrees of LO error) while the pump integrates it.
By the time the hold nodes reach the control window, vcp has moved about 5 degrees too far, and
the error swung through zero to -5.4 degrees and was still -4.6 degrees at 2.43 us.

The fix we plan is to close track during WARMUP whenever the sequencer precharges C_F, which is
only on a first calibration, so that the hold capacitors charge to the loop voltages before
CAL. A later calibration keeps track open in WARMUP, as the design review asks, because then the
hold capacitors carry the previous trim. The change touches the sequencer and its testbench
model, and has not been run yet.
