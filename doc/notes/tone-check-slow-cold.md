# Tone check misses at slow_cold with the drawn limiter

In a clean-clone CI run of commit 2ec3b30, which ran the loop bench's closed loop at all three
corners with the four drawn cells extracted, the slow_cold closed loop never reached CAL: no
pump pulse in 3.16 us and 10 uA from VDDA after WARMUP. tt (-0.182 degree) and fast_hot
(-0.066) locked as expected.

A 0.9 us rerun of the same deck with the sequencer's outputs saved showed the cause. en rises
at 0.15 us, and the I limiter's output Ip only starts to toggle at 0.35 us, while its bias is
still forming. Its first high pulse is 27 ns wide (0.352 to 0.379 us), shorter than the
31.25 ns clock, so the synchroniser can miss it. The whole rising edges that follow at 0.428,
0.528 and 0.628 us leave two inside WARMUP, which ends near 0.62 us, and the sequencer raised
NO_TONE at 0.631 us and went back to IDLE. The tone check asks for 3 rising edges of Ip in the
16 clocks of WARMUP, about five baseband cycles, so at slow_cold it has no margin once the
limiter takes 0.2 us to start. The drawn limiter's extra 20 fF on its inner nodes was enough to
tip it; the schematic version and the cold-start acquire runs of make corners at slow_cold
passed the check.

Not fixed yet. Counting both edges of Ip would give the check twice the edges in the same
WARMUP, which would restore the margin without lengthening WARMUP; the sequencer, its
reference model and its testbench would change together. Until then CI runs the closed loop at
tt alone, and the residual at slow_cold stays on the pending list.
