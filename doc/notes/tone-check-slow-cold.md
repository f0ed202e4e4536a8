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

## What the product requires and what changed

The LO and the calibration tone must be running, at their operating levels, when START
rises, and must stay on until DONE or NO_TONE. Every whole-macro bench now starts both at
START's edge (40 ns), the latest moment that allows, where they used to start at 0.2 us.

That alone did not restore the margin. A detector bench at slow_cold with the baseband
already present and en stepped at 100 ns shows Ip's first edge 205 ns after en, with the
drawn limiter and with its schematic alike (204 ns), so the limiter's start is not a layout
effect. The bias current reaches 90 % within about 100 ns of en, and the tail mirror's gate
ibp, which is held at VDDA while en is low, then has to come down across about 2.4 pF of
gate on 8.5 uA.

The check now counts both edges of Ip and asks for three of them. A limiter that powers up on
its offset without a tone makes one edge at most, and at slow_cold the tone gives four inside
WARMUP, both at the bench's tone and 6 dB weaker (`signoff sim signoff/pigment_lock.toml acquire
--corner slow_cold --at tstop=0.8u --at rf_amp=0.3` and `rf_amp=0.15`, drawn cells
extracted; tone_check_edges is printed by the acquire and loop benches). The margin is one
edge. The sequencer, its reference model and the testbench changed together; the testbench
has a single-edge case that must give NO_TONE and late tones on either side of the
threshold.
