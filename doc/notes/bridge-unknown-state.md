# Sequencer counted two clocks per period in ngspice

The first co-simulation of the sequencer ran WARMUP in 8 clock periods instead of 16. The
analog-to-digital bridge had separate low and high thresholds, so every edge passed through
the unknown state, and Icarus took both 0 to X and X to 1 as rising edges. The bridge now
has a single threshold at half the supply, so it only ever passes 0 and 1.
