# Recalibration from OFF

In OFF the loop is powered down and vref floats (0.077 V at fast_hot in the en-low operating
point), so the preset switch leaks C_F away at about 1 mV/us. The pump's asynchronous clear
can also cut the last UP and DN pair, which leaves C_F up to 42 mV (about 5 degrees) from
the held trim. In the first sequencer a recalibration kept track open until CAL, and the hold
capacitors then stepped to that stale C_F when CAL began.

We give a recalibration the same defined start as a first calibration. A START from OFF sets
the precharge in WARMUP whatever the level detector reads, so C_F is charged to vref from its
own follower and the hold capacitors follow it with track closed. CAL then starts from the
middle of the window, as in the acquire bench's cold start, and the trim held before is not
used. A START from IDLE (after reset or NO_TONE) still precharges only when the level detector
finds C_F below the window, and keeps track open until CAL otherwise.

The sequencer testbench checks both paths against its reference model: a recalibration from
OFF with C_F in the window must close track in WARMUP, and a start from IDLE with C_F in the
window must not. The whole-macro recalibration run (a second START after DONE and 100 us of
OFF at fast_hot) has not been made.
